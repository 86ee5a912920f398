# Whole-converter transient: hours, not minutes, per conversion

- Failed: the plan's budget of at most 4 minutes of ngspice per 160 us conversion (architecture, "Budgets";
  design review R9). The first whole-converter runs (cells as handed back, tt, 3.3 V, 27 C, ngspice 45, one
  thread) took 683 s for the first 8 us: 20,346 time points, 65,937 Newton iterations (run folder
  /tmp/lead/sp/C, a scratch copy of conv_typ cut to 8 us; not committed).
- Cause: about 740 MOSFETs, each a PSP 103 OSDI instance costing about 10 us per evaluation (measured on 404 idle
  hv inverters: 3.9 ms per Newton iteration), so about 9 ms per iteration; and about 1,700 time points per us,
  all of them at the clock edges, where some 30 logic nodes switch in sequence (level shifters, phase generator
  delay chains, latches, DAC drivers), each edge taking 50 to 120 points at reltol = 1e-4.
- Tried: reltol 1e-3 halves the points of the phase generator alone (4,037 to 1,658 in 5.3 us, edges within
  0.05 ns of the 1e-4 run) but stalls the power-up ("timestep too small" at 0.16 us); trtol 10 to 40 and chgtol
  either changed nothing or stalled; bypass = 1 does not act on OSDI devices (same 6,052 iterations).
- Fix so far: power-up at reltol 1e-4, then reltol 1e-3 from 1.5 us on (ngspice stop / resume); a largest step of
  50 ns between edges; the unused complement output inverter of ls_up removed (38 devices). The conversion benches
  still take far longer than CI allows; see the README for the measured times and the pending list for the rows.
