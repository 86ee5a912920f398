.subckt quantizer y1p y1n y2p y2n clk q avdd vss
* CLOCK INVERTER
XMc1 clkb clk avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1      $ drives tail and 4 reset gates
XMc2 clkb clk vss vss sg13_hv_nmos w=1u l=0.45u ng=1

* STRONGARM CORE
XMt ts clkb avdd avdd sg13_hv_pmos w=8u l=0.4u ng=2       $ tail switch: on while clk high
XM1a da y2p ts avdd sg13_hv_pmos w=4u l=0.5u ng=2         $ y2 pair, 2 um2 gate area each for offset
XM1b db y2n ts avdd sg13_hv_pmos w=4u l=0.5u ng=2
XM2a da y1p ts avdd sg13_hv_pmos w=4u l=0.5u ng=2         $ y1 pair, same size: equal weights
XM2b db y1n ts avdd sg13_hv_pmos w=4u l=0.5u ng=2
XM3a oa ob da avdd sg13_hv_pmos w=2u l=0.4u ng=1
XM3b ob oa db avdd sg13_hv_pmos w=2u l=0.4u ng=1
XM4a oa ob vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XM4b ob oa vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMra da clkb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1     $ reset all internal nodes to vss
XMrb db clkb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMrc oa clkb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMrd ob clkb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XCra oa vss cap_cmim w=5.6u l=5.6u  $ 48 fF: regeneration over a few ns, not 0.5 ns
XCrb ob vss cap_cmim w=5.6u l=5.6u  $ as XCra
* a positive input starves the a side: ob rises, q = 1

* LATCH OUTPUT INVERTERS
XMia na oa avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1        $ equal load on oa and ob
XMian na oa vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
XMib nb ob avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1
XMibn nb ob vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1

* NAND SR LATCH
* Each NAND's input NMOS sits at vss, so the stack's middle node is at vss in either held state. With the
* feedback NMOS at vss instead, that node floats high in one state only: na and nb load differently by state and
* their Miller charge into oa and ob sets an offset against the last decision (doc/notes/quantizer-memory.md).
XMs1 qi nb avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1        $ qi = nand(nb, qib)
XMs2 qi qib avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1
XMs3 s1 nb vss vss sg13_hv_nmos w=1u l=0.45u ng=1         $ input device at vss: load on nb independent of q
XMs4 qi qib s1 vss sg13_hv_nmos w=1u l=0.45u ng=1
XMs5 qib na avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1       $ qib = nand(na, qi)
XMs6 qib qi avdd avdd sg13_hv_pmos w=1u l=0.4u ng=1
XMs7 s2 na vss vss sg13_hv_nmos w=1u l=0.45u ng=1         $ input device at vss: load on na independent of q
XMs8 qib qi s2 vss sg13_hv_nmos w=1u l=0.45u ng=1

* OUTPUT BUFFER
XMo1 x1 qi avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1        $ taper x3
XMo2 x1 qi vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMo3 q x1 avdd avdd sg13_hv_pmos w=6u l=0.4u ng=2         $ about 2 ns edges into 100 fF (code mux, ls_down, wire)
XMo4 q x1 vss vss sg13_hv_nmos w=3u l=0.45u ng=1
.ends quantizer
