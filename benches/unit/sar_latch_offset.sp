* sar_latch offset with kit mismatch (mos_tt_mismatch): one sample per run. The seed is set before parsing:
* append 'set rndseed=N' to the run folder's .spiceinit (N = 1..10 used for the figures in the hand-back).
* Differential ramp -20..+20 mV over 40 us at CM 1.2 V through 10 kohm on 2.6 pF plates (kickback included),
* sclk 5 MHz; vos_mv = input where q first goes high (0.2 mV steps).
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include /work/main/cells/sar_latch.spice
.temp 27
.option method=gear reltol=1e-4
Vavdd avdd 0 3.3
Vclk clks 0 pulse(0 3.3 100n 3n 3n 97n 200n)
Rclk clks clk 1k
Vp sp 0 pwl(0 1.19 1u 1.19 41u 1.21)
Vn sn 0 pwl(0 1.21 1u 1.21 41u 1.19)
Rp sp inp 10k
Rn sn inn 10k
Cp inp 0 2.6p
Cn inn 0 2.6p
Xdut inp inn clk q avdd 0 sar_latch
Cq q 0 20f
.tran 0.5n 41u
.meas tran tq when v(q)=1.65 rise=1 td=1u
.meas tran vos_mv param='(-20+(tq-1e-6)*1e6)'
.meas tran tq2 when v(q)=1.65 fall=1 td=1u
.control
set num_threads=1
.endc
.end
