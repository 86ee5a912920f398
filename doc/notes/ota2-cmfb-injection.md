# ota2: CMFB offset from switch charge injection
- Failed: output CM sat at 1.36 V (then 1.28 V) instead of 1.2 V; supply current 67 uA instead of ~47 uA.
- Cause: charge injected by the CMFB switches on the floating cmfb1/cmfb2 nodes at the end of ph2 left 80 mV on
  the CMFB1 capacitors (second stage then ran ~1.7x its current) and 70 mV on the CMFB2 capacitors (both SC loops
  have unity gain from held offset to CM error).
- Fix: switches halved (0.5 um), C2 raised to 100 fF in both loops, one dummy switch on each of cmfb1 and cmfb2
  clocked in antiphase. Result (benches/unit/int2.sp, typ): o1 offset 8 mV, output CM 1.218 V, 47 uA.
