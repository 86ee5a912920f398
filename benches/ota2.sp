rouse-zoom ota2: open-loop A0, loop phase margin and operating point of the second integrator's OTA, loaded as in the converter
* ota2 (cell) sits in a copy of int2's switched-capacitor network (same cap_cmim units and switch sizes); y2 loaded
* by the quantizer cell (clk = ph1; its y1 pair at +-10 mV so that an evaluating latch is decided) and 15 fF wire.
* The loop is broken at the OTA inputs by 0 V sources (ideal elements inside the loop, needed to break it; AC
* injection only, DC 0 during the transient), so T = -(v(ap)-v(an))/(v(gp)-v(gn)).
* One clocked transient (en rises at 0.5 us, rst falls at 4 us, 7 us) gives the operating point of each
* configuration: reset at 3.49 us (end of ph1, rst high), hold at 6.49 us (end of ph1), integrate at 6.98 us (end
* of ph2). For each, the capacitor-only nodes (network side of the OTA inputs ap, an, and the OTA's cmfb) are held
* at those values through 1e12 ohm to ideal sources (1e18 during the transient), the phases frozen, and .ac run:
*   reset (rst = 1, ph1 = 1): Ci2 shorted, beta ~ 1; hold (ph1 = 1): Ci2 only; integrate (ph2 = 1): Ci2 with Cs2.
* The int2 cell itself (its own y1 sources, bias current and quantizer load) runs in the same transient:
* out_cm_v = its y2 common mode at the end of an integrate phase (6.98 us), x1_v = mean of its OTA's first-stage
* outputs o1p, o1n there; out_cm_copy_v = the same on the network copy.
* Prints dc_gain_db (integrate), pm_int_deg, pm_hold_deg, pm_rst_deg, pm_deg (least), ugf_mhz (integrate),
* out_cm_v, x1_v, out_cm_copy_v. A failed measurement prints pm_deg = -999.
.options method=gear reltol=1e-4
Vavdd avdd 0 {vdd}
Vvcm vcm_s 0 1.2
Rvcm vcm_s vcm 10
Iib ib 0 10u
Ven en 0 pulse(0 {vdd} 0.5u 3n 3n 100u 200u)
Vrst rst 0 pulse({vdd} 0 4u 3n 3n 100u 200u)
Vph1 ph1 0 pulse(0 {vdd} 8n 3n 3n 481n 1u)
Vph2 ph2 0 pulse(0 {vdd} 508n 3n 3n 481n 1u)
Vy1 y1s 0 1.2
Ry1p y1s y1p 1k
Ry1n y1s y1n 1k
Vqy1p qy1p 0 1.21
Vqy1n qy1n 0 1.19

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
* loads: quantizer cell and wire
Xq qy1p qy1n outp outn ph1 q avdd 0 quantizer
Xwq q 0 cparasitic c=30f
Xwp outp 0 cparasitic c=15f
Xwn outn 0 cparasitic c=15f
* the int2 cell, loaded as in the converter (quantizer, wire), with the same clocks and rst; its en (en2) is as
* en during the transients and low during .ac (int2 off: outputs and CMFB held at vcm by the cell). RF1/RF2: DC
* paths for its OTA inputs (floating capacitor nodes when en is low), 1e12 ohm: tau ~ 0.4 s, negligible.
Ven2 en2 0 pulse(0 {vdd} 0.5u 3n 3n 100u 200u)
RF1 xi2.gp vcm 1e12
RF2 xi2.gn vcm 1e12
Iib2 ib2 0 10u
Ry1p2 y1s y1p2 1k
Ry1n2 y1s y1n2 1k
XI2 y1p2 y1n2 o2p o2n vcm ib2 en2 ph1 ph2 rst avdd 0 int2
XQ2 y1p2 y1n2 o2p o2n ph1 q2 avdd 0 quantizer
Xwq2 q2 0 cparasitic c=30f
Xw2p o2p 0 cparasitic c=15f
Xw2n o2n 0 cparasitic c=15f
* holders of the floating nodes for the AC operating point
Rh1 ap h1 1e18
Vh1 h1 0 1.2
Rh2 an h2 1e18
Vh2 h2 0 1.2
Rh3 xo.cmfb h3 1e18
Vh3 h3 0 1.2

.control
set num_threads=1
tran 2n 7u
meas tran vdd_v find v(avdd) at=1u
set vddv = "$&vdd_v"
let ocmv=(v(o2p)+v(o2n))/2
let o1v=(v(xi2.xota.o1p)+v(xi2.xota.o1n))/2
let ocmc=(v(outp)+v(outn))/2
meas tran cmx find ocmv at=6.98u
meas tran o1x find o1v at=6.98u
meas tran cmc find ocmc at=6.98u
set cmo = "$&cmx"
set o1o = "$&o1x"
set cmco = "$&cmc"
* operating point of each configuration: 0 reset, 1 hold, 2 integrate
foreach cfg 0 1 2
  if $cfg = 0
    let tsm = 3.49e-6
  end
  if $cfg = 1
    let tsm = 6.49e-6
  end
  if $cfg = 2
    let tsm = 6.98e-6
  end
  meas tran va find v(ap) at=tsm
  meas tran vb find v(an) at=tsm
  meas tran vc find v(xo.cmfb) at=tsm
  set va$cfg = "$&va"
  set vb$cfg = "$&vb"
  set vc$cfg = "$&vc"
  echo "config $cfg : ap $&va an $&vb cmfb $&vc"
end
set okall = 1
foreach cfg 0 1 2
  if $cfg = 0
    alter Vh1 dc = $va0
    alter Vh2 dc = $vb0
    alter Vh3 dc = $vc0
  end
  if $cfg = 1
    alter Vh1 dc = $va1
    alter Vh2 dc = $vb1
    alter Vh3 dc = $vc1
  end
  if $cfg = 2
    alter Vh1 dc = $va2
    alter Vh2 dc = $vb2
    alter Vh3 dc = $vc2
  end
  alter Rh1 resistance = 1e12
  alter Rh2 resistance = 1e12
  alter Rh3 resistance = 1e12
  alter @Ven[pulse] = [ $vddv $vddv 0 3n 3n 100u 200u ]
  alter @Ven2[pulse] = [ 0 0 0 3n 3n 100u 200u ]
  if $cfg = 0
    alter @Vrst[pulse] = [ $vddv $vddv 0 3n 3n 100u 200u ]
  else
    alter @Vrst[pulse] = [ 0 0 0 3n 3n 100u 200u ]
  end
  if $cfg = 2
    alter @Vph1[pulse] = [ 0 0 0 3n 3n 100u 200u ]
    alter @Vph2[pulse] = [ $vddv $vddv 0 3n 3n 100u 200u ]
  else
    alter @Vph1[pulse] = [ $vddv $vddv 0 3n 3n 100u 200u ]
    alter @Vph2[pulse] = [ 0 0 0 3n 3n 100u 200u ]
  end
  ac dec 20 10 1g
  let tl = -(v(ap)-v(an))/(v(gp)-v(gn))
  let tdb = db(tl)
  let tph = 180/pi*cph(tl)
  let a0 = db((v(outp)-v(outn))/(v(gp)-v(gn)))
  let fu = -1
  meas ac fu when tdb=0 fall=1
  if fu < 0
    set okall = 0
    let fu=1
  end
  meas ac phu find tph at=fu
  meas ac a0l find a0 at=10
  let pmx = 180+phu-360*floor((phu+180)/360)
  echo "config $cfg : pm_deg $&pmx ugf_hz $&fu a0_db $&a0l"
  set pm$cfg = "$&pmx"
  set fu$cfg = "$&fu"
  set a0$cfg = "$&a0l"
end
let pm_rst_deg = $pm0
let pm_hold_deg = $pm1
let pm_int_deg = $pm2
let pm_deg = pm_int_deg
if pm_hold_deg < pm_deg
  let pm_deg = pm_hold_deg
end
if pm_rst_deg < pm_deg
  let pm_deg = pm_rst_deg
end
if $okall = 0
  let pm_deg = -999
end
let ugf_mhz = $fu2/1e6
echo "dc_gain_db = $a02"
echo "pm_int_deg = $&pm_int_deg"
echo "pm_hold_deg = $&pm_hold_deg"
echo "pm_rst_deg = $&pm_rst_deg"
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "out_cm_v = $cmo"
echo "x1_v = $o1o"
echo "out_cm_copy_v = $cmco"
.endc
.end
