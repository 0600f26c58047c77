# =============================================================================
# tsense_start.tcl  Layout of the core's start-up circuit
# =============================================================================

source [file join [file dirname [info script]] draw.tcl]

units microns
snap internal
load tsense_start

# -----------------------------------------------------------------------------
# Floor plan (um)
# -----------------------------------------------------------------------------

set column_x   4.0    ;# left edge of the pull-up diffusions
set pitch      1.6    ;# pull-up row pitch
set pull_l     20
set clear      1.0    ;# diffusion to its own tap ring
set well_gap   1.0    ;# n-well to the substrate ring and tap strip
set gap        1.4    ;# between the NMOS devices
set track_y0   7.0    ;# lowest metal2 track
set tracks     {est st na pg vbp vdda vgn vbn dn}
set pnp_y      -0.7
set sub_y      -1.7   ;# inner edge of the substrate ring below the row
set upper_top  21.5   ;# diffusion top of the upper NMOS row
set tap_y      22.8   ;# p-tap strip between the upper row and the n-well
set jog_y      23.7   ;# vbp strap from mpsc to its riser
set mpd_shift  0.6    ;# mpd right of the column
set mpsc_x     25.8   ;# left edge of the mpsc diffusion
set st_riser   4.6    ;# st from the gate of mpd
set pg_riser   5.3    ;# pg from the gate of mps
set mps_w      0.5
set mps_l      10
set dn_drop    17.05  ;# gate bar of mnd and mnd2
set vbp_riser  17.85  ;# vbp from the gate of mpsc
set latch_x    33.74  ;# left edge of the latch diffusions
set latch_gap  1.2    ;# diffusion to diffusion in the latch column
set latch_drop 37.3   ;# dn from the gate of mni
set cap_size   20     ;# side of the MIM cap, as in the device list
set cap_x      5.3    ;# left edge of its bottom plate
set landing_x  3.5    ;# top plate down to the dn track

# Lower NMOS row left to right: name, W of a finger, L, fingers, nets of the strips
set row {
    mst   5  1  8  {est st est st est st est st est}
    mij1  2  2  1  {est pg}
    mij2  2  1  1  {est vbp}
    mij3  4  1  1  {na vdda}
    mij4  2  1  1  {vgn vdda}
    mdc   2  1  1  {dn est}
}

# Upper NMOS row: name, left edge, W of a finger, L, fingers, nets of the strips.
# Its est and na strips fall past the tops of the lower row's strips. The
# edges put them on est strips of the lower row or at least 0.6 from the
# strips of other nets that rise past them.
set upper_row {
    mnd2   6.0   1  4  1  {est vbn}
    mnd   12.03  1  4  1  {na est}
    msd   18.62  5  2  1  {est sn}
    msn   22.6   5  2  6  {est dn est dn est dn est}
    mni   38.03  1  1  1  {arm est}
}

# Latch column right of mpsc, bottom to top: name, W, L. Its left edge puts
# the drain of mpi over the drain of mni.
set latch {
    mpg  2     1
    mpl  1     2
    mpi  0.42  4
}

# -----------------------------------------------------------------------------
# Local helpers
# -----------------------------------------------------------------------------

proc track_y {net} {
    expr {$::track_y0 + [lsearch -exact $::tracks $net] + 0.25}
}

# metal1 from y to the track of net
proc drop {net x y} {
    set track [track_y $net]
    set end   [expr {$track + ($track > $y ? 0.16 : -0.16)}]
    rect metal1 [expr {$x - 0.115}] [expr {min($y, $end)}] [expr {$x + 0.115}] [expr {max($y, $end)}]
    via1 $x $track
}

proc strip_x {l x0 k} {expr {$x0 + 0.145 + $k * ($l + 0.29)}}

# -----------------------------------------------------------------------------
# Pull-up column, mstp1 on top and mstp10 at the bottom
# -----------------------------------------------------------------------------

# mps and mpd stand under the column in the same well, mps lowest.
set mps_y    [expr {$tap_y + 0.3 + $well_gap + 1.0 + $clear}]
set mpd_y    [expr {$mps_y + 2.2}]
set column_y [expr {$mpd_y + $pitch}]

