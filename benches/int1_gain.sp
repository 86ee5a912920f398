* rouse-zoom int1: charge-transfer gain and per-cycle offset of the drawn first integrator, on its own
* After reset, two integrate cycles with Vin - Vdac = +40 mV and -60 mV: gain = (step1 - step2) / 100 mV against
* Cs/Ci1 = 1 (wiring across Ci1 lowers it), offset_uv = the part of each step that the input does not explain.
* int1 alone (its configuration simulates drawn blocks only): ib sinks through a kit resistor, y1 drives int2's Cs2.
.options method=gear reltol=1e-4 rshunt=1e12

* ---- DRIVERS ----
* every phase, rst and en line: a 1 kohm source with 2 ns edges into two hv inverters (phase_gen's output stage)
.subckt driver in out avdd vss
XMn1 mid in vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMp1 mid in avdd avdd sg13_hv_pmos w=2u l=0.4u ng=1
XMn2 out mid vss vss sg13_hv_nmos w=2u l=0.45u ng=1
XMp2 out mid avdd avdd sg13_hv_pmos w=4u l=0.4u ng=1
.ends driver

* ---- SUPPLIES ----
VDDS avdds 0 PWL(0 0 50n {vdd})
RDD avdds avdd 1
VREFS vrefs 0 PWL(0 0 50n 1.2)
RREF vrefs vcm 10
* bias: ota1's reference diode (ib near avdd - 1.1 V) into 220 kohm of rppd, about 10 uA at typical, 8 to 13 uA over the corners
VIB ib ibr 0
XRB ibr 0 0 rppd w=1u l=850u

* ---- PHASES ----
* ph1, ph2, p1t free-running; en rises at 0.1 us, rst falls at 2 us, p2t from 2.5 us
Vph1s ph1s 0 PULSE(0 {vdd} 8n 2n 2n 486n 1u)
Rph1 ph1s ph1i 1k
Xdph1 ph1i ph1 avdd 0 driver
Vph2s ph2s 0 PULSE(0 {vdd} 508n 2n 2n 486n 1u)
Rph2 ph2s ph2i 1k
Xdph2 ph2i ph2 avdd 0 driver
Vp1ts p1ts 0 PULSE(0 {vdd} 8n 2n 2n 486n 1u)
Rp1t p1ts p1ti 1k
Xdp1t p1ti p1t avdd 0 driver
Vp2ts p2ts 0 PULSE(0 {vdd} 2.508u 2n 2n 486n 1u)
Rp2t p2ts p2ti 1k
Xdp2t p2ti p2t avdd 0 driver
Vrsts rsts 0 PWL(0 0 50n {vdd} 2u {vdd} 2.002u 0)
Rrst rsts rsti 1k
Xdrst rsti rst avdd 0 driver
Vens ens 0 PWL(0 0 0.1u 0 0.102u {vdd})
Ren ens eni 1k
Xden eni en avdd 0 driver
Xwph1 ph1 0 cparasitic c=40f
Xwph2 ph2 0 cparasitic c=40f
Xwp1t p1t 0 cparasitic c=40f
Xwp2t p2t 0 cparasitic c=40f
Xwrst rst 0 cparasitic c=30f
Xwen en 0 cparasitic c=30f

* ---- DAC MODEL ----
* 32 units of 80 fF a side (m copies share one mismatch draw: nominal runs only); bottom plates through 200 ohm:
* Vin in ph1, Vdac in ph2, changed after p1t and p2t open (bottom-plate sampling)
VBP bp 0 PWL(0 1.22 2.5u 1.22 2.503u 1.20 3.0u 1.20 3.003u 1.22 3.5u 1.22 3.503u 1.25 4.0u 1.25)
VBN bn 0 PWL(0 1.18 2.5u 1.18 2.503u 1.20 3.0u 1.20 3.003u 1.18 3.5u 1.18 3.503u 1.15 4.0u 1.15)
RBP bp botp 200
RBN bn botn 200
XDP topp botp cap_cmim w=7.25u l=7.25u m=32
XDN topn botn cap_cmim w=7.25u l=7.25u m=32
Xwtp topp 0 cparasitic c=40f
Xwtn topn 0 cparasitic c=40f

* ---- INTEGRATOR ----
* load: int2's sampling capacitor Cs2 (one 0.197 pF unit a side, to vcm while int2 samples) and the y1 wires
XT topp topn y1p y1n vcm ib en ph1 ph2 p1t p2t rst avdd 0 int1
XLP y1p vcm cap_cmim w=11.4u l=11.4u
XLN y1n vcm cap_cmim w=11.4u l=11.4u
Xwy1p y1p 0 cparasitic c=25f
Xwy1n y1n 0 cparasitic c=25f

.control
set num_threads=1
set noinit
tran 1n 4u
let y1 = v(y1p) - v(y1n)
* a failed measure keeps its old value: start from values that fail
let y1b = 1
let y1e1 = 1
let y1e2 = 1
let ibavg = 0
meas tran y1b find y1 at=2.49u
meas tran y1e1 find y1 at=2.99u
meas tran y1e2 find y1 at=3.99u
meas tran ibavg avg i(VIB) from=1u to=2u
let step1_mv = (y1e1 - y1b)*1000
let step2_mv = (y1e2 - y1e1)*1000
let gain = (step1_mv - step2_mv)/100
let offset_uv = (3*step1_mv + 2*step2_mv)/5*1000
let ib_ua = ibavg*1e6
echo "step1_mv = $&step1_mv"
echo "step2_mv = $&step2_mv"
echo "gain = $&gain"
echo "offset_uv = $&offset_uv"
echo "ib_ua = $&ib_ua"
.endc
.end
