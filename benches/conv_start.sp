rouse-zoom conv_start: the first 30 us of the converter on transistors at typical (power-up, the calibration's
* sample and coarse SAR, the first 16 fine cycles), for the datasheet's waveform plots and the simulation rate.
* Conversion 0 (the calibration, k forced to 16) starts at 7 us: sample in the high half of cycle 0, SAR in cycles
* 1-5 (8-13 us), fine cycles from 14 us. doc/plots.py reads conv_start.raw from the run folder.
.include benches/inc/converter.inc
Xadc inp inn vref ibias clk rst_n avdd dvdd 0 zoom_adc
.model zoom_ctrl_cosim d_cosim(simulation="ivlng" sim_args=["$ROOT/build/ctrl"])
.param vcmi=0.6
Vrip avdd_s avdd_a 0
Vinp inp_s 0 {vcmi}
Vinn inn_s 0 {vcmi}
.control
set num_threads=1
* xtrtol 20: ngspice forces 1 on decks with 'A' devices; 20 takes 15 % fewer Newton iterations than 10 and
* ran 60 us at every corner (design note on whole-converter simulation time)
set xtrtol=20
save v(xadc.topp) v(xadc.topn) v(xadc.y1p) v(xadc.y1n) v(xadc.y2p) v(xadc.y2n) v(xadc.q) v(xadc.p1t) v(xadc.p2t) v(xadc.sclk) v(xadc.sarq)
tran 50n 30u uic
write conv_start.raw v(xadc.topp) v(xadc.topn) v(xadc.y1p) v(xadc.y1n) v(xadc.y2p) v(xadc.y2n) v(xadc.q) v(xadc.p1t) v(xadc.p2t) v(xadc.sclk) v(xadc.sarq)
rusage everything
let y1cm = (v(xadc.y1p) + v(xadc.y1n)) / 2
meas tran y1_cm_cal_v find y1cm at=14.99u
.endc
.end
