rouse-zoom sar_offset: coarse latch offset with kit mismatch, inputs on the floating DAC top plates (design review R6)
* The cdac samples INP - INN = d with its top plates at VREF, moves its bottom plates to code 16 and floats the plates
* at about -d; sar_latch then fires on them (kickback included) and q is read. d is found by 5 halvings of 10 mV
* either side of -37.38 mV, where the cdac's half-unit shift puts the threshold (bracket 0.63 mV, the same sample in
* every test); vos_mv is the latch input 5 ns before sclk rises at the threshold, the mean of the two bracketing
* tests, 999 if a bracket end never moved or a test's phases went wrong.
* 10 mV is 6 sigma of the latch offset; the 0.63 mV bracket adds 0.18 mV rms to each figure, which raises a sigma
* of 1.65 mV by 0.5 %.
* One transient, one test every 2 us: the run pauses after each decision, sets the next d and goes on. Each test
* samples afresh, so it meets the latch and the plates as a test after power-up does (at every d that separate runs
* also tried, the same decision and vtop within 0.5 uV: typ, seeds 1 to 4), at four clock edges instead of six and
* without the power-up.
* reltol stays 1e-4: looser steps stop runs with "timestep too small" (a NaN at node ibias), as in the offset bench.
* KLU: with Sparse, factoring the matrix (the cdac on its two top plates) took most of the run time.
* rshunt: a 1 Tohm path from every node lets the operating point at t = 0 solve (capacitor-only nodes such as
* xint1.xota.san); without it each run starts from ngspice's fall-back.
.options method=gear reltol=1e-4 klu rshunt=1e12

* SUPPLIES
* the ramps in ten straight pieces: each corner is a breakpoint, so no step spans more than 5 ns of them (the
* offset bench with 50 ns steps and plain ramps stopped at 10 ns in 4 of 20 slow_cold seeds, "timestep too small")
Vavdd avdd 0 PWL(0 0 5n {vdd*1/10} 10n {vdd*2/10} 15n {vdd*3/10} 20n {vdd*4/10} 25n {vdd*5/10} 30n {vdd*6/10}
+ 35n {vdd*7/10} 40n {vdd*8/10} 45n {vdd*9/10} 50n {vdd*10/10})
Vdvdd dvdd 0 PWL(0 0 5n {dvdd*1/10} 10n {dvdd*2/10} 15n {dvdd*3/10} 20n {dvdd*4/10} 25n {dvdd*5/10} 30n {dvdd*6/10}
+ 35n {dvdd*7/10} 40n {dvdd*8/10} 45n {dvdd*9/10} 50n {dvdd*10/10})
IBS avdd ibias PWL(0 0 50n 10u)
* IBIAS pin: pad and wire, about 1 pF (estimate). Without it the bare ibias node, fed only by the ideal source,
* stalled 3 of about 450 KLU runs ("timestep too small" at power-up or at a latch decision, node ibias).
Xw_ibias ibias 0 cparasitic c=1p

* CLOCK, MODE AND CONTROL BITS
* a short first clock pulse at 60 ns, once the supplies are up, catches smp; test k (0 to 4): the high half from
* 0.6 + 2k us samples, the bottom plates go to the DAC from 1.1 + 2k us, sar and the next smp are caught from
* 1.6 + 2k us and sclk fires at 2.1 + 2k us
Vclk clks 0 PWL(0 0 60n 0 62n {dvdd} 100n {dvdd} 102n 0 600n 0 602n {dvdd} 1100n {dvdd} 1102n 0 1600n 0 1602n {dvdd}
+ 2100n {dvdd} 2102n 0 2600n 0 2602n {dvdd} 3100n {dvdd} 3102n 0 3600n 0 3602n {dvdd} 4100n {dvdd} 4102n 0 4600n 0
+ 4602n {dvdd} 5100n {dvdd} 5102n 0 5600n 0 5602n {dvdd} 6100n {dvdd} 6102n 0 6600n 0 6602n {dvdd} 7100n {dvdd}
+ 7102n 0 7600n 0 7602n {dvdd} 8100n {dvdd} 8102n 0 8600n 0 8602n {dvdd} 9100n {dvdd} 9102n 0 9600n 0 9602n {dvdd}
+ 10100n {dvdd} 10102n 0)
Rclk clks clkd 1k
Vm0 m0s 0 PWL(0 0 50n {dvdd} 610n {dvdd} 612n 0 1610n 0 1612n {dvdd} 2610n {dvdd} 2612n 0 3610n 0 3612n {dvdd}
+ 4610n {dvdd} 4612n 0 5610n 0 5612n {dvdd} 6610n {dvdd} 6612n 0 7610n 0 7612n {dvdd} 8610n {dvdd} 8612n 0)
Rm0 m0s m0d 1k
Vm1 m1d 0 0
Vm2 m2s 0 PWL(0 0 1610n 0 1612n {dvdd} 2610n {dvdd} 2612n 0 3610n 0 3612n {dvdd} 4610n {dvdd} 4612n 0 5610n 0
+ 5612n {dvdd} 6610n {dvdd} 6612n 0 7610n 0 7612n {dvdd} 8610n {dvdd} 8612n 0 9610n 0 9612n {dvdd})
Rm2 m2s m2d 1k
Vhi his 0 PWL(0 0 50n {dvdd})
Rhi his hid 1k
Xlclki clkd_i clkd dvdd 0 sg13g2_inv_1
Xlclk clkd clkd_i clk_h avdd 0 ls_clk
Xlm0i m0d_i m0d dvdd 0 sg13g2_inv_1
Xlm0 m0d m0d_i m0_h avdd 0 ls_up
Xlm1i m1d_i m1d dvdd 0 sg13g2_inv_1
Xlm1 m1d m1d_i m1_h avdd 0 ls_up
Xlm2i m2d_i m2d dvdd 0 sg13g2_inv_1
Xlm2 m2d m2d_i m2_h avdd 0 ls_up
Xlhii hid_i hid dvdd 0 sg13g2_inv_1
Xlhi hid hid_i hi avdd 0 ls_up

