# =============================================================================
# tsense_comp.tcl  Two-stage ramp comparator with 3.3 V output
# =============================================================================

port vdda inout
port vssa inout
port inp  in
port inn  in
port icmp inout
port out  out

# -----------------------------------------------------------------------------
# Bias from icmp
# -----------------------------------------------------------------------------

pfet mb0a icmp icmp vdda vdda W 1    L 4   nf 1 why "first of two diode units for the 1 uA PTAT leg, the unit of every mirror"
pfet mb0b icmp icmp vdda vdda W 1    L 4   nf 1 why "second diode unit"
foreach index {1 2 3 4 5 6 7 8 9 10 11 12} {
    pfet mt$index tail icmp vdda vdda W 1 L 4 nf 1 why "tail unit, twelve units give 6 uA"
}

# NMOS cascode bias
pfet mb1  vcn  icmp vdda vdda W 1    L 4   nf 1 why "0.5 uA into the NMOS cascode bias"
nfet mbn1 vcn  vcn  bn1  vssa W 0.42 L 5   nf 1 why "replica of the cascodes, narrow to lift vcn"
nfet mbn2 bn1  vcn  vssa vssa W 0.84 L 20  nf 1 why "long, its drop in triode sets the legs' drain margin"

# Sink bias
pfet mb2  vbn  icmp vdda vdda W 1    L 4   nf 1 why "0.5 uA into the sink diode"
nfet mbd  vbn  vbn  vssa vssa W 4    L 4   nf 1 why "diode of the sinks, wide for a low saturation voltage"

# PMOS cascode bias
nfet mb3  vcp  vbn  vssa vssa W 4    L 4   nf 1 why "copy of mbd, 0.5 uA"
pfet mbp1 bp1  vcp  vdda vdda W 1    L 10  nf 1 why "long, its drop in triode sets the mirror's drain margin"
pfet mbp2 vcp  vcp  bp1  bp1  W 1    L 0.5 nf 1 why "replica of m7c"

# The input cascode bias hangs from the tail, so that the pair keeps the same
# drain margin at both thresholds.
pfet mbg2 bg   vcg  tail tail W 0.42 L 10  nf 1 why "long, its drop in triode sets the pair's drain margin"
pfet mbg1 vcg  vcg  bg   bg   W 0.42 L 1.6 nf 1 why "replica of mc1 at its current density"
nfet mg   vcg  vbn  vssa vssa W 2    L 4   nf 1 why "half copy of mbd, 0.25 uA, saturated with vcg down to 0.2 V"

# -----------------------------------------------------------------------------
# First stage: PMOS pair, cascodes, diode and cross-coupled loads
# -----------------------------------------------------------------------------

# The pair's well is tied to vdda, not to the tail. The body effect lifts the
# tail by about 0.3 V, which the cascodes need at vlo on the fs and hot corners.
pfet mp1  dp   inp  tail vdda W 24   L 1   nf 4 why "24 um2 for a 3.5 mV pair offset sigma, weak inversion for gm"
pfet mp2  dn   inn  tail vdda W 24   L 1   nf 4 why "matched to mp1"
pfet mc1  xp   vcg  dp   dp   W 2.3  L 0.8 nf 1 why "keeps the pair drain capacitance off xp"
pfet mc2  xn   vcg  dn   dn   W 2.3  L 0.8 nf 1 why "matched to mc1"
nfet ml1  xp   xp   vssa vssa W 0.42 L 0.8 nf 1 why "diode load, limits the swing of xp"
nfet ml2  xn   xn   vssa vssa W 0.42 L 0.8 nf 1 why "matched to ml1"
nfet mx1  xp   xn   vssa vssa W 0.42 L 0.9 nf 1 why "0.9 of the diode current by length alone, so the ratio holds at sf and fs"
nfet mx2  xn   xp   vssa vssa W 0.42 L 0.9 nf 1 why "matched to mx1"

# -----------------------------------------------------------------------------
# Second stage: cascoded push-pull into the integrating node
# -----------------------------------------------------------------------------

