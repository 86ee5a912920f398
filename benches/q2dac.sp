rouse-zoom q2dac: quantizer decision to the cdac code mux, and its margin to p2b (design review R2)
* CLK (1 MHz, DVDD, 2 ns edges, 1 kohm) and the mode bits m0 = m1 = 1 (fine cycles), m2 = 0 from DVDD sources
* through ls_up into phase_gen, which makes qclk (= ph1) and p2b; estimated wire loads as in zoom_adc.spice.
* quantizer (clk = qclk): y1 pair at 1.2 V, y2 differential +1 mV / -1 mV alternating each cycle (changed at
* 0.8 us of the cycle, while qclk is low; 1 kohm sources), so q flips at every qclk rise after a small-input
* decision. q drives the cdac's q input, ls_down and 30 fF wire. cdac codes: ca = 16 (ca5 high), cb = 15
* (cb4..cb1 high), so when q flips the selected code of groups 5..1 changes (cdac nodes sel5..sel1, the inputs
* of the break-before-make gates of the bottom-plate switches, which p2b then enables).
* For cycles 2 and 3 (q falls in one, rises in the other): t_q2dac = qclk rising (AVDD/2) to the last of
* sel5..sel1 crossing AVDD/2; margin = that to p2b rising (AVDD/2). Prints the largest t_q2dac_ns, the least
* margin_ns (999 / -999 on a failed measure or a missing flip) and t_q_ns, the largest qclk rising to q crossing
* AVDD/2 (the quantizer's share of t_q2dac). Transient to 3.7 us.
.options method=gear reltol=1e-4
* supplies ramp up in 50 ns from 0 (the latches of phase_gen, quantizer and cdac start from a defined state)
Vavdd avdd 0 PWL(0 0 50n {vdd})
Vdvdd dvdd 0 PWL(0 0 50n {dvdd})
VH hi 0 PWL(0 0 50n {vdd})
VL lo 0 0
Vclk clks 0 PULSE(0 {dvdd} 100n 2n 2n 498n 1u)
Rclk clks clkd 1k
Vm1 m1s 0 PWL(0 0 50n {dvdd})
Rm0 m1s m0d 1k
Rm1 m1s m1d 1k
Vm2 m2d 0 0
Xlclk clkd clk_h clkb_h dvdd avdd 0 ls_up
Xlm0 m0d m0_h m0b_h dvdd avdd 0 ls_up
Xlm1 m1d m1_h m1b_h dvdd avdd 0 ls_up
Xlm2 m2d m2_h m2b_h dvdd avdd 0 ls_up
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
* quantizer and its inputs
Vy1 y1s 0 1.2
Ry1p y1s y1p 1k
Ry1n y1s y1n 1k
Vy2p y2ps 0 PWL(0 1.2005 0.8u 1.2005 0.805u 1.1995 1.8u 1.1995 1.805u 1.2005 2.8u 1.2005 2.805u 1.1995 3.8u 1.1995 3.805u 1.2005 4.8u 1.2005 4.805u 1.1995)
Vy2n y2ns 0 PWL(0 1.1995 0.8u 1.1995 0.805u 1.2005 1.8u 1.2005 1.805u 1.1995 2.8u 1.1995 2.805u 1.2005 3.8u 1.2005 3.805u 1.1995 4.8u 1.1995 4.805u 1.2005)
Ry2p y2ps y2p 1k
Ry2n y2ns y2n 1k
Xq y1p y1n y2p y2n qclk q avdd 0 quantizer
Xw_q q 0 cparasitic c=30f
Xdq q qq_d dvdd 0 ls_down
* cdac: inputs 0.6 V through 1 kohm, VREF 1.2 V, top plates to vcm through kit nmos in p1t and p2t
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
Xdac inp inn vref topp topn p1b p2b hi lo lo lo lo lo lo hi hi hi hi lo q lo avdd 0 cdac
.control
set num_threads=1
tran 2n 3.7u
meas tran vav find v(avdd) at=1u
let vh=vav/2
let tworst=0
let mworst=1e9
let tqworst=0
let bad=0
let k=2
while k <= 3
  let t0=k*1e-6
  let tq=-1
  let tp=-1
  meas tran tq when v(qclk)=$&vh rise=1 td=$&t0
  meas tran tp when v(p2b)=$&vh rise=1 td=$&t0
  let tqq=-1
  meas tran tqq when v(q)=$&vh cross=1 td=$&t0
  if tqq < 0
    let bad=1
  end
  if (tqq-tq)*1e9 > tqworst
    let tqworst=(tqq-tq)*1e9
  end
  let tsl=-1
  foreach g 5 4 3 2 1
    let ts=-1
    meas tran ts when v(xdac.sel$g)=$&vh cross=1 td=$&t0
    if ts < 0
      let bad=1
    end
    if ts > tsl
      let tsl=ts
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
  echo "cycle $&k : t_q2dac_ns $&tdn margin_ns $&mgn"
  if tdn > tworst
    let tworst=tdn
  end
  if mgn < mworst
    let mworst=mgn
  end
  let k=k+1
end
if bad = 1
  let tworst=999
  let mworst=-999
  let tqworst=999
end
echo "t_q2dac_ns = $&tworst"
echo "margin_ns = $&mworst"
echo "t_q_ns = $&tqworst"
.endc
.end
