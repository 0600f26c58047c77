* tsense_comp block testbench: edge delays on the real ramp, current, supply shift

* -----------------------------------------------------------------------------
* Stimulus defaults, set again by each run
* -----------------------------------------------------------------------------

.param th      = 1.21
.param vstart  = 0.80
.param dir     = 1
.param overrun = 0.15

* The ramp and bias currents follow the core: PTAT in temperature, and
* inversely with the res_high_po sheet resistance of the corner.
.param iscale = {325/sw_sky130_fd_pr__res_high_po_rs}

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------

vdd   vdda  0     {vdd}
vddl  vddl  0     {vddl}
vbias icmp  icmps 0
bbias icmps 0     i = {1e-6*iscale}*(temper+273.15)/300.15

* -----------------------------------------------------------------------------
* Threshold through its source impedance, and the ramp capacitor
* -----------------------------------------------------------------------------

vth   th    0     {th}
rth   th    inn   2k

xcap  inp   0     sky130_fd_pr__cap_mim_m3_1 W=49.35 L=49.35 MF=1 m=1

* The 1 G path only sets the starting voltage in the operating point. The
* ramp current fades out once vcap has passed the threshold by overrun, so
* that the capacitor stays inside the rails for the rest of the run.
rpre  inp   pre   1G
vpre  pre   0     {vstart}
vgate gate  0     pwl(0 0 200n 0 210n 1)
bramp 0     inp   i = {dir*1e-6*iscale}*(temper+273.15)/300.15*v(gate)
+                     /(1+exp(({dir}*(v(inp)-{th})-{overrun})/5m))

* -----------------------------------------------------------------------------
* Comparator and its load
* -----------------------------------------------------------------------------

xdut   vdda 0 inp inn icmp out tsense_comp
xshift out osc vddl 0 tsense_shift
cload  out 0 50f
bhalf  half 0 v = v(vdda)/2

* -----------------------------------------------------------------------------
* Runs
* -----------------------------------------------------------------------------

.control
set num_threads=1
save v(inp) v(inn) v(out) v(half) i(vdd) i(vbias)

* Threshold levels (vhi and vlo of the oscillator)
set high = 1.21
set low  = 0.80

* Index 0 to 5: rise and fall at the corner supply, then at 3.135 and 3.465 V
let delay   = vector(6)*0
let slope   = vector(6)*0
let current = vector(6)*0
let bias    = vector(6)*0
let run     = 0

foreach supply 0 3.135 3.465
  if $supply > 0
    alterparam vdd=$supply
  end

  * Rising edge at vhi, charging from vlo
  alterparam th=$high
  alterparam vstart=$low
  alterparam dir=1
  reset
  tran 0.1n 4.4u 0 0.5n
  meas tran t_cross when v(inp)=v(inn) rise=1
  meas tran t_out when v(out)=v(half) rise=1
  meas tran t_lo when v(inp)=0.90 rise=1
  meas tran t_hi when v(inp)=1.10 rise=1
  meas tran i_supply avg i(vdd) from=0.1u to=1.2u
  meas tran i_bias avg i(vbias) from=0.1u to=1.2u
  let const.delay[const.run]   = (t_out - t_cross)*1e9
  let const.slope[const.run]   = 0.2/(t_hi - t_lo)*1e-6
  let const.current[const.run] = -i_supply*1e6 - i_bias*1e6
  let const.bias[const.run]    = i_bias*1e6
  let const.run = const.run + 1

  * Falling edge at vlo, discharging from vhi
  alterparam th=$low
  alterparam vstart=$high
  alterparam dir=-1
  reset
  tran 0.1n 4.4u 0 0.5n
  meas tran t_cross when v(inp)=v(inn) fall=1
  meas tran t_out when v(out)=v(half) fall=1
  meas tran t_hi when v(inp)=1.10 fall=1
  meas tran t_lo when v(inp)=0.90 fall=1
  meas tran i_supply avg i(vdd) from=0.1u to=1.2u
  meas tran i_bias avg i(vbias) from=0.1u to=1.2u
  let const.delay[const.run]   = (t_out - t_cross)*1e9
  let const.slope[const.run]   = 0.2/(t_lo - t_hi)*1e-6
  let const.current[const.run] = -i_supply*1e6 - i_bias*1e6
  let const.bias[const.run]    = i_bias*1e6
  let const.run = const.run + 1
end

* Figures
setplot const
let delay_rise_ns    = delay[0]
let delay_fall_ns    = delay[1]
let slope_rise_v_us  = slope[0]
let slope_fall_v_us  = slope[1]
let ilow_ua          = current[0]
let ihigh_ua         = current[1]
let ivdd_ua          = (current[0] + current[1])/2
let icmp_ua          = bias[0]
let ddelay_rise_ns   = abs(delay[4] - delay[2])
let ddelay_fall_ns   = abs(delay[5] - delay[3])
let ddelay_sum_ns    = abs(delay[4] + delay[5] - delay[2] - delay[3])
let period_us        = ($high - $low)/slope[0] + ($high - $low)/slope[1]
let delay_max_pct    = (delay[0] + delay[1] + abs(delay[0] - delay[1]))/2*1e-3/period_us*100
let delay_supply_pct = vecmax(delay)*1e-3/period_us*100
print delay_rise_ns delay_fall_ns slope_rise_v_us slope_fall_v_us period_us delay_max_pct delay_supply_pct
print ilow_ua ihigh_ua ivdd_ua icmp_ua
print ddelay_rise_ns ddelay_fall_ns ddelay_sum_ns
.endc

.end
