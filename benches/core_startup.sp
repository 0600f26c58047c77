* tsense core_startup: the core alone after a 10 us supply ramp
* =============================================================================
* core_startup.sp  Start-up of the core alone, loaded by its next stage
* =============================================================================

.include spice/tsense_core.spice

* Supply ramp and the high reference through its source impedance
vdda    vdda    0       pwl(0 0 10u {vdd})
vrefh   vrefh_s 0       1.30
rrefh   vrefh_s vrefh   2k

xcore   vdda 0 vrefh vhi ichg idis icmp tsense_core

* Next stage, each leg in the state that tsense_ramp and tsense_comp give it
* while the capacitor discharges: ichg in the dump diode, idis from vrefl,
* icmp in the comparator's bias diode, vhi on its decoupling capacitor.
xdump   ichg    ichg    0       0       sky130_fd_pr__nfet_g5v0d10v5 W=1 L=6 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
vrefl   vrefl_s 0       0.80
rrefl   vrefl_s idis    2k
xcmpa   icmp    icmp    vdda    vdda    sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xcmpb   icmp    icmp    vdda    vdda    sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xcvhi   vhi     0       sky130_fd_pr__cap_mim_m3_1 W=44.57 L=44.57 MF=1 m=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xcore.r8 xcore.e8
* The run lasts three times the start-up limit, so that the mean drop over
* its last two tenths shows whether the core has settled, and where.
tran 10n 60u
let proxy = v(xcore.r8) - v(xcore.e8)
wrdata startup.txt proxy
.endc
.end
