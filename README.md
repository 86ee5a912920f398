# rouse-zoom

rouse-zoom is a 16-bit incremental zoom ADC for the sensor inputs of a mixed-signal microcontroller on IHP
SG13G2. It converts a ±1.1 V differential input (full scale ±1.2 V against a 1.2 V reference, 1 LSB = 36.62 µV)
at 6.25 kS/s from a 1 MHz clock: a 5-bit coarse SAR on a binary bottom-plate capacitor DAC sets the interval, then
a second-order incremental modulator whose feedback DAC (the same array) is zoomed onto that interval, widened by
one coarse LSB each side, resolves the residue in 150 cycles. A SystemVerilog controller forms the code and
calibrates the offset at every power-up. Analog on AVDD = 3.0–3.6 V (sg13_hv devices, cap_cmim), logic on
DVDD = 1.08–1.32 V, -40 to 105 C.

## Block diagram

```
            +---------------- cdac: 2 x (16,8,4,2,1,1) x 80 fF, bottom-plate ---------------+
 INP,INN -->| p1b: sample Vin | SAR: code_a = code_b = trial | fine, p2b: code_a (q=0) / code_b (q=1)
 VREF   --->| cal: pins open, buses at VREF/2 | every sample: +0.5 coarse LSB (shift)       |
            +--------------------------------------+----------------------------------------+
                                                   | topp/topn (float during the SAR)
                      +----------------------------+--------------------+
                      v                                                 v  p1t: to VCM, p2t: to ota1
                 sar_latch (sclk)                 int1: ota1 + Ci1 --y1--> int2: ota2 + Cs2/Ci2 --y2
                      |                                                 |                      |
                      | ls_down                        quantizer (qclk) on y2 + y1 <-----------+
                      v                                         | q (AVDD, held) --> cdac code select
            zoom_ctrl (SV, DVDD) <--------------- ls_down ------+
              SAR, code_a/code_b, CoI, calibration at k = 16, DOUT
                      | Q and Q_N into ls_up: mode[2:0], code_a[5:0], code_b[5:0], cal, en, rst; clk into ls_clk
                      v
            phase_gen (AVDD): ph1 ph2 p1t p1b p2t p2b sclk qclk, mode retimed on the falling edge
            bias: IBIAS diode (always on) -> ib1 (ota1), ib2 (ota2), gated by en
```

