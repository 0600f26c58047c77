* tsense mirrors: core, charge and discharge mirror ratios
* =============================================================================
* mirrors.sp  Core, charge and discharge mirror ratios
* =============================================================================

* Supplies and references
* The supply ramps up and the figures are averages late in a transient,
* because the operating point of the self-biased core can fail to converge
* and then leave shunt currents on the legs, and because a single time point
* of a source current carries integration noise of about 1%.
vdda    vdda   0      pwl(0 0 10u {vdd})
vrefh   vref   0      1.30
rrefh   vref   vrefh  2k

* Core leaves as in tsense_core, with ammeters on the 1x, 8x and output legs
* of the mirror. Only gates share na and pg beside the pair, so each ammeter
* carries exactly its leg's current.
xmirror vdda 0 pgm vbp nam vbn vgnm ichg tsense_mirror
xptat   0 na pg vbn r8 e8 vrefh vhi tsense_ptat
xstart  vdda 0 na pg vbp vgn vbn tsense_start
xlegs   vdda 0 vgn vbn vbp idis vhi icmp tsense_legs
vone    nam    na     0
veight  pgm    pg     0
vout    vgnm   vgn    0

* Legs held at the middle of the ramp
vchg    ichg   0      1.0
vdis    idis   0      1.0
vcmp    icmp   0      2.2

.control
set num_threads=1
save i(vone) i(veight) i(vout) i(vchg) i(vdis)
tran 20n 40u uic

meas tran one    avg i(vone)   from=30u to=40u
meas tran eight  avg i(veight) from=30u to=40u
meas tran output avg i(vout)   from=30u to=40u
meas tran charge avg i(vchg)   from=30u to=40u
meas tran dis    avg i(vdis)   from=30u to=40u
let core_ratio      = eight/one
let output_ratio    = output/one
let charge_ratio    = charge/one
let discharge_ratio = -dis/one
echo "core_ratio = $&core_ratio"
echo "output_ratio = $&output_ratio"
echo "charge_ratio = $&charge_ratio"
echo "discharge_ratio = $&discharge_ratio"
.endc
.end
