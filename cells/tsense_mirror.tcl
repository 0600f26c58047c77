# =============================================================================
# tsense_mirror.tcl  Low-voltage cascoded PMOS mirror of the core
# =============================================================================

port vdda inout
port vssa inout
port pg   inout
port vbp  in
port na   out
port vbn  out
port vgn  out
port ichg out

# Mirror units are stacks of identical long channels, because the longest
# model bin is 20 um and the matching rule needs more gate area than that.
proc pstack {name d g s w count why {l 20}} {
    set top $s
    for {set i 1} {$i <= $count} {incr i} {
        set bottom [expr {$i == $count ? $d : "${name}_$i"}]
        pfet ${name}$i $bottom $g $top vdda W $w L $l nf 1 why $why
        set top $bottom
    }
}

# -----------------------------------------------------------------------------
# Legs on the loop gate
# -----------------------------------------------------------------------------

# Every PMOS cascode sits in a well of its own, tied to its source. The kit's
# impact ionisation current then returns through the leg instead of adding to
# the drain current, which at ss and -40 C was 2.7% with the well on vdda.

pstack mp1 sp1 pg vdda 10 2 "1x leg, W/L 0.25: Vt matching set by L, narrow for a light loop gate"
pfet   mpc1 na vbp sp1 sp1 W 40 L 2 nf 4 why "cascode, wide for low overdrive"
pstack mp2 sp2 pg vdda 10 2 "8x leg, same unit as the 1x leg"
pfet   mpc2 pg vbp sp2 sp2 W 40 L 2 nf 4 why "cascode of the loop diode"
pstack mp3 sp3 pg vdda 2.5 2 "cascode bias leg, quarter current"
pfet   mpc3 vbn vbp sp3 sp3 W 10 L 2 nf 1 why "cascode, quarter width"
pstack mp4 sp4 pg vdda 10 2 "output leg, same unit as the core legs"
pfet   mpc4 vgn vbp sp4 sp4 W 40 L 2 nf 4 why "cascode, as mpc1"

# The charge leg hangs on pg itself, one mirror stage from the 1x leg.
pstack mpch sch pg vdda 7.6 3 "charge leg, three units at half the 1x density; W 7.6 makes up what a three-unit stack loses against a two-unit one"
pfet   mpchc ichg vbp sch sch W 20 L 2 nf 2 why "cascode at the density of mpc1, keeps the charge current flat against vcap"
