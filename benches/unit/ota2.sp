* ota2 unit bench: benches/ota2.sp at the typical corner (tt, 3.3 V, 27 C), for a hand run without signoff
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include /work/main/cells/bias.spice
.include /work/main/cells/ota1.spice
.include /work/main/cells/int1.spice
.include /work/main/cells/ota2.spice
.include /work/main/cells/int2.spice
.include /work/main/cells/quantizer.spice
.temp 27
.param vdd=3.3
.include /work/main/benches/ota2.sp
.end
