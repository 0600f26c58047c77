* tsense noise: estimate of the reading's noise from .noise
* =============================================================================
* noise.sp  Estimate of the reading's noise from .noise
* =============================================================================

.include spice/tsense_core.spice

* KLU breaks .noise, so the sparse solver is asked for.
.option sparse

* Supplies and references
vdda    vdda   0      {vdd}
vddl    vddl   0      {vddl}
vrefh   vref   0      1.30 ac 1
rrefh   vref   vrefh  2k

* Core with its legs held near the middle of the ramp
xcore   vdda 0 vrefh vhi ichg idis icmp tsense_core
vchg    ichg   0      1.05
vdis    idis   0      1.05

* Comparator on icmp as in the macro, with both inputs at one threshold
vthr    thr    0      1.21
rthr    thr    inn    2k
vinp    inp    0      1.21 ac 1
xcomp   vdda 0 inp inn icmp out tsense_comp
xshift  out osc vddl 0 tsense_shift
cload   out 0 50f

* Relative frequency error
* Controlled sources add no noise. The gains are set from the operating
* point, so that yf is the relative error of f at low frequency and yd is
* half the difference of the relative leg errors.
hchg    ychg   0      vchg 1
hdis    ydis   0      vdis 1
echg    ya     0      ychg 0  1
edis    yb     ya     ydis 0  1
egap    yf     yb     vhi  0  1
epair   yc     0      ychg 0  1
ediff   yd     yc     ydis 0  1

* Ramp capacitor, the kit's MIM device at the size used in tsense_ramp
vcramp  cr     0      dc 0 ac 1
xcramp  cr     0      sky130_fd_pr__cap_mim_m3_1 W=49.35 L=49.35 MF=1 m=1

* Corner temperature, for the bounds of the sweep
btemp   tk     0      v = temper

.control
set num_threads=1

* Counter window and low threshold
let window = 15e-3
let vlow   = 0.80

* Results, kept in the const plot across the analyses
let cramp     = 0
let temp0     = 0
let charge    = 0
let dis       = 0
let gap       = 0
let fosc      = 0
let periods   = 0
let core_var  = 0
let allan_var = 0
let fold_leg  = 0
let fold_gap  = 0
let fold_var  = 0
let comp_var  = 0
let slope     = 0

* -----------------------------------------------------------------------------
* Operating point
* -----------------------------------------------------------------------------

* Ramp capacitor at the corner
ac lin 1 100k 100k
let const.cramp = abs(i(vcramp))/(2*pi*100e3)

* Held point of the core
op
let const.temp0   = v(tk)
let const.charge  = i(vchg)
let const.dis     = -i(vdis)
let const.gap     = v(vhi) - vlow
let const.fosc    = 1/(const.cramp*const.gap*(1/const.charge + 1/const.dis))
let const.periods = const.fosc*window

* A collapsed cascode bias leaves the legs near zero, and the figures would
* then be those of a wrong state.
if const.charge lt 0.3e-6
  echo "Error: charge leg at $&const.charge A, not at its operating point"
  quit 1
end

let gain_chg  = 0.5/const.charge
let gain_dis  = -0.5/const.dis
let gain_gap  = -1/const.gap
let gain_diff = 0.5/const.dis
alter echg  gain = $&gain_chg
alter edis  gain = $&gain_dis
alter egap  gain = $&gain_gap
alter epair gain = $&gain_chg
alter ediff gain = $&gain_diff

* -----------------------------------------------------------------------------
* Core at low frequency, through the window's average
* -----------------------------------------------------------------------------

* Above 4/window the grid is too coarse for the nulls of the sinc squared,
* so its mean envelope is taken instead.
noise v(yf) vrefh dec 100 0.1 10meg
setplot previous
let power  = onoise_spectrum^2
let x      = pi*frequency*window
let inside = frequency*window lt 4
let weight = inside*(sin(x)/x)^2 + (1 - inside)*0.5/x^2
let g      = power*weight
let n      = length(g)
let step   = frequency[1,n-1] - frequency[0,n-2]
let middle = (g[1,n-1] + g[0,n-2])/2
let const.core_var = mean(middle*step)*(n-1)

