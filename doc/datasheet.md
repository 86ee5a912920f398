# rouse-zoom: 16-bit incremental zoom ADC, IHP SG13G2

rouse-zoom converts a ±1.1 V differential input (full scale ±1.2 V against a 1.2 V reference, 1 LSB = 36.62 µV)
at 6.25 kS/s from a 1 MHz clock, for the sensor inputs of a mixed-signal microcontroller. A 5-bit coarse SAR on a
binary bottom-plate capacitor DAC sets the interval; a second-order incremental modulator, whose feedback DAC is
the same array zoomed onto that interval and widened by one coarse LSB each side, resolves the residue in 150
cycles. The controller forms a two's-complement code and calibrates the offset at every power-up.

- Analog: sg13_hv devices and cap_cmim on AVDD; logic: the controller (SystemVerilog, routed on sg13g2_stdcell)
  on DVDD.
- Figures below say where they come from: model, schematic (transistors with estimated wire loads) or extracted
  layout, and the run that made them. Nothing here is measured silicon.

## Block diagram

```
 INP,INN --> cdac (2 x 32 units of 80 fF, bottom plate) --topp/topn--> int1 (ota1 + Ci1) --y1--> int2 --y2
 VREF   -->   sample | coarse SAR | fine: code k-1 (q=0) or k+2 (q=1)            |                    |
                 |                                                              quantizer (y2 + y1) <-+
             sar_latch                                                            | q held, selects the code
                 |                                                                v
             zoom_ctrl: SAR, code_a/code_b, CoI decimation, calibration at k = 16, DOUT, DRDY
                 |  level shifters (DVDD -> AVDD)
             phase_gen: p1t p1b p2t p2b sclk qclk, free-running ph1 ph2     bias: IBIAS -> ota1, ota2
```

## Pins

| pin | direction | level | function |
|---|---|---|---|
| AVDD, VSS | supply | 3.0 to 3.6 V, 0 V | analog supply, one ground for both domains |
| DVDD | supply | 1.08 to 1.32 V | logic supply |
| VREF | in | 1.2 V | reference: DAC levels, top-plate and OTA output common mode |
| INP, INN | in | 0 to 1.2 V, common mode 0.6 ± 0.1 V | differential input, range ±1.1 V |
| IBIAS | in | 10 µA into the pin | bias of both OTAs |
| CLK | in | DVDD, 1 MHz, 50 ± 5 % duty | conversion clock, 160 cycles a conversion |
| RST_N | in | DVDD | low: reset; rising: calibrate, then convert back to back |
| DOUT[15:0] | out | DVDD | code, two's complement, 1 LSB = 2.4 V / 65536 |
| DRDY | out | DVDD | one-cycle pulse when DOUT holds a new code |

## Operating conditions

| quantity | min | typical | max | unit |
|---|---|---|---|---|
| AVDD | 3.0 | 3.3 | 3.6 | V |
| DVDD | 1.08 | 1.2 | 1.32 | V |
| temperature | -40 | 27 | 105 | C |
| clock | | 1 | | MHz |
| VREF | | 1.2 | | V |
| IBIAS | | 10 | | µA |

Corners of the sign-off: typ (tt, 3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C, resistors, capacitors and HBT at
their worst) and fast_hot (ff, 3.6 V, 105 C, at their best); the OTA rows also at -40, 27 and 105 C at each corner.

## Electrical characteristics

Every row of the sign-off. This table: the clean-clone CI run of commit a912021 (`.ci/run`, 2026-12-21: `signoff
run` of `signoff/zoom.toml` and `signoff/int1.toml`) and, for the model's rows, `signoff sim` of the model bench at
every corner and seed (2026-12-21), which that commit did not yet hold. "least" and "greatest" are over all runs of the row (corners, temperatures and seeds);
"typical" is the run at typ, 27 C, without mismatch; "source" is the netlist signoff simulated (schematic,
extracted, configured for logic and model benches, routed for the flow). Noise is an estimate from `.noise` and
sampling kT/C, not a transient noise figure.

