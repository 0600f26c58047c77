# =============================================================================
# tsense_ptat.tcl  Layout of the core's PNP array, NMOS pair and resistors
# =============================================================================

source [file join [file dirname [info script]] draw.tcl]

units microns
snap internal
load tsense_ptat

# Port on a painted rectangle, labelled at its lower left corner
proc port_rect {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    pin $name $layer [expr {min($x0, $x1)}] [expr {min($y0, $y1)}]
    port make
}

# -----------------------------------------------------------------------------
# Floor plan
# -----------------------------------------------------------------------------

set pair_pitch   17.5
set row_shift    0.6     ;# row 2 sits this far right, so its straps pass between those of row 1
set row1_y       29.0
set row2_y       0.0
set first_x      10.5
set spine_x      1.0
set cascode_pitch 3.5

set bus_y0       11.3
set bus_nets     {vssa sn1 e1 na r8 sn2 d8}

set res_pitch    3.0
set res_x0       6.0
set res_y        50.5
set pad_y        5.7
set track_y      7.78
set pnp_x        153.6   ;# 5x5 array, clear of the resistor row's end tap
set pnp_step     6.44    ;# the kit's step, at which neighbours share their collector rings
set emitter      3.35    ;# emitter centre from the corner of a PNP cell
set pnp_count    5       ;# the matched 3x3 inside a ring of dummies
set pnp_width    [expr {($pnp_count - 1) * $pnp_step + 6.7}]
set pnp_y        [expr {$res_y + $track_y - $emitter - 2 * $pnp_step}]
set inner_x      [expr {$pnp_x + $pnp_step}]
set inner_y      [expr {$pnp_y + $pnp_step}]
set right_x      191.5

proc bus_y {net} {
    return [expr {$::bus_y0 + [lsearch -exact $::bus_nets $net]}]
}

proc reach {net x} {
    lappend ::bus_reach($net) $x
}

# -----------------------------------------------------------------------------
# NMOS pair, cascodes and dummies
# -----------------------------------------------------------------------------

# Row 1 has its gate contacts on top and row 2 below, so the source and drain
# straps of both rows meet in the bus channel between them.
proc finger {name length x row left right gate} {
    set half_x [expr {$length / 2.0 + 0.29}]
    if {$row == 1} {
        set y $::row1_y
        set sign 1
        set contacts {topc 1 botc 0}
    } else {
        set y $::row2_y
        set sign -1
        set contacts {topc 0 botc 1}
    }
    kit_device nfet_g5v0d10v5 $name [expr {$x - $half_x}] [expr {$y - 10.285}] \
        w 20 l $length nf 1 guard 0 {*}$contacts

    foreach side {-1 1} net [list $left $right] {
        set strap_x [expr {$x + $side * ($length / 2.0 + 0.145)}]
        set end_y   [expr {$y - $sign * 10.155}]
        set bus     [bus_y $net]
        rect metal1 [expr {$strap_x - 0.115}] [expr {min($end_y, $bus)}] \
                    [expr {$strap_x + 0.115}] [expr {max($end_y, $bus)}]
        via1 $strap_x $bus
        reach $net $strap_x
    }

    set gate_y [expr {$y + $sign * 10.12}]
    if {$gate eq "vssa"} {
        # dummy gate tied to its own strap
        set edge [expr {$length / 2.0}]
        set inner [expr {$gate_y - $sign * 0.32}]
        set outer [expr {$gate_y + $sign * 0.115}]
        rect metal1 [expr {$x + $edge - 0.1}] [expr {min($inner, $outer)}] \
                    [expr {$x + $edge + 0.26}] [expr {max($inner, $outer)}]
    } else {
        set offsets [expr {$length > 4 ? {-4 0 4} : {0}}]
        foreach offset $offsets {
            via1 [expr {$x + $offset}] $gate_y
        }
    }
}

# Common-centroid order in both rows, A is mn1 and B is mn2
set row1 {D A B B A A B B A D}
set row2 {D B A A B B A A B D}
set count(A) 0
set count(B) 0
set count(D) 0
foreach row {1 2} order [list $row1 $row2] {
    set shift [expr {$row == 1 ? 0.0 : $row_shift}]
    foreach kind $order index {0 1 2 3 4 5 6 7 8 9} {
        set x [expr {$first_x + $shift + $index * $pair_pitch}]
        set number [incr count($kind)]
        switch $kind {
            A { finger mn1_$number 16 $x $row sn1 e1 na }
            B { finger mn2_$number 16 $x $row sn2 r8 na }
            D { finger md_$number  16 $x $row vssa vssa vssa }
        }
    }
}

