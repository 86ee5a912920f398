# Review findings: tests and runs

One row per finding of the design review of the plan (the design-review document, findings R1 to R9), with the
test or run that shows it, the figure it gave, and its status. "Row" means a row of the sign-off configuration:
the specification's locked rows, or the project's own rows added for a finding. Every figure names its run and
whether it comes from the schematic (transistors with estimated wire loads), the model or an extracted layout.

| finding | test or run | figure | status |
|---|---|---|---|
| R1: coarse SAR needs gated phases; k arbitrary | phase_gen gated by mode (retimed on the falling edge); conv_typ and conv print k, k_ideal and k_err_max for every converted input; project rows `coarse_k_typ`, `coarse_k` hold k_err_max <= 1 | not measured: both benches are stopped by their 20-minute limit in CI (whole-converter run time, design note on simulation time); the controller's smoke bench (ideal analog, Icarus) gives the ideal k at all 10 inputs | open (listed miss) |
| R2: registered q too late or stale | q held by the quantizer's SR latch selects the code inside cdac; bench `q2dac` (quantizer, phase_gen, cdac), project row `q2dac_margin` >= 100 ns at every corner | 505.8 to 506.7 ns at typ, slow_cold and fast_hot (qclk to the code at the switch gates 1.3 to 1.4 ns), full signoff run 2026-12-19, schematic | met |
| R3: OTA benches at a railed .op | ota1/ota2 benches take the operating point from a clocked transient and print out_cm_v and x1_v; project rows `ota1_out_cm`, `ota2_out_cm` within 1.2 +- 0.1 V at every corner | ota1 1.1936 to 1.2040 V, ota2 1.1905 to 1.2064 V over the runs that finished; ota1's first-stage outputs 0.81 V at typical; the fast_hot runs of both benches fail (operating point / crossover), full signoff run 2026-12-19, schematic | open (listed miss: bench fails at fast_hot) |
| R4: CMFB not precharged at start-up | bias reference always on, CMFB precharged while en is low; rows `ota1_cm_settle`, `ota2_cm_settle`; conv_typ and conv print y1_cm_cal_v, y2_cm_cal_v at the first fine cycle of the calibration; conv_start prints y1_cm_cal_v | ota1 0.49 to 0.99 us in 8 of 9 runs (fast_hot 27 C: the bench's start fails), ota2 0.99 to 1.49 us in 9 of 9, full signoff run 2026-12-19; y1 common mode at the end of the first fine cycle 1.1996 V (conv_start at typ); y1/y2_cm_cal_v of conv and conv_typ not measured (stopped) | ota2 met; ota1 open (listed miss) |
| R5: calibration with a signal on the pins | cdac disconnects the pins and shorts both buses at VREF/2 from a gated rhigh divider while cal is high (cdac unit bench: both buses at 0.5998 V, pin current below 1 pA) | the run that calibrates with +1.1 V and -1.1 V on the pins is not built: it is three whole-converter calibrations (about 1 ms of transient) | open (listed miss) |
| R6: latch offset pushes m toward overload | sar_latch sized for sigma <= 7 mV; bench `sar_offset` (20 seeds, floating top plates), project row `sar_offset_sigma`; conv benches print m; the model's extreme m is pending with the model | 1.69 mV, worst corner's sigma of 20 seeds (full signoff run 2026-12-19, schematic); m of the converted inputs not measured (conversion benches stopped); m of the first calibration's first 16 fine cycles 11/16 against 2/3 (conv_start) | met for the latch; m open |
| R7: margin lower in hold and reset | ota1/ota2 benches print pm_int_deg, pm_hold_deg, pm_rst_deg and the least as pm_deg (rows `ota1_pm`, `ota2_pm`) | ota1: integrate / hold / reset 70.4 / 77.8 / 74.8 deg at typical 27 C, least 67.1 deg over 8 of 9 runs; ota2: 96.4 / 105.2 / 100.0 deg at typical 27 C, 5 of 9 runs give a figure (full signoff run 2026-12-19; typical split from the block bench run of 2026-12-19) | open (listed miss: runs without a figure) |
| R8: ota1 gain at 105 C | ota1 bench at every corner and at -40, 27 and 105 C (row `ota1_gain`) | 114.3 to 115.7 dB in 8 of 9 runs; fast_hot 105 C: the bench's operating point fails (full signoff run 2026-12-19, schematic) | open (listed miss) |
| R9: CI time | README, "Simulation time" | 51 s of ngspice per us of converter time (conv_start, typ): about 2.3 h per conversion against the 4-minute budget; the CI run's time is in the README | open: the whole-converter benches do not fit in CI |
