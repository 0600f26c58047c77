* =============================================================================
* rc_unit.spice  One resistor unit, the schematic of rc_unit
* =============================================================================

.subckt rc_unit a b vssa
xunit a b vssa sky130_fd_pr__res_high_po W=1.41 L=9.4 mult=1 m=1
.ends rc_unit
