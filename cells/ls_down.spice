* ls_down: AVDD logic to DVDD logic, two hv inverters on DVDD, non-inverting.
* in: AVDD-level input; out: DVDD copy of in; dvdd, vss: supplies.
.subckt ls_down in out dvdd vss
XMn1 mid in vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1    $ 3.3 V gate drive: small nmos is enough
XMp1 mid in dvdd dvdd sg13_hv_pmos w=2u l=0.4u ng=1     $ gate low gives only |Vgs| = DVDD: wide pmos
XMn2 out mid vss vss sg13_hv_nmos w=1u l=0.45u ng=1     $ drives a stdcell input plus ~20 fF wire
XMp2 out mid dvdd dvdd sg13_hv_pmos w=3u l=0.4u ng=1    $ weak hv pmos at 1.08 V: 3x nmos width
.ends ls_down
