# ==============================================================================
# post_cts.tcl : clock taps off the tree, repair after it
# ==============================================================================

proc net_driver {net} {
    foreach iterm [$net getITerms] {
        if {[$iterm isOutputSignal]} { return $iterm }
    }
    return ""
}

proc input_pin {instance} {
    foreach iterm [$instance getITerms] {
        if {[$iterm isInputSignal]} { return $iterm }
    }
    error "[$instance getName] has no input"
}

# A dummy load of the tree builder drives nothing.
proc dummy_load {iterm} {
    foreach other [[$iterm getInst] getITerms] {
        if {[$other isOutputSignal] && [$other getNet] ne "NULL"} { return 0 }
    }
    return 1
}

# Removes the buffers, and their dummy loads, that drive nothing but one another
# from net upward.
proc prune {net} {
    while {[llength [$net getBTerms]] == 0} {
        set driver [net_driver $net]
        if {$driver eq ""} { error "[$net getName] has no driver" }
        set dummies {}
        foreach iterm [$net getITerms] {
            if {$iterm eq $driver} continue
            if {![dummy_load $iterm]} return
            lappend dummies [$iterm getInst]
        }
        set unloaded [$driver getInst]
        set upstream [[input_pin $unloaded] getNet]
        foreach dummy $dummies {
            puts "Clock taps: dummy load [$dummy getName] removed"
            odb::dbInst_destroy $dummy
        }
        puts "Clock taps: [$unloaded getName] removed"
        odb::dbInst_destroy $unloaded
        odb::dbNet_destroy $net
        set net $upstream
    }
}

proc move_tap {pin net} {
    set old_net [$pin getNet]
    if {[$old_net getName] eq [$net getName]} return
    puts "Clock taps: [[$pin getInst] getName] moves from [$old_net getName] to [$net getName]"
    $pin disconnect
    $pin connect $net
    prune $old_net
}

set block [ord::get_db_block]

set decision [$block findInst {decision$_DFF_PN0_}]
if {$decision eq "NULL"} { error "no decision flip-flop" }
set leaf_buffer [[net_driver [[$decision findITerm CLK] getNet]] getInst]
set branch [[input_pin $leaf_buffer] getNet]

# ------------------------------------------------------------------------------
# Comparator clock tap
# ------------------------------------------------------------------------------

# The tree builder takes the buffer that drives cmp_clk as a sink of its own
# short branch, ahead of the registers. That buffer is moved onto the net that
# feeds the leaf buffer of the decision flip-flop and given that buffer's cell,
# so that it stands in for one more leaf and cmp_clk arrives with the registers'
# clock.
set port_driver [net_driver [[$block findBTerm cmp_clk] getNet]]
if {$port_driver eq ""} { error "cmp_clk has no driving buffer" }
set port_buffer [$port_driver getInst]
move_tap [input_pin $port_buffer] $branch
$port_buffer swapMaster [[ord::get_db] findMaster [[$leaf_buffer getMaster] getName]]

# ------------------------------------------------------------------------------
# Clock gate taps
# ------------------------------------------------------------------------------

# The builder also drives the DAC registers' clock gates from a branch of their
# own, which reaches them about 0.15 ns earlier than the registers' leaves at
# ss_n40C_1v60, and so takes that time from the capture of cmp. Each gate is
# moved onto the same net as the comparator clock, where it stands in for a
# leaf buffer.
set gates {}
foreach instance [$block getInsts] {
    if {[string match sky130_fd_sc_hd__dlclkp_* [[$instance getMaster] getName]]} { lappend gates $instance }
}
if {[llength $gates] != 9} { error "expected 9 clock gates, found [llength $gates]" }
foreach gate $gates {
    move_tap [$gate findITerm CLK] $branch
}

# ------------------------------------------------------------------------------
# SAMPLE tap
# ------------------------------------------------------------------------------

# SAMPLE drives both switches' buffers and the comparator's clock NOR, the
# largest load on a DAC pin, and its register is tapped there too. The
# comparator is held in reset until SAMPLE falls, so an earlier SAMPLE moves
# no clock edge of the comparator.
set sample_driver [net_driver [[$block findBTerm sample] getNet]]
if {$sample_driver eq "" || ![string match sky130_fd_sc_hd__df* [[[$sample_driver getInst] getMaster] getName]]} {
    error "SAMPLE is not driven by a flip-flop"
}
move_tap [[$sample_driver getInst] findITerm CLK] $branch

# ------------------------------------------------------------------------------
# Repair against the built tree
# ------------------------------------------------------------------------------

set ::clock_tree_built 1
source $::env(CONTROLLER_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