set cascode_x [expr {$first_x + 9 * $pair_pitch + 8.29 + 1.0 + 1.29}]
foreach kind {D C1 C2 D} index {0 1 2 3} {
    set x [expr {$cascode_x + $index * $cascode_pitch}]
    switch $kind {
        D  { finger md_[incr count(D)] 2 $x 1 vssa vssa vssa }
        C1 { finger mnc1 2 $x 1 sn1 na vbn }
        C2 { finger mnc2 2 $x 1 sn2 d8 vbn }
    }
}

# gate bars
set top_gate    [expr {$row1_y + 10.12}]
set bottom_gate [expr {$row2_y - 10.12}]
set last_pair   [expr {$first_x + $row_shift + 8 * $pair_pitch + 4.25}]
rect metal2 [expr {$spine_x - 0.25}] [expr {$top_gate - 0.25}] $last_pair [expr {$top_gate + 0.25}]
rect metal2 [expr {$spine_x - 0.25}] [expr {$bottom_gate - 0.25}] $last_pair [expr {$bottom_gate + 0.25}]
set vbn_x0 [expr {$cascode_x + $cascode_pitch - 0.4}]
set vbn_x1 [expr {$cascode_x + 2 * $cascode_pitch + 0.4}]
port_rect vbn metal2 $vbn_x0 [expr {$top_gate - 0.25}] $vbn_x1 [expr {$top_gate + 0.25}]

# na spine joins both gate bars to the cascode drain
port_rect na metal1 [expr {$spine_x - 0.15}] [expr {$bottom_gate - 0.25}] \
              [expr {$spine_x + 0.15}] [expr {$top_gate + 0.25}]
via1 $spine_x $top_gate
via1 $spine_x $bottom_gate
via1 $spine_x [bus_y na]
reach na $spine_x

# -----------------------------------------------------------------------------
# Resistor array: R and R_t interleaved, two dummies at each end
# -----------------------------------------------------------------------------

# Of the 45 active slots, every fourth from slot 2 is an R unit, which puts
# the centroids of R and R_t on the centre slot.
set r_slots {}
set t_slots {}
for {set slot 0} {$slot < 45} {incr slot} {
    if {$slot % 4 == 2} { lappend r_slots $slot } else { lappend t_slots $slot }
}

proc slot_x {slot} {
    return [expr {$::res_x0 + ($slot + 2) * $::res_pitch}]
}

proc unit {name slot} {
    kit_device res_high_po_1p41 $name [expr {[slot_x $slot] - 0.705}] [expr {$::res_y - 6.78}] \
        l 9.4 guard 0
}

set number 0
foreach slot $r_slots { unit rc[incr number] $slot }
set number 0
foreach slot $t_slots { unit rt[incr number] $slot }
foreach slot {-2 -1 45 46} number {1 2 3 4} { unit rd$number $slot }

# Every link of R and R_t is short and wide, because the sign-off extracts
# capacitance only and no simulation sees the wiring in series with them.
# Heads of neighbouring R_t units are joined by metal1 across the gap, and
# an R_t link that passes an R unit runs on metal2 over the pads. R units
# leave their pads outwards to a via stack and link on metal3 above the
# R_t heads. Unit k of a chain enters at the bottom when k is odd.
set pad_in      4.645    ;# head pad of the kit unit, from the unit centre
set pad_out     6.75
set pad_half    0.655
set stack_in    7.05     ;# via stack beyond the head, from the unit centre
set stack_out   {-1 10.4 1 11.0}   ;# the lower one stops short of the pair's gate bar
set stack_half  1.3

proc pad_y {end} {
    set y0 [expr {$::res_y + $end * $::pad_in}]
    set y1 [expr {$::res_y + $end * $::pad_out}]
    return [list [expr {min($y0, $y1)}] [expr {max($y0, $y1)}]]
}

proc stack_y {end} {
    set y0 [expr {$::res_y + $end * $::stack_in}]
    set y1 [expr {$::res_y + $end * [dict get $::stack_out $end]}]
    return [list [expr {min($y0, $y1)}] [expr {max($y0, $y1)}]]
}

