.subckt ls_clk in inb out avdd vss
* CROSS-COUPLED CORE
* the 1.08 V gate drive of the nmos must overpower the 3.0-3.6 V pmos
XMn1 na in vss vss sg13_hv_nmos w=4u l=0.45u ng=2  $ pulls na low when in is high; wins over XMp1 at ss, -40 C
XMn2 nb inb vss vss sg13_hv_nmos w=4u l=0.45u ng=2  $ same as XMn1 for equal delays
XMp1 na nb avdd avdd sg13_hv_pmos w=0.3u l=1u ng=1  $ weak long pmos so the low-drive nmos wins
XMp2 nb na avdd avdd sg13_hv_pmos w=0.3u l=1u ng=1  $ same as XMp1
* OUTPUT INVERTER
* the clock's edges set every phase: the inverter gives them in about 1 ns, where the weak core pmos takes 10 ns
XMo1 out na vss vss sg13_hv_nmos w=1u l=0.45u ng=1  $ out = not na = in, about 50 fF of load
XMo2 out na avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1  $ 2x for pmos mobility
.ends ls_clk
