rouse-zoom ota2_cm: start-up of the second OTA's common-mode loops from enable
* int2 (cell), bias cell, y2 loaded by the quantizer cell (clk = ph1) and 15 fF wire per side; y1 from 1 kohm
* sources at 1.2 V common mode, +0.1 V differential. ph1/ph2 free-running from t = 0, rst high (int2 in reset, as
* after start-up). en (int2 and bias) rises at 1.000-1.003 us.
* The output CM (v(y2p) + v(y2n))/2 is sampled just before every phase end (0.49 and 0.99 us of each cycle);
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
Rib1 ib1 avdd 100k
Vph1 ph1 0 PULSE(0 {vdd} 8n 3n 3n 484n 1u)
Vph2 ph2 0 PULSE(0 {vdd} 508n 3n 3n 484n 1u)
VH hi 0 {vdd}
Vyp yps 0 1.25
Vyn yns 0 1.15
Ryp yps y1p 1k
Ryn yns y1n 1k
XI y1p y1n y2p y2n vcm ib2 en ph1 ph2 hi avdd 0 int2
XQ y1p y1n y2p y2n ph1 q avdd 0 quantizer
Xwy2p y2p 0 cparasitic c=15f
Xwy2n y2n 0 cparasitic c=15f
Xwq q 0 cparasitic c=30f
.control
set num_threads=1
tran 1n 6u
let ocm=(v(y2p)+v(y2n))/2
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
