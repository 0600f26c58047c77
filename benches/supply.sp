* tsense supply: frequency at five supplies and the slope at 27 C
* =============================================================================
* supply.sp  Frequency over the supply and the local slope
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

* Five supplies at 27 C, then nominal at 37 C for the slope
alterparam vdd=3.135
reset
option temp=27
tran 2n 60u
let proxy = v(xdut.xcore.r8) - v(xdut.xcore.e8)
let legs  = v(xdut.xcore.vgn)
wrdata supply_3p135.txt osc proxy legs
destroy all

alterparam vdd=3.2175
reset
option temp=27
tran 2n 60u
let proxy = v(xdut.xcore.r8) - v(xdut.xcore.e8)
let legs  = v(xdut.xcore.vgn)
wrdata supply_3p2175.txt osc proxy legs
destroy all

alterparam vdd=3.3
reset
option temp=27
tran 2n 60u
let proxy = v(xdut.xcore.r8) - v(xdut.xcore.e8)
let legs  = v(xdut.xcore.vgn)
wrdata supply_3p3.txt osc proxy legs
destroy all

alterparam vdd=3.3825
reset
option temp=27
tran 2n 60u
let proxy = v(xdut.xcore.r8) - v(xdut.xcore.e8)
let legs  = v(xdut.xcore.vgn)
wrdata supply_3p3825.txt osc proxy legs
destroy all

alterparam vdd=3.465
reset
option temp=27
tran 2n 60u
let proxy = v(xdut.xcore.r8) - v(xdut.xcore.e8)
let legs  = v(xdut.xcore.vgn)
wrdata supply_3p465.txt osc proxy legs
destroy all

alterparam vdd=3.3
reset
option temp=37
tran 2n 60u
let proxy = v(xdut.xcore.r8) - v(xdut.xcore.e8)
let legs  = v(xdut.xcore.vgn)
wrdata supply_warm.txt osc proxy legs
destroy all

.endc
.end
