* tsense startup: core current of the whole macro after a 10 us supply ramp
* =============================================================================
* startup.sp  Core start-up after a 10 us supply ramp
* =============================================================================

.param tramp = 10u
.include spice/tsense.spice
.include benches/drive.spi

vdda    vdda    0       pwl(0 0 {tramp} {vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xdut.xcore.r8 xdut.xcore.e8
* Steps of 1 ns at most, because the inner nodes of the stacked mirror units
* float in the first nanoseconds of the ramp from zero, and longer steps lost
* the time step there at fs, 85 C. The run lasts three times the start-up
* limit, so that the mean drop over its last two tenths shows whether the
* core has settled, and where.
tran 1n 60u uic
let proxy = v(xdut.xcore.r8) - v(xdut.xcore.e8)
wrdata startup.txt proxy
.endc
.end
