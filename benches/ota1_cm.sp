rouse-zoom ota1_cm: start-up of the first OTA's switched-capacitor common-mode loop from enable
* int1 (cell) with a 32 x 80 fF cap_cmim DAC model per side (bottom plates at vcm through 200 ohm), bias cell, y1
* loaded by the int2 and quantizer cells (clocked) and 25 fF wire per side. ph1/ph2 free-running from t = 0,
* p1t = ph1, rst high (int1 in reset, as after start-up). en (int1, int2 and bias) rises at 1.000-1.003 us.
* The output CM (v(y1p) + v(y1n))/2 is sampled just before every phase end (0.49 and 0.99 us of each cycle);
* settle_us = time from en rising to the first sample from which this and all later samples stay within 1 mV of
* the last one (5.99 us). cm_final_v = last sample; cm_drift_mv = last minus the sample one cycle earlier.
.options method=gear reltol=1e-4
VDD avdd 0 {vdd}
VCMs vcms 0 1.2
RCM vcms vcm 10
IBS avdd ibias 10u
Vens ens 0 PWL(0 0 1.0u 0 1.003u {vdd})
Ren ens en 1k
XB ibias ib1 ib2 en avdd 0 bias
Vph1 ph1 0 PULSE(0 {vdd} 8n 3n 3n 484n 1u)
Vph2 ph2 0 PULSE(0 {vdd} 508n 3n 3n 484n 1u)
VLO lo 0 0
VH hi 0 {vdd}
RBP vcm botp 200
RBN vcm botn 200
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
Xwtp topp 0 cparasitic c=40f
Xwtn topn 0 cparasitic c=40f
XT topp topn y1p y1n vcm ib1 en ph1 ph2 ph1 lo hi avdd 0 int1
XT2 y1p y1n y2p y2n vcm ib2 en ph1 ph2 hi avdd 0 int2
XTQ y1p y1n y2p y2n ph1 q avdd 0 quantizer
Xwy1p y1p 0 cparasitic c=25f
Xwy1n y1n 0 cparasitic c=25f
Xwy2p y2p 0 cparasitic c=15f
Xwy2n y2n 0 cparasitic c=15f
Xwq q 0 cparasitic c=30f
RFT1 topp vcm 1e12
RFT2 topn vcm 1e12
RFT3 xt.xota.sap vcm 1e12
RFT4 xt.xota.san vcm 1e12
RFT5 xt.xota.sbp vcm 1e12
RFT6 xt.xota.sbn vcm 1e12
.control
set num_threads=1
tran 1n 6u
let ocm=(v(y1p)+v(y1n))/2
meas tran cm_final_v find ocm at=5.99u
meas tran cmprev find ocm at=4.99u
let cm_drift_mv=(cm_final_v-cmprev)*1000
echo "cm_drift_mv = $&cm_drift_mv"
let tset=5.99e-6
let k=9
while k >= 0
  let ts=1.49e-6+k*0.5e-6
  meas tran cmk find ocm at=$&ts
  if abs(cmk-cm_final_v) > 1e-3
    break
  end
  let tset=ts
  let k=k-1
end
let settle_us=(tset-1.0015e-6)*1e6
echo "settle_us = $&settle_us"
.endc
.end
