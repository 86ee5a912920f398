.subckt phase_gen clk m0 m1 m2 ph1 ph2 p1t p1b p2t p2b sclk qclk avdd vss
* CLOCK COMPLEMENT
XM1 clkb clk vss vss sg13_hv_nmos w=1u l=0.45u ng=1  $ minimum inverter
XM2 clkb clk avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1  $ 2x for pmos mobility
* DELAY LINE
* two taps, c1 = clk late by D and c2 = c1 late by D; every phase is decoded from clk, c1 and c2, so the gaps are D
* by construction and no edge waits on a feedback loop
XM3 d1 clk vss vss sg13_hv_nmos w=0.5u l=2u ng=1  $ slow stage: long L limits the ramp current
XM4 d1 clk avdd avdd sg13_hv_pmos w=1.5u l=2u ng=1  $ slow stage: pmos 3x for equal edges
XC1 d1 vss cap_cmim w=10.5u l=10.5u  $ 167 fF: sets D, >= 5 ns at ff, 105 C
XM5 c1 d1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1  $ squares the ramp: c1 = clk late
XM6 c1 d1 avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1  $ squares the ramp
XM7 c1b c1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1  $ complement of c1
XM8 c1b c1 avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1  $ complement of c1
XM9 d2 c1 vss vss sg13_hv_nmos w=0.5u l=2u ng=1  $ second slow stage, as the first
XM10 d2 c1 avdd avdd sg13_hv_pmos w=1.5u l=2u ng=1  $ second slow stage
XC2 d2 vss cap_cmim w=10.5u l=10.5u  $ 167 fF, as XC1
XM11 c2 d2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1  $ c2 = c1 late
XM12 c2 d2 avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1  $ c2 = c1 late
XM13 c2b c2 vss vss sg13_hv_nmos w=1u l=0.45u ng=1  $ complement of c2
XM14 c2b c2 avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1  $ complement of c2
* FREE-RUNNING PHASES
* ph1 = clk & c1 (high half, from D after the rising edge); ph2 = not clk & not c1 (low half, from D after the fall)
XM15 ph1 clkb vss vss sg13_hv_nmos w=2u l=0.45u ng=1  $ ph1 = nor(clkb, c1b)
XM16 ph1 c1b vss vss sg13_hv_nmos w=2u l=0.45u ng=1  $ ph1 = nor(clkb, c1b)
XM17 x_ph1 c1b avdd avdd sg13_hv_pmos w=8u l=0.4u ng=2  $ series pmos, 8u: 40 fF wire, the CMFB switches, latches
XM18 ph1 clkb x_ph1 avdd sg13_hv_pmos w=8u l=0.4u ng=2  $ series pmos
XM19 qclk clkb vss vss sg13_hv_nmos w=1u l=0.45u ng=1  $ qclk = ph1, own gate for the quantizer wire
XM20 qclk c1b vss vss sg13_hv_nmos w=1u l=0.45u ng=1  $ qclk = nor(clkb, c1b)
XM21 x_qclk c1b avdd avdd sg13_hv_pmos w=4u l=0.4u ng=1  $ series pmos
XM22 qclk clkb x_qclk avdd sg13_hv_pmos w=4u l=0.4u ng=1  $ series pmos
XM23 ph1b ph1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ complement for the latch gates
XM24 ph1b ph1 avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1  $ complement for the latch gates
XM25 ph2 clk vss vss sg13_hv_nmos w=2u l=0.45u ng=1  $ ph2 = nor(clk, c1)
XM26 ph2 c1 vss vss sg13_hv_nmos w=2u l=0.45u ng=1  $ ph2 = nor(clk, c1)
XM27 x_ph2 c1 avdd avdd sg13_hv_pmos w=8u l=0.4u ng=2  $ series pmos, as ph1
XM28 ph2 clk x_ph2 avdd sg13_hv_pmos w=8u l=0.4u ng=2  $ series pmos
* MODE RETIMING
* m0..m2 change just after the rising edge and pass latches open while ph1 is high; x and r then hold through the
* low half. s1 passes to s while l2 = not clk & not c2 is high (from 2D after the fall to the rising edge): p1t and
* p1b are off then and p2b is held high, and the latch is shut D before p1t can open.
XM29 l2 clk vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ l2 = nor(clk, c2): clock of latch s
XM30 l2 c2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ l2 = nor(clk, c2)
XM31 x_l2 c2 avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1  $ series pmos
XM32 l2 clk x_l2 avdd sg13_hv_pmos w=2u l=0.4u ng=1  $ series pmos
XM33 l2b l2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ complement for the s latch gates
XM34 l2b l2 avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1  $ complement for the s latch gates
* latch s1: smp bit, first stage
XM35 m0 ph1 l_s1 vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ input gate, open while ph1 high
XM36 m0 ph1b l_s1 avdd sg13_hv_pmos w=1u l=0.4u ng=1  $ input gate, open while ph1 high
XM37 s1b l_s1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ forward inverter
XM38 s1b l_s1 avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1  $ forward inverter
XM39 s1 s1b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ second inverter: output and hold loop
XM40 s1 s1b avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1  $ second inverter: output and hold loop
XM41 s1 ph1b l_s1 vss sg13_hv_nmos w=0.3u l=0.45u ng=1  $ hold gate, closed while ph1 low
XM42 s1 ph1 l_s1 avdd sg13_hv_pmos w=0.3u l=0.4u ng=1  $ hold gate, closed while ph1 low
* latch x: xfer bit
XM43 m1 ph1 l_x vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ input gate
XM44 m1 ph1b l_x avdd sg13_hv_pmos w=1u l=0.4u ng=1  $ input gate
XM45 xb l_x vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ forward inverter: xb gates p2t
XM46 xb l_x avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1  $ forward inverter
XM47 x xb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ hold inverter
XM48 x xb avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1  $ hold inverter
XM49 x ph1b l_x vss sg13_hv_nmos w=0.3u l=0.45u ng=1  $ hold gate
XM50 x ph1 l_x avdd sg13_hv_pmos w=0.3u l=0.4u ng=1  $ hold gate
* latch r: sar bit
XM51 m2 ph1 l_r vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ input gate
XM52 m2 ph1b l_r avdd sg13_hv_pmos w=1u l=0.4u ng=1  $ input gate
XM53 rb l_r vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ forward inverter: rb gates sclk
XM54 rb l_r avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1  $ forward inverter
XM55 r rb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ hold inverter
XM56 r rb avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1  $ hold inverter
XM57 r ph1b l_r vss sg13_hv_nmos w=0.3u l=0.45u ng=1  $ hold gate
XM58 r ph1 l_r avdd sg13_hv_pmos w=0.3u l=0.4u ng=1  $ hold gate
* latch s: smp bit, valid from the rising edge to the next one
XM59 s1 l2 l_s vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ input gate, open while l2 high
XM60 s1 l2b l_s avdd sg13_hv_pmos w=1u l=0.4u ng=1  $ input gate, open while l2 high
XM61 sb l_s vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ forward inverter: sb gates p1t, p1b
XM62 sb l_s avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1  $ forward inverter
XM63 s sb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ hold inverter: s gates p2b
XM64 s sb avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1  $ hold inverter
XM65 s l2b l_s vss sg13_hv_nmos w=0.3u l=0.45u ng=1  $ hold gate
XM66 s l2 l_s avdd sg13_hv_pmos w=0.3u l=0.4u ng=1  $ hold gate
* OUTPUTS
* one gate each, straight onto the wire: p1t = clk & c1 & s, p1b = c1 & c2 & s, p2t = not clk & not c1 & x,
* sclk = not clk & not c1 & r, p2b = not (s & (c1 | c2))
XM67 p1t clkb vss vss sg13_hv_nmos w=2u l=0.45u ng=1  $ p1t = nor(clkb, c1b, sb): 40 fF wire, two top-plate switches
XM68 p1t c1b vss vss sg13_hv_nmos w=2u l=0.45u ng=1  $ p1t = nor(clkb, c1b, sb)
XM69 p1t sb vss vss sg13_hv_nmos w=2u l=0.45u ng=1  $ p1t = nor(clkb, c1b, sb)
XM70 x1_p1t sb avdd avdd sg13_hv_pmos w=12u l=0.4u ng=2  $ three series pmos, 12u each
XM71 x2_p1t c1b x1_p1t avdd sg13_hv_pmos w=12u l=0.4u ng=2  $ series pmos
XM72 p1t clkb x2_p1t avdd sg13_hv_pmos w=12u l=0.4u ng=2  $ series pmos
XM73 p1b c1b vss vss sg13_hv_nmos w=3u l=0.45u ng=1  $ p1b = nor(c1b, c2b, sb): 60 fF wire and 12 input switches
XM74 p1b c2b vss vss sg13_hv_nmos w=3u l=0.45u ng=1  $ p1b = nor(c1b, c2b, sb)
XM75 p1b sb vss vss sg13_hv_nmos w=3u l=0.45u ng=1  $ p1b = nor(c1b, c2b, sb)
XM76 x1_p1b sb avdd avdd sg13_hv_pmos w=18u l=0.4u ng=3  $ three series pmos, 18u for the heavier load
XM77 x2_p1b c2b x1_p1b avdd sg13_hv_pmos w=18u l=0.4u ng=3  $ series pmos
XM78 p1b c1b x2_p1b avdd sg13_hv_pmos w=18u l=0.4u ng=3  $ series pmos
XM79 p2t clk vss vss sg13_hv_nmos w=2u l=0.45u ng=1  $ p2t = nor(clk, c1, xb): as p1t
XM80 p2t c1 vss vss sg13_hv_nmos w=2u l=0.45u ng=1  $ p2t = nor(clk, c1, xb)
XM81 p2t xb vss vss sg13_hv_nmos w=2u l=0.45u ng=1  $ p2t = nor(clk, c1, xb)
XM82 x1_p2t xb avdd avdd sg13_hv_pmos w=12u l=0.4u ng=2  $ series pmos
XM83 x2_p2t c1 x1_p2t avdd sg13_hv_pmos w=12u l=0.4u ng=2  $ series pmos
XM84 p2t clk x2_p2t avdd sg13_hv_pmos w=12u l=0.4u ng=2  $ series pmos
XM85 sclk clk vss vss sg13_hv_nmos w=1u l=0.45u ng=1  $ sclk = nor(clk, c1, rb): 15 fF wire and the latch clock
XM86 sclk c1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1  $ sclk = nor(clk, c1, rb)
XM87 sclk rb vss vss sg13_hv_nmos w=1u l=0.45u ng=1  $ sclk = nor(clk, c1, rb)
XM88 x1_sclk rb avdd avdd sg13_hv_pmos w=6u l=0.4u ng=1  $ series pmos
XM89 x2_sclk c1 x1_sclk avdd sg13_hv_pmos w=6u l=0.4u ng=1  $ series pmos
XM90 sclk clk x2_sclk avdd sg13_hv_pmos w=6u l=0.4u ng=1  $ series pmos
XM91 p2b s x_p2b vss sg13_hv_nmos w=4u l=0.45u ng=1  $ p2b = oai21(c1, c2, s): s in series, 60 fF wire
XM92 x_p2b c1 vss vss sg13_hv_nmos w=4u l=0.45u ng=1  $ c1 and c2 in parallel below
XM93 x_p2b c2 vss vss sg13_hv_nmos w=4u l=0.45u ng=1  $ c1 and c2 in parallel below
XM94 p2b s avdd avdd sg13_hv_pmos w=4u l=0.4u ng=1  $ s alone pulls up
XM95 x1_p2b c1 avdd avdd sg13_hv_pmos w=8u l=0.4u ng=2  $ c1 and c2 in series pull up
XM96 p2b c2 x1_p2b avdd sg13_hv_pmos w=8u l=0.4u ng=2  $ c1 and c2 in series pull up
.ends phase_gen