# The chain runs as a serpentine, so each drain meets the next source at the
# same end of the row. The generator puts the n-well corner 0.18 left of the
# diffusion and 0.31 under it.
set left  [strip_x $pull_l $column_x 0]
set right [strip_x $pull_l $column_x 1]
for {set i 1} {$i <= 10} {incr i} {
    set pull_y($i) [expr {$column_y + (10 - $i) * $pitch}]
    kit_device pfet_g5v0d10v5 mstp$i [expr {$column_x - 0.18}] [expr {$pull_y($i) - 0.31}] \
        w 0.42 l $pull_l nf 1 guard 0 topc 1 botc 0
    if {$i > 1} {
        set x [expr {$i % 2 ? $left : $right}]
        set y0 [expr {$pull_y($i) + 0.21}]
        set y1 [expr {$pull_y([expr {$i - 1}]) + 0.21}]
        foreach y [list $y0 $y1] {via1 $x $y}
        rect metal2 [expr {$x - 0.16}] [expr {$y0 - 0.16}] [expr {$x + 0.16}] [expr {$y1 + 0.16}]
    }
}

# gates up to the substrate ring, source of mstp1 down to the vdda track
set top     [expr {$pull_y(1) + 0.905 + $clear}]
set sub_top [expr {$top + 1.0 + $well_gap}]
set gate_x  [expr {$column_x + $pull_l / 2.0 + 0.29}]
rect metal1 [expr {$gate_x - 0.15}] [expr {$pull_y(10) + 0.625}] [expr {$gate_x + 0.15}] [expr {$sub_top + 0.45}]
set vdda_x [expr {$column_x - 0.45}]
rect metal1 [expr {$vdda_x - 0.115}] $pull_y(1) [expr {$left + 0.115}] [expr {$pull_y(1) + 0.42}]
drop vdda $vdda_x [expr {$pull_y(1) + 0.42}]

# -----------------------------------------------------------------------------
# Copy, its cascode and the reset pull-up
# -----------------------------------------------------------------------------

# mpd stands 0.6 right of the column, so that its drain is over a dn strip of
# msn.
kit_device pfet_g5v0d10v5 mps [expr {$column_x - 0.18}] [expr {$mps_y - 0.31}] \
    w $mps_w l $mps_l nf 1 guard 0 topc 1 botc 0
kit_device pfet_g5v0d10v5 mpd [expr {$column_x + $mpd_shift - 0.18}] [expr {$mpd_y - 0.31}] \
    w 0.42 l $pull_l nf 1 guard 0 topc 1 botc 0
kit_device pfet_g5v0d10v5 mpsc [expr {$mpsc_x - 0.18}] [expr {$mps_y - 0.5}] \
    w 8 l 2 nf 1 guard 0 topc 0 botc 1

# sources on the vdda strap
rect metal1 [expr {$vdda_x - 0.115}] $mps_y [expr {$left + 0.115}] [expr {$mps_y + $mps_w}]
rect metal1 [expr {$vdda_x - 0.115}] $mpd_y [expr {$left + $mpd_shift + 0.115}] [expr {$mpd_y + 0.42}]

# st from the drain of mstp10 to the gate of mpd, then over the gate of mps
# on metal2 and down to its track
set mpd_gate [expr {$mpd_y + 0.42 + 0.32}]
rect metal1 [expr {$left - 0.115}] [expr {$mpd_gate - 0.115}] [expr {$left + 0.115}] $column_y
rect metal1 [expr {$left - 0.115}] [expr {$mpd_gate - 0.115}] \
    [expr {$column_x + $mpd_shift + 0.4}] [expr {$mpd_gate + 0.115}]
set st_y [expr {$mps_y + 0.25}]
via1 $st_riser $mpd_gate
via1 $st_riser $st_y
rect metal2 [expr {$st_riser - 0.16}] [expr {$st_y - 0.16}] [expr {$st_riser + 0.16}] [expr {$mpd_gate + 0.16}]
drop st $st_riser $st_y

drop pg $pg_riser [expr {$mps_y + $mps_w + 0.32}]

# sc from the drain of mps to the source of mpsc
rect metal1 [expr {[strip_x $mps_l $column_x 1] - 0.115}] $mps_y \
    [expr {[strip_x 2 $mpsc_x 0] + 0.115}] [expr {$mps_y + $mps_w}]

