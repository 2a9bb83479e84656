* ==============================================================================
* controller_bridge.inc : cosimulated controller and its logic bridges
* ==============================================================================
* The controller runs in Icarus through d_cosim. Each output carries the
* Liberty clock-to-output of its path from register to pin, and pin cmp reaches
* the registers late by their capture time, so a decision that misses it is
* taken one cycle later.
*
* The paths come from a Yosys synthesis of the controller to sky130_fd_sc_hd,
* each ending in a buf_2 that drives 20 fF of route and pin:
*
*   registered   dfrtp_1 > buf_2                   UP, DN, SAMPLE, SHORT, DOUT, DVALID, CAL_DONE
*   trim         dfrtp_1 > mux2_1 > buf_2          TRIM, selected by the state register
*   capture      mux2i_1 > dfrtp_1 setup           pin cmp into the enabled UP and DN registers
*
* The decision flip-flop takes pin cmp with no gate ahead of it, so the capture
* time is pessimistic for it. Each corner takes the Liberty corner whose supply
* is at or below its own. The ff corner (1.9 V, 85 C) takes ff_100C_1v65, the ff
* library at or below 1.9 V nearest in temperature. Figures in ns, from
* satvo/liberty.py with 0.1 ns clock and data slews:
*
*   process  library        registered    trim          capture
*                           rise   fall   rise   fall   rise   fall
*   tt (0)   tt_025C_1v80   0.499  0.535  1.022  1.183  0.200  0.197
*   ss (-1)  ss_n40C_1v60   1.007  1.092  2.215  2.736  0.479  0.420
*   ff (1)   ff_100C_1v65   0.423  0.447  0.861  0.953  0.143  0.139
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

.param registered_rise = {process < 0 ? 1.007n : process > 0 ? 0.423n : 0.499n}
.param registered_fall = {process < 0 ? 1.092n : process > 0 ? 0.447n : 0.535n}
.param trim_rise       = {process < 0 ? 2.215n : process > 0 ? 0.861n : 1.022n}
.param trim_fall       = {process < 0 ? 2.736n : process > 0 ? 0.953n : 1.183n}
.param capture_rise    = {process < 0 ? 0.479n : process > 0 ? 0.143n : 0.200n}
.param capture_fall    = {process < 0 ? 0.420n : process > 0 ? 0.139n : 0.197n}

* The input bridge, the d_cosim step and half the output edge are taken off,
* so that each output crosses mid-supply at the Liberty figure.
.param edge            = 50p
.param step            = 1p
.param lead            = {2 * step + edge / 2}

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------

aclock  [clk rst_n runlen16] [logic_clk logic_rst_n logic_runlen16] input_pin
adecide [cmp] [logic_cmp] decision_pin

.model input_pin    adc_bridge in_low={supply / 2} in_high={supply / 2} rise_delay={step} fall_delay={step}
.model decision_pin adc_bridge in_low={supply / 2} in_high={supply / 2} rise_delay={capture_rise} fall_delay={capture_fall}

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

abuffer_sample   logic_sample   late_sample   registered_chain
abuffer_short    logic_short    late_short    registered_chain
abuffer_up8      logic_up8      late_up8      registered_chain
abuffer_up7      logic_up7      late_up7      registered_chain
abuffer_up6      logic_up6      late_up6      registered_chain
abuffer_up5      logic_up5      late_up5      registered_chain
abuffer_up4      logic_up4      late_up4      registered_chain
abuffer_up3      logic_up3      late_up3      registered_chain
abuffer_up2      logic_up2      late_up2      registered_chain
abuffer_up1      logic_up1      late_up1      registered_chain
abuffer_up0      logic_up0      late_up0      registered_chain
abuffer_dn8      logic_dn8      late_dn8      registered_chain
abuffer_dn7      logic_dn7      late_dn7      registered_chain
abuffer_dn6      logic_dn6      late_dn6      registered_chain
abuffer_dn5      logic_dn5      late_dn5      registered_chain
abuffer_dn4      logic_dn4      late_dn4      registered_chain
abuffer_dn3      logic_dn3      late_dn3      registered_chain
abuffer_dn2      logic_dn2      late_dn2      registered_chain
abuffer_dn1      logic_dn1      late_dn1      registered_chain
abuffer_dn0      logic_dn0      late_dn0      registered_chain
abuffer_trim5    logic_trim5    late_trim5    trim_chain
abuffer_trim4    logic_trim4    late_trim4    trim_chain
abuffer_trim3    logic_trim3    late_trim3    trim_chain
abuffer_trim2    logic_trim2    late_trim2    trim_chain
abuffer_trim1    logic_trim1    late_trim1    trim_chain
abuffer_trim0    logic_trim0    late_trim0    trim_chain
abuffer_dout9    logic_dout9    late_dout9    registered_chain
abuffer_dout8    logic_dout8    late_dout8    registered_chain
abuffer_dout7    logic_dout7    late_dout7    registered_chain
abuffer_dout6    logic_dout6    late_dout6    registered_chain
abuffer_dout5    logic_dout5    late_dout5    registered_chain
abuffer_dout4    logic_dout4    late_dout4    registered_chain
abuffer_dout3    logic_dout3    late_dout3    registered_chain
abuffer_dout2    logic_dout2    late_dout2    registered_chain
abuffer_dout1    logic_dout1    late_dout1    registered_chain
abuffer_dout0    logic_dout0    late_dout0    registered_chain
abuffer_dvalid   logic_dvalid   late_dvalid   registered_chain
abuffer_cal_done logic_cal_done late_cal_done registered_chain

.model registered_chain d_buffer rise_delay={registered_rise - lead} fall_delay={registered_fall - lead}
.model trim_chain       d_buffer rise_delay={trim_rise - lead}       fall_delay={trim_fall - lead}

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
