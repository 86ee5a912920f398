# quantizer: decision depends on the previous one (closed)

- Seen: with a constant +1 mV on y2 (y1 at 0), q toggled every cycle (3.3, 0, 3.3 V) in a hand run of the q2dac
  bench (tt, 27 C), where a memoryless comparator would hold q = 1. A state-dependent offset larger than 1 mV
  outweighed the input.
- Measured (hand runs of the quantizer alone, schematic, 2026-12-20; y2 primed to +-20 mV, then the threshold
  found after each decision): the threshold was +1.2 mV after a 1 and -1.2 mV after a 0 at tt 27 C, +-0.55 mV at
  ss 3.0 V -40 C and +-1.9 mV at ff 3.6 V 105 C. With a 2 ns clock edge it did not show (0.2 mV steps): the
  qclk that phase_gen drives rises in about 0.5 ns, and the whole decision is over 0.54 ns after it
  (benches/unit/quantizer.sp, t_dec_ns).
- Ruled out: incomplete reset (at every qclk rise da, db, oa and ob sit at 0 V and ts at 1.99 V whatever the last
  decision, in the q2dac waveforms); a pair or load imbalance gives a fixed offset, not one that follows q.
- Cause: kickback of the SR latch's state into the regeneration nodes. Each NAND of the latch had its input NMOS
  (gate nb or na) above the feedback NMOS. The middle node of the stack sat at vss in one held state and floated
  near AVDD - Vt in the other, so the load on na and nb, and the charge they draw while falling, depended on the
  last decision. na and nb start to fall while oa and ob are still racing, and the output inverters' gate-drain
  capacitance carries the difference back into oa and ob: the side that lost last time sees the lighter load and
  wins. With the SR latch replaced by equal fixed loads the memory went below 0.2 mV (hand run, tt).
- Fix (cells/quantizer.spice): each NAND's input NMOS at vss and the feedback NMOS above it (XMs3/XMs4, XMs7/XMs8).
  The middle node is at vss in both held states. Same devices and sizes, no static current.
- Result, schematic, 2026-12-20 (signoff sim): q2dac holds y2 at +1 mV for two cycles and -1 mV for two and prints
  q_wrong = 0 at typ, slow_cold and fast_hot. benches/unit/quantizer_offset.sp (threshold after a 1 less that after
  a 0, bracket 0.23 mV, nominal): mem_mv 0 at all three corners; with the old order restored on a copy of the
  repository, 2.58 mV at typ, 1.17 mV at slow_cold and 3.98 mV at fast_hot, and q2dac printed q_wrong = 4 and
  margin_ns = -999 at typ and at fast_hot.
- Later, 48 fF on oa and ob (regeneration over a few ns; design note on whole-converter simulation time) also
  damp the kickback: with the old order restored on a copy, q2dac prints q_wrong = 0 at typ and fast_hot (margin
  503.11 and 502.98 ns, signoff sim, 2026-12-20, schematic). The old order is therefore no planted fault for
  q2dac any more, and it was dropped as one; its memory with the capacitors was not measured.
- The coarse latch (cells/sar_latch.spice) already has each NOR's input PMOS at the rail; its hysteresis was
  0.015 mV (doc/notes/sar_latch-offset.md).
