# Crossed corners (issue "Crossed corners", outside CI)

- What: each block's shortest bench once at the crossings that the specification's ranges allow, outside CI. The
  locked corners stay as they are. Runs of 2026-12-20, 13:39 to 14:52, schematic with estimated wire loads. None
  of the figures comes from a model or an extracted layout.
- How: `signoff sim signoff/zz_cross.toml BENCH --corner NAME [--at temp=T] -j 1|2`. The scratch configuration
  (git-ignored) is signoff/zoom.toml plus the corners below. The unit decks of benches/unit/ were run by hand with
  ngspice 45, on scratch copies, one folder a corner, whose corner lines (.lib, .temp, vdd_a, vdd_d) were
  changed. Nothing in cells/ or benches/ was changed.

| corner | MOS | AVDD | DVDD | T | res/cap |
|---|---|---|---|---|---|
| sf_cold, fs_cold | sf, fs | 3.0 V | 1.08 V | -40 C | typ |
| sf_hot, fs_hot | sf, fs | 3.6 V | 1.32 V | 105 C | typ |
| ff_low_hot | ff | 3.0 V | 1.08 V | 105 C | typ |
| ss_high_cold | ss | 3.6 V | 1.32 V | -40 C | typ |
| ff_rc_wcs | ff | 3.6 V | 1.32 V | 105 C | wcs |
| ss_rc_bcs | ss | 3.0 V | 1.08 V | -40 C | bcs |
| ls_ss, ls_sf | ss, sf | 3.6 V | 1.08 V | -40 C | typ |

## Results

Figures are those the benches printed. "no figure" means that signoff judged the run void.

| bench (block) | crossings met | misses |
|---|---|---|
| ota1 (int1, ota1, bias) | 7 of 8. A0 113.9 to 115.9 dB, pm 68.4 (sf_hot) to 82.9 deg, out_cm 1.1973 to 1.2032 V, 134 to 137 uA | ss_high_cold: no figure. The reset configuration's operating point fails and the AC after it hung until the 10-minute limit |
| ota1_cm | 7 of 8. 0.489 us, CM error at 5.99 us -2.8 to +3.2 mV | ss_rc_bcs: "timestep too small" at 5.0116 us, no figure |
| ota2 (int2, ota2, bias) | 6 of 8. A0 104.2 to 110.4 dB, pm 80.5 (fs_hot) to 113.6 deg, out_cm 1.1984 to 1.2049 V | fs_cold: transient stopped at 1.0116 us, out_cm_v = 999 (pm 112.3 printed). ss_rc_bcs: reset configuration has no operating point, run void; the bench still printed pm_deg = 95.7 |
| ota2_cm | 8 of 8. 0.489 us | none |
| q2dac (quantizer, phase_gen, ls_up, ls_down, cdac code select) | 10 of 10, ls_ss and ls_sf included. q_wrong = 0, margin 502.1 to 504.2 ns, qclk to code 2.04 to 2.90 ns | none |
| sar_offset (sar_latch), --samples 0 | 8 of 8. vos_mv 0.090 to 0.132, the threshold bracketed (nominal: checks function, not sigma) | none |
| offset (cdac + int1), --samples 0 | 7 of 8. vos_uv -3.6 to -4.8, y1 CM 1.1972 to 1.2031 V | ss_high_cold: "timestep too small" at 9.38 ns (node ibias, power-up), vos_uv = 999 |
| unit ls_up (no row; budget <= 20 ns) | 10 of 10. td_max 0.97 (ls_sf) to 1.47 ns (ff_low_hot); ls_ss 1.12 ns; full swing; static current <= 0.5 nA | none |
| unit ls_down (budget <= 10 ns) | 8 of 8. 1.34 to 2.06 ns | none |
| unit phase_gen (budget gap >= 5 ns) | 7 of 8. gaps 5.06 (sf_cold, p2b lag) to 7.85 ns. No overlap: ph1/ph2 <= 7 mV, p1b/p2b <= 12 mV. sclk and p2t at their cycles | ss_high_cold: ph1-to-ph2 gap 4.64 ns, p2b lag 4.58 ns |
| unit cdac (no row) | 8 of 8, as at typ. Code 16 -29.3 mV, 32 -57.7 to -58.0 mV (the designed half-unit shift and top-plate attenuation), gain 0.9761 to 0.9763, settling 0.21 to 0.35 uV | none |

