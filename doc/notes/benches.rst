======================
Testbench design notes
======================

1 Design
========

Every row of the specification has one bench in signoff/tsense.toml. The
benches of the whole macro share benches/drive.spi, which drives vrefl and
vrefh through 2 kOhm, and each gives vdda its own profile with real edges. They write waveform
files, and scripts/figures.tcl turns these into figures with the procedures
of scripts/measure.tcl, which tests/measure.test covers. The trim bench is a
command (scripts/trim.tcl) that runs ten transients of the macro, three at a
time, at the nine temperatures and at 27 C.

Every frequency is taken over the whole periods of osc after both the drop
across the core resistor (proxy) and the gate of the legs' NMOS diode (legs,
the net vgn) have settled to 0.001%, and at least four such periods must
follow. The range of those periods over their mean is the
period spread, which the whole and trim benches print. All simulations of
signoff/tsense.toml run with reltol 1e-5 (section 4).

The whole bench runs the macro with the counter in Icarus for three windows
of 400 clock cycles, and judges the second and third. The first is left out,
because the synchroniser leaves reset at ones and that window can lose an
edge. Each judged window's count is compared with the frequency times the
window, and with the rising crossings of osc in the waveform over the span
that the window samples. That span runs from clock edge s - 467 to s - 67
after the release of reset, where s is the edge of the window's strobe,
because the strobe follows the window's last edge by 65 edges and each edge
counts what the synchroniser sampled two edges before. A crossing within
5 ns of either end may fall on either side.

The supply bench runs at 3.135, 3.2175, 3.3, 3.3825 and 3.465 V at 27 C and
at 3.3 V and 37 C. The supply sensitivity is the highest frequency of the
five less the lowest, divided by the slope from 27 to 37 C, so a frequency
that bows with the supply is seen.

The start-up benches run for 60 us, three times the limit. The final drop is
the mean over the last tenth, and it must agree within 0.1% with the mean
over the tenth before and lie within 5% of VT·ln8 at the run's temperature,
or the post script fails. The settled drop lies 1.16% to 1.38% above VT·ln8
at the three locked corners (both start-up benches, section 5), and the band
of 5% leaves room for the resistor and mirror spread beyond them while it
still fails a core that settles 20% off. A core whose drop ends below half of
VT·ln8 has not started, and the run length is printed as a lower bound.

