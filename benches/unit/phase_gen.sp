* phase_gen bench: 1 MHz clock (3 ns edges, 1 kohm), mode bits changing 30 ns after each rising edge:
* cycle 0 smp, 1-5 sar, 6 smp, 7-10 smp+xfer, 11 none. 100 fF + 20 fF wire on each output.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../../cells/phase_gen.spice
.temp 27
.param vdd_a=3.3 vdd_d=1.2
.option method=gear reltol=1e-4
Vavdd avdd 0 {vdd_a}
Vclk clks 0 pulse(0 {vdd_a} 100n 3n 3n 497n 1000n)
Rclk clks clk 1k
Vm0 m0s 0 pwl(0n 0 130n 0 133n {vdd_a} 1130n {vdd_a} 1133n 0 6130n 0 6133n {vdd_a} 11130n {vdd_a} 11133n 0)
Vm1 m1s 0 pwl(0n 0 7130n 0 7133n {vdd_a} 11130n {vdd_a} 11133n 0)
Vm2 m2s 0 pwl(0n 0 1130n 0 1133n {vdd_a} 6130n {vdd_a} 6133n 0)
Rm0 m0s m0 1k
Rm1 m1s m1 1k
Rm2 m2s m2 1k
Xdut clk m0 m1 m2 ph1 ph2 p1t p1b p2t p2b sclk qclk avdd 0 phase_gen
Cph1 ph1 0 100f
Xwph1 ph1 0 cparasitic c=20f
Cph2 ph2 0 100f
Xwph2 ph2 0 cparasitic c=20f
Cp1t p1t 0 100f
Xwp1t p1t 0 cparasitic c=20f
Cp1b p1b 0 100f
Xwp1b p1b 0 cparasitic c=20f
Cp2t p2t 0 100f
Xwp2t p2t 0 cparasitic c=20f
Cp2b p2b 0 100f
Xwp2b p2b 0 cparasitic c=20f
Csclk sclk 0 100f
Xwsclk sclk 0 cparasitic c=20f
Cqclk qclk 0 100f
Xwqclk qclk 0 cparasitic c=20f
.tran 0.5n 9.3u
* cycle 8 (fine: s = x = 1) gives every edge; its falling clock edge is at 8.6 us, next rising at 9.1 us
.meas tran gap12 trig v(ph1) val='vdd_a/2' fall=1 td=8.5u targ v(ph2) val='vdd_a/2' rise=1 td=8.5u
.meas tran gap21 trig v(ph2) val='vdd_a/2' fall=1 td=9.0u targ v(ph1) val='vdd_a/2' rise=1 td=9.0u
.meas tran p1b_lag trig v(p1t) val='vdd_a/2' fall=1 td=8.5u targ v(p1b) val='vdd_a/2' fall=1 td=8.5u
.meas tran p2b_lag trig v(p2t) val='vdd_a/2' rise=1 td=8.5u targ v(p2b) val='vdd_a/2' rise=1 td=8.5u
.meas tran p1bf_p2tr trig v(p1b) val='vdd_a/2' fall=1 td=8.5u targ v(p2t) val='vdd_a/2' rise=1 td=8.5u
.meas tran p1bf_p2br trig v(p1b) val='vdd_a/2' fall=1 td=8.5u targ v(p2b) val='vdd_a/2' rise=1 td=8.5u
.meas tran p2bf_p1tr trig v(p2b) val='vdd_a/2' fall=1 td=9.0u targ v(p1t) val='vdd_a/2' rise=1 td=9.0u
.meas tran p2bf_p1br trig v(p2b) val='vdd_a/2' fall=1 td=9.0u targ v(p1b) val='vdd_a/2' rise=1 td=9.0u
* p2b during the SAR (s = 0): high from H2 of cycle 1 to the end of H1 of cycle 7, no dip across H2->H1
.meas tran p2b_min_sar min v(p2b) from=1.65u to=7.05u
* sclk: five pulses (H2 of cycles 1-5); p2t: first pulse in H2 of cycle 7
.meas tran t_sclk1 when v(sclk)='vdd_a/2' rise=1
.meas tran t_sclk5 when v(sclk)='vdd_a/2' rise=5
.meas tran sclk_max_after max v(sclk) from=6.5u to=9.3u
.meas tran t_p2t1 when v(p2t)='vdd_a/2' rise=1
* overlaps (V): ph1/ph2 and p1b/p2b never high together
.meas tran overlap_12 max par('min(v(ph1),v(ph2))') from=0.5u to=9.3u
.meas tran overlap_b max par('min(v(p1b),v(p2b))') from=0.5u to=9.3u
.meas tran i_avg avg i(Vavdd) from=1.1u to=9.1u
.meas tran i_static find i(Vavdd) at=9.05u
.control
set num_threads=1
.endc
.end
