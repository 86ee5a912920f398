# ota1: CMFB switch charge injection

- Failed: output CM stepped 12-14 mV between ph2 and ph1 and drifted for > 5 us after en rose (int1 bench, tt).
- Cause: XS2a (refresh cap to cmfb, off at ph2 end) injects its channel and overlap charge into the cmfb node; the
  CM loop holds cmfb and moves the outputs by Q/Ccm instead. A dummy on the refresh-cap island (gate ph2) made it
  worse (-8 mV on both phases): that charge is not left on the island.
- Fix: dummy XD2a (source = drain = cmfb, gate ph1) only; width from two runs (0.3u: +8 mV, 0.75u: -8 mV) -> 0.45u
  gives ph1 1.2007 V, ph2 1.1997 V. Refresh cap 100 fF (0.4 of the CM error per cycle).
- Also: CMFB pair 5u/1u left cmfb 15 mV below vcm (top-source ratio off); pair 10u/1u and top sources 9u/3u -> 1 mV.
- Superseded (common-mode start-up fix, see the note on int1's CM settling): a second refresh pair now runs on the
  other phase, the two pairs' switches cancel each other's charge, and the XD2a dummies are removed. With both
  pairs the ph1 and ph2 CM samples no longer alternate (before, they differed by about 0.7 mV; int1 unit bench, tt).
