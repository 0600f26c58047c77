# =============================================================================
# tsense_mirror.tcl  Layout of the core's cascoded PMOS mirror
# =============================================================================

# -----------------------------------------------------------------------------
# Units and floor plan (um)
# -----------------------------------------------------------------------------

set unit_w    10
set unit_l    20
set bias_w    2.5
set casc_w    10     ;# cascode finger, four of them make W 40
set casc_l    2

set slot      22.0   ;# pitch of the mirror row
set track_y0  12.0   ;# first metal2 track above the row
set track     1.0    ;# track pitch, tracks are 0.5 wide
set drain_y   21.5   ;# cascode drain bars
set casc_y    24.0   ;# bottom of the cascode diffusion
set well_gap  1.0    ;# n-wells to the substrate ring
set tap       0.41   ;# tap diffusion width
set clear     0.6    ;# device diffusion to its own tap ring

# Mirror row, one entry a slot: device, source net, drain net. Each leg has
# its upper unit in the left half and its lower unit at the mirrored slot in
# the right half, and sources face outwards in both halves. The 1x leg sits
# next to the centre, between its two partners (8x and output).
set row {
    dummy  vdda   vdda
    mp31   vdda   mp3_1
    mp21   vdda   mp2_1
    mp11   vdda   mp1_1
    mp41   vdda   mp4_1
    mp42   mp4_1  sp4
    mp12   mp1_1  sp1
    mp22   mp2_1  sp2
    mp32   mp3_1  sp3
    dummy  vdda   vdda
}
set tracks {vdda mp3_1 mp2_1 mp1_1 mp4_1 sp4 sp1 sp2 sp3}

# Cascodes above the tracks: name, slot, fingers, source, drain
set cascodes {
    mpc1  3  4  sp1  na
    mpc2  4  4  sp2  pg
    mpc4  5  4  sp4  vgn
    mpc3  6  1  sp3  vbn
}

# -----------------------------------------------------------------------------
# Drawing procedures
# -----------------------------------------------------------------------------

proc um {value} {format %.3f $value}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc frame {layer x1 y1 x2 y2 width} {
    rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
    rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
}

# Tap ring on li, its inner edge on the given box
proc ring {diff contact x1 y1 x2 y2} {
    set t $::tap
    set x1 [expr {$x1 - $t}]
    set y1 [expr {$y1 - $t}]
    set x2 [expr {$x2 + $t}]
    set y2 [expr {$y2 + $t}]
    frame $diff   $x1 $y1 $x2 $y2 $t
    frame locali $x1 $y1 $x2 $y2 $t
    set c [expr {($t - 0.17) / 2}]
    frame $contact [expr {$x1 + $c}] [expr {$y1 + $c}] [expr {$x2 - $c}] [expr {$y2 - $c}] 0.17
}

