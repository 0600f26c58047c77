* =============================================================================
* tsense.spice  Temperature sensor macro above the leaf cells
* =============================================================================

.include tsense_core.spice

* -----------------------------------------------------------------------------
* Oscillator: ramp, comparator and level shifter
* -----------------------------------------------------------------------------

.subckt tsense_osc vdda vssa vddl ichg idis icmp vhi vrefl osc

* Leaf cells
xramp  vdda vssa ichg idis vhi vrefl sel vcap vth tsense_ramp
xcomp  vdda vssa vcap vth icmp sel tsense_comp
xshift sel osc vddl vssa tsense_shift

* Estimated wire loads
cw_vcap  vcap  vssa  20f
cw_vth   vth   vssa  15f
cw_sel   sel   vssa  25f
cw_osc   osc   vssa  30f

.ends tsense_osc

* -----------------------------------------------------------------------------
* Macro
* -----------------------------------------------------------------------------

.subckt tsense vdda vssa vddl vrefl vrefh osc

xcore  vdda vssa vrefh vhi ichg idis icmp tsense_core
xosc   vdda vssa vddl ichg idis icmp vhi vrefl osc tsense_osc

* Estimated wire loads between the core and the oscillator
cw_ichg  ichg  vssa  15f
cw_idis  idis  vssa  15f
cw_icmp  icmp  vssa  10f
cw_vhi   vhi   vssa  20f

.ends tsense
