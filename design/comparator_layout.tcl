# ==============================================================================
# comparator_layout.tcl : comparator and trim DAC, drawn in Magic
# ==============================================================================
# Run in Magic with the kit's sky130A.magicrc, from the folder that receives
# comparator.gds.

namespace path {::tcl::mathop ::tcl::mathfunc}

set pitch 0.44
array set gate_to_contact {nfet_01v8 0.275 nfet_01v8_lvt 0.275 pfet_01v8 0.32}

# ------------------------------------------------------------------------------
# Painting
# ------------------------------------------------------------------------------

proc um {value} {
    format %.3fum [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [min $x1 $x2]] [um [min $y1 $y2]] [um [max $x1 $x2]] [um [max $y1 $y2]]
    paint $layer
}

# First metal runs vertically and second metal horizontally at each via1.
proc via1 {x y} {
    rect via1 [- $x 0.13] [- $y 0.13] [+ $x 0.13] [+ $y 0.13]
    rect m1 [- $x 0.13] [- $y 0.18] [+ $x 0.13] [+ $y 0.18]
    rect m2 [- $x 0.18] [- $y 0.14] [+ $x 0.18] [+ $y 0.14]
}

proc via2 {x y} {
    rect via2 [- $x 0.14] [- $y 0.14] [+ $x 0.14] [+ $y 0.14]
    rect m2 [- $x 0.19] [- $y 0.14] [+ $x 0.19] [+ $y 0.14]
    rect m3 [- $x 0.17] [- $y 0.19] [+ $x 0.17] [+ $y 0.19]
}

# A via stack on a first metal bar that runs horizontally.
proc stack {x y} {
    rect via1 [- $x 0.13] [- $y 0.13] [+ $x 0.13] [+ $y 0.13]
    rect m1 [- $x 0.18] [- $y 0.13] [+ $x 0.18] [+ $y 0.13]
    via2 $x $y
}

# Supply rail on first metal over a row of taps.
proc rail {kind y x1 x2} {
    set contact [dict get {ptap psc ntap nsc} $kind]
    rect $kind $x1 [- $y 0.205] $x2 [+ $y 0.205]
    rect $contact [+ $x1 0.12] [- $y 0.085] [- $x2 0.12] [+ $y 0.085]
    rect li [+ $x1 0.04] [- $y 0.085] [- $x2 0.04] [+ $y 0.085]
    rect mcon [+ $x1 0.1] [- $y 0.085] [- $x2 0.1] [+ $y 0.085]
    rect m1 $x1 [- $y 0.24] $x2 [+ $y 0.24]
}

proc label_on {layer x y text} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $text c $layer
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

proc device_cell {model w l nf up} {
    global cells
    set key [list $model $w $l $nf $up]
    if {![info exists cells($key)]} {
        set cells($key) [magic::gencell_makecell sky130::sky130_fd_pr__$model \
            w $w l $l nf $nf guard 0 topc $up botc [- 1 $up]]
    }
    return $cells($key)
}

# Places a device whose gate contacts sit on the line y = pad, above its
# diffusion when dir is up. Strips and gates are nets from left to right.
proc device {dir pad gates_channel strips_channel model w l nf x strips gates} {
    global gate_to_contact stubs
    set up [expr {$dir eq "up"}]
    set reach $gate_to_contact($model)
    set sign [expr {$up ? -1 : 1}]
    set centre [expr {$pad + $sign * ($reach + $w / 2.0)}]
    set origin [expr {$centre - $sign * ($reach + 0.035) / 2.0}]
    load comparator
    box values 0 0 0 0
    getcell [device_cell $model $w $l $nf $up] child 0 0 parent [um $x] [um $origin]

    set finger [+ $l 0.29]
    set edge [expr {$centre + $sign * $w / 2.0}]
    for {set i 0} {$i <= $nf} {incr i} {
        lappend stubs [list $strips_channel [lindex $strips $i] [expr {$x + ($i - $nf / 2.0) * $finger}] $edge]
    }
    for {set i 0} {$i < $nf} {incr i} {
        lappend stubs [list $gates_channel [lindex $gates $i] [expr {$x + ($i - ($nf - 1) / 2.0) * $finger}] $pad]
    }
}