# dn on metal2 from the drain of mpd down to the strip of msn under it
set dn_x [expr {$right + $mpd_shift}]
via1 $dn_x [expr {$mpd_y + 0.21}]
via1 $dn_x [expr {$upper_top - 0.3}]
rect metal2 [expr {$dn_x - 0.16}] [expr {$upper_top - 0.46}] [expr {$dn_x + 0.16}] [expr {$mpd_y + 0.37}]

# vbp from the gate of mpsc to its riser beside the upper row
set vbp_top [expr {$mpsc_x + 1.2}]
rect metal1 [expr {$vbp_top - 0.115}] [expr {$jog_y - 0.115}] [expr {$vbp_top + 0.115}] [expr {$mps_y - 0.32}]
rect metal1 [expr {$vbp_riser - 0.115}] [expr {$jog_y - 0.115}] [expr {$vbp_top + 0.115}] [expr {$jog_y + 0.115}]
drop vbp $vbp_riser $jog_y

# sn from the drain of mpsc, stepped right of its gate contact, down to the
# gate bar of msd and msn
set sn_strip [strip_x 2 $mpsc_x 1]
set sn_x     [expr {$sn_strip + 0.465}]
rect metal1 [expr {$sn_strip - 0.115}] $mps_y [expr {$sn_x + 0.115}] [expr {$mps_y + 0.5}]
rect metal1 [expr {$sn_x - 0.115}] [expr {$upper_top + 0.16}] [expr {$sn_x + 0.115}] [expr {$mps_y + 0.5}]
pin sn metal1 [expr {$sn_x - 0.1}] [expr {$tap_y - 0.1}]

# -----------------------------------------------------------------------------
# Latch and loop gate pull-up
# -----------------------------------------------------------------------------

# sources on a strap down to the ring
set latch_vdda [expr {$latch_x - 0.45}]
set y $mps_y
foreach {name w l} $latch {
    kit_device pfet_g5v0d10v5 $name [expr {$latch_x - 0.18}] [expr {$y - 0.31}] \
        w $w l $l nf 1 guard 0 topc 1 botc 0
    rect metal1 [expr {$latch_vdda - 0.115}] $y [expr {$latch_x + 0.26}] [expr {$y + $w}]
    set latch_y($name) $y
    set gate_y($name)  [expr {$y + $w + 0.32}]
    set y [expr {$y + $w + $latch_gap}]
}

# arm from the drain of mpi down to the gates of mpl and mpg
set arm_x [strip_x 4 $latch_x 1]
foreach name {mpg mpl} {
    rect metal1 [expr {$latch_x + 0.31}] [expr {$gate_y($name) - 0.115}] \
        [expr {$arm_x + 0.115}] [expr {$gate_y($name) + 0.115}]
}
rect metal1 [expr {$arm_x - 0.115}] [expr {$gate_y(mpg) - 0.115}] [expr {$arm_x + 0.115}] [expr {$latch_y(mpi) + 0.42}]
pin arm metal1 [expr {$arm_x - 0.1}] [expr {$gate_y(mpl) + 0.4}]

# dn from the drain of mpl up to the gate of mpi and over to the riser of mpd
set dn_link [strip_x 2 $latch_x 1]
via1 $dn_link [expr {$latch_y(mpl) + 0.5}]
via1 $dn_link $gate_y(mpi)
rect metal2 [expr {$dn_link - 0.16}] [expr {$mpd_y + 0.05}] [expr {$dn_link + 0.16}] [expr {$gate_y(mpi) + 0.16}]
rect metal2 [expr {$dn_x - 0.16}] [expr {$mpd_y + 0.05}] [expr {$dn_link + 0.16}] [expr {$mpd_y + 0.37}]

# pg from the drain of mpg down past the upper row, onto metal1 above the tracks
set pg_x   [strip_x 1 $latch_x 1]
set pg_top [expr {$latch_y(mpg) + 1.0}]
set turn_y [expr {[track_y dn] + 0.75}]
via1 $pg_x $pg_top
via1 $pg_x $turn_y
rect metal2 [expr {$pg_x - 0.16}] [expr {$turn_y - 0.16}] [expr {$pg_x + 0.16}] [expr {$pg_top + 0.16}]
drop pg $pg_x [expr {$turn_y + 0.16}]

