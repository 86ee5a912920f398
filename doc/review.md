# Review findings: tests and runs

One row per finding of the design review of the plan (the design-review document, findings R1 to R9), with the
test or run that shows it, the figure it gave, and its status. "Row" means a row of the sign-off configuration:
the specification's locked rows, or the project's own rows added for a finding. Every figure names its run and
whether it comes from the schematic (transistors with estimated wire loads), the model or an extracted layout.

| finding | test or run | figure | status |
|---|---|---|---|
| R1: coarse SAR needs gated phases; k arbitrary | phase_gen gated by mode (retimed on the falling edge); conv_typ and conv print k, k_ideal and k_err_max for every converted input; project rows `coarse_k_typ`, `coarse_k` hold k_err_max <= 1 | not measured: both benches are stopped by their 20-minute limit in CI (whole-converter run time, design note on simulation time); the controller's smoke bench (ideal analog, Icarus) gives the ideal k at all 10 inputs | open (listed miss) |
| R2: registered q too late or stale | q held by the quantizer's SR latch selects the code inside cdac; bench `q2dac` (quantizer, phase_gen, cdac), project row `q2dac_margin` >= 100 ns at every corner | Q2DAC_FIG | Q2DAC_STATUS |
| R3: OTA benches at a railed .op | ota1/ota2 benches take the operating point from a clocked transient and print out_cm_v and x1_v; project rows `ota1_out_cm`, `ota2_out_cm` within 1.2 +- 0.1 V at every corner | OTACM_FIG | OTACM_STATUS |
| R4: CMFB not precharged at start-up | bias reference always on, CMFB precharged while en is low; rows `ota1_cm_settle`, `ota2_cm_settle`; conv_typ and conv print y1_cm_cal_v, y2_cm_cal_v at the first fine cycle of the calibration; conv_start prints y1_cm_cal_v | CMSET_FIG | CMSET_STATUS |
| R5: calibration with a signal on the pins | cdac disconnects the pins and shorts both buses at VREF/2 from a gated rhigh divider while cal is high (cdac unit bench: both buses at 0.5998 V, pin current below 1 pA) | the run that calibrates with +1.1 V and -1.1 V on the pins is not built: it is three whole-converter calibrations (about 1 ms of transient) | open (listed miss) |
| R6: latch offset pushes m toward overload | sar_latch sized for sigma <= 7 mV; bench `sar_offset` (20 seeds, floating top plates), project row `sar_offset_sigma`; conv benches print m; the model's extreme m is pending with the model | SAROFF_FIG | SAROFF_STATUS |
| R7: margin lower in hold and reset | ota1/ota2 benches print pm_int_deg, pm_hold_deg, pm_rst_deg and the least as pm_deg (rows `ota1_pm`, `ota2_pm`) | PM_FIG | PM_STATUS |
| R8: ota1 gain at 105 C | ota1 bench at every corner and at -40, 27 and 105 C (row `ota1_gain`) | GAIN_FIG | GAIN_STATUS |
| R9: CI time | README, "Simulation time" | SIMTIME_FIG | open: the whole-converter benches do not fit in CI |
