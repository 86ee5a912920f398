rouse-zoom sar_offset: coarse latch offset with kit mismatch, inputs on the floating DAC top plates (design review R6)
* cdac (cell) samples INP - INN = d (common mode 0.6 V, 1 kohm sources) with its top plates at VREF through int1's
* top-plate switches (int1 cell, en low: OTA off, p2t low). All sources ramp up from 0 in 50 ns (a trivial
* operating point at t = 0), p1t and p1b high. p1t falls at 150 ns, p1b at 157 ns, p2b rises at 170 ns with both
* codes 16 (differential DAC 0 V), so the top plates float at about -d (less the parasitic attenuation).
* sar_latch (cell) on the plates as in zoom_adc.spice (latch inp = topn, inn = topp) fires sclk at 350 ns (180 ns
* after p2b); its kickback acts on the floating plates. Control edges 3 ns, 1 kohm. q is read at 430 ns.
* One run of 440 ns per d; d is found by 8 halvings of -30..+30 mV (bracket 0.23 mV; the same sample's mismatch
* in every run). vos_mv = latch input (v(topn) - v(topp), 5 ns before sclk rises) at the threshold: the mean of
* the two bracketing runs. 999 if the threshold is not inside -30..+30 mV (a bracket end never moved).
.options method=gear reltol=1e-4
Vavdd avdd 0 PWL(0 0 50n {vdd})
VL lo 0 0
VH hi 0 PWL(0 0 50n {vdd})
Vref vrefs 0 PWL(0 0 50n 1.2)
Rref vrefs vref 10
Cref vref 0 1n
Vinp inps 0 PWL(0 0 50n 0.6)
Vinn inns 0 PWL(0 0 50n 0.6)
Rinp inps inp 1k
Rinn inns inn 1k
Vp1t p1ts 0 PWL(0 0 50n {vdd} 150n {vdd} 153n 0)
Rp1t p1ts p1t 1k
Vp1b p1bs 0 PWL(0 0 50n {vdd} 157n {vdd} 160n 0)
Rp1b p1bs p1b 1k
Vp2b p2bs 0 PWL(0 0 170n 0 173n {vdd})
Rp2b p2bs p2b 1k
Vsclk sclks 0 PWL(0 0 350n 0 353n {vdd})
Rsclk sclks sclk 1k
IBS avdd ibias PWL(0 0 50n 10u)
Xbias ibias ib1 ib2 lo avdd 0 bias
Xdac inp inn vref topp topn p1b p2b hi lo lo lo lo lo hi lo lo lo lo lo lo lo avdd 0 cdac
Xint1 topp topn y1p y1n vref ib1 lo lo lo p1t lo lo avdd 0 int1
Xsar topn topp sclk q avdd 0 sar_latch
Xw_topp topp 0 cparasitic c=40f
Xw_topn topn 0 cparasitic c=40f
Xw_q q 0 cparasitic c=15f
Xw_p1t p1t 0 cparasitic c=40f
Xw_p1b p1b 0 cparasitic c=60f
Xw_p2b p2b 0 cparasitic c=60f
Xw_sclk sclk 0 cparasitic c=15f
.control
set num_threads=1
* set variables are global; vectors made by let live in the plot current at the time (each tran makes a new one)
set dl = "-0.03"
set dh = "0.03"
set vtl = "0"
set vth = "0"
set movl = "0"
set movh = "0"
foreach n 1 2 3 4 5 6 7 8
  let dm=($dl+$dh)/2
  set dv = "$&dm"
  let vp=0.6+($dv)/2
  let vn=0.6-($dv)/2
  alter @Vinp[pwl] = [ 0 0 50n $&vp ]
  alter @Vinn[pwl] = [ 0 0 50n $&vn ]
  tran 1n 440n
  meas tran vav find v(avdd) at=430n
  meas tran qv find v(q) at=430n
  let vtd=v(topn)-v(topp)
  meas tran vt find vtd at=345n
  let qb=qv gt vav/2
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
end
let vos_mv=($vtl+$vth)/2*1000
if $movl = 0
  let vos_mv=999
end
if $movh = 0
  let vos_mv=999
end
echo "vos_mv = $&vos_mv"
.endc
.end
