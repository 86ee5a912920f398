* rouse-zoom ota1_cm: start-up of the first OTA's switched-capacitor common-mode loop from enable
* int1 loaded by int2 and the quantizer, in reset with the phases running; en rises at 1 us. The output CM is
* sampled at the end of every phase; settle_us is the time from en to the first sample from which it stays within
* 10 mV of vcm (the CM target, VREF; a tenth of the out_cm rows' 0.1 V band) to the end of the window (5.99 us),
* else 999.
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
* supplies, reference and bias ramp from 0 V: the circuit's DC solution is all nodes at 0 V
VDDS avdds 0 PWL(0 0 50n {vdd})
RDD avdds avdd 1
* supply decoupling: with device capacitance alone on avdd, the planted open CM loop's output slew stopped
* ngspice at power-up (timestep too small at node avdd, ff, -40 C)
XCDD avdd 0 cap_cmim w=40u l=40u
VREFS vrefs 0 PWL(0 0 50n 1.2)
RREF vrefs vcm 10
IBS avdd ibias PWL(0 0 50n 10u)

* ---- PHASES ----
* phases free-running, int1 in reset (rst high, p2t low) as after start-up; en rises at 1 us
Vph1s ph1s 0 PULSE(0 {vdd} 8n 2n 2n 486n 1u)
Rph1 ph1s ph1i 1k
Xdph1 ph1i ph1 avdd 0 driver
Vph2s ph2s 0 PULSE(0 {vdd} 508n 2n 2n 486n 1u)
Rph2 ph2s ph2i 1k
Xdph2 ph2i ph2 avdd 0 driver
Vp1ts p1ts 0 PULSE(0 {vdd} 8n 2n 2n 486n 1u)
Rp1t p1ts p1ti 1k
Xdp1t p1ti p1t avdd 0 driver
Vp2ts p2ts 0 0
Rp2t p2ts p2ti 1k
Xdp2t p2ti p2t avdd 0 driver
Vqcks qcks 0 PULSE(0 {vdd} 8n 2n 2n 486n 1u)
Rqck qcks qcki 1k
Xdqck qcki qclk avdd 0 driver
Vrsts rsts 0 PWL(0 0 50n {vdd})
Rrst rsts rsti 1k
Xdrst rsti rst avdd 0 driver
Vens ens 0 PWL(0 0 1u 0 1.002u {vdd})
Ren ens eni 1k
Xden eni en avdd 0 driver
Xwph1 ph1 0 cparasitic c=40f
Xwph2 ph2 0 cparasitic c=40f
Xwp1t p1t 0 cparasitic c=40f
Xwp2t p2t 0 cparasitic c=40f
Xwqck qclk 0 cparasitic c=15f
Xwrst rst 0 cparasitic c=30f
Xwen en 0 cparasitic c=30f

* ---- INTEGRATORS ----
* DAC model: 32 units of 80 fF a side (m copies share one mismatch draw: nominal runs only), bottom plates at vcm
* through 200 ohm (zero input)
RBP vcm botp 200
RBN vcm botn 200
XDP topp botp cap_cmim w=7.25u l=7.25u m=32
XDN topn botn cap_cmim w=7.25u l=7.25u m=32
XB ibias ib1 ib2 en avdd 0 bias
XT topp topn y1p y1n vcm ib1 en ph1 ph2 p1t p2t rst avdd 0 int1
XT2 y1p y1n y2p y2n vcm ib2 en ph1 ph2 rst avdd 0 int2
XTQ y1p y1n y2p y2n qclk q avdd 0 quantizer
Xwtp topp 0 cparasitic c=40f
Xwtn topn 0 cparasitic c=40f
Xwy1p y1p 0 cparasitic c=25f
Xwy1n y1n 0 cparasitic c=25f
Xwy2p y2p 0 cparasitic c=15f
Xwy2n y2n 0 cparasitic c=15f
Xwq q 0 cparasitic c=30f
Xwib1 ib1 0 cparasitic c=20f
Xwib2 ib2 0 cparasitic c=20f

.control
set num_threads=1
set noinit
tran 2n 6u
let cmerr = (v(y1p) + v(y1n))/2 - v(vcm)
let ocm = (v(y1p) + v(y1n))/2
let cm_final_v = 999
let errfinal = 999
meas tran cm_final_v find ocm at=5.99u
meas tran errfinal find cmerr at=5.99u
let cm_err_mv = errfinal*1000
echo "cm_err_mv = $&cm_err_mv"
* walk back from the last sample while the CM stays within 10 mV of vcm
let tset = 1
let k = 9
while k >= 0
  let ts = 1.49e-6 + k*0.5e-6
  let errk = 1
  meas tran errk find cmerr at=$&ts
  if abs(errk) > 10e-3
    break
  end
  let tset = ts
  let k = k - 1
end
let settle_us = 999
if tset < 1
  let settle_us = (tset - 1.001e-6)*1e6
end
echo "settle_us = $&settle_us"
.endc
.end
