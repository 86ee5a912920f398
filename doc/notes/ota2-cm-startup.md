# ota2: CM settling after en rising (resolved)
- Failed: settle_us 2.85 at tt with an ideal always-on ib; with the bias cell (ib2 off while en is low, as in the
  converter) the CM started 400 mV high and took ~7 us. The old metric also counted the 150-190 mV ph1-edge CM kick.
- Cause: CMFB2's working charge (vcm - vbn) needs the bias current, off while en is low; then the sinks' channel
  forming at en and a 0.4-per-cycle refresh.
- Fix: one switched-capacitor CMFB as in ota1 (50 fF sense caps, NMOS pair against vcm, PMOS diode setting the
  first-stage loads, sinks from vbn, CMFB1 removed): precharge needs vcm only; two 100 fF refresh pairs (ph1, ph2).
  int2.sp: ib from the bias cell, CM sampled at the phase ends.
- Result (int2.sp): settle_us 0.49 tt, 0.49 ss, 0.99 ff; ota2.sp tt: A0 106.5 dB, PM 95 deg (65.9 at ff),
  CM 1.198 V, 50.8 uA.