proc row {dir pad gates_channel strips_channel devices} {
    foreach spec $devices {
        device $dir $pad $gates_channel $strips_channel {*}$spec
    }
}

# ------------------------------------------------------------------------------
# Channels, tracks and links
# ------------------------------------------------------------------------------
# Rows of devices face channels of horizontal second metal tracks. First metal
# stubs run from the strips and gate contacts to the tracks, and third metal
# links join the tracks of one net in several channels.

# Slots are listed from the bottom. Nets that share a slot must not overlap.
proc channel {name bottom slots} {
    global channels pitch
    dict set channels $name [dict create bottom $bottom slots $slots]
    return [expr {$bottom + ([llength $slots] - 1) * $pitch}]
}

proc track {name net} {
    global channels pitch
    set index 0
    foreach slot [dict get $channels $name slots] {
        if {$net in $slot} {
            return [expr {[dict get $channels $name bottom] + $index * $pitch}]
        }
        incr index
    }
    error "net $net has no track in channel $name"
}

proc reach {name net x} {
    global extents
    dict lappend extents [list $name $net] $x
}

# A metal3 link joins the tracks of one net in the channels given.
proc link {net x names} {
    set ys {}
    foreach name $names {
        set y [track $name $net]
        via2 $x $y
        reach $name $net $x
        lappend ys $y
    }
    rect m3 [- $x 0.17] [- [min {*}$ys] 0.19] [+ $x 0.17] [+ [max {*}$ys] 0.19]
}

proc draw_stubs {} {
    global stubs rails
    foreach stub $stubs {
        lassign $stub name net x from
        if {$name eq "none"} continue
        if {[dict exists $rails $name $net]} {
            set y [dict get $rails $name $net]
            rect m1 [- $x 0.13] $from [+ $x 0.13] $y
            continue
        }
        set y [track $name $net]
        set beyond [expr {$y > $from ? 0.18 : -0.18}]
        rect m1 [- $x 0.13] $from [+ $x 0.13] [+ $y $beyond]
        via1 $x $y
        reach $name $net $x
    }
}

