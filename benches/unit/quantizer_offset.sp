rouse-zoom quantizer_offset: quantizer offset and memory with kit mismatch, one sample a run
* Threshold of y2 (y1 at 0) after a decision of 1 and after a decision of 0, each found by 9 halvings of -80..+80 mV
* (bracket 0.31 mV). vos_mv is their mean, mem_mv the first less the second; 999 if a bracket end never moved or a
* priming decision went wrong.
.options method=gear reltol=1e-4

* SUPPLIES
Vavdd avdd 0 PWL(0 0 50n {vdd})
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
* cycles 0-3: -150 mV, test d0, +150 mV, test d1; 1 kohm sources, changed while qclk is low
Vy2p y2ps 0 PWL(0 1.125 0.8u 1.125 0.805u 1.2 1.8u 1.2 1.805u 1.275 2.8u 1.275 2.805u 1.2)
Vy2n y2ns 0 PWL(0 1.275 0.8u 1.275 0.805u 1.2 1.8u 1.2 1.805u 1.125 2.8u 1.125 2.805u 1.2)
Ry2p y2ps y2p 1k
Ry2n y2ns y2n 1k
Vy1 y1s 0 1.2
Ry1p y1s y1p 1k
Ry1n y1s y1n 1k

* DEVICE UNDER TEST
Xq y1p y1n y2p y2n qclk q avdd 0 quantizer
Xw_q q 0 cparasitic c=100f
Xdq q qq_d dvdd 0 ls_down

.control
set num_threads=1
save v(avdd) v(q)
* set variables are global; vectors made by let live in the plot current at the time
set l1 = "-0.08005"
set h1 = "0.07995"
set l0 = "-0.08005"
set h0 = "0.07995"
set broken = "0"
set ml1 = "0"
set mh1 = "0"
set ml0 = "0"
set mh0 = "0"
foreach n 1 2 3 4 5 6 7 8 9
  let d1=($l1+$h1)/2
  let d0=($l0+$h0)/2
  let a1=1.2+d1/2
  let b1=1.2-d1/2
  let a0=1.2+d0/2
  let b0=1.2-d0/2
  alter @Vy2p[pwl] = [ 0 1.125 0.8u 1.125 0.805u $&a0 1.8u $&a0 1.805u 1.275 2.8u 1.275 2.805u $&a1 ]
  alter @Vy2n[pwl] = [ 0 1.275 0.8u 1.275 0.805u $&b0 1.8u $&b0 1.805u 1.125 2.8u 1.125 2.805u $&b1 ]
  tran 2n 3.6u
  let vav=-1
  let qp0=-1
  let qt0=-1
  let qp1=-1
  let qt1=-1
  meas tran vav find v(avdd) at=1u
  meas tran qp0 find v(q) at=0.5u
  meas tran qt0 find v(q) at=1.5u
  meas tran qp1 find v(q) at=2.5u
  meas tran qt1 find v(q) at=3.5u
  let vh=vav/2
  if vav < 0
    set broken = "1"
  end
  if qp0 < -0.5
    set broken = "1"
  end
  if qt0 < -0.5
    set broken = "1"
  end
  if qt1 < -0.5
    set broken = "1"
  end
  if qp0 > vh
    set broken = "1"
  end
  if qp1 < vh
    set broken = "1"
  end
  set sd1 = "$&d1"
  set sd0 = "$&d0"
  if qt1 > vh
    set h1 = "$sd1"
    set mh1 = "1"
  else
    set l1 = "$sd1"
    set ml1 = "1"
  end
  if qt0 > vh
    set h0 = "$sd0"
    set mh0 = "1"
  else
    set l0 = "$sd0"
    set ml0 = "1"
  end
  let p1=d1*1000
  let p0=d0*1000
  echo "step $n : after 1 d $&p1 mV, after 0 d $&p0 mV"
end
let t1=($l1+$h1)/2*1000
let t0=($l0+$h0)/2*1000
let vos_mv=(t1+t0)/2
let mem_mv=t1-t0
if $ml1 = 0
  let vos_mv=999
  let mem_mv=999
end
if $mh1 = 0
  let vos_mv=999
  let mem_mv=999
end
if $ml0 = 0
  let vos_mv=999
  let mem_mv=999
end
if $broken = 1
  let vos_mv=999
  let mem_mv=999
end
if $mh0 = 0
  let vos_mv=999
  let mem_mv=999
end
echo "vos_mv = $&vos_mv"
echo "mem_mv = $&mem_mv"
.endc
.end
