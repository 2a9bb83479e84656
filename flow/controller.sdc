# ==============================================================================
# controller.sdc : timing constraints of the SAR controller
# ==============================================================================

source /opt/signoff/sdc.tcl

set period      6.25
set dac_budget  1.05
set decision    2.5
set status_time 1.25

set dac_ports    [get_ports {up[*] dn[*] sample short}]
set status_ports [get_ports {dout[*] dvalid cal_done}]
set trim_ports   [get_ports {trim[*]}]
set slow_inputs  [get_ports {rst_n runlen16}]

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

create_clock -name clk -period $period [get_ports clk]

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {clk rst_n runlen16}]

# The analog pins take the loads that the pins bench simulated, in loads.tcl. The
# flow reads a copy of this file, so that one is found beside the original. The
# status outputs leave the IP and are timed into 20 fF, as the datasheet states.
source [file join [file dirname $::env(CONTROLLER_SDC)] loads.tcl]
set_load 0.020 [get_ports {dout[*] dvalid cal_done}]

# The comparator's decision time is taken at its output buffer, which drives the
# route to this pin, so cmp gets only an edge rate.
set_input_transition 0.10 [get_ports cmp]

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

set outside [at_mean_arrival clk]

set_input_delay {*}$outside -max $status_time $slow_inputs
set_input_delay {*}$outside -min 0 $slow_inputs

# The comparator decides at most 2.5 ns after the falling edge of its own clock,
# which leaves on cmp_clk, so once the tree exists that pin is the reference.
# The earliest change is taken at the edge itself, because the SR latch holds
# the previous decision while the comparator resets.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set comparator_clock [list -clock clk -reference_pin [get_ports cmp_clk]]
} else {
    set comparator_clock [list -clock clk]
}
set_input_delay {*}$comparator_clock -clock_fall -max $decision [get_ports cmp]
set_input_delay {*}$comparator_clock -clock_fall -min 0 [get_ports cmp]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

# UP, DN, SAMPLE and SHORT reach their pins within the clock-to-DAC budget, less
# about 0.10 ns for the analog driver behind them.
set_output_delay {*}$outside -max [expr {$period - $dac_budget}] $dac_ports
set_output_delay {*}$outside -min 0 $dac_ports

set_output_delay {*}$outside -max $status_time $status_ports
set_output_delay {*}$outside -min 0 $status_ports

# The comparator's clock is the NOR of CLK and SAMPLE, so SAMPLE falls only
# after cmp_clk has risen at the same edge: were it to fall first, the NOR would
# make a short evaluation at the sampling instant.
set_output_delay {*}$comparator_clock -min 0 -add_delay [get_ports sample]

# TRIM changes only once cmp_clk has risen and the comparator resets, and
# reaches its pins ahead of the fall of cmp_clk, when the comparator starts to
# integrate, by the time that the comparator needs to restore its latch nodes
# after the trim capacitors switch. That lead is simulated by the trim_settle
# bench and written into trim_settle.tcl, read beside the original.
source [file join [file dirname $::env(CONTROLLER_SDC)] trim_settle.tcl]
set_output_delay {*}$comparator_clock -clock_fall -max $trim_settle $trim_ports
set_output_delay {*}$comparator_clock -min 0 -add_delay $trim_ports

# ------------------------------------------------------------------------------
# Exceptions
# ------------------------------------------------------------------------------

# A DAC register and its bit's flag are cleared through their asynchronous pins
# before their bit's edge, so at a clock edge the register can only rise and the
# flag only fall. The opposite edges reach UP and DN only through those pins.
set_false_path -from [get_cells {up*}] -fall_to [get_ports {up[*]}]
set_false_path -from [get_cells {unapplied*}] -fall_to [get_ports {dn[*]}]

# On a decision of one, DN rises as the flag falls and falls again as the
# register rises, a pulse of the wrong sense that the DAC must not follow. Its
# end is not a DAC edge, so the register's path into DN leaves the budget, and
# the flow times it against the flag's path instead (the DN overlap that the
# flow prints at each corner), beside the gate-level sweep of every pulse.
set_false_path -from [get_cells {up*}] -to [get_ports {dn[*]}]
