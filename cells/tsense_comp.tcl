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

pfet mb0a icmp icmp vdda vdda W 1    L 4   why "first of two diode units for the 1 uA PTAT leg, the unit of every mirror"
pfet mb0b icmp icmp vdda vdda W 1    L 4   why "second diode unit"
pfet mt1  tail icmp vdda vdda W 1    L 4   why "tail unit, eleven units give 5.5 uA"
pfet mt2  tail icmp vdda vdda W 1    L 4   why "tail unit"
pfet mt3  tail icmp vdda vdda W 1    L 4   why "tail unit"
pfet mt4  tail icmp vdda vdda W 1    L 4   why "tail unit"
pfet mt5  tail icmp vdda vdda W 1    L 4   why "tail unit"
pfet mt6  tail icmp vdda vdda W 1    L 4   why "tail unit"
pfet mt7  tail icmp vdda vdda W 1    L 4   why "tail unit"
pfet mt8  tail icmp vdda vdda W 1    L 4   why "tail unit"
pfet mt9  tail icmp vdda vdda W 1    L 4   why "tail unit"
pfet mt10 tail icmp vdda vdda W 1    L 4   why "tail unit"
pfet mt11 tail icmp vdda vdda W 1    L 4   why "tail unit"
pfet mb1  vcn  icmp vdda vdda W 1    L 4   why "0.5 uA into the cascode bias"
nfet mb2  vcn  vcn  vssa vssa W 0.42 L 4.5 why "long diode sets vcn near 1.13 V for the NMOS cascodes"
nfet mb3  vcp  vcn  vssa vssa W 0.42 L 4.5 why "copy of mb2, 0.5 uA for the PMOS cascode bias"
pfet mb4  vcp1 vcp1 vdda vdda W 0.42 L 2.3 why "first of two diodes, vcp sits a fixed 2.6 V below vdda"
pfet mb5  vcp  vcp  vcp1 vcp1 W 0.42 L 2.3 why "second diode, own well"

# -----------------------------------------------------------------------------
# First stage: PMOS pair, cascodes, diode and cross-coupled loads
# -----------------------------------------------------------------------------

pfet mp1  dp   inp  tail tail W 24   L 1   nf 4 why "24 um2 for a 3.5 mV pair offset sigma, weak inversion for gm"
pfet mp2  dn   inn  tail tail W 24   L 1   nf 4 why "matched to mp1"
pfet mc1  xp   vssa dp   dp   W 2.3  L 0.8 why "gate at vssa, keeps the pair drain capacitance off xp"
pfet mc2  xn   vssa dn   dn   W 2.3  L 0.8 why "matched to mc1"
nfet ml1  xp   xp   vssa vssa W 0.42 L 0.8 why "diode load, limits the swing of xp"
nfet ml2  xn   xn   vssa vssa W 0.42 L 0.8 why "matched to ml1"
nfet mx1  xp   xn   vssa vssa W 0.42 L 1   why "0.8 of the diode current by length alone, so the ratio holds at sf and fs"
nfet mx2  xn   xp   vssa vssa W 0.42 L 1   why "matched to mx1"

# -----------------------------------------------------------------------------
# Second stage: cascoded push-pull into the integrating node
# -----------------------------------------------------------------------------

nfet m5   mc   xn   vssa vssa W 1.5  L 0.6 why "pull-up leg, 4.8 times the diode W/L"
nfet m5c  mir  vcn  mc   vssa W 0.7  L 0.6 why "holds the m5 drain near 0.14 V at any vdda"
nfet m6   oc   xp   vssa vssa W 1.5  L 0.6 why "pull-down leg, matched to m5"
nfet m6c  int  vcn  oc   vssa W 0.7  L 0.6 why "matched to m5c"
pfet m7   mir  mir  vdda vdda W 1    L 0.5 why "mirror diode, short for a fast pole at mir"
pfet m8   op   mir  vdda vdda W 1    L 0.5 why "pull-up, matched to m7"
pfet m8c  int  vcp  op   vdda W 0.75 L 0.5 why "fixes the m8 drain below vdda so the pull-up current does not follow vdda"
nfet mcl  int  int  vssa vssa W 0.42 L 2.75 why "clamp near 1.7 V, so the falling edge starts from a level tied to vssa"

# -----------------------------------------------------------------------------
# Output buffer: NMOS-input stage with a boosted pull-up, then an inverter
# -----------------------------------------------------------------------------

nfet m9   bc    xp    vssa vssa W 0.42 L 0.5  why "copy of the int pull-down current"
nfet m9c  boost vcn   bc   vssa W 0.84 L 0.6  why "cascode of the boost leg, as m5c"
pfet m10  boost boost vdda vdda W 0.42 L 0.5  why "diode of the boost mirror"
pfet mi1p outb  boost vdda vdda W 1.2  L 0.5  why "pull-up grows with the pull-down of int, so outb rises fast"
nfet mi1n outb  int   vssa vssa W 0.7  L 0.5  why "trip near 0.9 V above vssa, not tied to vdda"
nfet mo1  out   outb  vssa vssa W 0.9  L 0.5  why "edges of a few ns into 50 fF and the tsense_shift input"
pfet mo2  out   outb  vdda vdda W 1.25 L 0.5  why "about equal rise and fall on that load"
