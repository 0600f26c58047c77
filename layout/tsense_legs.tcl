# =============================================================================
# tsense_legs.tcl  Layout of the core's cascode bias, sinks and charge leg
# =============================================================================

# -----------------------------------------------------------------------------
# Cascode bias branches
# -----------------------------------------------------------------------------

# Name, kind, W, L, drain, gate and source. These devices share one row with
# the sink cascodes, the pnps and nfets at its left end and the pfets in an
# n-well on vdda at its right end.
set bias {
    mbn    nfet  1     9    vbn    vbn   vbe
    mbs    nfet  1     9    vbp    vbn   vbs
    mbc    nfet  0.42  13   vbc    vbc   vssa
    mbp    pfet  0.88  20   vbp    vbp   vdda
    mbcp   pfet  0.88  20   vbc    vbp   vdda
}
set cascode_gate vbc

# pnps of the vbn and vbs branches: name and emitter
set pnps {qbn vbe  qbs vbs}

# PMOS cascodes of W 10 L 2, each in a well on its own source: name, drain
# and source
set pmos_cascodes {
    mpdc   vgp2  sd
    mpchc  ichg  sch
}

# -----------------------------------------------------------------------------
# Matched groups
# -----------------------------------------------------------------------------

# Stacks of three W 12 L 20 units and their drains. Row k holds unit k of
# every stack, with a dummy (-) in the centre column, which puts the centroid
# of every sink and of the diode on the centre of the block.
set stacks {mnda snd  mndb snd  mns_p2 sn_p2  mns_dis sn_dis  mns_tilt sn_tilt  mns_cmp sn_cmp}
set nmos_rows {
    {mnda    mns_p2   mns_tilt - mns_cmp mns_dis  mndb}
    {mns_dis mns_tilt mnda     - mndb    mns_cmp  mns_p2}
    {mns_cmp mnda     mns_p2   - mns_dis mndb     mns_tilt}
}

# Sink cascodes in units of W 12 L 2: name, width, source, drain
set nmos_cascodes {
    mnsc_p2    12  sn_p2    vgp2
    mnsc_dis   12  sn_dis   idis
    mndc       24  snd      vgn
    mnsc_tilt  12  sn_tilt  vhi
    mnsc_cmp   12  sn_cmp   icmp
}

# Second PMOS diode and charge leg in fingers of W 14 L 20, two a unit. The
# upper row is the lower one turned by 180 degrees, so every unit has its
# centroid on the centre of the block.
set pmos_stacks {mpd sd mpch sch}
set pmos_row    {mpd1 mpch1 mpch2 mpd2 mpd3 mpch3}

# -----------------------------------------------------------------------------
# Floor plan (um)
# -----------------------------------------------------------------------------

set slot       22.0   ;# pitch of the matched rows
set unit_w     12
set unit_l     20
set finger_w   14
set casc_pitch 4.0
set bias_gap   2.0    ;# between small devices
set well_gap   2.0    ;# high-voltage n-well to n-well
set track      1.0    ;# track pitch, tracks are 0.5 wide
set tap        0.41   ;# tap diffusion width
set clear      0.6    ;# device diffusion to its own tap ring
set jumper     1.2    ;# pitch of the metal3 jumpers left of the block
set row_shift  0.6    ;# upper PMOS row shift, so its strips pass between those below

# -----------------------------------------------------------------------------
# Drawing procedures
# -----------------------------------------------------------------------------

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

proc via1 {x y} { square via1 $x $y 0.26 }
proc via2 {x y} { square via2 $x $y 0.40 }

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

# Tap strip centred on y, running into the rings at x1 and x2
proc strip_tap {diff contact x1 x2 y} {
    rect $diff    [expr {$x1 - 0.2}] [expr {$y - 0.3}]  [expr {$x2 + 0.2}] [expr {$y + 0.3}]
    rect $contact [expr {$x1 + 0.1}] [expr {$y - 0.15}] [expr {$x2 - 0.1}] [expr {$y + 0.15}]
    rect locali   [expr {$x1 - 0.2}] [expr {$y - 0.2}]  [expr {$x2 + 0.2}] [expr {$y + 0.2}]
}

