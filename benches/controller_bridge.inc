* ==============================================================================
* controller_bridge.inc : cosimulated controller and its logic bridges
* ==============================================================================
* The controller runs in Icarus through d_cosim. The bridges carry the routed
* delays of controller_delays.inc, timed from the clk pin of the controller and
* so including the clock tree. Pin cmp_clk is a branch of that tree, which the
* comparator is clocked from.
*
* The cosimulated registers are clocked late by the shift of the table, and
* each output stage is shorter by the same amount, so that pin cmp can reach
* the registers after the edge at the clk pin, as it does through the tree. A
* decision that misses the capture time is taken one cycle later. The clock's
* fall, which only the clock gates' latches take, reaches the controller one
* least stage later than its rise does, but a least stage ahead of the start
* of cmp_clk's falling edge. Both edges thus reach it ahead of the comparator's
* own, in whose reset and evaluation the analog solver rejects steps most
* often. cmp_clk is the clock itself, so its bridge starts at the clk pin,
* ahead of the shift.
* UP and DN rise at a clock edge and fall only through the clear.
*
* The image must be linked as controller_cosim.vvp in the run folder, because
* ngspice lowers the case of sim_args and a path with capitals is not found.

.include controller_delays.inc

.subckt controller_bridge clk rst_n runlen16 cmp
+ cmp_clk sample short up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 trim5
+ trim4 trim3 trim2 trim1 trim0 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ dvalid cal_done
+ supply=1.8 process=0

* ------------------------------------------------------------------------------
* Corner figures
* ------------------------------------------------------------------------------

.param dac_rise     = {process < 0 ? routed_ss_dac_rise : process > 0 ? routed_ff_dac_rise : routed_tt_dac_rise}
.param dac_fall     = {process < 0 ? routed_ss_dac_fall : process > 0 ? routed_ff_dac_fall : routed_tt_dac_fall}
.param status_rise  = {process < 0 ? routed_ss_status_rise : process > 0 ? routed_ff_status_rise : routed_tt_status_rise}
.param status_fall  = {process < 0 ? routed_ss_status_fall : process > 0 ? routed_ff_status_fall : routed_tt_status_fall}
.param trim_rise    = {process < 0 ? routed_ss_trim_rise : process > 0 ? routed_ff_trim_rise : routed_tt_trim_rise}
.param trim_fall    = {process < 0 ? routed_ss_trim_fall : process > 0 ? routed_ff_trim_fall : routed_tt_trim_fall}
.param clock_rise   = {process < 0 ? routed_ss_clock_rise : process > 0 ? routed_ff_clock_rise : routed_tt_clock_rise}
.param clock_fall   = {process < 0 ? routed_ss_clock_fall : process > 0 ? routed_ff_clock_fall : routed_tt_clock_fall}
.param clear_fall   = {process < 0 ? routed_ss_clear_fall : process > 0 ? routed_ff_clear_fall : routed_tt_clear_fall}
.param capture_rise = {process < 0 ? routed_ss_capture_rise : process > 0 ? routed_ff_capture_rise : routed_tt_capture_rise}
.param capture_fall = {process < 0 ? routed_ss_capture_fall : process > 0 ? routed_ff_capture_fall : routed_tt_capture_fall}
.param shift        = {process < 0 ? routed_ss_shift : process > 0 ? routed_ff_shift : routed_tt_shift}

* The d_cosim step and half the output edge are taken off, so that each output
* crosses mid-supply at the routed time.
.param edge         = 50p
.param step         = 1p
.param lead         = {step + edge / 2}

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------

aclock  [clk] [logic_clk] clock_pin
ainput  [clk rst_n runlen16] [pin_clk logic_rst_n logic_runlen16] input_pin
adecide [cmp] [logic_cmp] decision_pin

.model clock_pin    adc_bridge in_low={supply / 2} in_high={supply / 2} rise_delay={shift}
+ fall_delay={min(shift + bridge_least, clock_fall - edge / 2 - bridge_least)}
.model input_pin    adc_bridge in_low={supply / 2} in_high={supply / 2} rise_delay={step} fall_delay={step}
.model decision_pin adc_bridge in_low={supply / 2} in_high={supply / 2}
+ rise_delay={capture_rise + shift} fall_delay={capture_fall + shift}

* ------------------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------------------

acontroller [logic_clk logic_rst_n logic_runlen16 logic_cmp]
+ [ logic_cmp_clk logic_sample logic_short logic_up8 logic_up7 logic_up6 logic_up5 logic_up4 logic_up3
+ logic_up2 logic_up1 logic_up0 logic_dn8 logic_dn7 logic_dn6 logic_dn5 logic_dn4 logic_dn3
+ logic_dn2 logic_dn1 logic_dn0 logic_trim5 logic_trim4 logic_trim3 logic_trim2 logic_trim1
+ logic_trim0 logic_dout9 logic_dout8 logic_dout7 logic_dout6 logic_dout5 logic_dout4
+ logic_dout3 logic_dout2 logic_dout1 logic_dout0 logic_dvalid logic_cal_done ]
+ controller_image

