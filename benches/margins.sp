* tsense margins: saturation margins of the schematic mirror and cascode devices
* =============================================================================
* margins.sp  Saturation margins of the tsense_legs devices
* =============================================================================

.include benches/hold.spi

.control
set num_threads=1

* Devices of tsense_legs
* A series stack saturates at its drain-end unit only, so that unit (the
* last of each stack) stands for the stack.
set nmos   = ( mnda6 mndb6 mns_dis6 mns_tilt6 mns_cmp6 mndc mnsc_dis mnsc_tilt mnsc_cmp mbs )
set pmos   = ( mbcp )
set nmodel = msky130_fd_pr__nfet_g5v0d10v5
set pmodel = msky130_fd_pr__pfet_g5v0d10v5

foreach dev $nmos
  save @m.xcore.xlegs.x{$dev}.{$nmodel}[vds] @m.xcore.xlegs.x{$dev}.{$nmodel}[vdsat]
end
foreach dev $pmos
  save @m.xcore.xlegs.x{$dev}.{$pmodel}[vds] @m.xcore.xlegs.x{$dev}.{$pmodel}[vdsat]
end

tran 20n 40u uic

* Least margin of each device over the last 10 us
let window  = time ge 30u
let worst_v = 10
foreach dev $nmos
  let margin = abs(@m.xcore.xlegs.x{$dev}.{$nmodel}[vds]) - abs(@m.xcore.xlegs.x{$dev}.{$nmodel}[vdsat])
  let least = vecmin(margin + 10*(1 - window))
  echo "{$dev}_v = $&least"
  let worst_v = worst_v + (least - worst_v)*(least lt worst_v)
end
foreach dev $pmos
  let margin = abs(@m.xcore.xlegs.x{$dev}.{$pmodel}[vds]) - abs(@m.xcore.xlegs.x{$dev}.{$pmodel}[vdsat])
  let least = vecmin(margin + 10*(1 - window))
  echo "{$dev}_v = $&least"
  let worst_v = worst_v + (least - worst_v)*(least lt worst_v)
end
echo "worst_v = $&worst_v"
.endc
.end
