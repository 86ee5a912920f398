# int2: step is 0.988 x g2 (0.995 with real phase edges)
- Seen: y2 step per cycle is 0.988 x (0.5 x y1) for +0.1 V and -0.2 V inputs (benches/unit/int2.sp, typ),
  while ota2's A0 is 107 dB, so finite gain accounts for < 0.01 %.
- Cause (likely, not isolated by a run): the input sampling switch and the OTA-side switch of Cs2 open together
  on ph1 (no early phase), so the input switch's signal-dependent channel charge lands on Cs2.
- Effect: a scale error of int2 only, which the loop's bound on x2 tolerates. Fix if needed: early-opening
  phase for the OTA-side switches (bottom-plate sampling).
- With ph1, ph2 and rst from AVDD drivers (2 ns edges through the kit's devices) in place of ideal pulses,
  benches/unit/int2.sp gives 0.9946 at typ (schematic, 2026-12-20): most of the 1.2 % came from the ideal edges.
