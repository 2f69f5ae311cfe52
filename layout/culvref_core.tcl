# culvref_core layout, run by Magic in batch on the sky130A tech file

drc off
snap internal
load culvref_core -silent

# drawing helpers shared by the leaves
source [file join [file dirname [info script]] draw.tcl]

# device cells
set res_width 5.73
set unit_l {r12 109.8 ra 78.45 rt 33 rp 4.35}
foreach {key length} $unit_l {
    set res($key) [device sky130_fd_pr__res_xhigh_po_5p73 w $res_width l $length guard 0]
}
set pnp [device sky130_fd_pr__pnp_05v5_W3p40L3p40]
set switch [device sky130_fd_pr__nfet_g5v0d10v5 w 2 l 0.5 guard 0 topc 1 botc 0]
set mim [device sky130_fd_pr__cap_mim_m3_1 w 16 l 16]

# Unit geometry from the generator: the body is drawn 0.16 um short of l (the extractor
# adds it back) and each head carries a 2.045 um metal1 pad.
proc body_half {length} { return [expr {($length - 0.16) / 2.0}] }
proc unit_height {length} { return [expr {$length + 4.16}] }
set pad_half 2.845
set poly_half [expr {$res_width / 2.0}]


# ---------------------------------------------------------------- floorplan
# Pitches come from the units: string units end to end with a 0.5 um gap, field columns
# side by side with room for a metal1 line between them. A string row carries nine
# metal2 tracks at 0.6 um and, beside it, one row of switches with their tap row.
set string_pitch [expr {[unit_height 4.35] + 0.5}]
set field_pitch [expr {$res_width + 1.4}]
set row_pitch 7.5
set switch_pitch 3.0
set pnp_pitch [dict get [sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40_defaults] xstep]
set pnp_cell 6.7
set pnp_centre [expr {$pnp_cell / 2.0}]

# x: BOT, VREF and VSS lines on the left edge, then the string with the mux and the field
# with the PNP array
set bot_x 0.75
set vref_x 1.75
set left_vss 2.9
set left_edge 4.0
set string_x0 [expr {$left_edge + [unit_height 4.35] / 2.0}]
set field_x0 [expr {$left_edge + $poly_half}]
set right_vss [expr {$string_x0 + 9 * $string_pitch + [unit_height 4.35] / 2.0 + 1.1}]
set switch_x0 [expr {$right_vss + 2.8}]
set vs_x [expr {$switch_x0 + 7 * $switch_pitch + 1.55}]
set hi_x [expr {$vs_x + 1.75}]
set right_edge [expr {$hi_x + 3.7}]
set field_vss [expr {$field_x0 + 11 * $field_pitch + $poly_half + 1.0}]
set va_x [expr {$field_vss + 1.4}]
set pnp_x0 [expr {$va_x + 1.95}]

# y: string rows from the bottom edge, Cff between the string and the field
set string_y7 6.0
set field_y0 [expr {$string_y7 + 7 * $row_pitch + 16.5}]

proc slot_x {slot} { return [expr {$::string_x0 + $::string_pitch * $slot}] }
proc row_y {row} { return [expr {$::string_y7 + $::row_pitch * (7 - $row)}] }
proc column_x {column} { return [expr {$::field_x0 + $::field_pitch * $column}] }
proc switch_x {column} { return [expr {$::switch_x0 + $::switch_pitch * $column}] }
proc track_y {row index} { return [expr {[row_y $row] - 2.2 + 0.6 * $index}] }
proc group_y {row} { return [expr {[row_y $row] - 2.8}] }


