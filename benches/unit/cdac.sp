* cdac bench: sample +0.3 V differential (inp 0.75 V, inn 0.45 V, 1 kohm sources) with the top plates at
* VCM = 1.2 V through kit nmos switches (p1t), bottom-plate sampling (p1b falls 7 ns after p1t), then p2b high
* and a sequence of codes held 500 ns each (SAR-like, codes change while p2b is high); then q = 1 with
* ca = 0, cb = 20; then a calibration sample (cal high); then q flips twice under p2b with ca5 = 1, cb5 = 0.
* VREF from 1.2 V through 10 ohm with 100 nF.
* Top-plate differential expected: VREF*(2D/32 - 1) - Vin (less the top-plate parasitic attenuation).
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include ../../cells/cdac.spice
.temp 27
.param vdd_a=3.3 vdd_d=1.2 vin_d=0.3
.option method=gear reltol=1e-4 rshunt=1e12
Vavdd avdd 0 {vdd_a}
Vref vrefs 0 1.2
Rref vrefs vref 10
Cref vref 0 100n
Vcm vcms 0 1.2
Rcm vcms vcm 10
Vinp inps 0 {0.6+vin_d/2}
Vinn inns 0 {0.6-vin_d/2}
Rinp inps inp 1k
Rinn inns inn 1k
* top-plate reset switches (outside the cell in the converter)
XMtp topp p1t vcm 0 sg13_hv_nmos w=4u l=0.45u ng=1
XMtn topn p1t vcm 0 sg13_hv_nmos w=4u l=0.45u ng=1
Xwp topp 0 cparasitic c=20f
Xwn topn 0 cparasitic c=20f
Vp1t p1ts 0 pwl(0n 0 0n 0 3n {vdd_a} 1000n {vdd_a} 1003n 0 5600n 0 5603n {vdd_a} 6600n {vdd_a} 6603n 0)
Rp1t p1ts p1t 1k
Vp1b p1bs 0 pwl(0n 0 0n 0 3n {vdd_a} 1007n {vdd_a} 1010n 0 5610n 0 5613n {vdd_a} 6607n {vdd_a} 6610n 0)
Rp1b p1bs p1b 1k
Vp2b p2bs 0 pwl(0n 0 1012n 0 1015n {vdd_a} 5030n {vdd_a} 5033n 0 5050n 0 5053n {vdd_a} 5550n {vdd_a} 5553n 0 6612n 0 6615n {vdd_a})
Rp2b p2bs p2b 1k
Vq qs 0 pwl(0n 0 5040n 0 5043n {vdd_a} 5560n {vdd_a} 5563n 0 7200n 0 7203n {vdd_a} 7300n {vdd_a} 7303n 0)
Rq qs q 1k
Vcal cals 0 pwl(0n 0 5560n 0 5563n {vdd_a} 6620n {vdd_a} 6623n 0)
Rcal cals cal 1k
Vca5 ca5s 0 pwl(0n 0 20n 0 23n {vdd_a} 4030n {vdd_a} 4033n 0 4530n 0 4533n {vdd_a} 5040n {vdd_a} 5043n 0 5560n 0 5563n {vdd_a})
Rca5 ca5s ca5 1k
Vca4 ca4s 0 pwl(0n 0 1530n 0 1533n {vdd_a} 2030n {vdd_a} 2033n 0 3530n 0 3533n {vdd_a} 4030n {vdd_a} 4033n 0)
Rca4 ca4s ca4 1k
Vca3 ca3s 0 pwl(0n 0 2030n 0 2033n {vdd_a} 2530n {vdd_a} 2533n 0 3530n 0 3533n {vdd_a} 4030n {vdd_a} 4033n 0 4530n 0 4533n {vdd_a} 5040n {vdd_a} 5043n 0)
Rca3 ca3s ca3 1k
Vca2 ca2s 0 pwl(0n 0 2530n 0 2533n {vdd_a} 4030n {vdd_a} 4033n 0)
Rca2 ca2s ca2 1k
Vca1 ca1s 0 pwl(0n 0 3030n 0 3033n {vdd_a} 4030n {vdd_a} 4033n 0 4530n 0 4533n {vdd_a} 5040n {vdd_a} 5043n 0)
Rca1 ca1s ca1 1k
Vca0 ca0s 0 pwl(0n 0 3530n 0 3533n {vdd_a} 4030n {vdd_a} 4033n 0)
Rca0 ca0s ca0 1k
Vcb5 cb5s 0 pwl(0n 0 20n 0 23n {vdd_a} 4030n {vdd_a} 4033n 0 4530n 0 4533n {vdd_a} 7150n {vdd_a} 7153n 0)
Rcb5 cb5s cb5 1k
Vcb4 cb4s 0 pwl(0n 0 1530n 0 1533n {vdd_a} 2030n {vdd_a} 2033n 0 3530n 0 3533n {vdd_a} 4030n {vdd_a} 4033n 0)
Rcb4 cb4s cb4 1k
Vcb3 cb3s 0 pwl(0n 0 2030n 0 2033n {vdd_a} 2530n {vdd_a} 2533n 0 3530n 0 3533n {vdd_a} 4030n {vdd_a} 4033n 0 4530n 0 4533n {vdd_a} 5560n {vdd_a} 5563n 0)
Rcb3 cb3s cb3 1k
Vcb2 cb2s 0 pwl(0n 0 2530n 0 2533n {vdd_a} 4030n {vdd_a} 4033n 0)
Rcb2 cb2s cb2 1k
Vcb1 cb1s 0 pwl(0n 0 3030n 0 3033n {vdd_a} 4030n {vdd_a} 4033n 0 4530n 0 4533n {vdd_a} 5040n {vdd_a} 5043n 0)
Rcb1 cb1s cb1 1k
Vcb0 cb0s 0 pwl(0n 0 3530n 0 3533n {vdd_a} 4030n {vdd_a} 4033n 0)
Rcb0 cb0s cb0 1k
Xdut inp inn vref topp topn p1b p2b ca5 ca4 ca3 ca2 ca1 ca0 cb5 cb4 cb3 cb2 cb1 cb0 q cal avdd 0 cdac
.tran 0.2n 7400n
* top-plate differential, 470 ns after each code change, and its ideal value
.meas tran vtop_d16 find par('v(topp)-v(topn)') at=1500n
.meas tran err_d16_mv param='(vtop_d16-(1.2*(16/16-1)-0.3))*1000'
.meas tran vtop_d24 find par('v(topp)-v(topn)') at=2000n
.meas tran err_d24_mv param='(vtop_d24-(1.2*(24/16-1)-0.3))*1000'
.meas tran vtop_d20 find par('v(topp)-v(topn)') at=2500n
.meas tran err_d20_mv param='(vtop_d20-(1.2*(20/16-1)-0.3))*1000'
.meas tran vtop_d18 find par('v(topp)-v(topn)') at=3000n
.meas tran err_d18_mv param='(vtop_d18-(1.2*(18/16-1)-0.3))*1000'
.meas tran vtop_d19 find par('v(topp)-v(topn)') at=3500n
.meas tran err_d19_mv param='(vtop_d19-(1.2*(19/16-1)-0.3))*1000'
.meas tran vtop_d32 find par('v(topp)-v(topn)') at=4000n
.meas tran err_d32_mv param='(vtop_d32-(1.2*(32/16-1)-0.3))*1000'
.meas tran vtop_d0 find par('v(topp)-v(topn)') at=4500n
.meas tran err_d0_mv param='(vtop_d0-(1.2*(0/16-1)-0.3))*1000'
.meas tran vtop_d21 find par('v(topp)-v(topn)') at=5000n
.meas tran err_d21_mv param='(vtop_d21-(1.2*(21/16-1)-0.3))*1000'
.meas tran vtop_q1_cb20 find par('v(topp)-v(topn)') at=5500n
.meas tran err_q1_cb20_mv param='(vtop_q1_cb20-(1.2*(20/16-1)-0.3))*1000'
.meas tran vtop_cal_d16 find par('v(topp)-v(topn)') at=7090n
.meas tran err_cal_d16_mv param='(vtop_cal_d16-(1.2*(16/16-1)-0.0))*1000'
.meas tran v32_at100n find par('v(topp)-v(topn)') at=3630n
.meas tran v32_at450n find par('v(topp)-v(topn)') at=3980n
.meas tran v32_at495n find par('v(topp)-v(topn)') at=4025n
.meas tran settle32_uv param='(v32_at450n-v32_at495n)*1e6'
* DAC span from codes 32 and 0 (ideal 2*VREF = 2.4 V) and the gain it implies
.meas tran span_32_0 param='vtop_d32-vtop_d0'
.meas tran gain param='span_32_0/2.4'
* calibration: buses and tap while cal is high; reference current while cal
.meas tran v_busp_cal find v(xdut.busp) at=6550n
.meas tran v_busn_cal find v(xdut.busn) at=6550n
.meas tran i_inp_cal find i(Vinp) at=6550n
.meas tran i_vref_cal find i(Vref) at=6550n
* overlap: largest min(ga, gb) in groups 5, 4, 3 while codes change under p2b (the SAR's code changes)
.meas tran bbm_overlap5 max par('min(v(xdut.xg5.ga),v(xdut.xg5.gb))') from=1000n to=5500n
.meas tran bbm_overlap4 max par('min(v(xdut.xg4.ga),v(xdut.xg4.gb))') from=1000n to=5500n
.meas tran bbm_overlap3 max par('min(v(xdut.xg3.ga),v(xdut.xg3.gb))') from=1000n to=5500n
* the same in group 5 while q flips under p2b, and how long both its gates stay above 0.5 V (s)
.meas tran bbm_q_overlap5 max par('min(v(xdut.xg5.ga),v(xdut.xg5.gb))') from=7190n to=7400n
.meas tran bbm_q_time5 integ par('min(v(xdut.xg5.ga),v(xdut.xg5.gb)) > 0.5 ? 1 : 0') from=7190n to=7400n
.meas tran bbm_code_time5 integ par('min(v(xdut.xg5.ga),v(xdut.xg5.gb)) > 0.5 ? 1 : 0') from=1000n to=5500n
.meas tran i_avdd_avg avg i(Vavdd) from=1000n to=5500n
.meas tran i_vref_avg avg i(Vref) from=1000n to=5500n
.control
set num_threads=1
.endc
.end