# Matched nets get tracks of the same length, mirrored about the axis.
proc draw_tracks {matched} {
    global channels extents
    foreach {name first second} $matched {
        set span [concat [dict get $extents [list $name $first]] [dict get $extents [list $name $second]]]
        set far [max {*}[lmap x $span {expr {abs($x)}}]]
        dict set extents [list $name $first] [list [- $far] $far]
        dict set extents [list $name $second] [list [- $far] $far]
    }
    dict for {name channel} $channels {
        foreach slot [dict get $channel slots] {
            set taken {}
            foreach net $slot {
                if {![dict exists $extents [list $name $net]]} continue
                set xs [dict get $extents [list $name $net]]
                set left [- [min {*}$xs] 0.2]
                set right [+ [max {*}$xs] 0.2]
                foreach {other_left other_right other} $taken {
                    if {$left < $other_right + 0.2 && $other_left < $right + 0.2} {
                        error "tracks $net and $other overlap in channel $name"
                    }
                }
                lappend taken $left $right $net
                set y [track $name $net]
                rect m2 $left [- $y 0.14] $right [+ $y 0.14]
            }
        }
    }
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

cellname create comparator
load comparator
set stubs {}
set extents [dict create]
set channels [dict create]
set rails [dict create]

set supply_x 17.2
set ground_x 18.0
set trim_x {8.5 9.3 10.1 12.1 12.9 13.7}

set y 0.24
set rail_bottom $y
set top [channel driver_gates [+ $y 0.6] {{T[0] T[1] T[2] T[3] T[4] T[5] TN0 TN1 TN2 TN3 TN4 TN5}}]
set driver_n_pad [+ $top 0.5]
set driver_n_edge [+ $driver_n_pad 0.275 1.68]
set top [channel driver [+ $driver_n_edge 0.45] \
    {VSS TN0 TN1 TN2 TN3 TN4 TN5 TP0 TP1 TP2 TP3 TP4 TP5 VDD}]
set driver_p_edge [+ $top 0.45]
set driver_p_pad [+ $driver_p_edge 0.32 1.68]
set top [channel driver_p_gates [+ $driver_p_pad 0.5] {{T[0] T[1] T[2] T[3] T[4] T[5] TN0 TN1 TN2 TN3 TN4 TN5}}]
set rail_driver [+ $top 0.6]

set trim_slots {{TN0 TP0} {TN1 TP1} {TN2 TP2} {TN3 TP3} {TN4 TP4} {TN5 TP5}}
set rail_trim [+ $rail_driver 1.3]
set top [channel trim0 [+ $rail_trim 0.6] $trim_slots]
set unit_w 0.47
set trim_pad0 [+ $top 0.45 $unit_w 0.275]
set top [channel trim1 [+ $trim_pad0 0.275 $unit_w 0.45] $trim_slots]
set trim_pad1 [+ $top 0.45 $unit_w 0.275]
set top [channel trim2 [+ $trim_pad1 0.275 $unit_w 0.45] $trim_slots]
set rail_middle [+ $top 0.6]

set top [channel input_gates [+ $rail_middle 0.6] {CLKN {} EN INP INN}]
dict set rails input_gates VSS $rail_middle
set input_pad [+ $top 0.5]
set input_edge [+ $input_pad 0.275 4]
set top [channel core [+ $input_edge 0.45] {VSS TAIL {} PN PP {} LTAIL {SP SN} VDD}]
set core_edge [+ $top 0.45]
set core_pad [+ $core_edge 0.32 3]
set top [channel core_gates [+ $core_pad 0.5] {{PN PP} EN {} CLKN}]

# The latch row has its PMOS below and its NMOS above a line of gate
# contacts, like a standard cell, with two wiring lines below the PMOS. Its
# height is set by the widest PMOS, the stacked pair of the clock NOR.
set rail_logic_p [+ $top 0.6]
set top [channel logic_feed [+ $rail_logic_p 0.6] {CLKN {SP SN EN}}]
set clock_p_w 5.0
set middle [+ $top 0.45 $clock_p_w 0.32]
set lift 0.36
set rail_top [+ $middle $lift 0.275 1.5 0.6]

# ------------------------------------------------------------------------------
# Trim DAC drivers
# ------------------------------------------------------------------------------
# Bit k inverts T[k] onto TN<k> on the left and TN<k> onto TP<k> on the right.
# Fingers of 0.15 um gates are separate devices, because the generator would
# alternate their gate contacts between the two sides.

set driver_x {1.0 2.53 4.06 5.59 7.645 11.275}
set driver_size {{1 0.42} {1 0.42} {1 0.84} {1 1.68} {2 1.68} {4 1.68}}
for {set bit 0} {$bit < 6} {incr bit} {
    set x [lindex $driver_x $bit]
    lassign [lindex $driver_size $bit] fingers w
    set in "T\[$bit\]"
    set mid TN$bit
    set out TP$bit
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set offset [expr {($finger - ($fingers - 1) / 2.0) * 1.05}]
        set left [- $offset $x]
        set right [+ $offset $x]
        device down $driver_n_pad driver_gates driver nfet_01v8 $w 0.15 1 $left [list $mid VSS] $in
        device up $driver_p_pad driver_p_gates driver pfet_01v8 $w 0.15 1 $left [list $mid VDD] $in
        device down $driver_n_pad driver_gates driver nfet_01v8 $w 0.15 1 $right [list VSS $out] $mid
        device up $driver_p_pad driver_p_gates driver pfet_01v8 $w 0.15 1 $right [list VDD $out] $mid
    }
    link $in [- $x] {driver_gates driver_p_gates}
    link $mid $x {driver_gates driver driver_p_gates}
    set x [lindex $trim_x $bit]
    link $mid [- $x] {driver trim0 trim1 trim2}
    link $out $x {driver trim0 trim1 trim2}
}