# ---------------------------------------------------------------- Rp string
# Eight rows of eight units lying along x, with a dummy at each end. Even rows run left to
# right and odd rows back, and each tap is taken from the head where its unit starts.
set pad_in 2.15
set pad_out 4.195
set pad_mid 3.17
foreach row {0 1 2 3 4 5 6 7} {
    set y [row_y $row]
    for {set slot 0} {$slot < 10} {incr slot} {
        if {$slot == 0 || $slot == 9} {
            set name XRDP[expr {2 * $row + ($slot == 9)}]
        } elseif {$row % 2 == 0} {
            set name XRP[expr {8 * $row + $slot - 1}]
        } else {
            set name XRP[expr {8 * $row + 8 - $slot}]
        }
        place $res(rp) $name [slot_x $slot] $y 90
    }

    # series links inside the row
    for {set slot 1} {$slot < 8} {incr slot} {
        rect metal1 [expr {[slot_x $slot] + $pad_in}] [expr {$y - $pad_half}] \
            [expr {[slot_x [expr {$slot + 1}]] - $pad_in}] [expr {$y + $pad_half}]
    }

    # taps, all on metal2 from the starting head of each unit
    for {set index 0} {$index < 8} {incr index} {
        if {$row % 2 == 0} {
            set x [expr {[slot_x [expr {$index + 1}]] - $pad_mid}]
        } else {
            set x [expr {[slot_x [expr {8 - $index}]] + $pad_mid}]
        }
        set ty [track_y $row $index]
        via1 $x $ty
        hwire metal2 $x [expr {[switch_x $index] - 0.395}] $ty
    }

    # turns to the next row
    if {$row < 7} {
        set below [row_y [expr {$row + 1}]]
        if {$row % 2 == 0} {
            set x [expr {[slot_x 8] + $pad_mid}]
        } else {
            set x [expr {[slot_x 1] - $pad_mid}]
        }
        vwire metal1 $x $below $y 1.9
    }

    # end dummies on VSS
    set left [slot_x 0]
    set right [slot_x 9]
    set gap_y [expr {$y - 3.75}]
    rect metal1 $left_vss [expr {$y - 0.8}] [expr {$left - $pad_mid}] [expr {$y + 0.8}]
    vwire metal1 [expr {$left + $pad_mid}] $gap_y $y 1.9
    hwire metal1 $left_vss [expr {$left + $pad_mid + 0.95}] $gap_y
    rect metal1 [expr {$right + $pad_mid}] [expr {$y - 0.8}] $right_vss [expr {$y + 0.8}]
    vwire metal1 [expr {$right - $pad_mid}] $gap_y $y 1.9
    hwire metal1 [expr {$right - $pad_mid - 0.95}] $right_vss $gap_y
}


# ---------------------------------------------------------------- tap mux
# LO switches in eight columns beside the string, one row per string row. Sources drop
# to their tap track, drains to the group line, gates meet the LO line on the left.
set lo_bottom 0.5
foreach row {0 1 2 3 4 5 6 7} {
    set y [row_y $row]
    set ysw [expr {$y + 1.5}]
    set gy [group_y $row]
    for {set index 0} {$index < 8} {incr index} {
        set x [switch_x $index]
        place $switch XML[expr {8 * $row + $index}] $x $ysw
        set source [expr {$x - 0.395}]
        set drain [expr {$x + 0.395}]
        set ty [track_y $row $index]
        vwire metal1 $source [expr {$ty - 0.25}] [expr {$ysw + 0.8}]
        via1 $source $ty
        vwire metal1 $drain [expr {$gy - 0.25}] [expr {$ysw + 0.8}]
        via1 $drain $gy
        rect metal1 [expr {$x - 1.45}] [expr {$ysw + 1.005}] [expr {$x + 0.23}] [expr {$ysw + 1.305}]
    }

    # HI switch: group line in, VS out to the left, gate line out to the right
    place $switch XMH$row $hi_x $ysw
    set source [expr {$hi_x - 0.395}]
    set drain [expr {$hi_x + 0.395}]
    hwire metal2 [expr {[switch_x 0] + 0.395}] $source $gy
    vwire metal1 $source [expr {$gy - 0.25}] [expr {$ysw + 0.8}]
    via1 $source $gy
    set vs_y [track_y $row 3]
    vwire metal1 $drain [expr {$vs_y - 0.25}] [expr {$ysw + 0.8}]
    via1 $drain $vs_y
    hwire metal2 $vs_x $drain $vs_y
    via2 $vs_x $vs_y
    rect metal1 [expr {$hi_x - 0.23}] [expr {$ysw + 1.005}] $right_edge [expr {$ysw + 1.305}]
    label_on HI$row metal1 [expr {$right_edge - 0.15}] [expr {$ysw + 1.155}]

    # body tap row above the switches, tied to the string's VSS strap
    set tap_y [expr {$y + 3.6}]
    rect mvpsubdiff [expr {$switch_x0 - 1.0}] [expr {$tap_y - 0.3}] [expr {$hi_x + 1.0}] [expr {$tap_y + 0.3}]
    rect mvpsubdiffcont [expr {$switch_x0 - 0.8}] [expr {$tap_y - 0.085}] [expr {$hi_x + 0.8}] [expr {$tap_y + 0.085}]
    rect locali $right_vss [expr {$tap_y - 0.2}] [expr {$hi_x + 0.9}] [expr {$tap_y + 0.2}]
    mcon $right_vss $tap_y
}

