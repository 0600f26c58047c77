=====================
Noise of the reading
=====================

1 Method
========

ngspice has no periodic noise analysis, and its devices make no noise in a
transient, so every noise figure of tsense is an estimate from small-signal
.noise runs about a held operating point (benches/noise.sp). The bench holds
the charge and discharge legs of tsense_core at 1.05 V, drives vrefh through
2 kOhm and loads icmp with tsense_comp as in the macro. Current-controlled
sources of 1 V/A turn the leg currents into voltages, and voltage-controlled
sources, whose gains are set from the operating point, form the relative
error of the frequency. Controlled sources add no noise. Because
f = 1/(C·ΔV·(1/I_chg + 1/I_dis)) with ΔV = v_hi - v_refl, that error is
y = (δI_chg/I_chg + δI_dis/I_dis)/2 - δv_hi/ΔV.

A count is the mean of f over one window of T = 15 ms. The spectrum of y
from 0.1 Hz to 10 MHz is therefore weighted with (sin(πfT)/(πfT))² and
integrated, so white and flicker noise both count. Noise slower than 0.1 Hz
is taken as drift. Flicker noise dominates, so this figure grows with every
decade added below 0.1 Hz. The bench also gives the two-sample deviation of
successive windows (weight 2·sin⁴(πfT)/(πfT)²), which needs no lower bound.

Each leg feeds the capacitor only in its own half period. The half sum of
the leg errors is not switched, but half their difference is multiplied by a
square wave at f, which folds its noise near the odd harmonics m down with a
weight of 8/(πm)². vhi counts only at the high crossings, so its noise near
every harmonic aliases with a weight of 2. Both are summed up to the tenth
harmonic and divided by 2T.

One comparator serves both thresholds. Its noise slower than about f/2 is
nearly the same at both crossings of a period and cancels like its offset.
Faster noise is independent from one crossing to the next, and it is not
confined to the ends of the window. Noise v_n at a crossing delays it by v_n
over the ramp slope and also starts the next ramp v_n further out, so every
later edge moves by twice that time. The 2K crossings of a window of K periods
then add in power, and the relative error is σ_n·√(2/K)/ΔV. The bench takes
σ_n at the differential output of the first stage (xn, xp), integrated from
100 kHz to 1 GHz and thus over the first stage's own bandwidth, and refers
it to the input by the gain at 100 kHz. It is the mean power at the two
thresholds (1.21 and 0.80 V, inn through 2 kOhm).

A DC sweep of the core over 5 K about the corner's temperature gives the
local slope d ln(f)/dT from the leg currents and vhi, the tilt included. The
noise of one reading in C is the relative frequency noise over that slope.

2 Scope
=======

The estimate contains the noise of every device of tsense_core, of the
2 kOhm source of vrefh and of the comparator's first stage with its bias
from icmp. It leaves out the following:

- the noise of the chip's references and of the vrefl source impedance
- the ramp's switches, which sit in series with the leg currents
- the comparator's second stage and buffer, the level shifter, the counter
  and the jitter of the chip clock
- supply noise and mismatch, since the devices are nominal
- the correlation between the leg noise and vhi near the harmonics
- the step of the count (0.077 C at tt and 27 C), which is quantisation and
  not noise

The bench computes f from the held operating point and the kit's MIM device
at the size of the ramp capacitor, without the comparator delay. It gives
249.8 kHz at tt against 245.8 kHz in the whole bench. f only sets the
harmonics and K. No transient run checks any of these figures.

3 Figures
=========

The following table gives the figures of `signoff sim signoff/tsense.toml
noise --corner CORNER -j 2`. They are estimates from .noise with the mirror,
PTAT and legs leaves extracted and the start-up leaf, the comparator and the
level shifter on their schematics. Relative figures are rms over one window,
and freq_ppm adds the core, folded and comparator terms in power.

==============  ===================================  =======  ======  =======  ======
Figure          Quantity                             Unit     tt      ss_cold  ff_hot
==============  ===================================  =======  ======  =======  ======
ichg_ua         charge leg current                   uA       1.013   0.716    1.365
cramp_pf        MIM device at the ramp's size        pF       4.90    5.49     4.34
fosc_khz        frequency of the held point          kHz      249.8   150.5    395.9
slope_ppm       d ln(f)/dT                           ppm/K    3588    4631     2983
core_ppm        core, window mean from 0.1 Hz        ppm      199.6   251.1    172.2
allan_ppm       core, two-sample deviation           ppm      99.8    125.4    86.1
fold_ppm        core, folded from the harmonics      ppm      3.43    3.45     3.54
comp_uv         comparator input noise               uV       297     280      297
comp_ppm        comparator share                     ppm      16.6    19.3     13.8
freq_ppm        one window, all terms                ppm      200.4   251.9    172.8
reading_mc      one reading                          0.001 C  55.8    54.4     57.9
==============  ===================================  =======  ======  =======  ======

The estimate of one reading is 0.054 to 0.058 C rms at the three corners,
about the step of one count. The two-sample deviation over the slope is
0.028, 0.027 and 0.029 C, which is the rms difference of two successive
readings divided by √2 (a calculation on the figures of the table).

4 Noise sources
===============

The bench writes the contribution of every device over 0.1 to 33 Hz, about
the noise bandwidth 1/(2T) of the window, to contributions.txt in its run
folder. The following table sums those of the same runs by group, as rms
relative frequency in ppm.

======================================  ======  =======  ======
Group                                   tt      ss_cold  ff_hot
======================================  ======  =======  ======
pnp array, nine units                   201.0   253.3    173.2
unit pnp on e1                          160.2   199.8    139.0
each ring pnp on e8                     42.9    55.1     36.5
MOS devices of the core                 25.1    27.9     23.5
poly resistors, 49 units of R and R_t   2.68    3.02     2.43
2 kOhm source of vrefh                  0.08    0.07     0.09
======================================  ======  =======  ======

The flicker noise of the pnp base current, from the kf and af of the kit's
pnp_05v5_W3p40L3p40 card, sets nearly all of the estimate, and the unit pnp
leads because it carries eight times the current of a ring unit. Both the
pnp and the poly resistors make noise in these runs. The resistors' 2.68 ppm
at tt is close to the thermal noise 4kT/R of the 26.9 kOhm R at 2 uA over
33 Hz (2.3 ppm).

The output NMOS of the comparator at ss_cold and that of the level shifter at
ff_hot are fully on, and the kit gives such an nfet_g5v0d10v5 a negative
thermal noise. Their lines in contributions.txt read nan. Their transfer to
y and to the first stage is nil, and the figures are integrated from the
summed spectra, which stay finite.

5 Design failures
=================

5.1 Falling slope at ss_cold
----------------------------

After the charge leg moved onto the loop gate and the legs' NMOS stacks
grew, the bench at ss_cold printed a slope of -2,126 ppm/K and a reading of
-0.114 C. Its operating point needed gmin stepping there, and the DC sweep
of temperature about it, which starts each end afresh, settled at one end in
a state that gives a falling frequency. The relative frequency noise comes
from the held operating point, whose charge current of 0.713 uA is the
core's own, so it stands. The post now fails on a slope that does not rise,
and the reading at ss_cold in the datasheet uses the slope of the trim
bench's frequencies instead. The bench's own slope at ss_cold is not
repaired.
