* ota2 unit bench: A0, loop phase margin and CM at the operating point of a clocked transient.
* ota2 sits in a copy of int2's switched-capacitor network (same cap_cmim units and switch sizes), outputs
* loaded by 30 fF (quantizer y2 pair) + 20 fF wire each. The loop is broken at the OTA inputs by 0 V sources
* (vinj, DC 0 during the transient), so T = -(v(ap)-v(an))/(v(gp)-v(gn)).
* Run: a transient with the clocks running (rst high in run 1, low in run 2), then the floating nodes
* (network side of the inputs) are held at their transient values through 1e12 ohm
* (1e18 during the transient), the phases frozen in one configuration, and .ac run:
*   reset     (rst=1, ph1=1): Ci2 shorted, beta ~ 1
*   hold      (ph1=1): Ci2 only
*   integrate (ph2=1): Ci2 with Cs2 to vcm
* Prints dc_gain_db (integrate config), pm_deg (least of the three), ugf_mhz, out_cm_v, i_avdd_ua.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include /work/main/cells/ota2.spice
.temp 27
.options method=gear reltol=1e-4
.param vdd=3.3

Vavdd avdd 0 {vdd}
Vvcm vcm_s 0 1.2
Rvcm vcm_s vcm 10
Iib ib 0 10u
Ven en 0 pulse(0 {vdd} 1u 3n 3n 100u 200u)
Vrst rst 0 pulse({vdd} {vdd} 0 3n 3n 100u 200u)
Vph1 ph1 0 pulse(0 {vdd} 8n 3n 3n 481n 1u)
Vph2 ph2 0 pulse(0 {vdd} 508n 3n 3n 481n 1u)
Vy1 y1s 0 1.2
Ry1p y1s y1p 1k
Ry1n y1s y1n 1k

Xo gp gn outp outn vcm ib en ph1 ph2 avdd 0 ota2
* loop break (AC injection only)
Vjp gp ap dc 0 ac 0.5
Vjn gn an dc 0 ac -0.5
* int2 network copy: positive path into an (OTA inn side), negative path into ap
XMs1p lp ph1 y1p 0 sg13_hv_nmos w=2u l=0.45u ng=1
XMs2p lp ph2 vcm 0 sg13_hv_nmos w=2u l=0.45u ng=1
XMs3p rp ph1 vcm 0 sg13_hv_nmos w=2u l=0.45u ng=1
XMs4p rp ph2 an 0 sg13_hv_nmos w=2u l=0.45u ng=1
XCsp rp lp cap_cmim w=11.4u l=11.4u
XCi1p an outp cap_cmim w=11.4u l=11.4u
XCi2p an outp cap_cmim w=11.4u l=11.4u
XMrp an rst outp 0 sg13_hv_nmos w=2u l=0.45u ng=1
XMs1n ln ph1 y1n 0 sg13_hv_nmos w=2u l=0.45u ng=1
XMs2n ln ph2 vcm 0 sg13_hv_nmos w=2u l=0.45u ng=1
XMs3n rn ph1 vcm 0 sg13_hv_nmos w=2u l=0.45u ng=1
XMs4n rn ph2 ap 0 sg13_hv_nmos w=2u l=0.45u ng=1
XCsn rn ln cap_cmim w=11.4u l=11.4u
XCi1n ap outn cap_cmim w=11.4u l=11.4u
XCi2n ap outn cap_cmim w=11.4u l=11.4u
XMrn ap rst outn 0 sg13_hv_nmos w=2u l=0.45u ng=1
* loads
Cqp outp 0 30f
Cqn outn 0 30f
Xwp outp 0 cparasitic c=20f
Xwn outn 0 cparasitic c=20f
* 1e12 ohm DC paths for the CMFB refresh-cap plates, which float at t=0 (both phases low); negligible over each 9 us
* run; raised to 1e18 for the .ac operating point (every plate then has a closed switch, and cmfb must not be
* pulled towards vcm)
RI1 xo.sap vcm 1e12
RI2 xo.sbp vcm 1e12
RI3 xo.san vcm 1e12
RI4 xo.sbn vcm 1e12
RI5 xo.tap vcm 1e12
RI6 xo.tbp vcm 1e12
RI7 xo.tan vcm 1e12
RI8 xo.tbn vcm 1e12
* holders of the floating nodes for the AC operating point
Rh1 ap h1 1e18
Vh1 h1 0 1.2
Rh2 an h2 1e18
Vh2 h2 0 1.2
* CMFB node: DC path to the output average (L = 1e9 H, open at AC and negligible in the transient, and two
* 10 Mohm, as in ota1.sp), i.e. cmfb = output CM, the steady state of the switched-capacitor CMFB (sense caps
* at ~0 V). With 1e12 ohm instead, leakage of the switches on cmfb held it 33 mV off the output CM (typical) and
* at ff/105 C the reset configuration settled at outputs ~3.6 V; the 10 Mohm load lowers dc_gain_db by 1.7 dB (typ).
Lc xo.cmfb cavg 1e9
Rcp outp cavg 10meg
Rcn outn cavg 10meg
* starting point for the operating-point searches (the t=0 one failed at ff, 3.6 V, 105 C without it)
.nodeset v(outp)=1.2 v(outn)=1.2 v(ap)=1.2 v(an)=1.2 v(xo.cmfb)=1.2 v(xo.o1p)=2.5 v(xo.o1n)=2.5

