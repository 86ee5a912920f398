rouse-zoom ota1: open-loop A0, loop phase margin and operating point of the first integrator's OTA, loaded as in the converter
* 1) Clocked transient: int1 (cell) with a 32 x 80 fF cap_cmim DAC model per side (bottom plates at vcm through
*    200 ohm = zero input), bias cell, y1 loaded by the int2 and quantizer cells (clocked, as in the converter) and
*    25 fF wire per side. en rises at 0.1 us, rst high until 1.5 us, then fine cycles (p1t = ph1, p2t = ph2).
*    Operating point at 2.95 us (end of an integrate phase; transient 3 us, time step at most 2 ns): out_cm_v
*    (y1 common mode), x1_v (mean of ota1's stage-1 outputs x1p, x1n).
* 2) AC on separate ota1 copies at the AC operating point. Ideal elements inside the loop (needed to break it):
*    L = 1e9 H DC paths from each output to its feedback node and from the CMFB node to the output average (two
*    10 Mohm), i.e. cmfb = output CM, the steady state of the switched-capacitor CMFB; the 0 V AC injection sources.
*    - dc_gain_db: differential gain at 1 Hz, inputs driven through 1 F + 1 ohm (ideal, outside the OTA), load a
*      1.54 pF cap_cmim per side (A0 does not depend on the capacitive load).
*    - loop gain T by voltage injection between each feedback node and the OTA input (a gate: high impedance):
*      integrate (ph2: Cs 2.56 pF to vcm + Ci1 2.56 pF), hold (ph1: Ci1 only), reset (rst switch: the kit nmos of
*      int1, gate at avdd, beta = 1). y1 load in every configuration: the int2 cell (its ph1/ph2 as in that phase;
*      en low and rst high so its OTA side is at vcm: the y1 load is its sampling switch and Cs2 alone) and the
*      quantizer cell (clk = ph1: evaluating with a decided latch in hold and reset, reset in integrate), plus 25 fF
*      wire per side. pm_int_deg, pm_hold_deg, pm_rst_deg; pm_deg is the least of the three.
*    The DC feedback of each copy (through its 1e9 H) is taken through a clamp to 0.6..1.6 V (B source, ideal,
*    outside the OTA): at the operating point (about 1.2 V) it passes the output unchanged; it removes the second
*    DC solution of the unity-feedback copies (outputs and inputs at AVDD, PMOS input pair off).
* Order: op and ac first (transient circuit with en low), then the transient (the AC copies, undriven, stay at
* their operating point; their 1e9 H hold it). The AC copies have their own 1.2 V (vcma).
* rshunt = 1e12 ohm from every node to ground: DC paths for nodes of the int2 loads (en low: series switches
* open); at 1 Hz and above, and over the 3 us transient, negligible.
.options method=gear reltol=1e-4 rshunt=1e12
VDDT avddt 0 {vdd}
VDD avdd 0 {vdd}
VCMs vcms 0 1.2
RCM vcms vcm 10
VH hi 0 {vdd}
VL lo 0 0
* ---------- 1) clocked transient ----------
IBS avddt ibias 10u
Vent ent 0 PWL(0 0 0.1u 0 0.103u {vdd})
XB ibias ib1 ib2 ent avddt 0 bias
Vph1 ph1 0 PULSE(0 {vdd} 8n 3n 3n 484n 1u)
Vph2 ph2 0 PULSE(0 {vdd} 508n 3n 3n 484n 1u)
Vp2t p2t 0 PULSE(0 {vdd} 1.508u 3n 3n 484n 1u)
Vrst rst 0 PWL(0 {vdd} 1.5u {vdd} 1.503u 0)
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
XT topp topn y1p y1n vcm ib1 ent ph1 ph2 ph1 p2t rst avddt 0 int1
XT2 y1p y1n y2p y2n vcm ib2 ent ph1 ph2 rst avddt 0 int2
XTQ y1p y1n y2p y2n ph1 q avddt 0 quantizer
Xwy1p y1p 0 cparasitic c=25f
Xwy1n y1n 0 cparasitic c=25f
Xwy2p y2p 0 cparasitic c=15f
Xwy2n y2n 0 cparasitic c=15f
Xwq q 0 cparasitic c=30f
* 1e12 ohm DC paths for nodes that float at t=0 (all switches open); negligible over the 3 us run
RFT1 topp vcm 1e12
RFT2 topn vcm 1e12
RFT3 xt.xota.sap vcm 1e12
RFT4 xt.xota.san vcm 1e12
RFT5 xt.xota.sbp vcm 1e12
RFT6 xt.xota.sbn vcm 1e12
* ---------- 2a) open loop ----------
* the AC copies have their own 1.2 V (vcma), apart from the transient circuit's vcm
VCMa vcmas 0 1.2
RCMa vcmas vcma 10
IBA iba 0 10u
VAC acp 0 dc 0 ac 0.5
EAC acn 0 acp 0 -1
CAp acp ainq 1
CAn acn ainr 1
RAsp ainq ainp 1
RAsn ainr ainn 1
BAp aclp 0 V = max(0.6, min(1.6, v(aoutp)))
BAn acln 0 V = max(0.6, min(1.6, v(aoutn)))
LAp aclp ainn 1e9
LAn acln ainp 1e9
XA ainp ainn aoutp aoutn vcma iba hi 0 hi avdd 0 ota1
XLAp aoutp 0 cap_cmim w=32u l=32u
XLAn aoutn 0 cap_cmim w=32u l=32u
RAp aoutp aavg 10meg
RAn aoutn aavg 10meg
LAc xa.cmfb aavg 1e9
* y2 inputs of the load quantizers: +-10 mV so that an evaluating latch sits in a decided state
Vy2p qy2p 0 1.21
Vy2n qy2n 0 1.19
* ---------- 2b) integrate: Cs + Ci1 ----------
IBI ibi 0 10u
XI iinp iinn ioutp ioutn vcma ibi hi 0 hi avdd 0 ota1
VJIp iinn ifbp dc 0 ac 0.5
VJIn iinp ifbn dc 0 ac -0.5
XCSIp ifbp vcma cap_cmim w=41.3u l=41.3u
XCSIn ifbn vcma cap_cmim w=41.3u l=41.3u
XCIIp ifbp ioutp cap_cmim w=41.3u l=41.3u
XCIIn ifbn ioutn cap_cmim w=41.3u l=41.3u
BIp iclp 0 V = max(0.6, min(1.6, v(ioutp)))
BIn icln 0 V = max(0.6, min(1.6, v(ioutn)))
LIp iclp ifbp 1e9
LIn icln ifbn 1e9
RIp ioutp iavg 10meg
RIn ioutn iavg 10meg
LIc xi.cmfb iavg 1e9
IBI2 ibi2 0 10u
XI2 ioutp ioutn iy2p iy2n vcma ibi2 lo lo hi hi avdd 0 int2
XIQ ioutp ioutn qy2p qy2n lo iq avdd 0 quantizer
XwIp ioutp 0 cparasitic c=25f
XwIn ioutn 0 cparasitic c=25f
* ---------- 2c) hold: Ci1 only ----------
IBH ibh 0 10u
XH hinp hinn houtp houtn vcma ibh hi hi 0 avdd 0 ota1
VJHp hinn hfbp dc 0 ac 0.5
VJHn hinp hfbn dc 0 ac -0.5
XCIHp hfbp houtp cap_cmim w=41.3u l=41.3u
XCIHn hfbn houtn cap_cmim w=41.3u l=41.3u
BHp hclp 0 V = max(0.6, min(1.6, v(houtp)))
BHn hcln 0 V = max(0.6, min(1.6, v(houtn)))
LHp hclp hfbp 1e9
LHn hcln hfbn 1e9
RHp houtp havg 10meg
RHn houtn havg 10meg
LHc xh.cmfb havg 1e9
IBH2 ibh2 0 10u
XH2 houtp houtn hy2p hy2n vcma ibh2 lo hi lo hi avdd 0 int2
XHQ houtp houtn qy2p qy2n hi hq avdd 0 quantizer
XwHp houtp 0 cparasitic c=25f
XwHn houtn 0 cparasitic c=25f
* ---------- 2d) reset: unity feedback through int1's rst switch device ----------
IBR ibr 0 10u
XR rinp rinn routp routn vcma ibr hi hi 0 avdd 0 ota1
VJRp rinn rfbp dc 0 ac 0.5
VJRn rinp rfbn dc 0 ac -0.5
XRSp rfbp hi routp 0 sg13_hv_nmos w=1u l=0.45u ng=1
XRSn rfbn hi routn 0 sg13_hv_nmos w=1u l=0.45u ng=1
* DC paths while the copy is unpowered (switch off during the transient); 1e12 ohm, negligible at AC
RFRp rfbp vcma 1e12
RFRn rfbn vcma 1e12
RRap routp ravg 10meg
RRan routn ravg 10meg
LRc xr.cmfb ravg 1e9
IBR2 ibr2 0 10u
XR2 routp routn ry2p ry2n vcma ibr2 lo hi lo hi avdd 0 int2
XRQ routp routn qy2p qy2n hi rq avdd 0 quantizer
XwRp routp 0 cparasitic c=25f
XwRn routn 0 cparasitic c=25f
.nodeset v(aoutp)=1.2 v(aoutn)=1.2 v(ainp)=1.2 v(ainn)=1.2 v(ioutp)=1.2 v(ioutn)=1.2 v(iinp)=1.2 v(iinn)=1.2
.nodeset v(houtp)=1.2 v(houtn)=1.2 v(hinp)=1.2 v(hinn)=1.2 v(routp)=1.2 v(routn)=1.2 v(rinp)=1.2 v(rinn)=1.2
.nodeset v(xa.x1p)=0.8 v(xa.x1n)=0.8 v(xi.x1p)=0.8 v(xi.x1n)=0.8 v(xh.x1p)=0.8 v(xh.x1n)=0.8 v(xr.x1p)=0.8 v(xr.x1n)=0.8
.control
set num_threads=1
* ---- AC ----
op
let ocm_ac=(v(aoutp)+v(aoutn))/2
let x1_ac=(v(xa.x1p)+v(xa.x1n))/2
let ocm_int_ac=(v(ioutp)+v(ioutn))/2
let ocm_hold_ac=(v(houtp)+v(houtn))/2
let ocm_rst_ac=(v(routp)+v(routn))/2
let qh=v(hq)
let qr=v(rq)
echo "out_cm_v_ac = $&ocm_ac"
echo "x1_v_ac = $&x1_ac"
echo "out_cm_int_ac = $&ocm_int_ac"
echo "out_cm_hold_ac = $&ocm_hold_ac"
echo "out_cm_rst_ac = $&ocm_rst_ac"
echo "q_hold_ac_v = $&qh"
echo "q_rst_ac_v = $&qr"
ac dec 40 1 1e9
let a=(v(aoutp)-v(aoutn))
let adb=db(a)
let dc_gain_db=-999
meas ac dc_gain_db find adb at=1
let fgbw=-1
meas ac fgbw when adb=0 fall=1
let gbw_mhz=fgbw/1e6
echo "gbw_mhz = $&gbw_mhz"
let ti=-(v(ifbn)-v(ifbp))/(v(iinp)-v(iinn))
let th=-(v(hfbn)-v(hfbp))/(v(hinp)-v(hinn))
let tr=-(v(rfbn)-v(rfbp))/(v(rinp)-v(rinn))
let tidb=db(ti)
let thdb=db(th)
let trdb=db(tr)
let tiph=180/pi*cph(ti)
let thph=180/pi*cph(th)
let trph=180/pi*cph(tr)
* a failed measure keeps the value set before it: -1 marks it, and pm_deg is then -999
let fui=-1
let fuh=-1
let fur=-1
meas ac fui when tidb=0 fall=1
meas ac fuh when thdb=0 fall=1
meas ac fur when trdb=0 fall=1
let phi=0
let phh=0
let phr=0
if fui > 0
  meas ac phi find tiph at=fui
