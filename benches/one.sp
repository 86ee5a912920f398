rouse-zoom one: start-up calibration, then one conversion of +0.1 V (make's main job)
.include benches/inc/converter.inc
.model zoom_ctrl_cosim d_cosim(simulation="ivlng" sim_args=["$ROOT/build/ctrl"])
.param vin=0.1 vcmi=0.6
Vrip avdd_s avdd_a 0
Vinp inp_s 0 {vcmi+vin/2}
Vinn inn_s 0 {vcmi-vin/2}
.control
set num_threads=1
save v(inp_s) v(inn_s)
tran 50n 487u uic
meas tran vin_conv2 find v(inp_s,inn_s) at=400u
echo "vin_conv2 = $&vin_conv2"
.endc
.end
