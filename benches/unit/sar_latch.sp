rouse-zoom sar_latch unit bench: decisions, decision delay, kickback on driven and on floating plates, supply current
* Plates of 2.6 pF fed through 10 kohm; input (mV) per decision 1-7: -1, +1, -1, +0.2, -0.2, +1 at CM 1.0 V, -1 at CM
* 1.4 V; expected q: 0 1 0 1 0 1 0. A second latch on floating plates (1 Gohm to +1 mV) decides 7 times: the change
* of its plate voltages per decision is the kickback charge left behind.
.options method=gear reltol=1e-4

* SUPPLIES
* each latch has its own AVDD source for its current
Vavdd avdd 0 PWL(0 0 50n {vdd})
Vavdl avdl 0 PWL(0 0 50n {vdd})
Vavdf avdf 0 PWL(0 0 50n {vdd})
Vdvdd dvdd 0 PWL(0 0 50n {dvdd})

* CLOCK AND MODE BITS
* sar mode (m2 = 1) in every cycle: sclk fires in the low half, from about k + 0.6 us
Vclk clks 0 PULSE(0 {dvdd} 100n 2n 2n 498n 1u)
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

* DRIVEN PLATES
* inputs change at k + 0.3 us, while sclk is low
Vp sp 0 PWL(0 1.19950 2.300u 1.19950 2.303u 1.20050 3.300u 1.20050 3.303u 1.19950 4.300u 1.19950 4.303u 1.20010 5.300u 1.20010 5.303u 1.19990 6.300u 1.19990 6.303u 1.00050 7.300u 1.00050 7.303u 1.39950)
Vn sn 0 PWL(0 1.20050 2.300u 1.20050 2.303u 1.19950 3.300u 1.19950 3.303u 1.20050 4.300u 1.20050 4.303u 1.19990 5.300u 1.19990 5.303u 1.20010 6.300u 1.20010 6.303u 0.99950 7.300u 0.99950 7.303u 1.40050)
Rp sp inp 10k
Rn sn inn 10k
XCp inp 0 cap_cmim w=41.6u l=41.6u                        $ 2.6 pF, one side of the cdac
XCn inn 0 cap_cmim w=41.6u l=41.6u
Xdut inp inn sclk q avdl 0 sar_latch
Xdq q q_d dvdd 0 ls_down
Xw_q q 0 cparasitic c=15f

* FLOATING PLATES
Vpf spf 0 1.2005
Vnf snf 0 1.1995
Rpf spf inpf 1g
Rnf snf innf 1g
XCpf inpf 0 cap_cmim w=41.6u l=41.6u
XCnf innf 0 cap_cmim w=41.6u l=41.6u
Xfl inpf innf sclk qf avdf 0 sar_latch
Xdqf qf qf_d dvdd 0 ls_down
Xw_qf qf 0 cparasitic c=15f

.control
set num_threads=1
save v(avdd) v(sclk) v(q) v(qf) v(inp) v(inn) v(inpf) v(innf) i(Vavdl)
tran 1n 8.4u
meas tran vav find v(avdd) at=1u
let vh=vav/2
let expect=0*vector(8)
let expect[2]=1
let expect[4]=1
let expect[6]=1
let errors=0
let bad=0
let tworst=0

* DECISIONS
let k=1
while k <= 7
  let t0=k*1e-6+0.3e-6
  let ts=k*1e-6+0.95e-6
  let qv=-1
  let tc=-1
  let tq=-1
  meas tran qv find v(q) at=$&ts
  meas tran tc when v(sclk)=$&vh rise=1 td=$&t0
  meas tran tq when v(q)=$&vh cross=1 td=$&t0
  if qv < -0.5
    let bad=1
  end
  if tc < 0
    let bad=1
  end
  let qb=qv gt vh
  let ek=expect[k]
  if qb ne ek
    let errors=errors+1
  end
  let tdn=0
  if k > 1
    if expect[k] ne expect[k-1]
      let tdn=(tq-tc)*1e9
      if tq < 0
        let bad=1
      end
    end
  end
  if tdn > tworst
    let tworst=tdn
  end
  echo "decision $&k : q $&qb expected $&ek t_q_ns $&tdn"
  let k=k+1
end

* KICKBACK
* driven plates: peak excursion of the differential in the +1 mV decision (decision 2)
let vd=v(inp)-v(inn)
let kmax=-1
let kmin=1
meas tran kmax max vd from=2.55u to=2.75u
meas tran kmin min vd from=2.55u to=2.75u
let kick_mv=1000*max(abs(kmax-1e-3),abs(kmin-1e-3))
* floating plates: change per decision, differential and common mode, from the reset before decision 1 to that
* after decision 7
let vdf=v(inpf)-v(innf)
let vcf=(v(inpf)+v(innf))/2
let vdf0=999
let vdf7=999
let vcf0=999
let vcf7=999
meas tran vdf0 find vdf at=1.5u
meas tran vdf7 find vdf at=8.35u
meas tran vcf0 find vcf at=1.5u
meas tran vcf7 find vcf at=8.35u
let kick_res_uv=(vdf7-vdf0)*1e6/7
let kick_cm_uv=(vcf7-vcf0)*1e6/7
let qfmin=-1
meas tran qfmin min v(qf) from=1.9u to=8.35u
let qf_ok=qfmin gt vh

* CURRENT
let ia=1
let il=1
meas tran ia avg i(Vavdl) from=1.1u to=8.1u
meas tran il avg i(Vavdl) from=8.25u to=8.35u
let i_avdd_ua=-ia*1e6
let i_idle_na=-il*1e9
if bad = 1
  let errors=999
  let tworst=999
end
echo "errors = $&errors"
echo "t_q_ns = $&tworst"
echo "kick_mv = $&kick_mv"
echo "kick_res_uv = $&kick_res_uv"
echo "kick_cm_uv = $&kick_cm_uv"
echo "qf_held = $&qf_ok"
echo "i_avdd_ua = $&i_avdd_ua"
echo "i_idle_na = $&i_idle_na"
.endc
.end
