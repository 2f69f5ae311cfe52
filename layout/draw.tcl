# Drawing helpers for the leaves' layout scripts, coordinates in um on the 5 nm grid (Magic's
# internal unit here)

proc um {value} { return [expr {int(round($value * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer x1 x2 y {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square metal1 $x $y 0.5
    square metal2 $x $y 0.5
    square via1 $x $y 0.3
}

proc via2 {x y} {
    square metal2 $x $y 0.5
    square metal3 $x $y 0.5
    square via2 $x $y 0.32
}

proc via3 {x y} {
    square metal3 $x $y 0.6
    square metal4 $x $y 0.6
    square via3 $x $y 0.32
}

proc mcon {x y} {
    square locali $x $y 0.33
    square metal1 $x $y 0.35
    square mcon $x $y 0.17
}

proc label_on {text layer x y} {
    square $layer $x $y 0.3
    box values [um $x] [um $y] [um $x] [um $y]
    label $text c $layer
}

# One cell per device size from the kit's generator, then placed by its origin. A leaf that
# sets cell_prefix gets its cells renamed with it, so that no two leaves share a cell name when
# the macro is assembled.
proc device {gencell args} {
    box values 0 0 0 0
    magic::gencell sky130::$gencell generated {*}$args
    set def [instance list celldef generated]
    select cell generated
    delete
    if {[info exists ::cell_prefix]} {
        cellname rename $def ${::cell_prefix}_$def
        set def ${::cell_prefix}_$def
    }
    return $def
}

proc place {def name x y {orient 0}} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $def $orient child 0 0
    identify $name
}

# A tap ring inside the box from x0 y0 to x1 y1: 1 um of diffusion, local interconnect and
# metal1 at the given inner and outer offsets from the box's edge, and 0.17 um contacts and
# mcons at contact_in.
proc tap_ring {diff cont x0 y0 x1 y1 {local {0.1 0.95}} {metal {0.05 0.65}} {contact_in 0.26}} {
    foreach {layer in out} [list $diff 0.0 1.0 locali {*}$local metal1 {*}$metal] {
        set a [expr {$x0 + $in}]
        set b [expr {$y0 + $in}]
        set c [expr {$x1 - $in}]
        set d [expr {$y1 - $in}]
        set w [expr {$out - $in}]
        rect $layer $a $b $c [expr {$b + $w}]
        rect $layer $a [expr {$d - $w}] $c $d
        rect $layer $a $b [expr {$a + $w}] $d
        rect $layer [expr {$c - $w}] $b $c $d
    }
    foreach layer [list $cont mcon] {
        set a [expr {$x0 + $contact_in}]
        set b [expr {$y0 + $contact_in}]
        set c [expr {$x1 - $contact_in}]
        set d [expr {$y1 - $contact_in}]
        rect $layer $a $b $c [expr {$b + 0.17}]
        rect $layer $a [expr {$d - 0.17}] $c $d
        rect $layer $a $b [expr {$a + 0.17}] $d
        rect $layer [expr {$c - 0.17}] $b $c $d
    }
}
