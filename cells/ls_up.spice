* ls_up: DVDD logic to AVDD logic, cross-coupled, no static current.
* in: DVDD-level input; out: AVDD copy of in (buffered); outb: AVDD complement taken straight from the core
* (unbuffered: load it with one gate at most); dvdd, avdd, vss: supplies.
.subckt ls_up in out outb dvdd avdd vss
* input inverter on DVDD makes the complementary pull-down drive
XMi1 inb in vss vss sg13_hv_nmos w=1u l=0.45u ng=1    $ minimum L, gate swing only 1.08 V at slow_cold
XMi2 inb in dvdd dvdd sg13_hv_pmos w=2u l=0.4u ng=1   $ 2x nmos width: weak hv pmos at 1.08 V
* cross-coupled core: wide nmos with 1.08 V gate must overpower the 3.0-3.6 V pmos
XMn1 na in vss vss sg13_hv_nmos w=4u l=0.45u ng=2     $ pulls na low when in=1; sized to win over XMp1 at ss/-40C
XMn2 outb inb vss vss sg13_hv_nmos w=4u l=0.45u ng=2    $ same as XMn1 for symmetric delay
XMp1 na outb avdd avdd sg13_hv_pmos w=0.3u l=1u ng=1     $ weak long pmos so the low-gate-drive nmos wins
XMp2 outb na avdd avdd sg13_hv_pmos w=0.3u l=1u ng=1     $ same as XMp1
* output inverter on AVDD: restores the edge for ~50 fF load (the complement needs none: no block uses it)
XMo1 out na vss vss sg13_hv_nmos w=1u l=0.45u ng=1    $ out = not na = in
XMo2 out na avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1   $ 2x for pmos mobility
.ends ls_up
