# rouse-zoom

rouse-zoom is a 16-bit incremental zoom ADC for the sensor inputs of a mixed-signal microcontroller on IHP
SG13G2. It converts a ±1.1 V differential input (full scale ±1.2 V against a 1.2 V reference, 1 LSB = 36.62 µV)
at 6.25 kS/s from a 1 MHz clock: a 5-bit coarse SAR on a binary bottom-plate capacitor DAC sets the interval, then
a second-order incremental modulator whose feedback DAC (the same array) is zoomed onto that interval, widened by
one coarse LSB each side, resolves the residue in 150 cycles. A SystemVerilog controller forms the code and
calibrates the offset at every power-up. Analog on AVDD = 3.0–3.6 V (sg13_hv devices, cap_cmim), logic on
DVDD = 1.08–1.32 V, -40 to 105 C.

## Block diagram

```
            +---------------- cdac: 2 x (16,8,4,2,1,1) x 80 fF, bottom-plate ---------------+
 INP,INN -->| p1b: sample Vin | SAR: code_a = code_b = trial | fine, p2b: code_a (q=0) / code_b (q=1)
 VREF   --->| cal: pins open, buses shorted at VREF/2                                       |
            +--------------------------------------+----------------------------------------+
                                                   | topp/topn (float during the SAR)
                      +----------------------------+--------------------+
                      v                                                 v  p1t: to VCM, p2t: to ota1
                 sar_latch (sclk)                 int1: ota1 + Ci1 --y1--> int2: ota2 + Cs2/Ci2 --y2
                      |                                                 |                      |
                      | ls_down                        quantizer (qclk) on y2 + y1 <-----------+
                      v                                         | q (AVDD, held) --> cdac code select
            zoom_ctrl (SV, DVDD) <--------------- ls_down ------+
              SAR, code_a/code_b, CoI, two-point calibration, DOUT
                      | sg13g2 buffers + ls_up: clk, mode[2:0], code_a[5:0], code_b[5:0], cal, en, rst
                      v
            phase_gen (AVDD): ph1 ph2 p1t p1b p2t p2b sclk qclk, mode retimed on the falling edge
            bias: IBIAS diode (always on) -> ib1 (ota1), ib2 (ota2), gated by en
```

Blocks, one hand-written SPICE subcircuit a file on the kit's sg13_hv devices and cap_cmim, the reason for each
size beside the device: `cells/cdac.spice`, `sar_latch`, `ota1`, `int1`, `ota2`, `int2`, `quantizer`, `ls_up`,
`ls_down`, `phase_gen`, `bias`. Top level: `cells/zoom_adc.spice` (instances, estimated wire loads from the kit's
cparasitic, the kit's sg13g2 buffers before every ls_up, the controller through ngspice's d_cosim on Icarus).
Controller: `rtl/zoom_ctrl.sv`. Benches: plain ngspice decks in `benches/`, run by `signoff` (configuration
`signoff/zoom.toml`, which includes the specification's locked rows). Where the built design departs from the
plan's ports and timing, the note "Changes to the plan's ports and timing" says why; the review findings and their
tests are in "Review findings: tests and runs" and "Second review of the plan: cases that held"; each design
failure met on the way has its note under `doc/notes/`.

## Results

RESULTS_TABLE

## Commands

    make          # builds the controller for ngspice (d_cosim on Icarus) and converts +0.1 V once at typical on
                  # transistors after the start-up calibration; prints the code (see "Simulation time")
    make test     # all that CI runs: the controller's smoke bench, then `signoff run` on signoff/zoom.toml

`make test` needs `signoff`, the project's sign-off tool, installed on the machine (with ngspice 45, Icarus
Verilog 13 and the IHP SG13G2 kit under `$PDK_ROOT`). `signoff run` ends with one verdict line; only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on the pending list
`signoff/pending`, which CI prints; it is not a sign-off.

## Simulation time

SIM_TIME