# LO lines run down to the bottom edge
set top_gate [expr {[row_y 0] + 1.5 + 1.305}]
for {set index 0} {$index < 8} {incr index} {
    set x [expr {[switch_x $index] - 1.3}]
    vwire metal1 $x $lo_bottom $top_gate
    label_on LO$index metal1 $x [expr {$lo_bottom + 0.15}]
}

# VS: one vertical metal3 line from the lowest HI switch into Cff's bottom plate
set cff_x [expr {$vs_x - 4.0}]
set cff_y [expr {$field_y0 - 8.0}]
place $mim XCFF $cff_x $cff_y
vwire metal3 $vs_x [expr {[track_y 7 3] - 0.25}] [expr {$cff_y - 3.5}] 0.5
label_on VS metal3 $vs_x [expr {[row_y 4] + 3.75}]


# ---------------------------------------------------------------- resistor field
# Columns 1 to 10: R1 R2 R0 R2 R1 R1 R2 R0 R2 R1, dummies in columns 0 and 11.
# R1's two strings are columns 1 and 5 and columns 10 and 6, each with VREF at its outer top
# head and VA at its inner one. R0 is Rt at the bottom, then the two Ra units of one string.
# R0 holds more resistance than a long unit, so its columns stand taller than the others.
set rt_l [dict get $unit_l rt]
set ra_l [dict get $unit_l ra]
set long_height [unit_height 109.8]
set r0_height [expr {[unit_height $rt_l] + [unit_height $ra_l] * 2 + 2.0}]
set long_y [expr {$field_y0 + ($r0_height - $long_height) / 2.0 + $long_height / 2.0}]
set field_top [expr {$field_y0 + $r0_height}]
set long_bottom [expr {$long_y - $long_height / 2.0}]
set long_top [expr {$long_y + $long_height / 2.0}]

set columns {D R1_0_0 R2_0_0 R0 R2_0_1 R1_0_1 R1_1_1 R2_0_2 R0 R2_0_3 R1_1_0 D}
set r0_string 0
foreach name $columns column {0 1 2 3 4 5 6 7 8 9 10 11} {
    set x [column_x $column]
    if {$name eq "D"} {
        place $res(r12) XRD[expr {$column > 0}] $x $long_y
    } elseif {$name eq "R0"} {
        set p $r0_string
        set y0 [expr {$field_y0 + [unit_height $rt_l] / 2.0}]
        set y1 [expr {$field_y0 + [unit_height $rt_l] + 1.0 + [unit_height $ra_l] / 2.0}]
        set y2 [expr {$y1 + [unit_height $ra_l] + 1.0}]
        place $res(rt) XRT_${p}_0 $x $y0
        place $res(ra) XRA_${p}_0 $x $y1
        place $res(ra) XRA_${p}_1 $x $y2
        # BOT and ra links across the end gaps
        rect metal1 [expr {$x - $pad_half}] [expr {$y0 + [body_half $rt_l] + 0.055}] \
            [expr {$x + $pad_half}] [expr {$y1 - [body_half $ra_l] - 0.055}]
        rect metal1 [expr {$x - $pad_half}] [expr {$y1 + [body_half $ra_l] + 0.055}] \
            [expr {$x + $pad_half}] [expr {$y2 - [body_half $ra_l] - 0.055}]
        set bot_link($p) [expr {$field_y0 + [unit_height $rt_l] + 0.5}]
        incr r0_string
    } else {
        place $res(r12) X$name $x $long_y
    }
}

# head contact points of each column
proc head {column end} {
    global long_bottom long_top field_y0 field_top
    set x [column_x $column]
    if {$column == 3 || $column == 8} {
        set y [expr {$end eq "top" ? $field_top - 1.0 : $field_y0 + 1.0}]
    } else {
        set y [expr {$end eq "top" ? $long_top - 1.0 : $long_bottom + 1.0}]
    }
    return [list $x $y]
}