proc t_link {from to end} {
    lassign [pad_y $end] y0 y1
    set x0 [slot_x $from]
    set x1 [slot_x $to]
    if {$to - $from == 1} {
        rect metal1 $x0 $y0 $x1 $y1
        return
    }
    foreach x [list $x0 $x1] {
        rect via1 [expr {$x - 0.5}] [expr {$y0 + 0.1}] [expr {$x + 0.5}] [expr {$y1 - 0.1}]
    }
    rect metal2 [expr {$x0 - 0.6}] $y0 [expr {$x1 + 0.6}] $y1
}

# Via stack from the pad of an R unit up to metal3, beyond its head
proc r_stack {slot end} {
    set x [slot_x $slot]
    lassign [pad_y $end] pad0 pad1
    lassign [stack_y $end] y0 y1
    set h $::stack_half
    rect metal1 [expr {$x - $::pad_half}] [expr {min($pad0, $y0)}] [expr {$x + $::pad_half}] [expr {max($pad1, $y1)}]
    rect metal1 [expr {$x - $h}] $y0 [expr {$x + $h}] $y1
    rect via1   [expr {$x - $h + 0.15}] [expr {$y0 + 0.15}] [expr {$x + $h - 0.15}] [expr {$y1 - 0.15}]
    rect metal2 [expr {$x - $h}] $y0 [expr {$x + $h}] $y1
    rect via2   [expr {$x - $h + 0.2}] [expr {$y0 + 0.2}] [expr {$x + $h - 0.2}] [expr {$y1 - 0.2}]
    rect metal3 [expr {$x - $h}] $y0 [expr {$x + $h}] $y1
}

proc r_link {from to end} {
    r_stack $from $end
    r_stack $to $end
    lassign [stack_y $end] y0 y1
    rect metal3 [expr {[slot_x $from] - $::stack_half}] $y0 [expr {[slot_x $to] + $::stack_half}] $y1
}

for {set k 0} {$k < 33} {incr k} {
    t_link [lindex $t_slots $k] [lindex $t_slots $k+1] [expr {$k % 2 == 0 ? 1 : -1}]
}
for {set k 0} {$k < 10} {incr k} {
    r_link [lindex $r_slots $k] [lindex $r_slots $k+1] [expr {$k % 2 == 0 ? 1 : -1}]
}

# chain ends of R_t on the pads
lassign [pad_y -1] low_pad0 low_pad1
port_rect vrefh metal1 [expr {[slot_x 0] - $pad_half}] $low_pad0 [expr {[slot_x 0] + $pad_half}] $low_pad1
port_rect vhi metal1 [expr {[slot_x 44] - $pad_half}] $low_pad0 [expr {[slot_x 44] + $pad_half}] $low_pad1

# r8: a wide metal3 drop from the first R unit to the r8 bus, in the gap
# beside the first pair finger and over the end dummy only
set r8_x [slot_x 2]
r_stack 2 -1
lassign [stack_y -1] r8_top0 r8_top1
set r8_bus [bus_y r8]
set r8_x0 [expr {$r8_x - 1.1}]
set r8_x1 [expr {$r8_x + 1.3}]
rect metal3 $r8_x0 [expr {$r8_bus - 0.45}] $r8_x1 $r8_top1
rect metal2 $r8_x0 [expr {$r8_bus - 0.45}] $r8_x1 [expr {$r8_bus + 2.2}]
rect via2   [expr {$r8_x0 + 0.2}] [expr {$r8_bus - 0.25}] [expr {$r8_x1 - 0.2}] [expr {$r8_bus + 2.0}]
reach r8 $r8_x0

# e8: metal3 from the last R unit to a via array on the corner of the
# emitter loop, where e8 is labelled
r_stack 42 1
lassign [stack_y 1] e8_y0 e8_y1
set e8_x1 [expr {$inner_x + 4.0}]
set e8_x0 [expr {$inner_x + 0.6}]
rect metal3 [expr {[slot_x 42] - $stack_half}] $e8_y0 $e8_x1 $e8_y1
rect metal2 $e8_x0 [expr {$e8_y0 - 0.9}] $e8_x1 $e8_y1
rect via2   [expr {$e8_x0 + 0.2}] [expr {$e8_y0 + 0.2}] [expr {$e8_x1 - 0.2}] [expr {$e8_y1 - 0.2}]
port_rect e8 metal2 $e8_x0 [expr {$e8_y0 - 0.9}] [expr {$e8_x0 + 1.0}] [expr {$e8_y0 - 0.4}]

