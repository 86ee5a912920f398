# int1 layout: Ci1 arrays and switches (layout/int1_caps.py)

- Drawn: the 64 Ci1 units as one 8 x 8 array in columns P N N P N P P N (mirror about x = 0 swaps P and N; both
  centroids on the centre, equal second moments), a ring of 36 dummy units with both plates on vss, and the six
  switches above the array. Top plates (gn, gp) leave on TopMetal1, bottom plates (outp, outn) on Metal5; both
  pass under the dummy rows on Metal4. Each bus pair crosses once at x = 0 (one net on a Metal3 link, the other
  jogs on Metal4); the two routes have equal length.
- Failure, first LVS (signoff run signoff/zz_caps.toml --only drc,lvs, a scratch configuration, 2026-12-20):
  topp shorted to topn and to vcm. Cause: the Metal1 bar joining the drains of XS1p and XS1n reached the far
  source strips (gate centre plus, not minus, the strip offset). Fix: the bar ends on the near strips.
- Result, extracted (same command with pex, 2026-12-20): DRC 0 errors (also the kit's run_drc.py without
  density, one thread), LVS 70 devices and 11 ports match; signoff's LVS drops the 36 shorted dummies.
- Coupling between the virtual grounds (extracted, Magic, "c"): gn-gp 20.4 fF with 0.6 um between columns,
  15.2 fF with 1.6 um, which we keep (cell 98.9 x 119.7 um). The rest: gn-outp and gp-outn 25.7 fF (in parallel
  with Ci1), gn-outn and gp-outp 2.4 fF, gn and gp to vss 28 fF, outp-outn 13.5 fF.