# n-tap ring on vdda, tied where the vdda straps cross it
set bottom  [expr {$mps_y - $clear}]
set ring_x1 [expr {$latch_x + 4.58 + $clear}]
tap_ring mvnsubdiff mvnsubdiffcont [expr {$column_x - $clear}] $bottom $ring_x1 $top 0.6
mcon $vdda_x [expr {$bottom - 0.3}]
mcon $latch_vdda [expr {$bottom - 0.3}]
rect metal1 [expr {$latch_vdda - 0.115}] [expr {$bottom - 0.45}] [expr {$latch_vdda + 0.115}] [expr {$latch_y(mpi) + 0.42}]
set well_x0 [expr {$column_x - $clear - 1.0}]
set well_x1 [expr {$ring_x1 + 1.0}]
rect nwell $well_x0 [expr {$bottom - 1.0}] $well_x1 [expr {$top + 1.0}]

# -----------------------------------------------------------------------------
# Lower NMOS row, gate contacts below
# -----------------------------------------------------------------------------

# The generator's cell reaches 0.44 below the diffusion, and its gate pads
# lie 0.16 to 0.39 under it.
set x [expr {$column_x + 2.0}]
foreach {name w l nf nets} $row {
    kit_device nfet_g5v0d10v5 $name $x -0.44 w $w l $l nf $nf guard 0 topc 0 botc 1
    for {set k 0} {$k <= $nf} {incr k} {
        drop [lindex $nets $k] [strip_x $l $x $k] 0
    }
    set pads($name) [list [expr {$x + 0.31}] [expr {[strip_x $l $x $nf] - 0.165}]]
    set x [expr {$x + $nf * ($l + 0.29) + 0.29 + $gap}]
}

# gate bars, each lifted to its track beside the row
set na_x [expr {[lindex $pads(mst) 0] - 1.06}]
set st_x [expr {[lindex $pads(mst) 1] + 1.04}]
rect metal1 [expr {$na_x - 0.15}] -0.39 [lindex $pads(mst) 1] -0.16
rect metal1 [expr {$st_x - 0.15}] -0.39 [lindex $pads(mdc) 1] -0.16
drop na $na_x -0.39
drop st $st_x -0.39

# -----------------------------------------------------------------------------
# Upper NMOS row, gate contacts above
# -----------------------------------------------------------------------------

# Here the cell starts 0.13 under the diffusion, and the gate pads lie 0.16
# to 0.39 over it. The drain of msd rises to its gate bar, and that of mni
# leaves on metal2 clear of its gate pad.
foreach {name edge w l nf nets} $upper_row {
    kit_device nfet_g5v0d10v5 $name $edge [expr {$upper_top - $w - 0.13}] w $w l $l nf $nf guard 0 topc 1 botc 0
    for {set k 0} {$k <= $nf} {incr k} {
        set net [lindex $nets $k]
        set strip [strip_x $l $edge $k]
        if {$net in $tracks} {
            drop $net $strip [expr {$upper_top - $w}]
        } elseif {$net eq "sn"} {
            rect metal1 [expr {$strip - 0.115}] $upper_top [expr {$strip + 0.115}] [expr {$upper_top + 0.2}]
        }
    }
    set pads($name) [list [expr {$edge + 0.31}] [expr {[strip_x $l $edge $nf] - 0.165}]]
    set upper_x1 [expr {$edge + $nf * ($l + 0.29) + 0.29}]
}

set bar_y [expr {$upper_top + 0.16}]
rect metal1 [lindex $pads(mnd2) 0] $bar_y [expr {$dn_drop + 0.15}] [expr {$bar_y + 0.23}]
rect metal1 [lindex $pads(msd) 0] $bar_y [lindex $pads(msn) 1] [expr {$bar_y + 0.23}]
drop dn $dn_drop [expr {$bar_y + 0.23}]

# mni, gate down to the dn track, drain up to the arm spine
rect metal1 [expr {$latch_drop - 0.15}] $bar_y [lindex $pads(mni) 1] [expr {$bar_y + 0.23}]
drop dn $latch_drop [expr {$bar_y + 0.23}]
via1 $arm_x [expr {$upper_top - 0.5}]
via1 $arm_x $gate_y(mpg)
rect metal2 [expr {$arm_x - 0.16}] [expr {$upper_top - 0.66}] [expr {$arm_x + 0.16}] [expr {$gate_y(mpg) + 0.16}]