nfet m5   mc   xn   vssa vssa W 0.67 L 0.8 nf 1 why "pull-up leg, 1.6 times the diode W/L at its length"
nfet m5c  mirc vcn  mc   vssa W 0.84 L 0.5 nf 1 why "cascode, narrow for a light drain"
nfet m6   oc   xp   vssa vssa W 0.67 L 0.8 nf 1 why "pull-down leg, matched to m5"
nfet m6c  int  vcn  oc   vssa W 0.84 L 0.5 nf 1 why "matched to m5c"
pfet m7   am   mirc vdda vdda W 2    L 0.5 nf 1 why "mirror diode through its cascode, short for a fast pole at mirc"
pfet m7c  mirc vcp  am   am   W 2    L 0.5 nf 1 why "low-voltage cascode, holds the m7 drain at that of m8"
pfet m8   ap   mirc vdda vdda W 2    L 0.5 nf 1 why "pull-up, matched to m7"
pfet m8c  int  vcp  ap   ap   W 2    L 0.5 nf 1 why "matched to m7c"
nfet mcl  int  int  vssa vssa W 0.42 L 2   nf 1 why "clamp, so the falling edge starts from a level tied to vssa"

# A standing current keeps the mirror on while m5 is off, so that the rising
# edge does not first pull mirc down from near vdda. Its copy in m8 is an
# intended offset that moves about 1 ns from the falling edge to the rising.
nfet mk1  mirc vbn  vssa vssa W 2.5  L 4   nf 1 why "0.31 uA, five eighths of mbd, which pays back the rising edge that the keeper slows"

# -----------------------------------------------------------------------------
# Output buffer: NMOS-input stage with a boosted pull-up, then an inverter
# -----------------------------------------------------------------------------

# The boost copies the pull-down current into the pull-up of outb only while
# out is high, so it speeds the falling edge and then turns itself off. With
# out low a weak keeper holds outb, so the rising edge trips low on int.
nfet m9   bc    xp    vssa vssa W 0.42 L 0.8 nf 1 why "one diode unit, light on xp"
nfet m9c  bs    vcn   bc   vssa W 0.84 L 0.5 nf 1 why "cascode, as m5c"
nfet m9s  boost out   bs   vssa W 0.42 L 0.5 nf 1 why "switch, boost on only while out is high"
pfet m10  boost boost vdda vdda W 0.42 L 0.5 nf 1 why "diode of the boost mirror"
pfet mi1p outb  boost vdda vdda W 1.2  L 0.5 nf 1 why "pull-up grows with the pull-down of int, so outb rises fast"
pfet mkp  outb  out   vdda vdda W 0.42 L 4   nf 1 why "keeper, on while out is low, so outb snaps high and holds against the threshold step"
nfet mi1n outb  int   vssa vssa W 0.9  L 0.5 nf 1 why "trip a threshold above vssa, not tied to vdda"
nfet mo1  out   outb  vssa vssa W 0.9  L 0.5 nf 1 why "edges of a few ns into 50 fF and the tsense_shift input"
pfet mo2  out   outb  vdda vdda W 1.25 L 0.5 nf 1 why "about equal rise and fall on that load"

# -----------------------------------------------------------------------------
# Estimated wire loads
# -----------------------------------------------------------------------------

wire tail  4f   "twelve tail units to the pair sources and mbg2, 40 um"
wire vcn   3f   "gates of four cascodes and the replica stack, 30 um"
wire bn1   0.5f "inside the vcn stack, 5 um"
wire vbn   2.5f "gates of four sinks, 25 um"
wire vcp   2.5f "vcp stack to the two mirror cascodes, 25 um"
wire bp1   0.5f "inside the vcp stack, 5 um"
wire vcg   2f   "bias stack to both input cascodes, 20 um"
wire bg    0.5f "inside the vcg stack, 5 um"
wire dp    1f   "pair drain to its cascode, 10 um"
wire dn    1f   "matched to dp"
wire xp    2f   "cascode to loads and three leg gates, 20 um"
wire xn    2f   "matched to xp"
wire mc    0.5f "leg to its cascode, 5 um"
wire oc    0.5f "leg to its cascode, 5 um"
wire bc    0.5f "leg to its cascode, 5 um"
wire bs    0.5f "cascode to the boost switch, 5 um"
wire mirc  1.5f "mirror gates, m5c and mk1, 15 um"
wire am    0.5f "mirror to its cascode, 5 um"
wire ap    0.5f "mirror to its cascode, 5 um"
wire int   1.5f "both cascodes, the clamp and mi1n, 15 um"
wire boost 1f   "boost mirror to mi1p, 10 um"
wire outb  1f   "buffer, keeper and inverter gates, 10 um"
