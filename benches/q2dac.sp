rouse-zoom q2dac: quantizer decision to the cdac code mux, its margin to p2b, and the decision's sign (design review R2, R13)
* y2 held at -1 mV (cycles 0-1), +1 mV (2-3), -1 mV (4-5), y1 at 0; q must equal the sign of y2 in cycles 1-5 and
* hold through cycles 3 and 5. At the flips (cycles 2, 4): qclk rising to the last of the cdac's sel5..sel1, and
* its margin to p2b rising. q_wrong counts wrong or unsteady decisions; any of them voids the timing figures.
* KLU: with Sparse, factoring the matrix (the cdac on its two top plates) took most of the run time.
* rshunt: a 1 Tohm path from every node lets the operating point at t = 0 solve (capacitor-only nodes such as
* xint1.xota.san); without it each run starts from ngspice's fall-back.
.options method=gear reltol=1e-4 klu rshunt=1e12

* SUPPLIES
* ramp from 0 in 50 ns: the latches of phase_gen, quantizer and cdac start from a defined state
Vavdd avdd 0 PWL(0 0 50n {vdd})
Vdvdd dvdd 0 PWL(0 0 50n {dvdd})

* CLOCK, MODE AND CODE BITS
* fine cycles: m0 = m1 = 1, m2 = 0; cdac codes ca = 16, cb = 15 so that every group's select changes with q
Vclk clks 0 PULSE(0 {dvdd} 100n 2n 2n 498n 1u)
Rclk clks clkd 1k
Vm1 m1s 0 PWL(0 0 50n {dvdd})
Rm0 m1s m0d 1k
Rm1 m1s m1d 1k
Vm2 m2d 0 0
Rhi m1s hid 1k
Xlclki clkd_i clkd dvdd 0 sg13g2_inv_1
Xlclk clkd clkd_i clk_h avdd 0 ls_clk
Xlm0i m0d_i m0d dvdd 0 sg13g2_inv_1
Xlm0 m0d m0d_i m0_h avdd 0 ls_up
Xlm1i m1d_i m1d dvdd 0 sg13g2_inv_1
Xlm1 m1d m1d_i m1_h avdd 0 ls_up
Xlm2i m2d_i m2d dvdd 0 sg13g2_inv_1
Xlm2 m2d m2d_i m2_h avdd 0 ls_up
Xlhii hid_i hid dvdd 0 sg13g2_inv_1
Xlhi hid hid_i hi avdd 0 ls_up

* PHASES
Xpg clk_h m0_h m1_h m2_h ph1 ph2 p1t p1b p2t p2b sclk qclk avdd 0 phase_gen
Xw_ph1 ph1 0 cparasitic c=40f
Xw_ph2 ph2 0 cparasitic c=40f
Xw_p1t p1t 0 cparasitic c=40f
Xw_p2t p2t 0 cparasitic c=40f
Xw_p1b p1b 0 cparasitic c=60f
Xw_p2b p2b 0 cparasitic c=60f
Xw_sclk sclk 0 cparasitic c=15f
Xw_qclk qclk 0 cparasitic c=15f
Xw_clk clk_h 0 cparasitic c=15f

* QUANTIZER
* y2 changes at 0.8 us of the cycle, while qclk is low
Vy1 y1s 0 1.2
Ry1p y1s y1p 1k
Ry1n y1s y1n 1k
Vy2p y2ps 0 PWL(0 1.1995 1.8u 1.1995 1.805u 1.2005 3.8u 1.2005 3.805u 1.1995)
Vy2n y2ns 0 PWL(0 1.2005 1.8u 1.2005 1.805u 1.1995 3.8u 1.1995 3.805u 1.2005)
Ry2p y2ps y2p 1k
Ry2n y2ns y2n 1k
Xq y1p y1n y2p y2n qclk q avdd 0 quantizer
Xw_q q 0 cparasitic c=30f
Xdq q qq_d dvdd 0 ls_down

