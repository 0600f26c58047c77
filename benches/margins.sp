* tsense margins: saturation margins of the schematic mirror and cascode devices
* =============================================================================
* margins.sp  Saturation margins of the tsense_legs devices
* =============================================================================

.include benches/hold.spi

.control
set num_threads=1

* Device groups of tsense_legs
* A series stack saturates at its drain-end unit only, so that unit (the
* last of each stack) stands for the stack.
set sinks     = ( mnda3 mndb3 mns_p23 mns_dis3 mns_tilt3 mns_cmp3 )
set cascodes  = ( mndc mnsc_p2 mnsc_dis mnsc_tilt mnsc_cmp )
set bias      = ( mbs )
set pmos      = ( mpd3 mpdc mpch3 mpchc mbcp )
set nmodel    = msky130_fd_pr__nfet_g5v0d10v5
set pmodel    = msky130_fd_pr__pfet_g5v0d10v5

foreach dev $sinks $cascodes $bias
  save @m.xcore.xlegs.x{$dev}.{$nmodel}[vds] @m.xcore.xlegs.x{$dev}.{$nmodel}[vdsat]
end
foreach dev $pmos
  save @m.xcore.xlegs.x{$dev}.{$pmodel}[vds] @m.xcore.xlegs.x{$dev}.{$pmodel}[vdsat]
end

tran 20n 40u uic

* Worst margin of each device over the last 10 us
let window = time ge 30u
let worst_sinks    = 10
let worst_cascodes = 10
let worst_bias     = 10
let worst_pmos   = 10

foreach dev $sinks
  let margin = abs(@m.xcore.xlegs.x{$dev}.{$nmodel}[vds]) - abs(@m.xcore.xlegs.x{$dev}.{$nmodel}[vdsat])
  let least = vecmin(margin + 10*(1 - window))
  echo "{$dev}_v = $&least"
  let worst_sinks = worst_sinks + (least - worst_sinks)*(least lt worst_sinks)
end
foreach dev $cascodes
  let margin = abs(@m.xcore.xlegs.x{$dev}.{$nmodel}[vds]) - abs(@m.xcore.xlegs.x{$dev}.{$nmodel}[vdsat])
  let least = vecmin(margin + 10*(1 - window))
  echo "{$dev}_v = $&least"
  let worst_cascodes = worst_cascodes + (least - worst_cascodes)*(least lt worst_cascodes)
end
foreach dev $bias
  let margin = abs(@m.xcore.xlegs.x{$dev}.{$nmodel}[vds]) - abs(@m.xcore.xlegs.x{$dev}.{$nmodel}[vdsat])
  let least = vecmin(margin + 10*(1 - window))
  echo "{$dev}_v = $&least"
  let worst_bias = worst_bias + (least - worst_bias)*(least lt worst_bias)
end
foreach dev $pmos
  let margin = abs(@m.xcore.xlegs.x{$dev}.{$pmodel}[vds]) - abs(@m.xcore.xlegs.x{$dev}.{$pmodel}[vdsat])
  let least = vecmin(margin + 10*(1 - window))
  echo "{$dev}_v = $&least"
  let worst_pmos = worst_pmos + (least - worst_pmos)*(least lt worst_pmos)
end

* Figures
let worst_v = worst_sinks
let worst_v = worst_v + (worst_cascodes - worst_v)*(worst_cascodes lt worst_v)
let worst_v = worst_v + (worst_bias - worst_v)*(worst_bias lt worst_v)
let worst_v = worst_v + (worst_pmos - worst_v)*(worst_pmos lt worst_v)
echo "sinks_v = $&worst_sinks"
echo "cascodes_v = $&worst_cascodes"
echo "bias_v = $&worst_bias"
echo "pmos_v = $&worst_pmos"
echo "worst_v = $&worst_v"
.endc
.end
