* tsense margins_core: saturation margins of the drawn core leaves, schematic only
* =============================================================================
* margins_core.sp  Saturation margins of tsense_mirror and tsense_ptat
* =============================================================================

* Device probes do not survive an extraction, so this deck reads the
* schematics of the drawn leaves only.
.include benches/hold.spi

.control
set num_threads=1

* Devices of the drawn leaves
set pmos   = ( mp12 mp22 mp32 mp42 mpch3 mpc1 mpc2 mpc3 mpc4 mpchc )
set nmos   = ( mn1 mn2 mnc1 mnc2 )
set nmodel = msky130_fd_pr__nfet_g5v0d10v5
set pmodel = msky130_fd_pr__pfet_g5v0d10v5

foreach dev $pmos
  save @m.xcore.xmirror.x{$dev}.{$pmodel}[vds] @m.xcore.xmirror.x{$dev}.{$pmodel}[vdsat]
end
foreach dev $nmos
  save @m.xcore.xptat.x{$dev}.{$nmodel}[vds] @m.xcore.xptat.x{$dev}.{$nmodel}[vdsat]
end
save xcore.vbn xcore.vbp xcore.pg xcore.na xcore.vgn xcore.xmirror.sp3 xcore.xptat.e1 xcore.xptat.sn1

tran 20n 40u uic

* Least margin of each device over the last 10 us
let window       = time ge 30u
let core_worst_v = 10
foreach dev $pmos
  let margin = abs(@m.xcore.xmirror.x{$dev}.{$pmodel}[vds]) - abs(@m.xcore.xmirror.x{$dev}.{$pmodel}[vdsat])
  let least = vecmin(margin + 10*(1 - window))
  echo "{$dev}_v = $&least"
  let core_worst_v = core_worst_v + (least - core_worst_v)*(least lt core_worst_v)
end
foreach dev $nmos
  let margin = abs(@m.xcore.xptat.x{$dev}.{$nmodel}[vds]) - abs(@m.xcore.xptat.x{$dev}.{$nmodel}[vdsat])
  let least = vecmin(margin + 10*(1 - window))
  echo "{$dev}_v = $&least"
  let core_worst_v = core_worst_v + (least - core_worst_v)*(least lt core_worst_v)
end

* Bias nodes at the end of the run
let last = length(time) - 1
foreach node vbn vbp pg na vgn
  let level = v(xcore.{$node})[last]
  echo "{$node}_v = $&level"
end
let sp3_v = v(xcore.xmirror.sp3)[last]
let e1_v  = v(xcore.xptat.e1)[last]
let sn1_v = v(xcore.xptat.sn1)[last]
echo "sp3_v = $&sp3_v"
echo "e1_v = $&e1_v"
echo "sn1_v = $&sn1_v"
echo "core_worst_v = $&core_worst_v"
.endc
.end
