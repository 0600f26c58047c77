# =============================================================================
# tsense_legs.tcl  Layout of the core's cascode bias and NMOS sinks
# =============================================================================

source [file join [file dirname [info script]] draw.tcl]

# -----------------------------------------------------------------------------
# Floor plan (um)
# -----------------------------------------------------------------------------

set slot       22.0   ;# pitch of the matched rows
set slot_x0    0.71   ;# diffusion of the first slot
set unit_w     24
set unit_l     20
set track      1.0    ;# track pitch, tracks are 0.5 wide
set tap        0.41   ;# ring tap width
set clear      0.6    ;# device diffusion to its own tap ring
set margin     1.36   ;# device diffusion to the edge of its n-well
set spine_x    -1.0   ;# vgn strap joining the channels
set track_x1   0.3
set track_x2   153.5
set sub_x1     -2.0   ;# inner edges of the substrate ring
set sub_x2     154.5

# -----------------------------------------------------------------------------
# Matched NMOS rows
# -----------------------------------------------------------------------------

# Row k holds unit k of every six-unit stack (unit 1 on vssa) between two
# dummies. Rows 2, 4 and 6 are rows 1, 3 and 5 reversed, so every stack has
# its centroid on the centre slot, and every unit has a W 24 neighbour on
# both sides.
set nmos_rows {
    {mnda      mns_dis   mns_tilt  mndb      mns_cmp}
    {mns_cmp   mndb      mns_tilt  mns_dis   mnda}
    {mns_dis   mndb      mns_cmp   mnda      mns_tilt}
    {mns_tilt  mnda      mns_cmp   mndb      mns_dis}
    {mndb      mns_cmp   mns_dis   mns_tilt  mnda}
    {mnda      mns_tilt  mns_dis   mns_cmp   mndb}
}
set stack_drain {mnda snd  mndb snd  mns_dis sn_dis  mns_tilt sn_tilt  mns_cmp sn_cmp}

# -----------------------------------------------------------------------------
# Bias and cascode row
# -----------------------------------------------------------------------------

# Name, kind, W, L, x of the diffusion (of the cell for a pnp), source,
# drain and gate. Every strip that falls from this row into channel 6
# stands at least 0.6 from the strips that rise there from row 6, which the
# check below enforces.
set bias_row {
    qbn        pnp   -     -    0.71    vbe      -     -
    qbs        pnp   -     -    9.41    vbs      -     -
    mbn        nfet  1     9    18.11   vbe      vbn   vbn
    mbs        nfet  1     9    29.69   vbs      vbp   vbn
    mbc        nfet  0.42  13   41.27   vssa     vbc   vbc
    dummy      nfet  12    2    66.2    -        -     -
    mnsc_dis   nfet  12    2    70.2    sn_dis   idis  vbc
    mndc1      nfet  12    2    74.2    snd      vgn   vbc
    mndc2      nfet  12    2    78.2    snd      vgn   vbc
    mnsc_tilt  nfet  12    2    82.2    sn_tilt  vhi   vbc
    mnsc_cmp   nfet  12    2    86.2    sn_cmp   icmp  vbc
    dummy      nfet  12    2    90.2    -        -     -
    mbp        pfet  0.88  20   96.14   vdda     vbp   vbp
    mbcp       pfet  0.88  20   118.72  vdda     vbc   vbp
}
set pfet_x1 96.14
set pfet_x2 139.3

# -----------------------------------------------------------------------------
# Channels
# -----------------------------------------------------------------------------

# Channel k runs above row k and channel 0 under row 1. Each holds a
# substrate tap strip and the tracks below, lowest first.
set channels {
    0  {}
    1  {vgn mnda_1 mndb_1 mns_dis_1 mns_tilt_1 mns_cmp_1}
    2  {vgn mnda_2 mndb_2 mns_dis_2 mns_tilt_2 mns_cmp_2}
    3  {vgn mnda_3 mndb_3 mns_dis_3 mns_tilt_3 mns_cmp_3}
    4  {vgn mnda_4 mndb_4 mns_dis_4 mns_tilt_4 mns_cmp_4}
    5  {vgn mnda_5 mndb_5 mns_dis_5 mns_tilt_5 mns_cmp_5}
    6  {vgn snd sn_dis sn_tilt sn_cmp vbe vbs vdda}
    7  {vbc vbn vbp vgn idis vhi icmp}
}

