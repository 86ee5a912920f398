rouse-zoom conv: start-up calibration, +0.1 V clean, +0.1 V with supply ripple, whole converter on transistors
* Conversion 0 calibrates (pins disconnected), 1 converts +0.1 V, 2 converts +0.1 V while AVDD carries a 20 mVpp,
* 100 kHz square ripple with 5 ns edges, its edges at sampling instants (falling clock edges). benches/conv_post.py
* reads the codes from conversions.txt and the run counts and applied inputs from this log.
.include benches/inc/converter.inc
Xadc inp inn vref ibias clk rst_n avdd dvdd 0 zoom_adc
.model zoom_ctrl_cosim d_cosim(simulation="ivlng" sim_args=["$ROOT/build/ctrl"])
.param vin=0.1 vcmi=0.6
Vrip avdd_s avdd_a pulse(0 0.02 327.5u 5n 5n 4.995u 10u)
Vinp inp_s 0 {vcmi+vin/2}
Vinn inn_s 0 {vcmi-vin/2}
.csparam vdd_run = {vdd}
.control
set num_threads=1
* xtrtol 20: ngspice forces 1 on decks with 'A' devices; 20 takes 15 % fewer Newton iterations than 10 and
* ran 60 us at every corner (design note on whole-converter simulation time). slow_cold, the one corner at 3.0 V,
* stopped at 20 with "timestep too small" at 3.19 us, 194 ns after en rises, and ran to its end at 25
if vdd_run < 3.1
  set xtrtol=25
else
  set xtrtol=20
end
save v(inp_s) v(inn_s) v(xadc.y1p) v(xadc.y1n) v(xadc.y2p) v(xadc.y2n)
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
* INPUTS
let vin_d = v(inp_s) - v(inn_s)
meas tran vin_conv1 find vin_d at=240u
meas tran vin_conv2 find vin_d at=400u
echo "vin_conv1 = $&vin_conv1"
echo "vin_conv2 = $&vin_conv2"
.endc
.end
