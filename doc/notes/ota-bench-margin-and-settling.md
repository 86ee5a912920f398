# ota benches: phase margin wrapped, CM settling against the last sample (resolved, design review R11, R12)

- Failed: the phase margin was taken modulo 360 (a loop at -200 deg at crossover printed 340 deg), and CM settling
  compared each sample with the last one, so a CM stuck at a rail settled "at once".
- Fix, margin: pm = 180 + phase of T at its 0 dB crossings (the first and the last falling one), the phase
  continuous (cph) from 1 Hz; a margin at or below 0 or above 180 deg, a T that does not start above and end below
  0 dB, or a configuration without its operating point prints pm_deg = -999.
- Fix, settling: the CM at the end of every phase after en must stay within 10 mV of vcm (VREF, the CM target; a
  tenth of the out_cm rows' 0.1 V band) from that sample to the end of the window; otherwise settle_us = 999.
- Shown (`signoff sim` at typ, -40, 27 and 105 C, on a patched copy of the repository, schematic, 2026-12-20):
  - tests/faults/ota1_miller_cut.patch (Miller capacitors about 0.1 pF): integrate / hold / reset margins
    35.4 / -19.4 / -20.4 deg at -40 C, 36.8 / -15.2 / -16.1 deg at 27 C, 36.7 / -12.9 / -13.6 deg at 105 C;
    pm_deg = -999 in all three. The old formula would have printed 344.8 and 343.9 deg for hold and reset at 27 C.
  - tests/faults/ota1_cmfb_tied.patch (CMFB pair's sense input on vcm): output CM at 5.99 us 0.082, 0.699 and
    1.301 V at -40, 27 and 105 C; settle_us = 999 in all three.
- Seen in the clean-clone CI run of 2026-12-20: the ota1_cmfb_tied copy printed settle_us = 999 in 8 of 9 runs;
  at fast_hot -40 C it stopped with "timestep too small" at 15.6 ns of power-up (trouble with node avdd), which
  signoff counts as no catch.
- Cause: the bench's avdd had device capacitance alone behind its 1 ohm source. With the CM loop open the outputs
  slew to a rail during the supply ramp, and the step control found no step that held avdd.
- Fix (benches/ota1_cm.sp): 2.4 pF of kit MIM decoupling on avdd. Runs of 2026-12-20 (signoff sim, schematic,
  three corners at -40, 27 and 105 C): the patched copy prints settle_us = 999 in 9 of 9 (output CM 0.026 to
  1.439 V at 5.99 us); the clean bench 0.489 us in 9 of 9 (CM error -3.7 to +4.1 mV), and 0.489 us at all eleven
  crossed corners of the note on crossed corners, ss_rc_bcs at -40 C included.
