# Whole-converter transient: hours, not minutes, per conversion

- Failed: the plan's budget of at most 4 minutes of ngspice per 160 us conversion (architecture document,
  "Budgets"; design review R9). Scratch copies of the conv_typ deck cut short (cells as handed back, tt, 3.3 V,
  27 C, ngspice 45, one thread, 6 to 8 other simulations on the machine): the first 8 us took 683 s (20,346 time
  points, 65,937 Newton iterations) at reltol 1e-4.
- Cause: about 740 MOSFETs, each a PSP 103 OSDI instance costing about 10 us per evaluation (measured on 404 idle
  hv inverters: 3.9 ms per Newton iteration), so about 9 ms per iteration; and about 1,550 time points per us,
  95 % of them in the 20 ns after each clock edge, where some 30 logic nodes switch one after the other (level
  shifter, phase generator delay chains, DAC drivers, latches), each transition taking 50 to 150 points.
- Tried: trtol 10 to 40 and chgtol either changed nothing or stalled ("timestep too small"); bypass = 1 does not
  act on OSDI devices (same 6,052 iterations); reltol 1e-3 with the supplies ramped from zero stalled at 0.16 us;
  switching reltol to 1e-3 after the power-up with ngspice's stop / option / resume had no effect on the step
  count (the per-edge counts stayed those of 1e-4).
- Fix so far: reltol 1e-3 from the start with the supplies on at t = 0 (uic, RST_N low): 6,168 points for the first
  6 us against 9,668 at 1e-4, about 49 s per us of converter time; a largest step of 50 ns between edges; the unused
  complement output inverter of ls_up removed (38 devices). That is still about 2 h per conversion, about 9 h for
  a conv bench (647 us): CI stops them at their 20-minute limit, and the rows they carry stay pending.
- Next: fewer devices switching in sequence at each edge (phase generator, DAC drivers, level shifters), fewer
  devices in all, and a measured accuracy check of reltol 1e-3 against 1e-4 on the integrator's charge steps.
