rouse-zoom one_ref: the conversion of bench one at gear, reltol 1e-4 and trtol 1 (make accuracy's reference)
.include benches/inc/converter.inc
Xadc inp inn vref ibias clk rst_n avdd dvdd 0 zoom_adc
.model zoom_ctrl_cosim d_cosim(simulation="ivlng" sim_args=["$ROOT/build/ctrl"])
.options reltol=1e-4
.param vin=0.1 vcmi=0.6
Vrip avdd_s avdd_a 0
Vinp inp_s 0 {vcmi+vin/2}
Vinn inn_s 0 {vcmi-vin/2}
.control
set num_threads=1
set xtrtol=1
save v(inp_s) v(inn_s)
tran 50n 327u uic
rusage everything
let vin_d = v(inp_s) - v(inn_s)
meas tran vin_conv1 find vin_d at=240u
echo "vin_conv1 = $&vin_conv1"
.endc
.end
