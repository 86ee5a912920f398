* phase_gen: two-phase non-overlapping clocks and the switch phases of the DAC and top plates.
* Ports (all AVDD logic): clk = 1 MHz clock (after ls_up; high = H1); m0 = smp, m1 = xfer, m2 = sar mode bits
* (set by the controller just after each rising edge); ph1, ph2 = non-overlapping phases in H1, H2;
* p1t = ph1 & s; p1b = ph1 delayed & s (falls 5-10 ns after p1t); p2t = ph2 & x; p2b = ph2 delayed | not s;
* sclk = ph2 & r; qclk = ph1. s, x, r = mode bits of this cycle, used in H2 of this cycle and H1 of the next.
* No static current (CMOS gates only).
.subckt phase_gen clk m0 m1 m2 ph1 ph2 p1t p1b p2t p2b sclk qclk avdd vss
* clock complement
XM1 clkb clk vss vss sg13_hv_nmos w=1u l=0.45u ng=1  $ clk complement for the ph1 NOR
XM2 clkb clk avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1  $ clk complement for the ph1 NOR
* non-overlap core: ph1 may rise only after ph2dd is low, ph2 only after ph1dd is low
XM3 r1 clkb vss vss sg13_hv_nmos w=1u l=0.45u ng=1  $ nor clkb,ph2dd: parallel nmos
XM4 r1 ph2dd vss vss sg13_hv_nmos w=1u l=0.45u ng=1  $ nor clkb,ph2dd: parallel nmos
XM5 x_r1 clkb avdd avdd sg13_hv_pmos w=4u l=0.4u ng=1  $ nor clkb,ph2dd: series pmos 4x
XM6 r1 ph2dd x_r1 avdd sg13_hv_pmos w=4u l=0.4u ng=1  $ nor clkb,ph2dd: series pmos 4x
XM7 r2 clk vss vss sg13_hv_nmos w=1u l=0.45u ng=1  $ nor clk,ph1dd: parallel nmos
XM8 r2 ph1dd vss vss sg13_hv_nmos w=1u l=0.45u ng=1  $ nor clk,ph1dd: parallel nmos
XM9 x_r2 clk avdd avdd sg13_hv_pmos w=4u l=0.4u ng=1  $ nor clk,ph1dd: series pmos 4x
XM10 r2 ph1dd x_r2 avdd sg13_hv_pmos w=4u l=0.4u ng=1  $ nor clk,ph1dd: series pmos 4x
* ph1 side: buffer, then delay line; ph1d (5-10 ns late) makes p1b, ph1dd closes the gap
XM11 ph1b r1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1  $ buffer of r1
XM12 ph1b r1 avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1  $ buffer of r1
XM13 ph1 ph1b vss vss sg13_hv_nmos w=2u l=0.45u ng=1  $ ph1: drives 3 latches and two NAND inputs
XM14 ph1 ph1b avdd avdd sg13_hv_pmos w=4u l=0.4u ng=1  $ ph1: drives 3 latches and two NAND inputs
XM15 qclk ph1b vss vss sg13_hv_nmos w=2u l=0.45u ng=1  $ qclk = ph1, separate driver for the quantizer wire
XM16 qclk ph1b avdd avdd sg13_hv_pmos w=4u l=0.4u ng=1  $ qclk = ph1, separate driver for the quantizer wire
XM17 d1a ph1 vss vss sg13_hv_nmos w=0.5u l=3.0u ng=1  $ delay stage: long L sets the p1b lag
XM18 d1a ph1 avdd avdd sg13_hv_pmos w=0.5u l=3.0u ng=1  $ delay stage: long L sets the p1b lag
XM19 d1b d1a vss vss sg13_hv_nmos w=0.5u l=3.0u ng=1  $ delay stage
XM20 d1b d1a avdd avdd sg13_hv_pmos w=0.5u l=3.0u ng=1  $ delay stage
XM21 d1c d1b vss vss sg13_hv_nmos w=0.5u l=3.0u ng=1  $ delay stage
XM22 d1c d1b avdd avdd sg13_hv_pmos w=0.5u l=3.0u ng=1  $ delay stage
XM23 ph1d d1c vss vss sg13_hv_nmos w=0.5u l=3.0u ng=1  $ delay stage: ph1d = ph1 late
XM24 ph1d d1c avdd avdd sg13_hv_pmos w=0.5u l=3.0u ng=1  $ delay stage: ph1d = ph1 late
XM25 d1e ph1d vss vss sg13_hv_nmos w=0.5u l=2.0u ng=1  $ extra gap after p1b falls
XM26 d1e ph1d avdd avdd sg13_hv_pmos w=0.5u l=2.0u ng=1  $ extra gap after p1b falls
XM27 ph1dd d1e vss vss sg13_hv_nmos w=0.5u l=2.0u ng=1  $ extra gap after p1b falls
XM28 ph1dd d1e avdd avdd sg13_hv_pmos w=0.5u l=2.0u ng=1  $ extra gap after p1b falls
* ph2 side: same scheme; ph2d (a few ns late) makes p2b
XM29 ph2b r2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1  $ buffer of r2
XM30 ph2b r2 avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1  $ buffer of r2
XM31 ph2 ph2b vss vss sg13_hv_nmos w=2u l=0.45u ng=1  $ ph2: drives two NAND inputs
XM32 ph2 ph2b avdd avdd sg13_hv_pmos w=4u l=0.4u ng=1  $ ph2: drives two NAND inputs
XM33 d2a ph2 vss vss sg13_hv_nmos w=0.5u l=3.0u ng=1  $ delay stage: p2b lags p2t
XM34 d2a ph2 avdd avdd sg13_hv_pmos w=0.5u l=3.0u ng=1  $ delay stage: p2b lags p2t
XM35 d2b d2a vss vss sg13_hv_nmos w=0.5u l=3.0u ng=1  $ delay stage
XM36 d2b d2a avdd avdd sg13_hv_pmos w=0.5u l=3.0u ng=1  $ delay stage
XM37 ph2db d2b vss vss sg13_hv_nmos w=0.5u l=3.0u ng=1  $ delay stage
XM38 ph2db d2b avdd avdd sg13_hv_pmos w=0.5u l=3.0u ng=1  $ delay stage
XM39 ph2d ph2db vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ ph2d = ph2 late; clocks the s latch
XM40 ph2d ph2db avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1  $ ph2d = ph2 late; clocks the s latch
XM41 d2c ph2d vss vss sg13_hv_nmos w=0.5u l=2.0u ng=1  $ extra gap after p2b falls
XM42 d2c ph2d avdd avdd sg13_hv_pmos w=0.5u l=2.0u ng=1  $ extra gap after p2b falls
XM43 ph2dd d2c vss vss sg13_hv_nmos w=0.5u l=2.0u ng=1  $ extra gap after p2b falls
XM44 ph2dd d2c avdd avdd sg13_hv_pmos w=0.5u l=2.0u ng=1  $ extra gap after p2b falls
* mode retiming: m0..m2 change just after the rising edge and are caught by latches open while ph1 is high
* (ph2 is low then, so x and r never change while p2t/sclk can be high); s1 passes to s while ph2d is high
* (ph1, ph1d and p1b are low then, and ph2d masks the change in p2b). The two latch clocks never overlap.
* latch s1: smp bit, first stage
XM45 m0 ph1 l_s1 vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ input tg, transparent while ph1 high
XM46 m0 ph1b l_s1 avdd sg13_hv_pmos w=1u l=0.4u ng=1  $ input tg, transparent while ph1 high
XM47 s1b l_s1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ forward inverter
XM48 s1b l_s1 avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1  $ forward inverter
XM49 s1 s1b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ second inverter gives q and the hold loop
XM50 s1 s1b avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1  $ second inverter gives q and the hold loop
XM51 s1 ph1b l_s1 vss sg13_hv_nmos w=0.3u l=0.45u ng=1  $ feedback tg, closes the loop while ph1 low
XM52 s1 ph1 l_s1 avdd sg13_hv_pmos w=0.3u l=0.4u ng=1  $ feedback tg, closes the loop while ph1 low
* latch x: xfer bit, valid from ph1 fall to next ph1 rise
XM53 m1 ph1 l_x vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ input tg, transparent while ph1 high
XM54 m1 ph1b l_x avdd sg13_hv_pmos w=1u l=0.4u ng=1  $ input tg, transparent while ph1 high
XM55 xb l_x vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ forward inverter
XM56 xb l_x avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1  $ forward inverter
XM57 x xb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ second inverter gives q and the hold loop
XM58 x xb avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1  $ second inverter gives q and the hold loop
XM59 x ph1b l_x vss sg13_hv_nmos w=0.3u l=0.45u ng=1  $ feedback tg, closes the loop while ph1 low
XM60 x ph1 l_x avdd sg13_hv_pmos w=0.3u l=0.4u ng=1  $ feedback tg, closes the loop while ph1 low
* latch r: sar bit, valid from ph1 fall to next ph1 rise
XM61 m2 ph1 l_r vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ input tg, transparent while ph1 high
XM62 m2 ph1b l_r avdd sg13_hv_pmos w=1u l=0.4u ng=1  $ input tg, transparent while ph1 high
XM63 rb l_r vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ forward inverter
XM64 rb l_r avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1  $ forward inverter
XM65 r rb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ second inverter gives q and the hold loop
XM66 r rb avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1  $ second inverter gives q and the hold loop
XM67 r ph1b l_r vss sg13_hv_nmos w=0.3u l=0.45u ng=1  $ feedback tg, closes the loop while ph1 low
XM68 r ph1 l_r avdd sg13_hv_pmos w=0.3u l=0.4u ng=1  $ feedback tg, closes the loop while ph1 low
* latch s: smp bit, valid from ph2d rise to next ph2d rise
XM69 s1 ph2d l_s vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ input tg, transparent while ph2d high
XM70 s1 ph2db l_s avdd sg13_hv_pmos w=1u l=0.4u ng=1  $ input tg, transparent while ph2d high
XM71 sb l_s vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ forward inverter
XM72 sb l_s avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1  $ forward inverter
XM73 s sb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ second inverter gives q and the hold loop
XM74 s sb avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1  $ second inverter gives q and the hold loop
XM75 s ph2db l_s vss sg13_hv_nmos w=0.3u l=0.45u ng=1  $ feedback tg, closes the loop while ph2d low
XM76 s ph2d l_s avdd sg13_hv_pmos w=0.3u l=0.4u ng=1  $ feedback tg, closes the loop while ph2d low
* outputs: AND = NAND + inverter; output inverters sized for ~100 fF
XM77 p1tn ph1 x_p1tn vss sg13_hv_nmos w=1u l=0.45u ng=1  $ nand ph1,s: series nmos 2x
XM78 x_p1tn s vss vss sg13_hv_nmos w=1u l=0.45u ng=1  $ nand ph1,s: series nmos 2x
XM79 p1tn ph1 avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1  $ nand ph1,s: parallel pmos
XM80 p1tn s avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1  $ nand ph1,s: parallel pmos
XM81 p1t p1tn vss vss sg13_hv_nmos w=2u l=0.45u ng=1  $ p1t = ph1 & s
XM82 p1t p1tn avdd avdd sg13_hv_pmos w=4u l=0.4u ng=1  $ p1t = ph1 & s
XM83 p1bn ph1d x_p1bn vss sg13_hv_nmos w=1u l=0.45u ng=1  $ nand ph1d,s: series nmos 2x
XM84 x_p1bn s vss vss sg13_hv_nmos w=1u l=0.45u ng=1  $ nand ph1d,s: series nmos 2x
XM85 p1bn ph1d avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1  $ nand ph1d,s: parallel pmos
XM86 p1bn s avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1  $ nand ph1d,s: parallel pmos
XM87 p1b p1bn vss vss sg13_hv_nmos w=2u l=0.45u ng=1  $ p1b = ph1d & s
XM88 p1b p1bn avdd avdd sg13_hv_pmos w=4u l=0.4u ng=1  $ p1b = ph1d & s
XM89 p2tn ph2 x_p2tn vss sg13_hv_nmos w=1u l=0.45u ng=1  $ nand ph2,x: series nmos 2x
XM90 x_p2tn x vss vss sg13_hv_nmos w=1u l=0.45u ng=1  $ nand ph2,x: series nmos 2x
XM91 p2tn ph2 avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1  $ nand ph2,x: parallel pmos
XM92 p2tn x avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1  $ nand ph2,x: parallel pmos
XM93 p2t p2tn vss vss sg13_hv_nmos w=2u l=0.45u ng=1  $ p2t = ph2 & x
XM94 p2t p2tn avdd avdd sg13_hv_pmos w=4u l=0.4u ng=1  $ p2t = ph2 & x
XM95 p2bn ph2d vss vss sg13_hv_nmos w=1u l=0.45u ng=1  $ nor ph2d,sb: parallel nmos
XM96 p2bn sb vss vss sg13_hv_nmos w=1u l=0.45u ng=1  $ nor ph2d,sb: parallel nmos
XM97 x_p2bn ph2d avdd avdd sg13_hv_pmos w=4u l=0.4u ng=1  $ nor ph2d,sb: series pmos 4x
XM98 p2bn sb x_p2bn avdd sg13_hv_pmos w=4u l=0.4u ng=1  $ nor ph2d,sb: series pmos 4x
XM99 p2b p2bn vss vss sg13_hv_nmos w=2u l=0.45u ng=1  $ p2b = ph2d | not s
XM100 p2b p2bn avdd avdd sg13_hv_pmos w=4u l=0.4u ng=1  $ p2b = ph2d | not s
XM101 sclkn ph2 x_sclkn vss sg13_hv_nmos w=1u l=0.45u ng=1  $ nand ph2,r: series nmos 2x
XM102 x_sclkn r vss vss sg13_hv_nmos w=1u l=0.45u ng=1  $ nand ph2,r: series nmos 2x
XM103 sclkn ph2 avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1  $ nand ph2,r: parallel pmos
XM104 sclkn r avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1  $ nand ph2,r: parallel pmos
XM105 sclk sclkn vss vss sg13_hv_nmos w=2u l=0.45u ng=1  $ sclk = ph2 & r
XM106 sclk sclkn avdd avdd sg13_hv_pmos w=4u l=0.4u ng=1  $ sclk = ph2 & r
.ends phase_gen
