* sar_latch offset with kit mismatch (mos_tt_mismatch): one sample per run. The seed is set before parsing:
* append 'set rndseed=N' to the run folder's .spiceinit (N = 1..20 used for the figures in doc/notes/sar_latch-offset.md).
* Differential triangle -12 -> +12 -> -12 mV at 1 mV/us (0.2 mV per decision) at CM 1.2 V through 10 kohm on 2.6 pF
* plates (kickback included), sclk 5 MHz. v_up = input where q first rises, v_dn = input where q falls on the way
* down; vos_mv = their mean, hyst_mv = v_up - v_dn (memory of the previous decision).
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include /work/main/cells/sar_latch.spice
.temp 27
.option method=gear reltol=1e-4
Vavdd avdd 0 3.3
Vclk clks 0 pulse(0 3.3 100n 3n 3n 97n 200n)
Rclk clks clk 1k
Vp sp 0 pwl(0 1.194 1u 1.194 25u 1.206 49u 1.194)
Vn sn 0 pwl(0 1.206 1u 1.206 25u 1.194 49u 1.206)
Rp sp inp 10k
Rn sn inn 10k
Cp inp 0 2.6p
Cn inn 0 2.6p
Xdut inp inn clk q avdd 0 sar_latch
Cq q 0 20f
.tran 0.5n 49u
.meas tran tq_up when v(q)=1.65 rise=1 td=1u
.meas tran tq_dn when v(q)=1.65 fall=1 td=25u
.meas tran v_up param='-12+(tq_up-1e-6)*1e6'
.meas tran v_dn param='12-(tq_dn-25e-6)*1e6'
.meas tran vos_mv param='(v_up+v_dn)/2'
.meas tran hyst_mv param='v_up-v_dn'
.control
set num_threads=1
.endc
.end
