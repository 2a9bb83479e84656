# ==============================================================================
# routed_timing.tcl : slack and bridge delays of the routed controller
# ==============================================================================

# One Liberty corner is loaded in each run. SATVO_MODE selects the
# flow's own constraints (slack) or a clock alone with zero port delays
# (delays), from which each output's clock-to-pin time and the capture time
# of cmp are read as slack against the next edge.
set results $::env(SATVO_RESULTS)
set period  6.25

read_liberty $::env(SATVO_LIBERTY)
read_db      $results/6_final.odb
read_spef    $results/6_final.spef

proc report_value {name value} {
    puts [format "%s %.4f" $name $value]
}

proc worst_slack {paths} {
    set worst ""
    foreach path $paths {
        set slack [get_property $path slack]
        if {$worst eq "" || $slack < $worst} { set worst $slack }
    }
    if {$worst eq ""} { error "no path found" }
    return $worst
}

# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

if {$::env(SATVO_MODE) eq "slack"} {
    read_sdc $results/6_final.sdc
    set_propagated_clock [all_clocks]
    report_value setup_slack [sta::time_sta_ui [sta::worst_slack_cmd max]]
    report_value hold_slack  [sta::time_sta_ui [sta::worst_slack_cmd min]]
    exit
}

# ------------------------------------------------------------------------------
# Delays
# ------------------------------------------------------------------------------

create_clock -name clk -period $period [get_ports clk]
set_propagated_clock [all_clocks]
set_input_transition 0.10 [all_inputs]
set_load 0.020 [all_outputs]
set_input_delay 0 -clock clk [get_ports {cmp rst_n runlen16}]
set_output_delay 0 -clock clk [all_outputs]

foreach port [all_outputs] {
    set name [get_property $port full_name]
    foreach edge {rise fall} {
        set slack [worst_slack [find_timing_paths -${edge}_to $port -path_delay max]]
        report_value "output $name $edge" [expr {$period - $slack}]
    }
}

foreach edge {rise fall} {
    set slack [worst_slack [find_timing_paths -${edge}_from [get_ports cmp] -path_delay max -group_path_count 100 -endpoint_path_count 1]]
    report_value "capture $edge" [expr {$period - $slack}]
}
