# culvref_startup layout, run by Magic in batch on the sky130A tech file

drc off
snap internal
load culvref_startup -silent

# drawing helpers shared by the leaves
source [file join [file dirname [info script]] draw.tcl]
set cell_prefix culvref_startup

# The four sides of a rectangle given by its centre lines, or only those named.
proc frame {layer x0 y0 x1 y1 width {sides {left right bottom top}}} {
    set half [expr {$width / 2.0}]
    foreach side $sides {
        switch $side {
            left   { vwire $layer $x0 [expr {$y0 - $half}] [expr {$y1 + $half}] $width }
            right  { vwire $layer $x1 [expr {$y0 - $half}] [expr {$y1 + $half}] $width }
            bottom { hwire $layer [expr {$x0 - $half}] [expr {$x1 + $half}] $y0 $width }
            top    { hwire $layer [expr {$x0 - $half}] [expr {$x1 + $half}] $y1 $width }
        }
    }
}

# A tap ring: diffusion, contacts and local interconnect all round, metal1 on the sides named.
proc tap_frame {diff cont x0 y0 x1 y1 metal_sides} {
    frame $diff $x0 $y0 $x1 $y1 0.6
    frame $cont $x0 $y0 $x1 $y1 0.17
    frame locali $x0 $y0 $x1 $y1 0.4
    frame mcon $x0 $y0 $x1 $y1 0.17 $metal_sides
    frame metal1 $x0 $y0 $x1 $y1 0.4 $metal_sides
}

# device cells, XMSN and XMVF as two fingers that LVS merges into the schematic's one device
set long_pfet [device sky130_fd_pr__pfet_g5v0d10v5 w 0.42 l 20 guard 0 topc 1 botc 0]
set sense [device sky130_fd_pr__nfet_g5v0d10v5 w 10 l 8 nf 2 guard 0 topc 1 botc 0]
set kick [device sky130_fd_pr__nfet_g5v0d10v5 w 2 l 1 guard 0 topc 1 botc 0]
set diode [device sky130_fd_pr__nfet_g5v0d10v5 w 1 l 8 guard 0 topc 1 botc 0]
set follower [device sky130_fd_pr__nfet_g5v0d10v5 w 6 l 2 nf 2 guard 0 topc 1 botc 0]
set mim [device sky130_fd_pr__cap_mim_m3_1 w 5 l 5]


# ---------------------------------------------------------------- floorplan
# The long PMOS stack fills the n-well at the top. Below it, XMKI on the left, XMSN in the
# middle with the kick capacitor over it, XMVF on the right and the two clamp diodes along
# the bottom. A substrate tap ring runs round the whole block.
set width 29.6
set height 39.1
set stack_x 15.0
set stack_y0 19.0
set stack_pitch 1.6
proc row_y {row} { return [expr {$::stack_y0 + $::stack_pitch * $row}] }

# local geometry of the long PMOS cell: end pads and the gate strip above the channel
set pad_x 10.145
set pad_y -0.18
set gate_y 0.35
set link_x 10.28

set sense_x 13.2
set sense_y 10.0
set kick_x 2.6
set kick_y 13.5
set follower_x 25.2
set follower_y 5.3
set diode_a_x 5.6
set diode_b_x 15.2
set diode_y 2.5
set mim_x 10.6
set mim_y 10.0


# ---------------------------------------------------------------- leak chain and XMPC
# Ten units in a serpentine, XMLK10 at the bottom with KICK at its left pad, XMLK1 in row 9
# with VDD at its left pad, then XMPC on top. The series links alternate between the right
# and the left ends, set out past the gate strips' ends.
for {set row 0} {$row < 10} {incr row} {
    place $long_pfet XMLK[expr {10 - $row}] $stack_x [row_y $row]
}
place $long_pfet XMPC $stack_x [row_y 10]

for {set row 0} {$row < 10} {incr row} {
    set side [expr {$row % 2 == 0 ? 1 : -1}]
    set x [expr {$stack_x + $side * $link_x}]
    vwire metal1 $x [expr {[row_y $row] + $pad_y - 0.21}] \
        [expr {[row_y [expr {$row + 1}]] + $pad_y + 0.21}] 0.3
}

