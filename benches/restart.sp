* tsense restart: core current of the whole macro after a short supply interruption
* =============================================================================
* restart.sp  Core restart after vdda drops out for toff
* =============================================================================

* The macro starts from zero and runs until every leg has settled. vdda then
* falls to 0 V in 1 us, stays there for toff and returns in a 10 us ramp.
* Charge that the floating core nodes keep through the interruption must not
* hold the start-up circuit off.
.param tramp = 10u
.param tdrop = 40u
.include spice/tsense.spice
.include benches/drive.spi

vdda    vdda    0       pwl(0 0 {tramp} {vdd} {tdrop} {vdd} {tdrop + 1u} 0
+                           {tdrop + 1u + toff} 0 {tdrop + 1u + toff + tramp} {vdd})

.csparam tstop = {tdrop + 1u + toff + 60u}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdda xdut.xcore.r8 xdut.xcore.e8
* Steps of 1 ns at most, as in the start-up bench. The run lasts three
* times the start-up limit after the return, for the flat-tail check.
tran 1n $&tstop uic
let proxy  = v(xdut.xcore.r8) - v(xdut.xcore.e8)
let supply = v(vdda)
wrdata restart.txt proxy supply
.endc
.end
