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
foreach index {1 2 3 4 5 6 7 8 9 10 11} {
    pfet mt$index tail icmp vdda vdda W 1 L 4 nf 1 why "tail unit, eleven units give 5.5 uA"
}

# NMOS cascode bias
pfet mb1  vcn  icmp vdda vdda W 1    L 4   nf 1 why "0.5 uA into the NMOS cascode bias"
nfet mbn1 vcn  vcn  bn1  vssa W 0.42 L 5    nf 1 why "replica of the cascodes"
nfet mbn2 bn1  vcn  vssa vssa W 0.84 L 20  nf 1 why "long, its drop sets the legs' drain margin"

# NMOS sink bias
pfet mb2  vbn  icmp vdda vdda W 1    L 4   nf 1 why "0.5 uA into the sink diode"
nfet mbd  vbn  vbn  vssa vssa W 4    L 4   nf 1 why "diode of the bias sinks, wide for a low saturation voltage"

# PMOS cascode bias
nfet mb3  vcp  vbn  vssa vssa W 4    L 4   nf 1 why "copy of mbd, 0.5 uA"
pfet mbp1 bp1  vcp  vdda vdda W 1    L 10  nf 1 why "long, its drop sets the mirror's drain margin"
pfet mbp2 vcp  vcp  bp1  bp1  W 1    L 0.5 nf 1 why "replica of m7c"

# Input cascode bias, taken from the tail so that it follows the input level
pfet mbg2 bg   vcg  tail tail W 0.42 L 10  nf 1 why "long, its drop sets the pair's drain margin"
pfet mbg1 vcg  vcg  bg   bg   W 0.42 L 1.6 nf 1 why "replica of mc1 at its current density"
nfet mg   vcg  vbn  vssa vssa W 2    L 4   nf 1 why "half copy of mbd, 0.25 uA, saturated with vcg down to 0.2 V"

# -----------------------------------------------------------------------------
# First stage: PMOS pair, cascodes, diode and cross-coupled loads
# -----------------------------------------------------------------------------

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
pfet m7   am   mirc vdda vdda W 2    L 0.5 nf 1 why "mirror unit, short for a fast pole at mirc"
pfet m7c  mirc vcp  am   am   W 2    L 0.5 nf 1 why "low-voltage cascode, holds the m7 drain at that of m8"
pfet m8   ap   mirc vdda vdda W 2    L 0.5 nf 1 why "pull-up, matched to m7"
pfet m8c  int  vcp  ap   ap   W 2    L 0.5 nf 1 why "matched to m7c"
nfet mcl  int  int  vssa vssa W 0.42 L 2.75 nf 1 why "clamp, so the falling edge starts from a level tied to vssa"

# A small standing current keeps the mirror on while m5 is off, so that the
# rising edge does not first have to pull mirc down from vdda. Its copy in m8
# lifts the rest level of int at equal inputs toward the buffer's trip.
nfet mk1  mirc vbn  vssa vssa W 0.67 L 4   nf 1 why "keeps about 0.08 uA in m7"

# -----------------------------------------------------------------------------
# Output buffer: NMOS-input stage with a boosted pull-up, then an inverter
# -----------------------------------------------------------------------------

nfet m9   bc    xp    vssa vssa W 0.42 L 1.6 nf 1 why "copy of a third of the pull-down"
nfet m9c  boost vcn   bc   vssa W 0.84 L 0.5 nf 1 why "cascode unit"
pfet m10  boost boost vdda vdda W 0.42 L 0.5 nf 1 why "diode of the boost mirror"
pfet mi1p outb  boost vdda vdda W 1.2  L 0.5 nf 1 why "pull-up grows with the pull-down of int, so outb rises fast"
nfet mi1n outb  int   vssa vssa W 0.9  L 0.5 nf 1 why "trip near 0.9 V above vssa, not tied to vdda"
nfet mo1  out   outb  vssa vssa W 0.9  L 0.5 nf 1 why "edges of a few ns into 50 fF and the tsense_shift input"
pfet mo2  out   outb  vdda vdda W 1.25 L 0.5 nf 1 why "about equal rise and fall on that load"