* PHASES
Xpg clk_h m0_h m1_h m2_h ph1 ph2 p1t p1b p2t p2b sclk qclk avdd 0 phase_gen

* INPUT STAGE
* int1 with its OTA off (en low) and in reset: only its top-plate switches act on the plates
Vref vrefs 0 PWL(0 0 50n 1.2)
Rref vrefs vref 10
Cref vref 0 1n
* d/2 a side from Vdp and Vdn, set between tests
Vinp inps dp PWL(0 0 50n 0.6)
Vinn inns dn PWL(0 0 50n 0.6)
Vdp dp 0 0
Vdn dn 0 0
Rinp inps inp 1k
Rinn inns inn 1k
Xdac inp inn vref topp topn p1b p2b hi 0 0 0 0 0 hi 0 0 0 0 0 0 0 avdd 0 cdac
Xbias ibias ib1 ib2 0 avdd 0 bias
XMib2 ib2 ib2 avdd avdd sg13_hv_pmos w=20u l=2u ng=2      $ ota2's bias diode, the load of ib2
Xint1 topp topn y1p y1n vref ib1 0 ph1 ph2 p1t p2t hi avdd 0 int1

* DEVICE UNDER TEST
Xsar topn topp sclk q avdd 0 sar_latch
Xdsar q q_d dvdd 0 ls_down

* WIRE LOADS
Xw_topp topp 0 cparasitic c=40f
Xw_topn topn 0 cparasitic c=40f
Xw_q q 0 cparasitic c=15f
Xw_ib1 ib1 0 cparasitic c=20f
Xw_ib2 ib2 0 cparasitic c=20f
Xw_ph1 ph1 0 cparasitic c=40f
Xw_ph2 ph2 0 cparasitic c=40f
Xw_p1t p1t 0 cparasitic c=40f
Xw_p2t p2t 0 cparasitic c=40f
Xw_p1b p1b 0 cparasitic c=60f
Xw_p2b p2b 0 cparasitic c=60f
Xw_sclk sclk 0 cparasitic c=15f
Xw_qclk qclk 0 cparasitic c=15f
Xw_clk clk_h 0 cparasitic c=15f

.control
set num_threads=1
save v(avdd) v(q) v(sclk) v(topp) v(topn)
set dl = "-0.04738"
set dh = "-0.02738"
set vtl = "0"
set vth = "0"
set movl = "0"
set movh = "0"
set broken = "0"
let dm=($dl+$dh)/2
set dv = "$&dm"
let hp=($dv)/2
let hn=-($dv)/2
alter @Vdp[dc] = $&hp
alter @Vdn[dc] = $&hn
stop when time > 2.2u
* largest step 10 ns, the default: with 100 ns the floating plates came out up to 90 uV off (ss, 3.6 V, -40 C)
tran 10n 10.2u
let vav=-1
meas tran vav find v(avdd) at=1u
let vh=vav/2
foreach n 0 1 2 3 4
  let ttd=(2+2*$n)*1e-6
  let tq=(2.19+2*$n)*1e-6
  let tsc=-1
  let qv=-1
  meas tran tsc when v(sclk)=$&vh rise=1 td=$&ttd
  meas tran qv find v(q) at=$&tq
  if tsc < ttd+0.05e-6
    set broken = "1"
  end
  if tsc > ttd+0.15e-6
    set broken = "1"
  end
  if qv < -0.5
    set broken = "1"
  end
  let tvt=tsc-5e-9
  let vtd=v(topn)-v(topp)
  let vt=999
  meas tran vt find vtd at=$&tvt
  let qb=qv gt vh
  let dmv=($dv)*1000
  echo "d_mv $&dmv q $&qb vtop $&vt"
  if qb = 1
    set dh = "$dv"
    set vth = "$&vt"
    set movh = "1"
  else
    set dl = "$dv"
    set vtl = "$&vt"
    set movl = "1"
  end
  if $n < 4
    let dm=($dl+$dh)/2
    set dv = "$&dm"
    let hp=($dv)/2
    let hn=-($dv)/2
    alter @Vdp[dc] = $&hp
    alter @Vdn[dc] = $&hn
    let tnext=(4.2+2*$n)*1e-6
    delete all
    stop when time > $&tnext
    resume
  end
end
let vos_mv=($vtl+$vth)/2*1000
if $movl = 0
  let vos_mv=999
end
if $movh = 0
  let vos_mv=999
end
if $broken = 1
  let vos_mv=999
end
echo "vos_mv = $&vos_mv"
rusage everything
.endc
.end