# channels above and below the field
set top_track0 [expr {$field_top + 0.8}]
set bottom_track0 [expr {$field_y0 - 0.8}]
proc top_track {index} { return [expr {$::top_track0 + 0.6 * $index}] }
proc bottom_track {index} { return [expr {$::bottom_track0 - 0.6 * $index}] }

proc drop {column end track_y} {
    lassign [head $column $end] x y
    vwire metal1 $x $y $track_y
    via1 $x $track_y
    return $x
}

proc link {end track columns} {
    set ty [expr {$end eq "top" ? [top_track $track] : [bottom_track $track]}]
    set xs {}
    foreach column $columns { lappend xs [drop $column $end $ty] }
    hwire metal2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $ty
}

# series links, and VA between the inner R1 heads
link top 0 {5 6}
link top 1 {2 4}
link top 1 {7 9}
link bottom 0 {1 5}
link bottom 0 {6 10}
link bottom 1 {4 7}

# E2 and VA leave to the right, VREF to the left
set e2_y [top_track 2]
drop 3 top $e2_y
set e2_from [column_x 3]
drop 8 top $e2_y
set va_y [top_track 0]
hwire metal2 [column_x 5] $va_x $va_y
via2 $va_x $va_y

set vref_top [top_track 0]
drop 1 top $vref_top
hwire metal2 $vref_x [column_x 1] $vref_top
via2 $vref_x $vref_top
set vref_bottom [bottom_track 1]
drop 2 bottom $vref_bottom
hwire metal2 $vref_x [column_x 2] $vref_bottom
via2 $vref_x $vref_bottom
set vref_far [top_track 3]
drop 10 top $vref_far
hwire metal2 $vref_x [column_x 10] $vref_far
via2 $vref_x $vref_far
vwire metal3 $vref_x $cff_y $vref_far 0.5
via3 $vref_x $cff_y
hwire metal4 $vref_x [expr {$cff_x - 2.0}] $cff_y 0.6
label_on VREF metal3 $vref_x [expr {($field_y0 + $field_top) / 2.0}]

# TOP: R2's end and the Rt heads, down to the first unit of the string
set top_y [bottom_track 2]
set string_top_x [expr {[slot_x 1] - $pad_mid}]
foreach column {3 8 9} { drop $column bottom $top_y }
hwire metal2 $string_top_x [column_x 9] $top_y
via1 $string_top_x $top_y
vwire metal1 $string_top_x [expr {[row_y 0] + 2.0}] $top_y
label_on TOP metal2 [expr {([column_x 9] + $string_top_x) / 2.0}] $top_y

# BOT: from the Rt-Ra links along the gap beside each R0 column, then down the left edge
set bot_y [bottom_track 3]
foreach column {3 8} p {0 1} {
    set x [expr {[column_x $column] + $poly_half + 0.7}]
    rect metal1 [expr {[column_x $column] + 2.0}] [expr {$bot_link($p) - 0.4}] \
        [expr {$x + 0.15}] [expr {$bot_link($p) + 0.4}]
    vwire metal1 $x [expr {$bot_y - 0.25}] [expr {$bot_link($p) + 0.4}]
    via1 $x $bot_y
    set bot_right $x
}
hwire metal2 $bot_x $bot_right $bot_y
via2 $bot_x $bot_y
vwire metal3 $bot_x [row_y 7] $bot_y 0.5
via2 $bot_x [row_y 7]
hwire metal2 $bot_x [expr {[slot_x 1] - $pad_mid}] [row_y 7]
via1 [expr {[slot_x 1] - $pad_mid}] [row_y 7]

# field dummies on VSS
foreach end {bottom top} {
    lassign [head 0 $end] x y
    rect metal1 $left_vss [expr {$y - 0.8}] $x [expr {$y + 0.8}]
    lassign [head 11 $end] x y
    rect metal1 $x [expr {$y - 0.8}] $field_vss [expr {$y + 0.8}]
}


