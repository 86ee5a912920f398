# ls_up without its output inverter: the clock line (resolved)

- What: ls_up lost its output inverter (6 to 4 MOSFETs; `out` is the cross-coupled node, its rise set by the weak
  0.3/1 um pmos). Unit bench (schematic, 2026-12-21): worst delay 6.75 ns (ss, 3.0 V, 105 C, wcs) against the
  20 ns budget, full swing, at most 0.32 nA at rest; the rising edge takes 9 to 12 ns (10 to 90 %) on 70 fF.
- Failed: with the clock through the same cell, the whole converter stopped with "timestep too small" at
  4.018 us, 18 ns after a rising edge (hand copy of the conv_start run folder, typ, xtrtol 10, 0.5 ns grid,
  2026-12-21). Cause: the slow clock edge delays every phase by about 5 ns, so phase_gen's second tap (c2) and the
  bottom-plate switching after it fall outside the 16 ns of 0.5 ns breakpoints that keep ngspice's attempts short
  near each edge (design note on whole-converter simulation time). q2dac also showed it: qclk 8 ns later.
- Fix: the clock keeps the core with its output inverter, as the cell `ls_clk` (1 ns edges, as before); the 18
  other lines, which change only around the coarse search, take the 4-device ls_up. The same deck then ran 17 us,
  and 60 us at every corner at xtrtol 20.
