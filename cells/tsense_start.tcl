# =============================================================================
# tsense_start.tcl  Start-up circuit of the core
# =============================================================================

port vdda inout
port vssa inout
port na   in
port pg   inout
port vbp  inout
port vgn  inout

# -----------------------------------------------------------------------------
# Start-up
# -----------------------------------------------------------------------------

# The pull-up is weak and always on, so st is high while the core is off.
# mst senses the pair gate against its own pnp and overcomes the pull-up
# once the pair conducts, which releases the injectors. st then rests one
# VEB up, so the pg and vbp injectors return to est as well and see no gate
# drive, and the followers on na and vgn are held off by their negative VGS.
#
# mij4 lifts vgn while st is high, because the 2 uA output leg alone would
# take tens of microseconds to charge the 14,400 um2 of sink gate on vgn.
set previous vdda
for {set i 1} {$i <= 10} {incr i} {
    set next [expr {$i == 10 ? "st" : "stp_$i"}]
    pfet mstp$i $next vssa $previous vdda W 0.42 L 20 nf 1 why "ten long devices limit the pull-up to about 0.2 uA"
    set previous $next
}
pnp  qst vssa vssa est "sense unit outside the matched array"
nfet mst  st  na   est  vssa W 40 L 1 nf 8 why "W/L 40, so it trips before the core overshoots at ss_cold"
nfet mij1 pg  st   est  vssa W 2 L 2 nf 1 why "injector on the loop gate, L 2 so that pg is not pulled far below its final level"
nfet mij2 vbp st   est  vssa W 2 L 1 nf 1 why "injector on the cascode bias, which is off at zero current"
nfet mij3 vdda st  na   vssa W 4 L 1 nf 1 why "follower lifts the pair gate, whose 5 pF the mirror alone charges slowly"
nfet mij4 vdda st  vgn  vssa W 2 L 1 nf 1 why "follower lifts the sinks' gate 0.3 V above its working level at ss_cold, and a wider one starts no faster"

# -----------------------------------------------------------------------------
# Estimated wire loads
# -----------------------------------------------------------------------------

wire st  3f "pull-up end and sense drain to four injector gates, 30 um"
wire est 3f "sense and injector sources to the sense pnp, 30 um"
for {set i 1} {$i < 10} {incr i} {
    wire stp_$i 0.2f "link of the pull-up chain, 2 um"
}
