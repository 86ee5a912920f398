* ota1 unit bench: benches/ota1.sp at the typical corner (tt, 3.3 V, 27 C), for a hand run without signoff
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../../cells/bias.spice
.include ../../cells/ota1.spice
.include ../../cells/int1.spice
.include ../../cells/ota2.spice
.include ../../cells/int2.spice
.include ../../cells/quantizer.spice
.temp 27
.param vdd=3.3
.include ../ota1.sp
.end