# -----------------------------------------------------------------------------
# Local helpers
# -----------------------------------------------------------------------------

proc track_y {channel net} {
    set index [lsearch -exact [dict get $::channels $channel] $net]
    if {$index < 0} {
        error "no track for $net in channel $channel"
    }
    expr {$::track_y0($channel) + $index * $::track + 0.25}
}

# Kit MOS with its diffusion's lower left corner at x y, gate contact on top
proc device {kind name w l x y} {
    if {$kind eq "pfet"} {
        set x [expr {$x - 0.18}]
        set y [expr {$y - 0.31}]
    } else {
        set y [expr {$y - 0.13}]
    }
    kit_device ${kind}_g5v0d10v5 $name $x $y w $w l $l nf 1 guard 0 topc 1 botc 0
}

# Left strip down to its track in the channel below, or to the tap strip
# for vssa; drain strip and gate up to the channel above.
proc unit {kind name w l x y0 below above gate} {
    set top   [expr {$y0 + $w}]
    set left  [expr {$x + 0.145}]
    set right [expr {$x + $l + 0.435}]
    set under [expr {$::row - 1}]
    device $kind $name $w $l $x $y0

    if {$below eq "vssa"} {
        strap $left [expr {$::tap_y($under) - 0.2}] [expr {$top - 0.07}]
        mcon $left $::tap_y($under)
    } else {
        set y [track_y $under $below]
        strap $left [expr {$y - 0.25}] [expr {$top - 0.07}]
        via1 $left $y
    }

    # drain strip steps out of the diffusion to pass the gate contact
    set jog [expr {$right + 0.245}]
    set y [track_y $::row $above]
    rect metal1 [expr {$right - 0.115}] [expr {$y0 + 0.07}] [expr {$jog + 0.15}] [expr {$top - 0.07}]
    strap $jog [expr {$y0 + 0.07}] [expr {$y + 0.25}]
    via1 $jog $y

    set xc [expr {$x + $l / 2.0 + 0.29}]
    set y [track_y $::row $gate]
    strap $xc [expr {$top + 0.2}] [expr {$y + 0.25}]
    via1 $xc $y
}

# Dummy with gate, source and drain on the tap strip below
proc dummy {name w l x y0} {
    set top   [expr {$y0 + $w}]
    set left  [expr {$x + 0.145}]
    set right [expr {$x + $l + 0.435}]
    set under [expr {$::row - 1}]
    device nfet $name $w $l $x $y0
    foreach strip [list $left $right] {
        strap $strip [expr {$::tap_y($under) - 0.2}] [expr {$top - 0.07}]
        mcon $strip $::tap_y($under)
    }
    rect metal1 [expr {$left - 0.15}] [expr {$top - 0.3}] [expr {$x + 0.6}] [expr {$top + 0.39}]
}

# Kit pnp with its cell's lower left corner at x y. The base is tied to the
# collector ring, whose upper side rises to the tap strip above the row,
# and the emitter falls to its track in the channel below.
proc pnp {name x y emitter} {
    kit_device pnp_05v5_W3p40L3p40 $name $x $y
    rect locali [expr {$x + 3.0}] [expr {$y + 0.5}] [expr {$x + 3.7}] [expr {$y + 1.1}]

    set xc [expr {$x + 3.35}]
    set y1 [track_y [expr {$::row - 1}] $emitter]
    strap $xc [expr {$y1 - 0.25}] [expr {$y + 3.35}]
    via1 $xc $y1

    rect locali [expr {$x + 0.13}] [expr {$y + 6.075}] [expr {$x + 6.57}] [expr {$y + 6.57}]
    rect viali  [expr {$x + 0.5}]  [expr {$y + 6.17}]  [expr {$x + 6.2}]  [expr {$y + 6.46}]
    rect metal1 [expr {$x + 0.4}]  [expr {$y + 6.11}]  [expr {$x + 6.3}]  [expr {$y + 6.52}]
    strap $xc [expr {$y + 6.3}] [expr {$::tap_y($::row) + 0.2}]
    mcon $xc $::tap_y($::row)
}

