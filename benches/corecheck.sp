* tsense corecheck: skewed legs and supply sweep of the core alone
* =============================================================================
* corecheck.sp  Skewed legs and supply sweep of the core
* =============================================================================

* The skews are device parameters of the mirror and the pair, which an
* extraction renumbers, so this deck runs with --schematic.
.include spice/tsense_core.spice

* Supplies and references
vdda    vdda   0      pwl(0 0 10u {vdd})
vrefh   vref   0      1.30
rrefh   vref   vrefh  2k

* Core with its legs held at the middle of the ramp
xdut    vdda 0 vrefh vhi ichg idis icmp tsense_core
vchg    ichg   0      1.0
vdis    idis   0      1.0
vcmp    icmp   0      2.2

.control
set num_threads=1
save xdut.r8 xdut.e8 i(vchg)

* Core current as the drop across R, and the charge current, averaged late
* in a transient from a supply ramp
alter vdda pwl = [ 0 0 10u 3.135 ]
tran 20n 40u uic
let across = v(xdut.r8) - v(xdut.e8)
meas tran low avg across from=30u to=40u
set low = "$&low"
destroy all
alter vdda pwl = [ 0 0 10u 3.465 ]
tran 20n 40u uic
let across = v(xdut.r8) - v(xdut.e8)
meas tran high avg across from=30u to=40u
let supply_ppm = 1e6*abs(high/$low - 1)
echo "supply_ppm = $&supply_ppm"
destroy all

alter vdda pwl = [ 0 0 10u 3.3 ]
tran 20n 40u uic
let across = v(xdut.r8) - v(xdut.e8)
meas tran base avg across from=30u to=40u
meas tran base_chg avg i(vchg) from=30u to=40u
set base = "$&base"
set base_chg = "$&base_chg"
destroy all

* The mobility of one leg moves up 1%, which scales its current by 1% in
* weak and strong inversion alike. A wider finger would leave the model bins.

* 8x PMOS leg
alter @m.xdut.xmirror.xmp21.msky130_fd_pr__pfet_g5v0d10v5[mulu0] = 1.01
alter @m.xdut.xmirror.xmp22.msky130_fd_pr__pfet_g5v0d10v5[mulu0] = 1.01
tran 20n 40u uic
let across = v(xdut.r8) - v(xdut.e8)
meas tran drop avg across from=30u to=40u
meas tran chg avg i(vchg) from=30u to=40u
let pmos_pct = 100*(drop/$base - 1)
let pmos_chg_pct = 100*(chg/$base_chg - 1)
echo "pmos_skew_pct = $&pmos_pct"
echo "pmos_skew_charge_pct = $&pmos_chg_pct"
destroy all
alter @m.xdut.xmirror.xmp21.msky130_fd_pr__pfet_g5v0d10v5[mulu0] = 1
alter @m.xdut.xmirror.xmp22.msky130_fd_pr__pfet_g5v0d10v5[mulu0] = 1

* 8x NMOS pair device
alter @m.xdut.xptat.xmn2.msky130_fd_pr__nfet_g5v0d10v5[mulu0] = 1.01
tran 20n 40u uic
let across = v(xdut.r8) - v(xdut.e8)
meas tran drop avg across from=30u to=40u
meas tran chg avg i(vchg) from=30u to=40u
let nmos_pct = 100*(drop/$base - 1)
let nmos_chg_pct = 100*(chg/$base_chg - 1)
echo "nmos_skew_pct = $&nmos_pct"
echo "nmos_skew_charge_pct = $&nmos_chg_pct"
.endc
.end
