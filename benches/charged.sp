* tsense charged: start of the whole macro with charge left on the pair gate
* =============================================================================
* charged.sp  Core start with the supply up and the pair gate charged
* =============================================================================

* The supply is up from the first step. The mirror gate and the cascode bias
* sit at vdda, as after an interruption, the pair gate holds na0, and every
* other node starts at 0 V.
.include spice/tsense.spice
.include benches/drive.spi

vdda    vdda    0       {vdd}

.ic v(xdut.xcore.pg)={vdd} v(xdut.xcore.vbp)={vdd} v(xdut.xcore.na)={na0}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xdut.xcore.r8 xdut.xcore.e8
tran 1n 60u uic
let proxy = v(xdut.xcore.r8) - v(xdut.xcore.e8)
wrdata startup.txt proxy
.endc
.end
