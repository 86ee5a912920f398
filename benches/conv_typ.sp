rouse-zoom conv_typ: start-up calibration, then -0.9 V and +0.9 V, whole converter on transistors at typical
* Conversions 0 and 1 calibrate (pins disconnected), 2 converts -0.9 V, 3 converts +0.9 V (both on coarse
* boundaries). The input changes during cycle 159 of the conversion before. benches/conv_post.py reads the codes
* from conversions.txt and the applied inputs printed here.
.include benches/inc/converter.inc
.model zoom_ctrl_cosim d_cosim(simulation="ivlng" sim_args=["$ROOT/build/ctrl"])
.param vin2=-0.9 vin3=0.9 vcmi=0.6
Vrip avdd_s avdd_a 0
Vinp inp_s 0 pwl(0 {vcmi} 326.2u {vcmi} 326.21u {vcmi+vin2/2} 486.2u {vcmi+vin2/2} 486.21u {vcmi+vin3/2})
Vinn inn_s 0 pwl(0 {vcmi} 326.2u {vcmi} 326.21u {vcmi-vin2/2} 486.2u {vcmi-vin2/2} 486.21u {vcmi-vin3/2})
.control
set num_threads=1
save i(vavdd) v(avdd_s) v(inp_s) v(inn_s) v(xadc.y1p) v(xadc.y1n) v(xadc.y2p) v(xadc.y2n)
tran 50n 647u uic
* design review R4: output common mode of both integrators at the end of the first fine cycle of the calibration
meas tran y1p_cal find v(xadc.y1p) at=14.99u
meas tran y1n_cal find v(xadc.y1n) at=14.99u
meas tran y2p_cal find v(xadc.y2p) at=14.99u
meas tran y2n_cal find v(xadc.y2n) at=14.99u
let y1_cm_cal = (y1p_cal + y1n_cal) / 2
let y2_cm_cal = (y2p_cal + y2n_cal) / 2
echo "y1_cm_cal_v = $&y1_cm_cal"
echo "y2_cm_cal_v = $&y2_cm_cal"
meas tran vin_conv2 find v(inp_s,inn_s) at=400u
meas tran vin_conv3 find v(inp_s,inn_s) at=560u
let pw_mw = -v(avdd_s) * i(vavdd) * 1e3
meas tran p_avdd_mw avg pw_mw from=327u to=647u
echo "vin_conv2 = $&vin_conv2"
echo "vin_conv3 = $&vin_conv3"
echo "p_avdd_mw = $&p_avdd_mw"
.endc
.end
