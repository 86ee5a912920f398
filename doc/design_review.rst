Second review of the plan: cases that held
==========================================

Cases found by reading the plan and the specification (second review). Each entry says what failed in the plan,
what the built design does, and which test or run shows it.

1. DAC code 32 had no agreed encoding
-------------------------------------

At k = 30 (inputs above about +1.05 V) the upper zoomed DAC code is k + 2 = 32. Six wires carrying a binary number
cannot switch all 32 units: binary 100000 on wires wired to the groups 16, 8, 4, 2, 1, 1 would switch one unit, the
loop would sit at q = 1 and DOUT would saturate. The rows would not see it, because transistor conversions stop at
+0.9 V and the linearity row runs on the model.

Built: each code wire drives one capacitor group, in the order 16, 8, 4, 2, 1, 1 (bit 5 down to bit 0); the
controller sends D < 32 as ``{D[4:0], 0}`` and 32 as ``111111`` (``rtl/zoom_ctrl.sv``, function ``enc``). The
controller's smoke bench (``tests/ctrl/tb_zoom_ctrl.sv``) converts +1.08 V and +1.1 V through a model that decodes
the wires as groups, and the cdac bench drives all six wires high and reads +VREF differential.

2. Calibration on the 15/16 coarse boundary
-------------------------------------------

Shorted inputs lie exactly on the first SAR threshold, so a die with a small latch offset may calibrate with
k = 15 (DAC codes 14 and 17) and later convert 0 V with k = 16 (codes 15 and 18). The two readings differ by the
DAC mismatch between those codes, about 150 uV rms with the plan's unit mismatch, which the calibrated-offset row
would not see on a model whose latch offset is fixed per seed.

Built: the start-up calibration converts twice, with k forced to 15 and then to 16, and stores both offsets; a
conversion subtracts the first when its k is 15 or less and the second otherwise (``rtl/zoom_ctrl.sv``). The model,
not built yet, must score the calibrated offset at 0 V with each k forced; that rule stands in the model's entry
of the pending list.
