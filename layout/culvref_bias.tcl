# culvref_bias layout, run by Magic in batch on the sky130A tech file

drc off
snap internal
load culvref_bias -silent

# drawing helpers shared by the leaves
source [file join [file dirname [info script]] draw.tcl]
set cell_prefix culvref_bias

# device cells: the gate contact sits on the side away from the channel between two rows
set cell(pair) [device sky130_fd_pr__nfet_g5v0d10v5 w 20 l 8 guard 0 topc 0 botc 1]
set cell(half) [device sky130_fd_pr__nfet_g5v0d10v5 w 10 l 8 guard 0 topc 0 botc 1]
set cell(ncas) [device sky130_fd_pr__nfet_g5v0d10v5 w 20 l 4 guard 0 topc 1 botc 0]
set cell(mirror) [device sky130_fd_pr__pfet_g5v0d10v5 w 2 l 8 guard 0 topc 1 botc 0]
set cell(pcas) [device sky130_fd_pr__pfet_g5v0d10v5 w 8 l 4 guard 0 topc 0 botc 1]
set cell(res) [device sky130_fd_pr__res_xhigh_po_0p35 l 7.5 guard 0]

# Cell geometry from the generator: source and drain contact stripes at +-(l/2 + 0.145)
# from the gate's centre line, and the gate contact strip's metal1 starting 0.16 (nfet) or
# 0.205 (pfet) beyond the diffusion edge, 0.23 tall. With a contact on one side only, the
# generator moves the channel off the cell's origin by 0.155 (nfet) or 0.18 (pfet), away
# from the contact, so each cell is placed that much toward its contact.
proc stripe {l} { return [expr {$l / 2.0 + 0.145}] }
set gate_gap(n) 0.16
set gate_gap(p) 0.205
set shift(n) 0.155
set shift(p) 0.18
set res_pad_out 5.8


# ---------------------------------------------------------------- floorplan
# One column pitch for every transistor row. The NMOS rows sit in a substrate tap ring
# with the resistor field, the PMOS rows above them in an n-well with its own tap ring.
set pitch 10.0
set x0 6.5
proc column_x {column} { return [expr {$::x0 + $::pitch * $column}] }

set pair_y 0.0
set tap_row_y 16.2
set ncas_y 27.5
set pcas_y 49.2
set mirror_y 58.3

# channel tracks between the rows, 0.6 um apart on metal2
set n_track0 10.8
set n_tracks {NDEG VSS NX2 NX1 NXO BIASN PCAS IBAMP}
set p_track0 [expr {$pcas_y + 4.0 + 0.8}]
set p_tracks {VDD NP1 NP2 NCAS BIASP}
proc track_y {channel net} {
    if {$channel eq "n"} {
        return [expr {$::n_track0 + 0.6 * [lsearch $::n_tracks $net]}]
    }
    return [expr {$::p_track0 + 0.6 * [lsearch $::p_tracks $net]}]
}

# the VSS strap beside the NMOS rows, then the metal3 spines
set strap_x 92.0
set spine(NCAS) 93.5
set spine(PCAS) 94.5
set spine(BIASP) 95.5
set spine(BIASN) 96.5

# resistor field: fifteen 7.5 um units at 1.5 um, dummies at both ends
set res_x0 100.0
set res_pitch 1.5
set res_y 3.5
proc res_x {column} { return [expr {$::res_x0 + $::res_pitch * $column}] }

# ring outer edges: x0 y0 x1 y1
set n_ring [list 0.0 -13.0 [expr {[res_x 14] + 2.5}] 40.5]
set p_ring {0.0 42.5 63.0 62.0}


