* ota1 unit bench, typical corner (tt, 3.3 V, 27 C).
* 1) Clocked transient: int1 (ota1 + Ci1 + switches) with a 32 x 80 fF cap_cmim DAC model per side (bottom plates at
*    vcm = zero input), en high, rst high until 3 us, then fine cycles (p2t = ph2). Operating point read at 5.95 us
*    (end of an integrate phase): output CM, stage-1 outputs x1p/x1n, fold nodes, cmfb, supply current of ota1.
* 2) AC at the same bias: the capacitor-only nodes get DC paths that are open at AC: L = 1e9 H from each output to its
*    feedback node (the DC state of the reset configuration), and L = 1e9 H from the CMFB node to the output average
*    (two 10 Mohm resistors), i.e. cmfb = output CM, which is the steady state of the switched-capacitor CMFB. The
*    printed AC-bias values (*_ac) are compared with the transient ones.
*    - dc_gain_db, gbw_mhz: open-loop differential gain of an OTA (inputs driven through 1 F + 1 ohm, DC feedback
*      through 1e9 H), load 1.54 pF per side (Ci1 in series with Cs + int2/quantizer/wire), ph2 state.
*    - loop gain T by voltage injection (Middlebrook) between each feedback node and the OTA input (the OTA input is
*      a gate, so the injection point is high impedance): integrate (ph2: Cs 2.56 pF + Ci1 2.56 pF, beta ~0.5,
*      70 fF load), hold (ph1: Ci1 only, int2 sampling load 270 fF), reset (beta = 1 through a 700 ohm rst switch,
*      270 fF). pm_deg is the least of the three.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include /work/main/cells/ota1.spice
.include /work/main/cells/int1.spice
.temp 27
.options method=gear reltol=1e-4
.param vdd=3.3
VDD avdd 0 {vdd}
VDDT avddt 0 {vdd}
VCMs vcms 0 1.2
RCM vcms vcm 10
VH hi 0 {vdd}
* ---------- 1) clocked transient (own supply avddt, own 10 uA bias sink) ----------
ITB ibt 0 10u
Vph1 ph1 0 PULSE(0 {vdd} 8n 3n 3n 484n 1u)
Vph2 ph2 0 PULSE(0 {vdd} 508n 3n 3n 484n 1u)
Vp2t p2t 0 PULSE(0 {vdd} 3.508u 3n 3n 484n 1u)
Vrst rst 0 PWL(0 {vdd} 3.0u {vdd} 3.003u 0)
RBP vcm botp 200
RBN vcm botn 200
* DAC model: 32 x 80 fF cap_cmim per side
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
XT topp topn toutp toutn vcm ibt hi ph1 ph2 ph1 p2t rst avddt 0 int1
* 1e12 ohm DC paths for nodes that float at t=0 (all switches open); negligible over the 6 us run
RFT1 topp vcm 1e12
RFT2 topn vcm 1e12
RFT3 xt.xota.sap vcm 1e12
RFT4 xt.xota.san vcm 1e12
RFT5 xt.xota.sbp vcm 1e12
RFT6 xt.xota.sbn vcm 1e12
RFT7 xt.xota.tap vcm 1e12
RFT8 xt.xota.tan vcm 1e12
RFT9 xt.xota.tbp vcm 1e12
RFT10 xt.xota.tbn vcm 1e12
XLTp toutp 0 cparasitic c=70f
XLTn toutn 0 cparasitic c=70f
* ---------- 2a) open loop ----------
IBA iba 0 10u
VAC acp 0 dc 0 ac 0.5
EAC acn 0 acp 0 -1
CAp acp ainq 1
CAn acn ainr 1
RAsp ainq ainp 1
RAsn ainr ainn 1
LAp aoutp ainn 1e9
LAn aoutn ainp 1e9
XA ainp ainn aoutp aoutn vcm iba hi 0 hi avdd 0 ota1
XLAp aoutp 0 cap_cmim w=32u l=32u
XLAn aoutn 0 cap_cmim w=32u l=32u
RAp aoutp aavg 10meg
RAn aoutn aavg 10meg
LAc xa.cmfb aavg 1e9
* ---------- 2b) integrate: Cs + Ci1, beta ~0.5 ----------
IBI ibi 0 10u
XI iinp iinn ioutp ioutn vcm ibi hi 0 hi avdd 0 ota1
VJIp iinn ifbp dc 0 ac 0.5
VJIn iinp ifbn dc 0 ac -0.5
XCSIp ifbp vcm cap_cmim w=41.3u l=41.3u
XCSIn ifbn vcm cap_cmim w=41.3u l=41.3u
XCIIp ifbp ioutp cap_cmim w=41.3u l=41.3u
XCIIn ifbn ioutn cap_cmim w=41.3u l=41.3u
LIp ioutp ifbp 1e9
LIn ioutn ifbn 1e9
XLIp ioutp 0 cparasitic c=70f
XLIn ioutn 0 cparasitic c=70f
RIp ioutp iavg 10meg
RIn ioutn iavg 10meg
LIc xi.cmfb iavg 1e9
* ---------- 2c) hold: Ci1 only, int2 sampling load ----------
IBH ibh 0 10u
XH hinp hinn houtp houtn vcm ibh hi hi 0 avdd 0 ota1
VJHp hinn hfbp dc 0 ac 0.5
VJHn hinp hfbn dc 0 ac -0.5
XCIHp hfbp houtp cap_cmim w=41.3u l=41.3u
XCIHn hfbn houtn cap_cmim w=41.3u l=41.3u
LHp houtp hfbp 1e9
LHn houtn hfbn 1e9
XLHp houtp 0 cparasitic c=270f
XLHn houtn 0 cparasitic c=270f
RHp houtp havg 10meg
RHn houtn havg 10meg
LHc xh.cmfb havg 1e9
* ---------- 2d) reset: unity feedback through the rst switch ----------
IBR ibr 0 10u
XR rinp rinn routp routn vcm ibr hi hi 0 avdd 0 ota1
VJRp rinn rfbp dc 0 ac 0.5
VJRn rinp rfbn dc 0 ac -0.5
RRp routp rfbp 700
RRn routn rfbn 700
XLRp routp 0 cparasitic c=270f
XLRn routn 0 cparasitic c=270f
RRap routp ravg 10meg
RRan routn ravg 10meg
LRc xr.cmfb ravg 1e9
.nodeset v(aoutp)=1.2 v(aoutn)=1.2 v(ainp)=1.2 v(ainn)=1.2 v(ioutp)=1.2 v(ioutn)=1.2 v(iinp)=1.2 v(iinn)=1.2
.nodeset v(houtp)=1.2 v(houtn)=1.2 v(hinp)=1.2 v(hinn)=1.2 v(routp)=1.2 v(routn)=1.2 v(rinp)=1.2 v(rinn)=1.2
* starting point of the t=0 operating point of the transient instance (it failed at ff, 3.6 V, 105 C without it)
.nodeset v(toutp)=1.2 v(toutn)=1.2 v(topp)=1.2 v(topn)=1.2 v(xt.xota.x1p)=0.8 v(xt.xota.x1n)=0.8 v(xt.xota.cmfb)=1.2
.nodeset v(xa.x1p)=0.8 v(xa.x1n)=0.8 v(xi.x1p)=0.8 v(xi.x1n)=0.8 v(xh.x1p)=0.8 v(xh.x1n)=0.8 v(xr.x1p)=0.8 v(xr.x1n)=0.8
.control
set num_threads=1
* ---- 1) transient operating point ----
tran 1n 6u
let tocm=(v(toutp)+v(toutn))/2
meas tran ocm_v find tocm at=5.95u
meas tran x1p_v find v(xt.xota.x1p) at=5.95u
meas tran x1n_v find v(xt.xota.x1n) at=5.95u
meas tran fold_v find v(xt.xota.fp) at=5.95u
meas tran cmfb_v find v(xt.xota.cmfb) at=5.95u
meas tran idd avg i(VDDT) from=4u to=6u
let idd_ua=-idd*1e6
echo "idd_ua = $&idd_ua"
* ---- 2) AC ----
op
let ocm_ac=(v(aoutp)+v(aoutn))/2
let x1p_ac=v(xa.x1p)
echo "ocm_v_ac = $&ocm_ac"
echo "x1p_v_ac = $&x1p_ac"
let cmfb_ac=v(xa.cmfb)
echo "cmfb_v_ac = $&cmfb_ac"
ac dec 40 1 1e9
let a=(v(aoutp)-v(aoutn))
let adb=db(a)
meas ac dc_gain_db find adb at=1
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
meas ac fui when tidb=0 fall=1
meas ac fuh when thdb=0 fall=1
meas ac fur when trdb=0 fall=1
meas ac phi find tiph at=fui
meas ac phh find thph at=fuh
meas ac phr find trph at=fur
* phase of T at its unity-gain frequency, wrapped to (-180, 180]
let pm_int_deg=180+phi-360*floor((phi+180)/360)
let pm_hold_deg=180+phh-360*floor((phh+180)/360)
let pm_rst_deg=180+phr-360*floor((phr+180)/360)
let ugf_int_mhz=fui/1e6
let ugf_hold_mhz=fuh/1e6
let ugf_rst_mhz=fur/1e6
let pm_deg=min(pm_int_deg,min(pm_hold_deg,pm_rst_deg))
echo "ugf_int_mhz = $&ugf_int_mhz"
echo "ugf_hold_mhz = $&ugf_hold_mhz"
echo "ugf_rst_mhz = $&ugf_rst_mhz"
echo "pm_int_deg = $&pm_int_deg"
echo "pm_hold_deg = $&pm_hold_deg"
echo "pm_rst_deg = $&pm_rst_deg"
echo "pm_deg = $&pm_deg"
.endc
.end