Locked corners for comparison, same unit decks on the same day: phase_gen gap12 5.55 / 6.16 / 5.22 ns (typ / slow_cold /
fast_hot), ls_up 1.18 / 1.27 / 1.19 ns, ls_down 1.54 / 2.13 / 1.30 ns.

Run times in wall seconds, two of our runs at a time on a shared machine (about 8 runs on 8 cores): ota1 46 to
56 s (ss_high_cold stopped by the 10-minute limit), ota1_cm 23 to 32 s, ota2 18 to 28 s, ota2_cm 11 to 15 s.
q2dac 44 to 65 s of analysis (ss_high_cold: 7,604 time points, 23,756 Newton iterations). sar_offset 171 to 231 s
(ss_high_cold: 19,337 points, 69,174 iterations). offset 53 to 131 s. Unit decks: ls_up 3 to 7 s, ls_down 1 to 2 s,
phase_gen 31 to 49 s, cdac 72 to 101 s.

## Failures: causes and fixes

### phase_gen: the non-overlap gap under 5 ns at high AVDD and cold (a design miss)
- Seen: ss, 3.6 V, -40 C gives a ph1-to-ph2 gap of 4.64 ns and a p2b lag of 4.58 ns. Extra hand runs beyond the list
  give 3.92 ns at ff, 3.6 V, -40 C, and 3.61 ns with cap bcs added.
- Cause: D is set by a long-L inverter charging XC1 and XC2 (167 fF). Its current rises with AVDD and with the
  mobility at cold, so the shortest D is at high AVDD and cold, not at fast_hot (5.22 ns), where the cell's comment
  sizes it. The locked corners never pair 3.6 V with -40 C.
- Fix proposed (cells/phase_gen.spice, not applied): XC1 and XC2 at w = l = 13.2 um (about 261 fF). Tried on a copy
  (a scratch copy of the cell, unit deck). Gap12 / gap21 / p1b lag / p2b lag in ns: ff 3.6 V -40 C
  bcs 5.21 / 5.25 / 5.76 / 5.20, ss_high_cold 6.77 / 7.06 / 7.42 / 6.71, typ 8.10 / 8.73 / 8.84 / 8.13, slow_cold
  9.02 / 8.75 / 9.76 / 8.90, fast_hot 7.57 / 8.60 / 8.36 / 7.80. At 220 fF (w = l = 12.1 um) ss_high_cold gives
  5.85 ns, but ff 3.6 V -40 C bcs gives only 4.52 ns. The phases lose 3 to 4 ns of their 486 ns. For q2dac with
  this cell, see "Trial runs at the locked corners". It was not run in the whole converter. A later attempt, an RC
  delay line, reached 5.23 ns at the worst crossing but stopped the whole converter (note on phase_gen's RC delay
  line).

### ota1, ota2: the reset configuration's AC operating point (bench)
- Seen: ota1 at ss_high_cold and ota2 at ss_rc_bcs. Gmin and source stepping fail in the reset configuration, with
  every node NaN ("trouble with node avcm"). The integrate and hold configurations of the same run solve, and the
  transient is normal (ota1 out_cm 1.1974 V, 135 uA).
- Cause: the AC copy's reset-switch nodes (ota1 arp/arn, ota2 ascp/ascn) lie between the switch, the 1 F series
  capacitor and the 1 Gohm resistor. They have no nodeset and start at 0 V, while their DC value is the output CM.
  Adding 200 gmin and 200 source steps (itl1 1000) did not help.
- Bench fault: after a failed `op`, the configuration check (`let sig ...`) finds no vectors and does not fail the
  run. ota1 then went on to `ac`, whose own operating point hung. ota2 printed pm_deg = 95.7 from the other two
  configurations: a passing figure with one configuration missing. Only signoff's "error voids the run" stopped it.
