* tsense rseries: wiring in series with R and R_t of the PTAT leaf
* =============================================================================
* rseries.sp  Series resistance of R and R_t against their units
* =============================================================================

* A DC current through each chain, with its low end held at ground, so that
* the pnp emitters on e8 and the pair stay off. The pair and cascode gates
* are held at ground too.
xptat   0 na d8 vbn r8 e8 vrefh vhi tsense_ptat
vna     na      0       0
vd8     d8      0       0
vbn     vbn     0       0
ir      0       r8      1u
ve8     e8      0       0
irt     0       vrefh   1u
vvhi    vhi     0       0

* One unit drawn alone. Its extraction counts the unit's own heads (contact,
* local interconnect and pad), which the kit's model already holds, so the
* wiring is what the leaf adds beyond its units as drawn alone.
xunit   ua 0 0 rc_unit
iunit   0       ua      1u

* The same units of the kit's resistor, chained without wiring
.param unit_w = 1.41
.param unit_l = 9.4
ichain  0       c0      1u
xc1  c0  c1  0 sky130_fd_pr__res_high_po W={unit_w} L={unit_l} mult=1 m=1
xc2  c1  c2  0 sky130_fd_pr__res_high_po W={unit_w} L={unit_l} mult=1 m=1
xc3  c2  c3  0 sky130_fd_pr__res_high_po W={unit_w} L={unit_l} mult=1 m=1
xc4  c3  c4  0 sky130_fd_pr__res_high_po W={unit_w} L={unit_l} mult=1 m=1
xc5  c4  c5  0 sky130_fd_pr__res_high_po W={unit_w} L={unit_l} mult=1 m=1
xc6  c5  c6  0 sky130_fd_pr__res_high_po W={unit_w} L={unit_l} mult=1 m=1
xc7  c6  c7  0 sky130_fd_pr__res_high_po W={unit_w} L={unit_l} mult=1 m=1
xc8  c7  c8  0 sky130_fd_pr__res_high_po W={unit_w} L={unit_l} mult=1 m=1
xc9  c8  c9  0 sky130_fd_pr__res_high_po W={unit_w} L={unit_l} mult=1 m=1
xc10 c9  c10 0 sky130_fd_pr__res_high_po W={unit_w} L={unit_l} mult=1 m=1
xc11 c10 0   0 sky130_fd_pr__res_high_po W={unit_w} L={unit_l} mult=1 m=1

.control
set num_threads=1
op
let unit_ohm      = v(c0)/11/1u
let drawn_ohm     = v(ua)/1u
let head_ohm      = (drawn_ohm - unit_ohm)/2
let r_ohm         = v(r8)/1u
let rt_ohm        = v(vrefh)/1u
let r_total_pct   = (r_ohm/(11*unit_ohm) - 1)*100
let rt_total_pct  = (rt_ohm/(34*unit_ohm) - 1)*100
let r_wiring_pct  = (r_ohm - 11*drawn_ohm)/(11*unit_ohm)*100
let rt_wiring_pct = (rt_ohm - 34*drawn_ohm)/(34*unit_ohm)*100
let r_over_rt_pct = (r_ohm/11/(rt_ohm/34) - 1)*100
print unit_ohm drawn_ohm head_ohm r_ohm rt_ohm r_total_pct rt_total_pct r_wiring_pct rt_wiring_pct r_over_rt_pct
.endc
.end
