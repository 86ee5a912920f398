* int1 unit bench: integration of a known input over 5 fine cycles, typical corner (tt, 3.3 V, 27 C).
* DAC model: 32 x 80 fF cap_cmim per side, bottom plates driven through 200 ohm (switch-like) by PWL sources:
* ph1 (p1t): Vin, ph2 (p2t): Vdac, changing in the non-overlap gaps after p1t/p2t open (bottom-plate sampling).
* Vinp - Vinn = +40 mV every cycle; Vdacp - Vdacn = 0, 0, 0, +100 mV, +100 mV -> ideal y1 steps +40 +40 +40 -60 -60 mV.
* en rises at 1.003 us (rst high, outputs precharged at vcm while en low); rst falls at 5.0 us; p2t from 5.508 us.
* Prints: step<k>_mv (measured differential y1 step per cycle), err<k>_pct (vs Cs/Ci1 x (Vin - Vdac)),
* settle_err<k>_uv (y1 450 ns after p2t rises vs end of ph2), settle_us (output CM within 1 mV of final after en rises),
* ocm_v, idd_ua.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include /work/main/cells/ota1.spice
.include /work/main/cells/int1.spice
.include /work/main/cells/bias.spice
.temp 27
.options method=gear reltol=1e-4
VDD avdd 0 3.3
VCMs vcms 0 1.2
RCM vcms vcm 10
VREFS vrefs 0 3.3
IB vrefs ibias 10u
XB ibias ib1 ib2 en avdd 0 bias
Rib2 ib2 vrefs 100k
Ven en 0 PWL(0 0 1.003u 0 1.006u 3.3)
Vph1 ph1 0 PULSE(0 3.3 8n 3n 3n 484n 1u)
Vph2 ph2 0 PULSE(0 3.3 508n 3n 3n 484n 1u)
Vp1t p1t 0 PULSE(0 3.3 8n 3n 3n 484n 1u)
Vp2t p2t 0 PULSE(0 3.3 5.508u 3n 3n 484n 1u)
Vrst rst 0 PWL(0 3.3 5.0u 3.3 5.003u 0)
VBP bp 0 PWL(0.0000u 1.2200 5.5000u 1.2200 5.5030u 1.2000 6.0000u 1.2000 6.0030u 1.2200 6.5000u 1.2200 6.5030u 1.2000 7.0000u 1.2000 7.0030u 1.2200 7.5000u 1.2200 7.5030u 1.2000 8.0000u 1.2000 8.0030u 1.2200 8.5000u 1.2200 8.5030u 1.2500 9.0000u 1.2500 9.0030u 1.2200 9.5000u 1.2200 9.5030u 1.2500 10.0000u 1.2500 10.0030u 1.2200)
VBN bn 0 PWL(0.0000u 1.1800 5.5000u 1.1800 5.5030u 1.2000 6.0000u 1.2000 6.0030u 1.1800 6.5000u 1.1800 6.5030u 1.2000 7.0000u 1.2000 7.0030u 1.1800 7.5000u 1.1800 7.5030u 1.2000 8.0000u 1.2000 8.0030u 1.1800 8.5000u 1.1800 8.5030u 1.1500 9.0000u 1.1500 9.0030u 1.1800 9.5000u 1.1800 9.5030u 1.1500 10.0000u 1.1500 10.0030u 1.1800)
RBP bp botp 200
RBN bn botn 200
XDP0 topp botp cap_cmim w=7.25u l=7.25u
XDN0 topn botn cap_cmim w=7.25u l=7.25u
XDP1 topp botp cap_cmim w=7.25u l=7.25u
XDN1 topn botn cap_cmim w=7.25u l=7.25u
XDP2 topp botp cap_cmim w=7.25u l=7.25u
XDN2 topn botn cap_cmim w=7.25u l=7.25u
XDP3 topp botp cap_cmim w=7.25u l=7.25u
XDN3 topn botn cap_cmim w=7.25u l=7.25u
XDP4 topp botp cap_cmim w=7.25u l=7.25u
XDN4 topn botn cap_cmim w=7.25u l=7.25u
XDP5 topp botp cap_cmim w=7.25u l=7.25u
XDN5 topn botn cap_cmim w=7.25u l=7.25u
XDP6 topp botp cap_cmim w=7.25u l=7.25u
XDN6 topn botn cap_cmim w=7.25u l=7.25u
XDP7 topp botp cap_cmim w=7.25u l=7.25u
XDN7 topn botn cap_cmim w=7.25u l=7.25u
XDP8 topp botp cap_cmim w=7.25u l=7.25u
XDN8 topn botn cap_cmim w=7.25u l=7.25u
XDP9 topp botp cap_cmim w=7.25u l=7.25u
XDN9 topn botn cap_cmim w=7.25u l=7.25u
XDP10 topp botp cap_cmim w=7.25u l=7.25u
XDN10 topn botn cap_cmim w=7.25u l=7.25u
XDP11 topp botp cap_cmim w=7.25u l=7.25u
XDN11 topn botn cap_cmim w=7.25u l=7.25u
XDP12 topp botp cap_cmim w=7.25u l=7.25u
XDN12 topn botn cap_cmim w=7.25u l=7.25u
XDP13 topp botp cap_cmim w=7.25u l=7.25u
XDN13 topn botn cap_cmim w=7.25u l=7.25u
XDP14 topp botp cap_cmim w=7.25u l=7.25u
XDN14 topn botn cap_cmim w=7.25u l=7.25u
XDP15 topp botp cap_cmim w=7.25u l=7.25u
XDN15 topn botn cap_cmim w=7.25u l=7.25u
XDP16 topp botp cap_cmim w=7.25u l=7.25u
XDN16 topn botn cap_cmim w=7.25u l=7.25u
XDP17 topp botp cap_cmim w=7.25u l=7.25u
XDN17 topn botn cap_cmim w=7.25u l=7.25u
XDP18 topp botp cap_cmim w=7.25u l=7.25u
XDN18 topn botn cap_cmim w=7.25u l=7.25u
XDP19 topp botp cap_cmim w=7.25u l=7.25u
XDN19 topn botn cap_cmim w=7.25u l=7.25u
XDP20 topp botp cap_cmim w=7.25u l=7.25u
XDN20 topn botn cap_cmim w=7.25u l=7.25u
XDP21 topp botp cap_cmim w=7.25u l=7.25u
XDN21 topn botn cap_cmim w=7.25u l=7.25u
XDP22 topp botp cap_cmim w=7.25u l=7.25u
XDN22 topn botn cap_cmim w=7.25u l=7.25u
XDP23 topp botp cap_cmim w=7.25u l=7.25u
XDN23 topn botn cap_cmim w=7.25u l=7.25u
XDP24 topp botp cap_cmim w=7.25u l=7.25u
XDN24 topn botn cap_cmim w=7.25u l=7.25u
XDP25 topp botp cap_cmim w=7.25u l=7.25u
XDN25 topn botn cap_cmim w=7.25u l=7.25u
XDP26 topp botp cap_cmim w=7.25u l=7.25u
XDN26 topn botn cap_cmim w=7.25u l=7.25u
XDP27 topp botp cap_cmim w=7.25u l=7.25u
XDN27 topn botn cap_cmim w=7.25u l=7.25u
XDP28 topp botp cap_cmim w=7.25u l=7.25u
XDN28 topn botn cap_cmim w=7.25u l=7.25u
XDP29 topp botp cap_cmim w=7.25u l=7.25u
XDN29 topn botn cap_cmim w=7.25u l=7.25u
XDP30 topp botp cap_cmim w=7.25u l=7.25u
XDN30 topn botn cap_cmim w=7.25u l=7.25u
XDP31 topp botp cap_cmim w=7.25u l=7.25u
XDN31 topn botn cap_cmim w=7.25u l=7.25u
XI topp topn outp outn vcm ib1 en ph1 ph2 p1t p2t rst avdd 0 int1
* converter load on y1: int2 sampling cap ~0.2 pF in ph1, quantizer input ~20 fF, wire ~50 fF
XLSp sp 0 cap_cmim w=11.5u l=11.5u
XLSn sn 0 cap_cmim w=11.5u l=11.5u
SLp outp sp ph1 0 swm
SLn outn sn ph1 0 swm
.model swm sw vt=1.65 vh=0.1 ron=500 roff=1e12
XWp outp 0 cparasitic c=70f
XWn outn 0 cparasitic c=70f
* 1e12 ohm DC paths for the CMFB refresh-cap plates, which float at t=0 (both phases low); negligible over 10.5 us
RI1 xi.xota.sap vcm 1e12
RI2 xi.xota.sbp vcm 1e12
RI3 xi.xota.san vcm 1e12
RI4 xi.xota.sbn vcm 1e12
RI5 xi.xota.tap vcm 1e12
RI6 xi.xota.tbp vcm 1e12
RI7 xi.xota.tan vcm 1e12
RI8 xi.xota.tbn vcm 1e12
.control
set num_threads=1
tran 1n 10.5u
let ocm=(v(outp)+v(outn))/2
meas tran ocmf find ocm at=4.99u
* settle_us: CM sampled just before every phase end (0.49/0.99 us of each cycle, after the switching edges);
* settled = this and all later samples within 1 mV of the final sample (4.99 us); time counted from en rising.
let tset=4.99e-6
let k=8
while k >= 2
  let ts=0.49e-6+k*0.5e-6
  meas tran cmk find ocm at=$&ts
  if abs(cmk-ocmf) > 1e-3
    break
  end
  let tset=ts
  let k=k-1