# ---------------------------------------------------------------- PNP array
# 5 x 5 at the cell pitch, rows and columns 0 to 4. Q1 in the centre, Q2 the ring of
# eight around it, dummies outside. Row 3 lines up with the E2 track.
set pnp_y0 [expr {$e2_y - 3 * $pnp_pitch - $pnp_centre}]
set pnp_size [expr {4 * $pnp_pitch + $pnp_cell}]
set dummy 0
set q2 0
for {set row 0} {$row < 5} {incr row} {
    for {set column 0} {$column < 5} {incr column} {
        set x [expr {$pnp_x0 + $pnp_pitch * $column}]
        set y [expr {$pnp_y0 + $pnp_pitch * $row}]
        set ring [expr {max(abs($row - 2), abs($column - 2))}]
        if {$ring == 0} {
            set name XQ1
        } elseif {$ring == 1} {
            set name XQ2_$q2
            incr q2
        } else {
            set name XQD$dummy
            incr dummy
        }
        place $pnp $name $x $y

        # base tied to the collector ring on all four sides
        rect locali [expr {$x + 0.4}] [expr {$y + 3.1}] [expr {$x + 1.1}] [expr {$y + 3.6}]
        rect locali [expr {$x + 5.6}] [expr {$y + 3.1}] [expr {$x + 6.3}] [expr {$y + 3.6}]
        rect locali [expr {$x + 3.1}] [expr {$y + 0.4}] [expr {$x + 3.6}] [expr {$y + 1.1}]
        rect locali [expr {$x + 3.1}] [expr {$y + 5.6}] [expr {$x + 3.6}] [expr {$y + 6.3}]

        set cx [expr {$x + $pnp_centre}]
        set cy [expr {$y + $pnp_centre}]
        if {$ring == 2} {
            # dummy emitter strapped to its own collector ring
            rect metal1 [expr {$x + 0.2}] [expr {$y + 3.1}] [expr {$x + 1.9}] [expr {$y + 3.6}]
            square mcon [expr {$x + 0.385}] $cy 0.17
        } elseif {$ring == 1} {
            via1 $cx $cy
        } else {
            via1 $cx $cy
            via2 $cx $cy
            set q1_x $cx
            set q1_y $cy
        }
    }
}

# E2: a square metal2 ring through the eight Q2 emitters, joined to the field's E2 track
set near [expr {$pnp_x0 + $pnp_pitch + $pnp_centre}]
set far [expr {$pnp_x0 + 3 * $pnp_pitch + $pnp_centre}]
set near_y [expr {$pnp_y0 + $pnp_pitch + $pnp_centre}]
set far_y [expr {$pnp_y0 + 3 * $pnp_pitch + $pnp_centre}]
hwire metal2 $near $far $near_y 0.5
hwire metal2 $near $far $far_y 0.5
vwire metal2 $near $near_y $far_y 0.5
vwire metal2 $far $near_y $far_y 0.5
hwire metal2 $e2_from $near $e2_y

# VA: from Q1's emitter on metal3, across the E2 ring, to the field's VA track
hwire metal3 $va_x $q1_x $q1_y 0.5
vwire metal3 $va_x $q1_y $va_y 0.5
label_on VA metal3 $va_x [expr {($q1_y + $va_y) / 2.0}]

# substrate tap ring around the array, on VSS
set x0 [expr {$pnp_x0 - 0.8}]
set y0 [expr {$pnp_y0 - 0.8}]
set x1 [expr {$pnp_x0 + $pnp_size + 0.8}]
set y1 [expr {$pnp_y0 + $pnp_size + 0.8}]
tap_ring psubdiff psubdiffcont $x0 $y0 $x1 $y1


# ---------------------------------------------------------------- VSS
# The left strap, the bottom bus and the string's right strap form one net with the field
# strap and the tap ring around the PNP array.
set vss_bottom 1.5
vwire metal1 $left_vss $vss_bottom [expr {$long_top}] 0.8
hwire metal1 $left_vss $right_vss [expr {$vss_bottom + 0.4}] 0.8
vwire metal1 $right_vss $vss_bottom [expr {[row_y 0] + 6.0}] 0.8
hwire metal1 $field_vss $right_vss [expr {[row_y 0] + 5.6}] 0.8
vwire metal1 $field_vss [expr {[row_y 0] + 5.2}] $long_top 0.8
hwire metal1 $field_vss [expr {$x0 + 0.5}] [expr {$y0 + 0.35}] 0.6
label_on VSS metal1 $left_vss [expr {$field_y0 + 20.0}]


# ---------------------------------------------------------------- output
# Only the cells made here are written: the PNP cell is the kit's own and stays where it is.
file mkdir build/layout
select top cell
cd build/layout
writeall force culvref_core $res(r12) $res(ra) $res(rt) $res(rp) $switch $mim
gds write culvref_core.gds
quit -noprompt
