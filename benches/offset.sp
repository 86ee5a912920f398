rouse-zoom offset: input-referred offset of the input stage before calibration (cdac + int1), with kit mismatch
* Inputs shorted, both codes 16 (differential DAC 0 V), fine cycles from rst's fall at 1.13 us. vos_uv is the change
* of y1 over one integration, from the end of ph1 in cycle 1 to that in cycle 2 (Cs/Ci1 = 1), signed as an input;
* y1_cm_drift_mv is the change of the y1 common mode between those two samples. The cdac's designed half-unit shift
* (half a coarse LSB, from the kit's area and edge capacitance of its two plate sizes) is taken off: vos_uv is the
* offset alone.
* One integration: in the two-integration deck of b8e8a71 the second differed from the first by 3.1 uV or less (typ,
* seeds 1 and 2), and each clock edge costs about 270 time points.
* reltol stays 1e-4: at 1e-3 (or trtol 20) trial copies stopped with "timestep too small" (a NaN at node ibias) in
* 6 of 9 (1 of 8) typ seeds, at power-up and at clock edges. The power-up sequence stays for the same reason: a copy
* with the clock high from the start stopped that way in 5 of 20 slow_cold seeds.
* KLU: with Sparse, factoring the matrix (the cdac on its two top plates) took most of the run time.
* rshunt: a 1 Tohm path from every node lets the operating point at t = 0 solve (capacitor-only nodes such as
* xint1.xota.san); without it each run starts from ngspice's fall-back.
.options method=gear reltol=1e-4 klu rshunt=1e12
* designed shift as a source, read by the control block
Vshift shift 0 {75e-3*(5.1*5.1*cap_carea+4*5.1*40e-18)/(7.25*7.25*cap_carea+4*7.25*40e-18)}

* SUPPLIES
* the ramps in ten straight pieces: each corner is a breakpoint, so no step spans more than 5 ns of them (with
* 50 ns steps allowed and plain ramps, 4 of 20 slow_cold seeds stopped at 10 ns, "timestep too small")
Vavdd avdd 0 PWL(0 0 5n {vdd*1/10} 10n {vdd*2/10} 15n {vdd*3/10} 20n {vdd*4/10} 25n {vdd*5/10} 30n {vdd*6/10}
+ 35n {vdd*7/10} 40n {vdd*8/10} 45n {vdd*9/10} 50n {vdd*10/10})
Vdvdd dvdd 0 PWL(0 0 5n {dvdd*1/10} 10n {dvdd*2/10} 15n {dvdd*3/10} 20n {dvdd*4/10} 25n {dvdd*5/10} 30n {dvdd*6/10}
+ 35n {dvdd*7/10} 40n {dvdd*8/10} 45n {dvdd*9/10} 50n {dvdd*10/10})
* IBIAS after the supplies: with both ramps together the run stopped at 9 ns (ss, 3.6 V, -40 C, node ibias)
IBS avdd ibias PWL(0 0 60n 0 110n 10u)
* IBIAS pin: pad and wire, about 1 pF (estimate). Without it the bare ibias node, fed only by the ideal source,
* stalled 3 of about 450 KLU runs ("timestep too small" at power-up or at a latch decision, node ibias).
Xw_ibias ibias 0 cparasitic c=1p

* CLOCK, MODE, CONTROL AND CODE BITS
* fine cycles: m0 = m1 = 1, m2 = 0; en rises at 0.2 us, rst falls at 1.13 us (after the clock's rising edge)
Vclk clks 0 PULSE(0 {dvdd} 100n 2n 2n 498n 1u)
Rclk clks clkd 1k
Vm1 m1s 0 PWL(0 0 50n {dvdd})
Rm0 m1s m0d 1k
Rm1 m1s m1d 1k
Vm2 m2d 0 0
Rhi m1s hid 1k
Vens ens 0 PWL(0 0 0.2u 0 0.202u {dvdd})
Ren ens end 1k
Vrsts rsts 0 PWL(0 0 50n {dvdd} 1.13u {dvdd} 1.132u 0)
Rrst rsts rstd 1k
Xlclki clkd_i clkd dvdd 0 sg13g2_inv_1
Xlclk clkd clkd_i clk_h avdd 0 ls_clk
Xlm0i m0d_i m0d dvdd 0 sg13g2_inv_1
Xlm0 m0d m0d_i m0_h avdd 0 ls_up
Xlm1i m1d_i m1d dvdd 0 sg13g2_inv_1
Xlm1 m1d m1d_i m1_h avdd 0 ls_up
Xlm2i m2d_i m2d dvdd 0 sg13g2_inv_1
Xlm2 m2d m2d_i m2_h avdd 0 ls_up
Xleni end_i end dvdd 0 sg13g2_inv_1
Xlen end end_i en_h avdd 0 ls_up
Xlrsti rstd_i rstd dvdd 0 sg13g2_inv_1
Xlrst rstd rstd_i rst_h avdd 0 ls_up
Xlhii hid_i hid dvdd 0 sg13g2_inv_1
Xlhi hid hid_i hi avdd 0 ls_up

* PHASES
Xpg clk_h m0_h m1_h m2_h ph1 ph2 p1t p1b p2t p2b sclk qclk avdd 0 phase_gen

* INPUT STAGE
Vref vrefs 0 1.2
Rref vrefs vref 10
Cref vref 0 100n
Vins ins 0 0.6
Rinp ins inp 1k
Rinn ins inn 1k
Xdac inp inn vref topp topn p1b p2b hi 0 0 0 0 0 hi 0 0 0 0 0 q 0 avdd 0 cdac
Xsar topn topp sclk sarq avdd 0 sar_latch
Xbias ibias ib1 ib2 en_h avdd 0 bias
Xint1 topp topn y1p y1n vref ib1 en_h ph1 ph2 p1t p2t rst_h avdd 0 int1

* NEXT STAGES
Xint2 y1p y1n y2p y2n vref ib2 en_h ph1 ph2 rst_h avdd 0 int2
Xq y1p y1n y2p y2n qclk q avdd 0 quantizer
Xdq q qq_d dvdd 0 ls_down

* WIRE LOADS
* as in zoom_adc.spice
Xw_topp topp 0 cparasitic c=40f
Xw_topn topn 0 cparasitic c=40f
Xw_y1p y1p 0 cparasitic c=25f
Xw_y1n y1n 0 cparasitic c=25f
Xw_y2p y2p 0 cparasitic c=15f
Xw_y2n y2n 0 cparasitic c=15f
Xw_q q 0 cparasitic c=30f
Xw_sarq sarq 0 cparasitic c=15f
Xw_ib1 ib1 0 cparasitic c=20f
Xw_ib2 ib2 0 cparasitic c=20f
Xw_ph1 ph1 0 cparasitic c=40f
Xw_ph2 ph2 0 cparasitic c=40f
Xw_p1t p1t 0 cparasitic c=40f
Xw_p2t p2t 0 cparasitic c=40f
Xw_p1b p1b 0 cparasitic c=60f
Xw_p2b p2b 0 cparasitic c=60f
Xw_sclk sclk 0 cparasitic c=15f
Xw_qclk qclk 0 cparasitic c=15f
Xw_en en_h 0 cparasitic c=30f
Xw_rst rst_h 0 cparasitic c=30f
Xw_clk clk_h 0 cparasitic c=15f

.control
set num_threads=1
save v(avdd) v(y1p) v(y1n) v(shift) v(p1t) v(p2t)
* largest step 50 ns: between edges nothing moves
tran 5n 2.6u 0 50n
let y1=v(y1p)-v(y1n)
let y1c=(v(y1p)+v(y1n))/2
let y1a=999
let y1b=999
let y1cma=999
let y1cmb=999
meas tran y1a find y1 at=1.58u
meas tran y1b find y1 at=2.58u
meas tran y1cma find y1c at=1.58u
meas tran y1cmb find y1c at=2.58u
let shift_v=999
meas tran shift_v find v(shift) at=1u
let vos_uv=(y1b-y1a)*1e6-shift_v*1e6
* phases: p1t (sample) in the first high half after rst, p2t (integrate) in the low half after it
let vav=-1
let p1t_max=-1
let p2t_max=-1
meas tran vav find v(avdd) at=1u
meas tran p1t_max max v(p1t) from=1.15u to=1.55u
meas tran p2t_max max v(p2t) from=1.65u to=2.05u
let y1_cm_v=y1cmb
let y1_cm_drift_mv=(y1cmb-y1cma)*1000
let y1_end_mv=y1b*1000
let failed=(y1a = 999) | (y1b = 999) | (shift_v = 999) | (p1t_max lt vav/2) | (p2t_max lt vav/2)
if failed
  let vos_uv=999
  let y1_cm_v=999
  let y1_cm_drift_mv=999
  let y1_end_mv=999
end
echo "y1_cm_v = $&y1_cm_v"
echo "y1_cm_drift_mv = $&y1_cm_drift_mv"
echo "y1_end_mv = $&y1_end_mv"
echo "vos_uv = $&vos_uv"
rusage everything
.endc
.end
