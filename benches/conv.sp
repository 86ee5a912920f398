rouse-zoom conv: start-up calibration, +0.1 V clean, +0.1 V with supply ripple, whole converter on transistors
* Conversions 0 and 1 calibrate (pins disconnected), 2 converts +0.1 V, 3 converts +0.1 V while AVDD carries a
* 20 mVpp, 100 kHz square ripple with 5 ns edges, its edges at sampling instants (falling clock edges).
* benches/conv_post.py reads the codes from conversions.txt and the applied inputs printed here.
.include benches/inc/converter.inc
.model zoom_ctrl_cosim d_cosim(simulation="ivlng" sim_args=["$ROOT/build/ctrl"])
.param vin=0.1 vcmi=0.6
Vrip avdd_s avdd_a pulse(0 0.02 487.5u 5n 5n 4.995u 10u)
Vinp inp_s 0 {vcmi+vin/2}
Vinn inn_s 0 {vcmi-vin/2}
.control
set num_threads=1
save i(vavdd) v(avdd_s) v(inp_s) v(inn_s)
tran 5n 647u uic
meas tran vin_conv2 find v(inp_s,inn_s) at=400u
meas tran vin_conv3 find v(inp_s,inn_s) at=560u
echo "vin_conv2 = $&vin_conv2"
echo "vin_conv3 = $&vin_conv3"
.endc
.end
