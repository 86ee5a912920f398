* int1: first integrator of the rouse-zoom incremental modulator.
* ota1 with 2 x Ci1 (32 x 80 fF cap_cmim units per side, same unit as the DAC array, Cs/Ci1 = 1),
* top-plate switches and reset switches. Charge path: topp -> OTA inn, Ci1 from inn to outp; topn -> OTA inp,
* Ci1 from inp to outn. In ph2 (p2t) outp - outn rises by (Cs/Ci1)((Vinp - Vinn) - (Vdacp - Vdacn)).
* Ports: topp topn (DAC top plates), outp outn (y1), vcm (1.2 V), ib (bias current out of pin, to bias ib1),
*        en (high = on), ph1 ph2 (free-running, OTA CMFB), p1t (top plates to vcm), p2t (top plates to OTA inputs),
*        rst (high: Ci1 shorted, OTA in unity feedback, outputs at CM via CMFB), avdd vss. Logic inputs are AVDD level.
.subckt int1 topp topn outp outn vcm ib en ph1 ph2 p1t p2t rst avdd vss
XOTA gp gn outp outn vcm ib en ph1 ph2 avdd vss ota1
* top-plate switches: nodes at ~1.2 V, 3.3 V gate drive gives < 1 kohm; minimum size keeps injection small,
* equal on both sides (differential injection cancels; the residue is a signal-independent offset).
XS1p topp p1t vcm vss sg13_hv_nmos w=1u l=0.45u ng=1 $ p1t: P top plate to vcm (tau with 2.56 pF ~ 2 ns)
XS1n topn p1t vcm vss sg13_hv_nmos w=1u l=0.45u ng=1 $ p1t: N top plate to vcm
XS2p topp p2t gn vss sg13_hv_nmos w=1u l=0.45u ng=1 $ p2t: P top plate to OTA inn (its Ci1 feeds back from outp)
XS2n topn p2t gp vss sg13_hv_nmos w=1u l=0.45u ng=1 $ p2t: N top plate to OTA inp
XRp gn rst outp vss sg13_hv_nmos w=1u l=0.45u ng=1 $ rst: shorts Ci1 (P side), OTA in unity feedback
XRn gp rst outn vss sg13_hv_nmos w=1u l=0.45u ng=1 $ rst: shorts Ci1 (N side)
* Ci1: top plate (PLUS, TopMetal1) on the virtual ground, bottom plate (Metal5) on the driven output
XCIp0 gn outp cap_cmim w=7.25u l=7.25u $ Ci1 unit 80 fF (1.5 fF/um2 + perimeter)
XCIp1 gn outp cap_cmim w=7.25u l=7.25u $ Ci1 unit 80 fF (1.5 fF/um2 + perimeter)
XCIp2 gn outp cap_cmim w=7.25u l=7.25u $ Ci1 unit 80 fF (1.5 fF/um2 + perimeter)
XCIp3 gn outp cap_cmim w=7.25u l=7.25u $ Ci1 unit 80 fF (1.5 fF/um2 + perimeter)
XCIp4 gn outp cap_cmim w=7.25u l=7.25u $ Ci1 unit 80 fF (1.5 fF/um2 + perimeter)
XCIp5 gn outp cap_cmim w=7.25u l=7.25u $ Ci1 unit 80 fF (1.5 fF/um2 + perimeter)
XCIp6 gn outp cap_cmim w=7.25u l=7.25u $ Ci1 unit 80 fF (1.5 fF/um2 + perimeter)
XCIp7 gn outp cap_cmim w=7.25u l=7.25u $ Ci1 unit 80 fF (1.5 fF/um2 + perimeter)
XCIp8 gn outp cap_cmim w=7.25u l=7.25u $ Ci1 unit 80 fF (1.5 fF/um2 + perimeter)
XCIp9 gn outp cap_cmim w=7.25u l=7.25u $ Ci1 unit 80 fF (1.5 fF/um2 + perimeter)
XCIp10 gn outp cap_cmim w=7.25u l=7.25u $ Ci1 unit 80 fF (1.5 fF/um2 + perimeter)
XCIp11 gn outp cap_cmim w=7.25u l=7.25u $ Ci1 unit 80 fF (1.5 fF/um2 + perimeter)
XCIp12 gn outp cap_cmim w=7.25u l=7.25u $ Ci1 unit 80 fF (1.5 fF/um2 + perimeter)
XCIp13 gn outp cap_cmim w=7.25u l=7.25u $ Ci1 unit 80 fF (1.5 fF/um2 + perimeter)
XCIp14 gn outp cap_cmim w=7.25u l=7.25u $ Ci1 unit 80 fF (1.5 fF/um2 + perimeter)
XCIp15 gn outp cap_cmim w=7.25u l=7.25u $ Ci1 unit 80 fF (1.5 fF/um2 + perimeter)
XCIp16 gn outp cap_cmim w=7.25u l=7.25u $ Ci1 unit 80 fF (1.5 fF/um2 + perimeter)
XCIp17 gn outp cap_cmim w=7.25u l=7.25u $ Ci1 unit 80 fF (1.5 fF/um2 + perimeter)
XCIp18 gn outp cap_cmim w=7.25u l=7.25u $ Ci1 unit 80 fF (1.5 fF/um2 + perimeter)
XCIp19 gn outp cap_cmim w=7.25u l=7.25u $ Ci1 unit 80 fF (1.5 fF/um2 + perimeter)
XCIp20 gn outp cap_cmim w=7.25u l=7.25u $ Ci1 unit 80 fF (1.5 fF/um2 + perimeter)
XCIp21 gn outp cap_cmim w=7.25u l=7.25u $ Ci1 unit 80 fF (1.5 fF/um2 + perimeter)
XCIp22 gn outp cap_cmim w=7.25u l=7.25u $ Ci1 unit 80 fF (1.5 fF/um2 + perimeter)
XCIp23 gn outp cap_cmim w=7.25u l=7.25u $ Ci1 unit 80 fF (1.5 fF/um2 + perimeter)
XCIp24 gn outp cap_cmim w=7.25u l=7.25u $ Ci1 unit 80 fF (1.5 fF/um2 + perimeter)
XCIp25 gn outp cap_cmim w=7.25u l=7.25u $ Ci1 unit 80 fF (1.5 fF/um2 + perimeter)
XCIp26 gn outp cap_cmim w=7.25u l=7.25u $ Ci1 unit 80 fF (1.5 fF/um2 + perimeter)
XCIp27 gn outp cap_cmim w=7.25u l=7.25u $ Ci1 unit 80 fF (1.5 fF/um2 + perimeter)
XCIp28 gn outp cap_cmim w=7.25u l=7.25u $ Ci1 unit 80 fF (1.5 fF/um2 + perimeter)
XCIp29 gn outp cap_cmim w=7.25u l=7.25u $ Ci1 unit 80 fF (1.5 fF/um2 + perimeter)
XCIp30 gn outp cap_cmim w=7.25u l=7.25u $ Ci1 unit 80 fF (1.5 fF/um2 + perimeter)
XCIp31 gn outp cap_cmim w=7.25u l=7.25u $ Ci1 unit 80 fF (1.5 fF/um2 + perimeter)
XCIn0 gp outn cap_cmim w=7.25u l=7.25u $ Ci1 unit 80 fF (1.5 fF/um2 + perimeter)
XCIn1 gp outn cap_cmim w=7.25u l=7.25u $ Ci1 unit 80 fF (1.5 fF/um2 + perimeter)
XCIn2 gp outn cap_cmim w=7.25u l=7.25u $ Ci1 unit 80 fF (1.5 fF/um2 + perimeter)
XCIn3 gp outn cap_cmim w=7.25u l=7.25u $ Ci1 unit 80 fF (1.5 fF/um2 + perimeter)
XCIn4 gp outn cap_cmim w=7.25u l=7.25u $ Ci1 unit 80 fF (1.5 fF/um2 + perimeter)
XCIn5 gp outn cap_cmim w=7.25u l=7.25u $ Ci1 unit 80 fF (1.5 fF/um2 + perimeter)
XCIn6 gp outn cap_cmim w=7.25u l=7.25u $ Ci1 unit 80 fF (1.5 fF/um2 + perimeter)
XCIn7 gp outn cap_cmim w=7.25u l=7.25u $ Ci1 unit 80 fF (1.5 fF/um2 + perimeter)
XCIn8 gp outn cap_cmim w=7.25u l=7.25u $ Ci1 unit 80 fF (1.5 fF/um2 + perimeter)
XCIn9 gp outn cap_cmim w=7.25u l=7.25u $ Ci1 unit 80 fF (1.5 fF/um2 + perimeter)
XCIn10 gp outn cap_cmim w=7.25u l=7.25u $ Ci1 unit 80 fF (1.5 fF/um2 + perimeter)
XCIn11 gp outn cap_cmim w=7.25u l=7.25u $ Ci1 unit 80 fF (1.5 fF/um2 + perimeter)
XCIn12 gp outn cap_cmim w=7.25u l=7.25u $ Ci1 unit 80 fF (1.5 fF/um2 + perimeter)
XCIn13 gp outn cap_cmim w=7.25u l=7.25u $ Ci1 unit 80 fF (1.5 fF/um2 + perimeter)
XCIn14 gp outn cap_cmim w=7.25u l=7.25u $ Ci1 unit 80 fF (1.5 fF/um2 + perimeter)
XCIn15 gp outn cap_cmim w=7.25u l=7.25u $ Ci1 unit 80 fF (1.5 fF/um2 + perimeter)
XCIn16 gp outn cap_cmim w=7.25u l=7.25u $ Ci1 unit 80 fF (1.5 fF/um2 + perimeter)
XCIn17 gp outn cap_cmim w=7.25u l=7.25u $ Ci1 unit 80 fF (1.5 fF/um2 + perimeter)
XCIn18 gp outn cap_cmim w=7.25u l=7.25u $ Ci1 unit 80 fF (1.5 fF/um2 + perimeter)
XCIn19 gp outn cap_cmim w=7.25u l=7.25u $ Ci1 unit 80 fF (1.5 fF/um2 + perimeter)
XCIn20 gp outn cap_cmim w=7.25u l=7.25u $ Ci1 unit 80 fF (1.5 fF/um2 + perimeter)
XCIn21 gp outn cap_cmim w=7.25u l=7.25u $ Ci1 unit 80 fF (1.5 fF/um2 + perimeter)
XCIn22 gp outn cap_cmim w=7.25u l=7.25u $ Ci1 unit 80 fF (1.5 fF/um2 + perimeter)
XCIn23 gp outn cap_cmim w=7.25u l=7.25u $ Ci1 unit 80 fF (1.5 fF/um2 + perimeter)
XCIn24 gp outn cap_cmim w=7.25u l=7.25u $ Ci1 unit 80 fF (1.5 fF/um2 + perimeter)
XCIn25 gp outn cap_cmim w=7.25u l=7.25u $ Ci1 unit 80 fF (1.5 fF/um2 + perimeter)
XCIn26 gp outn cap_cmim w=7.25u l=7.25u $ Ci1 unit 80 fF (1.5 fF/um2 + perimeter)
XCIn27 gp outn cap_cmim w=7.25u l=7.25u $ Ci1 unit 80 fF (1.5 fF/um2 + perimeter)
XCIn28 gp outn cap_cmim w=7.25u l=7.25u $ Ci1 unit 80 fF (1.5 fF/um2 + perimeter)
XCIn29 gp outn cap_cmim w=7.25u l=7.25u $ Ci1 unit 80 fF (1.5 fF/um2 + perimeter)
XCIn30 gp outn cap_cmim w=7.25u l=7.25u $ Ci1 unit 80 fF (1.5 fF/um2 + perimeter)
XCIn31 gp outn cap_cmim w=7.25u l=7.25u $ Ci1 unit 80 fF (1.5 fF/um2 + perimeter)
.ends int1