.control
set num_threads=1
* configs: 0 reset (run with rst high), 1 hold and 2 integrate (run with rst falling at 4 us)
foreach cfg 0 1 2
  alter Rh1 resistance = 1e18
  alter Rh2 resistance = 1e18
  alter RI1 resistance = 1e12
  alter RI2 resistance = 1e12
  alter RI3 resistance = 1e12
  alter RI4 resistance = 1e12
  alter RI5 resistance = 1e12
  alter RI6 resistance = 1e12
  alter RI7 resistance = 1e12
  alter RI8 resistance = 1e12
  alter @Vph1[pulse] = [ 0 3.3 8n 3n 3n 481n 1u ]
  alter @Vph2[pulse] = [ 0 3.3 508n 3n 3n 481n 1u ]
  alter @Ven[pulse] = [ 0 3.3 1u 3n 3n 100u 200u ]
  if $cfg = 0
    alter @Vrst[pulse] = [ 3.3 3.3 0 3n 3n 100u 200u ]
  else
    alter @Vrst[pulse] = [ 3.3 0 4u 3n 3n 100u 200u ]
  end
  tran 2n 9u
  meas tran ia avg i(Vavdd) from=7u to=8u
  meas tran cm1 find v(outp) at=8.98u
  meas tran cm2 find v(outn) at=8.98u
  if $cfg = 2
    let tsm = 8.98e-6
  else
    let tsm = 8.49e-6
  end
  meas tran va find v(ap) at=tsm
  meas tran vb find v(an) at=tsm
  set cmo = "$&cm1"
  set iav = "$&ia"
  alter Vh1 dc = va
  alter Vh2 dc = vb
  alter Rh1 resistance = 1e12
  alter Rh2 resistance = 1e12
  alter RI1 resistance = 1e18
  alter RI2 resistance = 1e18
  alter RI3 resistance = 1e18
  alter RI4 resistance = 1e18
  alter RI5 resistance = 1e18
  alter RI6 resistance = 1e18
  alter RI7 resistance = 1e18
  alter RI8 resistance = 1e18
  alter @Ven[pulse] = [ 3.3 3.3 0 3n 3n 100u 200u ]
  if $cfg = 0
    alter @Vph1[pulse] = [ 3.3 3.3 0 3n 3n 100u 200u ]
    alter @Vph2[pulse] = [ 0 0 0 3n 3n 100u 200u ]
  end
  if $cfg = 1
    alter @Vrst[pulse] = [ 0 0 0 3n 3n 100u 200u ]
    alter @Vph1[pulse] = [ 3.3 3.3 0 3n 3n 100u 200u ]
    alter @Vph2[pulse] = [ 0 0 0 3n 3n 100u 200u ]
  end
  if $cfg = 2
    alter @Vrst[pulse] = [ 0 0 0 3n 3n 100u 200u ]
    alter @Vph1[pulse] = [ 0 0 0 3n 3n 100u 200u ]
    alter @Vph2[pulse] = [ 3.3 3.3 0 3n 3n 100u 200u ]
  end
  ac dec 20 10 1g
  let tl = -(v(ap)-v(an))/(v(gp)-v(gn))
  let tdb = db(tl)
  let tph = 180/pi*cph(tl)
  let a0 = db((v(outp)-v(outn))/(v(gp)-v(gn)))
  meas ac fu when tdb=0 fall=1
  meas ac phu find tph at=fu
  meas ac a0l find a0 at=10
  let pmx = 180 + phu
  echo "config $cfg : pm_deg $&pmx ugf_hz $&fu a0_db $&a0l out_cm $cmo i_avdd $iav"
  set pm$cfg = "$&pmx"
  set fu$cfg = "$&fu"
  set a0$cfg = "$&a0l"
end
let pmv = vector(3)
let pmv[0] = $pm0
let pmv[1] = $pm1
let pmv[2] = $pm2
let pmmin = vecmin(pmv)
let ugf = $fu2/1e6
let iua = -1e6*$iav
echo "dc_gain_db = $a02"
echo "pm_deg = $&pmmin"
echo "ugf_mhz = $&ugf"
echo "out_cm_v = $cmo"
echo "i_avdd_ua = $&iua"
.endc
.end
