# offset and sar_offset: mismatch seeds near their 10-minute limit (resolved)

- Failed: in the full sign-off run of 2026-12-19 one slow_cold seed of offset stopped at the bench's 10-minute
  limit. Run alone (signoff sim, slow_cold, seeds 1 and 2, one at a time, 2026-12-20), a seed took 6.5 and
  7.5 min; signoff runs up to eight seeds at once, on a machine shared with other simulations.
- Cause: the matrix factorisation, not the devices. A hand copy of slow_cold seed 1 run to 1.2 us (rusage): 204 s,
  of which 151 s factoring (Sparse 1.3; 3,399 equations, 18,245 nonzeros before fill-in, 31,726 after) and 41 s
  loading devices. The cdac's 64 units tie every bottom-plate node to the two top plates.
- Fix: `.options klu` in offset, sar_offset and q2dac. The same seed 1 ran the whole 3.6 us in 62 s (factoring
  4.4 s) with the same vos_uv to 0.1 uV (-1613.8). q2dac at typ: 76 s instead of 114 s, the same figures to 0.01 ns.
- Fix: `rshunt=1e12` (1 Tohm from every node). The operating point at t = 0 failed on a capacitor-only node
  (xint1.xota.san) and each run started from ngspice's fall-back. With rshunt it solves; slow_cold seed 1 moved by
  0.01 uV.
- Fix: 1 pF of pad and wire on the IBIAS pin (kit cparasitic, an estimate). With KLU, 3 of about 450 runs stopped
  with "timestep too small" at node ibias, which only the ideal current source and MOS gates touched: at 12 ns
  and at 23 ns of the supplies' ramp (offset slow_cold seed 2, sar_offset slow_cold seed 19) and 7 ns after a
  near-threshold latch decision (sar_offset slow_cold seed 2). With the pad capacitance the same runs pass, by hand.
  A DC IBIAS in place of the ramp, a clock held low until the supplies were up, and a largest step of 2 ns each
  moved or removed one of those stops but not the others.
- Tried: `uic` (all nodes from 0 V, no operating point): the y1 common mode drifted 210 mV between the two samples
  (ota1's CMFB capacitors start empty); dropped. reltol 1e-3 (with Sparse): the slow_cold seed 1 run aborted
  (gmin and source stepping failed).
- sar_offset now runs its phases through ls_up and phase_gen at 1 MHz, as the converter does (before: p1t, p1b,
  p2b and sclk from AVDD sources). A run is five clock edges after power-up, about 300 time points each; a step of
  up to 10 ns between edges; 7 halvings of -20..+20 mV in place of 8 of -30..+30 mV. A seed takes 4 to 5 min, about
  six times the old bench's 41 s: the phase generator, five edges and the cdac's drivers at every edge.
- Results: see the table below (signoff sim, schematic).
