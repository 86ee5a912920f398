* rouse-zoom ota1: open-loop A0, loop phase margin and operating point of the first integrator's OTA, loaded as in the converter
* Transient: int1 loaded by int2 and the quantizer, from power-up; out_cm_v and x1_v at the end of an integrate phase.
* AC: ota1 in a copy of int1's network, loop broken at its inputs, in the integrate, hold and reset configurations;
* each configuration is solved alone: the transient circuit is unpowered at DC, the copy during the transient.
.options method=gear reltol=1e-4 rshunt=1e12
.csparam vddc={vdd}

* ---- DRIVERS ----
* every phase, rst and en line: a 1 kohm source with 2 ns edges into two hv inverters (phase_gen's output stage)
.subckt driver in out avdd vss
XMn1 mid in vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMp1 mid in avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1
XMn2 out mid vss vss sg13_hv_nmos w=2u l=0.45u ng=1
XMp2 out mid avdd avdd sg13_hv_pmos w=4u l=0.4u ng=1
.ends driver

* ---- TRANSIENT: SUPPLIES ----
* supplies, reference and bias ramp from 0 V: the circuit's DC solution is all nodes at 0 V
VDDS avdds 0 PWL(0 0 50n {vdd})
RDD avdds avdd 1
VI1 avdd avdd1 0
VREFS vrefs 0 PWL(0 0 50n 1.2)
RREF vrefs vcm 10
IBS avdd ibias PWL(0 0 50n 10u)

* ---- TRANSIENT: PHASES ----
Vph1s ph1s 0 PULSE(0 {vdd} 8n 2n 2n 486n 1u)
Rph1 ph1s ph1i 1k
Xdph1 ph1i ph1 avdd 0 driver
Vph2s ph2s 0 PULSE(0 {vdd} 508n 2n 2n 486n 1u)
Rph2 ph2s ph2i 1k
Xdph2 ph2i ph2 avdd 0 driver
Vp1ts p1ts 0 PULSE(0 {vdd} 8n 2n 2n 486n 1u)
Rp1t p1ts p1ti 1k
Xdp1t p1ti p1t avdd 0 driver
Vp2ts p2ts 0 PULSE(0 {vdd} 1.508u 2n 2n 486n 1u)
Rp2t p2ts p2ti 1k
Xdp2t p2ti p2t avdd 0 driver
Vqcks qcks 0 PULSE(0 {vdd} 8n 2n 2n 486n 1u)
Rqck qcks qcki 1k
Xdqck qcki qclk avdd 0 driver
Vrsts rsts 0 PWL(0 0 50n {vdd} 1.5u {vdd} 1.502u 0)
Rrst rsts rsti 1k
Xdrst rsti rst avdd 0 driver
Vens ens 0 PWL(0 0 0.1u 0 0.102u {vdd})
Ren ens eni 1k
Xden eni en avdd 0 driver
Xwph1 ph1 0 cparasitic c=40f
Xwph2 ph2 0 cparasitic c=40f
Xwp1t p1t 0 cparasitic c=40f
Xwp2t p2t 0 cparasitic c=40f
Xwqck qclk 0 cparasitic c=15f
Xwrst rst 0 cparasitic c=30f
Xwen en 0 cparasitic c=30f

* ---- TRANSIENT: INTEGRATORS ----
* DAC model: 32 units of 80 fF a side (m copies share one mismatch draw: nominal runs only), bottom plates at vcm
* through 200 ohm (zero input)
RBP vcm botp 200
RBN vcm botn 200
XDP topp botp cap_cmim w=7.25u l=7.25u m=32
XDN topn botn cap_cmim w=7.25u l=7.25u m=32
XB ibias ib1 ib2 en avdd 0 bias
XT topp topn y1p y1n vcm ib1 en ph1 ph2 p1t p2t rst avdd1 0 int1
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

* ---- AC COPY: SUPPLIES AND CONTROL LINES ----
* all at 0 V until the control section sets one configuration
VAS aavdd 0 0
VAREFS avrefs 0 0
RAREF avrefs avcm 10
IAB aavdd aibias 0
VAph1s aph1s 0 0
RAph1 aph1s aph1i 1k
XAdph1 aph1i aph1 aavdd 0 driver
VAph2s aph2s 0 0
RAph2 aph2s aph2i 1k
XAdph2 aph2i aph2 aavdd 0 driver
VAp1ts ap1ts 0 0
RAp1t ap1ts ap1ti 1k
XAdp1t ap1ti ap1t aavdd 0 driver
VAp2ts ap2ts 0 0
RAp2t ap2ts ap2ti 1k
XAdp2t ap2ti ap2t aavdd 0 driver
VArsts arsts 0 0
RArst arsts arsti 1k
XAdrst arsti arst aavdd 0 driver
VAens aens 0 0
RAen aens aeni 1k
XAden aeni aen aavdd 0 driver
Xawph1 aph1 0 cparasitic c=40f
Xawph2 aph2 0 cparasitic c=40f

* ---- AC COPY: INT1 NETWORK AROUND OTA1 ----
* as cells/int1.spice, with the OTA inputs (ag, network side af) split by the injection sources
RABP avcm abotp 200
RABN avcm abotn 200
XADP atopp abotp cap_cmim w=7.25u l=7.25u m=32
XADN atopn abotn cap_cmim w=7.25u l=7.25u m=32
XAS1p atopp ap1t avcm 0 sg13_hv_nmos w=1u l=0.45u ng=1
XAS1n atopn ap1t avcm 0 sg13_hv_nmos w=1u l=0.45u ng=1
XAS2p atopp ap2t afn 0 sg13_hv_nmos w=1u l=0.45u ng=1
XAS2n atopn ap2t afp 0 sg13_hv_nmos w=1u l=0.45u ng=1
XARp arp arst ay1p 0 sg13_hv_nmos w=1u l=0.45u ng=1
XARn arn arst ay1n 0 sg13_hv_nmos w=1u l=0.45u ng=1
XACIp afn ay1p cap_cmim w=7.25u l=7.25u m=32
XACIn afp ay1n cap_cmim w=7.25u l=7.25u m=32
VJn agn afn dc 0 ac 0.5
VJp agp afp dc 0 ac -0.5
XAB aibias aib1 aib2 aen aavdd 0 bias
RAib2 aib2 aavdd 100k
XAO agp agn ay1p ay1n avcm aib1 aen aph1 aph2 aavdd 0 ota1
Xawtp atopp 0 cparasitic c=40f
Xawtn atopn 0 cparasitic c=40f
Xawy1p ay1p 0 cparasitic c=25f
Xawy1n ay1n 0 cparasitic c=25f

* ---- AC COPY: LOAD ----
* int2's sampling network as in cells/int2.spice, its OTA plate to vcm in both phases: in ph1 as in int2, in ph2 in
* place of int2's virtual ground, behind the open input switch. A disabled int2 cell here (its OTA's nodes then
* set by leakage) stopped Newton at typical, 105 C.
XALs1p alp aph1 ay1p 0 sg13_hv_nmos w=2u l=0.45u ng=1
XALs2p alp aph2 avcm 0 sg13_hv_nmos w=2u l=0.45u ng=1
XALs3p arq aph1 avcm 0 sg13_hv_nmos w=2u l=0.45u ng=1
XALs4p arq aph2 avcm 0 sg13_hv_nmos w=2u l=0.45u ng=1
XALcp arq alp cap_cmim w=11.4u l=11.4u
XALs1n aln aph1 ay1n 0 sg13_hv_nmos w=2u l=0.45u ng=1
XALs2n aln aph2 avcm 0 sg13_hv_nmos w=2u l=0.45u ng=1
XALs3n arr aph1 avcm 0 sg13_hv_nmos w=2u l=0.45u ng=1
XALs4n arr aph2 avcm 0 sg13_hv_nmos w=2u l=0.45u ng=1
XALcn arr aln cap_cmim w=11.4u l=11.4u
* the quantizer stays in reset: evaluating, its latch has two DC solutions and Newton failed between them (ota2,
* reset configuration, typical, -40 C); its input pair is then off, about 3 fF less on each y1 line
XALQ ay1p ay1n avcm avcm 0 aq aavdd 0 quantizer
Xawq aq 0 cparasitic c=30f

