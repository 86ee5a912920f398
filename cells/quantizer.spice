* quantizer: PMOS-input StrongArm with two equal input pairs (y2 and y1 summed in current), NAND SR latch
* and output buffer. clk high: evaluate; clk low: reset (internal nodes to vss), q held by the SR latch.
* q = 1 when (y2p - y2n) + (y1p - y1n) > 0. No static current in either phase (only leakage).
.subckt quantizer y1p y1n y2p y2n clk q avdd vss
* ---- clock inverter
XMc1 clkb clk avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1      $ drives tail and 4 reset gates
XMc2 clkb clk vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* ---- StrongArm core
XMt ts clkb avdd avdd sg13_hv_pmos w=8u l=0.4u ng=2       $ tail switch: on in evaluate
XM1a da y2p ts avdd sg13_hv_pmos w=4u l=0.5u ng=2         $ y2 pair, 2 um2 gate area each for offset
XM1b db y2n ts avdd sg13_hv_pmos w=4u l=0.5u ng=2
XM2a da y1p ts avdd sg13_hv_pmos w=4u l=0.5u ng=2         $ y1 pair, same size: equal weights
XM2b db y1n ts avdd sg13_hv_pmos w=4u l=0.5u ng=2
XM3a oa ob da avdd sg13_hv_pmos w=2u l=0.4u ng=1          $ cross-coupled PMOS
XM3b ob oa db avdd sg13_hv_pmos w=2u l=0.4u ng=1
XM4a oa ob vss vss sg13_hv_nmos w=1u l=0.45u ng=1         $ cross-coupled NMOS
XM4b ob oa vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMra da clkb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1     $ reset switches: all internal nodes to vss
XMrb db clkb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMrc oa clkb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMrd ob clkb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
* a positive input starves the 'a' side: ob rises (ob = decision 1)

* ---- equal-load inverters on both latch outputs
XMia na oa avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1
XMian na oa vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMib nb ob avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1
XMibn nb ob vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* ---- NAND SR latch: nb low sets qi, na low resets qi; both high (reset phase) holds
XMs1 qi nb avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1        $ qi = NAND(nb, qib)
XMs2 qi qib avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1
XMs3 qi nb s1 vss sg13_hv_nmos w=1u l=0.45u ng=1
XMs4 s1 qib vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMs5 qib na avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1       $ qib = NAND(na, qi)
XMs6 qib qi avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1
XMs7 qib na s2 vss sg13_hv_nmos w=1u l=0.45u ng=1
XMs8 s2 qi vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* ---- output buffer: qi -> x1 -> q, drives ~100 fF (DAC code mux + level shifter)
XMo1 x1 qi avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1        $ taper x3
XMo2 x1 qi vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMo3 q x1 avdd avdd sg13_hv_pmos w=6u l=0.4u ng=2         $ ~2 ns edges into 100 fF
XMo4 q x1 vss vss sg13_hv_nmos w=3u l=0.45u ng=1
.ends quantizer
