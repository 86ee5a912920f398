# phase_gen on an RC delay line (tried, not applied)

- What: phase_gen rebuilt with 64 MOSFETs instead of 96 (commit "phase_gen with an RC delay line", reverted in the
  next): each delay tap a 50 kohm rppd into the 167 fF MIM capacitor and a squaring inverter, the phases decoded
  from clk, c1 and c2 with pass-gate outputs, three 5-device mode latches. Unit bench (schematic, 2026-12-20 and
  21): least gap 6.64 / 7.63 / 5.26 ns at typ / slow_cold / fast_hot and 5.23 ns at the worst crossing (ff, 3.6 V,
  -40 C, bcs), against 3.57 ns for the landed cell there; q2dac margin 503.5 to 505.6 ns.
- Failures met on the way, each fixed in that cell: with the write enable at the foot of the smp latch's
  pull-down stacks, sb dipped by 1.56 V whenever the held bit changed (enable moved to the top); with the x and r
  latches dropped, p2t and sclk blipped to 0.5 to 1.0 V when the mode bits changed with the clock edge (cheap
  latches kept); a 1 um pass nmos on p2t let x rise to 4.0 V at ff, 3.6 V (halved: 3.76 V); c2 undershot to
  -0.63 V at fast_hot (its squaring inverter doubled: -0.34 V).
- Failed: in the whole converter (hand copies, xtrtol 20, 0.5 ns grid, 2026-12-21) the run stopped with
  "timestep too small" at 1.519 us at slow_cold; fast_hot ran 60 us at 1,415 Newton iterations per us, against
  1,407 with the landed cell. The steps near each edge are set by the two delay events, D and 2D, which remain, so
  32 fewer MOSFETs bought no fewer iterations. Not applied; the crossing's gap stays pending (crossed-phase_gen-gap).
- Not run: mismatch on the new latches (the input latches pass a high at 1.7 V against a 1.1 V threshold at ss,
  3.0 V, -40 C), layout parasitics.