<!-- electrical characteristics: written by doc/datasheet_table.py (make datasheet) -->
| row | limit | least | typical | greatest | unit | runs | source | status |
|---|---|---|---|---|---|---|---|---|
| convert_typ | at most 33 | 1 | 1 | 1 | LSB | 1 | schematic | met on the schematic |
| code_m0p9 | reported | -1 | -1 | -1 | LSB | 1 | schematic | measured on the schematic (stretch) |
| code_p0p9 | reported | 0 | 0 | 0 | LSB | 1 | schematic | measured on the schematic (stretch) |
| convert | -33 to 33 | -1 | -1 | 0 | LSB | 3 | schematic | met on the schematic |
| offset_cal | at most 150 | | | | uV | none | | not measured |
| offset_cal_stretch | at most 50 (stretch) | | | | uV | none | | not measured (stretch) |
| offset_raw | reported | -2199 |  | 3763 | uV | 60 | schematic | measured on the schematic (stretch) |
| offset_raw_sigma | reported | 1712 |  | 1886 | uV | 3 | schematic | measured on the schematic (stretch) |
| ripple | at most 5 | 0 | 0 | 0 | LSB | 3 | schematic | met on the schematic |
| ota1_gain | at least 90 | 114 | 115.7 | 116.2 | dB | 9 | schematic | met on the schematic |
| ota1_pm | at least 55 | 64.37 | 76.33 | 87.34 | deg | 9 | schematic | met on the schematic |
| ota1_cm_settle | at most 2 | 0.489 | 0.489 | 0.489 | us | 9 | schematic | met on the schematic |
| ota2_pm | at least 55 | 67.95 | 96.91 | 113.2 | deg | 9 | schematic | met on the schematic |
| ota2_cm_settle | at most 2 | 0.489 | 0.489 | 0.989 | us | 9 | schematic | met on the schematic |
| power | at most 1.5 | 0.6767 | 0.6767 | 0.6767 | mW | 2 | schematic | met on the schematic |
| inl | at most 33 | | | | LSB | none | | not measured |
| inl_stretch | at most 16 (stretch) | | | | LSB | none | | not measured (stretch) |
| noise | at most 20 | 11.32 | 13.46 | 16.02 | uV | 3 | schematic | met on the schematic |
| model_agree | at most 16 | | | | LSB | none | | not measured |
| logic_bench | at most 0 | 0 | 0 | 0 | count | 1 | configured | met |
| logic_reset | at most 0 | 0 | 0 | 0 | count | 1 | configured | met |
| flow_route | at most 0 | 0 | 0 | 0 | count | 1 | configured | met |
| flow_setup | at least 0 | 299.2 | 299.2 | 299.2 | ns | 1 | configured | met |
| flow_hold | at least 0 | 0.105 | 0.105 | 0.105 | ns | 1 | configured | met |
| coarse_k_typ | at most 1 | 0 | 0 | 0 | codes | 1 | schematic | met on the schematic |
| coarse_k | at most 1 | 0 | 0 | 0 | codes | 3 | schematic | met on the schematic |
| sim_cost_typ | at most 5 (stretch) | 10.57 | 10.57 | 10.57 | s/us | 1 | schematic | missed on the schematic (stretch) |
| q2dac_margin | at least 100 | 501.4 | 501.7 | 502.5 | ns | 3 | schematic | met on the schematic |
| q2dac_delay | reported | 3.825 | 3.868 | 4.15 | ns | 3 | schematic | measured on the schematic (stretch) |
| ota1_out_cm | 1.1 to 1.3 | 1.198 | 1.2 | 1.202 | V | 6 | schematic | met on the schematic |
| ota2_out_cm | 1.1 to 1.3 | 1.201 | 1.201 | 1.203 | V | 6 | schematic | met on the schematic |
| sar_offset_sigma | at most 7 | 1.53 |  | 1.53 | mV | 1 | schematic | met on the schematic |
| inl_nominal | at most 33 | 1 | 1 | 1 | LSB | 1 | schematic | met on the schematic |
| int1_gain | 0.98 to 1.02 | 0.99 | 0.991 | 0.9918 |  | 3 | layout | met |
<!-- end of electrical characteristics -->

## Conversion timing

| cycle | what happens |
|---|---|
| 0 | integrators in reset; p1t holds the top plates at VREF, p1b samples the input on every bottom plate |
| 1 to 5 | coarse SAR on the floating top plates: the trial code on both code buses, sclk fires the latch in the low half, the controller takes the bit at the next rising edge; k clamped to 1..30 |
| 6 | fine codes set: code_a = k-1, code_b = k+2 (the coarse interval widened by one unit each side) |
| 7 to 156 | 150 fine cycles: sample in ph1, transfer in ph2 with the code the held quantizer decision selects |
| 157 to 159 | code: (k-1)·2048 + 6144·m - 32768 - stored offset, rounded, saturated; DRDY pulses for one cycle |

- Start-up: RST_N rising enables the OTAs (bias and common-mode capacitors precharged in reset); four cycles later
  the first conversion runs with the input pins open, both sampling buses at VREF/2 and k forced to 16. Its value
  (2 fractional bits) is the stored offset, which also holds the cdac's designed half-unit shift; every later
  conversion subtracts it.
- Over-range: below the range the code saturates at 0x8000; above +1.1625 V (the top of the shifted fine range)
  the loop overloads and the controller saturates the code at 0x7fff.

## Plots

The first 30 µs at typical on transistors (bench conv_start, signoff sim 2026-12-20, schematic): the
calibration's sample and coarse SAR (k = 16), then the first fine cycles.

![coarse SAR](conv_start_sar.png)
![fine cycles](conv_start_fine.png)

INL on the model, the worst of 20 seeds at each corner (the same seed, 11, at all three: signoff draws seeds 1 to
20 at every corner), and the offset after calibration at 0 V with k forced to 15 and to 16 (model bench, signoff
sim 2026-12-21; block figures from each run's simulations on the schematic; `make model-plots`):

![INL on the model](model_inl.png)
![calibrated offset on the model](model_offset.png)

The first integrator as drawn (`layout/int1.py`, DRC clean, LVS match; signoff run of `signoff/int1.toml`):

![int1 layout](int1_layout.png)

## Not yet in this datasheet

The items below are open on `signoff/pending` with their reasons; the table above prints every row that has a
figure, met or not.

| item | state |
|---|---|
| offset after calibration (row 2) | on the model the k = 15 case sets the figure (up to 385 uV); the k = 16 case, the one the converter takes at 0 V, needs the calibration's noise in the model |
| INL (row 6) | 4.2 to 15.3 LSB on the model, but one of 60 runs gives no figure |
| model against transistors | the model bench does not yet convert on transistors (CI time) |
| row 4 on the drawn int1 | int1 is drawn and signed off alone; the converter and row 4 still simulate its schematic. On the drawn int1 the phase margin fails 55 deg in reset on fast transistors at 105 C |
| plots | the OTA loop at three temperatures and the ripple response are not drawn |
| simulation cost | 6e5 to 7e5 MOSFET evaluations per us against a budget of 3.3e5 |
| phase_gen's gap at 3.6 V, -40 C | 3.92 ns at ff and 4.64 ns at ss against 5 ns (crossed corners, unit bench) |
