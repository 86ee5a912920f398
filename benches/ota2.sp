* rouse-zoom ota2: open-loop A0, loop phase margin and operating point of the second integrator's OTA, loaded as in the converter
* Transient: int2 loaded by the quantizer, y1 from 1 kohm sources, from power-up; out_cm_v and x1_v at the end of an
* integrate phase. AC: ota2 in a copy of int2's network, loop broken at its inputs, in the integrate, hold and reset
* configurations; each is solved alone: the transient circuit is unpowered at DC, the copy during the transient.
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
* supplies, reference, bias and inputs ramp from 0 V: the circuit's DC solution is all nodes at 0 V
VDDS avdds 0 PWL(0 0 50n {vdd})
RDD avdds avdd 1
VI2 avdd avdd2 0
VREFS vrefs 0 PWL(0 0 50n 1.2)
RREF vrefs vcm 10
IBS avdd ibias PWL(0 0 50n 10u)
Rib1 ib1 avdd 100k
* y1 split by 1 mV: at exactly 0 the quantizer's latch sits balanced and Newton stopped (fs, 3.0 V, -40 C)
VY1 y1s 0 PWL(0 0 50n 1.2005)
VY1n y1sn 0 PWL(0 0 50n 1.1995)
RY1p y1s y1p 1k
RY1n y1sn y1n 1k

* ---- TRANSIENT: PHASES ----
Vph1s ph1s 0 PULSE(0 {vdd} 8n 2n 2n 486n 1u)
Rph1 ph1s ph1i 1k
Xdph1 ph1i ph1 avdd 0 driver
Vph2s ph2s 0 PULSE(0 {vdd} 508n 2n 2n 486n 1u)
Rph2 ph2s ph2i 1k
Xdph2 ph2i ph2 avdd 0 driver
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
Xwqck qclk 0 cparasitic c=15f
Xwrst rst 0 cparasitic c=30f
Xwen en 0 cparasitic c=30f

* ---- TRANSIENT: INTEGRATOR ----
XB ibias ib1 ib2 en avdd 0 bias
XI y1p y1n y2p y2n vcm ib2 en ph1 ph2 rst avdd2 0 int2
XQ y1p y1n y2p y2n qclk q avdd 0 quantizer
Xwy2p y2p 0 cparasitic c=15f
Xwy2n y2n 0 cparasitic c=15f
Xwq q 0 cparasitic c=30f
Xwib2 ib2 0 cparasitic c=20f

* ---- AC COPY: SUPPLIES AND CONTROL LINES ----
* all at 0 V until the control section sets one configuration
VAS aavdd 0 0
VAREFS avrefs 0 0
RAREF avrefs avcm 10
IAB aavdd aibias 0
RAib1 aib1 aavdd 100k
RAy1p avcm ay1p 1k
RAy1n avcm ay1n 1k
VAph1s aph1s 0 0
RAph1 aph1s aph1i 1k
XAdph1 aph1i aph1 aavdd 0 driver
VAph2s aph2s 0 0
RAph2 aph2s aph2i 1k
XAdph2 aph2i aph2 aavdd 0 driver
VArsts arsts 0 0
RArst arsts arsti 1k
XAdrst arsti arst aavdd 0 driver
VAens aens 0 0
RAen aens aeni 1k
XAden aeni aen aavdd 0 driver
Xawph1 aph1 0 cparasitic c=40f
Xawph2 aph2 0 cparasitic c=40f

