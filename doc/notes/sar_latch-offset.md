# sar_latch: offset sigma above 7 mV

- Failed: kit mismatch run (benches/unit/sar_latch_offset.sp, mos_tt_mismatch, seeds 1-10, kickback on 2.6 pF plates)
  gave sigma(offset) = 7.7 mV (extremes +/-12.1 mV) with tail 6u/0.4u, pair 16u/0.6u, latch pmos 3u/0.8u, nmos 2u/1u.
- Tried: one device shifted at a time (20 mV gate offset or +15 nm L, nominal mos_tt, same ramp bench). Per-device sigma
  times sensitivity, per pair: pair L mismatch 4.4 mV (kit dl_mm = 3 nm per device, not scaled by area), pair Vt 2.1 mV,
  latch nmos 2.0 mV (sens. 0.29), latch pmos 1.6 mV (0.40), x1/x2 reset switches 1.3 mV (0.06); rss 5.7 mV.
- Cause: the 6u/0.4u tail passed ~1 mA, so the pair ran at large overdrive: low gm/I, little gain before the latch
  devices (their dVt reached the input x0.3-0.4), and the pair L-mismatch current error appeared at full size.
- Fix: tail 1u/2u (~40 uA, current limit), pair 24u/1u ng=6 (low overdrive; longer L cuts the dL term to 0.8 mV);
  latch devices unchanged (sensitivity now 0.04). Offset bench now ramps up and down (hysteresis).
- Result, benches/unit/sar_latch_offset.sp, seeds 1-20, typ: sigma 1.14 mV, mean -0.01 mV, -2.1 .. +1.9 mV,
  hysteresis 0.015 mV. benches/unit/sar_latch.sp: 1 mV decision 5.6 ns typ, 6.2 ns slow_cold, 5.7 ns fast_hot.
