# =============================================================================
# tsense_start.tcl  Start-up circuit of the core
# =============================================================================

port vdda inout
port vssa inout
port na   in
port pg   inout
port vbp  inout

# -----------------------------------------------------------------------------
# Start-up
# -----------------------------------------------------------------------------

# The pull-up is weak and always on, so st is high while the core is off.
# mst senses the pair gate against its own pnp and overcomes the pull-up
# once the pair conducts, which releases both injectors. st then rests one
# VEB up, so the injectors return to est as well and see no gate drive.
set previous vdda
for {set i 1} {$i <= 10} {incr i} {
    set next [expr {$i == 10 ? "st" : "stp_$i"}]
    pfet mstp$i $next vssa $previous vdda W 0.42 L 20 why "ten long devices limit the pull-up to about 0.2 uA"
    set previous $next
}
pnp  qst vssa vssa est "sense unit outside the matched array"
nfet mst  st  na   est  vssa W 20 L 2 why "wide, so it trips near half the core current"
nfet mij1 pg  st   est  vssa W 2 L 1 why "strong injector on the loop gate, so the core conducts as soon as the ramp allows"
nfet mij2 vbp st   est  vssa W 2 L 1 why "injector on the cascode bias, which is off at zero current"