.model controller_image d_cosim simulation="ivlng" sim_args=["controller_cosim.vvp"] delay={step}

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------

abuffer_cmp_clk  pin_clk        late_cmp_clk  clock_chain
abuffer_sample   logic_sample   late_sample   dac_chain
abuffer_short    logic_short    late_short    dac_chain
abuffer_up8      logic_up8      late_up8      held_chain
abuffer_up7      logic_up7      late_up7      held_chain
abuffer_up6      logic_up6      late_up6      held_chain
abuffer_up5      logic_up5      late_up5      held_chain
abuffer_up4      logic_up4      late_up4      held_chain
abuffer_up3      logic_up3      late_up3      held_chain
abuffer_up2      logic_up2      late_up2      held_chain
abuffer_up1      logic_up1      late_up1      held_chain
abuffer_up0      logic_up0      late_up0      held_chain
abuffer_dn8      logic_dn8      late_dn8      held_chain
abuffer_dn7      logic_dn7      late_dn7      held_chain
abuffer_dn6      logic_dn6      late_dn6      held_chain
abuffer_dn5      logic_dn5      late_dn5      held_chain
abuffer_dn4      logic_dn4      late_dn4      held_chain
abuffer_dn3      logic_dn3      late_dn3      held_chain
abuffer_dn2      logic_dn2      late_dn2      held_chain
abuffer_dn1      logic_dn1      late_dn1      held_chain
abuffer_dn0      logic_dn0      late_dn0      held_chain
abuffer_trim5    logic_trim5    late_trim5    trim_chain
abuffer_trim4    logic_trim4    late_trim4    trim_chain
abuffer_trim3    logic_trim3    late_trim3    trim_chain
abuffer_trim2    logic_trim2    late_trim2    trim_chain
abuffer_trim1    logic_trim1    late_trim1    trim_chain
abuffer_trim0    logic_trim0    late_trim0    trim_chain
abuffer_dout9    logic_dout9    late_dout9    status_chain
abuffer_dout8    logic_dout8    late_dout8    status_chain
abuffer_dout7    logic_dout7    late_dout7    status_chain
abuffer_dout6    logic_dout6    late_dout6    status_chain
abuffer_dout5    logic_dout5    late_dout5    status_chain
abuffer_dout4    logic_dout4    late_dout4    status_chain
abuffer_dout3    logic_dout3    late_dout3    status_chain
abuffer_dout2    logic_dout2    late_dout2    status_chain
abuffer_dout1    logic_dout1    late_dout1    status_chain
abuffer_dout0    logic_dout0    late_dout0    status_chain
abuffer_dvalid   logic_dvalid   late_dvalid   status_chain
abuffer_cal_done logic_cal_done late_cal_done status_chain

.model clock_chain  d_buffer rise_delay={clock_rise - lead}          fall_delay={clock_fall - lead}
.model dac_chain    d_buffer rise_delay={dac_rise - shift - lead}    fall_delay={dac_fall - shift - lead}
.model held_chain   d_buffer rise_delay={dac_rise - shift - lead}    fall_delay={clear_fall - shift - lead}
.model status_chain d_buffer rise_delay={status_rise - shift - lead} fall_delay={status_fall - shift - lead}
.model trim_chain   d_buffer rise_delay={trim_rise - shift - lead}   fall_delay={trim_fall - shift - lead}

aoutput
+ [ late_cmp_clk late_sample late_short late_up8 late_up7 late_up6 late_up5 late_up4 late_up3 late_up2
+ late_up1 late_up0 late_dn8 late_dn7 late_dn6 late_dn5 late_dn4 late_dn3 late_dn2 late_dn1
+ late_dn0 late_trim5 late_trim4 late_trim3 late_trim2 late_trim1 late_trim0 late_dout9
+ late_dout8 late_dout7 late_dout6 late_dout5 late_dout4 late_dout3 late_dout2 late_dout1
+ late_dout0 late_dvalid late_cal_done ]
+ [ cmp_clk sample short up8 up7 up6 up5 up4 up3 up2 up1 up0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ trim5 trim4 trim3 trim2 trim1 trim0 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ dvalid cal_done ]
+ output_pin

* An unknown output sits at mid-supply, so that it is seen in the analog bench.
.model output_pin dac_bridge out_low=0 out_high={supply} out_undef={supply / 2}
+ t_rise={edge} t_fall={edge}

.ends controller_bridge
