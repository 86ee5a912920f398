Design review table
===================

We keep every review finding here: the design review of the plan (R1 to R9), the review of the first build (R10
to R13 and its lesser points), the second review's cases and the review of the corners-and-int1 build (R14,
R15 and its lesser points). Each entry gives the failing case, its severity, the
fix or the reason for none, the test or run that shows it, and the figure with the run that made it, and the
findings met when int1 was drawn. "Schematic" means transistors with estimated wire loads; "extracted" means
Magic's capacitance extraction of the drawn int1. Rows named in backquotes are rows of ``signoff/zoom.toml``.

Severity: *critical*, a wrong code or a check that cannot fail; *major*, a limit at risk or a bench that cannot
run; *minor*, a figure off by less than its margin.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 24 18 18

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - figure
   * - R1
     - Coarse SAR with ungated phases: the top plates kept resetting, k came out arbitrary.
     - critical
     - phase_gen gated by mode (retimed on the falling edge); the top plates float through the SAR and sclk fires
       only in SAR windows.
     - conv_typ and conv print k, k_ideal and k_err_max; rows ``coarse_k_typ``, ``coarse_k`` (at most 1).
     - k_err_max = 0: +0.1 V clean and rippled at typ, slow_cold and fast_hot (conv, k = 17), -0.9 V (k = 4)
       and +0.9 V (k = 28) at typ (conv_typ); signoff sim, 2026-12-20, schematic.
   * - R2
     - A registered q is stale or reaches the plates late.
     - critical
     - q held in the quantizer's SR latch selects code_a or code_b inside the cdac.
     - bench q2dac, rows ``q2dac_margin`` (at least 100 ns), ``q2dac_delay``.
     - margin 502.90 to 503.80 ns, qclk to the code at the switch gates 2.35 to 2.89 ns, q_wrong = 0 at typ,
       slow_cold and fast_hot (signoff sim q2dac, 2026-12-20, schematic).
   * - R3
     - OTA benches at a railed operating point.
     - major
     - Operating point from a clocked transient; out_cm_v and first-stage voltages printed.
     - rows ``ota1_out_cm``, ``ota2_out_cm`` (1.2 V +- 0.1 V) at three corners and three temperatures.
     - ota1 1.1963 to 1.2042 V, ota2 1.1962 to 1.2075 V, 9 of 9 runs each (signoff sim, 2026-12-20, schematic).
   * - R4
     - CMFB not precharged at start-up: the calibration integrates on railed OTAs.
     - major
     - Bias reference always on, CMFB precharged while en is low, calibration 4 us after en.
     - rows ``ota1_cm_settle``, ``ota2_cm_settle``; conv_typ and conv print y1_cm_cal_v and y2_cm_cal_v at the
       end of the calibration's first fine cycle.
     - ota1_cm_settle 0.489 us and ota2_cm_settle 0.489 to 0.989 us, 9 of 9 runs each (signoff sim, 2026-12-20);
       at the end of the calibration's first fine cycle y1 CM 1.1977 to 1.2021 V, y2 CM 1.2004 to 1.2020 V (conv at
       typ, slow_cold, fast_hot, signoff sim, 2026-12-20); schematic.
   * - R5
     - Calibration with a signal on the pins stores a wrong offset.
     - major
     - The cdac opens the pins and shorts both buses at VREF/2 while cal is high.
     - cdac unit bench (both buses 0.5998 V, pin current below 1 pA); bench cal_pins (outside CI: three
       whole-converter calibrations) at -1.1, 0 and +1.1 V on the pins.
     - stored offset 1019.2 LSB at all three inputs, 0 LSB apart (signoff sim cal_pins, typ, 2026-12-20,
       schematic; the +1.1 V run at trtol 7, after the deck at trtol 10 stopped at 3.2 us).
   * - R6
     - A large latch offset pushes m toward overload.
     - major
     - sar_latch sized for sigma at most 7 mV at its input, kickback included; the cdac's half-unit shift keeps
       0 V mid-interval.
     - bench sar_offset (20 seeds, floating plates), row ``sar_offset_sigma``; conv benches print m.
     - sigma 1.65 mV at typ over 20 seeds, mean 0.02 mV (signoff sim sar_offset, 2026-12-20, schematic); m 0.610
       for +0.1 V at three corners (conv).
   * - R7
     - Margin benched in ph2 only; hold and reset are lower.
     - major
     - pm_deg is the least of integrate, hold and reset.
     - rows ``ota1_pm``, ``ota2_pm``.
     - ota1 at least 64.37 deg (fast_hot 105 C, reset; 76.33 at typ 27 C), ota2 at least 67.95 deg (fast_hot
       105 C, reset), 9 of 9 runs each (signoff sim, 2026-12-20, schematic).
   * - R8
     - ota1 gain at 105 C below 90 dB.
     - major
     - Folded cascode with long sinks and cascodes.
     - row ``ota1_gain`` at three corners and three temperatures.
     - 113.97 to 116.16 dB, 9 of 9 runs (signoff sim, 2026-12-20, schematic).
   * - R9
     - CI time overrun by transistor conversions.
     - major
     - conv_typ = calibration, -0.9 V, +0.9 V; conv = calibration, +0.1 V, +0.1 V with ripple; 487 us each; the
       cost cut as in the design note on whole-converter simulation time.
     - README, "Simulation cost" and "CI time".
     - each whole-converter bench is 487 us, 80 to 84 min at 9.5 to 10.3 s of ngspice per us with 8 runs
       sharing the machine (signoff sim, 2026-12-20); the clean-clone CI run took 81 min (2026-12-20). On a
       slower machine a clean-clone run of b8e8a71 took 160 min and failed (2026-12-21). Next build: 483 MOSFETs,
       6.8e5 to 7.0e5 MOSFET evaluations per us against 9.8e5 (hand copies, 60 us at each corner, 2026-12-21);
       the budget of 3.3e5 and CI within 60 min are missed (pending: sim-cost). The landing of e1988c6 took
       111 min. conv_typ with chgtol 1e-13, breakpoints while the OTAs start and xtrtol 15: 1,283 iterations and
       6.2e5 evaluations per us, codes -24577 and 24576 (hand copy of the signoff run folder, 2026-12-21,
       schematic); the same step control stopped conv at slow_cold and fast_hot, so conv keeps the landed one. A
       clean-clone CI run of a912021 took 100 min, green (2026-12-21).
   * - R10
     - ota1 at fast_hot 105 C: one operating point for all copies fails, the bench prints -999.
     - major
     - Each configuration its own operating point (separate runs), DC paths for floating nodes.
     - ota1, ota1_cm, ota2, ota2_cm at three corners and three temperatures.
     - 9 of 9 runs print every figure, each bench (signoff sim, 2026-12-20, schematic).
   * - R11
     - Phase margin wrapped modulo 360: an unstable loop passes.
     - critical
     - pm = 180 + phase with no wrap; at or below 0 or above 180 prints -999.
     - fault ``ota1_miller_cut`` (Miller capacitors cut to about 0.1 pF) must fail ``ota1_pm``.
     - the patched copy: margins 36.8 / -15.2 / -16.1 deg (integrate / hold / reset) at typ 27 C, pm_deg = -999 at
       -40, 27 and 105 C; the old formula gave 344.8 deg for hold (signoff sim on a patched copy, 2026-12-20,
       schematic).
   * - R12
     - CM settling judged against the last sample: a railed output passes.
     - critical
     - Settled means within 10 mV of VREF, otherwise 999.
     - fault ``ota1_cmfb_tied`` (CMFB sense tied off) must fail ``ota1_cm_settle``.
     - the patched copy: output CM 0.082, 0.699 and 1.301 V at -40, 27 and 105 C, settle_us = 999 in all three
       (signoff sim on a patched copy, typ, 2026-12-20, schematic). In the clean-clone CI run the copy at fast_hot
       -40 C stopped numerically at 15.6 ns (999 in the other 8 runs); with 2.4 pF of decoupling on the bench's avdd
       the copy prints 999 in 9 of 9 (signoff sim, three corners at -40, 27 and 105 C, 2026-12-20, schematic).
   * - R13
     - q2dac alternates y2 every cycle and checks timing only; the quantizer's memory unknown.
     - major
     - y2 held at +1 mV for two cycles and -1 mV for two; q checked against the sign of y2 in every cycle; the
       quantizer's NAND stacks reordered (note on the quantizer's memory).
     - q2dac at three corners; quantizer offset unit bench (threshold after a 1 and after a 0).
     - q_wrong = 0 at three corners (signoff sim q2dac, 2026-12-20, schematic); memory below the 0.23 mV bracket at three corners after the fix, 1.17
       to 3.98 mV before (quantizer offset unit bench, 2026-12-20, schematic, before the 48 fF capacitors). With the 48 fF regeneration
       capacitors, the old order no longer fails q2dac (q_wrong = 0 on a patched copy), so it is no planted fault.
   * - first build, lesser
     - No bench runs ls_up at AVDD 3.6 V with DVDD 1.08 V.
     - minor
     - Crossed-corner runs outside CI.
     - note on crossed corners.
     - ls_up 1.12 ns at ss, AVDD 3.6 V, DVDD 1.08 V, -40 C (unit bench); q2dac margin 502.28 ns there (signoff sim on
       a scratch configuration, 2026-12-20, schematic); the crossings' misses are on ``signoff/pending``.
   * - first build, lesser
     - ota1, ota2 and int2 benches drive their phases from ideal pulses.
     - minor
     - Phases and resets from AVDD drivers on the kit's devices, 2 ns edges.
     - ota1, ota2 benches; benches/unit/int2.sp.
     - int2's step ratio 0.9946 with real edges against 0.988 with ideal ones (int2 unit bench, typ, 2026-12-20,
       schematic).
   * - first build, lesser
     - The quantizer's memory and int2's gain error do not move the code in a behavioural check.
     - minor
     - Memory fixed (R13); int2's gain error left: it scales the residue term only.
     - notes on the quantizer's memory and int2's gain error.
     - memory below 0.23 mV at three corners (quantizer offset unit bench, 2026-12-20, schematic).
   * - case 1
     - DAC code 32 had no agreed encoding: at k = 30 the upper code would switch one unit and the loop saturate.
     - critical
     - Each code wire drives one group, 16, 8, 4, 2, 1, 1; D < 32 is sent as ``{D[4:0], 0}`` and 32 as ``111111``.
     - controller smoke bench converts +1.08 V and +1.1 V through a model that decodes the wires as groups; cdac
       unit bench with all six wires high reads +VREF.
     - smoke bench 10 of 10 inputs within 1 LSB of the ideal model (Icarus, 2026-12-20).
   * - case 2
     - Shorted inputs lie on the 15/16 coarse threshold: calibration and a later 0 V conversion can take
       different k, and the DAC mismatch between those intervals (about 150 uV rms) enters the offset.
     - major
     - The cdac adds half a coarse unit to every sample, so 0 V lies mid-interval, 37.5 mV from either
       threshold (about 19 sigma of the latch offset); one calibration with k forced to 16, one stored offset.
     - conv benches print the calibration's offset and k; the model must score the calibrated offset at 0 V with
       k = 16 (pending with the model).
     - k = 16 in every calibration run; stored offset 1018.8 to 1020.5 LSB at typ, slow_cold and fast_hot, of
       which the designed shift is 1019.6 LSB (conv, signoff sim, 2026-12-20, schematic); +0.1 V converts with
       k = 17 and an error of 0 or -1 LSB after it.
   * - drawn 1
     - A fault patched into cells/ota1.spice does not reach a drawn int1, which is simulated from its GDS: the
       CMFB fault would go uncaught once int1's layout key is set.
     - major
     - ``ota1_cmfb_tied`` ties the sense input in the schematic and in the layout script alike (LVS still matches)
       and rebuilds the layout; ``ota1_miller_cut`` stays in the schematic, which the ota1 bench's AC copies use.
     - faults ``ota1_cmfb_tied``, ``ota1_miller_cut``.
     - ota1_cmfb_tied: settle_us = 999 in 9 of 9 runs on the extracted int1 (trial run, 2026-12-20) and on the
       schematic; ota1_miller_cut: pm_deg = -999 in 9 of 9 (signoff sim on patched copies, 2026-12-20).
   * - drawn 2
     - The ota1 bench's AC operating points depend on the transient circuit solved with them: with the extracted
       int1 the integrate configuration found no op at fast_hot 27 C and ran to the time limit.
     - major
     - Nodesets on the AC copy's inner nodes.
     - ota1 bench, nine runs.
     - every configuration solves in 9 of 9 runs on the schematic and on the extracted int1; the schematic's
       figures unchanged, least pm 64.3665 deg (signoff sim, 2026-12-20).
   * - drawn 3
     - Whole drawn int1, loaded as in the converter: row 4's margin fails 55 deg in reset on fast transistors
       at 105 C; voltage injection alone at the gates reads high.
     - major
     - Pending ``ota1-ac-extracted``.
     - double-injection runs, extracted.
     - failing.
   * - drawn 4
     - p1t and p2t couple unequally into topp and topn in the Ci1 cell (their gate lines are not mirrored): about
       100 uV of offset per cycle; 26 fF across each Ci1 lowers the gain to 0.99.
     - minor
     - Not mended: the calibration takes the offset out and the gain is within int1_gain's 2 %; the fix is to
       mirror the switches' gate lines.
     - int1_gain (signoff/int1.toml); note on int1's extracted gain and offset.
     - gain 0.98997 to 0.99177, offset 83 to 120 uV per cycle (signoff run signoff/int1.toml, 2026-12-20,
       extracted).
   * - drawn 5
     - On the extracted int1 the conversion bench stops at slow_cold ("timestep too small" at 321 us).
     - major
     - None within the session: ``signoff/zoom.toml`` keeps int1's schematic; pending ``int1-in-converter``.
     - conv and conv_typ on the extracted int1 (trial runs).
     - typ and fast_hot +0.1 V: 2730 (ideal 2731); conv_typ -0.9 V: -24577 (trial runs, 2026-12-20, extracted).
   * - R14
     - Row 4 asks for extracted layout, but int1 has no layout key in ``signoff/zoom.toml``: row 4, ota1_cm, offset
       and every conversion simulate its schematic. The layout shares no diffusion (fp 35.7 um2 of junction against
       22.2 in the schematic, 60.9 fF of wiring) and leaves two floating metal islands.
     - major
     - Not yet: carried by the issue on the drawn first integrator; pending ``int1-in-converter`` and
       ``ota1-ac-extracted``.
     - ota1 and ota1_cm on the extracted int1 in all nine runs; conv and conv_typ on it at every corner.
     - see drawn 3; three of nine operating points unsolved on the extracted core (trial runs, 2026-12-20,
       extracted).
   * - R15
     - No transistor conversion reaches a coarse threshold, the over-range parts of the interval or k = 30 with
       code_b = 32 (since the half-unit shift: -0.9 V at k = 4, +0.9 V at k = 28, +0.1 V at k = 17, m 0.5 or 0.61).
     - major
     - Not yet on transistors (the issue on the drawn first integrator). The controller's side of these cases runs
       in the logic bench: every coarse boundary, code 32 and the over-range; there the positive over-range read
       31598 instead of 0x7fff, fixed (note on the controller's positive over-range).
     - make target converting -37.5 mV and +1.1 V on transistors (not built); logic bench, row ``logic_bench``.
     - logic bench: 0 failures in 245 conversions and 21 resets (signoff sim, 2026-12-21, RTL).
   * - third review, lesser
     - phase_gen's gap at 3.6 V and -40 C: 3.92 ns at ff, 4.64 ns at ss, against 5 ns.
     - minor
     - Not yet (the issue on the drawn first integrator); pending ``crossed-phase_gen-gap``.
     - a phase_gen row at every corner with temp -40, 27 and 105 C (not built).
     - crossed-corner unit runs (2026-12-20, schematic).
   * - third review, lesser
     - The quantizer decides as int2's ph1 switches connect Cs2 to y1, so the y1 term may be disturbed.
     - minor
     - Not yet (the issue on the drawn first integrator).
     - a run printing the differential y1 at the decision and 5 ns before (not built).
     - none yet.
   * - third review, lesser
     - The ripple row runs on the nominal, symmetric schematic, where 0 LSB follows from symmetry.
     - minor
     - Not yet: the ripple row moves to the extracted int1 with R14.
     - conv on the extracted int1 (not run in CI).
     - 0 LSB at every corner on the schematic (conv, 2026-12-21).
   * - third review, lesser
     - Pending reasons out of date: the model row asks for k forced to 15 and to 16; ota1-ac-extracted lists typ
       27 C twice; the int1 note calls the stored offset half-LSB; notes name scratch paths.
     - minor
     - The model bench prints both k cases and scores the larger (offset_cal, pending: see its reason); the other
       reasons and notes are for the issue on the drawn first integrator.
     - model bench (offset_cal_k15_uv, offset_cal_k16_uv).
     - see ``offset_cal`` in the README (model, 2026-12-21).
   * - third review, lesser
     - The raw offset's sigma falls on the extracted int1 because the kit draws dl and dw per instance.
     - minor
     - None: the schematic's single ng = 6 draw is the pessimistic figure (tool notes).
     - offset bench on the schematic.
     - sigma 1,712 to 1,886 uV at the three corners (offset, 20 seeds each, 2026-12-21, schematic).
