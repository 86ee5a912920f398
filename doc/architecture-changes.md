# Changes to the plan's ports and timing

What the built converter does differently from the plan in the architecture document (sections "IP ports",
"Blocks" and "Signal path"), and why. The specification's limits are unchanged.

| where | plan | built | why |
|---|---|---|---|
| `cdac` ports | `... p1b p2b mode code_a code_b q cal` | `... p1b p2b ca5..ca0 cb5..cb0 q cal` (no `mode`) | During the coarse SAR the controller sends the trial on both code buses, so the q mux needs no mode input: one wire fewer through the level shifters, and no q-dependent path in the SAR. |
| code wires | 6 wires, encoding not stated | each wire drives one group, order 16, 8, 4, 2, 1, 1 (bit 5 to bit 0); code D < 32 is `{D[4:0], 0}`, D = 32 is `111111` | A binary number on six wires cannot switch all 32 units; code 32 (k = 30, the top of the zoomed interval) must switch every group (second review, case 1). |
| `mode[2:0]` | "gated by mode" | `mode[0]` smp, `mode[1]` xfer, `mode[2]` sar; `phase_gen` retimes them on the falling clock edge | The controller changes its outputs just after the rising edge and the level shifters add up to 20 ns; retiming on the opposite edge removes the race between the mode path and the clock path at the phase boundaries. The bits set at the start of cycle n therefore govern the low half of cycle n and the high half of cycle n+1. |
| `phase_gen` outputs | `p1t p1b p2t p2b sclk qclk` | adds free-running `ph1 ph2` | The integrators' switched-capacitor common-mode feedback must refresh in every cycle (also during reset, sample and SAR cycles), while `p1t`/`p2t` follow the conversion's schedule. |
| `int1` ports | `topp topn outp outn vcm ib en p1t p2t rst` | adds `ph1 ph2` | the same reason: the OTA's CMFB runs on the free-running phases. |
| `sclk`, `qclk` | fire at mid-cycle / start of ph1 | `sclk` = ph2 in SAR windows only; `qclk` = ph1 in every cycle | The coarse latch never fires while the top plates are on int1's virtual ground (its kickback would add charge); the quantizer may fire in every cycle because its decision is used only in fine cycles. |
| calibration | one conversion of shorted inputs, one stored offset | one conversion with k forced to 16; the cdac adds half a unit to every sample (a 40 fF capacitor a side whose bottom plate steps by VREF after each sample), so the coarse thresholds sit half a unit below the fine grid and 0 V lies mid-interval | The architecture's design option for the 15/16 boundary (second review, case 2): a shorted input no longer sits on a coarse threshold, so every input near 0 V takes k = 16, the k of the calibration. The shift is part of the stored offset. One calibration conversion instead of two keeps each whole-converter bench within 500 us of transient. |
| `ls_up` | input inverter, cross-coupled core, output inverter; the kit's `sg13g2_buf_1` before it | ports `in inb out avdd vss`: each controller register drives `in` with Q and `inb` with Q_N; the cross-coupled core alone on AVDD, `out` taken from it (4 devices); the clock pin alone keeps the kit's `sg13g2_inv_1` for `inb` and its own cell `ls_clk`, the core with an output inverter | Every MOSFET is evaluated at every Newton iteration, static or not, and 18 of the 19 lines change only around the coarse search: Q_N of the register replaces the DVDD inverter and the core node drives the line, 8 devices down to 4 a line (worst delay 6.75 ns against the 20 ns budget, unit bench, schematic, 2026-12-21). The clock keeps its 1 ns edges: every phase follows it, and with the core's 10 ns rise the whole converter stopped at 4.0 us (design note on whole-converter simulation time). |
| `phase_gen` | non-overlapping phases from cross-coupled NORs with delay lines in the loop | every phase decoded from `clk` and two taps of one delay line (c1 = clk late by D, c2 = c1 late by D, D >= 5 ns at fast_hot): ph1 = clk & c1, ph2 = not clk & not c1, p1t = ph1 & s, p1b = c1 & c2 & s, p2t = ph2 & x, p2b = not (s & (c1 or c2)), sclk = ph2 & r | The gaps are D by construction and no edge waits on a loop: about half as many gates switch one after the other at each clock edge, which is what sets the whole converter's simulation cost. p2t now closes D/10 before p1b opens: the top-plate node's charge is conserved from p1t opening, so the order of p1b and p2t does not enter the transferred charge (p1b and p2b, p1t and p2t never overlap). |
| `cdac` switch gates | break-before-make (cross-coupled NOR3 per group) | the code select is a pass-gate mux on q; gb = not sel and ga = not gb, inverters supplied from p2bd (p2b buffered once for all six groups), each with a pull-down on p2bn | Both gates are low whenever p2b is low, which covers every fine-phase change of q; ga follows gb, so ga falls as gb rises. 4 devices fewer a group than the NOR gates with the select complement, 24 in the array (q2dac at typ: margin 501.7 ns, signoff sim, schematic, 2026-12-21). |
| code saturation | saturated 16-bit code | at k = 30 a conversion with every decision 1 but at most the first gives 0x7fff; otherwise the code is clamped to 0x8000..0x7fff | The half-unit shift puts the top of the fine range at +1.1625 V, where the formula gives 32768 less the stored offset (about 31748): the positive over-range never reached 0x7fff (note on the controller's positive over-range). |
| controller outputs | `DOUT[15:0], DRDY` | adds status `coarse[4:0]` and `fine[13:0]` (k and the CoI accumulator of the last conversion) | The benches print k and m for design review findings R1 and R6. |

Simulation-only facts (not part of the IP): ngspice's d_cosim on Icarus passes at most 32 output bits (33 stalled
ngspice here) and runs one Icarus simulation per ngspice run, so the bench wrapper `sim/zoom_ctrl_cosim.sv` carries
the 19 wires that drive the analog side (Q_N of the 18 register outputs other than DRDY is formed beside the bridge, in the event domain, with the same 1 ps as Q) and writes each conversion's DOUT, k, m and stored offsets to
`conversions.txt` in the run folder, which the benches' post script reads.
