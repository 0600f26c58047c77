# =============================================================================
# tsense_ptat.tcl  PNP array, NMOS pair and resistors of the core
# =============================================================================

port vssa  inout
port na    inout
port d8    out
port vbn   in
port r8    inout
port e8    inout
port vrefh in
port vhi   out

# -----------------------------------------------------------------------------
# PNP array, 1:8
# -----------------------------------------------------------------------------

pnp q1 vssa vssa e1 "unit at the centre of the 3x3 array"
for {set i 1} {$i <= 8} {incr i} {
    pnp q8_$i vssa vssa e8 "one of eight ring units, repeated for separate mismatch draws"
}

# -----------------------------------------------------------------------------
# PTAT resistor and tilt resistor, identical units
# -----------------------------------------------------------------------------

set previous r8
for {set i 1} {$i <= 11} {incr i} {
    set next [expr {$i == 11 ? "e8" : "r8_$i"}]
    rhigh rc$i $previous $next vssa 1.41 9.4 "11 units give 26.9 kOhm for 2 uA, 1.41 um wide for matching"
    set previous $next
}

# The tilt drop is I_t times R_t, which holds (I_t/I)(R_t/R) times delta-VBE.
# 34 units against 11, with the 2 kOhm vrefh source, give 0.28 mV/K, where
# the bow after the two-point trim is least on the transistors.
set previous vrefh
for {set i 1} {$i <= 34} {incr i} {
    set next [expr {$i == 34 ? "vhi" : "rt_$i"}]
    rhigh rt$i $previous $next vssa 1.41 9.4 "tilt unit, same as the PTAT unit so that R_t/R is a count"
    set previous $next
}

# -----------------------------------------------------------------------------
# NMOS pair with cascodes
# -----------------------------------------------------------------------------

nfet mn1  sn1 na e1 vssa W 160 L 16 nf 8 why "weak inversion, W/L 10 and 2560 um2 for 0.23 mV pair offset"
nfet mn2  sn2 na r8 vssa W 160 L 16 nf 8 why "matches mn1"
nfet mnc1 na  vbn sn1 vssa W 20 L 2 nf 1 why "cascode holds the pair drains equal"
nfet mnc2 d8  vbn sn2 vssa W 20 L 2 nf 1 why "matches mnc1"
