rouse-zoom offset: input-referred offset of the input stage before calibration (cdac + int1), with kit mismatch
* CLK (1 MHz, DVDD, 2 ns edges), the mode bits m0 = m1 = 1, m2 = 0 (fine cycles: p1t/p1b in ph1, p2t/p2b in
* ph2), en and rst from DVDD sources through ls_up into phase_gen, int1 and bias, as in the converter. Inputs
* shorted: INP = INN = 0.6 V through 1 kohm, cal low; both codes 16 (ca5 = cb5 high, the rest low: differential
* DAC 0 V), q low. sar_latch on the top plates (sclk stays low) and the estimated wire loads of zoom_adc.spice; y1
* loaded by 25 fF wire (int2 and quantizer left out: their load does not enter the integrated charge).
* Supplies ramp up in 50 ns; en rises at 0.2 us, rst falls at 1.13 us (after the clock's rising edge at 1.1 us).
* y1 = v(outp) - v(outn) of int1 is sampled at the end of ph1 (k + 0.58 us) in cycles 1 and 3 (the first sample
* holds the reset release): vos_uv = (y1(3) - y1(1)) / 2 / (Cs/Ci1 = 1), in uV, signed (positive: as a positive
* input). y1_cm_drift_mv = change of the y1 common mode between the two samples (CM loop settled if small).
* Transient to 3.6 us, time step at most 5 ns (edges set it smaller). (Over cycles 3..7 with rst falling at
* 2.13 us, seeds 1 and 2 at typ gave the same vos_uv within 1 uV.)
.options method=gear reltol=1e-4
Vavdd avdd 0 PWL(0 0 50n {vdd})
Vdvdd dvdd 0 PWL(0 0 50n {dvdd})
VL lo 0 0
VH hi 0 PWL(0 0 50n {vdd})
Vclk clks 0 PULSE(0 {dvdd} 100n 2n 2n 498n 1u)
Rclk clks clkd 1k
Vm1 m1s 0 PWL(0 0 50n {dvdd})
Rm0 m1s m0d 1k
Rm1 m1s m1d 1k
Vm2 m2d 0 0
Vens ens 0 PWL(0 0 0.2u 0 0.202u {dvdd})
Ren ens end 1k
Vrsts rsts 0 PWL(0 0 50n {dvdd} 1.13u {dvdd} 1.132u 0)
Rrst rsts rstd 1k
Xlclk clkd clk_h clkb_h dvdd avdd 0 ls_up
Xlm0 m0d m0_h m0b_h dvdd avdd 0 ls_up
Xlm1 m1d m1_h m1b_h dvdd avdd 0 ls_up
Xlm2 m2d m2_h m2b_h dvdd avdd 0 ls_up
Xlen end en_h enb_h dvdd avdd 0 ls_up
Xlrst rstd rst_h rstb_h dvdd avdd 0 ls_up
Xpg clk_h m0_h m1_h m2_h ph1 ph2 p1t p1b p2t p2b sclk qclk avdd 0 phase_gen
* analog
IBS avdd ibias 10u
Vref vrefs 0 1.2
Rref vrefs vref 10
Cref vref 0 100n
Vins ins 0 0.6
Rinp ins inp 1k
Rinn ins inn 1k
Xdac inp inn vref topp topn p1b p2b hi lo lo lo lo lo hi lo lo lo lo lo lo lo avdd 0 cdac
Xsar topn topp sclk sarq avdd 0 sar_latch
Xbias ibias ib1 ib2 en_h avdd 0 bias
Rib2 ib2 avdd 100k
Xint1 topp topn y1p y1n vref ib1 en_h ph1 ph2 p1t p2t rst_h avdd 0 int1
* estimated wire loads (zoom_adc.spice)
Xw_topp topp 0 cparasitic c=40f
Xw_topn topn 0 cparasitic c=40f
Xw_y1p y1p 0 cparasitic c=25f
Xw_y1n y1n 0 cparasitic c=25f
Xw_sarq sarq 0 cparasitic c=15f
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
tran 5n 3.6u 0 5n
let y1=v(y1p)-v(y1n)
let y1c=(v(y1p)+v(y1n))/2
meas tran y1a find y1 at=1.58u
meas tran y1b find y1 at=3.58u
meas tran y1cma find y1c at=1.58u
meas tran y1cmb find y1c at=3.58u
let vos_uv=(y1b-y1a)/2*1e6
let y1_cm_v=y1cmb
let y1_cm_drift_mv=(y1cmb-y1cma)*1000
echo "y1_cm_v = $&y1_cm_v"
echo "y1_cm_drift_mv = $&y1_cm_drift_mv"
let y1_end_mv=y1b*1000
echo "y1_end_mv = $&y1_end_mv"
echo "vos_uv = $&vos_uv"
.endc
.end
