.subckt ls_up in inb out avdd vss
* CROSS-COUPLED CORE
* the 1.08 V gate drive of the nmos must overpower the 3.0-3.6 V pmos
* out is a core node: the weak pmos charges the load, so out rises slower than it falls
XMn1 outb in vss vss sg13_hv_nmos w=4u l=0.45u ng=2  $ pulls outb low when in is high; wins over XMp1 at sf, -40 C
XMn2 out inb vss vss sg13_hv_nmos w=4u l=0.45u ng=2  $ same as XMn1; also discharges the load
XMp1 outb out avdd avdd sg13_hv_pmos w=0.3u l=1u ng=1  $ weak long pmos so the low-drive nmos wins
XMp2 out outb avdd avdd sg13_hv_pmos w=0.3u l=1u ng=1  $ same as XMp1; a stronger one rises faster but can stick
.ends ls_up
