* int2: second integrator. Non-inverting delaying SC integrator around ota2, gain g2 = Cs2/Ci2 = 0.5.
* ph1: Cs2 samples (input - vcm) (input plate to inp/inn, OTA plate to vcm).
* ph2: input plate to vcm, OTA plate to the OTA input whose feedback cap Ci2 goes to the same-side output,
*      so (outp - outn) rises by g2 x (inp - inn) sampled in ph1.
* rst high: Ci2 shorted (OTA in unity feedback, outputs at the CMFB's vcm).
* Cs2 = one 0.197 pF cap_cmim unit, Ci2 = two identical units in parallel (ratio set by matched units).
* Needs ota2.spice.
.subckt int2 inp inn outp outn vcm ib en ph1 ph2 rst avdd vss
Xota gp gn outp outn vcm ib en ph1 ph2 avdd vss ota2

* ---- positive path: y1p -> Cs2p -> OTA inn (gn) -> Ci2 -> outp
XMs1p lp ph1 inp vss sg13_hv_nmos w=2u l=0.45u ng=1       $ ph1 input sample; Ron ~1.5 kohm, tau < 1 ns with 0.2 pF
XMs2p lp ph2 vcm vss sg13_hv_nmos w=2u l=0.45u ng=1       $ ph2 input plate to vcm
XMs3p rp ph1 vcm vss sg13_hv_nmos w=2u l=0.45u ng=1       $ ph1 OTA plate to vcm
XMs4p rp ph2 gn vss sg13_hv_nmos w=2u l=0.45u ng=1        $ ph2 dump into the virtual ground
XCsp rp lp cap_cmim w=11.4u l=11.4u                       $ Cs2 0.197 pF, top plate on the OTA side
XCi1p gn outp cap_cmim w=11.4u l=11.4u                    $ Ci2 = 2 units = 0.394 pF, top plate on the OTA input
XCi2p gn outp cap_cmim w=11.4u l=11.4u
XMrp gn rst outp vss sg13_hv_nmos w=2u l=0.45u ng=1       $ rst: short Ci2

* ---- negative path: y1n -> Cs2n -> OTA inp (gp) -> Ci2 -> outn
XMs1n ln ph1 inn vss sg13_hv_nmos w=2u l=0.45u ng=1
XMs2n ln ph2 vcm vss sg13_hv_nmos w=2u l=0.45u ng=1
XMs3n rn ph1 vcm vss sg13_hv_nmos w=2u l=0.45u ng=1
XMs4n rn ph2 gp vss sg13_hv_nmos w=2u l=0.45u ng=1
XCsn rn ln cap_cmim w=11.4u l=11.4u
XCi1n gp outn cap_cmim w=11.4u l=11.4u
XCi2n gp outn cap_cmim w=11.4u l=11.4u
XMrn gp rst outn vss sg13_hv_nmos w=2u l=0.45u ng=1
.ends int2
