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

    # The trim settling budget is set to zero here, so that the slack is the
    # time from the latest TRIM pin to the fall of cmp_clk, with the derates.
    set trim_ports [get_ports {trim[*]}]
    set_output_delay 0 -clock clk -clock_fall -max -reference_pin [get_ports cmp_clk] $trim_ports
    report_value trim_margin [worst_slack [find_timing_paths -to $trim_ports -path_delay max -group_path_count 12]]

    # SAMPLE after cmp_clk's rise at the same edge: the worst hold slack at
    # SAMPLE, whose constraints take cmp_clk as one of their references.
    report_value sample_margin [worst_slack [find_timing_paths -to [get_ports sample] -path_delay min -group_path_count 10]]

    # The asynchronous arcs: the clear's recovery and removal at every register,
    # and the code register's hold against the clear of the DAC registers at the
    # edge at which both happen.
    sta::set_preset_clr_arcs_enabled 1
    report_value recovery_slack [worst_slack [find_timing_paths -path_group asynchronous -path_delay max -group_path_count 1000]]
    report_value removal_slack  [worst_slack [find_timing_paths -path_group asynchronous -path_delay min -group_path_count 1000]]
    # A code that does not take the DAC registers has no such race, and no path.
    set clear_paths [find_timing_paths -from [get_cells {dac_on*}] -to [get_cells {code*}] -path_delay min -group_path_count 100]
    puts "clear_hold_paths [llength $clear_paths]"
    if {[llength $clear_paths]} { report_value clear_hold_slack [worst_slack $clear_paths] }

    exit
}

# ------------------------------------------------------------------------------
# Delays
# ------------------------------------------------------------------------------

create_clock -name clk -period $period [get_ports clk]
set_propagated_clock [all_clocks]
set_input_transition 0.10 [all_inputs]
set_input_delay 0 -clock clk [get_ports {cmp rst_n runlen16}]
set_output_delay 0 -clock clk [all_outputs]

# At a clock edge a DAC register only rises and its flag only falls, as in the
# flow's constraints. The register's path into DN is kept here, to be timed
# against the flag's below.
set_false_path -from [get_cells {up*}] -fall_to [get_ports {up[*]}]
set_false_path -from [get_cells {up*}] -rise_to [get_ports {dn[*]}]
set_false_path -from [get_cells {unapplied*}] -fall_to [get_ports {dn[*]}]

# The loads are those of the flow's own constraints.
set loads 0
set constraints [open $results/6_final.sdc]
foreach line [split [read $constraints] "\n"] {
    if {[string match "set_load *" $line]} {
        eval $line
        incr loads
    }
}
close $constraints
if {$loads == 0} { error "no set_load in 6_final.sdc" }

# UP and DN fall only through the clear, so their falls are read below.
foreach port [all_outputs] {
    set name [get_property $port full_name]
    foreach edge {rise fall} {
        if {$edge eq "fall" && [regexp {^(up|dn)\[} $name]} continue
        set slack [worst_slack [find_timing_paths -${edge}_to $port -path_delay max]]
        report_value "output $name $edge" [expr {$period - $slack}]
    }
}

# On a one, DN rises as the bit's flag falls and falls again as the DAC
# register rises. The widest such overlap, from the two paths' arrivals, is the
# timed check between the register and the flag, which the flow's constraints
# take out of the DAC budget.
set bit_cells [dict create]
foreach cell [get_cells *] {
    if {![string match sky130_fd_sc_hd__df* [get_property $cell ref_name]]} continue
    if {[regexp {^(up|unapplied)\[(\d)\]} [get_full_name $cell] - kind bit]} {
        dict set bit_cells $kind $bit $cell
    }
}
set overlap ""
foreach port [get_ports {dn[*]}] {
    regexp {\[(\d)\]} [get_full_name $port] - bit
    if {![dict exists $bit_cells up $bit] || ![dict exists $bit_cells unapplied $bit]} {
        error "no DAC register or flag for DN bit $bit"
    }
    set times {}
    foreach {from edge} [list [dict get $bit_cells up $bit] fall [dict get $bit_cells unapplied $bit] rise] {
        set paths [find_timing_paths -from $from -${edge}_to $port -path_delay max]
        if {[llength $paths] == 0} { error "no $edge path to DN bit $bit" }
        lappend times [get_property [lindex [get_property [lindex $paths 0] points] end] arrival]
    }
    set gap [expr {[lindex $times 0] - [lindex $times 1]}]
    if {$overlap eq "" || $gap > $overlap} { set overlap $gap }
}
report_value dn_overlap $overlap

# Endpoints of cmp: the decision flip-flop and the DAC registers, which drive
# UP. Synthesis names a DAC register after the port that it drives.
set decision {}
set dac_registers {}
foreach pin [get_pins -of_objects [get_nets cmp]] {
    if {[get_property $pin direction] ne "input"} continue
    set cell [get_full_name [get_cells -of_objects $pin]]
    if {[string match {decision*} $cell]} {
        lappend decision $pin
    } elseif {[regexp {^up(_held)?\[\d\]} $cell]} {
        lappend dac_registers $pin
    } else {
        error "cmp reaches $cell, which is no capture register"
    }
}
if {[llength $decision] != 1 || [llength $dac_registers] != 9} {
    error "cmp reaches [llength $decision] decision and [llength $dac_registers] DAC register pins, not 1 and 9"
}

foreach edge {rise fall} {
    foreach {figure endpoints} [list capture [concat $decision $dac_registers] capture_decision $decision \
                                    capture_dac $dac_registers] {
        set paths [find_timing_paths -${edge}_from [get_ports cmp] -to $endpoints -path_delay max \
                       -group_path_count 100 -endpoint_path_count 1]
        report_value "$figure $edge" [expr {$period - [worst_slack $paths]}]
    }
}

# Routed capacitance of cmp, pins and wire, in fF.
report_value cmp_load [expr {[[get_nets cmp] capacitance [sta::cmd_scene] max] * 1e15}]

# The clear reaches UP and DN through the registers' asynchronous pins, whose
# arcs OpenSTA leaves untimed unless asked.
sta::set_preset_clr_arcs_enabled 1
set clear [get_cells {dac_on*}]
if {[llength $clear] != 1} { error "no single clear register" }
foreach port [get_ports {up[*] dn[*]}] {
    set slack [worst_slack [find_timing_paths -from $clear -fall_to $port -path_delay max]]
    report_value "clear [get_property $port full_name]" [expr {$period - $slack}]
}