# ------------------------------------------------------------------------------
# Trim capacitor arrays
# ------------------------------------------------------------------------------
# Each side holds 63 units in four rows of 16, the right array being the
# mirror image of the left. Column c (0 to 14, from the axis) belongs to bit
# 5 - (trailing zeros of c + 1) in every row, which spreads bits 2 to 5 over
# the whole array. The outer column holds bit 0, bit 1, bit 1 and an empty
# place. The two middle rows share a channel, so their columns match.

set unit_rows [list [list up $trim_pad0 trim0 0] [list down $trim_pad0 trim1 1] \
                    [list up $trim_pad1 trim1 1] [list down $trim_pad1 trim2 none]]
foreach unit_row $unit_rows {
    lassign $unit_row dir pad channel outer
    for {set column 0} {$column < 16} {incr column} {
        set bit $outer
        if {$column < 15} {
            set bit 5
            for {set value [+ $column 1]} {$value % 2 == 0} {set value [/ $value 2]} {incr bit -1}
        }
        if {$bit eq "none"} continue
        set x [+ $column 1.0]
        device $dir $pad none $channel nfet_01v8 $unit_w 0.15 1 [- $x] [list TN$bit TN$bit] PN
        device $dir $pad none $channel nfet_01v8 $unit_w 0.15 1 $x [list TP$bit TP$bit] PP
    }
}

foreach pad [list $trim_pad0 $trim_pad1] {
    rect m1 -16.4 [- $pad 0.115] -0.8 [+ $pad 0.115]
    rect m1 0.8 [- $pad 0.115] 16.4 [+ $pad 0.115]
    stack -3.1 $pad
    stack 3.1 $pad
}

# ------------------------------------------------------------------------------
# Preamplifier
# ------------------------------------------------------------------------------
# The input fingers run A A B B, tail, B B A A (A = M1 on INP, B = M2 on INN),
# so each pair of like fingers shares a drain strip and PN and PP get two
# strips each. The LVT dummies at the ends are tied to VSS. The latch's MR3
# and MR4, which reset SP and SN, sit at the ends of the row.

row down $input_pad input_gates core {
    {nfet_01v8_lvt 4 0.3 4 -2.56 {TAIL PN TAIL PP TAIL} {INP INP INN INN}}
    {nfet_01v8 2 0.5 2 0 {VSS TAIL VSS} {EN EN}}
    {nfet_01v8_lvt 4 0.3 4 2.56 {TAIL PP TAIL PN TAIL} {INN INN INP INP}}
    {nfet_01v8_lvt 4 0.3 1 -4.625 {VSS VSS} VSS}
    {nfet_01v8_lvt 4 0.3 1 4.625 {VSS VSS} VSS}
    {nfet_01v8 0.42 0.15 1 -5.9 {SP VSS} CLKN}
    {nfet_01v8 0.42 0.15 1 5.9 {VSS SN} CLKN}
}

# ------------------------------------------------------------------------------
# StrongARM input and tail, preamplifier reset
# ------------------------------------------------------------------------------

row up $core_pad core_gates core {
    {pfet_01v8 3 0.15 1 -0.55 {VDD LTAIL} CLKN}
    {pfet_01v8 3 0.15 1 0.55 {LTAIL VDD} CLKN}
    {pfet_01v8 3 0.15 1 -1.78 {SP LTAIL} PN}
    {pfet_01v8 3 0.15 1 1.78 {LTAIL SN} PP}
    {pfet_01v8 2 0.15 1 -2.93 {VDD PN} EN}
    {pfet_01v8 2 0.15 1 2.93 {PP VDD} EN}
}

