* =============================================================================
* tsense_core.spice  PTAT core above its leaf cells
* =============================================================================

.include wires.spice

.subckt tsense_core vdda vssa vrefh vhi ichg idis icmp

* Leaf cells
xmirror vdda vssa pg vbp na vbn vgn ichg tsense_mirror
xptat   vssa na pg vbn r8 e8 vrefh vhi tsense_ptat
xstart  vdda vssa na pg vbp vgn vbn tsense_start
xlegs   vdda vssa vgn vbn vbp idis vhi icmp tsense_legs

* Estimated wire loads
xwires  vssa pg na vbn vbp vgn vhi ichg tsense_core_wires

.ends tsense_core