# -----------------------------------------------------------------------------
# Sense pnp, base tied to its collector ring
# -----------------------------------------------------------------------------

set pnp_x  $x
set pnp_x1 [expr {$pnp_x + 6.7}]
kit_device pnp_05v5_W3p40L3p40 qst $pnp_x $pnp_y
rect locali [expr {$pnp_x + 3.0}]  [expr {$pnp_y + 0.5}]  [expr {$pnp_x + 3.7}]  [expr {$pnp_y + 1.1}]
rect locali [expr {$pnp_x + 0.13}] [expr {$pnp_y + 0.13}] [expr {$pnp_x1 - 0.13}] [expr {$pnp_y + 0.625}]
rect viali  [expr {$pnp_x + 0.5}]  [expr {$pnp_y + 0.24}] [expr {$pnp_x1 - 0.5}]  [expr {$pnp_y + 0.53}]
rect metal1 [expr {$pnp_x + 0.4}]  [expr {$pnp_y + 0.18}] [expr {$pnp_x1 - 0.4}]  [expr {$pnp_y + 0.59}]
rect metal1 [expr {$pnp_x + 1.0}]  [expr {$sub_y - 0.45}] [expr {$pnp_x + 1.6}]  [expr {$pnp_y + 0.59}]
drop est [expr {$pnp_x + 3.35}] [expr {$pnp_y + 3.35}]

# -----------------------------------------------------------------------------
# Coupling cap on dn, centred on the vdda track
# -----------------------------------------------------------------------------

# Via2 may not stand under the cap (capm.8), so the bottom plate takes its
# via2 in the margin right of the top plate. The metal3 under the top
# plate's landing must stand 1.34 from the cap (capm.11), so the landing is
# left of the bottom plate on the dn track.
set cap_y [expr {[track_y vdda] - ($cap_size + 0.4) / 2.0}]
kit_device cap_mim_m3_1 cdn $cap_x $cap_y w $cap_size l $cap_size
via2 [expr {$cap_x + $cap_size + 0.8}] [track_y vdda]

set dn_y [track_y dn]
via2 $landing_x $dn_y
square via3 $landing_x $dn_y 0.4
square metal3 $landing_x $dn_y 0.6
rect metal4 [expr {$landing_x - 0.3}] [expr {$dn_y - 0.3}] [expr {$cap_x + 1.0}] [expr {$dn_y + 0.3}]

# -----------------------------------------------------------------------------
# Tracks, substrate ring on vssa, and ports
# -----------------------------------------------------------------------------

# st, est and dn are labelled as well, so that the benches can probe them.
set track_x0 [expr {$column_x - 1.0}]
set track_x1 [expr {max($pnp_x + 3.85, $upper_x1 + 0.3)}]
foreach net $tracks {
    set y [track_y $net]
    rect metal2 $track_x0 [expr {$y - 0.25}] $track_x1 [expr {$y + 0.25}]
    pin $net metal2 $track_x0 [expr {$y - 0.1}]
    if {$net ni {st est dn}} {port make}
}

# The strip between the upper row and the n-well keeps the upper row within
# the latch-up distance of a p-tap.
set sub_x0 [expr {$well_x0 - $well_gap}]
set sub_x1 [expr {max($well_x1, $pnp_x1, $upper_x1) + $well_gap}]
tap_strip mvpsubdiff mvpsubdiffcont [expr {$sub_x0 - 0.2}] [expr {$sub_x1 + 0.2}] $tap_y
tap_ring mvpsubdiff mvpsubdiffcont $sub_x0 $sub_y $sub_x1 $sub_top 0.6
frame viali  [expr {$sub_x0 - 0.385}] [expr {$sub_y - 0.385}] [expr {$sub_x1 + 0.385}] [expr {$sub_top + 0.385}] 0.17
frame metal1 [expr {$sub_x0 - 0.45}] [expr {$sub_y - 0.45}] [expr {$sub_x1 + 0.45}] [expr {$sub_top + 0.45}] 0.3
pin vssa metal1 $sub_x0 [expr {$sub_y - 0.4}]
port make

gds write $env(LAYOUT_GDS)
quit -noprompt
