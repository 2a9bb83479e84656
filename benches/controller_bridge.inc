* ==============================================================================
* controller_bridge.inc : cosimulated controller and its logic bridges
* ==============================================================================
* The controller runs in Icarus through d_cosim. Every output carries the
* Liberty clock-to-output of a dfrtp_1, an and2_1 steering gate and a buf_2,
* and pin cmp reaches the decision flip-flop late by its setup time, so a
* decision that misses setup is taken one cycle later.
*
* Liberty figures of sky130_fd_sc_hd (ns), 0.1 ns clock and data slews, loads of
* 4 fF on Q, 4 fF on the gate output and 20 fF on the buffer output.
*
*   process  library        clk-to-out rise  fall   setup rise  fall
*   tt (0)   tt_025C_1v80   0.622            0.671  0.064       0.126
*   ss (-1)  ss_n40C_1v76   0.952            1.039  0.104       0.234
*   ff (1)   ff_100C_1v95   0.423            0.449  0.039       0.075
*
* The image must be linked as controller_cosim.vvp in the run folder, because
* ngspice lowers the case of sim_args and a path with capitals is not found.

.subckt controller_bridge clk rst_n runlen16 cmp
+ sample short up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 trim5
+ trim4 trim3 trim2 trim1 trim0 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ dvalid cal_done
+ supply=1.8 process=0

* ------------------------------------------------------------------------------
* Corner figures
* ------------------------------------------------------------------------------

.param clock_to_rise = {process < 0 ? 0.952n : process > 0 ? 0.423n : 0.622n}
.param clock_to_fall = {process < 0 ? 1.039n : process > 0 ? 0.449n : 0.671n}
.param setup_rise    = {process < 0 ? 0.104n : process > 0 ? 0.039n : 0.064n}
.param setup_fall    = {process < 0 ? 0.234n : process > 0 ? 0.075n : 0.126n}

* The input bridge, the d_cosim step and half the output edge are taken off,
* so that each output crosses mid-supply at the Liberty figure.
.param edge          = 50p
.param step          = 1p
.param chain_rise    = {clock_to_rise - 2 * step - edge / 2}
.param chain_fall    = {clock_to_fall - 2 * step - edge / 2}

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------

aclock  [clk rst_n runlen16] [logic_clk logic_rst_n logic_runlen16] input_pin
adecide [cmp] [logic_cmp] decision_pin

.model input_pin    adc_bridge in_low={supply / 2} in_high={supply / 2} rise_delay={step} fall_delay={step}
.model decision_pin adc_bridge in_low={supply / 2} in_high={supply / 2} rise_delay={setup_rise} fall_delay={setup_fall}

* ------------------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------------------

acontroller [logic_clk logic_rst_n logic_runlen16 logic_cmp]
+ [ logic_sample logic_short logic_up8 logic_up7 logic_up6 logic_up5 logic_up4 logic_up3
+ logic_up2 logic_up1 logic_up0 logic_dn8 logic_dn7 logic_dn6 logic_dn5 logic_dn4 logic_dn3
+ logic_dn2 logic_dn1 logic_dn0 logic_trim5 logic_trim4 logic_trim3 logic_trim2 logic_trim1
+ logic_trim0 logic_dout9 logic_dout8 logic_dout7 logic_dout6 logic_dout5 logic_dout4
+ logic_dout3 logic_dout2 logic_dout1 logic_dout0 logic_dvalid logic_cal_done ]
+ controller_image

.model controller_image d_cosim simulation="ivlng" sim_args=["controller_cosim.vvp"] delay={step}

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------

abuffer_sample    logic_sample    late_sample    output_chain
abuffer_short     logic_short     late_short     output_chain
abuffer_up8       logic_up8       late_up8       output_chain
abuffer_up7       logic_up7       late_up7       output_chain
abuffer_up6       logic_up6       late_up6       output_chain
abuffer_up5       logic_up5       late_up5       output_chain
abuffer_up4       logic_up4       late_up4       output_chain
abuffer_up3       logic_up3       late_up3       output_chain
abuffer_up2       logic_up2       late_up2       output_chain
abuffer_up1       logic_up1       late_up1       output_chain
abuffer_up0       logic_up0       late_up0       output_chain
abuffer_dn8       logic_dn8       late_dn8       output_chain
abuffer_dn7       logic_dn7       late_dn7       output_chain
abuffer_dn6       logic_dn6       late_dn6       output_chain
abuffer_dn5       logic_dn5       late_dn5       output_chain
abuffer_dn4       logic_dn4       late_dn4       output_chain
abuffer_dn3       logic_dn3       late_dn3       output_chain
abuffer_dn2       logic_dn2       late_dn2       output_chain
abuffer_dn1       logic_dn1       late_dn1       output_chain
abuffer_dn0       logic_dn0       late_dn0       output_chain
abuffer_trim5     logic_trim5     late_trim5     output_chain
abuffer_trim4     logic_trim4     late_trim4     output_chain
abuffer_trim3     logic_trim3     late_trim3     output_chain
abuffer_trim2     logic_trim2     late_trim2     output_chain
abuffer_trim1     logic_trim1     late_trim1     output_chain
abuffer_trim0     logic_trim0     late_trim0     output_chain
abuffer_dout9     logic_dout9     late_dout9     output_chain
abuffer_dout8     logic_dout8     late_dout8     output_chain
abuffer_dout7     logic_dout7     late_dout7     output_chain
abuffer_dout6     logic_dout6     late_dout6     output_chain
abuffer_dout5     logic_dout5     late_dout5     output_chain
abuffer_dout4     logic_dout4     late_dout4     output_chain
abuffer_dout3     logic_dout3     late_dout3     output_chain
abuffer_dout2     logic_dout2     late_dout2     output_chain
abuffer_dout1     logic_dout1     late_dout1     output_chain
abuffer_dout0     logic_dout0     late_dout0     output_chain
abuffer_dvalid    logic_dvalid    late_dvalid    output_chain
abuffer_cal_done  logic_cal_done  late_cal_done  output_chain

.model output_chain d_buffer rise_delay={chain_rise} fall_delay={chain_fall}

aoutput
+ [ late_sample late_short late_up8 late_up7 late_up6 late_up5 late_up4 late_up3 late_up2
+ late_up1 late_up0 late_dn8 late_dn7 late_dn6 late_dn5 late_dn4 late_dn3 late_dn2 late_dn1
+ late_dn0 late_trim5 late_trim4 late_trim3 late_trim2 late_trim1 late_trim0 late_dout9
+ late_dout8 late_dout7 late_dout6 late_dout5 late_dout4 late_dout3 late_dout2 late_dout1
+ late_dout0 late_dvalid late_cal_done ]
+ [ sample short up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 trim5
+ trim4 trim3 trim2 trim1 trim0 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ dvalid cal_done ]
+ output_pin

* An unknown output sits at mid-supply, so that it is seen in the analog bench.
.model output_pin dac_bridge out_low=0 out_high={supply} out_undef={supply / 2}
+ t_rise={edge} t_fall={edge}

.ends controller_bridge
