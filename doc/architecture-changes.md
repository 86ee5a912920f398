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
| calibration | one conversion of shorted inputs, one stored offset | two conversions with the coarse code forced to 15 and to 16; `off15` is subtracted for k <= 15, `off16` for k >= 16 | A shorted input lies on the 15/16 coarse boundary: a calibration that took k = 15 and a later 0 V conversion that took k = 16 would use different DAC codes and differ by the DAC mismatch between them (second review, case 2). |
| controller outputs | `DOUT[15:0], DRDY` | adds status `coarse[4:0]` and `fine[13:0]` (k and the CoI accumulator of the last conversion) | The benches print k and m for design review findings R1 and R6. |

Simulation-only facts (not part of the IP): ngspice's d_cosim on Icarus passes at most 32 output bits (33 stalled
ngspice here) and runs one Icarus simulation per ngspice run, so the bench wrapper `sim/zoom_ctrl_cosim.sv` carries
the 19 wires that drive the analog side and writes each conversion's DOUT, k, m and stored offsets to
`conversions.txt` in the run folder, which the benches' post script reads.
