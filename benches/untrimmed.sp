* tsense untrimmed: reading at 27 C with the default trim, one mismatch sample
* =============================================================================
* untrimmed.sp  Reading at 27 C with the default trim
* =============================================================================

.param tramp = 1u
.include spice/tsense.spice
.include benches/drive.spi

vdda    vdda    0       pwl(0 0 {tramp} {vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save osc xdut.xcore.r8 xdut.xcore.e8 xdut.xcore.vgn
tran 2n 60u
let proxy = v(xdut.xcore.r8) - v(xdut.xcore.e8)
let legs  = v(xdut.xcore.vgn)
wrdata untrimmed.txt osc proxy legs
.endc
.end