# ---------------------------------------------------------------- rows
# Each row entry: instance, cell, column, source net, drain net. Every device has its
# source on the left, so current runs the same way through all of them.
set pair_row {
    XMND0 pair 0 VSS VSS
    XMNO_0 half 1 VSS NXO
    XMN2A pair 2 NDEG NX2
    XMN2B pair 3 NDEG NX2
    XMN1 pair 4 VSS NX1
    XMN2C pair 5 NDEG NX2
    XMN2D pair 6 NDEG NX2
    XMNO_1 half 7 VSS NXO
    XMND1 pair 8 VSS VSS
}
set ncas_row {
    XMNCD0 ncas 0.5 VSS VSS
    XMNC1_0 ncas 1.5 NX1 BIASN
    XMNC2_0 ncas 2.5 NX2 PCAS
    XMNC2_1 ncas 3.5 NX2 PCAS
    XMNC1_1 ncas 4.5 NX1 BIASN
    XMNOC_0 ncas 5.5 NXO IBAMP
    XMNOC_1 ncas 6.5 NXO IBAMP
    XMNCD1 ncas 7.5 VSS VSS
}
set pcas_row {
    XMPCD0 pcas 0 VDD VDD
    XMPC1_0 pcas 1 NP1 NCAS
    XMPC2_0 pcas 2 NP2 BIASP
    XMPC2_1 pcas 3 NP2 BIASP
    XMPC1_1 pcas 4 NP1 NCAS
    XMPCD1 pcas 5 VDD VDD
}
set mirror_row {
    XMPD0 mirror 0 VDD VDD
    XMP1_0 mirror 1 VDD NP1
    XMP2_0 mirror 2 VDD NP2
    XMP2_1 mirror 3 VDD NP2
    XMP1_1 mirror 4 VDD NP1
    XMPD1 mirror 5 VDD VDD
}

# cell sizes: l, half of w, device type and the side of the gate contact (1 up, -1 down);
# a row's y is the centre line of its channels
array set size {
    pair {8 10 n -1} half {8 5 n -1} ncas {4 10 n 1} mirror {8 1 p 1} pcas {4 4 p -1}
}

# Places a row and drops every active source and drain to its channel track. Returns the
# x of each stripe on each track as a dict, for the track wires.
proc draw_row {entries y channel toward} {
    global cell size shift
    set taps {}
    foreach {name key column source drain} $entries {
        set x [column_x $column]
        lassign $size($key) l half type side
        place $cell($key) $name $x [expr {$y + $side * $shift($type)}]
        if {$source eq $drain} { continue }
        set s [stripe $l]
        foreach net [list $source $drain] sx [list [expr {$x - $s}] [expr {$x + $s}]] {
            set ty [track_y $channel $net]
            vwire metal1 $sx [expr {$y - $toward * $half}] $ty
            via1 $sx $ty
            dict lappend taps $net $sx
        }
    }
    return $taps
}

foreach {entries y channel toward} [list \
        $pair_row $pair_y n 1 $ncas_row $ncas_y n -1 \
        $pcas_row $pcas_y p 1 $mirror_row $mirror_y p -1] {
    set taps [draw_row $entries $y $channel $toward]
    dict for {net xs} $taps {
        foreach x $xs { dict lappend wires($channel) $net $x }
    }
}

# gate buses on metal1 along the outer side of each row, over the active devices only
proc gate_bus {entries y key side} {
    global size gate_gap
    lassign $size($key) l half type
    set xs {}
    foreach {name k column source drain} $entries {
        if {$source ne $drain} { lappend xs [column_x $column] }
    }
    set inner [expr {$y + $side * ($half + $gate_gap($type))}]
    set outer [expr {$y + $side * ($half + $gate_gap($type) + 0.74)}]
    set reach [expr {$l / 2.0 - 0.02}]
    rect metal1 [expr {[tcl::mathfunc::min {*}$xs] - $reach}] $inner \
        [expr {[tcl::mathfunc::max {*}$xs] + $reach}] $outer
    return [expr {($inner + $outer) / 2.0}]
}
set biasn_bus [gate_bus $pair_row $pair_y pair -1]
set ncas_bus [gate_bus $ncas_row $ncas_y ncas 1]
set pcas_bus [gate_bus $pcas_row $pcas_y pcas -1]
set biasp_bus [gate_bus $mirror_row $mirror_y mirror 1]

# XMNO's halves are half as wide, so their gate strips reach down to the pair's bus
foreach column {1 7} {
    set x [column_x $column]
    rect metal1 [expr {$x - 3.5}] [expr {$pair_y - 5.0 - $gate_gap(n)}] \
        [expr {$x + 3.5}] $biasn_bus
}


# ---------------------------------------------------------------- dummies
# Source and drain are strapped across the channel, and the gate strip is joined to the
# strap, so that every terminal sits on the rail and netgen drops the device.
proc dummy_strap {key x y} {
    global size
    lassign $size($key) l half type
    set s [expr {[stripe $l] + 0.115}]
    rect metal1 [expr {$x - $s}] [expr {$y - $half}] [expr {$x + $s}] [expr {$y + $half}]
}

proc dummy_gate {key x y side} {
    global size gate_gap
    lassign $size($key) l half type
    set s [expr {[stripe $l] + 0.115}]
    set edge [expr {$y + $side * ($half - 0.1)}]
    set far [expr {$y + $side * ($half + $gate_gap($type) + 0.23)}]
    rect metal1 [expr {$x - $s}] $edge [expr {$x + $s}] $far
}

