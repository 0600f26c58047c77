# =============================================================================
# tsense_start.tcl  Start-up circuit of the core
# =============================================================================

port vdda inout
port vssa inout
port na   inout
port pg   inout
port vbp  inout
port vgn  inout
port vbn  inout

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
    pfet mstp$i $next vssa $previous vdda W 0.42 L 20 nf 1 why "ten long devices limit the pull-up to about 0.15 uA"
    set previous $next
}
pnp  qst vssa vssa est "sense unit outside the matched array"
nfet mst  st  na   est  vssa W 40 L 1 nf 8 why "W/L 40, so it trips before the core overshoots at ss_cold"
nfet mij1 pg  st   est  vssa W 2 L 2 nf 1 why "injector on the loop gate, L 2 so that pg is not pulled far below its final level"
nfet mij2 vbp st   est  vssa W 2 L 1 nf 1 why "injector on the cascode bias, which is off at zero current"
nfet mij3 vdda st  na   vssa W 4 L 1 nf 1 why "follower lifts the pair gate, whose 5 pF the mirror alone charges slowly"
nfet mij4 vdda st  vgn  vssa W 2 L 1 nf 1 why "follower lifts the sinks' gate 0.3 V above its working level at ss_cold, and a wider one starts no faster"

# -----------------------------------------------------------------------------
# Reset of a core left charged
# -----------------------------------------------------------------------------

# na and vbn keep their charge through a short drop of vdda, and pg is
# coupled below ground, so a returning core can stand anywhere between off
# and its working point. cdn couples dn up with the returning supply, mni
# pulls arm down, and mpl latches dn at vdda, so every return resets the
# core whatever the off time. mpg lifts pg, mnd and mnd2 empty na and vbn,
# and mst lets st rise. mdc then empties dn and clears the latch, and the
# injectors start the core as they do from zero.
#
# With vdda up, mps copies the current of the core legs through a cascode on
# vbp, so it conducts only where the legs can. While st releases the
# injectors and the copy is below 29% of its working current (tt, ss_cold and
# ff_hot), mpd outruns msn, and dn rises until the same latch takes over.
pfet mps  sc  pg  vdda vdda W 0.5 L 10 nf 1 why "copy at a quarter of a core leg, 0.49 uA at tt, on 5 um2 of the loop gate"
pfet mpsc sn  vbp sc   vdda W 8 L 2 nf 1 why "cascode at the density of the core's, so the copy sees the legs' headroom"
nfet msd  sn  sn  est  vssa W 5 L 2 nf 1 why "diode of the copy"
nfet msn  dn  sn  est  vssa W 30 L 2 nf 6 why "six times msd, which leaves margin at fast and cold, where mpd pulls hardest against the copy"
pfet mpd  dn  st  vdda vdda W 0.42 L 20 nf 1 why "weakest single pull-up, 0.6 to 1.4 uA over the corners"
nfet mnd  na  dn  est  vssa W 1 L 4 nf 1 why "empties the 5 pF of na within a microsecond"
nfet mnd2 vbn dn  est  vssa W 1 L 4 nf 1 why "empties vbn, so that the pair starts with its cascodes off"
pfet mpi  arm dn  vdda vdda W 0.42 L 4 nf 1 why "holds arm at vdda while dn rests near est, weak, so mni pulls it down"
nfet mni  arm dn  est  vssa W 1 L 1 nf 1 why "pulls arm down once dn stands a threshold above est"
pfet mpl  dn  arm vdda vdda W 1 L 2 nf 1 why "lifts dn to vdda once arm falls, so the reset goes fully on"
nfet mdc  dn  st  est  vssa W 2 L 1 nf 1 why "empties dn once st rises, and outruns mpl"
pfet mpg  pg  arm vdda vdda W 2 L 1 nf 1 why "lifts pg to vdda while the reset is on, so the legs and the copy are off"
mim  cdn  dn vdda 20 20 "0.8 pF against about 0.1 pF on dn, so dn follows a returning supply ahead of the copy"

# -----------------------------------------------------------------------------
# Estimated wire loads
# -----------------------------------------------------------------------------

wire st  3f "pull-up end and sense drain to four injector gates and mpd, 30 um"
wire est 3f "sense, copy and injector sources to the sense pnp, 30 um"
wire sn  15f "copy cascode down past the tracks to the copy mirror, 40 um"
wire dn  28f "mpd drain to msn, the latch and the landing of cdn, and along its track to the reset gates"
wire arm 3f "inverter output to mpl and mpg, 20 um"
for {set i 1} {$i < 10} {incr i} {
    wire stp_$i 0.2f "link of the pull-up chain, 2 um"
}
