rouse-zoom cal_pins: the start-up calibration with a signal on the pins (design review R5), whole converter on transistors
* The pins carry vin (differential, 0.6 V common mode) through the calibration, which must store the offset it
* stores at 0 V: the cdac opens the pins and shorts both buses at VREF/2 while cal is high. Run at vin = -1.1, 0
* and +1.1 V (signoff sim --at vin=...); benches/conv_post.py prints offset_lsb.
.include benches/inc/converter.inc
Xadc inp inn vref ibias clk rst_n avdd dvdd 0 zoom_adc
.model zoom_ctrl_cosim d_cosim(simulation="ivlng" sim_args=["$ROOT/build/ctrl"])
.param vin=1.1 vcmi=0.6
Vrip avdd_s avdd_a 0
Vinp inp_s 0 {vcmi+vin/2}
Vinn inn_s 0 {vcmi-vin/2}
.control
set num_threads=1
* xtrtol 20: ngspice forces 1 on decks with 'A' devices; 20 takes 15 % fewer Newton iterations than 10 and
* ran 60 us at every corner (design note on whole-converter simulation time)
set xtrtol=20
save v(inp_s) v(inn_s)
tran 50n 167u uic
rusage everything
.endc
.end