# -----------------------------------------------------------------------------
# Heights
# -----------------------------------------------------------------------------

set y 0.0
foreach row {1 2 3 4 5 6 7} {
    set channel [expr {$row - 1}]
    set tap_y($channel)    [expr {$y + 0.7}]
    set track_y0($channel) [expr {$y + 1.6}]
    set y [expr {$y + 2.0 + [llength [dict get $channels $channel]] * $track}]
    if {$row == 7} {
        set row_y(7) [expr {$y + $margin}]
        set y [expr {$row_y(7) + 12 + 0.9 + $tap + 0.35}]
    } else {
        set row_y($row) [expr {$y + 0.13}]
        set y [expr {$row_y($row) + $unit_w + 0.44}]
    }
}
set tap_y(7)    [expr {$y + 0.7}]
set track_y0(7) [expr {$y + 1.6}]
set sub_y1 0.0
set sub_y2 [expr {$y + 2.0 + [llength [dict get $channels 7]] * $track}]

# Strips rising from row 6 into channel 6
set risers {}
foreach stack [lindex $nmos_rows 5] column {1 2 3 4 5} {
    set x [expr {$slot_x0 + $column * $slot}]
    lappend risers [expr {$x + $unit_l / 2.0 + 0.29}] [expr {$x + $unit_l + 0.68}]
}
foreach {name kind w l x source drain gate} $bias_row {
    set falls [expr {$kind eq "pnp" ? [list [expr {$x + 3.35}]] : [list [expr {$x + 0.145}]]}]
    if {$name eq "dummy"} {
        lappend falls [expr {$x + $l + 0.435}]
    }
    foreach fall $falls {
        foreach rise $risers {
            if {abs($fall - $rise) < 0.6} {
                error "$name falls at $fall, within 0.6 of a riser at $rise"
            }
        }
    }
}

# -----------------------------------------------------------------------------
# Top cell
# -----------------------------------------------------------------------------

units microns
snap internal
load tsense_legs
box values 0 0 0 0

# -----------------------------------------------------------------------------
# NMOS rows
# -----------------------------------------------------------------------------

set dummies 0
foreach order $nmos_rows row {1 2 3 4 5 6} {
    set y0 $row_y($row)
    dummy dummy[incr dummies] $unit_w $unit_l $slot_x0 $y0
    foreach stack $order column {1 2 3 4 5} {
        set x [expr {$slot_x0 + $column * $slot}]
        set below [expr {$row == 1 ? "vssa" : "${stack}_[expr {$row - 1}]"}]
        set above [expr {$row == 6 ? [dict get $stack_drain $stack] : "${stack}_$row"}]
        unit nfet $stack$row $unit_w $unit_l $x $y0 $below $above vgn
    }
    dummy dummy[incr dummies] $unit_w $unit_l [expr {$slot_x0 + 6 * $slot}] $y0
}

# -----------------------------------------------------------------------------
# Bias and cascode row
# -----------------------------------------------------------------------------

set row 7
foreach {name kind w l x source drain gate} $bias_row {
    if {$kind eq "pnp"} {
        pnp $name $x [expr {$row_y(7) - 0.13}] $source
    } elseif {$name eq "dummy"} {
        dummy dummy[incr dummies] $w $l $x $row_y(7)
    } else {
        unit $kind $name $w $l $x $row_y(7) $source $drain $gate
    }
}

