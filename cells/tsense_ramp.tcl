# =============================================================================
# tsense_ramp.tcl  Ramp steering, timing capacitor and threshold select
# =============================================================================

port vdda inout
port vssa inout
port ichg inout
port idis inout
port vhi  inout
port vlo  in
port sel  in
port vcap out
port vth  out

# -----------------------------------------------------------------------------
# Select inverter
# -----------------------------------------------------------------------------

pfet mpinv selb sel vdda vdda W 1   L 0.5 why "small CMOS inverter, no static current"
nfet mninv selb sel vssa vssa W 0.5 L 0.5 why "small, selb drives four switch gates"

# -----------------------------------------------------------------------------
# Charge steering
# -----------------------------------------------------------------------------

# The charge and discharge switches on vcap have the same size and opposite
# gates, so most of the channel charge released by one at an edge is taken
# up by the other.
nfet mnchg     vcap  selb ichg vssa W 0.5 L 0.5 why "same size as mndis, injections cancel on vcap"
nfet mnchgdump dump  sel  ichg vssa W 0.5 L 0.5 why "same size as mnchg, ichg node keeps its load"
nfet mndump    dump  dump vssa vssa W 1   L 6   why "L 6 puts the diode near vhi at 1 uA, so both edges share equal charge"

# -----------------------------------------------------------------------------
# Discharge steering
# -----------------------------------------------------------------------------

# The discharge current is dumped into vlo, which vrefl holds without a
# supply term. A diode from vdda would make the vcap step follow the supply.
nfet mndis     vcap  sel  idis vssa W 0.5 L 0.5 why "same size as mnchg, injections cancel on vcap"
nfet mndisdump vlo   selb idis vssa W 0.5 L 0.5 why "same size as mndis, idis node keeps its load"

# -----------------------------------------------------------------------------
# Threshold select
# -----------------------------------------------------------------------------

nfet mnhi vth selb vhi vssa W 0.5 L 0.5 why "small, little charge taken from vhi"
pfet mphi vth sel  vhi vdda W 0.5 L 0.5 why "small, nearly off below 1.2 V"
nfet mnlo vth sel  vlo vssa W 0.5 L 0.5 why "same as mnhi, equal load on both thresholds"
pfet mplo vth selb vlo vdda W 0.5 L 0.5 why "same as mphi, equal load on both thresholds"

# -----------------------------------------------------------------------------
# Capacitors
# -----------------------------------------------------------------------------

mim cramp vcap vssa 49.35 49.35 "2.0 fF/um2 on W+0.15 by L+0.15 gives 4.90 pF"
mim cvhi  vhi  vssa 44.57 44.57 "4.0 pF settles in 0.36 us on 90 kOhm, switch step 0.03 mV"

# -----------------------------------------------------------------------------
# Estimated wire loads
# -----------------------------------------------------------------------------

wire selb 4f   "gate route to four switches, 40 um"
wire sel  4f   "gate route to four switches and the inverter, 40 um"
wire dump 1f   "dump diode beside its switch, 10 um"
wire vcap 2f   "switches to the top plate, 20 um"
wire vth  2f   "threshold switches to the leaf edge, 20 um"
wire vhi  2f   "high switches to the vhi capacitor, 20 um"
wire vlo  2f   "low switch and discharge dump to the leaf edge, 20 um"
wire ichg 1f   "charge switch pair, 10 um"
wire idis 1f   "discharge switch pair, 10 um"