# VREF on every chain gate
vwire metal1 $stack_x [expr {[row_y 0] + $gate_y}] [expr {[row_y 9] + $gate_y}]


# ---------------------------------------------------------------- n-well and its tap ring
set well_x0 2.5
set well_x1 27.5
set well_y0 16.9
set well_y1 37.4
rect nwell $well_x0 $well_y0 $well_x1 $well_y1
set nring_x0 3.4
set nring_x1 26.6
set nring_y0 17.6
set nring_y1 36.6
tap_frame mvnsubdiff mvnsubdiffcont $nring_x0 $nring_y0 $nring_x1 $nring_y1 {left right top}

# VDD: XMLK1's and XMPC's sources to the ring's left side
foreach row {9 10} {
    hwire metal1 $nring_x0 [expr {$stack_x - $pad_x}] [expr {[row_y $row] + $pad_y}] 0.42
}
label_on VDD metal1 4.2 [expr {[row_y 9] + $pad_y}]


# ---------------------------------------------------------------- NMOS devices
place $sense XMSN $sense_x $sense_y
place $kick XMKI $kick_x $kick_y
place $follower XMVF $follower_x $follower_y
place $diode XMDA $diode_a_x $diode_y
place $diode XMDB $diode_b_x $diode_y
place $mim XCKICK $mim_x $mim_y

# local geometry of the generated NMOS cells
set sense_sd 8.29
set sense_top [expr {$sense_y + 4.845}]
set sense_bottom [expr {$sense_y - 5.155}]
set sense_gate [expr {$sense_y + 5.12}]
set kick_sd 0.645
set kick_gate [expr {$kick_y + 1.12}]
set follower_sd 2.29
set follower_bottom [expr {$follower_y - 3.155}]
set follower_gate [expr {$follower_y + 3.12}]
set diode_sd 4.145
set diode_gate [expr {$diode_y + 0.62}]

# finger gates of XMSN and XMVF joined across the middle column
hwire metal1 [expr {$sense_x - 0.2}] [expr {$sense_x + 0.2}] $sense_gate 0.23
hwire metal1 [expr {$follower_x - 0.2}] [expr {$follower_x + 0.2}] $follower_gate 0.23


# ---------------------------------------------------------------- KICK
# From XMLK10's left pad down past the well, across to XMKI's gate, and on metal2 to
# XMSN's middle column, where a via stack also takes the capacitor's bottom plate.
set kick_line 16.2
set kick_drop [expr {$stack_x - $link_x}]
vwire metal1 $kick_drop $kick_line [expr {[row_y 0] + $pad_y}]
hwire metal1 $kick_x $kick_drop $kick_line
vwire metal1 $kick_x $kick_gate $kick_line
via1 $kick_drop $kick_line
hwire metal2 $kick_drop $sense_x $kick_line
vwire metal2 $sense_x $sense_y $kick_line
via1 $sense_x $sense_y
via2 $sense_x $sense_y


# ---------------------------------------------------------------- BIASN
# XMKI's right column to XMSN's gate
set biasn_x 4.3
set biasn_y 13.3
hwire metal1 [expr {$kick_x + $kick_sd}] $biasn_x $biasn_y
vwire metal1 $biasn_x $biasn_y $sense_gate
hwire metal1 $biasn_x [expr {$sense_x - $sense_sd + 0.5}] $sense_gate 0.23
label_on BIASN metal1 $biasn_x 14.2


# ---------------------------------------------------------------- BIASP
# XMKI's left column up the left edge on metal2 to XMPC's gate
set biasp_x [expr {$kick_x - $kick_sd}]
set biasp_y 12.8
set biasp_top [expr {[row_y 10] + $gate_y}]
via1 $biasp_x $biasp_y
vwire metal2 $biasp_x $biasp_y $biasp_top
hwire metal2 $biasp_x 6.0 $biasp_top
via1 6.0 $biasp_top
label_on BIASP metal2 $biasp_x 20.0