* ---- AC COPY: DC PATHS ----
* ideal, needed to break the loop: the feedback nodes follow the outputs and cmfb the output CM at DC only
* (1e12 H: open from 1 Hz up). The soft clamps (vcm +- 0.5 V, slope 1 at vcm) remove the second DC solution with
* the outputs at a rail and leave the unpowered copy at 0 V; Newton failed with max/min clamps (slow_cold, -40 C)
* and with a clamp on the CM path (typical, 27 C).
BAfp afbp 0 V = v(avcm) + 0.5*tanh((v(ay1p) - v(avcm))/0.5)
BAfn afbn 0 V = v(avcm) + 0.5*tanh((v(ay1n) - v(avcm))/0.5)
LAfp afbp afn 1e12
LAfn afbn afp 1e12
BAcm acmd 0 V = (v(ay1p) + v(ay1n))/2
LAcm acmd xao.cmfb 1e12
* in series with the reset switches: 1 F for the AC runs (a short from 1 Hz up, open at DC: with the switches
* closing the loop at DC, gmin and source stepping failed at typical, 27 C), 1 fF in the transient, where 1 F
* stopped the run (timestep too small); 1 Gohm keeps the switch side at the output at DC
CARp afn arp 1f
CARn afp arn 1f
RARp arp ay1p 1e9
RARn arn ay1n 1e9
* the copy's inner nodes near their solution: with the drawn int1 in the transient circuit, the op of the integrate
* configuration failed at ff, 27 C (gmin and source stepping) without them
.nodeset v(arp)=1.2 v(arn)=1.2 v(ay1p)=1.2 v(ay1n)=1.2 v(afp)=1.2 v(afn)=1.2 v(agp)=1.2 v(agn)=1.2 v(xao.cmfb)=1.2
+ v(xao.x1p)=0.81 v(xao.x1n)=0.81 v(xao.fp)=0.26 v(xao.fn)=0.26 v(xao.tail)=1.88 v(xao.vbn)=0.8 v(xao.vbnc)=1.05
+ v(xao.cmt)=0.49 v(xao.pp)={vdd-0.69} v(xao.pn)={vdd-0.69} v(xao.vcmp)={vdd-1.12} v(xao.vcmd)={vdd-1.12}
+ v(xao.vbpc)={vdd-1.88}