* ---- AC COPY: INT2 NETWORK AROUND OTA2 ----
* as cells/int2.spice, with the OTA inputs (ag, network side af) split by the injection sources
XAs1p alp aph1 ay1p 0 sg13_hv_nmos w=2u l=0.45u ng=1
XAs2p alp aph2 avcm 0 sg13_hv_nmos w=2u l=0.45u ng=1
XAs3p arp aph1 avcm 0 sg13_hv_nmos w=2u l=0.45u ng=1
XAs4p arp aph2 afn 0 sg13_hv_nmos w=2u l=0.45u ng=1
XACsp arp alp cap_cmim w=11.4u l=11.4u
XACip afn ay2p cap_cmim w=11.4u l=11.4u m=2
XArp ascp arst ay2p 0 sg13_hv_nmos w=2u l=0.45u ng=1
XAs1n aln aph1 ay1n 0 sg13_hv_nmos w=2u l=0.45u ng=1
XAs2n aln aph2 avcm 0 sg13_hv_nmos w=2u l=0.45u ng=1
XAs3n arn aph1 avcm 0 sg13_hv_nmos w=2u l=0.45u ng=1
XAs4n arn aph2 afp 0 sg13_hv_nmos w=2u l=0.45u ng=1
XACsn arn aln cap_cmim w=11.4u l=11.4u
XACin afp ay2n cap_cmim w=11.4u l=11.4u m=2
XArn ascn arst ay2n 0 sg13_hv_nmos w=2u l=0.45u ng=1
VJn agn afn dc 0 ac 0.5
VJp agp afp dc 0 ac -0.5
XAB aibias aib1 aib2 aen aavdd 0 bias
XAO agp agn ay2p ay2n avcm aib2 aen aph1 aph2 aavdd 0 ota2
Xawib2 aib2 0 cparasitic c=20f

* ---- AC COPY: LOAD ----
* the quantizer stays in reset: evaluating, its latch has two DC solutions and Newton failed between them (reset
* configuration, typical, -40 C); its input pair is then off, about 3 fF less on each y2 line
XALQ avcm avcm ay2p ay2n 0 aq aavdd 0 quantizer
Xawy2p ay2p 0 cparasitic c=15f
Xawy2n ay2n 0 cparasitic c=15f
Xawq aq 0 cparasitic c=30f

* ---- AC COPY: DC PATHS ----
* ideal, needed to break the loop: the feedback nodes follow the outputs and cmfb the output CM at DC only
* (1e12 H: open from 1 Hz up). The soft clamps (vcm +- 0.5 V, slope 1 at vcm) remove the second DC solution with
* the outputs at a rail and leave the unpowered copy at 0 V; Newton failed with max/min clamps (ota1, slow_cold,
* -40 C) and with a clamp on the CM path (ota1, typical, 27 C).
BAfp afbp 0 V = v(avcm) + 0.5*tanh((v(ay2p) - v(avcm))/0.5)
BAfn afbn 0 V = v(avcm) + 0.5*tanh((v(ay2n) - v(avcm))/0.5)
LAfp afbp afn 1e12
LAfn afbn afp 1e12
BAcm acmd 0 V = (v(ay2p) + v(ay2n))/2
LAcm acmd xao.cmfb 1e12
* in series with the reset switches: 1 F for the AC runs (a short from 1 Hz up, open at DC, where the switches
* closing the loop stop Newton), 1 fF in the transient; 1 Gohm keeps the switch side at the output at DC
CARp afn ascp 1f
CARn afp ascn 1f
RARp ascp ay2p 1e9
RARn ascn ay2n 1e9
.nodeset v(ascp)=1.2 v(ascn)=1.2 v(ay2p)=1.2 v(ay2n)=1.2 v(afp)=1.2 v(afn)=1.2 v(agp)=1.2 v(agn)=1.2 v(xao.cmfb)=1.2

.control
set num_threads=1
set noinit
* ---- TRANSIENT OPERATING POINT ----
tran 2n 3u
let tocm = (v(y2p) + v(y2n))/2
let tx1 = (v(xi.xota.o1p) + v(xi.xota.o1n))/2
let out_cm_v = 999
let x1_v = 999
meas tran out_cm_v find tocm at=2.95u
meas tran x1_v find tx1 at=2.95u
let iota2 = 999e-6
meas tran iota2 avg i(VI2) from=2u to=3u
let ota2_ua = iota2*1e6
set out_cm = "$&out_cm_v"
set x1 = "$&x1_v"
echo "ota2_ua = $&ota2_ua"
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
    alter VArsts dc = 0
  end
  if $cfg = 1
    set cname = hold
    alter VAph1s dc = $&vddc
    alter VAph2s dc = 0
    alter VArsts dc = 0
  end
  if $cfg = 2
    set cname = rst
    alter VAph1s dc = $&vddc
    alter VAph2s dc = 0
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
  let ocm = (v(ay2p) + v(ay2n))/2
  let x1 = (v(xao.o1p) + v(xao.o1n))/2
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
    let a = (v(ay2p) - v(ay2n))/(v(agp) - v(agn))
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
