rouse-zoom quantizer unit bench: sign of held small inputs, decision delay, kickback and supply current
* (y2, y1) in cycles 1-12: (+1,0) (+1,0) (-1,0) (-1,0) (0,+1) (0,+1) (0,-1) (0,-1) (+3,-2) (-3,+2) (+200,-199)
* (-200,+199) mV, cycle 0 at (-1,0); expected q: 1 1 0 0 1 1 0 0 1 0 1 0. Held pairs show any memory of the last decision.
.options method=gear reltol=1e-4

* SUPPLIES
* the quantizer has its own AVDD source for its current
Vavdd avdd 0 PWL(0 0 50n {vdd})
Vavdq avdq 0 PWL(0 0 50n {vdd})
Vdvdd dvdd 0 PWL(0 0 50n {dvdd})

* CLOCK AND MODE BITS
Vclk clks 0 PULSE(0 {dvdd} 100n 2n 2n 498n 1u)
Rclk clks clkd 1k
Vm1 m1s 0 PWL(0 0 50n {dvdd})
Rm0 m1s m0d 1k
Rm1 m1s m1d 1k
Vm2 m2d 0 0
Xlclki clkd_i clkd dvdd 0 sg13g2_inv_1
Xlclk clkd clkd_i clk_h avdd 0 ls_up
Xlm0i m0d_i m0d dvdd 0 sg13g2_inv_1
Xlm0 m0d m0d_i m0_h avdd 0 ls_up
Xlm1i m1d_i m1d dvdd 0 sg13g2_inv_1
Xlm1 m1d m1d_i m1_h avdd 0 ls_up
Xlm2i m2d_i m2d dvdd 0 sg13g2_inv_1
Xlm2 m2d m2d_i m2_h avdd 0 ls_up
Xw_clk clk_h 0 cparasitic c=15f

* PHASES
Xpg clk_h m0_h m1_h m2_h ph1 ph2 p1t p1b p2t p2b sclk qclk avdd 0 phase_gen
Xw_qclk qclk 0 cparasitic c=15f

* INPUTS
* 1 kohm sources, common mode 1.2 V, changed at 0.8 us of the cycle while qclk is low
Vy2p y2ps 0 PWL(0 1.1995 0.800u 1.1995 0.805u 1.2005 1.800u 1.2005 1.805u 1.2005 2.800u 1.2005 2.805u 1.1995 3.800u 1.1995 3.805u 1.1995 4.800u 1.1995 4.805u 1.2000 5.800u 1.2000 5.805u 1.2000 6.800u 1.2000 6.805u 1.2000 7.800u 1.2000 7.805u 1.2000 8.800u 1.2000 8.805u 1.2015 9.800u 1.2015 9.805u 1.1985 10.800u 1.1985 10.805u 1.3000 11.800u 1.3000 11.805u 1.1000)
Vy2n y2ns 0 PWL(0 1.2005 0.800u 1.2005 0.805u 1.1995 1.800u 1.1995 1.805u 1.1995 2.800u 1.1995 2.805u 1.2005 3.800u 1.2005 3.805u 1.2005 4.800u 1.2005 4.805u 1.2000 5.800u 1.2000 5.805u 1.2000 6.800u 1.2000 6.805u 1.2000 7.800u 1.2000 7.805u 1.2000 8.800u 1.2000 8.805u 1.1985 9.800u 1.1985 9.805u 1.2015 10.800u 1.2015 10.805u 1.1000 11.800u 1.1000 11.805u 1.3000)
Vy1p y1ps 0 PWL(0 1.2000 0.800u 1.2000 0.805u 1.2000 1.800u 1.2000 1.805u 1.2000 2.800u 1.2000 2.805u 1.2000 3.800u 1.2000 3.805u 1.2000 4.800u 1.2000 4.805u 1.2005 5.800u 1.2005 5.805u 1.2005 6.800u 1.2005 6.805u 1.1995 7.800u 1.1995 7.805u 1.1995 8.800u 1.1995 8.805u 1.1990 9.800u 1.1990 9.805u 1.2010 10.800u 1.2010 10.805u 1.1005 11.800u 1.1005 11.805u 1.2995)
Vy1n y1ns 0 PWL(0 1.2000 0.800u 1.2000 0.805u 1.2000 1.800u 1.2000 1.805u 1.2000 2.800u 1.2000 2.805u 1.2000 3.800u 1.2000 3.805u 1.2000 4.800u 1.2000 4.805u 1.1995 5.800u 1.1995 5.805u 1.1995 6.800u 1.1995 6.805u 1.2005 7.800u 1.2005 7.805u 1.2005 8.800u 1.2005 8.805u 1.2010 9.800u 1.2010 9.805u 1.1990 10.800u 1.1990 10.805u 1.2995 11.800u 1.2995 11.805u 1.1005)
Ry2p y2ps y2p 1k
Ry2n y2ns y2n 1k
Ry1p y1ps y1p 1k
Ry1n y1ns y1n 1k

* DEVICE UNDER TEST
* load: ls_down, 30 fF of wire and about 70 fF of the cdac's code-select gates (estimate)
Xq y1p y1n y2p y2n qclk q avdq 0 quantizer
Xw_q q 0 cparasitic c=100f
Xdq q qq_d dvdd 0 ls_down

.control
set num_threads=1
save v(avdd) v(qclk) v(q) v(xq.oa) v(xq.ob) v(y2p) v(y2n) i(Vavdq)
tran 1n 12.7u
meas tran vav find v(avdd) at=1u
let vh=vav/2
let expect=0*vector(13)
let expect[1]=1
let expect[2]=1
let expect[5]=1
let expect[6]=1
let expect[9]=1
let expect[11]=1
let odiff=abs(v(xq.oa)-v(xq.ob))
let errors=0
let tworst=0
let bad=0

* DECISIONS
let k=1
while k <= 12
  let t0=k*1e-6
  let ts=k*1e-6+0.5e-6
  let qv=-1
  let tc=-1
  let td=-1
  meas tran qv find v(q) at=$&ts
  meas tran tc when v(qclk)=$&vh rise=1 td=$&t0
  meas tran td when odiff=$&vh rise=1 td=$&t0
  if qv < -0.5
    let bad=1
  end
  if tc < 0
    let bad=1
  end
  if td < 0
    let bad=1
  end
  let qb=qv gt vh
  let ek=expect[k]
  if qb ne ek
    let errors=errors+1
  end
  let tdn=(td-tc)*1e9
  if tdn > tworst
    let tworst=tdn
  end
  echo "cycle $&k : q $&qb expected $&ek t_dec_ns $&tdn"
  let k=k+1
end

* KICKBACK AND CURRENT
* kickback: peak change of the y2 differential in cycle 1's evaluation (input +1 mV)
let y2d=v(y2p)-v(y2n)
let kmax=-1
let kmin=1
meas tran kmax max y2d from=1.05u to=1.6u
meas tran kmin min y2d from=1.05u to=1.6u
let kick_mv=1000*max(abs(kmax-1e-3),abs(kmin-1e-3))
let ia=1
let il=1
meas tran ia avg i(Vavdq) from=1u to=12u
meas tran il avg i(Vavdq) from=11.9u to=12u
let i_avdd_ua=-ia*1e6
let i_reset_na=-il*1e9
if bad = 1
  let errors=999
  let tworst=999
end
echo "errors = $&errors"
echo "t_dec_ns = $&tworst"
echo "kick_mv = $&kick_mv"
echo "i_avdd_ua = $&i_avdd_ua"
echo "i_reset_na = $&i_reset_na"
.endc
.end
