* tsense current: 3.3 V supply current over whole periods
* =============================================================================
* current.sp  Analog supply current over whole periods
* =============================================================================

.param tramp = 1u
.include spice/tsense.spice
.include benches/drive.spi

vdda    vdda    0       pwl(0 0 {tramp} {vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save osc xdut.xcore.r8 xdut.xcore.e8 xdut.xcore.vgn i(vdda)
tran 2n 60u
let proxy = v(xdut.xcore.r8) - v(xdut.xcore.e8)
let legs  = v(xdut.xcore.vgn)
let ivdd = -i(vdda)
wrdata current.txt osc proxy legs ivdd
.endc
.end
