* int2 unit bench: y2 step per cycle against 0.5 x y1, and CM settling from en rising.
* en rises at 1 us, rst falls at 4 us; y1 (1 kohm sources, CM 1.2 V) = +0.1 V differential until 8.3 us,
* then -0.2 V. Outputs loaded by the quantizer (clk = ph1) and 20 fF wire each.
* ib comes from the bias cell (10 uA IBIAS), whose ib2 output is off while en is low, as in the converter.
* Prints step_k (y2 change over ph2 of cycle k, mV), ratio_pos / ratio_neg (mean step / (0.5 x y1)),
* settle_us (output CM sampled just before every phase end, 0.49 and 0.99 us of each cycle, after the phase-edge
* kicks of the switches and the quantizer have decayed; settled = this and all later samples within 5 mV of the
* last sample before rst falls, 3.99 us; time from en rising), settle_1mv_us (same, 1 mV), cm_final_v,
* cm_kick_mv (largest |CM - cm_final_v| over the last cycle before rst falls: the periodic phase-edge kick, not
* part of the settling), cm_dev_max_mv (largest |CM - cm_final_v| after en rises), i_avdd_ua.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include /work/main/cells/ota2.spice
.include /work/main/cells/int2.spice
.include /work/main/cells/quantizer.spice
.include /work/main/cells/bias.spice
.temp 27
.options method=gear reltol=1e-4
.param vdd=3.3
Vavdd avdd 0 {vdd}
Vvcm vcm_s 0 1.2
Rvcm vcm_s vcm 10
VREFS vrefs 0 {vdd}
IB vrefs ibias 10u
XB ibias ib1 ib en avdd 0 bias
Rib1 ib1 vrefs 100k
Ven en 0 pulse(0 {vdd} 1u 3n 3n 100u 200u)
Vrst rst 0 pulse({vdd} 0 4u 3n 3n 100u 200u)
Vph1 ph1 0 pulse(0 {vdd} 8n 3n 3n 481n 1u)
Vph2 ph2 0 pulse(0 {vdd} 508n 3n 3n 481n 1u)
Vyp yps 0 pwl(0 1.25 8.3u 1.25 8.305u 1.1)
Vyn yns 0 pwl(0 1.15 8.3u 1.15 8.305u 1.3)
Ryp yps yp 1k
Ryn yns yn 1k
Xi yp yn outp outn vcm ib en ph1 ph2 rst avdd 0 int2
Xq yp yn outp outn ph1 q avdd 0 quantizer
Cq q 0 100f
Xwp outp 0 cparasitic c=20f
Xwn outn 0 cparasitic c=20f
* 1e12 ohm DC paths for the CMFB refresh-cap plates, which float at t=0 (both phases low); negligible over 12 us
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
tran 2n 12u
let y2 = v(outp)-v(outn)
let y1 = v(yp)-v(yn)
let cm = (v(outp)+v(outn))/2
let cmf = -1e3
meas tran cmf find cm at=3.99u
let cerr = abs(cm - cmf)
meas tran cdev max cerr from=1u to=3.99u
meas tran ckick max cerr from=2.99u to=3.99u
let tset5 = 3.99e-6
let tset1 = 3.99e-6
let done5 = 0
let done1 = 0
let k = 4
while k >= 0
  let ts = 1.49e-6 + k*0.5e-6
  let cmk = 1e3
  meas tran cmk find cm at=$&ts
  if abs(cmk-cmf) > 5e-3
    let done5 = 1
  end
  if abs(cmk-cmf) > 1e-3
    let done1 = 1
  end
  if done5 = 0
    let tset5 = ts
  end
  if done1 = 0
    let tset1 = ts
  end
  let k = k - 1
end
let settle = (tset5 - 1.003e-6)*1e6
let settle1 = (tset1 - 1.003e-6)*1e6
let sp = 0
let sn = 0
let k = 4
while k < 11
  let t0 = (k+0.45)*1e-6
  let t1 = (k+1.45)*1e-6
  meas tran ya find y2 at=t0
  meas tran yb find y2 at=t1
  meas tran yi find y1 at=t0
  let st = (yb-ya)*1000
  let rt = (yb-ya)/(0.5*yi)
  echo "step_$&k = $&st mV (0.5 x y1 = $&yi/2) ratio $&rt"
  if k lt 8
    let sp = sp + rt/4
  end
  if k ge 8
    let sn = sn + rt/3
  end
  let k = k + 1
end
meas tran ia avg i(Vavdd) from=5u to=8u
let iua = -ia*1e6
let cdm = cdev*1000
echo "ratio_pos = $&sp"
echo "ratio_neg = $&sn"
echo "settle_us = $&settle"
echo "settle_1mv_us = $&settle1"
echo "cm_final_v = $&cmf"
echo "cm_dev_max_mv = $&cdm"
let ckm = ckick*1000
echo "cm_kick_mv = $&ckm"
echo "i_avdd_ua = $&iua"
.endc
.end