end
if fuh > 0
  meas ac phh find thph at=fuh
end
if fur > 0
  meas ac phr find trph at=fur
end
* phase of T at its unity-gain frequency, wrapped to (-180, 180]
let pm_int_deg=180+phi-360*floor((phi+180)/360)
let pm_hold_deg=180+phh-360*floor((phh+180)/360)
let pm_rst_deg=180+phr-360*floor((phr+180)/360)
let ugf_int_mhz=fui/1e6
let ugf_hold_mhz=fuh/1e6
let ugf_rst_mhz=fur/1e6
let pm_deg=pm_int_deg
if pm_hold_deg < pm_deg
  let pm_deg=pm_hold_deg
end
if pm_rst_deg < pm_deg
  let pm_deg=pm_rst_deg
end
if fui < 0
  let pm_deg=-999
end
if fuh < 0
  let pm_deg=-999
end
if fur < 0
  let pm_deg=-999
end
echo "dc_gain_db = $&dc_gain_db"
echo "ugf_int_mhz = $&ugf_int_mhz"
echo "ugf_hold_mhz = $&ugf_hold_mhz"
echo "ugf_rst_mhz = $&ugf_rst_mhz"
echo "pm_int_deg = $&pm_int_deg"
echo "pm_hold_deg = $&pm_hold_deg"
echo "pm_rst_deg = $&pm_rst_deg"
echo "pm_deg = $&pm_deg"
* ---- transient operating point (the AC copies stay at their operating point: nothing drives them) ----
tran 2n 3u
let tocm=(v(y1p)+v(y1n))/2
let tx1=(v(xt.xota.x1p)+v(xt.xota.x1n))/2
let out_cm_v=999
let x1_v=999
meas tran out_cm_v find tocm at=2.95u
meas tran x1_v find tx1 at=2.95u
meas tran x1p_v find v(xt.xota.x1p) at=2.95u
meas tran x1n_v find v(xt.xota.x1n) at=2.95u
echo "out_cm_v = $&out_cm_v"
echo "x1_v = $&x1_v"
.endc
.end
