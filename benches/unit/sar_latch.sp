* sar_latch bench: inputs are 2.6 pF top plates fed through 10 kohm (kickback stays on the plates for ~26 ns);
* sclk 1 MHz (high 500 ns = evaluate). Differential input set while clk is low (at 1.1 us + k us):
* cycle 0: -1 mV (q = 0), 1: +1 mV, 2: -1 mV, 3: +0.2 mV, 4: -0.2 mV, 5: +1 mV at CM 1.0 V, 6: -1 mV at CM 1.4 V.
* A second latch (Xfl) sits on floating 2.6 pF plates (1 Gohm to a fixed +1 mV) and decides 7 times: its plate
* differential after the resets shows the kickback charge left behind (the coarse SAR plates float).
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
Vp sp 0 pwl(0 1.1995 1100n 1.1995 1103n 1.2005 2100n 1.2005 2103n 1.1995 3100n 1.1995 3103n 1.2001 4100n 1.2001 4103n 1.1999 5100n 1.1999 5103n 1.0005 6100n 1.0005 6103n 1.3995)
Vn sn 0 pwl(0 1.2005 1100n 1.2005 1103n 1.1995 2100n 1.1995 2103n 1.2005 3100n 1.2005 3103n 1.1999 4100n 1.1999 4103n 1.2001 5100n 1.2001 5103n 0.9995 6100n 0.9995 6103n 1.4005)
Rp sp inp 10k
Rn sn inn 10k
Cp inp 0 2.6p
Cn inn 0 2.6p
Xdut inp inn clk q avdd 0 sar_latch
Cq q 0 20f
Xw q 0 cparasitic c=20f
* floating-plate latch
Vpf spf 0 1.2005
Vnf snf 0 1.1995
Rpf spf inpf 1g
Rnf snf innf 1g
Cpf inpf 0 2.6p
Cnf innf 0 2.6p
Vavddf avddf 0 {vdd_a}
Xfl inpf innf clk qf avddf 0 sar_latch
Cqf qf 0 20f
.tran 0.1n 7.5u
* q after each decision (sampled 400 ns into evaluate): expect 0 1 0 1 0 1 0
.meas tran q0 find v(q) at=0.9u
.meas tran q1 find v(q) at=1.9u
.meas tran q2 find v(q) at=2.9u
.meas tran q3 find v(q) at=3.9u
.meas tran q4 find v(q) at=4.9u
.meas tran q5 find v(q) at=5.9u
.meas tran q6 find v(q) at=6.9u
* decision time, clk rise to q at half AVDD: +1 mV (cycle 1, q 0 -> 1), -1 mV (cycle 2), +0.2 mV (cycle 3)
.meas tran td_p1mv trig v(clk) val='vdd_a/2' rise=2 targ v(q) val='vdd_a/2' rise=1 td=1.4u
.meas tran td_m1mv trig v(clk) val='vdd_a/2' rise=3 targ v(q) val='vdd_a/2' fall=1 td=2.4u
.meas tran td_p0p2mv trig v(clk) val='vdd_a/2' rise=4 targ v(q) val='vdd_a/2' rise=1 td=3.4u
* kickback on the 10 kohm-fed plates: differential excursion during the +1 mV decision (input +1 mV)
.meas tran kick_max max par('v(inp)-v(inn)') from=1.5u to=1.6u
.meas tran kick_min min par('v(inp)-v(inn)') from=1.5u to=1.6u
* floating plates: differential and common mode before the first decision and after 7 decisions and resets (per decision)
.meas tran vdf0 find par('v(inpf)-v(innf)') at=0.49u
.meas tran vdf7 find par('v(inpf)-v(innf)') at=7.45u
.meas tran vcf0 find par('(v(inpf)+v(innf))/2') at=0.49u
.meas tran vcf7 find par('(v(inpf)+v(innf))/2') at=7.45u
.meas tran kick_res_uv param='(vdf7-vdf0)*1e6/7'
.meas tran kick_cm_uv param='(vcf7-vcf0)*1e6/7'
.meas tran qf_all min v(qf) from=0.9u to=7.0u
.meas tran i_avg avg i(Vavdd) from=0.5u to=7.5u
.meas tran i_static find i(Vavdd) at=7.4u
.control
set num_threads=1
.endc
.end