* Two-sample variance of successive windows, which flicker noise leaves
* finite without a lower frequency bound
let weight = 2*inside*sin(x)^4/x^2 + (1 - inside)*0.75/x^2
let g      = power*weight
let middle = (g[1,n-1] + g[0,n-2])/2
let const.allan_var = mean(middle*step)*(n-1)

* Contribution of every device over 0.1 to 33 Hz, about the window's noise
* bandwidth, for the record
noise v(yf) vrefh dec 20 0.1 33 1
print all > contributions.txt

* -----------------------------------------------------------------------------
* Core near the harmonics of f, folded by the switching
* -----------------------------------------------------------------------------

* Half the difference of the leg errors is switched by a square wave, whose
* odd harmonics weigh it by 8/(pi m)^2. vhi counts only at the high
* crossings, so every harmonic aliases it with weight 2.
noise v(yd) vrefh dec 50 10k 10meg
setplot previous
let power = onoise_spectrum^2
let m     = 1
while m lt 10
  let near = abs(ln(frequency/(m*const.fosc))) lt 0.05
  let const.fold_leg = const.fold_leg + 8/(pi*m)^2*mean(power*near)/mean(near)
  let m = m + 2
end

noise v(vhi) vrefh dec 50 10k 10meg
setplot previous
let power = onoise_spectrum^2
let m     = 1
while m lt 11
  let near = abs(ln(frequency/(m*const.fosc))) lt 0.05
  let const.fold_gap = const.fold_gap + 2*mean(power*near)/mean(near)/const.gap^2
  let m = m + 1
end
let const.fold_var = (const.fold_leg + const.fold_gap)/(2*window)

* -----------------------------------------------------------------------------
* Comparator at both thresholds
* -----------------------------------------------------------------------------

* The noise of the first stage's differential output is integrated over its
* own bandwidth and referred to the input by the gain at 100 kHz. Noise
* below about f/2 is nearly equal at both crossings of a period and drops
* out like the offset.
foreach level 1.21 0.80
  alter vthr dc = $level
  alter vinp dc = $level
  noise v(xcomp.xn, xcomp.xp) vinp dec 20 100k 1g
  setplot previous
  let power  = onoise_spectrum^2
  let n      = length(power)
  let step   = frequency[1,n-1] - frequency[0,n-2]
  let middle = (power[1,n-1] + power[0,n-2])/2
  let gain   = onoise_spectrum[0]/inoise_spectrum[0]
  let const.comp_var = const.comp_var + mean(middle*step)*(n-1)/gain^2/2
end

* -----------------------------------------------------------------------------
* Local slope of ln f against temperature
* -----------------------------------------------------------------------------

let tlow  = const.temp0 - 2.5
let thigh = const.temp0 + 2.5
dc temp $&tlow $&thigh 2.5
let lnf = -ln((v(vhi) - vlow)*(1/i(vchg) - 1/i(vdis)))
let const.slope = (lnf[2] - lnf[0])/5

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------

* Every crossing moves the rest of the window by twice its noise over the
* ramp slope, and the 2K crossings of one window add in power.
setplot const
let ichg_ua    = charge*1e6
let cramp_pf   = cramp*1e12
let fosc_khz   = fosc*1e-3
let core_ppm   = sqrt(core_var)*1e6
let fold_ppm   = sqrt(fold_var)*1e6
let allan_ppm  = sqrt(allan_var)*1e6
let comp_uv    = sqrt(comp_var)*1e6
let comp_ppm   = sqrt(2*comp_var/periods)/gap*1e6
let freq_ppm   = sqrt(core_ppm^2 + fold_ppm^2 + comp_ppm^2)
let slope_ppm  = slope*1e6
let reading_mc = freq_ppm/slope_ppm*1e3
print ichg_ua cramp_pf fosc_khz slope_ppm
print core_ppm allan_ppm fold_ppm comp_uv comp_ppm
print freq_ppm reading_mc
.endc
.end
