* =============================================================================
* hold.spi  Core with its legs held at the ends of their swing
* =============================================================================

.include spice/tsense_core.spice

* Supply ramp and the high reference through its source impedance
* The core starts from a ramp, because its operating point alone can fail to
* converge.
vdda    vdda    0       pwl(0 0 10u {vdd})
vrefh   vrefh_s 0       1.30
rrefh   vrefh_s vrefh   2k

xcore   vdda 0 vrefh vhi ichg idis icmp tsense_core

* Legs held beyond the ends of the oscillator's swing
* ichg rises to vhi plus the comparator overshoot, and idis falls to vlo less
* the switch drop. Each cascode is read at the end that leaves it least.
vchg    ichg    0       1.30
vdis    idis    0       0.75

* Comparator bias diode and the vhi decoupling capacitor, as in tsense_comp
* and tsense_ramp
xcmpa   icmp    icmp    vdda    vdda    sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xcmpb   icmp    icmp    vdda    vdda    sky130_fd_pr__pfet_g5v0d10v5 W=1 L=4 nf=1
+       ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
xcvhi   vhi     0       sky130_fd_pr__cap_mim_m3_1 W=44.57 L=44.57 MF=1 m=1
