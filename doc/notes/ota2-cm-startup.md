# ota2: CM settling after en rising (open: 2.85 us against 2 us)
- Failed: first version precharged o1p/o1n/cmfb1 to avdd; at en rising the output sinks pulled the outputs down
  650 mV before the first stage came up. Precharging o1 to the ib diode node then made the first-stage loads
  diode-connected in parallel with the ib diode (vbn fell 90 mV, so cmfb2 was precharged wrong).
- Fix so far: loads and second stage share one en-switched source (psrc), o1p/o1n/cmfb1 precharged to ib:
  deviation 167 mV, settle_us 2.85 (int2.sp, typ).
- Left: the output-sink gate charge changes when their channel forms at en, shifting cmfb2; C2/(C1+Cgate)
  then removes the error only ~40 % per cycle. Tried (reverted): sinks at L = 1 um and C2 = 197 fF, which
  moved the bias ratios (33 uA, CM 1.15 V). Next: a second C2 pair refreshed in ph2 and applied in ph1.
