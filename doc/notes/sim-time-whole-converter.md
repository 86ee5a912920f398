# Whole-converter transient: cost and "timestep too small"

## First build
- Failed: the plan's budget (architecture, "Budgets": at most 5 s of ngspice per us of converter time). The first
  build ran at 37 to 51 s per us: 719 MOSFETs, about 3,600 Newton iterations and 700 accepted time points per us,
  nearly all in the 20 ns after each clock edge, where some 30 gates switch one after the other (level shifter,
  phase_gen's delay chains inside its non-overlap loop, the cdac's drivers, the latches). Every run also stopped
  with "timestep too small" (31.000 us at default options).

## Why the runs stop
- Found with ngspice 45 rebuilt from its release source with prints added (a local tool for this question only; no
  bench uses it): after ngspice rejects a time point (truncation error, or Newton not converging) it starts the
  shorter attempt from the last iterate of the rejected one, not from the last accepted point. The kit's PSP
  devices (OSDI) have no voltage limiting and take that iterate as their first guess, where ngspice's built-in
  models predict from the accepted history. Within a few iterations some nodes sit at kV, the junction exponentials
  overflow, and the solution holds NaN; every smaller attempt then starts from NaN, down to 5e-19 s, and ngspice
  stops. Recorded cases: the sar_latch's clock inverter 0.7 ns after a clock edge, the quantizer's decision about
  8.5 ns after one, a chain of 20 inverters in a bench of its own.
- Shown: the same rebuilt ngspice, changed to start every new attempt from the last accepted solution, ran each
  failing case to its end (the inverter chain at trtol 1 to 30, the whole converter at trtol 7 and 15 for 30 us).
  The machine's ngspice can't be changed, so the design and the benches avoid the attempts that diverge.
- Tried: larger trtol alone (stops sooner), reltol 3e-3 (stopped at 20 us), a smaller largest step (10 ns: stopped
  at 9 us), an RC-shaped clock (stopped at 31 us), breakpoints 1 ns apart after each edge (stopped at 3.2 us).

## Fix
- Fewer gates in series at each edge and fewer devices (711 to 579 MOSFETs in zoom_adc): phase_gen decodes its
  phases from one delay line instead of a non-overlap loop; ls_up takes its complement from the kit's inverter; the
  cdac's switch gates are plain NORs after a pass-gate code select.
- Breakpoints every 0.5 ns for the first 16 ns after every clock edge (sources in benches/inc/converter.inc that
  drive only their own resistors): no attempt near an edge is longer than 0.5 ns, so a rejected one starts close.
- The quantizer's and the sar_latch's regeneration nodes carry 48 fF each: their decision takes a few ns instead
  of 0.5 ns (the quantizer has 480 ns, design review R2), so no step jumps across it. Without them a run at trtol
  15 stopped at 90 us in the quantizer's decision.
- `set xtrtol=10` in every whole-converter deck (ngspice otherwise forces trtol 1 when XSPICE devices are present).
  At 15 the conv deck stopped at 21.009 us (typ, in the calibration), 9.4 ns after a rising clock edge: the
  quantizer's clock inverter and latch went to kV within one Newton solve at a 0.24 ns step (NaN at
  xq.xmc1). From that run's netlist, 0.1 ns breakpoints 8 to 12 ns after every edge at trtol 15 (50,710 iterations
  to 23 us), trtol 7 (41,410) and trtol 10 (38,398) each ran past 23 us; trtol 10 was the cheapest.

## Result
Hand runs of the conv deck's circuit (copies of the signoff run folder, tt, 3.3 V, 27 C, +0.1 V after the
calibration, 327 us, schematic; 2026-12-20, with 7 to 9 simulations sharing the 8 cores):

| trtol | latch caps | Newton iterations per us | accepted / rejected points per us | code (ideal 2731) |
|---|---|---|---|---|
| 3 | no | 2,180 | 534 / 98 | 2731 |
| 7 | no | 1,790 | 446 / 60 | 2731 |
| 7 | yes | 1,800 | 450 / 59 | 2731 |
| 15 | yes | 1,520 | 390 / 33 | 2730 |
| 15 | no | 1,520 | 390 / 31 | stopped at 90 us |

Seconds depend on the load: 10 to 12 s per us in these runs (6 to 7 ms an iteration), against about 2.5 ms an
iteration with the machine nearly idle.