# ------------------------------------------------------------------------------
# Latch row
# ------------------------------------------------------------------------------
# Each column is a PMOS below and an NMOS above their gate contacts, which
# are joined. The NMOS contact sits 0.36 um above the PMOS one, so that the
# n-well that the generator draws over a PMOS contact stays clear of the
# NMOS. The cross-coupled pairs sit at the axis, the NOR gates of the SR
# latch and the output buffers outside them, and the clock buffers at the
# right end.

set gate_line [+ $middle [/ $lift 2]]

proc column {x gate pmos nmos} {
    global middle lift rail_logic_p rail_top
    if {$pmos ne "" && $nmos ne ""} {
        rect poly [- $x 0.165] $middle [+ $x 0.165] [+ $middle $lift]
        rect li [- $x 0.085] $middle [+ $x 0.085] [+ $middle $lift]
        rect m1 [- $x 0.145] $middle [+ $x 0.145] [+ $middle $lift]
    }
    if {$pmos ne ""} {
        lassign $pmos w strips
        device up $middle none none pfet_01v8 $w 0.15 1 $x $strips $gate
        set bottom [expr {$middle - 0.32 - $w}]
        foreach net $strips side {-1 1} {
            if {$net eq "VDD"} {
                rect m1 [expr {$x + $side * 0.22 - 0.115}] $rail_logic_p [expr {$x + $side * 0.22 + 0.115}] $bottom
            }
        }
    }
    if {$nmos ne ""} {
        lassign $nmos w strips
        device down [+ $middle $lift] none none nfet_01v8 $w 0.15 1 $x $strips $gate
        set top [expr {$middle + $lift + 0.275 + $w}]
        foreach net $strips side {-1 1} {
            if {$net eq "VSS"} {
                rect m1 [expr {$x + $side * 0.22 - 0.115}] $top [expr {$x + $side * 0.22 + 0.115}] $rail_top
            }
        }
    }
}

# Drain strips of a column joined across the gate line on second metal
proc drains {x {low ""} {high ""}} {
    global middle lift
    via1 $x [- $middle 0.5]
    via1 $x [+ $middle $lift 0.485]
    if {$low eq ""} {set low [- $middle 0.64]}
    if {$high eq ""} {set high [+ $middle $lift 0.625]}
    rect m2 [- $x 0.07] $low [+ $x 0.07] $high
}

# A gate input: the gate contacts are stretched sideways to a via
proc input {x side} {
    global gate_line
    set at [expr {$x + $side * 0.45}]
    rect m1 $x [- $gate_line 0.13] $at [+ $gate_line 0.13]
    rect via1 [- $at 0.13] [- $gate_line 0.13] [+ $at 0.13] [+ $gate_line 0.13]
    rect m1 [- $at 0.18] [- $gate_line 0.13] [+ $at 0.18] [+ $gate_line 0.13]
    rect m2 [- $at 0.19] [- $gate_line 0.18] [+ $at 0.19] [+ $gate_line 0.18]
    return $at
}

# A drain strip of an NMOS carried over to a drain line of its row
proc jog {from to} {
    global middle lift
    via1 $from [+ $middle $lift 0.485]
    rect m2 [min $from $to] [+ $middle $lift 0.345] [max $from $to] [+ $middle $lift 0.625]
}

# Third metal from a drain line at one level to gate inputs
proc hop {from level inputs} {
    global gate_line
    set y [+ $gate_line $level]
    via2 $from $y
    set xs [list $from]
    foreach x $inputs {
        via2 $x $gate_line
        rect m3 [- $x 0.17] $gate_line [+ $x 0.17] $y
        lappend xs $x
    }
    rect m3 [- [min {*}$xs] 0.17] [- $y 0.17] [+ [max {*}$xs] 0.17] [+ $y 0.17]
}

