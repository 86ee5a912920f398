* int2 unit bench: y2 step per cycle against 0.5 x y1, and CM settling from en, typical corner (tt, 3.3 V, 27 C)
* en rises at 1 us, rst falls at 4 us; y1 (1 kohm sources, CM 1.2 V) +0.1 V differential until 8.3 us, then -0.2 V.
* Prints step_k, ratio_pos / ratio_neg (mean step / (0.5 x y1)), settle_us (output CM at the end of every phase
* within 10 mV of vcm from then on to 3.99 us, from en), cm_final_v, cm_kick_mv and cm_dev_max_mv (largest
* |CM - cm_final_v| over the last cycle before rst falls, and after en), i_avdd_ua (int2 alone).
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../../cells/ota2.spice
.include ../../cells/int2.spice
.include ../../cells/quantizer.spice
.include ../../cells/bias.spice
.temp 27
.param vdd=3.3
.options method=gear reltol=1e-4 rshunt=1e12

* ---- DRIVERS ----
* every phase, rst and en line: a 1 kohm source with 2 ns edges into two hv inverters (phase_gen's output stage)
.subckt driver in out avdd vss
XMn1 mid in vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMp1 mid in avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1
XMn2 out mid vss vss sg13_hv_nmos w=2u l=0.45u ng=1
XMp2 out mid avdd avdd sg13_hv_pmos w=4u l=0.4u ng=1
.ends driver

* ---- SUPPLIES ----
* supplies, reference, bias and inputs ramp from 0 V: the circuit's DC solution is all nodes at 0 V
VDDS avdds 0 PWL(0 0 50n {vdd})
RDD avdds avdd 1
VI2 avdd avdd2 0
VREFS vrefs 0 PWL(0 0 50n 1.2)
RREF vrefs vcm 10
IBS avdd ibias PWL(0 0 50n 10u)
Rib1 ib1 avdd 100k
Vyp yps 0 PWL(0 0 50n 1.25 8.3u 1.25 8.305u 1.1)
Vyn yns 0 PWL(0 0 50n 1.15 8.3u 1.15 8.305u 1.3)
Ryp yps yp 1k
Ryn yns yn 1k

* ---- PHASES ----
Vph1s ph1s 0 PULSE(0 {vdd} 8n 2n 2n 486n 1u)
Rph1 ph1s ph1i 1k
Xdph1 ph1i ph1 avdd 0 driver
Vph2s ph2s 0 PULSE(0 {vdd} 508n 2n 2n 486n 1u)
Rph2 ph2s ph2i 1k
Xdph2 ph2i ph2 avdd 0 driver
Vqcks qcks 0 PULSE(0 {vdd} 8n 2n 2n 486n 1u)
Rqck qcks qcki 1k
Xdqck qcki qclk avdd 0 driver
Vrsts rsts 0 PWL(0 0 50n {vdd} 4u {vdd} 4.002u 0)
Rrst rsts rsti 1k
Xdrst rsti rst avdd 0 driver
Vens ens 0 PWL(0 0 1u 0 1.002u {vdd})
Ren ens eni 1k
Xden eni en avdd 0 driver
Xwph1 ph1 0 cparasitic c=40f
Xwph2 ph2 0 cparasitic c=40f
Xwqck qclk 0 cparasitic c=15f
Xwrst rst 0 cparasitic c=30f
Xwen en 0 cparasitic c=30f

* ---- INTEGRATOR ----
XB ibias ib1 ib en avdd 0 bias
Xi yp yn outp outn vcm ib en ph1 ph2 rst avdd2 0 int2
Xq yp yn outp outn qclk q avdd 0 quantizer
Xwp outp 0 cparasitic c=15f
Xwn outn 0 cparasitic c=15f
Xwq q 0 cparasitic c=30f

.control
set num_threads=1
set noinit
tran 2n 12u
let y2 = v(outp)-v(outn)
let y1 = v(yp)-v(yn)
let cm = (v(outp)+v(outn))/2
let cmf = -1e3
meas tran cmf find cm at=3.99u
let cerr = abs(cm - cmf)
meas tran cdev max cerr from=1u to=3.99u
meas tran ckick max cerr from=2.99u to=3.99u
let cmv = cm - v(vcm)
let tset = 1
let k = 5
while k >= 0
  let ts = 1.49e-6 + k*0.5e-6
  meas tran cmk find cmv at=$&ts
  if abs(cmk) > 10e-3
    break
  end
  let tset = ts
  let k = k - 1
end
let settle = 999
if tset < 1
  let settle = (tset - 1.001e-6)*1e6
end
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
meas tran ia avg i(VI2) from=5u to=8u
let iua = -ia*1e6
let cdm = cdev*1000
echo "ratio_pos = $&sp"
echo "ratio_neg = $&sn"
echo "settle_us = $&settle"
echo "cm_final_v = $&cmf"
echo "cm_dev_max_mv = $&cdm"
let ckm = ckick*1000
echo "cm_kick_mv = $&ckm"
echo "i_avdd_ua = $&iua"
.endc
.end
