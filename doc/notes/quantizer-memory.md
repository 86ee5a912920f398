# quantizer: decision depends on the previous one (open)

- Seen: with a constant +1 mV on y2 (y1 at 0), q toggled every cycle (3.3, 0, 3.3 V) in a hand run of the q2dac
  bench (tt, 27 C), where a memoryless comparator would hold q = 1. A state-dependent offset larger than 1 mV
  outweighs the input.
- Cause: not found yet (candidates: incomplete reset of the StrongArm's internal nodes within the low half of qclk,
  or kickback of the SR latch's last state into the regeneration nodes).
- Effect on the converter: a hysteresis of a few mV at the quantizer is suppressed by the second-order loop like
  an offset (the integrators absorb it), but it is not measured yet; the quantizer's small-input delay from the
  q2dac bench (1.4 ns) belongs to an unknown, larger overdrive.