proc strap {x y1 y2} {
    rect metal1 [expr {$x - 0.15}] [expr {min($y1, $y2)}] [expr {$x + 0.15}] [expr {max($y1, $y2)}]
}

# Kit device with its diffusion's lower left corner at x y. The pfet cell
# holds its n-well, 0.18 left of the diffusion and 0.31 (gate contact above)
# or 0.50 (below) under it.
proc device {kind name w l x y {gate above}} {
    if {$kind eq "pfet"} {
        set dx 0.18
        set dy [expr {$gate eq "above" ? 0.31 : 0.50}]
    } else {
        set dx 0
        set dy 0.13
    }
    set contacts [expr {$gate eq "above" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    set x0 [um [expr {$x - $dx}]]
    set y0 [um [expr {$y - $dy}]]
    box values $x0 $y0 $x0 $y0
    magic::gencell sky130::sky130_fd_pr__${kind}_g5v0d10v5 $name w $w l $l nf 1 guard 0 {*}$contacts
}

# Kit pnp with its cell's lower left corner at x y. The emitter drops to
# the track at emitter_y. The base is tied to the collector ring, whose
# upper side rises to the tap strip at tap_y.
proc pnp {name x y emitter_y tap_y} {
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 $name
    rect locali [expr {$x + 3.0}] [expr {$y + 0.5}] [expr {$x + 3.7}] [expr {$y + 1.1}]

    set xc [expr {$x + 3.35}]
    strap $xc [expr {$y + 3.35}] [expr {$emitter_y - 0.25}]
    via1 $xc $emitter_y

    rect locali [expr {$x + 0.13}] [expr {$y + 6.075}] [expr {$x + 6.57}] [expr {$y + 6.57}]
    rect viali  [expr {$x + 0.5}]  [expr {$y + 6.17}]  [expr {$x + 6.2}]  [expr {$y + 6.46}]
    rect metal1 [expr {$x + 0.4}]  [expr {$y + 6.11}]  [expr {$x + 6.3}]  [expr {$y + 6.52}]
    strap $xc [expr {$y + 6.3}] [expr {$tap_y + 0.2}]
    square viali $xc $tap_y 0.17
}

# Metal2 reach of a net in a channel, and its track
proc reach {channel net x} {
    lappend ::reach($channel,$net) $x
}

proc track_y {channel net} {
    set index [lsearch -exact $::nets($channel) $net]
    expr {$::track_y0($channel) + $index * $::track + 0.25}
}

proc add_net {channel net} {
    if {$net ne "" && $net ni $::nets($channel)} {
        lappend ::nets($channel) $net
    }
}

# -----------------------------------------------------------------------------
# Device rows
# -----------------------------------------------------------------------------

# Each unit: name kind w l x net_below net_above gate, a dummy with no nets.
# Every unit has its gate contact on top. Its left strip drops to the
# channel below, and its right strip and gate rise to the channel above.
set rows {}
set slot_x0 [expr {($slot - $unit_l - 0.58) / 2}]
foreach order $nmos_rows unit {1 2 3} {
    set row {}
    set column 0
    foreach stack [list - {*}$order -] {
        set x [expr {$slot_x0 + $column * $slot}]
        if {$stack eq "-"} {
            lappend row [list dummy nfet $unit_w $unit_l $x {} {} {}]
        } else {
            set below [expr {$unit == 1 ? "vssa" : "${stack}_[expr {$unit - 1}]"}]
            set above [expr {$unit == 3 ? [dict get $stacks $stack] : "${stack}_$unit"}]
            lappend row [list $stack$unit nfet $unit_w $unit_l $x $below $above vgn]
        }
        incr column
    }
    lappend rows $row
}

# Strips that fall from row 4 into channel 3 must miss those that rise from
# row 3, so each device, or the cascodes as one group, moves right until its
# strips are 0.6 from every riser.
set risers {}
foreach unit [lindex $rows 2] {
    lassign $unit name kind w l x
    if {$name ne "dummy"} {
        lappend risers [expr {$x + $l + 0.68}] [expr {$x + $l / 2.0 + 0.29}]
    }
}

proc clear {x offsets} {
    foreach offset $offsets {
        foreach riser $::risers {
            if {abs($x + $offset - $riser) < 0.6} {
                return [clear [expr {$x + 0.2}] $offsets]
            }
        }
    }
    return $x
}

# Strips of a device of length l, or of count such devices at a pitch
proc strips {l {count 1} {pitch 0}} {
    set offsets {}
    for {set k 0} {$k < $count} {incr k} {
        lappend offsets [expr {$k * $pitch + 0.145}] [expr {$k * $pitch + $l + 0.435}]
    }
    return $offsets
}

# pnps and bias nfets, then the sink cascodes between two dummies. A pnp
# drops its emitter from the centre of its cell, 3.35 from the left edge.
set row {}
set x $slot_x0
foreach {name emitter} $pnps {
    set x [clear $x 3.35]
    lappend row [list $name pnp 6.7 6.7 $x $emitter {} {}]
    set x [expr {$x + 6.7 + $bias_gap}]
}
foreach {name kind w l drain gate source} $bias {
    if {$kind eq "nfet"} {
        set x [clear $x [strips $l]]
        lappend row [list $name nfet $w $l $x $source $drain $gate]
        set x [expr {$x + $l + 0.58 + $bias_gap}]
    }
}
set cascodes [list dummy {} {}]
foreach {name width source drain} $nmos_cascodes {
    for {set k 1} {$k <= $width / 12} {incr k} {
        lappend cascodes $name$k $source $drain
    }
}
lappend cascodes dummy {} {}
set x [clear $x [strips 2 [expr {[llength $cascodes] / 3}] $casc_pitch]]
foreach {name source drain} $cascodes {
    set gate [expr {$name eq "dummy" ? {} : $cascode_gate}]
    lappend row [list $name nfet 12 2 $x $source $drain $gate]
    set x [expr {$x + $casc_pitch}]
}

# pfet groups, each in an n-well and tap ring on the net given first
set units {}
foreach {name kind w l drain gate source} $bias {
    if {$kind eq "pfet"} {
        lappend units [list $name pfet $w $l 0 $source $drain $gate]
    }
}
set groups [list vdda $units]
foreach {name drain source} $pmos_cascodes {
    lappend groups $source [list [list $name pfet 10 2 0 $source $drain vbp]]
}

set margin [expr {$clear + $tap + 0.35}]
set x [expr {$x - $casc_pitch + 2.58 + $well_gap + $margin}]
set wells {}
foreach {net units} $groups {
    set x1 {}
    set height 0
    foreach unit $units {
        set x [clear $x [strips [lindex $unit 3]]]
        if {$x1 eq ""} {
            set x1 $x
        }
        lappend row [lreplace $unit 4 4 $x]
        set x [expr {$x + [lindex $unit 3] + 0.58 + $bias_gap}]
        set height [expr {max($height, [lindex $unit 2])}]
    }
    set x2 [expr {$x - $bias_gap}]
    lappend wells [list $net $x1 $x2 $height]
    set x [expr {$x2 + 2 * $margin + $well_gap}]
}
lappend rows $row

# -----------------------------------------------------------------------------
# Channels and heights
# -----------------------------------------------------------------------------

# Channel k runs above row k, channel 0 under row 1, and p between the two
# PMOS rows. Gates take the lowest tracks.
foreach channel {0 1 2 3 4} {
    set nets($channel) {}
}
foreach row $rows index {1 2 3 4} {
    foreach unit $row {
        if {[lindex $unit 0] ne "dummy"} { add_net $index [lindex $unit 7] }
    }
    foreach unit $row {
        lassign $unit name kind w l x below above gate
        if {$name eq "dummy"} continue
        add_net $index $above
        add_net [expr {$index - 1}] $below
    }
}

set nets(p) vdda
foreach name $pmos_row {
    regexp {^(.*)(\d)$} $name -> stack unit
    add_net p [expr {$unit == 3 ? [dict get $pmos_stacks $stack] : "${stack}_$unit"}]
}

set y 0.0
foreach row $rows index {1 2 3 4} {
    set channel [expr {$index - 1}]
    set tap_y($channel) [expr {$y + 0.7}]
    set track_y0($channel) [expr {$y + 1.6}]
    set y [expr {$y + 2.0 + [llength $nets($channel)] * $track}]
    set height 0
    foreach unit $row {
        set height [expr {max($height, [lindex $unit 2])}]
    }
    if {$index == 4} {
        set row_y(4) [expr {$y + $margin}]
        set y [expr {$row_y(4) + $height + 0.9 + $tap + 0.35}]
    } else {
        set row_y($index) [expr {$y + 0.13}]
        set y [expr {$row_y($index) + $height + 0.44}]
    }
}
set tap_y(4) [expr {$y + 0.7}]
set track_y0(4) [expr {$y + 1.6}]
set y [expr {$y + 2.0 + [llength $nets(4)] * $track}]

# PMOS rows: a below the channel with its gate contacts under it, b above
set row_a [expr {$y + 0.5 + 0.35 + $tap + 1.1}]
set tap_y(p) [expr {$row_a + $finger_w + $clear + 0.3}]
set track_y0(p) [expr {$row_a + $finger_w + 1.6}]
set row_b [expr {$track_y0(p) + [llength $nets(p)] * $track + 0.4}]
set pmos_top [expr {$row_b + $finger_w}]

# Nets on more than one channel are joined by metal3 jumpers left of the
# block. vgp2 also reaches the gate buses of both PMOS rows.
set jumpers {}
foreach channel {0 1 2 3 4 p} {
    foreach net $nets($channel) {
        set count 0
        foreach other {0 1 2 3 4 p} {
            incr count [expr {$net in $nets($other)}]
        }
        if {($count > 1 || $net eq "vgp2") && $net ni $jumpers && $net ne "vssa"} {
            lappend jumpers $net
        }
    }
}
set index 0
foreach net $jumpers {
    set jumper_x($net) [expr {-1.2 - $index * $jumper}]
    incr index
}

# Outer p-tap ring on vssa, inner edges
set sub_x1 [expr {-1.2 - [llength $jumpers] * $jumper}]
set sub_y1 0.0
set sub_x2 [expr {$slot_x0 + 8 * $slot + $unit_l + 0.58}]
foreach well $wells {
    set sub_x2 [expr {max($sub_x2, [lindex $well 2] + $margin)}]
}
set pmos_x0 [expr {$slot_x0 + $slot / 2}]
set pmos_x2 [expr {$pmos_x0 + 7 * $slot + $unit_l + 0.58 + $row_shift}]
set sub_x2 [expr {max($sub_x2, $pmos_x2 + $margin) + $well_gap}]
set sub_y2 [expr {$pmos_top + 1.1 + $tap + 0.35 + $well_gap}]

# -----------------------------------------------------------------------------
# Top cell
# -----------------------------------------------------------------------------

units microns
snap internal
load tsense_legs
box values 0 0 0 0

# -----------------------------------------------------------------------------
# NMOS rows, cascodes and bias devices
# -----------------------------------------------------------------------------

foreach row $rows index {1 2 3 4} {
    set y0 $row_y($index)
    set under [expr {$index - 1}]
    foreach unit $row {
        lassign $unit name kind w l x below above gate
        set top   [expr {$y0 + $w}]
        set left  [expr {$x + 0.145}]
        set right [expr {$x + $l + 0.435}]
        if {$kind eq "pnp"} {
            pnp $name $x [expr {$y0 - 0.13}] [track_y $under $below] $tap_y($index)
            reach $under $below [expr {$x + 3.35}]
            continue
        }
        if {$name eq "dummy"} {
            device $kind dummy_${index}_[incr dummies] $w $l $x $y0
            foreach strip [list $left $right] {
                strap $strip [expr {$top - 0.07}] [expr {$tap_y($under) - 0.2}]
                square viali $strip $tap_y($under) 0.17
            }
            rect metal1 [expr {$left - 0.15}] [expr {$top - 0.3}] [expr {$x + 0.6}] [expr {$top + 0.39}]
            continue
        }
        device $kind $name $w $l $x $y0

        set y [track_y $under $below]
        strap $left [expr {$top - 0.07}] [expr {$y - 0.25}]
        via1 $left $y
        reach $under $below $left

        # drain strip steps out of the diffusion to pass the gate contact
        set jog [expr {$right + 0.245}]
        set y [track_y $index $above]
        rect metal1 [expr {$right - 0.115}] [expr {$y0 + 0.07}] [expr {$jog + 0.15}] [expr {$top - 0.07}]
        strap $jog [expr {$y0 + 0.07}] [expr {$y + 0.25}]
        via1 $jog $y
        reach $index $above $jog

        set xc [expr {$x + $l / 2.0 + 0.29}]
        set y [track_y $index $gate]
        strap $xc [expr {$top + 0.2}] [expr {$y + 0.25}]
        via1 $xc $y
        reach $index $gate $xc
    }
}

# wells of the pfet groups, each tied where its own net leaves downwards
foreach well $wells {
    lassign $well net x1 x2 height
    set ring_y1 [expr {$row_y(4) - $clear}]
    set ring_y2 [expr {$row_y(4) + $height + 0.9}]
    ring mvnsubdiff mvnsubdiffcont [expr {$x1 - $clear}] $ring_y1 [expr {$x2 + $clear}] $ring_y2
    rect nwell [expr {$x1 - $margin}] [expr {$ring_y1 - $tap - 0.35}] \
        [expr {$x2 + $margin}] [expr {$ring_y2 + $tap + 0.35}]
    foreach unit [lindex $rows 3] {
        lassign $unit name kind w l x below
        if {$kind eq "pfet" && $x >= $x1 && $x <= $x2 && $below eq $net} {
            square viali [expr {$x + 0.145}] [expr {$ring_y1 - $tap / 2}] 0.17
        }
    }
}

# substrate taps, clear of the wells in channel 4
foreach channel {0 1 2 3 4} {
    set x2 [expr {$channel == 4 ? [lindex $wells 0 1] - $margin - 1.2 : $sub_x2}]
    strip_tap mvpsubdiff mvpsubdiffcont $sub_x1 $x2 $tap_y($channel)
}

# -----------------------------------------------------------------------------
# Second PMOS diode and charge leg
# -----------------------------------------------------------------------------

set row [list - {*}$pmos_row -]
set vdda_y [track_y p vdda]
foreach order [list $row [lreverse $row]] y0 [list $row_a $row_b] gate {below above} suffix {a b} \
        shift [list 0 $row_shift] {
    set sign [expr {$suffix eq "a" ? 1 : -1}]
    set edge [expr {$suffix eq "a" ? $y0 : $y0 + $finger_w}]
    set near [expr {$suffix eq "a" ? $y0 + $finger_w - 0.2 : $y0 + 0.2}]
    set slot_index 0
    foreach name $order {
        set x [expr {$pmos_x0 + $slot_index * $slot + $shift}]
        set left  [expr {$x + 0.145}]
        set right [expr {$x + $unit_l + 0.435}]
        incr slot_index
        if {$name eq "-"} {
            device pfet dummy_$suffix$slot_index $finger_w $unit_l $x $y0 $gate
            foreach strip [list $left $right] {
                strap $strip $near [expr {$vdda_y + $sign * 0.25}]
                via1 $strip $vdda_y
                reach p vdda $strip
                if {$suffix eq "a"} {
                    square viali $strip $tap_y(p) 0.17
                }
            }
            rect metal1 [expr {$left - 0.15}] [expr {$edge - $sign * 0.435}] \
                [expr {$x + 0.6}] [expr {$edge + $sign * 0.3}]
            continue
        }
        device pfet $name$suffix $finger_w $unit_l $x $y0 $gate

        regexp {^(.*)(\d)$} $name -> stack unit
        set source [expr {$unit == 1 ? "vdda" : "${stack}_[expr {$unit - 1}]"}]
        set drain  [expr {$unit == 3 ? [dict get $pmos_stacks $stack] : "${stack}_$unit"}]
        foreach strip [list $left $right] net [list $source $drain] {
            set y [track_y p $net]
            strap $strip $near [expr {$y + $sign * 0.25}]
            via1 $strip $y
            reach p $net $strip
        }

        # gate to the bus beyond the row
        set xc [expr {$x + $unit_l / 2.0 + 0.29}]
        rect metal1 [expr {$xc - 2}] [expr {$edge - $sign * 0.95}] [expr {$xc + 2}] [expr {$edge - $sign * 0.205}]
        set bus($suffix) [expr {$edge - $sign * 1.225}]
        set bus_x2 [expr {$xc + 2}]
    }
}
foreach suffix {a b} {
    rect metal1 [expr {$jumper_x(vgp2) - 0.3}] [expr {$bus($suffix) - 0.275}] \
        $bus_x2 [expr {$bus($suffix) + 0.275}]
}

# shared n-well and tap ring on vdda, with a tap strip in the channel
set ring_x1 [expr {$pmos_x0 - $clear}]
set ring_x2 [expr {$pmos_x2 + $clear}]
ring mvnsubdiff mvnsubdiffcont $ring_x1 [expr {$row_a - 1.1}] $ring_x2 [expr {$pmos_top + 1.1}]
strip_tap mvnsubdiff mvnsubdiffcont $ring_x1 $ring_x2 $tap_y(p)
rect nwell [expr {$ring_x1 - $tap - 0.35}] [expr {$row_a - 1.1 - $tap - 0.35}] \
    [expr {$ring_x2 + $tap + 0.35}] [expr {$pmos_top + 1.1 + $tap + 0.35}]

# -----------------------------------------------------------------------------
# Jumpers and tracks
# -----------------------------------------------------------------------------

foreach net $jumpers {
    set x $jumper_x($net)
    set ys {}
    foreach channel {0 1 2 3 4 p} {
        if {$net in $nets($channel)} {
            set y [track_y $channel $net]
            via2 $x $y
            reach $channel $net $x
            lappend ys $y
        }
    }
    if {$net eq "vgp2"} {
        foreach suffix {a b} {
            via1 $x $bus($suffix)
            square metal2 $x $bus($suffix) 0.6
            via2 $x $bus($suffix)
            lappend ys $bus($suffix)
        }
    }
    rect metal3 [expr {$x - 0.3}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] [expr {$x + 0.3}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
}

# vssa tracks end on the metal1 frame of the substrate ring
set frame_x [expr {$sub_x1 - $tap - 0.315}]
foreach channel {0 1 2 3 4} {
    if {"vssa" in $nets($channel)} {
        via1 $frame_x [track_y $channel vssa]
        reach $channel vssa $frame_x
    }
}

foreach channel {0 1 2 3 4 p} {
    foreach net $nets($channel) {
        set xs [lsort -real $reach($channel,$net)]
        set y [track_y $channel $net]
        rect metal2 [expr {[lindex $xs 0] - 0.25}] [expr {$y - 0.25}] \
            [expr {[lindex $xs end] + 0.25}] [expr {$y + 0.25}]
        if {![info exists label($net)]} {
            set label($net) [list metal2 [expr {[lindex $xs end] - 0.2}] [expr {$y - 0.1}]]
        }
    }
}

# -----------------------------------------------------------------------------
# Substrate ring on vssa
# -----------------------------------------------------------------------------

ring mvpsubdiff mvpsubdiffcont $sub_x1 $sub_y1 $sub_x2 $sub_y2
set x1 [expr {$sub_x1 - 0.91}]
set y1 [expr {$sub_y1 - 0.91}]
set x2 [expr {$sub_x2 + 0.91}]
set y2 [expr {$sub_y2 + 0.91}]
frame locali $x1 $y1 $x2 $y2 0.8
frame viali  [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}] 0.17
frame metal1 [expr {$x1 + 0.03}] [expr {$y1 + 0.03}] [expr {$x2 - 0.03}] [expr {$y2 - 0.03}] 0.31
set label(vssa) [list metal1 [expr {$x1 + 0.08}] [expr {$y1 + 0.08}]]

# -----------------------------------------------------------------------------
# Ports in the order of the schematic, then the inner nets
# -----------------------------------------------------------------------------

set ports {vdda vssa vgn vbn vbp ichg idis vhi icmp}
set index 0
foreach net [concat $ports [lsort [array names label]]] {
    if {$index >= [llength $ports] && $net in $ports} continue
    lassign $label($net) layer x y
    box values [um $x] [um $y] [um [expr {$x + 0.2}]] [um [expr {$y + 0.2}]]
    label $net c $layer
    if {[incr index] <= [llength $ports]} {
        port make $index
    }
}

select top cell
puts "tsense_legs size [box size] um"
gds write $env(LAYOUT_GDS)
quit -noprompt