At trtol 10 (signoff sim, 2026-12-20, 8 runs sharing the machine), the conv deck (487 us) at typ, slow_cold and
fast_hot: 1,694 / 1,663 / 1,634 Newton iterations and 424 / 428 / 419 accepted points per us, 9.8 / 9.7 / 9.5 s
per us, codes 2731 / 2731 / 2730 clean and rippled (ideal 2731). make's deck (327 us, typ): 1,701 iterations per
us, 9.7 s per us, code 2731. The conv_typ deck stopped at 421.009 us, in the +0.9 V conversion, 9 ns after a
rising clock edge (the quantizer's decision, as at 21.009 us at trtol 15), Its log counts 1,430,162 Newton
iterations (3,397 per us) in 4,232 s, at the conv deck's seconds per us; what the extra count holds was not found.
- conv_typ, the same circuit, with 0.1 ns breakpoints 8 to 12 ns after every rising edge at trtol 10 stopped at
  171.516 us (16 ns after a falling edge, where the 0.5 ns breakpoints end). At trtol 7 it ran to its end: codes
  -24576 and 24577 for -0.9 V and +0.9 V (ideal -24576 and 24576), 1,804 iterations and 453 accepted points per
  us, 10.3 s per us, 0.677 mW (signoff sim of a scratch copy of the deck, 2026-12-20). conv_typ therefore runs at
  trtol 7 and the other whole-converter decks at 10; each stop is a property of one netlist and step sequence,
  reproduced exactly by a rerun, so CI meets the same runs.
- The calibration with +1.1 V on the pins (bench cal_pins) stopped at 3.2 us at trtol 10 and ran at trtol 7.

## Third build: a third of the MOSFET evaluations (issue "CI that fits any machine")
- Failed: the budget of 3.3e5 MOSFET evaluations per us (architecture, "Budgets"). The landed converter took
  9.8e5 (579 MOSFETs x 1,685 Newton iterations per us), and a clean-clone CI run on a slower machine took 160 min.
  On this session's machine conv_start (landed, typ, 30 us) took 527.6 s: 17.6 s per us with two to four other
  simulations on the 8 cores, 10.4 ms an iteration (load 76 %, factorisation 16 %).
- Where the counts go (hand copies of the conv_start run folder, typ, run to 17 us with the counts printed at
  marks through the cycle from 16 us; 2026-12-21): of 430 accepted points a cycle, 385 fall in the 16 ns after the
  two clock edges, where the breakpoint grid sits. ngspice cuts the step after every breakpoint to a tenth of the
  smaller of the step before it and the gap to the next one, so each 0.5 ns interval costs four to five points.
  Of 1,726 iterations a cycle, 1,481 fall in those windows: about 320 are the grid's floor (two iterations a
  point where nothing switches), the rest the events (clock edge 1 to 4 ns, c1 at 6 to 10 ns, c2 at 12 to 14 ns
  after each edge) and 46 rejected points.
- The rejections are truncation-error rejections: with `itl4` 20 and 40 the counts were identical to the
  iteration, so no attempt ever reached ngspice's 10 iterations. The stops are single Newton solves that go to NaN.

Attempts on the step control (same hand copies; "stop" is "timestep too small"; it/us is Newton iterations per us):

