.subckt phase_gen clk m0 m1 m2 ph1 ph2 p1t p1b p2t p2b sclk qclk avdd vss
* DELAY LINE
* D is a polysilicon resistor into a MIM capacitor: a long-L inverter's D shrank at 3.6 V and cold, this one holds
* within the resistor's and capacitor's corners (rppd 10 %, +170 ppm/K)
XR1 clk ramp1 vss rppd w=0.5u l=96u  $ 50 kohm: D >= 5 ns at ff, 3.6 V, -40 C, res and cap bcs
XC1 ramp1 vss cap_cmim w=10.5u l=10.5u  $ 167 fF
XM1 c1b ramp1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1  $ squares the ramp
XM2 c1b ramp1 avdd avdd sg13_hv_pmos w=3u l=0.4u ng=1  $ 3x: switches at AVDD/2, equal D on both edges
XM3 c1 c1b vss vss sg13_hv_nmos w=2u l=0.45u ng=1  $ c1 = clk late by D: six gates
XM4 c1 c1b avdd avdd sg13_hv_pmos w=4u l=0.4u ng=1  $ c1: six gates
XR2 c1b ramp2 vss rppd w=0.5u l=96u  $ as XR1
XC2 ramp2 vss cap_cmim w=10.5u l=10.5u  $ as XC1
XM5 c2 ramp2 vss vss sg13_hv_nmos w=2u l=0.45u ng=1  $ c2 = c1 late by D: four gates, 2x XM1
XM6 c2 ramp2 avdd avdd sg13_hv_pmos w=6u l=0.4u ng=1  $ 2x XM2: at 1u/3u, neither's fall pulled c2 to -0.6 V
* FREE-RUNNING PHASES
* ph1 = clk & c1, ph2 = not clk & not c1
XM7 foot c1 vss vss sg13_hv_nmos w=2u l=0.45u ng=1  $ foot shared with bothb: the two fall D apart
XM8 ph1b clk foot vss sg13_hv_nmos w=2u l=0.45u ng=1  $ ph1b = nand(clk, c1): two inverters
XM9 ph1b clk avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1  $ ph1b = nand(clk, c1)
XM10 ph1b c1 avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1  $ ph1b = nand(clk, c1)
XM11 ph1 ph1b vss vss sg13_hv_nmos w=3u l=0.45u ng=1  $ ph1 wire, and p1t through its pass gate
XM12 ph1 ph1b avdd avdd sg13_hv_pmos w=6u l=0.4u ng=2  $ 2x for pmos mobility
XM13 qclk ph1b vss vss sg13_hv_nmos w=1u l=0.45u ng=1  $ qclk = ph1: own inverter for the quantizer wire
XM14 qclk ph1b avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1  $ 2x for pmos mobility
XM15 head c1 avdd avdd sg13_hv_pmos w=12u l=0.4u ng=3  $ head shared with neither: the two rise D apart
XM16 ph2 clk head avdd sg13_hv_pmos w=12u l=0.4u ng=3  $ ph2 = nor(clk, c1): ph2 wire, p2t and sclk
XM17 ph2 clk vss vss sg13_hv_nmos w=3u l=0.45u ng=1  $ ph2 = nor(clk, c1)
XM18 ph2 c1 vss vss sg13_hv_nmos w=3u l=0.45u ng=1  $ ph2 = nor(clk, c1)
* BOTTOM-PLATE WINDOWS
* both = c1 & c2 (p1b), neither = not c1 & not c2 (p2b)
XM19 bothb c2 foot vss sg13_hv_nmos w=2u l=0.45u ng=1  $ bothb = nand(c1, c2)
XM20 bothb c1 avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1  $ bothb = nand(c1, c2)
XM21 bothb c2 avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1  $ bothb = nand(c1, c2)
XM22 both bothb vss vss sg13_hv_nmos w=3u l=0.45u ng=1  $ p1b through its pass gate, three input gates
XM23 both bothb avdd avdd sg13_hv_pmos w=6u l=0.4u ng=2  $ 2x for pmos mobility
XM24 neither c2 head avdd sg13_hv_pmos w=12u l=0.4u ng=3  $ neither = nor(c1, c2): p2b, latch s
XM25 neither c1 vss vss sg13_hv_nmos w=3u l=0.45u ng=1  $ neither = nor(c1, c2)
XM26 neither c2 vss vss sg13_hv_nmos w=3u l=0.45u ng=1  $ neither = nor(c1, c2)
* MODE RETIMING
* the bits change just after the rising edge; each is taken while both is high (2D after the rise to D after the
* fall) and held to 2D after the next rise, so no bit moves near a clock edge
* the input gates are single nmos: a high arrives above the forward inverter's threshold (1.7 V against 1.1 V at ss,
* 3.0 V, -40 C) and the keeper lifts it to AVDD
* latch x: xfer bit
XM27 m1 both x vss sg13_hv_nmos w=1u l=0.45u ng=1  $ input gate: 1u against the 4u-long keeper
XM28 xb x vss vss sg13_hv_nmos w=2u l=0.45u ng=1  $ 2x nmos: low threshold for the input gate's high
XM29 xb x avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1  $ 3u of gate holds x against XM59
XM30 x xb vss vss sg13_hv_nmos w=0.3u l=4u ng=1  $ weak keeper
XM31 x xb avdd avdd sg13_hv_pmos w=0.3u l=4u ng=1  $ weak keeper
* latch r: sar bit
XM32 m2 both r vss sg13_hv_nmos w=1u l=0.45u ng=1  $ as latch x
XM33 rb r vss vss sg13_hv_nmos w=2u l=0.45u ng=1  $ as XM28
XM34 rb r avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1  $ as XM29
XM35 r rb vss vss sg13_hv_nmos w=0.3u l=4u ng=1  $ weak keeper
XM36 r rb avdd avdd sg13_hv_pmos w=0.3u l=4u ng=1  $ weak keeper
* latch s1: smp bit, first stage
XM37 m0 both s1 vss sg13_hv_nmos w=1u l=0.45u ng=1  $ as latch x
XM38 s1b s1 vss vss sg13_hv_nmos w=1u l=0.45u ng=1  $ 2x nmos, as XM28
XM39 s1b s1 avdd avdd sg13_hv_pmos w=0.5u l=0.4u ng=1  $ 2x nmos: drives one gate
XM40 s1 s1b vss vss sg13_hv_nmos w=0.3u l=4u ng=1  $ weak keeper
XM41 s1 s1b avdd avdd sg13_hv_pmos w=0.3u l=4u ng=1  $ weak keeper
* latch s: smp bit from 2D after the fall to 2D after the next fall
* written while neither is high and s1 holds; the enable sits on top, so s and sb never see a stack's inner node
* follow s1 (a charge-sharing dip of 1.5 V on sb)
XM42 sb neither x_sb vss sg13_hv_nmos w=2u l=0.45u ng=1  $ write enable
XM43 x_sb s1 vss vss sg13_hv_nmos w=2u l=0.45u ng=1  $ smp: pulls sb low
XM44 s neither x_s vss sg13_hv_nmos w=2u l=0.45u ng=1  $ write enable
XM45 x_s s1b vss vss sg13_hv_nmos w=2u l=0.45u ng=1  $ no smp: pulls s low
XM46 s sb vss vss sg13_hv_nmos w=1u l=0.45u ng=1  $ cross-coupled pair
XM47 sb s vss vss sg13_hv_nmos w=1u l=0.45u ng=1  $ cross-coupled pair
XM48 s sb avdd avdd sg13_hv_pmos w=1u l=1u ng=1  $ long pmos: the write stack wins at every corner
XM49 sb s avdd avdd sg13_hv_pmos w=1u l=1u ng=1  $ long pmos
* OUTPUTS
* a pass gate from the window, and a pull to the idle level while the mode bit is off
XM50 ph1 s p1t vss sg13_hv_nmos w=2u l=0.45u ng=1  $ p1t = ph1 & s: 40 fF wire, two top-plate switches
XM51 ph1 sb p1t avdd sg13_hv_pmos w=4u l=0.4u ng=1  $ p1t = ph1 & s
XM52 p1t sb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ holds p1t low: no edge
XM53 both s p1b vss sg13_hv_nmos w=2u l=0.45u ng=1  $ p1b = c1 & c2 & s; the pmos drives the high
XM54 both sb p1b avdd sg13_hv_pmos w=6u l=0.4u ng=2  $ p1b: 60 fF wire, 12 switch gates
XM55 p1b sb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ holds p1b low: no edge
XM56 neither s p2b vss sg13_hv_nmos w=2u l=0.45u ng=1  $ p2b = not (s & (c1 | c2)); as XM53
XM57 neither sb p2b avdd sg13_hv_pmos w=6u l=0.4u ng=2  $ p2b: 60 fF wire
XM58 p2b s avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1  $ holds p2b high: no edge
XM59 ph2 x p2t vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ p2t = ph2 & x; small: at 1u it lifted x to 4.0 V (ff, 3.6 V)
XM60 ph2 xb p2t avdd sg13_hv_pmos w=4u l=0.4u ng=1  $ p2t = ph2 & x: 40 fF wire, two top-plate switches
XM61 p2t xb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ holds p2t low: no edge
XM62 ph2 r sclk vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ sclk = ph2 & r; small, as XM59
XM63 ph2 rb sclk avdd sg13_hv_pmos w=2u l=0.4u ng=1  $ sclk = ph2 & r: 15 fF wire and the latch clock
XM64 sclk rb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1  $ holds sclk low: no edge
.ends phase_gen
