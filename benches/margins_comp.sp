* tsense margins_comp: saturation margins of the tsense_comp devices, schematic only
* =============================================================================
* margins_comp.sp  Saturation margins of tsense_comp
* =============================================================================

* Device probes do not survive an extraction, so this deck reads the
* comparator's schematic only.

.param iscale = {325/sw_sky130_fd_pr__res_high_po_rs}

* -----------------------------------------------------------------------------
* Supplies, bias and held inputs
* -----------------------------------------------------------------------------

vdd   vdda  0     pwl(0 0 1u {vdd})
vddl  vddl  0     {vddl}
vbias icmp  icmps 0
bbias icmps 0     i = {1e-6*iscale}*(temper+273.15)/300.15

* Six held states of 2 us each: at vlo, then at vhi, with inp 40 mV above
* inn, equal to it and 40 mV below it.
vth   th    0     pwl(0 0.80 8u 0.80 8.1u 1.21)
rth   th    inn   2k
vinp  inp   0     pwl(0 0.84 3.9u 0.84 4u 0.80 5.9u 0.80 6u 0.76
+                     7.9u 0.76 8.1u 1.25 9.9u 1.25 10u 1.21 11.9u 1.21 12u 1.17)

xdut   vdda 0 inp inn icmp out tsense_comp
xshift out osc vddl 0 tsense_shift
cload  out 0 50f

.control
set num_threads=1

* -----------------------------------------------------------------------------
* Devices
* -----------------------------------------------------------------------------

* Covered by worst_v: the pair and every cascode, mirror and bias device.
* With out low, the first stage has turned m5 off, so the pull-up half
* carries only the standing current of mk1, and m6 holds int at vssa as a
* switch. Those devices are judged in the other states only.
set nmos   = ( mbn1 mbd mb3 mg mk1 )
set pmos   = ( mb0a mb0b mt1 mt2 mt3 mt4 mt5 mt6 mt7 mt8 mt9 mt10 mt11 mt12 mb1 mb2 mbp2 mbg1 mp1 mp2 mc1 mc2 )
set nhigh  = ( m5 m5c m6 m6c )
set phigh  = ( m7 m7c m8 m8c )

* Printed only: the lower halves of the bias stacks (mbn2, mbp1, mbg2),
* which work in triode so that their drop sets the cascodes' margin; the
* loads and the clamp, whose cross-coupled halves act as switches once the
* first stage is steered; the boost leg (m9, m9c, m9s, m10), which carries
* current only during a falling edge; and the buffer, its keeper and the
* inverter (mi1n, mi1p, mkp, mo1, mo2), which swing from rail to rail.
set nshow  = ( mbn2 ml1 ml2 mx1 mx2 mcl m9 m9c m9s mi1n mo1 )
set pshow  = ( mbp1 mbg2 m10 mi1p mkp mo2 )
set nmodel = msky130_fd_pr__nfet_g5v0d10v5
set pmodel = msky130_fd_pr__pfet_g5v0d10v5

foreach dev $nmos $nhigh $nshow
  save @m.xdut.x{$dev}.{$nmodel}[vds] @m.xdut.x{$dev}.{$nmodel}[vdsat]
end
foreach dev $pmos $phigh $pshow
  save @m.xdut.x{$dev}.{$pmodel}[vds] @m.xdut.x{$dev}.{$pmodel}[vdsat]
end
save v(inp) v(inn) v(xdut.int) v(out)

tran 5n 14u

* -----------------------------------------------------------------------------
* Least margin of each device over 0.5 us before the end of every state
* -----------------------------------------------------------------------------

let high   = (time ge 3.4u)*(time lt 3.9u) + (time ge 9.4u)*(time lt 9.9u)
let equal  = (time ge 5.4u)*(time lt 5.9u) + (time ge 11.4u)*(time lt 11.9u)
let low    = (time ge 7.4u)*(time lt 7.9u) + (time ge 13.5u)
let window = high + equal + low

let worst_v = 10
foreach dev $nmos
  let margin = abs(@m.xdut.x{$dev}.{$nmodel}[vds]) - abs(@m.xdut.x{$dev}.{$nmodel}[vdsat])
  let least = vecmin(margin + 10*(1 - window))
  echo "{$dev}_v = $&least"
  let worst_v = worst_v + (least - worst_v)*(least lt worst_v)
end
foreach dev $nhigh
  let margin = abs(@m.xdut.x{$dev}.{$nmodel}[vds]) - abs(@m.xdut.x{$dev}.{$nmodel}[vdsat])
  let least = vecmin(margin + 10*(1 - high - equal))
  echo "{$dev}_v = $&least"
  let worst_v = worst_v + (least - worst_v)*(least lt worst_v)
end
foreach dev $pmos
  let margin = abs(@m.xdut.x{$dev}.{$pmodel}[vds]) - abs(@m.xdut.x{$dev}.{$pmodel}[vdsat])
  let least = vecmin(margin + 10*(1 - window))
  echo "{$dev}_v = $&least"
  let worst_v = worst_v + (least - worst_v)*(least lt worst_v)
end
foreach dev $phigh
  let margin = abs(@m.xdut.x{$dev}.{$pmodel}[vds]) - abs(@m.xdut.x{$dev}.{$pmodel}[vdsat])
  let least = vecmin(margin + 10*(1 - high - equal))
  echo "{$dev}_v = $&least"
  let worst_v = worst_v + (least - worst_v)*(least lt worst_v)
end
foreach dev $nshow
  let margin = abs(@m.xdut.x{$dev}.{$nmodel}[vds]) - abs(@m.xdut.x{$dev}.{$nmodel}[vdsat])
  let least = vecmin(margin + 10*(1 - window))
  echo "{$dev}_v = $&least"
end
foreach dev $pshow
  let margin = abs(@m.xdut.x{$dev}.{$pmodel}[vds]) - abs(@m.xdut.x{$dev}.{$pmodel}[vdsat])
  let least = vecmin(margin + 10*(1 - window))
  echo "{$dev}_v = $&least"
end

* Held levels of int, for the record
let int_low_v  = vecmin(v(xdut.int) + 10*(1 - window))
let int_high_v = vecmax(v(xdut.int) - 10*(1 - window))
echo "int_low_v = $&int_low_v"
echo "int_high_v = $&int_high_v"
echo "worst_v = $&worst_v"
.endc
.end
