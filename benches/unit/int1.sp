* int1 unit bench: integration of a known input over 5 fine cycles, typical corner (tt, 3.3 V, 27 C)
* Vinp - Vinn = +40 mV every cycle; Vdacp - Vdacn = 0, 0, 0, +100 mV, +100 mV: ideal y1 steps +40 +40 +40 -60 -60 mV.
* Prints step<k>_mv, err<k>_pct (against Cs/Ci1 (Vin - Vdac)), settle_err<k>_uv (y1 450 ns after p2t rises against
* the end of ph2), settle_us (output CM within 10 mV of vcm from then on, from en), ocm_v, idd_ua (int1 alone).
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../../cells/ota1.spice
.include ../../cells/int1.spice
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
* supplies, reference and bias ramp from 0 V: the circuit's DC solution is all nodes at 0 V
VDDS avdds 0 PWL(0 0 50n {vdd})
RDD avdds avdd 1
VI1 avdd avdd1 0
VREFS vrefs 0 PWL(0 0 50n 1.2)
RREF vrefs vcm 10
IBS avdd ibias PWL(0 0 50n 10u)

* ---- PHASES ----
* ph1, ph2, p1t free-running; en rises at 1 us, rst falls at 5 us, p2t from 5.5 us
Vph1s ph1s 0 PULSE(0 {vdd} 8n 2n 2n 486n 1u)
Rph1 ph1s ph1i 1k
Xdph1 ph1i ph1 avdd 0 driver
Vph2s ph2s 0 PULSE(0 {vdd} 508n 2n 2n 486n 1u)
Rph2 ph2s ph2i 1k
Xdph2 ph2i ph2 avdd 0 driver
Vp1ts p1ts 0 PULSE(0 {vdd} 8n 2n 2n 486n 1u)
Rp1t p1ts p1ti 1k
Xdp1t p1ti p1t avdd 0 driver
Vp2ts p2ts 0 PULSE(0 {vdd} 5.508u 2n 2n 486n 1u)
Rp2t p2ts p2ti 1k
Xdp2t p2ti p2t avdd 0 driver
Vqcks qcks 0 PULSE(0 {vdd} 8n 2n 2n 486n 1u)
Rqck qcks qcki 1k
Xdqck qcki qclk avdd 0 driver
Vrsts rsts 0 PWL(0 0 50n {vdd} 5u {vdd} 5.002u 0)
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

* ---- DAC MODEL ----
* 32 units of 80 fF a side; bottom plates through 200 ohm: Vin in ph1, Vdac in ph2, changed in the gaps after p1t and
* p2t open (bottom-plate sampling)
VBP bp 0 PWL(0.0000u 1.2200 5.5000u 1.2200 5.5030u 1.2000 6.0000u 1.2000 6.0030u 1.2200 6.5000u 1.2200 6.5030u 1.2000 7.0000u 1.2000 7.0030u 1.2200 7.5000u 1.2200 7.5030u 1.2000 8.0000u 1.2000 8.0030u 1.2200 8.5000u 1.2200 8.5030u 1.2500 9.0000u 1.2500 9.0030u 1.2200 9.5000u 1.2200 9.5030u 1.2500 10.0000u 1.2500 10.0030u 1.2200)
VBN bn 0 PWL(0.0000u 1.1800 5.5000u 1.1800 5.5030u 1.2000 6.0000u 1.2000 6.0030u 1.1800 6.5000u 1.1800 6.5030u 1.2000 7.0000u 1.2000 7.0030u 1.1800 7.5000u 1.1800 7.5030u 1.2000 8.0000u 1.2000 8.0030u 1.1800 8.5000u 1.1800 8.5030u 1.1500 9.0000u 1.1500 9.0030u 1.1800 9.5000u 1.1800 9.5030u 1.1500 10.0000u 1.1500 10.0030u 1.1800)
RBP bp botp 200
RBN bn botn 200
XDP topp botp cap_cmim w=7.25u l=7.25u m=32
XDN topn botn cap_cmim w=7.25u l=7.25u m=32
Xwtp topp 0 cparasitic c=40f
Xwtn topn 0 cparasitic c=40f

* ---- INTEGRATORS ----
* int1 loaded as in the converter: int2 (same phases and rst), the quantizer and the wires
XB ibias ib1 ib2 en avdd 0 bias
XI topp topn outp outn vcm ib1 en ph1 ph2 p1t p2t rst avdd1 0 int1
XI2 outp outn y2p y2n vcm ib2 en ph1 ph2 rst avdd 0 int2
XQ outp outn y2p y2n qclk q avdd 0 quantizer
Xwy1p outp 0 cparasitic c=25f
Xwy1n outn 0 cparasitic c=25f
Xwy2p y2p 0 cparasitic c=15f
Xwy2n y2n 0 cparasitic c=15f
Xwq q 0 cparasitic c=30f

.control
set num_threads=1
set noinit
tran 1n 10.5u
let ocm=(v(outp)+v(outn))/2
let cmerr=ocm-v(vcm)
meas tran ocmf find ocm at=4.99u
* settle_us: CM at the end of every phase after en, within 10 mV of vcm from then on to 4.99 us; 999 if never
let tset=1
let k=7
while k >= 0
  let ts=1.49e-6+k*0.5e-6
  meas tran cmk find cmerr at=$&ts
  if abs(cmk) > 10e-3
    break
  end
  let tset=ts
  let k=k-1
end
let settle_us=999
if tset < 1
  let settle_us=(tset-1.001e-6)*1e6
end
echo "settle_us = $&settle_us"
echo "ocm_v = $&ocmf"
meas tran idd avg i(VI1) from=4u to=4.9u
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