end
let settle_us=(tset-1.006e-6)*1e6
echo "settle_us = $&settle_us"
echo "ocm_v = $&ocmf"
meas tran idd avg i(VDD) from=4u to=4.9u
let idd_ua=-idd*1e6
echo "idd_ua = $&idd_ua"
let y1=v(outp)-v(outn)
meas tran y1b find y1 at=5.49u
meas tran y1e0 find y1 at=5.990u
meas tran y1s0 find y1 at=5.958u
meas tran y1e1 find y1 at=6.990u
meas tran y1s1 find y1 at=6.958u
meas tran y1e2 find y1 at=7.990u
meas tran y1s2 find y1 at=7.958u
meas tran y1e3 find y1 at=8.990u
meas tran y1s3 find y1 at=8.958u
meas tran y1e4 find y1 at=9.990u
meas tran y1s4 find y1 at=9.958u
let st0=(y1e0-y1b)*1000
let er0=(st0/1000-(0.04))/(0.04)*100
let se0=abs(y1e0-y1s0)*1e6
echo "step0_mv = $&st0"
echo "ideal0_mv = 40.0"
echo "err0_pct = $&er0"
echo "settle_err0_uv = $&se0"
let st1=(y1e1-y1e0)*1000
let er1=(st1/1000-(0.04))/(0.04)*100
let se1=abs(y1e1-y1s1)*1e6
echo "step1_mv = $&st1"
echo "ideal1_mv = 40.0"
echo "err1_pct = $&er1"
echo "settle_err1_uv = $&se1"
let st2=(y1e2-y1e1)*1000
let er2=(st2/1000-(0.04))/(0.04)*100
let se2=abs(y1e2-y1s2)*1e6
echo "step2_mv = $&st2"
echo "ideal2_mv = 40.0"
echo "err2_pct = $&er2"
echo "settle_err2_uv = $&se2"
let st3=(y1e3-y1e2)*1000
let er3=(st3/1000-(-0.060000000000000005))/(-0.060000000000000005)*100
let se3=abs(y1e3-y1s3)*1e6
echo "step3_mv = $&st3"
echo "ideal3_mv = -60.0"
echo "err3_pct = $&er3"
echo "settle_err3_uv = $&se3"
let st4=(y1e4-y1e3)*1000
let er4=(st4/1000-(-0.060000000000000005))/(-0.060000000000000005)*100
let se4=abs(y1e4-y1s4)*1e6
echo "step4_mv = $&st4"
echo "ideal4_mv = -60.0"
echo "err4_pct = $&er4"
echo "settle_err4_uv = $&se4"
.endc
.end
