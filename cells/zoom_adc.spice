* REGISTER OUTPUT
* Q and Q_N of one controller register at DVDD levels with 1 ns edges, the flip-flop's own drive. d_cosim passes at
* most 32 bits, so Q_N is formed here in the event domain; buffer and inverter take the same 1 ps, so both edges
* start together.
.subckt register_out d q qn
Abuf d d_q register_buffer
Ainv d d_qn register_inverter
Aq [d_q] [q] register_dvdd
Aqn [d_qn] [qn] register_dvdd
.ends register_out
.model register_buffer d_buffer(rise_delay=1p fall_delay=1p)
.model register_inverter d_inverter(rise_delay=1p fall_delay=1p)
.model register_dvdd dac_bridge(out_low=0 out_high={dvdd} t_rise=1n t_fall=1n)

.subckt zoom_adc INP INN VREF IBIAS CLK RST_N AVDD DVDD VSS

* CONTROLLER
* the deck defines the model card zoom_ctrl_cosim (d_cosim on Icarus) and the parameter dvdd
* one threshold at DVDD/2: a band with an unknown state made Icarus see x->1 as a second rising edge
Aadc [CLK RST_N sarq_d qq_d] [dclk drstn dsarq dqq] adc_dvdd
.model adc_dvdd adc_bridge(in_low={dvdd/2} in_high={dvdd/2} rise_delay=0.1n fall_delay=0.1n)
Actrl [dclk drstn dsarq dqq] [dm2 dm1 dm0 da5 da4 da3 da2 da1 da0 db5 db4 db3 db2 db1 db0 dcal den drst ddrdy]
+ zoom_ctrl_cosim
Adrdy [ddrdy] [DRDY] register_dvdd

* LOGIC TO AVDD
* each register gives Q and Q_N, the shifter's two inputs; the clock pin takes the kit's inverter and ls_clk, whose
* output inverter keeps the clock's edges at about 1 ns
Xiclk clk_i CLK DVDD VSS sg13g2_inv_1
Xlclk CLK clk_i clk_h AVDD VSS ls_clk
Xrm2 dm2 m2_r m2_i register_out
Xlm2 m2_r m2_i m2_h AVDD VSS ls_up
Xrm1 dm1 m1_r m1_i register_out
Xlm1 m1_r m1_i m1_h AVDD VSS ls_up
Xrm0 dm0 m0_r m0_i register_out
Xlm0 m0_r m0_i m0_h AVDD VSS ls_up
Xra5 da5 a5_r a5_i register_out
Xla5 a5_r a5_i a5_h AVDD VSS ls_up
Xra4 da4 a4_r a4_i register_out
Xla4 a4_r a4_i a4_h AVDD VSS ls_up
Xra3 da3 a3_r a3_i register_out
Xla3 a3_r a3_i a3_h AVDD VSS ls_up
Xra2 da2 a2_r a2_i register_out
Xla2 a2_r a2_i a2_h AVDD VSS ls_up
Xra1 da1 a1_r a1_i register_out
Xla1 a1_r a1_i a1_h AVDD VSS ls_up
Xra0 da0 a0_r a0_i register_out
Xla0 a0_r a0_i a0_h AVDD VSS ls_up
Xrb5 db5 b5_r b5_i register_out
Xlb5 b5_r b5_i b5_h AVDD VSS ls_up
Xrb4 db4 b4_r b4_i register_out
Xlb4 b4_r b4_i b4_h AVDD VSS ls_up
Xrb3 db3 b3_r b3_i register_out
Xlb3 b3_r b3_i b3_h AVDD VSS ls_up
Xrb2 db2 b2_r b2_i register_out
Xlb2 b2_r b2_i b2_h AVDD VSS ls_up
Xrb1 db1 b1_r b1_i register_out
Xlb1 b1_r b1_i b1_h AVDD VSS ls_up
Xrb0 db0 b0_r b0_i register_out
Xlb0 b0_r b0_i b0_h AVDD VSS ls_up
Xrcal dcal cal_r cal_i register_out
Xlcal cal_r cal_i cal_h AVDD VSS ls_up
Xren den en_r en_i register_out
Xlen en_r en_i en_h AVDD VSS ls_up
Xrrst drst rst_r rst_i register_out
Xlrst rst_r rst_i rst_h AVDD VSS ls_up