column -5.85 QN {1.5 {OUTP VDD}} {1.5 {OUTP VSS}}
column -4.55 QP {1.9 {QN MOUTN}} {0.64 {QN VSS}}
column -3.25 XP {1.9 {MOUTN VDD}} {0.64 {QN VSS}}
column -1.95 CLKN {} {0.42 {VSS XP}}
column -0.65 XN {1.5 {SP XP}} {1.5 {VSS XP}}
column 0.65 XP {1.5 {XN SN}} {1.5 {XN VSS}}
column 1.95 CLKN {} {0.42 {XN VSS}}
column 3.25 XN {1.9 {VDD MOUTP}} {0.64 {VSS QP}}
column 4.55 QN {1.9 {MOUTP QP}} {0.64 {VSS QP}}
column 5.85 QP {1.5 {VDD OUTN}} {1.5 {VSS OUTN}}
column 7.15 CLKB {2 {EN VDD}} {1 {EN VSS}}
column 8.45 CK {0.84 {CLKB VDD}} {0.42 {CLKB VSS}}
column 9.75 CLK [list $clock_p_w {CK STACK1}] {0.84 {CK VSS}}
column 11.05 SAMPLE [list $clock_p_w {STACK1 VDD}] {0.84 {CK VSS}}
column 12.75 CK {1.68 {VDD CLKN}} {0.84 {VSS CLKN}}

# Latch nodes
set feed_clkn [track logic_feed CLKN]
set feed_sp [track logic_feed SP]
drains -0.43 "" [+ $gate_line 0.84]
drains 0.43 [- $gate_line 0.84]
jog -1.73 -0.43
jog 1.73 0.43
hop -0.43 0.7 [list [input 0.65 1] [input -3.25 1]]
hop 0.43 -0.7 [list [input -0.65 -1] [input 3.25 -1]]
foreach side {-1 1} {
    set x [* $side 0.87]
    rect m1 [- $x 0.115] [track logic_feed SP] [+ $x 0.115] [- $middle 1.32]
    via1 $x $feed_sp
    reach logic_feed [expr {$side < 0 ? "SP" : "SN"}] $x
    set x [* $side 1.95]
    rect m1 [- $x 0.13] [- $feed_clkn 0.18] [+ $x 0.13] [+ $middle $lift]
    via1 $x $feed_clkn
    reach logic_feed CLKN $x
}

# SR latch and output buffers
foreach side {-1 1} {
    rect m1 [* $side 4.46] [- $middle 1.58] [* $side 4.2] [- $middle 2.01]
    rect m1 [* $side 3.6] [- $middle 1.58] [* $side 3.34] [- $middle 2.01]
    rect m1 [* $side 4.46] [- $middle 1.75] [* $side 3.34] [- $middle 2.01]
}
drains -4.77 "" [+ $gate_line 1.54]
drains 4.77 [- $gate_line 1.54]
jog -3.47 -4.77
jog 3.47 4.77
drains -6.07
drains 6.07
rect m2 [input -5.85 1] [- $gate_line 0.14] -4.77 [+ $gate_line 0.14]
rect m2 4.77 [- $gate_line 0.14] [input 5.85 -1] [+ $gate_line 0.14]
hop -4.77 1.4 [list [input 4.55 -1]]
hop 4.77 -1.4 [list [input -4.55 1]]

# Clock buffers, the EN driver nearest to the axis, then the NOR of CLK and
# SAMPLE and the latch's clock buffer
drains 6.93 [- $feed_sp 0.14]
drains 8.23
drains 9.53 "" [+ $gate_line 0.84]
drains 12.97 [- $feed_clkn 0.14]
rect m2 [input 7.15 1] [- $gate_line 0.14] 8.23 [+ $gate_line 0.14]
rect m2 [input 8.45 1] [- $gate_line 0.14] 9.53 [+ $gate_line 0.14]
hop 9.53 0.7 [list [input 12.75 -1]]
jog 10.83 9.53
reach logic_feed EN 6.93
reach logic_feed CLKN 12.97

