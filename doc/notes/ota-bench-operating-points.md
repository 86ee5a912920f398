# ota benches: no operating point at some corners (resolved, design review R10)

- Failed: the ota1 bench printed no figure at fast_hot 105 C, ota2 at 105 C and typ -40 C, ota1_cm at fast_hot 27 C
  (the sign-off run of 2026-12-19; `signoff sim` of ota1 at fast_hot 105 C and ota2 at typ -40 C on 2026-12-20
  again: "Transient op failed, timestep too small", node voltages NaN).
- Cause: one operating point for the whole deck: the transient circuit with en low (nodes between two off devices,
  such as ota1's pp, set only by leakage), four AC copies and three disabled int2 loads, solved together. Hand runs
  of the new benches then met three more causes, each alone enough to stop Newton (gmin and source stepping fail,
  and ngspice's transient op is no answer there: it leaves the 1e12 H DC paths open):
  - an evaluating quantizer latch as a load: two DC solutions (ota2, reset configuration, typ -40 C);
  - a disabled int2 cell as ota1's load: its OTA's nodes set by leakage (typ 105 C);
  - the reset switches closing the OTA's DC loop, and max/min clamps on the DC paths (typ 27 C, slow_cold -40 C).
- Fix (benches only, no cell changed):
  - the transient circuit's supplies, VREF, IBIAS and inputs ramp from 0 V in 50 ns, so its DC solution is every
    node at 0 V, and the AC copy's sources sit at 0 V until the AC runs: each circuit is solved alone;
  - one AC copy of the integrator network, set by its phase lines to integrate, hold or reset, with its own
    operating point each time; a run whose phase lines do not match the configuration prints pm_deg = -999;
  - the copy's loads: int2's sampling network (not a disabled int2), the quantizer in reset (about 3 fF less on
    each line than evaluating); 1 F in series with the reset switches in the AC runs (1 fF in the transient, where
    1 F stopped the run), soft tanh clamps on the output-to-input DC paths, none on the CM path;
  - rshunt 1e12 on every node, and 100 kohm on the bias cell's unused output.
- Result (`signoff sim`, 2026-12-20, schematic): ota1, ota1_cm, ota2 and ota2_cm print every figure at typ,
  slow_cold and fast_hot, each at -40, 27 and 105 C; 9 to 52 s a run.
