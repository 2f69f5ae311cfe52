# culvref_ctrim layout, run by Magic in batch on the sky130A tech file

drc off
snap internal
load culvref_ctrim -silent

# drawing helpers shared by the leaves
source [file join [file dirname [info script]] draw.tcl]
set cell_prefix culvref_ctrim

# device cells
set unit_l 131.3
set strip [device sky130_fd_pr__res_xhigh_po_0p35 l $unit_l guard 0]
foreach length {8 4 2} {
    set switch($length) [device sky130_fd_pr__nfet_g5v0d10v5 w 1 l $length guard 0 topc 1 botc 0]
}


# ---------------------------------------------------------------- floorplan
# Every strip is one R3a unit. An R3b unit is four strips in series, so the field is one
# strip length throughout, in groups of five: B B A B B, one R3a and one R3b unit a group.
# The strips stand at the generator's 0.48 um spacing. A head is 2.16 um long and carries
# a 0.25 um metal1 pad up to 0.03 um from the strip's end.
set pitch 0.83
set group_pitch [expr {5 * $pitch}]
set half_length [expr {($unit_l + 4.16) / 2.0}]
set x0 3.0
set field_y 72.0
set field_top [expr {$field_y + $half_length}]
set field_bottom [expr {$field_y - $half_length}]

proc strip_x {group position} {
    return [expr {$::x0 + $::group_pitch * $group + $::pitch * $position}]
}

# Groups 0 and 64 are dummies. Each leg takes whole groups, the narrow legs in the middle,
# where every leg starts, so that the switch row and the VA and TOP lines stay short. The
# legs left of the middle run leftwards from their start.
set legs {
    b0 1 32 left
    b2 33 8 left
    b4 41 2 left
    b5 43 1 right
    b3 44 4 right
    b1 48 16 right
}
set last_group 64

# channels: B jumpers and A links above the field, A links below, then the VSS rail and
# the tracks that carry each leg's top to its switches
set jumper_y [expr {$field_top + 0.9}]
set a_top_y [expr {$field_top + 1.7}]
set a_bottom_y [expr {$field_bottom - 0.9}]
set vss_y [expr {$field_top + 2.6}]
set track0 [expr {$field_top + 3.5}]
set switch_pitch 2.2


# ---------------------------------------------------------------- resistor field
for {set group 0} {$group <= $last_group} {incr group} {
    for {set position 0} {$position < 5} {incr position} {
        place $strip XS${group}_$position [strip_x $group $position] $field_y
    }
}

proc head_y {end} {
    return [expr {$end eq "top" ? $::field_top - 1.0 : $::field_bottom + 1.0}]
}

# m1 between the heads of two neighbouring strips
proc short_link {end xa xb} {
    if {$end eq "top"} {
        set y1 [expr {$::field_top - 0.53}]
        set y2 [expr {$::field_top - 0.03}]
    } else {
        set y1 [expr {$::field_bottom + 0.03}]
        set y2 [expr {$::field_bottom + 0.53}]
    }
    rect metal1 [expr {min($xa, $xb) - 0.125}] $y1 [expr {max($xa, $xb) + 0.125}] $y2
}

# m1 from a head out of the field to a metal2 line
proc drop {x end y} {
    if {$end eq "top"} {
        rect metal1 [expr {$x - 0.15}] [head_y top] [expr {$x + 0.15}] [expr {$y + 0.25}]
    } else {
        rect metal1 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [head_y bottom]
    }
    via1 $x $y
}

proc long_link {end xa xb y} {
    drop $xa $end $y
    drop $xb $end $y
    hwire metal2 $xa $xb $y
}

# A chain of strips in series from its top end: link k is at the bottom for even k, at the
# top for odd k. Neighbours join on metal1; the others on a metal2 line.
proc chain {strips top_line} {
    for {set k 0} {$k < [llength $strips] - 1} {incr k} {
        set xa [lindex $strips $k]
        set xb [lindex $strips [expr {$k + 1}]]
        set end [expr {$k % 2 == 0 ? "bottom" : "top"}]
        if {abs($xb - $xa) < 1.0} {
            short_link $end $xa $xb
        } elseif {$end eq "top"} {
            long_link top $xa $xb $top_line
        } else {
            long_link bottom $xa $xb $::a_bottom_y
        }
    }
    # the last strip's free end, to VSS
    set last [lindex $strips end]
    if {[llength $strips] % 2 == 0} {
        drop $last top $::vss_y
    } else {
        vwire metal1 $last $::ring_y0 [head_y bottom]
    }
}

