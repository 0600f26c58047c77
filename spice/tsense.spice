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
xwires vssa vcap vth sel osc tsense_osc_wires

.ends tsense_osc

* -----------------------------------------------------------------------------
* Macro
* -----------------------------------------------------------------------------

.subckt tsense vdda vssa vddl vrefl vrefh osc

xcore  vdda vssa vrefh vhi ichg idis icmp tsense_core
xosc   vdda vssa vddl ichg idis icmp vhi vrefl osc tsense_osc

* Estimated wire loads between the core and the oscillator
xwires vssa ichg idis icmp vhi tsense_wires

.ends tsense
