# sar_latch: offset sigma above 7 mV

- Failed: kit mismatch run (benches/unit/sar_latch_offset.sp, mos_tt_mismatch, seeds 1-10, kickback on 2.6 pF plates)
  gives sigma(offset) = 7.7 mV (mean 0.3 mV, extremes +12.1 / -12.1 mV) with pair 16/0.6, latch pmos 3/0.8, nmos 2/1.
  The first sizing (pair 12/0.5, pmos 2/0.4, nmos 1/0.45) gave rms 5.7 mV over 6 seeds (seed draws not comparable).
- Cause (not yet isolated): the pair alone is 2.1 mV by Pelgrom; the rest comes from the latch devices, most likely the
  cross-coupled nmos, which decide while the outputs rise from 0 V to their threshold with little gain before them.
- Open: find the dominant device with one-device-at-a-time mismatch runs; candidates are larger latch nmos, or a
  preamp-free fix such as resetting o1/o2 and x1/x2 differently. Not fixed in this cut.