# the strips of each leg in series order, starting at the unit at the switch
set starts {}
foreach {bit first count direction} $legs {
    set a_strips {}
    set b_strips {}
    for {set index 0} {$index < $count} {incr index} {
        if {$direction eq "right"} {
            set group [expr {$first + $index}]
            set order {0 1 3 4}
        } else {
            set group [expr {$first + $count - 1 - $index}]
            set order {4 3 1 0}
        }
        lappend a_strips [strip_x $group 2]
        foreach position $order { lappend b_strips [strip_x $group $position] }
    }
    set leg_strips($bit,a) $a_strips
    set leg_strips($bit,b) $b_strips
}

set ring_y0 [expr {$field_bottom - 2.6}]
foreach {bit first count direction} $legs {
    chain $leg_strips($bit,a) $a_top_y
    chain $leg_strips($bit,b) $jumper_y
}


# ---------------------------------------------------------------- switch row
# Switches stand on their side in one row above the field, source down and drain up, in a
# zone a leg, the zones in the order of the legs' starts. The B switch is the one nearest
# its leg's start.
set zone_width [expr {5 * $switch_pitch}]
set middle [expr {([strip_x 42 4] + [strip_x 43 0]) / 2.0}]
set row_left [expr {$middle - 3 * $zone_width - 2.5}]
set zone 0
set switches {}
foreach {bit first count direction} $legs {
    set zone_x [expr {$row_left + $zone * ($zone_width + 1.0)}]
    set start [lindex $leg_strips($bit,a) 0]
    set slots {0 1 2 3 4}
    if {$start > $zone_x + $zone_width / 2.0} { set slots {4 3 2 1 0} }
    set length [expr {$bit eq "b5" ? 2 : ($bit eq "b4" ? 4 : 8)}]
    foreach slot $slots side {b a a a a} index {0 0 1 2 3} {
        set x [expr {$zone_x + $switch_pitch * ($slot + 0.5)}]
        lappend switches [list $bit $side $index $x $length]
    }
    incr zone
}
set row_right [expr {$row_left + 6 * $zone_width + 5.0}]

