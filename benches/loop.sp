* tsense loop: positive loop gain of the core, broken at the mirror diode
* =============================================================================
* loop.sp  Core loop gain broken in its current path at the mirror diode
* =============================================================================

* Supplies and references
vdda    vdda   0      {vdd}
vrefh   vref   0      1.30
rrefh   vref   vrefh  2k

* Core leaves as in tsense_core, but for the net pg. The pair's 8x drain is
* held by vhold, which also reads the current that the pair returns, and
* iinj draws the pair's current out of the mirror diode instead. The diode
* stays inside the loop, so its gate node keeps its real load.
* The start-up leaf is left out. Released, it adds only leakage and a few
* femtofarads, and its partly-on states give the operating point further
* solutions, one of which the steps below reached at ff_hot.
xmirror vdda 0 pg vbp na vbn vgn ichg tsense_mirror
xptat   0 na d8 vbn r8 e8 vrefh vhi tsense_ptat
xlegs   vdda 0 vgn vbn vbp idis vhi icmp tsense_legs
vhold   d8     0      dc {vdd-1.5}
iinj    pg     0      dc 1.5u ac 1

* Output legs held where the ramp and comparator hold them
vchg    ichg   0      1.0
vdis    idis   0      1.0
vcmp    icmp   0      2.2

* With the loop open the operating point has one solution. vhold is moved
* onto the diode voltage and iinj onto the current that the pair returns,
* which closes the loop at DC; the loop gain of 0.5 makes each step shrink
* the error by half.
.control
set num_threads=1
save pg d8 i(vhold)
repeat 40
  op
  let voltage = v(pg)
  let current = -i(vhold)
  alter vhold dc = $&voltage
  alter iinj dc = $&current
end
op
let closure_uv  = 1e6*abs(v(pg) - v(d8))
let closure_ppm = 1e6*abs(-i(vhold)/@iinj[dc] - 1)
let current_ua  = -1e6*i(vhold)
print closure_uv closure_ppm current_ua

* A loop closed on a dead core reads a gain near zero, so no figure is
* printed unless the core carries at least half a microampere.
if current_ua < 0.5
  echo "the core carries $&current_ua uA, so it has not started"
else
  ac dec 20 1 100meg
  let gain = mag(i(vhold))
  let dc_gain = gain[0]
  meas ac gain_peak max gain
  print dc_gain
  echo "gain_peak = $&gain_peak"
end
.endc
.end