- Fix (benches/ota1.sp, ota2.sp, applied after these runs): add `v(arp)=1.2 v(arn)=1.2`, and in ota2 `v(ascp)=1.2
  v(ascn)=1.2`, to the .nodeset line. Before each `op`, sig = -1 in a fresh plot (`setplot new`), so that a failed op
  prints -999. Trial copies
  of the ota1 and ota2 decks (ota1_ns, ota2_ns):
  - ota1_ns, ss_high_cold: A0 115.99 dB, pm 80.67 deg (reset 80.67), out_cm 1.1974 V;
  - ota1_ns, typ / slow_cold / fast_hot at -40 and 105 C: A0 113.97 to 115.90 dB, pm 64.37 to 87.34 deg, out_cm
    1.1963 to 1.2042 V, the same figures as the unchanged bench (fast_hot 105 C: 113.972 dB, 64.3665 deg in both);
  - ota2_ns, ss_rc_bcs: pm 95.71 deg (reset 98.66), A0 110.20 dB, out_cm 1.2006 V; fs_cold: see below.

### ota2, ota1_cm: the quantizer load deciding on an exactly balanced input (bench)
- Seen: ota2 at fs_cold stops at 1.0116 us and ota1_cm at ss_rc_bcs at 5.0116 us. Both stop 1.5 ns after qclk has
  risen, with "timestep too small" (trouble with node avdd). In both benches the quantizer's y1 and y2 are exactly
  equal: ota2 drives y1p and y1n from one source and int2 is in reset, and in ota1_cm int1 and int2 stay in reset.
  The nominal latch then regenerates from a metastable point.
- Evidence: ota2 with y1 at +-0.5 mV runs through (out_cm 1.1994 V at fs_cold). ota1_cm runs through at -39 C
  (0.489 us), with method=trap (0.489 us, -2.14 mV) and with a 0.5 ns maximum step (0.489 us). But with method=trap,
  fast_hot at 105 C then stops at 1.0115 us, again 1.5 ns after qclk rises. The stop follows the balanced decision
  and not one corner: it is a numerical stop, and the CM loop is not at fault. With
  qclk held at 0 V (quantizer idle, a cause run, not a fix), both stopping runs go through: ss_rc_bcs 0.489 us
  (-2.15 mV), and fast_hot 105 C with trap 0.489 us (+2.46 mV).
- Fix (applied after these runs): in ota2.sp, y1 from two sources at 1.2005 and 1.1995 V. ota2_cm already drives 1.25 and 1.15 V.
  Trial ota2_ns, fs_cold: out_cm 1.1994 V, A0 109.96 dB, pm 112.31 deg, 51.2 uA. In ota1_cm.sp no bench node can
  unbalance the quantizer, because y1 and y2 come from the integrators in reset. method=trap is no fix (see above).
  Two candidates were not run: make y1 unequal by a few uV through a kit element, or hold qclk low as the AC copy
  does (which drops the latch's kickback from the CM test and makes the bench weaker).
- Fix (benches/ota1_cm.sp, later the same day): 2.4 pF of kit MIM decoupling on avdd, which had device capacitance
  alone behind its 1 ohm source; it was added for the planted ota1_cmfb_tied fault, which stopped the same way at
  power-up (note on the OTA benches). ota1_cm then gives 0.489 us at every crossing and temperature of this note,
  ss_rc_bcs at -40 C included, and at the three locked corners (signoff sim on zz_cross.toml, 2026-12-20,
  schematic).
- Also: when the transient stops, ota2 prints `ota2_ua = 0` (a failed `meas`, no guard). It has no row; it now
  prints 999 (guard before the measure).

### offset: power-up stop at ss, 3.6 V, -40 C (bench)
- Seen: "timestep too small" at 9.38 ns, node ibias; vos_uv = 999. At -39 C it stops the same way, at 9.33 ns.
- Cause, as the trial shows: the ideal IBIAS source ramps with AVDD (0 to 10 uA in 50 ns). It pushes current into
  the diode NMOS (sub-threshold at cold) while AVDD is still at 0.68 V; with IBIAS started after the supplies the
  run goes through. sar_offset has the same source line and did not stop at these corners.
- Fix (benches/offset.sp, applied after these runs): `IBS avdd ibias PWL(0 0 60n 0 110n 10u)`, with IBIAS after the
  supplies. Trial (hand run on a copy): vos_uv -4.07, y1 CM 1.1971 V at ss_high_cold. The trial bench offset_ib at
  the locked corners is under "Trial runs at the locked corners".

## Trial runs at the locked corners
Each trial is also run at the three locked corners: signoff sim on zz_cross.toml's trial benches (scratch copies of
the decks) and hand runs. Schematic, 2026-12-20.
- ota1_ns at typ, slow_cold and fast_hot, each at -40 and 105 C: figures listed above; every configuration solves.
- ota2_ns at typ, slow_cold and fast_hot, each at -40 and 105 C: A0 104.21 to 110.20 dB, pm 67.95 (fast_hot
  105 C) to 113.17 deg, out_cm 1.1962 to 1.2075 V. Every configuration solves in all six runs.
