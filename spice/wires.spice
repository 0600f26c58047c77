* =============================================================================
* wires.spice  Estimated loads of the routes between leaves
* =============================================================================

* Each level places its own group. A route is taken as 0.1 fF/um of metal1
* or metal2 with its vias and crossings, over the distances of the floor
* plan: the mirror, PTAT and legs leaves in one column, 290 um wide, with the
* start-up leaf beside the mirror and the oscillator leaves to the right of
* the legs. LVS compares the leaves alone, so none of these reach it.

* -----------------------------------------------------------------------------
* Core: mirror, PTAT, start-up and legs
* -----------------------------------------------------------------------------

* r8 and e8 join no other leaf, so they carry only the PTAT leaf's own
* extracted capacitance.
.subckt tsense_core_wires vssa pg na vbn vbp vgn vhi ichg
cw_pg   pg    vssa  15f   ; mirror gate bus to the PTAT pair drain and the start-up injector, 150 um
cw_na   na    vssa  15f   ; mirror 1x drain to the pair gates and the start-up sense gate, 150 um
cw_vbn  vbn   vssa  20f   ; legs bias branch across the PTAT leaf to the mirror, 200 um
cw_vbp  vbp   vssa  22f   ; legs bias branch to the mirror cascodes and the start-up injector, 220 um
cw_vgn  vgn   vssa  22f   ; mirror output leg to the legs diode and the start-up follower, 220 um
cw_vhi  vhi   vssa  12f   ; tilt resistor end to the tilt sink in the legs, 120 um
cw_ichg ichg  vssa  25f   ; charge leg of the mirror past the PTAT leaf to the oscillator side, 250 um
.ends tsense_core_wires

* -----------------------------------------------------------------------------
* Oscillator: ramp, comparator and level shifter
* -----------------------------------------------------------------------------

.subckt tsense_osc_wires vssa vcap vth sel osc
cw_vcap vcap  vssa  20f
cw_vth  vth   vssa  15f
cw_sel  sel   vssa  25f
cw_osc  osc   vssa  30f
.ends tsense_osc_wires

* -----------------------------------------------------------------------------
* Macro: core to oscillator
* -----------------------------------------------------------------------------

.subckt tsense_wires vssa ichg idis icmp vhi
cw_ichg ichg  vssa  15f
cw_idis idis  vssa  15f
cw_icmp icmp  vssa  10f
cw_vhi  vhi   vssa  20f
.ends tsense_wires
