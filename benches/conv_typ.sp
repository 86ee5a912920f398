rouse-zoom conv_typ: start-up calibration, then -0.9 V and +0.9 V, whole converter on transistors at typical
* Conversion 0 calibrates (pins disconnected), 1 converts -0.9 V, 2 converts +0.9 V; the input changes during cycle
* 159 of the conversion before. benches/conv_post.py reads the codes from conversions.txt and the run counts and
* applied inputs from this log.
.include benches/inc/converter.inc
* STEP CONTROL
* chgtol 1e-13 (default 1e-14): the truncation error of a charge under 1e-13 C is held to reltol of 1e-13 C, so the
* logic gates' femtocoulomb charges stop forcing steps (a sixth of the rejected points); with it, breakpoints every
* 0.5 ns while the OTAs start after en (3.0 to 3.6 us), where several decks stopped. This deck ran to its end so at
* xtrtol 15; the other decks keep the default, since at slow_cold and fast_hot the conv deck stopped with it
* (design note on whole-converter simulation time)
.options chgtol=1e-13
Vstart start 0 pulse(0 1m 3u 0.5n 0.5n 0.5n 2n 300)
Rstart start 0 1meg
Xadc inp inn vref ibias clk rst_n avdd dvdd 0 zoom_adc
.model zoom_ctrl_cosim d_cosim(simulation="ivlng" sim_args=["$ROOT/build/ctrl"])
.param vin1=-0.9 vin2=0.9 vcmi=0.6
Vrip avdd_s avdd_a 0
Vinp inp_s 0 pwl(0 {vcmi} 166.2u {vcmi} 166.21u {vcmi+vin1/2} 326.2u {vcmi+vin1/2} 326.21u {vcmi+vin2/2})
Vinn inn_s 0 pwl(0 {vcmi} 166.2u {vcmi} 166.21u {vcmi-vin1/2} 326.2u {vcmi-vin1/2} 326.21u {vcmi-vin2/2})
.control
set num_threads=1
* xtrtol 15: ngspice forces 1 on decks with 'A' devices; with the step control above this deck stopped at 20
* (223.0 us) and ran to its end at 15; without it, at 7 only (design note on whole-converter simulation time)
set xtrtol=15
save i(vavdd) v(avdd_s) v(inp_s) v(inn_s) v(xadc.y1p) v(xadc.y1n) v(xadc.y2p) v(xadc.y2n)
tran 50n 487u uic
rusage everything
* CALIBRATION COMMON MODE
* design review R4: both integrators' output common mode at the end of the calibration's first fine cycle
meas tran y1p_cal find v(xadc.y1p) at=14.99u
meas tran y1n_cal find v(xadc.y1n) at=14.99u
meas tran y2p_cal find v(xadc.y2p) at=14.99u
meas tran y2n_cal find v(xadc.y2n) at=14.99u
let y1_cm_cal = (y1p_cal + y1n_cal) / 2
let y2_cm_cal = (y2p_cal + y2n_cal) / 2
echo "y1_cm_cal_v = $&y1_cm_cal"
echo "y2_cm_cal_v = $&y2_cm_cal"
* INPUTS AND POWER
let vin_d = v(inp_s) - v(inn_s)
meas tran vin_conv1 find vin_d at=240u
meas tran vin_conv2 find vin_d at=400u
let pw_mw = -v(avdd_s) * i(vavdd) * 1e3
meas tran p_avdd_mw avg pw_mw from=167u to=487u
echo "vin_conv1 = $&vin_conv1"
echo "vin_conv2 = $&vin_conv2"
echo "p_avdd_mw = $&p_avdd_mw"
.endc
.end
