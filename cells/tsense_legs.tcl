# =============================================================================
# tsense_legs.tcl  Cascode bias, sinks and charge leg of the core
# =============================================================================

port vdda inout
port vssa inout
port vgn  in
port vbn  out
port vbp  out
port ichg out
port idis in
port vhi  inout
port icmp in

proc pstack {name d g s w count why {l 20}} {
    set top $s
    for {set i 1} {$i <= $count} {incr i} {
        set bottom [expr {$i == $count ? $d : "${name}_$i"}]
        pfet ${name}$i $bottom $g $top vdda W $w L $l nf [expr {max(1, int($w / 10))}] why $why
        set top $bottom
    }
}

proc nstack {name d g s w count why} {
    set bottom $s
    for {set i 1} {$i <= $count} {incr i} {
        set top [expr {$i == $count ? $d : "${name}_$i"}]
        nfet ${name}$i $top $g $bottom vssa W $w L 20 why $why
        set bottom $top
    }
}

# -----------------------------------------------------------------------------
# Cascode bias branches
# -----------------------------------------------------------------------------

nfet mbn2 vbn vbn vbn2 vssa W 5 L 2 why "same current density as mnc1, so vbn minus its VGS is vbn2"
nfet mbn1 vbn2 vbn2 vssa vssa W 1 L 12 why "narrow diode sets vbn2 near VEB plus 0.65 V"
pfet mbp  vbp vbp vdda vdda W 0.42 L 20 why "narrow diode puts vbp 0.35 V below the mirror gate"
nfet mbsc vbp vbn2 mbs_d vssa W 5 L 2 why "cascode of the vbp sink"
nfet mbs  mbs_d vbn2 vssa vssa W 1 L 12 why "copies mbn1, 0.5 uA"

# -----------------------------------------------------------------------------
# NMOS diode and sinks
# -----------------------------------------------------------------------------

nfet mndc vgn vbn2 snd vssa W 24 L 2 why "low-voltage cascode of the diode"
nstack mnda snd vgn vssa 12 3 "two units in parallel take the 2 uA output leg"
nstack mndb snd vgn vssa 12 3 "second diode unit"

foreach sink {p2 dis tilt cmp} drain {vgp2 idis vhi icmp} {
    nfet mnsc_$sink $drain vbn2 sn_$sink vssa W 12 L 2 why "cascode, same density as mndc"
    nstack mns_$sink sn_$sink vgn vssa 12 3 "one unit, 1 uA, 720 um2 for 0.25% against the diode"
}

# -----------------------------------------------------------------------------
# Second PMOS diode and charge leg
# -----------------------------------------------------------------------------

pstack mpd sd vgp2 vdda 28 3 "second diode, 1680 um2 so that the charge leg matches to 0.25%"
pfet   mpdc vgp2 vbp sd sd W 20 L 2 why "cascode of the second diode"
pstack mpch sch vgp2 vdda 28 3 "charge leg, same unit as the second diode"
pfet   mpchc ichg vbp sch sch W 20 L 2 why "cascode keeps the charge current flat against vcap"