.control
set num_threads=1
set noinit
* ---- TRANSIENT OPERATING POINT ----
tran 2n 3u
let tocm = (v(y1p) + v(y1n))/2
let tx1 = (v(xt.xota.x1p) + v(xt.xota.x1n))/2
let out_cm_v = 999
let x1_v = 999
meas tran out_cm_v find tocm at=2.95u
meas tran x1_v find tx1 at=2.95u
let iota1 = 999e-6
meas tran iota1 avg i(VI1) from=2u to=3u
let ota1_ua = iota1*1e6
set out_cm = "$&out_cm_v"
set x1 = "$&x1_v"
echo "ota1_ua = $&ota1_ua"
* ---- AC: INTEGRATE, HOLD, RESET ----
alter CARp capacitance = 1
alter CARn capacitance = 1
alter VAS dc = $&vddc
alter VAREFS dc = 1.2
alter IAB dc = 10u
alter VAens dc = $&vddc
set pm_deg = 999
set dc_gain_db = -999
set fail = 0
foreach cfg 0 1 2
  if $cfg = 0
    set cname = int
    alter VAph1s dc = 0
    alter VAph2s dc = $&vddc
    alter VAp1ts dc = 0
    alter VAp2ts dc = $&vddc
    alter VArsts dc = 0
  end
  if $cfg = 1
    set cname = hold
    alter VAph1s dc = $&vddc
    alter VAph2s dc = 0
    alter VAp1ts dc = $&vddc
    alter VAp2ts dc = 0
    alter VArsts dc = 0
  end
  if $cfg = 2
    set cname = rst
    alter VAph1s dc = $&vddc
    alter VAph2s dc = 0
    alter VAp1ts dc = $&vddc
    alter VAp2ts dc = 0
    alter VArsts dc = $&vddc
  end
  * a failed op makes no plot: sig then stays -1 in the empty plot made here
  setplot new
  let sig = -1
  op
  * the phase lines tell this configuration's solution from a stale one
  let sig = (v(aph2) gt vddc/2) + 2*(v(aph1) gt vddc/2) + 4*(v(arst) gt vddc/2)
  let want = 1
  if $cfg = 1
    let want = 2
  end
  if $cfg = 2
    let want = 6
  end
  if sig <> want
    echo "config {$cname} : no operating point"
    set fail = 1
    continue
  end
  let ocm = (v(ay1p) + v(ay1n))/2
  let x1 = (v(xao.x1p) + v(xao.x1n))/2
  echo "out_cm_{$cname}_ac = $&ocm"
  echo "x1_{$cname}_ac = $&x1"
  ac dec 40 1 1e9
  let t = -(v(afp) - v(afn))/(v(agp) - v(agn))
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let n = length(tdb)
  let tlo = tdb[0]
  let thi = tdb[n-1]
  * a falling 0 dB crossing exists only if T starts above and ends below 0 dB
  if tlo <= 0 or thi >= 0
    echo "config {$cname} : no crossover"
    set fail = 1
    continue
  end
  meas ac ufirst when tdb=0 fall=1
  meas ac ulast when tdb=0 fall=last
  meas ac phfirst find tph at=ufirst
  meas ac phlast find tph at=ulast
  * no modulo wrap: cph is continuous from 1 Hz, so a loop past -180 deg gives a margin <= 0
  let pm = min(180 + phfirst, 180 + phlast)
  let ugf_mhz = ufirst/1e6
  echo "pm_{$cname}_deg = $&pm"
  echo "ugf_{$cname}_mhz = $&ugf_mhz"
  if pm <= 0 or pm > 180
    set fail = 1
  end
  if pm < $pm_deg
    set pm_deg = "$&pm"
  end
  if $cfg = 0
    let a = (v(ay1p) - v(ay1n))/(v(agp) - v(agn))
    let adb = db(a)
    let a0 = adb[0]
    set dc_gain_db = "$&a0"
  end
end
if $fail = 1
  set pm_deg = -999
end
echo "dc_gain_db = $dc_gain_db"
echo "pm_deg = $pm_deg"
echo "out_cm_v = $out_cm"
echo "x1_v = $x1"
.endc
.end