# n-well and tap ring of the two pfets on vdda, tied where their sources
# fall through the ring
set ring_y1 [expr {$row_y(7) - $clear}]
set ring_y2 [expr {$row_y(7) + 0.88 + 0.9}]
tap_ring mvnsubdiff mvnsubdiffcont [expr {$pfet_x1 - $clear}] $ring_y1 \
    [expr {$pfet_x2 + $clear}] $ring_y2 $tap
rect nwell [expr {$pfet_x1 - $margin}] [expr {$ring_y1 - $tap - 0.35}] \
    [expr {$pfet_x2 + $margin}] [expr {$ring_y2 + $tap + 0.35}]
foreach {name kind w l x source drain gate} $bias_row {
    if {$kind eq "pfet"} {
        mcon [expr {$x + 0.145}] [expr {$ring_y1 - $tap / 2}]
    }
}

# -----------------------------------------------------------------------------
# Tap strips, tracks and the vgn spine
# -----------------------------------------------------------------------------

# The strip above the bias row stops 1.2 short of the pfet well. The NMOS
# rows are 24 high, so channels 1 to 5 take a second strip just under the
# next row, which keeps every n-diffusion within 15 of a tap.
foreach channel {0 1 2 3 4 5 6 7} {
    set x2 [expr {$channel == 7 ? $pfet_x1 - $margin - 1.2 : $sub_x2 + 0.2}]
    tap_strip mvpsubdiff mvpsubdiffcont [expr {$sub_x1 - 0.2}] $x2 $tap_y($channel)
}
foreach channel {1 2 3 4 5} {
    set y [expr {$row_y([expr {$channel + 1}]) - 0.9}]
    tap_strip mvpsubdiff mvpsubdiffcont [expr {$sub_x1 - 0.2}] [expr {$sub_x2 + 0.2}] $y
}

foreach {channel nets} $channels {
    foreach net $nets {
        set y [track_y $channel $net]
        if {$net eq "vgn"} {
            bar $y [expr {$spine_x - 0.3}] $track_x2
            via1 $spine_x $y
            lappend spine $y
        } else {
            bar $y $track_x1 $track_x2
        }
    }
}
strap $spine_x [expr {[lindex $spine 0] - 0.25}] [expr {[lindex $spine end] + 0.25}]

# -----------------------------------------------------------------------------
# Substrate ring on vssa
# -----------------------------------------------------------------------------

tap_ring mvpsubdiff mvpsubdiffcont $sub_x1 $sub_y1 $sub_x2 $sub_y2 $tap
set x1 [expr {$sub_x1 - 0.91}]
set y1 [expr {$sub_y1 - 0.91}]
set x2 [expr {$sub_x2 + 0.91}]
set y2 [expr {$sub_y2 + 0.91}]
frame locali $x1 $y1 $x2 $y2 0.8
frame viali  [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}] 0.17
frame metal1 [expr {$x1 + 0.03}] [expr {$y1 + 0.03}] [expr {$x2 - 0.03}] [expr {$y2 - 0.03}] 0.31

# -----------------------------------------------------------------------------
# Ports in the order of the schematic, then the inner nets
# -----------------------------------------------------------------------------

set ports {vdda vssa vgn vbn vbp idis vhi icmp}
set labelled {}
set index 0
foreach net $ports {
    if {$net eq "vssa"} {
        pin vssa metal1 [expr {$x1 + 0.08}] [expr {$y1 + 0.08}]
    } else {
        foreach {channel nets} $channels {
            if {$net in $nets} break
        }
        pin $net metal2 [expr {$track_x2 - 0.3}] [expr {[track_y $channel $net] - 0.1}]
    }
    port make [incr index]
    lappend labelled $net
}
foreach {channel nets} $channels {
    foreach net $nets {
        if {$net ni $labelled} {
            pin $net metal2 [expr {$track_x2 - 0.3}] [expr {[track_y $channel $net] - 0.1}]
            lappend labelled $net
        }
    }
}

select top cell
puts "tsense_legs size [box size] um"
gds write $env(LAYOUT_GDS)
quit -noprompt