- offset_ib: vos_uv -4.25 (typ), -3.58 (slow_cold), -5.12 (fast_hot), -4.07 (ss_high_cold); y1 CM 1.1971 to
  1.2023 V.
- ota1_cm_trap: ss_rc_bcs 0.489 us (-2.14 mV). typ, slow_cold and fast_hot at -40 C and slow_cold and typ at 105 C:
  0.489 us, CM error -3.69 to +4.14 mV. fast_hot at 105 C: "timestep too small" at 1.0115 us, settle_us = 999, so
  this trial fails.
- phase_gen with 261 fF (unit deck): see its section. q2dac with that cell (hand runs, current cells otherwise):
  ss_high_cold margin 504.63 ns, typ 505.72 ns, fast_hot 505.29 ns, q_wrong = 0. At slow_cold the run stopped with
  "timestep too small" at 4.619 us (node clkd, the DVDD clock input, at a falling clock edge). The unchanged cells
  at slow_cold ran through (margin 503.80 ns, same deck and same day). With 261 fF at -39 C, slow_cold ran through
  (margin 507.09 ns, q_wrong = 0). The stop looks numerical, like the others in this note. Until it is explained,
  the 261 fF fix is not shown. A second trial on a copy of commit 406599e with only XC1 and XC2 changed (signoff
  sim q2dac, 2026-12-20) stopped the same way at slow_cold (4.61876 us, node clkd); typ and fast_hot gave margins
  of 505.72 and 505.29 ns, q_wrong = 0.

## Keeping the crossings as rows (proposals for signoff/zoom.toml)
- A [[corner]] added to zoom.toml would hold every row there, the whole-converter rows included. So the sf and fs
  crossings stay out of CI, and this note and zz_cross.toml keep them. The ss and ff crossings can be reached
  from the locked corners with `at`:
  - phase_gen gap: a phase_gen bench in signoff. It would be the unit deck on {vdd}, printing gap_min_ns as the
    least of gap12, gap21, p1b_lag and p2b_lag, and 999 on a failed measure. Its row is `[[spec]] name =
    "phase_gen_gap"`, `figure = "phase_gen.gap_min_ns"`, `min = 5`, `cell = "phase_gen"`, `at = {temp = [-40, 105],
    vdd = [3.0, 3.6]}`. At fast_hot, -40 C gives ff, 3.6 V, -40 C, bcs (3.61 ns now). At slow_cold, 3.6 V gives ss,
    3.6 V, -40 C (wcs passives; not run).
  - ls_up at AVDD 3.6 V, DVDD 1.08 V: `at = {vdd = [3.0, 3.6], dvdd = 1.08}` on a row of that bench, or on
    q2dac_margin (slow_cold then gives ss, 3.6 V, 1.08 V, -40 C).
  - ota1 reset operating point: `at = {temp = [-40, 27, 105], vdd = [3.0, 3.6]}` on the project rows ota1_out_cm and
    ota2_out_cm. Slow_cold at 3.6 V is then ss_high_cold with wcs passives, which we did not run. The locked rows
    ota1_gain and ota1_pm cannot take it.
  - offset at 3.6 V, cold: a nominal project row on the offset bench, for example `figure = "offset.y1_cm_v"`, min
    1.1, max 1.3, `at = {vdd = [3.0, 3.6]}` (not run with wcs passives).

## Not run
- Mismatch samples: sar_offset and offset were run nominal only (`--samples 0`), so sigma at the crossings is not
  measured.
- The phase_gen fix was not run in sar_offset, offset or the whole converter.
- ota1/ota2 at the crossings were run at the crossing's temperature alone, not swept over -40, 27 and 105 C.
