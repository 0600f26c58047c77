======================
Testbench design notes
======================

1 Design
========

Every row of the specification has one bench in signoff/tsense.toml. The
benches of the whole macro share benches/drive.spi, which ramps vdda with a
real edge and drives vrefl and vrefh through 2 kOhm. They write waveform
files, and scripts/figures.tcl turns these into figures with the procedures
of scripts/measure.tcl, which tests/measure.test covers. The trim bench is a
command (scripts/trim.tcl) that runs ten transients of the macro, three at a
time, at the nine temperatures and at 27 C.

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
