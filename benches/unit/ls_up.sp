* ls_up bench: 1.2 V pulse through the kit's buffer and inverter, 50 fF on out; delays, levels, static current
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../../cells/ls_up.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.temp 27
.param vdd_a=3.3 vdd_d=1.2
.option method=gear reltol=1e-4
Vavdd avdd 0 {vdd_a}
Vdvdd dvdd 0 {vdd_d}
* complementary pulses, as a flip-flop's Q and Q_N
Vin src 0 pulse(0 {vdd_d} 100n 2n 2n 500n 1u)
Vinb srcb 0 pulse({vdd_d} 0 100n 2n 2n 500n 1u)
Rin src srcr 1k
Rinb srcb srcbr 1k
Xb in srcr dvdd 0 sg13g2_buf_1
Xbb inb srcbr dvdd 0 sg13g2_buf_1
Xdut in inb out avdd 0 ls_up
Cl1 out 0 50f
Xw1 out 0 cparasitic c=20f
.tran 0.05n 1.2u
.meas tran td_rise trig v(in) val='vdd_d/2' rise=1 targ v(out) val='vdd_a/2' rise=1
.meas tran td_fall trig v(in) val='vdd_d/2' fall=1 targ v(out) val='vdd_a/2' fall=1
.meas tran out_hi find v(out) at=550n
.meas tran out_lo find v(out) at=1050n
.meas tran i_static_hi find i(Vavdd) at=550n
.meas tran i_static_lo find i(Vavdd) at=1050n
.meas tran idd_static_hi find i(Vdvdd) at=550n
.meas tran td_max param='max(td_rise,td_fall)'
.control
set num_threads=1

.endc
.end