Blocks, one hand-written SPICE subcircuit a file on the kit's sg13_hv devices and cap_cmim, the reason for each size
beside the device: `cells/cdac.spice`, `sar_latch`, `ota1`, `int1`, `ota2`, `int2`, `quantizer`, `ls_up`, `ls_clk`,
`ls_down`, `phase_gen`, `bias`. Top level: `cells/zoom_adc.spice` (instances, estimated wire loads from the kit's
cparasitic, each controller register's Q and Q_N into its level shifter, the kit's sg13g2 inverter for the clock
pin's complement, the controller through ngspice's d_cosim on Icarus). Controller: `rtl/zoom_ctrl.sv`, with its
self-checking bench and reset test in `tests/logic/` (Icarus) and the kit's stock OpenROAD flow in `flow/`. Model of
errors and noise: `model/zoom_model.py`, fed by the block simulations of `model/bench.py` at each corner and seed.
Benches: plain ngspice decks in `benches/`, run by `signoff` (configuration `signoff/zoom.toml`, which includes the
specification's locked rows). Where the built design departs from the plan's ports and timing, the note "Changes to
the plan's ports and timing" says why; every review finding, its fix, test and figure is in the design review table;
each design failure met on the way has its note under `doc/notes/`.

## Results

Figures of this build (483 MOSFETs) from the clean-clone CI run of commit a912021 (`.ci/run` with an empty HOME,
2026-12-21, 100 min, SIGNOFF OPEN for zoom and SIGNOFF PASS for int1), every analog block as transistors on the
schematic with estimated wire loads; int1 is drawn and checked on its own (see "Layout"), but these rows still
simulate its schematic. The model's rows come from `signoff sim` of the model bench at every corner and seed
(2026-12-21), which that commit did not yet hold; the logic and flow rows ran in the same CI run. "Pending" rows are
on `signoff/pending` with their reasons.

| row | figure | limit | corners | source, run | status |
|---|---|---|---|---|---|
| convert_typ (-0.9 V and +0.9 V after calibration) | 1 LSB (largest of the two); conv_typ at chgtol 1e-13, xtrtol 15 | 33 LSB | typ | schematic, conv_typ (CI run of a912021) | met |
| code_m0p9, code_p0p9 (reported) | -0.9 V: -1 LSB (code -24577, k = 4); +0.9 V: 0 LSB (code 24576, k = 28); landed build -24576 and 24577 | reported | typ | schematic, conv_typ (CI run of a912021) | reported |
| convert (row 1, +0.1 V) | -1, 0, -1 LSB at typ, slow_cold, fast_hot (codes 2730, 2731, 2730; ideal 2731) | ±33 LSB | all | schematic, conv (CI run of a912021) | met |
| ripple (row 3) | 0 LSB at every corner (the rippled conversion gives the clean one's code, on the symmetric schematic) | 5 LSB | all | schematic, conv (CI run of a912021) | met |
| power (row 5) | 0.677 mW, AVDD, mean over the two conversions (167 to 487 us) | 1.5 mW | typ | schematic, conv_typ (CI run of a912021) | met |
| ota1_gain (row 4) | 113.97 to 116.16 dB, 9 of 9 runs (fast_hot 105 C least) | 90 dB | all, -40/27/105 C | schematic, ota1 (CI run of a912021) | met on the schematic (row 4 asks for the extraction: pending) |
| ota1_pm (row 4) | at least 64.37 deg (fast_hot 105 C), least of integrate, hold and reset | 55 deg | all, -40/27/105 C | schematic, ota1 (CI run of a912021) | met on the schematic, failing on the drawn int1 (pending) |
| ota1_cm_settle (row 4) | 0.489 us, 9 of 9 runs (0.989 to 1.489 us on the extracted int1, trial run, 2026-12-20, not in CI) | 2 us | all, -40/27/105 C | schematic, ota1_cm (CI run of a912021) | met on the schematic |
| int1_gain (signoff/int1.toml) | 0.99096 / 0.99177 / 0.98997 at typ / slow_cold / fast_hot (schematic 0.99999) | 0.98 to 1.02 | all | extracted, int1_gain (CI run of a912021) | met |
| ota2_pm | at least 67.95 deg, 9 of 9 runs | 55 deg | all, -40/27/105 C | schematic, ota2 (CI run of a912021) | met |
| ota2_cm_settle | 0.489 to 0.989 us | 2 us | all, -40/27/105 C | schematic, ota2_cm (CI run of a912021) | met |
| ota1_out_cm, ota2_out_cm (review R3) | ota1 1.1979 to 1.2025 V, ota2 1.2008 to 1.2026 V | 1.2 ± 0.1 V | all | schematic, ota1, ota2 (CI run of a912021) | met |
| offset_raw, offset_raw_sigma (row 2, reported) | mean +429 / +372 / +487 uV, sigma 1,800 / 1,712 / 1,886 uV at typ / slow_cold / fast_hot (20 seeds each; the designed half-unit shift taken off). The landed build before the last (579 MOSFETs) gave -325 / -341 / -304 uV, sigma 2,264 / 2,122 / 2,405 uV; the mismatch draws follow the device order, which that build changed, and no other cause was found | reported | all, 20 seeds | schematic, offset (CI run of a912021) | reported |
| sar_offset_sigma (review R6) | 1.53 mV over 20 seeds | 7 mV | typ, 20 seeds | schematic, sar_offset (CI run of a912021) | met |
| q2dac_margin, q2dac_delay (review R2, R13) | margin 501.43 to 502.54 ns; qclk to the code at the switch gates 3.83 to 4.15 ns; q equal to the sign of y2 in every cycle | 100 ns | all | schematic, q2dac (CI run of a912021) | met |
| coarse_k_typ, coarse_k (review R1) | 0 at every corner and in both conv_typ conversions | 1 code | all / typ | schematic, conv, conv_typ (CI run of a912021) | met |
| sim_cost_typ (reported) | 10.57 s/us on the machine of 2026-12-21 (CI run of a912021, 4 to 11 simulations sharing it); 3.936 s/us on the machine of 2026-12-22 (CI run of 3373aea); 1,283 Newton iterations and 6.2e5 MOSFET evaluations per us in both | 5 s/us (budget) | typ | schematic, conv_typ (CI runs of a912021 and 3373aea) | missed on the first machine, met on the second (stretch row); the evaluations miss their budget (pending: sim-cost) |
| offset_cal (row 2) | the larger of k forced to 15 and to 16 at 0 V: 18 to 385 uV, 14 of 59 runs over 150 uV (all from the k = 15 case; k = 16 gives 0, the model holding no noise); fast_hot seed 5 gave no figure | 150 uV | all, 20 seeds | model, model (signoff sim, 2026-12-21) | pending |
| inl (row 6) | 4.2 to 15.3 LSB in 59 of 60 runs (worst seed 11 at every corner); fast_hot seed 5 gave no figure (its quantizer trip sweep) | 33 LSB | all, 20 seeds | model, model (signoff sim, 2026-12-21) | pending |
| inl_nominal (project row) | 1 LSB, the nominal circuit at typ; a cdac fault by hand (16-unit group 4 % small on one side, patched copy) gives 325 LSB | 33 LSB | typ | model, model (signoff sim, 2026-12-21) | met |
| noise (row 7) | 13.46 / 11.32 / 16.02 uV rms at typ / slow_cold / fast_hot: an estimate from ota1's .noise and sampling kT/C, not a noise simulation of the clocked loop | 20 uV | all | model, model (signoff sim, 2026-12-21) | met |
| model_agree | not in the bench yet (CI time, see "Simulation cost"); a first cut with the conversion at typ gave 2731 on transistors and on the model, 0 LSB (scratch configuration, 2026-12-21) | 16 LSB | all | model and schematic | pending |
| logic_bench | 0 failed checks: 245 conversions against a behavioural loop (sweep over +-1.1 V, every coarse boundary, code 32, over-range to +-1.4 V, calibration with loop offsets) and 21 resets across a conversion; the planted CoI fault gives 415 (patched copy by hand) | 0 | Icarus | RTL, logic (CI run of a912021; the fault caught there too) | met |
| logic_reset | 0 unknown outputs in 6,496 samples of 54 output bits (inputs X while reset is held, then random) | 0 | Icarus | RTL, logic (CI run of a912021) | met |
| flow_route, flow_setup, flow_hold | 0 violations; setup slack 299.2 ns, hold slack 0.105 ns, worst of slow_1p08V_125C and fast_1p32V_m40C with a 5 % derate; 1,700 cells on a 220 x 220 um die | 0 / 0 ns / 0 ns | slow, fast | routed, flow (CI run of a912021) | met |

Also printed by the conversion benches (conv, 2026-12-20): the calibration common mode (review R4) y1 1.1977 to
1.2021 V and y2 1.2004 to 1.2020 V at the end of the first fine cycle; the stored offset 1018.8 to 1020.5 LSB, of
which the designed half-unit shift is 1019.6 LSB; m 0.610 for +0.1 V at every corner. Calibration with -1.1, 0
and +1.1 V on the pins (review R5, bench cal_pins, outside CI): the stored offset is 1019.2 LSB at -1.1 V, 0 V and +1.1 V alike (0 LSB apart; the +1.1 V run at trtol 7, after the same deck at trtol 10 stopped at 3.2 us).

## Layout

The first integrator (ota1, its six switches and the two Ci1 arrays) is drawn by `layout/int1.py` from the kit's
PCells (`make layout`; the Ci1 arrays and switches come from its module `layout/int1_caps.py`) and signed off on
its own by `signoff/int1.toml` (kind analog). Picture written by `layout/int1_png.py` from the GDS.

![int1 layout](doc/int1_layout.png)

- Ci1 at the top: one 8 x 8 array of 80 fF units in columns P N N P N P P N (both centroids on the axis, equal
  second moments), a ring of 36 dummy units, the switches above it. The ota1 core below, mirror-symmetric about
  the same axis (P left, N right): the input pair in two rows ABBAAB / BAABBA in its own well on tail with a shorted
  dummy at each row end, matched pairs and the ib mirror interdigitated, every row in a tap ring on its rail.
- No general router: straight Metal3 tracks in channels between rows and Metal4 trunks at x positions the script
  lists; the script checks its own metal for shorts before it writes the GDS.

| check (signoff run signoff/int1.toml, 2026-12-20) | int1 | ota1 core |
|---|---|---|
| DRC (kit's KLayout deck) | no violation | no violation |
| LVS (Magic, netgen) | 140 devices and 14 ports match | 70 devices and 11 ports match |
| area | 35,304 um2 (102.3 x 345.1 um) | 18,762 um2 |
| wiring capacitance (extracted, C only) | 1,260.5 fF | 1,008.3 fF |
| int1_gain (extracted) | 0.98997 to 0.99177 | |
| planted open (`int1_layout_open`, a tail via left out) | LVS fails: caught | |

Extraction shows 26 fF from each virtual ground to its output across Ci1 (gain 0.99) and an offset of about 100 uV
per cycle from the unequal coupling of p1t and p2t into topp and topn (the switches' gate lines are not mirrored);
the calibration takes the offset out. With the drawn int1 in the converter the conv bench stopped at slow_cold, so
`signoff/zoom.toml` still simulates int1's schematic (pending: int1-in-converter; notes on the drawn int1).

## Commands

    make          # builds the controller for ngspice (d_cosim on Icarus) and converts +0.1 V once at typical on
                  # transistors after the start-up calibration; prints the code
    make test     # all that CI runs: the controller's smoke bench, the model's own tests, int1's layout, then
                  # `signoff run` on signoff/zoom.toml and signoff/int1.toml side by side (each log printed when both end)

`make test` needs `signoff`, the project's sign-off tool, installed on the machine (with ngspice 45, Icarus
Verilog 13, KLayout and the IHP SG13G2 kit under `$PDK_ROOT`). `signoff run` ends with one verdict line; only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on the pending list
`signoff/pending`, which CI prints; it is not a sign-off. `make datasheet` writes the datasheet's table of electrical characteristics from the last sign-off run
(doc/datasheet.md); `make accuracy` runs make's conversion beside the same
conversion at reltol 1e-4 and trtol 1 (hours) and prints both codes; `make plots` redraws the waveform plots.

## Simulation cost

The whole converter is 483 MOSFETs (ngspice's PSP devices from the kit, through OSDI) and the controller on Icarus.
Every MOSFET is evaluated at every Newton iteration, so the budget is counted as MOSFET evaluations per us of
converter time (architecture, "Budgets": 3.3e5). ngspice's counts are the same on every machine; seconds are not.

- The machine of 2026-12-21: conv_start (30 us, typ, the landed deck) alone took 265.6 s, 8.85 s per us (1,448
  Newton iterations and 375 accepted points per us, 6.1 ms an iteration; signoff sim, 2026-12-21). The machine
  has 8 cores under KVM; with 8 to 11 simulations running, `top` showed 16 % steal, and conv at typ ran at 10.6
  s per us against the 7.5 its iterations take alone.
- A profile of that deck (perf): the kit's PSP model 64 % of the time, the matrix 16 %, the rest ngspice.

| run (2026-12-21) | MOSFETs | Newton iterations per us | accepted / rejected points per us | MOSFET evaluations per us | s per us |
|---|---|---|---|---|---|
| landed build before the last, xtrtol 10, typ, 30 us (conv_start) | 579 | 1,685 | 422 / 49 | 9.8e5 | |
| conv, xtrtol 20, typ / fast_hot, 487 us (signoff sim) | 483 | 1,447 / 1,404 | | 6.99e5 / 6.78e5 | 10.6 / 10.3 |
| conv, slow_cold, xtrtol 25, 487 us (hand copy) | 483 | 1,354 | | 6.54e5 | 10.7 |
| conv_typ, chgtol 1e-13, start-up breakpoints, xtrtol 15, 487 us (hand copy of the signoff run folder; the deck now) | 483 | 1,283 | 342 / 8 | 6.2e5 | 10.6 |
| conv, the same step control at xtrtol 20, typ (signoff sim; not kept: it stopped at slow_cold and fast_hot) | 483 | 1,237 | 336 / 5 | 5.98e5 | 10.6 |
| make's conversion (bench one), typ, xtrtol 20, 327 us (signoff sim) | 483 | 1,446 | | 6.98e5 | 11.6 |

- conv_typ, the longest run of CI at xtrtol 7, now runs with chgtol 1e-13, breakpoints while the OTAs start
  and xtrtol 15: it ran to its end (codes -24577 and 24576, ideal -24576 and 24576). conv, one, conv_start and
  cal_pins keep the landed netlists step for step. The design note on whole-converter simulation time has every
  attempt, its counts and its stops.
- CI on the machine of 2026-12-21: the landing of e1988c6 passed in 6,668 s (111 min) on the submitting machine. A
  clean-clone run of a912021 (`.ci/run`, empty HOME, 2026-12-21, with up to three model-bench simulations of that
  session beside it for 45 of its minutes) took 100 min: sign-off's spec group 5,607 s, its faults 394 s, green.
  The sum of its runs' wall seconds (each run's log against its command file) is 592 min: the four whole-converter
  runs 360 min, offset and sar_offset 141, the other benches 64, the faults 27. On a machine three times slower the
  longest run alone (93 min there) would take about 4.5 hours.
- Room for the model bench's three transistor conversions (327 us each, about 55 min of one core each there):
  CI's critical path is conv at typ (93 min of the 100), and its cores are full for the first 50 min, so three
  more hour-long runs would push CI past its 120 minutes on a slower machine. The model bench lands without
  them (pending: model_agree); its 63 runs of about a minute fit in the idle cores beside the conversions (CI
  run of 3373aea, 2026-12-22).
- CI on the machine of 2026-12-22: a clean-clone run of 3373aea (`.ci/run`, empty HOME, nothing else running) took
  38 min 24 s, green, SIGNOFF OPEN for zoom and SIGNOFF PASS for int1. The whole-converter runs made the same
  Newton iterations per us as on the first machine (conv_typ also the same accepted and rejected points) in 37 to
  41 % of its seconds (table below). The sum of its runs' wall seconds (each run's log against its command file) is
  237 min: the four whole-converter runs 135 min, offset and sar_offset 47, the model bench 31, the other benches
  16, the faults 8, int1_gain 1; the OpenROAD flow 4 more. conv at typ (35 min) is the critical path. `make` was
  not timed on this machine.

| run (CI run of 3373aea, 2026-12-22, 487 us, schematic) | MOSFETs | Newton iterations per us | time points per us (rejected) | MOSFET evaluations per us | s per us |
|---|---|---|---|---|---|
| conv, typ, xtrtol 20 | 483 | 1,447 | 402 (23) | 6.99e5 | 4.33 |
| conv, slow_cold, xtrtol 25 | 483 | 1,354 | 383 (16) | 6.54e5 | 4.08 |
| conv, fast_hot, xtrtol 20 | 483 | 1,404 | 398 (22) | 6.78e5 | 4.23 |
| conv_typ, chgtol 1e-13, xtrtol 15 | 483 | 1,283 | 351 (8) | 6.20e5 | 3.94 |

- Missed: 3.3e5 evaluations per us (best 5.98e5, conv at typ with the charge tolerance; kept only in conv_typ);
  on the machine of 2026-12-21 also CI within 60 minutes and `make` within 20 minutes (63 min). Pending: sim-cost.
- Not run this session: `make accuracy` (the reference takes hours), cal_pins.

## Waveforms

The first 30 us on transistors at typical (bench conv_start, signoff sim 2026-12-20, schematic with estimated wire
loads, tt, 3.3 V, 27 C; `make plots` writes both pictures from that run, with matplotlib installed): the start-up
calibration samples at 7 us with the pins open and both buses at VREF/2, runs the coarse SAR in cycles 1 to 5 on
the floating top plates and finds k = 16, and starts the modulator at 14 us with DAC codes 15 and 18. With the
cdac's half-unit shift, 0 V lies in the middle of that interval: y1 steps by about +-112 mV (half of the 225 mV
interval), y2 integrates half of y1, and q alternates. The first integrator's output common mode at the end of
the first fine cycle is 1.1996 V (design review R4). The run took 323 s for 30 us (1,685 Newton iterations and
422 time points per us).

![coarse SAR](doc/conv_start_sar.png)
![fine cycles](doc/conv_start_fine.png)
