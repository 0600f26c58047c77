# =============================================================================
# tsense_legs.tcl  Cascode bias and NMOS sinks of the core
# =============================================================================

port vdda inout
port vssa inout
port vgn  in
port vbn  out
port vbp  out
port idis in
port vhi  inout
port icmp in

proc nstack {name d g s w count why} {
    set bottom $s
    for {set i 1} {$i <= $count} {incr i} {
        set top [expr {$i == $count ? $d : "${name}_$i"}]
        nfet ${name}$i $top $g $bottom vssa W $w L 20 nf 1 why $why
        set bottom $top
    }
}

# -----------------------------------------------------------------------------
# Cascode bias branches
# -----------------------------------------------------------------------------

# vbn must fall with temperature about as fast as e1 plus the VGS of mnc1, so
# that the pair keeps its headroom when cold and mpc3 keeps its own when hot.
# A pnp under the diode gives that slope. The NMOS sinks take vbc, about
# 0.2 V above what one vbn branch could give them.
nfet mbn  vbn vbn vbe vssa W 1 L 9 nf 1 why "on qbn, vbn is 2.20 V at ss_cold and 1.94 V at ss, 85 C, passives low"
pnp  qbn  vssa vssa vbe "sets the slope of vbn, outside the matched array"
pfet mbp  vbp vbp vdda vdda W 0.88 L 20 nf 1 why "vbp splits the headroom between mp*2 and mpc3"
nfet mbs  vbp vbn vbs vssa W 1 L 9 nf 1 why "copies mbn, 0.5 uA"
pnp  qbs  vssa vssa vbs "as qbn"

# vbc is fed from vbp, not from a leg whose own sink hangs on vbc, which
# would have a second stable state with every branch off.
pfet mbcp vbc vbp vdda vdda W 0.88 L 20 nf 1 why "copies mbp, 0.5 uA"
nfet mbc  vbc vbc vssa vssa W 0.42 L 13 nf 1 why "narrow diode sets vbc 0.2 V above the sinks' saturation"

# -----------------------------------------------------------------------------
# NMOS diode and sinks
# -----------------------------------------------------------------------------

nfet mndc vgn vbc snd vssa W 24 L 2 nf 2 why "low-voltage cascode of the diode"
nstack mnda snd vgn vssa 24 6 "two stacks in parallel take the 2 uA output leg"
nstack mndb snd vgn vssa 24 6 "second diode stack"

foreach sink {dis tilt cmp} drain {idis vhi icmp} {
    nfet mnsc_$sink $drain vbc sn_$sink vssa W 12 L 2 nf 1 why "cascode, same density as mndc"
    nstack mns_$sink sn_$sink vgn vssa 24 6 "1 uA, 2880 um2 at the density of W 12 L 60, 0.13% against the diode at ss_cold"
}