| attempt | netlist | window | result |
|---|---|---|---|
| no grid | landed | 20 us | stop at 1.513 us (12 ns after a falling edge) |
| no grid, rshunt 1e10 / 1e12 | landed | 20 us | stop at 2.512 / 1.512 us |
| smooth truncation-error forcing (a B source at 200 MHz under a cos^128 window after each edge, on 1 pF) | landed | 20 us | stop at 13.51 us; 3,540 it/us |
| grid every 2 ns | landed / Q_N from the registers / and 4-device ls_up | 20 / 17 / 17 us | 1,542 it/us, 256 points / stop at 8.011 us / stop at 10.01 us |
| grid every 1 ns | landed / Q_N / Q_N and 4-device ls_up with ls_clk | 20 / 17 / 17 us | 1,506 it/us, 308 points / 1,442 it a cycle / 1,443 it a cycle |
| grid every 1 ns, xtrtol 20 | Q_N, 4-device ls_up, ls_clk | 60 us, three corners | typ 1,130 it/us, slow_cold 1,285; fast_hot stop at 3.13 us |
| grid every 1 ns, reltol 2e-3 | the same | 17 us | stop at 3.21 us |
| grid every 0.5 ns, xtrtol 20 | the same | 60 us, three corners | 1,462 / 1,443 / 1,406 it/us, 376 / 379 / 375 points per us, no stop |
| grid every 0.5 ns, xtrtol 20 | the same and the new cdac | 60 us, three corners | 1,446 / 1,430 / 1,407 it/us, no stop |
| grid every 0.5 ns, xtrtol 10 | 4-device ls_up on the clock too | 17 us | stop at 4.018 us: the clock's 10 ns rise pushed c2 past the 16 ns grid (note on ls_up's clock line) |
| grid every 0.5 ns, xtrtol 20 | the new cdac and phase_gen on an RC delay line (451 MOSFETs) | 60 us, three corners | slow_cold stop at 1.519 us; fast_hot 1,415 it/us (note on phase_gen's RC delay line) |

- Chosen: the 0.5 ns grid stays (every sparser grid, and every try without one, stopped within 20 us at one
  corner or another; a 487 us run at three corners needs a stop rate far below that), xtrtol 20 in every
  whole-converter deck (15 % fewer iterations than 10 and no stop in 180 us at three corners), and fewer
  MOSFETs: each register's Q_N drives its level shifter instead of the kit's DVDD inverter (36), ls_up without
  its output inverter (38; the clock keeps one in its own cell ls_clk, since every phase edge follows it), the
  cdac's switch gates from one buffered p2b (24). 579 to 483 MOSFETs.
- Q_N is formed beside d_cosim (which passes at most 32 bits) by an XSPICE buffer and inverter of 1 ps each into
  dac_bridges with the flip-flop's 1 ns edges. A dac_bridge with its levels swapped (out_low = DVDD) was tried
  first: it gives the right levels but steps at once, without the ramp, so it was not used.

Full-length runs of this build (483 MOSFETs; signoff sim, or hand copies of a signoff run folder where a setting
was changed; 2026-12-21, 7 to 10 simulations sharing the 8 cores):

| deck, corner | xtrtol | result | Newton iterations per us | evaluations per us | s per us |
|---|---|---|---|---|---|
| conv, slow_cold (clean-clone CI run, stopped by hand afterwards) | 20 | stop at 3.194 us, 194 ns after en rises (the OTAs start) | | | |
| conv, slow_cold (hand copies) | 10 / 15 / 25 | 15 ran to its end too (10 still running when written); 25 ran to its end: 2731 and 2731 (ideal 2731), ripple 0 LSB, k 17, m 0.6103, offset 1018.75 LSB | 1,354 (at 25) | 6.54e5 | 10.7 |
| conv, typ (signoff sim) | 20 | to its end: 2730 and 2730 (landed build 2731), ripple 0 LSB, k 17, m 0.6104, offset 1020 LSB | 1,447 | 6.99e5 | 10.6 |
| conv, fast_hot (signoff sim) | 20 | to its end: 2730 and 2730 (landed build 2730), ripple 0 LSB, k 17, m 0.6105, offset 1020.5 LSB | 1,404 | 6.78e5 | 10.3 |
| one (make), typ (signoff sim) | 20 | to its end: 2730 (ideal 2731, landed build 2731), k 17, m 0.6104, offset 1020 LSB | 1,446 | 6.98e5 | 11.6 |
| conv_typ, typ (signoff sim; hand copies) | 20 / 15 / 25 / 7 | stop at 305.009 / 71.01 / 8.52 us; 7 still running when the session ended | | | |

- conv therefore runs slow_cold (the one corner at 3.0 V, read through `.csparam`) at xtrtol 25 and the others at
  20; conv_typ runs at 7, as on the landed build, not shown to its end on this build.

## Fourth attempt: the charge tolerance and the OTAs' start (kept in conv_typ)

- Measured first (2026-12-21): conv_start of the landed build alone on this session's machine, 265.6 s for 30 us
  (8.85 s per us, 1,448 Newton iterations and 375 accepted points per us, 6.1 ms an iteration). A profile of the
  same deck (perf, 8 us): the kit's PSP model 64 % of the time (its eval 42 %, pow, log and exp 13 %), the
  matrix 16 %, the rest ngspice; KLU in place of Sparse took 2.4 times the iterations (28,025 against 11,447).
- The idea: with `chgtol` 1e-13 instead of the default 1e-14, the truncation error of a charge under 1e-13 C is held
  to reltol of 1e-13 C rather than of the charge itself. The logic gates' gate and junction charges are
  femtocoulombs, and they forced most of the rejected points. 20 us of conv_start, xtrtol 20 (hand copies,
  controller linked, 2026-12-21; "it" is Newton iterations, points accepted / rejected):

| options | typ | slow_cold | fast_hot |
|---|---|---|---|
| as committed (chgtol 1e-14) | 28,927 it, 7,462 / 468 points | 28,208 it, 446 rejected | 28,100 it, 457 rejected |
| chgtol 1e-13 | 23,846 it, 6,405 / 73 | 23,613 it, 55 rejected | 23,638 it, 48 rejected |
| chgtol 5e-14 | stop at 3.210 us | 24,799 it, 118 rejected | stop at 3.121 us |
| chgtol 1e-13, abstol 1e-10, vntol 1e-5 | 22,766 it, 71 rejected | 22,178 it, 55 rejected | stop at 3.135 us |
| chgtol 1e-12, abstol 1e-9, vntol 1e-4 | stop at 3.115 us | | |
| abstol 1e-10, vntol 1e-5 | 27,163 it, 475 rejected | | |
| chgtol 1e-13, xtrtol 25 | 23,602 it | 23,942 it | stop at 3.217 us |
| chgtol 1e-13, grid every 1 ns | stop at 7.514 us | 17,855 it | stop at 9.513 us |

- Five of these stops, and the conv deck's at slow_cold with chgtol 1e-13 (3.092 us), lay 90 to 220 ns after en
  rises, while the OTAs start. Breakpoints every 0.5 ns from 3.0 to 3.6 us (a pulse source with a pulse count, in
  benches/inc/converter.inc) carried all six of those decks past 5 us, for about 4,600 points once a run.
- Full length with chgtol 1e-13 and the start-up breakpoints (signoff sim of the conv and conv_typ decks, and hand
  copies of their run folders with xtrtol changed; 2026-12-21, 6 to 11 simulations sharing the machine):

| deck, corner | xtrtol | result |
|---|---|---|
| conv, slow_cold | 20 / 25 | stop at 81.010 us / 28.009 us |
| conv, fast_hot | 20 | stop at 159.009 us |
| conv_typ, typ | 20 | stop at 223.009 us |
| conv, typ | 20 | to its end: 2731 and 2731 (ideal 2731), ripple 0 LSB; 1,237 iterations and 336 accepted points per us, 5.98e5 MOSFET evaluations per us (1,447 and 6.99e5 before) |
| conv_typ, typ | 15 | to its end: -24577 and 24576 (ideal -24576 and 24576), error at most 1 LSB, 0.677 mW; 1,283 iterations and 342 accepted points per us, 6.2e5 evaluations per us |
| the model bench's +0.1 V deck, slow_cold | 20 | stop at 81.010 us, the same instant as conv: the two decks share their step sequence |

- Every stop in the fine cycles lay 8.8 to 10.2 ns after a rising clock edge, where the quantizer decides; that the
  looser charge tolerance lengthens the steps across its regeneration is a guess, not shown. Runs with xtrtol 10 and 15 at slow_cold and fast_hot, and with 0.25 ns breakpoints 8 to 11 ns after each
  rising edge, were stopped by hand unfinished: at the machine's load they could not end before the session's CI
  run had to start.
- Kept for conv_typ alone, whose deck ran to its end with it (xtrtol 15, the run folder signoff writes for it is the
  one that ran, comments and the split options line aside): it was the longest run in CI at xtrtol 7. conv keeps
  the landed netlist, step for step (its run folders compared line by line with the landed ones), since no setting
  with chgtol 1e-13 was shown to its end at slow_cold and fast_hot; to that end every deck now places Xadc itself,
  after its own step control.
- In the clean-clone CI run of a912021 (2026-12-21, 100 min, green) conv_typ gave -24577 and 24576 at 1,283
  iterations per us, the counts of the hand copy to the iteration rate, and conv 2730, 2731 and 2730 as before.
