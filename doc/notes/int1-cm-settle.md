# int1: output CM settling after en rises (resolved)

- Failed: settle_us 4.0 at tt (limit 2 us, int1.sp); at ss, 3.0 V, -40 C the outputs stayed at 3.0 V until rst fell.
- Cause: ~11 mV of CM charge error on the 150 fF sense caps at en (XEcm's channel charge ~9 mV, plus the channel the
  CMFB pair forms), removed 0.4 per cycle; and x1 held at vss let the outputs rise to 2.0-2.2 V at en, which in reset
  at 3.0 V starved the PMOS input-pair tail (40 mV across it).
- Fix (ota1): dummy XDcm on cmfb; CMFB pair L 0.45 um; second refresh pair (vcm in ph2, applied in ph1), sense/refresh
  100/200 fF: 2/3 of the error removed every phase; x1 held at vcm with en-switched driver sources (gate en delayed).
- Result: settle_us 0.98 tt, 1.48 ss (0.98 at reltol 1e-5; 1e-4 adds charge error in the start-up dip), 0.48 ff;
  ota1.sp tt: A0 114.9 dB, PM 70.0 deg (62.3 at ff), CM 1.199 V, 133 uA.