foreach column {0 8} { dummy_strap pair [column_x $column] $pair_y }
foreach column {0 8} { dummy_gate pair [column_x $column] $pair_y -1 }
foreach column {0.5 7.5} {
    dummy_strap ncas [column_x $column] $ncas_y
    dummy_gate ncas [column_x $column] $ncas_y 1
}
foreach column {0 5} {
    dummy_strap pcas [column_x $column] $pcas_y
    dummy_gate pcas [column_x $column] $pcas_y -1
    dummy_strap mirror [column_x $column] $mirror_y
    dummy_gate mirror [column_x $column] $mirror_y 1
}

# dummies out to the rings and the strap
rect metal1 0.5 [expr {$pair_y - 1.0}] [expr {[column_x 0] - 4.0}] [expr {$pair_y + 1.0}]
rect metal1 [expr {[column_x 8] + 4.0}] [expr {$pair_y - 1.0}] $strap_x [expr {$pair_y + 1.0}]
rect metal1 0.5 [expr {$ncas_y - 1.0}] [expr {[column_x 0.5] - 2.0}] [expr {$ncas_y + 1.0}]
rect metal1 [expr {[column_x 7.5] + 2.0}] [expr {$ncas_y - 1.0}] $strap_x [expr {$ncas_y + 1.0}]
set p_right [expr {[lindex $p_ring 2] - 0.5}]
foreach y [list $pcas_y $mirror_y] reach {2.0 4.0} {
    rect metal1 0.5 [expr {$y - 0.6}] [expr {[column_x 0] - $reach}] [expr {$y + 0.6}]
    rect metal1 [expr {[column_x 5] + $reach}] [expr {$y - 0.6}] $p_right [expr {$y + 0.6}]
}


# ---------------------------------------------------------------- channel tracks
# Tracks run between their outermost drops. VSS and VDD also reach the ring sides, and
# the nets that leave the rows run on to their spine.
dict lappend wires(n) VSS 0.5 $strap_x
via1 0.5 [track_y n VSS]
via1 $strap_x [track_y n VSS]
dict lappend wires(p) VDD 0.5 $p_right
via1 0.5 [track_y p VDD]
via1 $p_right [track_y p VDD]
foreach net {BIASN PCAS} { dict lappend wires(n) $net $spine($net) }
foreach net {NCAS BIASP} { dict lappend wires(p) $net $spine($net) }
dict lappend wires(n) IBAMP 0.5
foreach channel {n p} {
    dict for {net xs} $wires($channel) {
        hwire metal2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] [track_y $channel $net]
    }
}
label_on IBAMP metal2 0.5 [track_y n IBAMP]


# ---------------------------------------------------------------- resistor field
# Columns: dummy, RN in six units, RDEG, RP in six units, dummy. RN and RP are strung
# as serpentines whose ends both come out at the bottom.
set field {D RN0 RN1 RN2 RN3 RN4 RN5 RDEG RP0 RP1 RP2 RP3 RP4 RP5 D}
set dummy 0
foreach name $field column [lsearch -all $field *] {
    if {$name eq "D"} {
        set name RD$dummy
        incr dummy
    }
    place $cell(res) X$name [res_x $column] $res_y
}

proc res_link {end first} {
    global res_y res_pad_out
    set sign [expr {$end eq "top" ? 1 : -1}]
    rect metal1 [expr {[res_x $first] - 0.125}] [expr {$res_y + $sign * ($res_pad_out - 0.8)}] \
        [expr {[res_x [expr {$first + 1}]] + 0.125}] [expr {$res_y + $sign * $res_pad_out}]
}
foreach first {1 3 5 8 10 12} { res_link top $first }
foreach first {2 4 9 11} { res_link bottom $first }

# string ends on tracks under the field, then left to the spines
set res_bottom [expr {$res_y - $res_pad_out}]
set res_tracks {1 NCAS 6 BIASN 13 PCAS 8 BIASP}
set index 0
foreach {column net} $res_tracks {
    set x [res_x $column]
    set ty [expr {$res_bottom - 0.8 - 0.6 * $index}]
    vwire metal1 $x [expr {$res_bottom + 0.5}] $ty
    via1 $x $ty
    hwire metal2 $spine($net) $x $ty
    via2 $spine($net) $ty
    set string_end($net) $ty
    incr index
}