# NOR stack node, joined across the gap between its PMOS
set stack_y [expr {$middle - 0.32 - $clock_p_w / 2.0}]
rect m1 9.855 [- $stack_y 0.13] 10.945 [+ $stack_y 0.13]

# CLK and SAMPLE come in on third metal below the row
set clk_x [input 9.75 1]
set sample_x [input 11.05 1]
set pin_y [- $middle 1]
foreach x [list $clk_x $sample_x] {
    via2 $x $gate_line
    rect m3 [- $x 0.17] $pin_y [+ $x 0.17] $gate_line
}

# ------------------------------------------------------------------------------
# Links between channels
# ------------------------------------------------------------------------------

link PN -3.1 {core core_gates}
link PP 3.1 {core core_gates}
rect m3 -3.27 [- $trim_pad0 0.19] -2.93 [track core PN]
rect m3 2.93 [- $trim_pad0 0.19] 3.27 [track core PP]

link SP -0.87 {core logic_feed}
link SN 0.87 {core logic_feed}
link EN 6.93 {input_gates core_gates logic_feed}
link CLKN 12.97 {input_gates core_gates logic_feed}

# ------------------------------------------------------------------------------
# Supplies and wells
# ------------------------------------------------------------------------------

foreach side {-1 1} {
    link VDD [* $side $supply_x] {driver core}
    foreach name {driver core} {
        reach $name VSS [* $side $ground_x]
    }
}
draw_stubs
draw_tracks {core PN PP}

foreach y [list $rail_bottom $rail_trim $rail_middle $rail_top] {
    rail ptap $y [- -$ground_x 0.3] [+ $ground_x 0.3]
}
foreach y [list $rail_driver $rail_logic_p] {
    rail ntap $y [- -$supply_x 0.3] [+ $supply_x 0.3]
}
foreach side {-1 1} {
    set x [* $side $ground_x]
    rect m1 [- $x 0.15] $rail_bottom [+ $x 0.15] $rail_top
    foreach name {driver core} {
        via1 $x [track $name VSS]
    }
    set x [* $side $supply_x]
    stack $x $rail_driver
    stack $x $rail_logic_p
    rect m3 [- $x 0.17] [track driver VDD] [+ $x 0.17] $rail_logic_p
}

set well_x [+ $supply_x 0.6]
rect nwell -$well_x [/ [+ $driver_n_edge $driver_p_edge] 2] $well_x [+ $rail_driver 0.45]
rect nwell -$well_x [/ [+ $input_edge $core_edge] 2] $well_x [+ $middle 0.22]

# ------------------------------------------------------------------------------
# Ports and probed nets
# ------------------------------------------------------------------------------

label_on m1 [- $ground_x] [- $rail_top 1] VSS
label_on m3 $supply_x [+ [track core VDD] 1] VDD
label_on m3 $clk_x $pin_y CLK
label_on m3 $sample_x $pin_y SAMPLE
label_on m2 -2.0 [track input_gates INP] INP
label_on m2 0.0 [track input_gates INN] INN
for {set bit 0} {$bit < 6} {incr bit} {
    label_on m3 [- [lindex $driver_x $bit]] [+ [track driver_gates "T\[$bit\]"] 1] "T\[$bit\]"
}
label_on m2 -6.07 $middle OUTP
label_on m2 6.07 $middle OUTN
label_on m2 -4.77 $middle QN
label_on m2 4.77 $middle QP
label_on m2 -2.5 [track core PN] PN
label_on m2 2.5 [track core PP] PP

gds write comparator.gds
quit -noprompt
