# int2: step is 0.988 x g2
- Seen: y2 step per cycle is 0.988 x (0.5 x y1) for +0.1 V and -0.2 V inputs (benches/unit/int2.sp, typ),
  while ota2's A0 is 107 dB, so finite gain accounts for < 0.01 %.
- Cause (likely, not isolated by a run): the input sampling switch and the OTA-side switch of Cs2 open together
  on ph1 (no early phase), so the input switch's signal-dependent channel charge lands on Cs2.
- Effect: a scale error of int2 only, which the loop's bound on x2 tolerates. Fix if needed: early-opening
  phase for the OTA-side switches (bottom-plate sampling).
