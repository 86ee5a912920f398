* sar_latch bench: inputs are 2.6 pF top plates fed through 10 kohm (kickback stays on the plates for ~26 ns);
* sclk 1 MHz (high 500 ns = evaluate). Differential input set while clk is low:
* cycle 0: +1 mV, 1: -1 mV, 2: +0.2 mV, 3: -0.2 mV, 4: +1 mV at CM 1.0 V, 5: -1 mV at CM 1.4 V.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include /work/main/cells/sar_latch.spice
.temp 27
.param vdd_a=3.3 vdd_d=1.2
.option method=gear reltol=1e-4
Vavdd avdd 0 {vdd_a}
Vclk clks 0 pulse(0 {vdd_a} 500n 3n 3n 497n 1000n)
Rclk clks clk 1k
Vp sp 0 pwl(0 1.2005 900n 1.2005 903n 1.1995 1900n 1.1995 1903n 1.2001 2900n 1.2001 2903n 1.1999 3900n 1.1999 3903n 1.0005 4900n 1.0005 4903n 1.3995)
Vn sn 0 pwl(0 1.1995 900n 1.1995 903n 1.2005 1900n 1.2005 1903n 1.1999 2900n 1.1999 2903n 1.2001 3900n 1.2001 3903n 0.9995 4900n 0.9995 4903n 1.4005)
Rp sp inp 10k
Rn sn inn 10k
Cp inp 0 2.6p
Cn inn 0 2.6p
Xdut inp inn clk q avdd 0 sar_latch
Cq q 0 20f
Xw q 0 cparasitic c=20f
.tran 0.1n 6.2u
* q after each decision (sampled 400 ns into evaluate): expect 1 0 1 0 1 0
.meas tran q0 find v(q) at=0.9u
.meas tran q1 find v(q) at=1.9u
.meas tran q2 find v(q) at=2.9u
.meas tran q3 find v(q) at=3.9u
.meas tran q4 find v(q) at=4.9u
.meas tran q5 find v(q) at=5.9u
* decision time, clk rise to q at half AVDD, for +1 mV (q 0 -> 1, cycle 0 after the initial 0 guess) and -1 mV
.meas tran td_p1mv trig v(clk) val='vdd_a/2' rise=1 targ v(q) val='vdd_a/2' cross=1
.meas tran td_m1mv trig v(clk) val='vdd_a/2' rise=2 targ v(q) val='vdd_a/2' fall=1 td=1.4u
.meas tran td_p0p2mv trig v(clk) val='vdd_a/2' rise=3 targ v(q) val='vdd_a/2' rise=1 td=2.4u
* kickback on the plates: largest differential excursion during the +1 mV decision
.meas tran kick_max max par('v(inp)-v(inn)') from=0.5u to=0.6u
.meas tran kick_min min par('v(inp)-v(inn)') from=0.5u to=0.6u
.meas tran i_avg avg i(Vavdd) from=0.5u to=6.2u
.meas tran i_static find i(Vavdd) at=6.1u
.control
set num_threads=1
.endc
.end
