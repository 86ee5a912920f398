* bias: NMOS current reference for the rouse-zoom integrator OTAs.
* IBIAS (10 uA from outside, into the pin) flows through the always-on diode XMN0. ib1 and ib2 sink 10 uA each
* (1:1 mirrors) from the OTAs' ib pins; each output has a series NMOS switch driven by en (AVDD logic), so en low
* stops both outputs while the reference diode stays biased. Own consumption: the 10 uA IBIAS only.
* Ports: ibias (reference current in), ib1 (10 uA sink for ota1), ib2 (10 uA sink for ota2), en (high = on), avdd, vss.
.subckt bias ibias ib1 ib2 en avdd vss
XMN0 ibias ibias vss vss sg13_hv_nmos w=10u l=4u ng=2 $ reference diode, L 4 um for low gds (mirror Vds differs)
XMN1 d1 ibias vss vss sg13_hv_nmos w=10u l=4u ng=2 $ 1:1 mirror, 10 uA to ib1
XMN2 d2 ibias vss vss sg13_hv_nmos w=10u l=4u ng=2 $ 1:1 mirror, 10 uA to ib2
XSW1 ib1 en d1 vss sg13_hv_nmos w=4u l=0.45u ng=1 $ enable switch; wide so its drop (< 0.1 V) costs no headroom
XSW2 ib2 en d2 vss sg13_hv_nmos w=4u l=0.45u ng=1 $ enable switch for ib2
* avdd is a port for the interface only (no device uses it).
.ends bias
