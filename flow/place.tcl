# ==============================================================================
# place.tcl : DAC ports without port buffers
# ==============================================================================

# A port buffer after the UP, SAMPLE and SHORT registers and the DN gates
# costs more than the clock-to-DAC budget leaves at the slow corner, and the DAC
# has its own input buffers. The port buffers are removed and the nets are kept
# from repair.
set dac_ports {}
set buffers {}
foreach port [[ord::get_db_block] getBTerms] {
    if {![regexp {^(up|dn)\[\d\]$|^sample$|^short$} [$port getName]]} continue
    lappend dac_ports [$port getName]
    foreach iterm [[$port getNet] getITerms] {
        if {[$iterm isOutputSignal] && [string match sky130_fd_sc_hd__buf_* [[[$iterm getInst] getMaster] getName]]} {
            lappend buffers [[$iterm getInst] getName]
        }
    }
}

# remove_buffers takes every buffer in the design when no instance resolves.
if {[llength $dac_ports] != 20 || [llength $buffers] != 20} {
    error "expected 20 DAC ports with a port buffer each, found [llength $dac_ports] and [llength $buffers]"
}
remove_buffers {*}$buffers

# Timing-driven placement can also leave a buffer between a DAC register and
# the gates that it feeds besides its pin, such as DN's NOR, which delays the
# register's side of the NOR behind the flag's. Those are removed too.
set branch_buffers {}
foreach name $dac_ports {
    foreach iterm [[[[ord::get_db_block] findBTerm $name] getNet] getITerms] {
        if {[$iterm isInputSignal] && [string match sky130_fd_sc_hd__buf_* [[[$iterm getInst] getMaster] getName]]} {
            lappend branch_buffers [[$iterm getInst] getName]
        }
    }
}
if {[llength $branch_buffers]} { remove_buffers {*}$branch_buffers }

foreach name $dac_ports {
    [[[ord::get_db_block] findBTerm $name] getNet] setDoNotTouch 1
}

# ------------------------------------------------------------------------------
# DAC bit drivers
# ------------------------------------------------------------------------------

# DN is a NOR of the DAC register and the bit's flag, both launched from the
# bit's gated clock, so DN rises one gate after the flag falls and falls one
# gate after the register rises on a one. The register, the flag and the NOR
# are set to the sizes that close the clock-to-DAC budget at ss_n40C_1v60 with
# the register's rise reaching the NOR before the flag's fall, and held there.
set sizes {register sky130_fd_sc_hd__dfrtp_2 flag sky130_fd_sc_hd__dfstp_2 nor sky130_fd_sc_hd__nor2_4
           gate sky130_fd_sc_hd__dlclkp_4}
set block [ord::get_db_block]
set gates 0
foreach port [$block getBTerms] {
    if {![regexp {^dn\[\d\]$} [$port getName]]} continue
    foreach iterm [[$port getNet] getITerms] {
        if {![$iterm isOutputSignal]} continue
        set gate [$iterm getInst]
        if {![string match sky130_fd_sc_hd__nor2_* [[$gate getMaster] getName]]} {
            error "DN port [$port getName] is driven by [[$gate getMaster] getName], not a NOR"
        }
        $gate swapMaster [[ord::get_db] findMaster [dict get $sizes nor]]
        $gate setDoNotTouch 1
        incr gates
    }
}
set flags 0
set registers 0
set clock_gates 0
foreach inst [$block getInsts] {
    set master [[$inst getMaster] getName]
    if {[string match {unapplied*} [$inst getName]] && [string match sky130_fd_sc_hd__dfstp_* $master]} {
        $inst swapMaster [[ord::get_db] findMaster [dict get $sizes flag]]
        $inst setDoNotTouch 1
        incr flags
    } elseif {[string match {up*} [$inst getName]] && [string match sky130_fd_sc_hd__dfrtp_* $master]} {
        $inst swapMaster [[ord::get_db] findMaster [dict get $sizes register]]
        $inst setDoNotTouch 1
        incr registers
    } elseif {[string match sky130_fd_sc_hd__dlclkp_* $master]} {
        $inst swapMaster [[ord::get_db] findMaster [dict get $sizes gate]]
        incr clock_gates
    }
}
if {$gates != 9 || $flags != 9 || $registers != 9 || $clock_gates != 9} {
    error "expected 9 DN gates, 9 flags, 9 DAC registers and 9 clock gates, found $gates, $flags, $registers and $clock_gates"
}