# Each leg's top is one metal2 wire from its first strip to its switches' sources. The
# tracks are given out lowest first to wires that do not overlap.
set nets {}
foreach {bit first count direction} $legs {
    foreach side {a b} {
        set xs [list [lindex $leg_strips($bit,$side) 0]]
        foreach item $switches {
            lassign $item sbit sside index x length
            if {$sbit eq $bit && $sside eq $side} { lappend xs $x }
        }
        set net_xs($bit,$side) $xs
        lappend nets [list $bit $side [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
}
set track_ends {}
foreach net [lsort -real -index 2 $nets] {
    lassign $net bit side low high
    set track 0
    while {$track < [llength $track_ends] && [lindex $track_ends $track] > $low - 1.0} {
        incr track
    }
    if {$track == [llength $track_ends]} {
        lappend track_ends $high
    } else {
        lset track_ends $track $high
    }
    set net_track($bit,$side) [expr {$track0 + 0.8 * $track}]
}
set tracks [llength $track_ends]
set tap_y [expr {$track0 + 0.8 * ($tracks - 1) + 1.1}]

foreach {bit first count direction} $legs {
    foreach side {a b} {
        set y $net_track($bit,$side)
        drop [lindex $leg_strips($bit,$side) 0] top $y
        set xs $net_xs($bit,$side)
        hwire metal2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y
    }
}

# body tap row under the switches, its local interconnect out to the ring on both sides
set tap_x1 [expr {$row_left - 0.5}]
set tap_x2 [expr {$row_right + 0.5}]
rect mvpsubdiff $tap_x1 [expr {$tap_y - 0.3}] $tap_x2 [expr {$tap_y + 0.3}]
rect mvpsubdiffcont [expr {$tap_x1 + 0.2}] [expr {$tap_y - 0.085}] [expr {$tap_x2 - 0.2}] [expr {$tap_y + 0.085}]

# Gate lines run under the switch row and VA and TOP over it, so that VA and TOP meet no
# gate line. The switches' drains line up under VA and TOP, and VA's line sits 1.5 um from
# TOP's. Both are 0.2 um wide.
proc gate_y {bit} { return [expr {$::tap_y + 1.0 + 0.8 * $bit}] }
set drain_top [expr {[gate_y 5] + 0.8 + 8.52}]
set va_y [expr {$drain_top + 0.9}]
set top_y [expr {$va_y + 1.5}]
set ring_y1 [expr {$top_y + 1.3}]

# The generator's cell is centred on its bounding box: the diffusion's centre line sits
# 0.155 um left of the origin once the cell is turned, the gate's metal1 0.62 um right.
set va_ends {}
set top_ends {}
foreach item $switches {
    lassign $item bit side index x length
    set centre_y [expr {$drain_top - $length / 2.0 - 0.26}]
    set name XM3[string toupper $side]_$bit
    if {$side eq "a"} { append name _$index }
    place $switch($length) $name [expr {$x + 0.155}] $centre_y 90

    # source: down on metal3 to the leg's track
    set pad_y [expr {$centre_y - $length / 2.0 - 0.145}]
    via1 $x $pad_y
    via2 $x $pad_y
    vwire metal3 $x $net_track($bit,$side) $pad_y
    via2 $x $net_track($bit,$side)

    # drain: up on metal1 to VA or TOP
    set drain_y [expr {$drain_top - 0.115}]
    if {$side eq "a"} {
        vwire metal1 $x $drain_y $va_y
        via1 $x $va_y
        lappend va_ends $x
    } else {
        vwire metal1 $x $drain_y $top_y
        via1 $x $top_y
        lappend top_ends $x
    }

    # gate: down on metal1 from the gate contact to its line
    set number [string index $bit 1]
    set gx [expr {$x + 0.775}]
    vwire metal1 $gx [gate_y $number] [expr {$centre_y - $length / 2.0 + 0.5}] 0.23
    via1 $gx [gate_y $number]
    lappend gate_ends($number) $gx
}

set line_left [expr {$row_left - 1.0}]
for {set number 0} {$number < 6} {incr number} {
    hwire metal2 $line_left [tcl::mathfunc::max {*}$gate_ends($number)] [gate_y $number]
    label_on C$number metal2 [expr {$line_left + 0.15}] [gate_y $number]
}
set va_left [tcl::mathfunc::min {*}$va_ends]
hwire metal2 [expr {$va_left - 0.8}] [tcl::mathfunc::max {*}$va_ends] $va_y 0.2
label_on VA metal2 [expr {$va_left - 0.65}] $va_y
set top_left [tcl::mathfunc::min {*}$top_ends]
hwire metal2 [expr {$top_left - 0.8}] [tcl::mathfunc::max {*}$top_ends] $top_y 0.2
label_on TOP metal2 [expr {$top_left - 0.65}] $top_y


# ---------------------------------------------------------------- VSS
# substrate tap ring around the block
set ring_x0 [expr {$x0 - 2.6}]
set ring_x1 [expr {[strip_x $last_group 4] + 2.6}]
tap_ring psubdiff psubdiffcont $ring_x0 $ring_y0 $ring_x1 $ring_y1

# the top rail, and the switch row's tap row, to both sides of the ring
hwire metal2 [expr {$ring_x0 + 0.35}] [expr {$ring_x1 - 0.35}] $vss_y 0.5
label_on VSS metal2 [expr {$ring_x0 + 1.5}] $vss_y
via1 [expr {$ring_x0 + 0.35}] $vss_y
via1 [expr {$ring_x1 - 0.35}] $vss_y
hwire locali [expr {$ring_x0 + 0.5}] [expr {$ring_x1 - 0.5}] $tap_y 0.4

# end dummies: every head of a dummy group on a metal1 bar out to the ring
foreach group [list 0 $last_group] {
    set left [expr {[strip_x $group 0] - 0.125}]
    set right [expr {[strip_x $group 4] + 0.125}]
    if {$group == 0} {
        set left [expr {$ring_x0 + 0.3}]
    } else {
        set right [expr {$ring_x1 - 0.3}]
    }
    rect metal1 $left [expr {$field_top - 0.53}] $right [expr {$field_top - 0.03}]
    rect metal1 $left [expr {$field_bottom + 0.03}] $right [expr {$field_bottom + 0.53}]
}


# ---------------------------------------------------------------- output
file mkdir build/layout/culvref_ctrim
select top cell
cd build/layout/culvref_ctrim
writeall force culvref_ctrim $strip $switch(8) $switch(4) $switch(2)
gds write ../culvref_ctrim.gds
quit -noprompt