* CDAC
* top plates to vcm through nmos switches as int1's, in p1t and p2t
Vref vrefs 0 1.2
Rref vrefs vref 10
Cref vref 0 100n
Vcm vcms 0 1.2
Rcm vcms vcm 10
Vin ins 0 0.6
Rinp ins inp 1k
Rinn ins inn 1k
XMtp1 topp p1t vcm 0 sg13_hv_nmos w=1u l=0.45u ng=1
XMtn1 topn p1t vcm 0 sg13_hv_nmos w=1u l=0.45u ng=1
XMtp2 topp p2t vcm 0 sg13_hv_nmos w=1u l=0.45u ng=1
XMtn2 topn p2t vcm 0 sg13_hv_nmos w=1u l=0.45u ng=1
Xw_topp topp 0 cparasitic c=40f
Xw_topn topn 0 cparasitic c=40f
Xdac inp inn vref topp topn p1b p2b hi 0 0 0 0 0 0 hi hi hi hi 0 q 0 avdd 0 cdac

.control
set num_threads=1
save v(avdd) v(qclk) v(p2b) v(q) v(xdac.xg5.sel) v(xdac.xg4.sel) v(xdac.xg3.sel) v(xdac.xg2.sel) v(xdac.xg1.sel)
tran 2n 5.6u
meas tran vav find v(avdd) at=1u
let vh=vav/2
let expect=0*vector(6)
let expect[2]=1
let expect[3]=1
let tworst=0
let mworst=1e9
let tqworst=0
let bad=0
let q_wrong=0

* SIGN OF EVERY DECISION
* q is read late in the evaluate phase; in a hold cycle it must not cross AVDD/2 at all
let k=1
while k <= 5
  let ts=k*1e-6+0.5e-6
  let ta=k*1e-6+0.05e-6
  let tb=k*1e-6+0.95e-6
  let qv=-1
  let qmin=-1
  let qmax=-1
  meas tran qv find v(q) at=$&ts
  meas tran qmin min v(q) from=$&ta to=$&tb
  meas tran qmax max v(q) from=$&ta to=$&tb
  if qv < -0.5
    let bad=1
  end
  let qb=qv gt vh
  let ek=expect[k]
  let wrong=qb ne ek
  if k = 3
    if qmin < vh
      let wrong=1
    end
  end
  if k = 5
    if qmax > vh
      let wrong=1
    end
  end
  let q_wrong=q_wrong+wrong
  echo "cycle $&k : q $&qb expected $&ek"
  let k=k+1
end

* TIMING AT THE FLIPS
foreach k 2 4
  let t0=$k*1e-6
  let tq=-1
  let tp=-1
  let tqq=-1
  meas tran tq when v(qclk)=$&vh rise=1 td=$&t0
  meas tran tp when v(p2b)=$&vh rise=1 td=$&t0
  meas tran tqq when v(q)=$&vh cross=1 td=$&t0
  if tqq < 0
    let bad=1
  end
  if (tqq-tq)*1e9 > tqworst
    let tqworst=(tqq-tq)*1e9
  end
  let tsl=-1
  foreach g 5 4 3 2 1
    let tsg=-1
    meas tran tsg when v(xdac.xg{$g}.sel)=$&vh cross=1 td=$&t0
    if tsg < 0
      let bad=1
    end
    if tsg > tsl
      let tsl=tsg
    end
  end
  if tq < 0
    let bad=1
  end
  if tp < 0
    let bad=1
  end
  if tsl > tq+450e-9
    let bad=1
  end
  let tdn=(tsl-tq)*1e9
  let mgn=(tp-tsl)*1e9
  echo "cycle $k : t_q2dac_ns $&tdn margin_ns $&mgn"
  if tdn > tworst
    let tworst=tdn
  end
  if mgn < mworst
    let mworst=mgn
  end
end
if bad = 1
  let q_wrong=999
end
if q_wrong > 0
  let tworst=999
  let mworst=-999
  let tqworst=999
end
echo "q_wrong = $&q_wrong"
echo "t_q2dac_ns = $&tworst"
echo "margin_ns = $&mworst"
echo "t_q_ns = $&tqworst"
rusage everything
.endc
.end