# li tab from a ring edge at y, with an mcon under a metal1 strip at x
proc tie {x y dir} {
    set y2 [expr {$y + $dir * 0.55}]
    rect locali [expr {$x - 0.2}] [expr {min($y, $y2)}] [expr {$x + 0.2}] [expr {max($y, $y2)}]
    set yc [expr {$y + $dir * 0.35}]
    rect viali [expr {$x - 0.085}] [expr {$yc - 0.085}] [expr {$x + 0.085}] [expr {$yc + 0.085}]
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc strip {x y1 y2} {
    rect metal1 [expr {$x - 0.15}] [expr {min($y1, $y2)}] [expr {$x + 0.15}] [expr {max($y1, $y2)}]
}

# Kit device with its diffusion's lower left corner at x0 y0. The generator
# puts the lower left corner of its n-well on the box, 0.18 left of the
# diffusion and 0.50 (gate contact below) or 0.31 (above) under it.
proc device {name w l nf gate x0 y0} {
    if {$gate eq "below"} {
        set contacts {topc 0 botc 1}
        set dy 0.50
    } else {
        set contacts {topc 1 botc 0}
        set dy 0.31
    }
    set x [um [expr {$x0 - 0.18}]]
    set y [um [expr {$y0 - $dy}]]
    box values $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 $name w $w l $l nf $nf guard 0 {*}$contacts
}

# Centre of source-drain strip k
proc strip_x {l x0 k} {expr {$x0 + 0.145 + $k * ($l + 0.29)}}

proc track_y {net} {
    expr {$::track_y0 + $::track * [lsearch -exact $::tracks $net] + 0.25}
}

# -----------------------------------------------------------------------------
# Top cell
# -----------------------------------------------------------------------------

units microns
snap internal
load tsense_mirror
box values 0 0 0 0

set slots  [expr {[llength $row] / 3}]
set length [expr {$slot * $slots}]
set row_x1 0.5
set row_x2 [expr {$length - 0.5}]

# -----------------------------------------------------------------------------
# Mirror row
# -----------------------------------------------------------------------------

set index 0
set dummies 0
foreach {name source drain} $row {
    set w [expr {[string match mp3* $name] ? $bias_w : $unit_w}]
    set x0 [expr {$slot * $index + ($slot - $unit_l - 0.58) / 2}]
    if {$name eq "dummy"} {
        set name dummy[incr dummies]
    }
    device $name $w $unit_l 1 below $x0 0

    set left  [strip_x $unit_l $x0 0]
    set right [strip_x $unit_l $x0 1]
    if {$index < $slots / 2} {
        set nets [list $left $source $right $drain]
    } else {
        set nets [list $left $drain $right $source]
    }
    foreach {x net} $nets {
        set y [track_y $net]
        strip $x 0.2 [expr {$y + 0.25}]
        via1 $x $y
        if {$net eq "vdda"} {
            tie $x [expr {$unit_w + $clear + $tap}] 1
        }
    }

    # gate to pg, or a dummy's to its own source
    if {[string match dummy* $name]} {
        rect metal1 [expr {$left - 0.15}] -0.435 [expr {$x0 + 0.6}] 0.3
    } else {
        set xc [expr {$x0 + $unit_l / 2.0 + 0.29}]
        rect metal1 [expr {$xc - 2}] -0.95 [expr {$xc + 2}] -0.205
    }
    incr index
}

# gate bus and tracks
rect metal1 $row_x1 -1.5 $row_x2 -0.95
foreach net $tracks {
    set y [track_y $net]
    rect metal2 $row_x1 [expr {$y - 0.25}] $row_x2 [expr {$y + 0.25}]
}

# shared n-well and tap ring on vdda
set ring_x1 [expr {($slot - $unit_l - 0.58) / 2 - $clear}]
set ring_x2 [expr {$length - $ring_x1}]
ring mvnsubdiff mvnsubdiffcont $ring_x1 -1.1 $ring_x2 [expr {$unit_w + $clear}]
set well_x1 [expr {$ring_x1 - $tap - 0.35}]
set well_x2 [expr {$ring_x2 + $tap + 0.35}]
rect nwell $well_x1 -1.85 $well_x2 [expr {$unit_w + $clear + $tap + 0.35}]

# -----------------------------------------------------------------------------
# Cascodes, each in an n-well of its own on its source
# -----------------------------------------------------------------------------

set casc_top [expr {$casc_y + $casc_w}]
foreach {name index nf source drain} $cascodes {
    set dx [expr {$nf * $casc_l + ($nf + 1) * 0.29}]
    set x0 [expr {$slot * ($index + 0.5) - $dx / 2}]
    device $name $casc_w $casc_l $nf above $x0 $casc_y

    set ring_y1 [expr {$casc_y - $clear}]
    set ring_y2 [expr {$casc_top + 0.9}]
    ring mvnsubdiff mvnsubdiffcont [expr {$x0 - $clear}] $ring_y1 [expr {$x0 + $dx + $clear}] $ring_y2
    set margin [expr {$clear + $tap + 0.35}]
    rect nwell [expr {$x0 - $margin}] [expr {$casc_y - $margin}] \
        [expr {$x0 + $dx + $margin}] [expr {$ring_y2 + $tap + 0.35}]

    # sources down to their track, drains to a bar of their own
    set drains {}
    for {set k 0} {$k <= $nf} {incr k} {
        set x [strip_x $casc_l $x0 $k]
        if {$k % 2 == 0} {
            set y [track_y $source]
            strip $x [expr {$casc_top - 0.2}] [expr {$y - 0.25}]
            via1 $x $y
        } else {
            strip $x [expr {$casc_top - 0.2}] $drain_y
            via1 $x [expr {$drain_y + 0.25}]
            lappend drains $x
        }
    }
    tie [strip_x $casc_l $x0 0] [expr {$ring_y1 - $tap}] -1
    set bar_x1 [expr {[lindex $drains 0] - 0.3}]
    set bar_x2 [expr {[lindex $drains end] + 0.3}]

    # loop diode, drain down to the gate bus at the centre of the row
    if {$drain eq "pg"} {
        set drop [expr {$length / 2}]
        set bar_x2 [expr {$drop + 0.3}]
        strip $drop -1.5 [expr {$drain_y + 0.5}]
        via1 $drop [expr {$drain_y + 0.25}]
    }
    rect metal2 $bar_x1 $drain_y $bar_x2 [expr {$drain_y + 0.5}]
    set bar($drain) [list $bar_x1 $drain_y]

    # gate bar up to the vbp bus
    rect metal1 [expr {$x0 + 0.3}] [expr {$casc_top + 0.205}] \
        [expr {$x0 + $dx - 0.3}] [expr {$casc_top + 0.625}]
    via1 [expr {$x0 + $dx / 2}] [expr {$casc_top + 0.415}]
}
rect metal2 $row_x1 [expr {$casc_top + 0.165}] $row_x2 [expr {$casc_top + 0.665}]

# -----------------------------------------------------------------------------
# Substrate ring on vssa
# -----------------------------------------------------------------------------

set sub_x1 [expr {$well_x1 - $well_gap}]
set sub_x2 [expr {$well_x2 + $well_gap}]
set sub_y1 [expr {-1.85 - $well_gap}]
set sub_y2 [expr {$casc_top + 0.9 + $tap + 0.35 + $well_gap}]
ring mvpsubdiff mvpsubdiffcont $sub_x1 $sub_y1 $sub_x2 $sub_y2
set x1 [expr {$sub_x1 - 0.91}]
set y1 [expr {$sub_y1 - 0.91}]
set x2 [expr {$sub_x2 + 0.91}]
set y2 [expr {$sub_y2 + 0.91}]
frame locali $x1 $y1 $x2 $y2 0.8
frame viali  [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}] 0.17
frame metal1 [expr {$x1 + 0.03}] [expr {$y1 + 0.03}] [expr {$x2 - 0.03}] [expr {$y2 - 0.03}] 0.31

# -----------------------------------------------------------------------------
# Ports in the order of the schematic, then the probed nets
# -----------------------------------------------------------------------------

set labels [list \
    vdda  metal2 $row_x1 [expr {[track_y vdda] - 0.25}] \
    vssa  metal1 [expr {$x1 + 0.03}] [expr {$y1 + 0.03}] \
    pg    metal1 $row_x1 -1.5 \
    vbp   metal2 $row_x1 [expr {$casc_top + 0.165}] \
    na    metal2 {*}$bar(na) \
    vbn   metal2 {*}$bar(vbn) \
    vgn   metal2 {*}$bar(vgn)]
foreach net [lrange $tracks 1 end] {
    lappend labels $net metal2 [expr {$row_x2 - 0.2}] [expr {[track_y $net] - 0.25}]
}

set index 0
foreach {net layer x y} $labels {
    box values [um $x] [um $y] [um [expr {$x + 0.2}]] [um [expr {$y + 0.2}]]
    label $net c $layer
    if {[incr index] <= 7} {
        port make $index
    }
}

select top cell
puts "tsense_mirror size [box size] um"
writeall force
gds write $env(LAYOUT_GDS)
quit -noprompt