* DECISIONS TO THE LOGIC
Xdsar sarq sarq_d DVDD VSS ls_down
Xdq q qq_d DVDD VSS ls_down

* ANALOG BLOCKS
Xpg clk_h m0_h m1_h m2_h ph1 ph2 p1t p1b p2t p2b sclk qclk AVDD VSS phase_gen
Xdac INP INN VREF topp topn p1b p2b a5_h a4_h a3_h a2_h a1_h a0_h b5_h b4_h b3_h b2_h b1_h b0_h q cal_h AVDD VSS
+ cdac
* q = 1 when the input is above the trial level: the top plates then sit with topp below topn
Xsar topn topp sclk sarq AVDD VSS sar_latch
Xbias IBIAS ib1 ib2 en_h AVDD VSS bias
Xint1 topp topn y1p y1n VREF ib1 en_h ph1 ph2 p1t p2t rst_h AVDD VSS int1
Xint2 y1p y1n y2p y2n VREF ib2 en_h ph1 ph2 rst_h AVDD VSS int2
Xq y1p y1n y2p y2n qclk q AVDD VSS quantizer

* ESTIMATED WIRE LOADS
* the kit's cparasitic, which follows the cap corner
* top plates: array to int1 and sar_latch, about 400 um of Metal3 each
Xw_topp topp VSS cparasitic c=40f
Xw_topn topn VSS cparasitic c=40f
* integrator outputs: int1 to int2 and the quantizer, int2 to the quantizer
Xw_y1p y1p VSS cparasitic c=25f
Xw_y1n y1n VSS cparasitic c=25f
Xw_y2p y2p VSS cparasitic c=15f
Xw_y2n y2n VSS cparasitic c=15f
* decision to the DAC's code mux and to ls_down
Xw_q q VSS cparasitic c=30f
Xw_sarq sarq VSS cparasitic c=15f
* phases run across the array and the integrators
Xw_ph1 ph1 VSS cparasitic c=40f
Xw_ph2 ph2 VSS cparasitic c=40f
Xw_p1t p1t VSS cparasitic c=40f
Xw_p2t p2t VSS cparasitic c=40f
Xw_p1b p1b VSS cparasitic c=60f
Xw_p2b p2b VSS cparasitic c=60f
Xw_sclk sclk VSS cparasitic c=15f
Xw_qclk qclk VSS cparasitic c=15f
* code lines from the level shifters to the array, and the shared control lines
Xw_a5 a5_h VSS cparasitic c=20f
Xw_a4 a4_h VSS cparasitic c=20f
Xw_a3 a3_h VSS cparasitic c=20f
Xw_a2 a2_h VSS cparasitic c=20f
Xw_a1 a1_h VSS cparasitic c=20f
Xw_a0 a0_h VSS cparasitic c=20f
Xw_b5 b5_h VSS cparasitic c=20f
Xw_b4 b4_h VSS cparasitic c=20f
Xw_b3 b3_h VSS cparasitic c=20f
Xw_b2 b2_h VSS cparasitic c=20f
Xw_b1 b1_h VSS cparasitic c=20f
Xw_b0 b0_h VSS cparasitic c=20f
Xw_cal cal_h VSS cparasitic c=20f
Xw_en en_h VSS cparasitic c=30f
Xw_rst rst_h VSS cparasitic c=30f
Xw_clk clk_h VSS cparasitic c=15f
Xw_ib1 ib1 VSS cparasitic c=20f
Xw_ib2 ib2 VSS cparasitic c=20f
.ends zoom_adc
