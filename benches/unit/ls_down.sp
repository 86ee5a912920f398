* ls_down bench: 3.3 V pulse in, stdcell input (~5 fF) plus 20 fF wire on out; delays, levels
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../../cells/ls_down.spice
.temp 27
.param vdd_a=3.3 vdd_d=1.2
.option method=gear reltol=1e-4
Vdvdd dvdd 0 {vdd_d}
Vin src 0 pulse(0 {vdd_a} 100n 2n 2n 500n 1u)
Rin src in 1k
Xdut in out dvdd 0 ls_down
Cl out 0 5f
Xw out 0 cparasitic c=20f
.tran 0.05n 1.2u
.meas tran td_rise trig v(in) val='vdd_a/2' rise=1 targ v(out) val='vdd_d/2' rise=1
.meas tran td_fall trig v(in) val='vdd_a/2' fall=1 targ v(out) val='vdd_d/2' fall=1
.meas tran out_hi find v(out) at=550n
.meas tran out_lo find v(out) at=1050n
.meas tran idd_static find i(Vdvdd) at=550n
.control
set num_threads=1

.endc
.end
