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
 VREF   --->| cal: pins open, buses shorted at VREF/2                                       |
            +--------------------------------------+----------------------------------------+
                                                   | topp/topn (float during the SAR)
                      +----------------------------+--------------------+
                      v                                                 v  p1t: to VCM, p2t: to ota1
                 sar_latch (sclk)                 int1: ota1 + Ci1 --y1--> int2: ota2 + Cs2/Ci2 --y2
                      |                                                 |                      |
                      | ls_down                        quantizer (qclk) on y2 + y1 <-----------+
                      v                                         | q (AVDD, held) --> cdac code select
            zoom_ctrl (SV, DVDD) <--------------- ls_down ------+
              SAR, code_a/code_b, CoI, two-point calibration, DOUT
                      | sg13g2 buffers + ls_up: clk, mode[2:0], code_a[5:0], code_b[5:0], cal, en, rst
                      v
            phase_gen (AVDD): ph1 ph2 p1t p1b p2t p2b sclk qclk, mode retimed on the falling edge
            bias: IBIAS diode (always on) -> ib1 (ota1), ib2 (ota2), gated by en
```

Blocks, one hand-written SPICE subcircuit a file on the kit's sg13_hv devices and cap_cmim, the reason for each
size beside the device: `cells/cdac.spice`, `sar_latch`, `ota1`, `int1`, `ota2`, `int2`, `quantizer`, `ls_up`,
`ls_down`, `phase_gen`, `bias`. Top level: `cells/zoom_adc.spice` (instances, estimated wire loads from the kit's
cparasitic, the kit's sg13g2 buffers before every ls_up, the controller through ngspice's d_cosim on Icarus).
Controller: `rtl/zoom_ctrl.sv`. Benches: plain ngspice decks in `benches/`, run by `signoff` (configuration
`signoff/zoom.toml`, which includes the specification's locked rows). Where the built design departs from the
plan's ports and timing, the note "Changes to the plan's ports and timing" says why; the review findings and their
tests are in "Review findings: tests and runs" and "Second review of the plan: cases that held"; each design
failure met on the way has its note under `doc/notes/`.

## Results

Figures from `signoff run signoff/zoom.toml` on 2026-12-19 (22:05, the full run before CI's), every block as
transistors on the schematic with estimated wire loads (nothing is drawn or extracted yet, nothing comes from a
model yet). "Pending" rows are on `signoff/pending` with their reasons.

| row | figure | limit | corners | source | status |
|---|---|---|---|---|---|
| convert_typ (-0.9 V and +0.9 V after calibration) | not measured: conv_typ stopped at its 20-minute limit (647 us need about 9 h) | 33 LSB | typ | schematic | pending |
| convert (row 1, +0.1 V) | not measured: conv stopped at its 20-minute limit | ±33 LSB | all | schematic | pending |
| ripple (row 3) | not measured: same bench | 5 LSB | all | schematic | pending |
| power (row 5) | not measured: conv_typ stopped; the block currents at typical add to about 0.65 mW (ota1 133 uA and ota2 51 uA, each with its 10 uA bias input, IBIAS 10 uA, logic and DAC a few uA; block unit benches, an estimate, not the row's figure) | 1.5 mW | typ | schematic | pending |
| ota1_gain (row 4) | 114.3 to 115.7 dB in 8 of 9 runs; fast_hot 105 C: the bench's operating point fails | 90 dB | all, -40/27/105 C | schematic | pending |
| ota1_pm (row 4) | 67.1 to 75.6 deg in 8 of 9 runs (least of integrate, hold, reset); fast_hot 105 C fails | 55 deg | all, -40/27/105 C | schematic | pending |
| ota1_cm_settle (row 4) | 0.49 to 0.99 us in 8 of 9 runs; fast_hot 27 C: the bench's start fails | 2 us | all, -40/27/105 C | schematic | pending |
| ota2_pm | 82.9 to 106.7 deg in 5 of 9 runs; 105 C and typ -40 C give no figure | 55 deg | all, -40/27/105 C | schematic | pending |
| ota2_cm_settle | 0.99 to 1.49 us | 2 us | all, -40/27/105 C | schematic | met |
| offset_raw, offset_raw_sigma (row 2, reported) | not reported by signoff: one slow_cold seed stopped at its limit; from the run logs: typ mean +436 uV, sigma 1,770 uV (20 seeds); slow_cold +331 / 1,636 uV (19); fast_hot +457 / 1,935 uV (20) | reported | all, 20 seeds | schematic | not measured |
| offset_cal, inl, noise, model_agree (rows 2, 6, 7) | the model is not built | | | model | pending |
| logic_bench, logic_reset, flow_route, flow_setup, flow_hold | not built | | | | pending |
| q2dac_margin (review R2) | 505.8 to 506.7 ns (qclk to the code at the switch gates: 1.3 to 1.4 ns) | 100 ns | all | schematic | met |
| sar_offset_sigma (review R6) | 1.69 mV, worst corner's sigma of 20 seeds | 7 mV | all, 20 seeds | schematic | met |
| ota1_out_cm, ota2_out_cm (review R3) | ota1 1.1936 to 1.2040 V, ota2 1.1905 to 1.2064 V where measured; fast_hot runs fail | 1.2 ± 0.1 V | all | schematic | pending |
| coarse_k_typ, coarse_k (review R1) | not measured: conversion benches stopped | 1 code | | schematic | pending |

The whole converter does convert on transistors: the first 30 us at typical are under "Waveforms" below.

## Commands

    make          # builds the controller for ngspice (d_cosim on Icarus) and converts +0.1 V once at typical on
                  # transistors after the start-up calibration; prints the code (see "Simulation time")
    make test     # all that CI runs: the controller's smoke bench, then `signoff run` on signoff/zoom.toml

`make test` needs `signoff`, the project's sign-off tool, installed on the machine (with ngspice 45, Icarus
Verilog 13 and the IHP SG13G2 kit under `$PDK_ROOT`). `signoff run` ends with one verdict line; only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on the pending list
`signoff/pending`, which CI prints; it is not a sign-off.

## Simulation time

Measured on this machine (8 cores, ngspice 45, one thread a run, several simulations sharing the machine):

| what | time | run |
|---|---|---|
| whole converter on transistors, tt, 3.3 V, 27 C | 51 s of ngspice per us of converter time: about 2.3 h per 160 us conversion | `make plots` (bench conv_start, the first 30 us: 1,532 s), 2026-12-19 |
| `make` (calibration, then one +0.1 V conversion: 487 us) | about 7 h, estimated from that rate; not run to its end here | |
| conv_typ and conv (647 us each) | about 9 h each, estimated; CI stops them at their 20-minute limit | |
| the block benches (ota1, ota1_cm, ota2, ota2_cm, offset, sar_offset, q2dac) | 0.5 to 3 min per run at typical | signoff sim at typ, 2026-12-19 |
| `make test` (CI): the smoke bench and the full `signoff run` | 55 min 38 s wall, 413 CPU-min on 8 cores (the 30-minute aim is missed); ends SIGNOFF OPEN | `.ci/run` on a clean clone, 2026-12-19 23:03 (the full run of 22:05 took 54 min) |

The plan's budget was 4 minutes per conversion (design review R9): the whole converter is about 35 times slower.
Why, and what was tried, is in the design note "Whole-converter transient: hours, not minutes, per conversion":
about 740 PSP MOSFETs at about 10 us per evaluation, and about 1,000 time points per us, nearly all of them in
the 20 ns after each clock edge. The rows that only the whole converter can show (convert_typ, convert, ripple,
power and the review rows on k) therefore stay on the pending list.

## Waveforms

The first 30 us on transistors at typical (bench conv_start, schematic with estimated wire loads, tt, 3.3 V,
27 C; `make plots` writes both pictures from that run): the first calibration conversion samples at 7 us, runs the
coarse SAR in cycles 1 to 5 (trials 16, 24, 20, 18, 17 on the floating top plates; the latch finds k = 16 for the
shorted input, which the calibration then forces to 15), and starts the modulator at 14 us with DAC codes 14 and
17. y1 steps by +150.0 mV (q = 0) and -75.0 mV (q = 1) in every one of the 16 fine cycles run, as the zoomed DAC
predicts (3 coarse LSB = 225 mV, m = 2/3), y2 integrates half of y1, and q averages 11/16 = 0.69 over those cycles
against m = 2/3. The output common mode of the first integrator
at the end of the first fine cycle is 1.1996 V (design review R4).

![coarse SAR](doc/conv_start_sar.png)
![fine cycles](doc/conv_start_fine.png)

