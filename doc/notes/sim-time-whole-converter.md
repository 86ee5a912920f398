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
