# The drawn int1 in the converter and its benches

- What: with int1's layout key in signoff/zoom.toml, every bench that holds int1 simulates Magic's extraction
  (capacitance only): conv, conv_typ, ota1's transient, ota1_cm, offset. Trial runs of 2026-12-20 (`signoff sim` on
  the working tree with that key). We then took the key out again: zoom.toml simulates int1's schematic, and
  signoff/int1.toml checks the drawn int1 on its own (DRC, LVS, extraction, int1_gain).
- Estimated wire loads: int1's subcircuit had none of its own. Those on topp/topn, y1p/y1n, the phases, en, rst
  and ib1 (zoom_adc and the benches) stand for routes between blocks, which are not drawn, and stay.

## Failure 1: the conversion bench stops at slow_cold on the extracted int1
- Seen: conv at slow_cold stopped with "timestep too small" at 321.01 us, 5 us before the end of the clean +0.1 V
  conversion; the calibration before it had finished (k = 16, stored offset 4084 in half-LSB). typ and fast_hot ran
  on: +0.1 V gave 2730 at both (ideal 2731), conv_typ gave -24577 for -0.9 V (ideal -24576).
- Cause: the numerical stops of ngspice 45 on the kit's devices (note on whole-converter simulation time): any
  change of the netlist re-rolls the step sequence, and the extracted int1 brings 127 MOSFETs where the schematic
  has 66 (the script draws one PCell per finger, and LVS merges fingers that the simulation keeps apart), 640 in
  the converter instead of 579, and 477 wiring capacitors.
- Fix: none within this session: a new truncation-error tolerance for conv would re-roll typ and fast_hot too,
  and the three runs take about 90 minutes. The key stays out; the item is on the pending list (int1-in-converter).
  Fewer devices (multi-finger PCells where no matching needs split units) would also lower the cost.

## Failure 2: the ota1 bench's operating points
- Seen: with the drawn int1 in the transient circuit (and the ota1 schematic in the AC copies), the op of the
  integrate configuration failed at fast_hot 27 C: gmin and source stepping failed, and ngspice's transient op ran
  until the 10-minute limit. The same bench on the schematic had solved in every run.
- Cause: the AC copies are solved together with the unpowered transient circuit, so its extra nodes change the
  Newton path. The copies' inner nodes started from 0 V.
- Fix (benches/ota1.sp): nodesets on the copy's inner nodes (x1, folding nodes, tail, bias lines), near their
  solution. With them the bench solves in all nine runs, on the extracted int1 and on the schematic alike, with the
  schematic's figures unchanged (least pm 64.3665 deg at fast_hot 105 C, A0 113.97 to 116.16 dB).
- Not mended: with the extracted ota1 core in the AC copies, the ops failed at typ 27 C and slow_cold -40 and 27 C,
  with or without rshunt and with the nodesets (a singular matrix at the Miller node zn in one run). The margins
  where they solved read high: voltage injection at the OTA's gates alone leaves out the gates' load on the reset
  path, and the copies lack int1's own output wiring. A double-injection run (voltage and current) at ota1's output
  on the whole drawn int1, loaded as in the converter, finds the reset margin failing 55 deg on fast transistors at
  105 C, where the schematic meets it. Row 4's margin therefore comes from the schematic core (pending:
  ota1-ac-extracted).

## Faults on a drawn block
- A patch to cells/ota1.spice does not reach an extracted int1, which signoff builds from the GDS. The CMFB fault
  now ties the sense input in the schematic and in the layout script alike, with `make layout` as its build: LVS
  still matches, and on the extracted int1 the copy printed settle_us = 999 in 9 of 9 runs (output CM 0.024 to
  1.439 V). The Miller fault stays in the schematic: the AC copies, which carry row 4's margin, instantiate it
  (-999 in 9 of 9 runs, schematic, after the nodesets).

## Figures on the extracted int1 (trial runs, 2026-12-20, signoff sim; nothing from a model)
| bench | figure | schematic |
|---|---|---|
| ota1_cm | 0.989 to 1.489 us, CM error -3.5 to +5.2 mV at 5.99 us, 9 of 9 runs | 0.489 us |
| ota1 (transient) | out_cm 1.1966 to 1.2053 V | 1.1963 to 1.2042 V |
| offset, 20 seeds | mean +224 / +243 / +203 uV, sigma 1,593 / 1,536 / 1,642 uV at typ / slow_cold / fast_hot | mean -325 / -341 / -304, sigma 2,264 / 2,122 / 2,405 uV |
| conv | +0.1 V: typ 2730, fast_hot 2730, ripple 0 LSB at both; slow_cold stopped at 321 us | 2731, 2731, 2730; ripple 0 |
| conv_typ | -0.9 V: -24577 (-1 LSB), +0.9 V: 24576 (0 LSB); power 0.677 mW | -24576, 24577; 0.677 mW |
| cost (MOSFETs; s, Newton iterations and time points per us) | conv_typ 640; 11.7 s, 1,805, 453; conv 10.6 to 10.7 s, 1,640 to 1,676, 419 to 423 | 579; 10.3 s, 1,804, 453 (same load) |

The cost per us grows by 10 to 14 % with the extra devices; the iterations and time points per us hardly move.
Seconds are from runs sharing the machine with up to nine others.

The offset's mean moves by about +0.55 mV with the coupling of p1t and p2t into the top plates (note on int1's
extracted gain and offset); its sigma falls, which we have not explained: the extraction splits every device into
fingers with their own mismatch draws.
