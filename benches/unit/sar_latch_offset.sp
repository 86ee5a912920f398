rouse-zoom sar_latch_offset: coarse latch offset and hysteresis with kit mismatch, one sample a run
* Differential triangle -12 -> +12 -> -12 mV at 1 mV/us on 2.6 pF plates fed through 10 kohm (kickback included),
* a decision every 200 ns (0.2 mV). v_up is the input where q first rises, v_dn where it falls on the way down;
* vos_mv is their mean and hyst_mv = v_up - v_dn (memory of the previous decision).
.options method=gear reltol=1e-4

* SUPPLIES
Vavdd avdd 0 PWL(0 0 50n {vdd})
Vdvdd dvdd 0 PWL(0 0 50n {dvdd})

* CLOCK AND MODE BITS
* 5 MHz, sar mode in every cycle: sclk fires in each low half
Vclk clks 0 PULSE(0 {dvdd} 100n 2n 2n 98n 200n)
Rclk clks clkd 1k
Vm2 m2s 0 PWL(0 0 50n {dvdd})
Rm2 m2s m2d 1k
Vm0 m0d 0 0
Vm1 m1d 0 0
Xlclki clkd_i clkd dvdd 0 sg13g2_inv_1
Xlclk clkd clkd_i clk_h avdd 0 ls_up
Xlm0i m0d_i m0d dvdd 0 sg13g2_inv_1
Xlm0 m0d m0d_i m0_h avdd 0 ls_up
Xlm1i m1d_i m1d dvdd 0 sg13g2_inv_1
Xlm1 m1d m1d_i m1_h avdd 0 ls_up
Xlm2i m2d_i m2d dvdd 0 sg13g2_inv_1
Xlm2 m2d m2d_i m2_h avdd 0 ls_up
Xw_clk clk_h 0 cparasitic c=15f

* PHASES
Xpg clk_h m0_h m1_h m2_h ph1 ph2 p1t p1b p2t p2b sclk qclk avdd 0 phase_gen
Xw_sclk sclk 0 cparasitic c=15f

* PLATES
Vp sp 0 PWL(0 1.194 1u 1.194 25u 1.206 49u 1.194)
Vn sn 0 PWL(0 1.206 1u 1.206 25u 1.194 49u 1.206)
Rp sp inp 10k
Rn sn inn 10k
XCp inp 0 cap_cmim w=41.6u l=41.6u                        $ 2.6 pF, one side of the cdac
XCn inn 0 cap_cmim w=41.6u l=41.6u

* DEVICE UNDER TEST
Xdut inp inn sclk q avdd 0 sar_latch
Xdq q q_d dvdd 0 ls_down
Xw_q q 0 cparasitic c=15f

.control
set num_threads=1
save v(avdd) v(q)
tran 1n 49u
meas tran vav find v(avdd) at=1u
let vh=vav/2
let tq_up=-1
let tq_dn=-1
meas tran tq_up when v(q)=$&vh rise=1 td=1u
meas tran tq_dn when v(q)=$&vh fall=1 td=25u
let v_up=-12+(tq_up-1e-6)*1e6
let v_dn=12-(tq_dn-25e-6)*1e6
let vos_mv=(v_up+v_dn)/2
let hyst_mv=v_up-v_dn
if tq_up < 1e-6
  let vos_mv=999
  let hyst_mv=999
end
if tq_up > 25e-6
  let vos_mv=999
  let hyst_mv=999
end
if tq_dn < 25e-6
  let vos_mv=999
  let hyst_mv=999
end
echo "vos_mv = $&vos_mv"
echo "hyst_mv = $&hyst_mv"
.endc
.end
