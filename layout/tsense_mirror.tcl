# =============================================================================
# tsense_mirror.tcl  Layout of the core's cascoded PMOS mirror
# =============================================================================

source [file join [file dirname [info script]] draw.tcl]

# -----------------------------------------------------------------------------
# Units and floor plan (um)
# -----------------------------------------------------------------------------

set unit_l    20
set unit_w    10     ;# tallest unit
set casc_l    2
set casc_w    10     ;# cascode finger

set slot      22.0   ;# pitch of the mirror row
set track_y0  12.0   ;# first metal2 track above the row
set track     1.0    ;# track pitch, tracks are 0.5 wide
set tap       0.41   ;# tap diffusion width
set clear     0.6    ;# device diffusion to its own tap ring
set well_gap  1.0    ;# n-wells to the substrate ring

# Mirror row, one entry a slot: device, W, source net, drain net. Each leg
# has its upper units in the left half and its lower units at the mirrored
# slots of the right half, and sources face outwards in both halves. The
# charge leg's middle unit takes the centre slot. The row is symmetric in
# its widths: every charge unit stands between two W 10 units, and every
# other matched unit between one W 10 unit and one charge unit. The
# quarter-width bias units stand outside the dummies.
set row {
    mp31   2.5    vdda    mp3_1
    dummy  10     vdda    vdda
    mp21   10     vdda    mp2_1
    mpch1  7.6    vdda    mpch_1
    mp11   10     vdda    mp1_1
    mp41   10     vdda    mp4_1
    mpch2  7.6    mpch_1  mpch_2
    mp42   10     mp4_1   sp4
    mp12   10     mp1_1   sp1
    mpch3  7.6    mpch_2  sch
    mp22   10     mp2_1   sp2
    dummy  10     vdda    vdda
    mp32   2.5    mp3_1   sp3
}
set tracks {vdda mp3_1 mp2_1 mpch_1 mp1_1 mpch_2 mp4_1 sp4 sp1 sch sp2 sp3}

# Cascodes above the tracks: name, slot, fingers, source, drain
set cascodes {
    mpc1   2   4  sp1  na
    mpchc  4   2  sch  ichg
    mpc2   6   4  sp2  pg
    mpc4   8   4  sp4  vgn
    mpc3   10  1  sp3  vbn
}

# -----------------------------------------------------------------------------
# Local helpers
# -----------------------------------------------------------------------------

# Kit pfet with its diffusion's lower left corner at x0 y0. The generator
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
    kit_device pfet_g5v0d10v5 $name [expr {$x0 - 0.18}] [expr {$y0 - $dy}] \
        w $w l $l nf $nf guard 0 {*}$contacts
}

# Centre of source-drain strip k
proc strip_x {l x0 k} {expr {$x0 + 0.145 + $k * ($l + 0.29)}}

proc track_y {net} {
    expr {$::track_y0 + $::track * [lsearch -exact $::tracks $net] + 0.25}
}

# li tab from a ring edge at y, with an mcon under a metal1 strap at x
proc tie {x y dir} {
    set y2 [expr {$y + $dir * 0.55}]
    rect locali [expr {$x - 0.2}] $y [expr {$x + 0.2}] $y2
    mcon $x [expr {$y + $dir * 0.35}]
}

# -----------------------------------------------------------------------------
# Top cell
# -----------------------------------------------------------------------------

units microns
snap internal
load tsense_mirror
box values 0 0 0 0

set slots   [expr {[llength $row] / 4}]
set length  [expr {$slot * $slots}]
set row_x1  0.5
set row_x2  [expr {$length - 0.5}]
set tracks_top [expr {$track_y0 + $track * [llength $tracks]}]
set drain_y [expr {$tracks_top + 0.5}]
set casc_y  [expr {$drain_y + 2.5}]

# -----------------------------------------------------------------------------
# Mirror row
# -----------------------------------------------------------------------------

set index 0
set dummies 0
foreach {name w source drain} $row {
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
        strap $x 0.2 [expr {$y + 0.25}]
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
    bar [track_y $net] $row_x1 $row_x2
}

# shared n-well and tap ring on vdda
set ring_x1 [expr {($slot - $unit_l - 0.58) / 2 - $clear}]
set ring_x2 [expr {$length - $ring_x1}]
tap_ring mvnsubdiff mvnsubdiffcont $ring_x1 -1.1 $ring_x2 [expr {$unit_w + $clear}] $tap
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
    tap_ring mvnsubdiff mvnsubdiffcont [expr {$x0 - $clear}] $ring_y1 [expr {$x0 + $dx + $clear}] $ring_y2 $tap
    set margin [expr {$clear + $tap + 0.35}]
    rect nwell [expr {$x0 - $margin}] [expr {$casc_y - $margin}] \
        [expr {$x0 + $dx + $margin}] [expr {$ring_y2 + $tap + 0.35}]

    # sources down to their track, drains to a bar of their own
    set drains {}
    for {set k 0} {$k <= $nf} {incr k} {
        set x [strip_x $casc_l $x0 $k]
        if {$k % 2 == 0} {
            set y [track_y $source]
            strap $x [expr {$casc_top - 0.2}] [expr {$y - 0.25}]
            via1 $x $y
        } else {
            strap $x [expr {$casc_top - 0.2}] $drain_y
            via1 $x [expr {$drain_y + 0.25}]
            lappend drains $x
        }
    }
    tie [strip_x $casc_l $x0 0] [expr {$ring_y1 - $tap}] -1
    set bar_x1 [expr {[lindex $drains 0] - 0.3}]
    set bar_x2 [expr {[lindex $drains end] + 0.3}]

    # Loop diode, drain down to the gate bus in the gap right of the centre
    # unit, so that no wire crosses a matched gate.
    if {$drain eq "pg"} {
        set drop [expr {$slot * ($slots / 2 + 1)}]
        set bar_x2 [expr {max($bar_x2, $drop + 0.3)}]
        set bar_x1 [expr {min($bar_x1, $drop - 0.3)}]
        strap $drop -1.5 [expr {$drain_y + 0.5}]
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
tap_ring mvpsubdiff mvpsubdiffcont $sub_x1 $sub_y1 $sub_x2 $sub_y2 $tap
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
    vgn   metal2 {*}$bar(vgn) \
    ichg  metal2 {*}$bar(ichg)]
foreach net [lrange $tracks 1 end] {
    lappend labels $net metal2 [expr {$row_x2 - 0.2}] [expr {[track_y $net] - 0.25}]
}

set index 0
foreach {net layer x y} $labels {
    pin $net $layer $x $y
    if {[incr index] <= 8} {
        port make $index
    }
}

select top cell
puts "tsense_mirror size [box size] um"
gds write $env(LAYOUT_GDS)
quit -noprompt
