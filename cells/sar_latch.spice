.subckt sar_latch inp inn clk q avdd vss
* CLOCK INVERTER
XMc1 clkb clk vss vss sg13_hv_nmos w=1u l=0.45u ng=1        $ clock complement, drives tail and reset gates
XMc2 clkb clk avdd avdd sg13_hv_pmos w=3u l=0.4u ng=1       $ pull-down of clkb turns the tail on: fast nmos side matters

* STRONGARM CORE
XMt tail clkb avdd avdd sg13_hv_pmos w=1u l=2u ng=1         $ tail switch and current limit (~40 uA at typ): pair at low overdrive, input gain before the latch
XM1 x1 inp tail avdd sg13_hv_pmos w=24u l=1u ng=6           $ input pair: WL 24 um^2, dVt 4.5*sqrt(2/24) = 1.3 mV; l=1u: kit dL (3 nm, not area-scaled) gives 0.8 mV
XM2 x2 inn tail avdd sg13_hv_pmos w=24u l=1u ng=6           $ same as XM1
XM3 o1 o2 x1 avdd sg13_hv_pmos w=3u l=0.8u ng=1             $ cross-coupled pmos: WL 2.4 um^2, dVt referred to the input x0.04 (measured)
XM4 o2 o1 x2 avdd sg13_hv_pmos w=3u l=0.8u ng=1             $ same as XM3
XM5 o1 o2 vss vss sg13_hv_nmos w=2u l=1u ng=1               $ cross-coupled nmos: WL 2 um^2, dVt referred to the input x0.04 (measured)
XM6 o2 o1 vss vss sg13_hv_nmos w=2u l=1u ng=1               $ same as XM5
XMr1 o1 clkb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1       $ reset o1 to vss while clk low
XMr2 o2 clkb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1       $ reset o2 to vss while clk low
XMr3 x1 clkb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1       $ reset x1: no memory between decisions
XMr4 x2 clkb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1       $ reset x2: no memory between decisions
XCr1 o1 vss cap_cmim w=5.6u l=5.6u                    $ 48 fF: regeneration over a few ns
XCr2 o2 vss cap_cmim w=5.6u l=5.6u                    $ as XCr1

* NOR SR LATCH
* o2 high (inp > inn) sets q, o1 high resets it; both low in reset: hold
XMa1 q o1 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1          $ nor(o1, qb): small, equal load on o1 and o2
XMa2 q qb vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1          $ nor(o1, qb)
XMa3 xa o1 avdd avdd sg13_hv_pmos w=1.5u l=0.4u ng=1        $ nor(o1, qb): series pmos
XMa4 q qb xa avdd sg13_hv_pmos w=1.5u l=0.4u ng=1           $ nor(o1, qb): series pmos
XMb1 qb o2 vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1         $ nor(o2, q): mirror of the q gate
XMb2 qb q vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1          $ nor(o2, q)
XMb3 xb o2 avdd avdd sg13_hv_pmos w=1.5u l=0.4u ng=1        $ nor(o2, q): series pmos
XMb4 qb q xb avdd sg13_hv_pmos w=1.5u l=0.4u ng=1           $ nor(o2, q): series pmos
.ends sar_latch
