# ==============================================================================
# post_cts.tcl : comparator clock tap and repair after the tree
# ==============================================================================

# ------------------------------------------------------------------------------
# Comparator clock tap
# ------------------------------------------------------------------------------

# The tree builder takes the buffer that drives cmp_clk as a sink of its own
# short branch, ahead of the registers. That buffer is moved onto the net that
# feeds the leaf buffer of the decision flip-flop and given that buffer's cell,
# so that it stands in for one more leaf and cmp_clk arrives with the registers'
# clock. The branch left without a load is removed.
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

set block [ord::get_db_block]
set port_driver [net_driver [[$block findBTerm cmp_clk] getNet]]
if {$port_driver eq ""} { error "cmp_clk has no driving buffer" }
set port_buffer [$port_driver getInst]

set decision [$block findInst {decision$_DFF_PN0_}]
if {$decision eq "NULL"} { error "no decision flip-flop" }
set leaf_buffer [[net_driver [[$decision findITerm CLK] getNet]] getInst]
set branch [[input_pin $leaf_buffer] getNet]

set tap [input_pin $port_buffer]
set old_net [$tap getNet]
puts "Comparator clock: [$port_buffer getName] moves from [$old_net getName] to [$branch getName]"
$tap disconnect
$tap connect $branch
$port_buffer swapMaster [[ord::get_db] findMaster [[$leaf_buffer getMaster] getName]]

while {[llength [$old_net getBTerms]] == 0 && [llength [$old_net getITerms]] == 1} {
    set unloaded [[net_driver $old_net] getInst]
    set upstream [[input_pin $unloaded] getNet]
    puts "Comparator clock: [$unloaded getName] removed"
    odb::dbInst_destroy $unloaded
    odb::dbNet_destroy $old_net
    set old_net $upstream
}

# ------------------------------------------------------------------------------
# Repair against the built tree
# ------------------------------------------------------------------------------

set ::clock_tree_built 1
source $::env(CONTROLLER_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
