* Sources and the converter, shared by the whole-converter decks (benches/conv*.sp, benches/one.sp).
* The transient starts from zero charge on every node with the supplies on (uic: an operating point of the whole
* converter with its latches and switched-capacitor nodes is not defined); RST_N is low until 2.3 us.
* reltol 1e-3: the limits are 33 LSB (1.2 mV); see the design note on whole-converter simulation time.
* Supplies through 1 ohm; AVDD's source is in series with the deck's Vrip (0 V, or the supply ripple);
* VREF through 10 ohm with 100 nF off chip; IBIAS 10 uA into the pin; the input through 1 kohm per side from the
* deck's inp_s / inn_s; CLK (1 MHz, 2 ns edges) and RST_N (rises at 2.3 us) from DVDD buffers.
* Timing: the controller enables the OTAs at 3 us and starts conversion 0 at 7 us; conversion j runs from
* 7 + 160 j us; conversions 0 and 1 are the start-up calibrations.
.include cells/zoom_adc.spice
.options method=gear reltol=1e-3
Vavdd avdd_a 0 {vdd}
Ravdd avdd_s avdd 1
Vdvdd dvdd_s 0 {dvdd}
Rdvdd dvdd_s dvdd 1
Vref vref_s 0 1.2
Rref vref_s vref 10
Cref vref 0 100n
Ibias avdd ibias 10u
Rinp inp_s inp 1k
Rinn inn_s inn 1k
Vclk clk_s 0 pulse(0 {dvdd} 0 2n 2n 498n 1u)
Xbc clk clk_s dvdd 0 sg13g2_buf_4
Vrst rst_s 0 pwl(0 0 2.3u 0 2.302u {dvdd})
Xbr rst_n rst_s dvdd 0 sg13g2_buf_4
Xadc inp inn vref ibias clk rst_n avdd dvdd 0 zoom_adc
