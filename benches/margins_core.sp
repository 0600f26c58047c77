* tsense margins_core: saturation margins of the drawn core leaves, schematic only
* =============================================================================
* margins_core.sp  Saturation margins of tsense_mirror and tsense_ptat
* =============================================================================

* Device probes do not survive an extraction, so this deck reads the
* schematics of the drawn leaves only.
.include benches/hold.spi

.control
set num_threads=1

* Device groups of the drawn leaves
set mirror    = ( mp12 mp22 mp32 mp42 )
set pcascodes = ( mpc1 mpc2 mpc3 mpc4 )
set pair      = ( mn1 mn2 mnc1 mnc2 )
set nmodel    = msky130_fd_pr__nfet_g5v0d10v5
set pmodel    = msky130_fd_pr__pfet_g5v0d10v5

foreach dev $mirror $pcascodes
  save @m.xcore.xmirror.x{$dev}.{$pmodel}[vds] @m.xcore.xmirror.x{$dev}.{$pmodel}[vdsat]
end
foreach dev $pair
  save @m.xcore.xptat.x{$dev}.{$nmodel}[vds] @m.xcore.xptat.x{$dev}.{$nmodel}[vdsat]
end
save xcore.vbn xcore.vbp xcore.pg xcore.na xcore.vgn xcore.xlegs.vbn2 xcore.xmirror.sp3 xcore.xptat.e1 xcore.xptat.sn1

tran 20n 40u uic

* Worst margin of each device over the last 10 us
let window      = time ge 30u
let worst_pmos  = 10
let worst_pcasc = 10
let worst_pair  = 10

foreach dev $mirror
  let margin = abs(@m.xcore.xmirror.x{$dev}.{$pmodel}[vds]) - abs(@m.xcore.xmirror.x{$dev}.{$pmodel}[vdsat])
  let least = vecmin(margin + 10*(1 - window))
  echo "{$dev}_v = $&least"
  let worst_pmos = worst_pmos + (least - worst_pmos)*(least lt worst_pmos)
end
foreach dev $pcascodes
  let margin = abs(@m.xcore.xmirror.x{$dev}.{$pmodel}[vds]) - abs(@m.xcore.xmirror.x{$dev}.{$pmodel}[vdsat])
  let least = vecmin(margin + 10*(1 - window))
  echo "{$dev}_v = $&least"
  let worst_pcasc = worst_pcasc + (least - worst_pcasc)*(least lt worst_pcasc)
end
foreach dev $pair
  let margin = abs(@m.xcore.xptat.x{$dev}.{$nmodel}[vds]) - abs(@m.xcore.xptat.x{$dev}.{$nmodel}[vdsat])
  let least = vecmin(margin + 10*(1 - window))
  echo "{$dev}_v = $&least"
  let worst_pair = worst_pair + (least - worst_pair)*(least lt worst_pair)
end

* Bias nodes at the end of the run
let last = length(time) - 1
foreach node vbn vbp pg na vgn
  let level = v(xcore.{$node})[last]
  echo "{$node}_v = $&level"
end
let sp3_v  = v(xcore.xmirror.sp3)[last]
let e1_v   = v(xcore.xptat.e1)[last]
let sn1_v  = v(xcore.xptat.sn1)[last]
echo "sp3_v = $&sp3_v"
echo "e1_v = $&e1_v"
echo "sn1_v = $&sn1_v"

* Figures
let core_worst_v = worst_pmos
let core_worst_v = core_worst_v + (worst_pcasc - core_worst_v)*(worst_pcasc lt core_worst_v)
let core_worst_v = core_worst_v + (worst_pair - core_worst_v)*(worst_pair lt core_worst_v)
echo "mirror_v = $&worst_pmos"
echo "pcascodes_v = $&worst_pcasc"
echo "pair_v = $&worst_pair"
echo "core_worst_v = $&core_worst_v"
.endc
.end