Two benches start the macro from states that a first power-up does not
reach. The restart bench lets the macro settle for 40 us after a first ramp,
drops vdda to 0 V in 1 us, holds it there for toff (2, 3, 4, 4.5, 5, 6, 10 and 20 us, the
row's at key) and ramps it back in 10 us. Its start is where vdda last rises
through a thousandth of its highest value, and the flat tail and the band
are taken over the 60 us after that start. The charged bench holds vdda up
from the first step, with pg and vbp at vdda, na at 1.2, 1.6 or 2.0 V and
every other node at 0 V. Both are timed to 1% as the start-up row is.

The trim bench prints the drift of the default conversion
(scripts/trim_default.tcl) at 27 C: the default gain and offset applied to
the 27 C frequency, less the reading of the run's own two-point line there.
At tt it must stay within 0.1 C, so the default must be renewed with
`make trim-default` whenever the design moves it.

2 Design failures
=================

2.1 Noise total read as a power
-------------------------------

The first resistors run compared sqrt(onoise_total) with sqrt(4kTRB) and
gave a ratio of 732. ngspice gives onoise_total as an RMS voltage already,
so the square root was taken twice. The bench now compares onoise_total
itself, and the unbiased res_high_po gives a ratio of 1.00.

2.2 Runs outside the sign-off environment
-----------------------------------------

Early operating points of the core were run in plain ngspice without the
.spiceinit that signoff uses (HSPICE compatibility, which also applies the
kit's scale option). They put the excess drain current of the PMOS cascodes
at ff instead of ss, and they gave a supply shift of the core 40 times too
small at ss_cold. Every figure in the documents now comes from signoff sim or
signoff run.

2.3 String tests in a control loop
----------------------------------

The first supply deck chose the supply of each run with `if $name eq 'low'`
inside a foreach loop. ngspice compares vectors there, not strings, so no
alterparam ran and the deck failed on a missing vector. The four runs are now
written out one after the other.

2.4 Trim runner output and folder
---------------------------------

The first trim runner opened each ngspice run as a pipe with its output sent
to a file, which Tcl cannot read from, and the runs would have written their
waveform files into the project's root. Each run's output is now copied to
its log from the pipe, and the runner works in SIGNOFF_DIR.

2.5 Macro level missing from the decks
--------------------------------------

signoff supplies the leaf cells only, so the first whole bench failed on an
unknown subcircuit tsense. Every deck of the macro now includes
spice/tsense.spice before benches/drive.spi.

2.6 Comparison read as a redirection
------------------------------------

The first margins deck took the least of each group with `let worst = worst
+ (least - worst)*(least < worst)`. ngspice read the `<` as an input
redirection, so every group figure stayed at its starting value of 10 V
while the device figures were right. The decks use the `lt` operator.

2.7 Device names built in a control loop
----------------------------------------

In `@m.xcore.xlegs.x$dev.msky130...` ngspice takes the dot as part of the
variable name, so the probe named no device. The margins decks write the
loop variable as `{$dev}`.

2.8 Device probes in the drawn leaves
-------------------------------------

After the mirror, PTAT and legs leaves were keyed with their layouts, the
corecheck bench stopped on "no such device or model name
m.xdut.xmirror.xmp21..." (`signoff sim signoff/tsense.toml corecheck --corner
tt`), because the extraction renumbers the devices. The bench feeds no row
and is run with --schematic. The saturation margins, which need device
probes too, are read on the schematic in crossings/crossings.toml.

2.9 Logarithm in a behavioural source
-------------------------------------

The first noise deck formed ln(f) from the leg currents in one behavioural
source. The Newton steps of the operating point passed negative arguments to
the logarithm, and every step of gmin and source stepping failed on it. The
deck now sums the relative errors in linear controlled sources and sets
their gains from a first operating point with `alter`.

2.10 Results lost between plots
-------------------------------

`let const.name = ...` assigns to a vector of the const plot only when it
exists there already, so the first noise deck lost every result of one plot
before the next analysis and failed on the figures. The deck now creates its
results in the const plot before the first analysis, as the comp bench does.

2.11 Device contributions missing
---------------------------------

ngspice keeps the noise of each device only when the .noise line carries
its points-per-summary argument, and the first contributions file held the
two totals alone. The run that writes it now passes 1.

2.12 Nominal ramp capacitor at the corners
------------------------------------------

The noise deck first took the 4.90 pF of the ramp capacitor at every corner,
and its frequency was 13% above that of the transistors at ss_cold (168.5
against 148.7 kHz at -40 C). It now reads the kit's MIM device of the same
size in an AC run at the corner, which gives 150.5 kHz there.

2.13 Period wandering at reltol 1e-4
------------------------------------

With reltol 1e-4 and 2 ns steps, the macro at ff, 3.135 V, 22.5 C with the
resistors and capacitors high gave periods of 5312.65, 5312.68, 5312.65,
5307.52 and 5298.06 ns within one run, a spread of 0.28%, and a frequency
0.19% below a run with reltol 1e-6 and 0.2 ns steps. The tolerance of the
transient set a floor of that size under every frequency figure, the size of
the model row's 0.2% limit. Every simulation now runs with reltol 1e-5, and
the whole and trim benches print the period spread, which a project row
holds to 0.02%. Section 4 gives the comparison.

2.14 First period taken before the oscillator settled
-----------------------------------------------------

Once the period stopped wandering, the first period after the proxy had
settled to 0.03% was still 0.034% short at ff, 3.135 V, 22.5 C with the
passives high (5295.87 against 5297.74 ns), because the oscillator's own
nodes settle about ten times slower than the core. That period alone gave a
spread of 0.035%. The proxy must now settle to 0.001%, which drops that
period, and the spread reads 0.0013%.

2.15 Function row blind to a dropped edge
-----------------------------------------

The whole bench stopped after the first strobe and judged only that window,
which may legally run one edge short. A window holds 6 to 16 periods, and at
ss_cold (148.7 kHz, so 5.95 periods in 40 us) a counter or bridge that drops
an edge reads 5, which is 0.95 LSB off and passes the 1 LSB limit. The bench
now runs through three windows, judges the second and third, and compares
each count with the crossings of osc over its sampling span as well
(whole.edges_missed, at most 0). The test post-dropped of tests/measure.test
drops one edge and reads 1.

2.16 Supply figure blind to a bow
---------------------------------

The supply sensitivity was |f(3.465 V) - f(3.135 V)| over the slope, and the
3.3 V run was simulated but not used, so a frequency that bows with the
supply (both ends 0.3% below the middle) read near 0 C. Five supplies are
now run, and the range of their frequencies is converted. The test
reading-range-bowed gives such a bow and reads 0.90 C.

2.17 Start-up judged against its own tail
-----------------------------------------

The final value of the start-up benches was the mean over the last tenth of
the same 40 us run, with no check beyond half of VT·ln8. A core still
creeping at 40 us, or one that settled 20% off, gave a clean start-up time.
The runs now last 60 us, the last two tenths must agree within 0.1%, and the
final drop must lie within 5% of VT·ln8. The tests startup-creeping and
startup-off fail on both cases.

2.18 Default conversion never compared
--------------------------------------

scripts/trim_default.tcl is written by `make trim-default` and nothing in the
sign-off compared it with the design, so after a design change the untrimmed
row was judged against an old conversion. The trim bench now prints the
default's drift at 27 C, and a project row holds it within 0.1 C at tt.

2.19 Default renewal stopped by its own row
-------------------------------------------

After the repairs of the core and the comparator, `make trim-default` ran the
trim bench, which judged the old default with the drift row (1.27 C at tt),
and the target stopped on signoff's exit status before it wrote the new
default. The target now takes the coefficients whatever the run's verdict,
and checks that the run wrote them, which it does only when every simulation
of the run succeeded. signoff empties the run folder first, so an old file
cannot be taken. `make plots` stopped the same way: with --corner naming every
corner, the trim bench's default_drift row, which belongs to tt, read as
missed at ss_cold and ff_hot. Its runs now ignore the verdict, and
scripts/plots.tcl fails on any run that wrote no figures.

2.20 Legs settling after the core
---------------------------------

After the NMOS diode and sinks became stacks of six W 24 units, the whole
bench at tt read a period spread of 0.031% and ff_hot 0.036%, against the
row's 0.02%. Averaged over each period, the drop across R had settled to
0.001% by 21 us, but the period still rose from 4093.01 to 4094.29 ns until
33 us, following vgn (1.138884 to 1.138800 V), icmp and vhi. The diode's
gate carries about 30 pF, which its 2 uA settle with a time constant near
2.6 us, well after the core. The benches now write vgn as a second settling
proxy (legs), and a frequency is taken only after both have settled. A test
steps each proxy in turn and requires the later one to decide.

3 Noise bench
=============

benches/noise.sp estimates the noise of one reading from .noise runs, since
ngspice has no periodic noise analysis and its devices are silent in a
transient. It holds the legs of tsense_core at 1.05 V with tsense_comp on
icmp, writes the spectra of the relative frequency error, of the legs'
difference, of vhi and of the comparator, and takes the slope from a DC
sweep of temperature. Its post script (scripts/figures.tcl noise) weights
the first spectrum with the average of one 15 ms window, adds the noise
folded from the harmonics of f and the comparator's crossing noise, and
divides by the slope. tests/noise.test checks the weighting on white and
flicker spectra of known variance. The deck asks for the sparse solver, because KLU breaks .noise,
and writes the contribution of every device to contributions.txt in its run
folder. It feeds no row. The method and the figures at tt, ss_cold and
ff_hot are in the noise notes.

4 Transient accuracy
====================

The tolerance of the transient was chosen on copies of the trim bench's run
deck (the header that `signoff sim signoff/tsense.toml trim --corner CORNER`
writes, the cells, spice/tsense.spice, benches/drive.spi and a 60 us
transient), run with `ngspice -b` beside the .spiceinit that signoff writes.
Only reltol and the tran step differ between the runs. Each corner runs at
its own temperature, and a fourth case takes the corner ff_hot_phigh of
crossings/crossings.toml (ff, 3.135 V, resistors and capacitors high) at
22.5 C, where the period wandered. The figures are from the schematic of the
start-up, ramp, comparator and level shifter leaves and the extraction of
the mirror, PTAT and legs leaves, and the frequency is measure::osc_frequency.

The following table gives the frequency in kHz for each reltol and step, and
the deviation of the first two settings from the third.

=====================  ==========  ===========  ===========  ===========
Setting                tt, 27 C    ss_cold      ff_hot       ff, 22.5 C
=====================  ==========  ===========  ===========  ===========
1e-4, 2 ns             245.7600    148.6900     387.4366     188.4036
1e-5, 2 ns             245.7641    148.6951     387.4429     188.7600
1e-6, 0.2 ns           245.7653    148.6958     387.4445     188.7609
1e-4 against 1e-6      -0.0022%    -0.0039%     -0.0020%     -0.189%
1e-5 against 1e-6      -0.0005%    -0.0005%     -0.0004%     -0.0005%
=====================  ==========  ===========  ===========  ===========

With reltol 1e-5 every case agrees with the tighter run within 0.0005%,
against the goal of 0.01%. At the other end of the trim range of each corner
the same pair of settings gave 187.47095 against 187.47094 kHz at tt and
-40 C, 234.76623 against 234.76627 kHz at ss_cold and 85 C, and 245.09850
against 245.09824 kHz at ff_hot and -40 C, all within 0.0002%. The period
spread with reltol 1e-5 is 0.0083%, 0.0042%, 0.0085% and 0.0013%, set by the
first period after settling, which the tighter runs give alike (0.0081%,
0.0040%, 0.0081%, 0.0011%). A run with reltol 1e-4 and 0.25 ns steps at ff,
22.5 C also agreed (188.7618 kHz), but took 173 s against 27 s. One run with
reltol 1e-5 took 31, 27, 34 and 27 s in the four cases, against 29, 27, 28
and 27 s with reltol 1e-4, and one with 1e-6 and 0.2 ns took 225 to 240 s.

5 Figures before and after
==========================

The following table gives the figures of the changed benches at the three
locked corners with reltol 1e-4 and the earlier benches (before) and with
reltol 1e-5 and the present ones (after). Each comes from `signoff sim
signoff/tsense.toml BENCH --corner CORNER --samples 0 -j 1`, with the mirror,
PTAT and legs leaves extracted and the start-up, ramp, comparator and level
shifter leaves on their schematics. The untrimmed error is that of the
nominal device without mismatch, read with the default gain and offset at
the corner's own temperature, so away from tt it shows the corner's spread.

====================================  ==========  ========  ========  ========
Figure                                Run         tt        ss_cold   ff_hot
====================================  ==========  ========  ========  ========
trim.error2_c (C)                     before      0.0828    0.0740    0.0572
trim.error2_c (C)                     after       0.0700    0.0726    0.0543
trim.error1_c (C)                     before      0.0926    0.1373    0.1374
trim.error1_c (C)                     after       0.0726    0.1419    0.1332
trim.period_spread_pct (%)            after       0.0100    0.0083    0.0086
trim.default_drift_c (C)              after       0.0149    58.5      87.0
untrimmed.error_c (C)                 before      0.061     -44.59    104.95
untrimmed.error_c (C)                 after       0.033     -44.59    104.95
supply.sensitivity_c (C)              before      0.0291    0.0308    0.0069
supply.sensitivity_c (C)              after       0.0063    0.0106    0.0110
model.freq_error_pct (%)              before      0.0225    0.0409    0.0402
model.freq_error_pct (%)              after       0.0214    0.0369    0.0396
model.block_error_pct (%)             before      0.0008    0.0031    0.0016
model.block_error_pct (%)             after       0.0001    0.0001    0.0001
whole.count_error_lsb (LSB)           after       0.169     0.052     0.502
whole.edges_missed                    after       0         0         0
whole.period_spread_pct (%)           after       0.0081    0.0040    0.0081
startup.time_us (us)                  before      14.70     15.92     10.63
startup.time_us (us)                  after       14.70     15.92     10.64
startup.time_us, core alone (us)      before      14.75     15.96     9.85
startup.time_us, core alone (us)      after       14.75     15.96     9.85
====================================  ==========  ========  ========  ========

The first two fixed-seed mismatch samples of the untrimmed bench (`signoff
sim signoff/tsense.toml untrimmed --corner tt,ss_cold,ff_hot --samples 2
-j 1`) show the wander at its worst. At tt they read -2.94 and -1.71 C
before and -2.49 and -1.37 C after, because with reltol 1e-4 their periods
spread by 0.29% and 0.32% and the frequency came out 0.18% low (243.14
against 243.57 kHz for the first sample). With reltol 1e-5 the same samples
spread by 0.0088% and 0.0075%. At ss_cold the samples moved by 0.34 and
-0.01 C, and at ff_hot by less than 0.01 C.

The 30 fixed-seed samples of the untrimmed row at tt (`signoff sim
signoff/tsense.toml untrimmed --corner tt -j 2`) give a three-sigma span of
-8.83 to +8.46 C (mean -0.18 C, sigma 2.88 C) with reltol 1e-5, and the
period spread of every sample is at most 0.0104%.

The supply figure before took the two ends alone. With reltol 1e-5 the tt
frequencies bow by 5.5 Hz over the five supplies (245.7586, 245.7625,
245.7641, 245.7640 and 245.7599 kHz), which the range now counts, and at
ss_cold and ff_hot they rise with the supply. The default drift is judged at
tt only, where the default comes from, and elsewhere it is the corner's
offset before trim. The core-alone start-up comes from `signoff sim
signoff/tsense_core.toml startup --corner CORNER -j 1` with all four leaves
extracted. At four crossings of crossings/crossings.toml (`signoff sim
crossings/crossings.toml startup core_startup --corner
ff_hot_phigh,ss_cold_plow,sf_cold,fs_hot -j 1`, schematic) the start-up takes
12.1 to 14.8 us and the settled drop lies 1.02% to 1.40% above VT·ln8, inside
the band. With the planted start-up fault applied, the startup bench reads
60 us, the run length, at tt and ss_cold.

6 Run time
==========

The following table gives the wall time of one `signoff sim
signoff/tsense.toml BENCH --corner ss_cold --samples 0 -j 1` on an otherwise
shared machine, including the netlists that signoff prepares. The trim and
model times are for runs one at a time, and CI runs three at once.

======================  =========  =========
Bench                   Before     After
======================  =========  =========
whole                   55 s       107 s
startup                 37 s       60 s
startup (core alone)    7 s        8 s
supply                  121 s      187 s
untrimmed               35 s       31 s
current                 35 s       31 s
trim                    283 s      311 s
model                   122 s      122 s
======================  =========  =========

The whole bench runs 130.85 us of the macro against 72.4 us, the supply bench
six transients against four, and the start-up bench 60 us against 40 us.
The trim and model times are the span from the first deck to the last log,
without the netlists.
