* Sources shared by the whole-converter decks; each deck places the converter (Xadc) after its own step control.
* Supplies on at t = 0 with every node at zero charge (uic: the converter's latches and switched-capacitor nodes
* have no defined operating point); RST_N rises at 2.3 us, the controller enables the OTAs at 3 us and starts
* conversion j at 7 + 160 j us; conversion 0 is the start-up calibration.
.include cells/zoom_adc.spice
.options method=gear reltol=1e-3

* SUPPLIES AND REFERENCE
* AVDD's source is in series with the deck's Vrip (0 V, or the supply ripple)
Vavdd avdd_a 0 {vdd}
Ravdd avdd_s avdd 1
Vdvdd dvdd_s 0 {dvdd}
Rdvdd dvdd_s dvdd 1
Vref vref_s 0 1.2
Rref vref_s vref 10
Cref vref 0 100n
Ibias avdd ibias 10u

* INPUT, CLOCK AND RESET
* the deck's inp_s and inn_s through 1 kohm a side; CLK and RST_N from DVDD buffers
Rinp inp_s inp 1k
Rinn inn_s inn 1k
Vclk clk_s 0 pulse(0 {dvdd} 0 2n 2n 498n 1u)
Xbc clk clk_s dvdd 0 sg13g2_buf_4
Vrst rst_s 0 pwl(0 0 2.3u 0 2.302u {dvdd})
Xbr rst_n rst_s dvdd 0 sg13g2_buf_4

* STEP CONTROL
* Breakpoints every 0.5 ns for the first 16 ns after every clock edge from 0.5 us on, on sources that drive only their
* own resistors: ngspice 45 starts the attempt after a rejected time point from the rejected attempt's last iterate,
* and from there the kit's PSP devices (no voltage limiting) can diverge to NaN and stop the run ("timestep too small";
* design note on whole-converter simulation time). Short steps at the edges keep those attempts close.
Vstep0 step0 0 pulse(0 1m 0.500u 0.5n 0.5n 0.5n 500n)
Vstep1 step1 0 pulse(0 1m 0.502u 0.5n 0.5n 0.5n 500n)
Vstep2 step2 0 pulse(0 1m 0.504u 0.5n 0.5n 0.5n 500n)
Vstep3 step3 0 pulse(0 1m 0.506u 0.5n 0.5n 0.5n 500n)
Vstep4 step4 0 pulse(0 1m 0.508u 0.5n 0.5n 0.5n 500n)
Vstep5 step5 0 pulse(0 1m 0.510u 0.5n 0.5n 0.5n 500n)
Vstep6 step6 0 pulse(0 1m 0.512u 0.5n 0.5n 0.5n 500n)
Vstep7 step7 0 pulse(0 1m 0.514u 0.5n 0.5n 0.5n 500n)
Rstep0 step0 0 1meg
Rstep1 step1 0 1meg
Rstep2 step2 0 1meg
Rstep3 step3 0 1meg
Rstep4 step4 0 1meg
Rstep5 step5 0 1meg
Rstep6 step6 0 1meg
Rstep7 step7 0 1meg
