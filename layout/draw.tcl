# =============================================================================
# draw.tcl  Drawing primitives shared by the leaf layouts
# =============================================================================

# Coordinates are in um. These procedures only paint, and each leaf script
# places and connects its own devices.

proc um {value} {format %.3f $value}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# -----------------------------------------------------------------------------
# Contacts
# -----------------------------------------------------------------------------

# A via1 of 0.32 leaves 0.085 of metal1 and metal2 on every side of its
# 0.15 cut. Where a strap or track ends on the via, the 0.26 minimum leaves
# 0.055 on two adjacent sides, which via.5a and m2.5 reject.
proc via1 {x y} { square via1 $x $y 0.32 }
proc via2 {x y} { square via2 $x $y 0.40 }
proc mcon {x y} { square viali $x $y 0.17 }

# -----------------------------------------------------------------------------
# Frames, rings and straps
# -----------------------------------------------------------------------------

proc frame {layer x1 y1 x2 y2 width} {
    rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
    rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
}

# Tap ring of the given width outside the box x1 y1 x2 y2, with li on the
# diffusion and one row of contacts down its middle
proc tap_ring {diff contact x1 y1 x2 y2 width} {
    set x1 [expr {$x1 - $width}]
    set y1 [expr {$y1 - $width}]
    set x2 [expr {$x2 + $width}]
    set y2 [expr {$y2 + $width}]
    frame $diff   $x1 $y1 $x2 $y2 $width
    frame locali $x1 $y1 $x2 $y2 $width
    set inset [expr {($width - 0.17) / 2}]
    frame $contact [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
        [expr {$x2 - $inset}] [expr {$y2 - $inset}] 0.17
}

# Tap strip centred on y from x1 to x2, with li and a row of contacts
proc tap_strip {diff contact x1 x2 y} {
    rect $diff    $x1 [expr {$y - 0.3}]  $x2 [expr {$y + 0.3}]
    rect $contact [expr {$x1 + 0.3}] [expr {$y - 0.15}] [expr {$x2 - 0.3}] [expr {$y + 0.15}]
    rect locali   $x1 [expr {$y - 0.2}]  $x2 [expr {$y + 0.2}]
}

# Vertical and horizontal metal straps of a given width
proc strap {x y1 y2 {width 0.3} {layer metal1}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc bar {y x1 x2 {width 0.5} {layer metal2}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# -----------------------------------------------------------------------------
# Kit devices and labels
# -----------------------------------------------------------------------------

# The generators place a new cell with its lower left corner on the box.
proc kit_device {kind name x y args} {
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__$kind $name {*}$args
}

proc pin {net layer x y} {
    box values [um $x] [um $y] [um [expr {$x + 0.2}]] [um [expr {$y + 0.2}]]
    label $net c $layer
}