# RDEG: top to the NDEG track, bottom to the ring
set x [res_x 7]
vwire metal1 $x [expr {$res_y + $res_pad_out - 0.5}] [track_y n NDEG]
via1 $x [track_y n NDEG]
hwire metal2 [expr {[column_x 6] - [stripe 8]}] $x [track_y n NDEG]
set ring_bottom [expr {[lindex $n_ring 1] + 0.5}]
vwire metal1 $x $ring_bottom [expr {$res_y - $res_pad_out + 0.5}]

# field dummies, heads and body on one metal1 strip down to the ring
foreach column {0 14} {
    vwire metal1 [res_x $column] $ring_bottom [expr {$res_y + $res_pad_out}] 0.25
}


# ---------------------------------------------------------------- spines
# NCAS, PCAS, BIASP and BIASN each run on one metal3 line beside the NMOS rows, joined
# to the gate buses, the channel tracks and the string ends.
proc bus_tap {x y net} {
    global spine
    via1 $x $y
    hwire metal2 $x $spine($net) $y
    via2 $spine($net) $y
}
bus_tap [expr {[column_x 7] + 3.0}] $biasn_bus BIASN
bus_tap [expr {[column_x 6.5] + 1.0}] $ncas_bus NCAS
bus_tap [expr {[column_x 4] + 1.0}] $pcas_bus PCAS
bus_tap [expr {[column_x 4] + 3.0}] $biasp_bus BIASP

set spine_ys(BIASN) [list $biasn_bus [track_y n BIASN] $string_end(BIASN)]
set spine_ys(PCAS) [list $pcas_bus [track_y n PCAS] $string_end(PCAS)]
set spine_ys(NCAS) [list $ncas_bus [track_y p NCAS] $string_end(NCAS)]
set spine_ys(BIASP) [list $biasp_bus [track_y p BIASP] $string_end(BIASP)]
foreach net {BIASN PCAS} { via2 $spine($net) [track_y n $net] }
foreach net {NCAS BIASP} { via2 $spine($net) [track_y p $net] }
foreach net {NCAS PCAS BIASP BIASN} {
    set ys $spine_ys($net)
    vwire metal3 $spine($net) [expr {[tcl::mathfunc::min {*}$ys] - 0.25}] \
        [expr {[tcl::mathfunc::max {*}$ys] + 0.25}] 0.5
}
label_on BIASN metal3 $spine(BIASN) [expr {$res_y + 2.0}]
label_on BIASP metal3 $spine(BIASP) [expr {$res_y + 2.0}]


# ---------------------------------------------------------------- tap rings
# substrate ring on VSS around the NMOS rows and the field, with the strap between them
tap_ring mvpsubdiff mvpsubdiffcont {*}$n_ring {0.1 0.9} {0.1 0.9} 0.415
vwire metal1 $strap_x [expr {[lindex $n_ring 1] + 0.5}] [expr {[lindex $n_ring 3] - 0.5}] 0.8
label_on VSS metal1 0.25 [expr {$pair_y - 6.0}]

# A tap row under the cascodes keeps every NMOS diffusion near a substrate tap. It is
# joined on locali only, so the drops cross it on metal1.
rect mvpsubdiff 0.0 [expr {$tap_row_y - 0.3}] [expr {$strap_x + 0.4}] [expr {$tap_row_y + 0.3}]
rect locali 0.1 [expr {$tap_row_y - 0.2}] [expr {$strap_x + 0.4}] [expr {$tap_row_y + 0.2}]
rect mvpsubdiffcont 0.415 [expr {$tap_row_y - 0.085}] [expr {$strap_x + 0.2}] [expr {$tap_row_y + 0.085}]
square mcon $strap_x $tap_row_y 0.17

# n-well and its tap ring on VDD around the PMOS rows
lassign $p_ring a b c d
rect nwell [expr {$a - 0.5}] [expr {$b - 0.5}] [expr {$c + 0.5}] [expr {$d + 0.5}]
tap_ring mvnsubdiff mvnsubdiffcont {*}$p_ring {0.1 0.9} {0.1 0.9} 0.415
label_on VDD metal1 0.25 [expr {($pcas_y + $mirror_y) / 2.0}]


# ---------------------------------------------------------------- output
file mkdir build/layout/culvref_bias
select top cell
cd build/layout/culvref_bias
writeall force culvref_bias $cell(pair) $cell(half) $cell(ncas) $cell(mirror) $cell(pcas) $cell(res)
gds write ../culvref_bias.gds
quit -noprompt