# dummies shorted to a substrate tap at each end
foreach side {-1 1} {
    set tap_x [expr {$side < 0 ? [slot_x -2] - 2.5 : [slot_x 46] + 2.5}]
    set inner [expr {$side < 0 ? [slot_x -1] : [slot_x 45]}]
    rect psubdiff [expr {$tap_x - 0.4}] [expr {$res_y - 6.78}] [expr {$tap_x + 0.4}] [expr {$res_y + 6.78}]
    rect psc      [expr {$tap_x - 0.2}] [expr {$res_y - 6.5}]  [expr {$tap_x + 0.2}] [expr {$res_y + 6.5}]
    rect li       [expr {$tap_x - 0.3}] [expr {$res_y - 6.7}]  [expr {$tap_x + 0.3}] [expr {$res_y + 6.7}]
    rect viali    [expr {$tap_x - 0.15}] [expr {$res_y - 6.4}] [expr {$tap_x + 0.15}] [expr {$res_y + 6.4}]
    rect metal1   [expr {$tap_x - 0.3}] [expr {$res_y - 6.75}] [expr {$tap_x + 0.3}] [expr {$res_y + 6.75}]
    foreach end {-1 1} {
        lassign [pad_y $end] y0 y1
        rect metal1 [expr {min($tap_x, $inner) - 0.3}] $y0 [expr {max($tap_x, $inner) + 0.3}] $y1
    }
}

# -----------------------------------------------------------------------------
# PNP array: q1 at the centre, eight q8 units around it, dummies outside
# -----------------------------------------------------------------------------

# A dummy has emitter, base and collector on vssa, so every q8 unit sees
# the same neighbours as q1.
set number 0
set dummies 0
for {set row 0} {$row < $pnp_count} {incr row} {
    for {set column 0} {$column < $pnp_count} {incr column} {
        set x [expr {$pnp_x + $column * $pnp_step}]
        set y [expr {$pnp_y + $row * $pnp_step}]
        if {$row in {0 4} || $column in {0 4}} {
            kit_device pnp_05v5_W3p40L3p40 qd_[incr dummies] $x $y
            rect metal1 [expr {$x + 0.15}] [expr {$y + 3.2}] [expr {$x + 2.0}] [expr {$y + 3.5}]
        } elseif {$row == 2 && $column == 2} {
            kit_device pnp_05v5_W3p40L3p40 q1 $x $y
        } else {
            kit_device pnp_05v5_W3p40L3p40 q8_[incr number] $x $y
            square via1 [expr {$x + $emitter}] [expr {$y + $emitter}] 0.8
        }
        # base ring tied to the collector ring
        rect li [expr {$x + 3.0}] [expr {$y + 0.5}] [expr {$x + 3.7}] [expr {$y + 1.1}]
    }
}

# e8 loop through the ring emitters
set near [expr {$emitter - 0.5}]
set far  [expr {$emitter + 2 * $pnp_step + 0.5}]
rect metal2 [expr {$inner_x + $near}] [expr {$inner_y + $near}] [expr {$inner_x + $far}] [expr {$inner_y + $near + 1.0}]
rect metal2 [expr {$inner_x + $near}] [expr {$inner_y + $far - 1.0}] [expr {$inner_x + $far}] [expr {$inner_y + $far}]
rect metal2 [expr {$inner_x + $near}] [expr {$inner_y + $near}] [expr {$inner_x + $near + 1.0}] [expr {$inner_y + $far}]
rect metal2 [expr {$inner_x + $far - 1.0}] [expr {$inner_y + $near}] [expr {$inner_x + $far}] [expr {$inner_y + $far}]

# e1 leaves the centre unit on metal3
set centre [expr {$emitter + $pnp_step}]
set e1_x [expr {$inner_x + $centre + 0.6}]
square via1 [expr {$inner_x + $centre - 0.6}] [expr {$inner_y + $centre}] 0.8
rect metal2 [expr {$inner_x + $centre - 1.0}] [expr {$inner_y + $centre - 0.4}] \
            [expr {$inner_x + $centre + 1.0}] [expr {$inner_y + $centre + 0.4}]
via2 $e1_x [expr {$inner_y + $centre}]
rect metal3 [expr {$e1_x - 0.3}] [bus_y e1] [expr {$e1_x + 0.3}] [expr {$inner_y + $centre}]
via2 $e1_x [bus_y e1]
reach e1 $e1_x