# ---------------------------------------------------------------- CLAMP
# XMPC's drain down the right edge on metal2 to XMVF's gate and on to XMDB
set clamp_x 25.9
set clamp_y 1.2
set clamp_top [expr {[row_y 10] + $pad_y}]
hwire metal1 [expr {$stack_x + $pad_x}] $clamp_x $clamp_top 0.42
via1 $clamp_x $clamp_top
vwire metal2 $clamp_x $clamp_y $clamp_top
via1 $clamp_x 9.0
vwire metal1 $clamp_x $follower_gate 9.0
set diode_b_drain [expr {$diode_b_x + $diode_sd}]
hwire metal2 $diode_b_drain $clamp_x $clamp_y
via1 $diode_b_drain $clamp_y
vwire metal1 $diode_b_drain $clamp_y [expr {$diode_y - 0.3}]


# ---------------------------------------------------------------- diodes
# each diode's gate strip joined to its right column
foreach x [list $diode_a_x $diode_b_x] {
    rect metal1 [expr {$x + 3.8}] [expr {$diode_y + 0.1}] [expr {$x + $diode_sd + 0.115}] \
        [expr {$diode_y + 0.735}]
}

# NCLA: XMDA's drain to XMDB's source
hwire metal1 [expr {$diode_a_x + $diode_sd}] [expr {$diode_b_x - $diode_sd}] [expr {$diode_y - 0.3}]


# ---------------------------------------------------------------- VREF
# From the chain's lowest gate strip down to XMVF's middle column
set vref_x 24.0
set vref_y 9.5
vwire metal1 $vref_x $vref_y [expr {[row_y 0] + $gate_y}]
via1 $vref_x $vref_y
hwire metal2 $vref_x $follower_x $vref_y
vwire metal2 $follower_x $follower_y $vref_y
via1 $follower_x $follower_y
label_on VREF metal1 $vref_x 12.0


# ---------------------------------------------------------------- VDD below the well
# XMVF's outer columns joined under the device and taken up the right edge to the ring
set vdd_x 28.3
set vdd_y 1.7
foreach side {-1 1} {
    vwire metal1 [expr {$follower_x + $side * $follower_sd}] $vdd_y $follower_bottom 0.23
}
hwire metal1 [expr {$follower_x - $follower_sd - 0.115}] $vdd_x $vdd_y
vwire metal1 $vdd_x $vdd_y $nring_y0
hwire metal1 $nring_x1 $vdd_x $nring_y0

# Capacitor top plate: metal4 out above the plate, down to metal2 and up to the ring
set plate_x 17.0
set plate_y 13.5
vwire metal4 10.5 [expr {$mim_y + 2.0}] $plate_y 1.0
hwire metal4 10.0 [expr {$plate_x + 0.3}] $plate_y 0.6
via3 $plate_x $plate_y
via2 $plate_x $plate_y
vwire metal2 $plate_x $plate_y $nring_y0
via1 $plate_x $nring_y0
mcon $plate_x $nring_y0


# ---------------------------------------------------------------- substrate ring and VSS
tap_frame mvpsubdiff mvpsubdiffcont 0.3 0.3 [expr {$width - 0.3}] [expr {$height - 0.3}] \
    {left right bottom top}

# XMSN's outer columns joined under the device, and XMDA's source, to the ring's left side
set vss_y 4.3
foreach side {-1 1} {
    vwire metal1 [expr {$sense_x + $side * $sense_sd}] $vss_y $sense_bottom 0.23
}
hwire metal1 0.3 [expr {$sense_x + $sense_sd + 0.115}] $vss_y
hwire metal1 0.3 [expr {$diode_a_x - $diode_sd}] [expr {$diode_y - 0.3}]
label_on VSS metal1 3.0 $vss_y


# ---------------------------------------------------------------- output
file mkdir build/layout/culvref_startup
select top cell
cd build/layout/culvref_startup
writeall force culvref_startup $long_pfet $sense $kick $diode $follower $mim
gds write ../culvref_startup.gds
quit -noprompt
