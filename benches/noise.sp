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

* Low threshold
let vlow   = 0.80

* Results, kept in the const plot across the analyses
let cramp     = 0
let temp0     = 0
let charge    = 0
let dis       = 0
let gap       = 0
let fosc      = 0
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
* Spectra
* -----------------------------------------------------------------------------

* The post script weighs and integrates each spectrum.
set wr_singlescale
set wr_vecnames
set numdgt=10

* Relative error of f at low frequency, for the window's average
noise v(yf) vrefh dec 100 0.1 10meg
setplot previous
wrdata noise_core.txt onoise_spectrum

* Contribution of every device over 0.1 to 33 Hz, about the window's noise
* bandwidth, for the record
noise v(yf) vrefh dec 20 0.1 33 1
print all > contributions.txt

* Half the difference of the leg errors, which the switching folds down from
* the odd harmonics of f, and vhi, which counts at the high crossings only
noise v(yd) vrefh dec 50 10k 10meg
setplot previous
wrdata noise_legs.txt onoise_spectrum
noise v(vhi) vrefh dec 50 10k 10meg
setplot previous
wrdata noise_vhi.txt onoise_spectrum

* Comparator's first stage at both thresholds, with its gain to the input
noise v(xcomp.xn, xcomp.xp) vinp dec 20 100k 1g
setplot previous
wrdata noise_comp_high.txt onoise_spectrum inoise_spectrum
alter vthr dc = 0.80
alter vinp dc = 0.80
noise v(xcomp.xn, xcomp.xp) vinp dec 20 100k 1g
setplot previous
wrdata noise_comp_low.txt onoise_spectrum inoise_spectrum

* -----------------------------------------------------------------------------
* Local slope of ln f against temperature
* -----------------------------------------------------------------------------

let tlow  = const.temp0 - 2.5
let thigh = const.temp0 + 2.5
dc temp $&tlow $&thigh 2.5
let lnf = -ln((v(vhi) - vlow)*(1/i(vchg) - 1/i(vdis)))
let const.slope = (lnf[2] - lnf[0])/5

* -----------------------------------------------------------------------------
* Operating figures
* -----------------------------------------------------------------------------

setplot const
let ichg_ua   = charge*1e6
let cramp_pf  = cramp*1e12
let fosc_khz  = fosc*1e-3
let slope_ppm = slope*1e6
print ichg_ua cramp_pf fosc_khz slope_ppm
print gap fosc slope > noise_terms.txt
.endc
.end