# Collector rings strapped on metal1 along every row and column of the
# array. The bottom strap runs on to the vssa spine at the right end, so no
# vssa wire crosses the pair.
set ring_lines {}
for {set k 0} {$k <= $pnp_count} {incr k} {
    lappend ring_lines [expr {$k == 0 ? 0.3 : ($k == $pnp_count ? ($k - 1) * $pnp_step + 6.4 : $k * $pnp_step + 0.13)}]
}
set ring_end [expr {$pnp_width - 0.13}]
foreach offset $ring_lines {
    set x [expr {$pnp_x + $offset}]
    set y [expr {$pnp_y + $offset}]
    rect metal1 [expr {$x - 0.15}] [expr {$pnp_y + 0.13}] [expr {$x + 0.15}] [expr {$pnp_y + $ring_end}]
    rect metal1 [expr {$pnp_x + 0.13}] [expr {$y - 0.15}] [expr {$pnp_x + $ring_end}] [expr {$y + 0.15}]

    # contacts between the crossings only, where the cuts keep their spacing
    foreach from [lrange $ring_lines 0 end-1] to [lrange $ring_lines 1 end] {
        set a [expr {$from + 0.5}]
        set b [expr {$to - 0.5}]
        rect viali [expr {$x - 0.085}] [expr {$pnp_y + $a}] [expr {$x + 0.085}] [expr {$pnp_y + $b}]
        rect viali [expr {$pnp_x + $a}] [expr {$y - 0.085}] [expr {$pnp_x + $b}] [expr {$y + 0.085}]
    }
}
set strap_y [expr {$pnp_y + [lindex $ring_lines 0]}]
rect metal1 [expr {$pnp_x + $ring_end - 0.3}] [expr {$strap_y - 0.15}] [expr {$right_x + 0.15}] [expr {$strap_y + 0.15}]

# -----------------------------------------------------------------------------
# Substrate taps of the NMOS rows
# -----------------------------------------------------------------------------

# Taps below row 2, in the channel and above row 1 keep every n-diffusion
# within 15 um of a tap. Above row 1 the collector rings of the PNP array
# serve instead.

set bottom_tap  [expr {$row2_y - 11.2}]
set channel_tap [bus_y na]
set top_tap     [expr {$row1_y + 11.0}]
set tap_x0      2.0
set tap_x1      [expr {$right_x + 0.4}]
tap_strip mvpsubdiff mvpsc $tap_x0 $tap_x1 $bottom_tap
tap_strip mvpsubdiff mvpsc $tap_x0 $tap_x1 $channel_tap
tap_strip mvpsubdiff mvpsc $tap_x0 [expr {$pnp_x - 0.8}] $top_tap
tap_strip mvpsubdiff mvpsc [expr {$pnp_x + $pnp_width + 0.8}] $tap_x1 $top_tap

# vssa spine at the right end, and the left top tap to the collector strip
rect metal1 [expr {$right_x - 0.15}] [expr {$bottom_tap - 0.2}] \
            [expr {$right_x + 0.15}] [expr {$top_tap + 0.2}]
foreach y [list $bottom_tap $channel_tap $top_tap] {
    square viali $right_x $y 0.3
}
via1 $right_x [bus_y vssa]
reach vssa $right_x
square viali [expr {$pnp_x - 1.0}] $top_tap 0.3
rect metal1 [expr {$pnp_x - 1.15}] [expr {$top_tap - 0.2}] [expr {$pnp_x + 0.6}] [expr {$pnp_y + 0.59}]

# -----------------------------------------------------------------------------
# Bus channel and ports
# -----------------------------------------------------------------------------

foreach net $bus_nets {
    set xs [lsort -real $bus_reach($net)]
    set y [bus_y $net]
    set x0 [expr {[lindex $xs 0] - 0.25}]
    set x1 [expr {[lindex $xs end] + 0.25}]
    if {$net in {vssa d8}} {
        port_rect $net metal2 $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
    } else {
        rect metal2 $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
    }
}

# r8 is labelled where the drop from R meets its bus
port_rect r8 metal2 $r8_x0 [expr {$r8_bus - 0.25}] [expr {$r8_x0 + 1.0}] [expr {$r8_bus + 0.25}]

select top cell
gds write $env(LAYOUT_GDS)
quit -noprompt
