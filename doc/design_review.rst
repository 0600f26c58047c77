=====================
tsense design review
=====================

1 Findings
==========

The plan of tsense was reviewed by hand calculation before any circuit work,
and a second reading of the plan and the specification added one case on the
counter (cases 1 to 11). A reading of the whole circuit's netlists and
waveforms gave cases 12 to 16, and the review of the partition of the core
into drawn leaves gave cases 17 to 21. The table below gives each failing
case, its severity, the fix and the run that covers it. Severity is high where
a binding row fails, medium where a budget is used up and low where only
margin is lost. Every run named here is a bench of signoff/tsense.toml run by
`signoff sim`, unless it says otherwise. Cases 1 to 11 were run on the
schematic, and cases 12 to 21 with the drawn mirror, PTAT and legs leaves
extracted where the configuration keys their layouts. The figures of each run
are in section 2.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run
   * - 1
     - Both poly resistors rise with temperature, so no series mix of
       res_high_po and res_generic_po nulls tc1, and the bow after a
       two-point trim is 3.6 C with res_high_po alone.
     - high
     - A PTAT tilt of the threshold gap (R_t of 36 units against 11 in R),
       0.30 mV/K, which leaves 0.07 C of bow on the measured coefficients.
     - resistors (coefficients and noise); trim
   * - 2
     - A single PMOS mirror device cannot reach 0.25% per stage, because the
       longest model bin is 20 um.
     - high
     - Mirror units of series-stacked long channels, repeated as instances.
     - mirrors, 30 samples at tt, every ratio printed
   * - 3
     - The untrimmed budget missed the tilt gain of 1.22, the second entry
       of a core mirror error at the pair, and the resistor's own mismatch.
     - high
     - Pair of 2560 um² a device at W/L 10, core mirror units sized for the
       ratio, R of 1.41 um units.
     - untrimmed, 30 samples at tt; skew runs of section 2.3
   * - 4
     - The uncascoded 8x pair drain follows vdda and moves the offset by up
       to 0.13 mV over the supply range.
     - high
     - NMOS cascodes on both pair devices from one bias branch.
     - core supply sweep of section 2.4; supply
   * - 5
     - The supply split counted each comparator delay once, although the
       period holds both edges twice.
     - medium
     - Each edge may move at most 0.9 ns over the supply range.
     - comp at 3.135 and 3.465 V, each edge printed; supply
   * - 6
     - A 6 uA comparator cannot reach the 0.5% delay at ff_hot.
     - high
     - A swing-limited first stage, about 12 uA in all.
     - comp at tt, ss_cold and ff_hot
   * - 7
     - A 40 us whole-circuit run holds too few periods at ss_cold.
     - high
     - Frequency only after the core current is within 0.03% of its final
       value, over at least four whole periods, and the run stops at 60 us.
     - whole at ss_cold (settle time and periods printed); the tests of
       settled_frequency, one of which fails on a run that is too short
   * - 8
     - The loop gate is too slow for a 20 us start-up.
     - high
     - Only the core's own legs on pg, injector released by the pair,
       smaller units on pg.
     - startup at every corner (time to 1% and to 0.03%); loop
   * - 9
     - A 12 ms window gives 0.12 C a count at ss_cold.
     - medium
     - A window of 150,000 cycles, 0.096 C a count at worst by calculation.
     - calculation in section 2.6 until the model exists
   * - 10
     - The vrefh source impedance adds to R_t.
     - medium
     - vrefh is specified for 2 kOhm at most, and every bench drives it
       through 2 kOhm.
     - trim; every bench of the macro
   * - 11
     - The counter starts a window while vdda is still off, and at 27 C a
       window that begins 7.5 ms before the oscillator gives about 1,875
       counts with valid asserted, a reading about 140 C low.
     - high
     - rst_n must be held low until 30 us after vdda reaches 3.135 V, and be
       asserted again whenever vdda is cycled (datasheet, section 3).
     - not built: the counter bench must cover this sequence, and it stands
       in signoff/pending
   * - 12
     - In a 40 us run of the whole circuit the drain-end unit of every NMOS
       sink stack of tsense_legs kept +9 mV beyond saturation at ss_cold,
       -9 mV at tt and -32 mV at ff_hot, mpc3 sat in triode at every corner,
       and mpdc kept 4 mV at sf, 85 C, 3.3 V. The specification asks for
       100 mV at ss, -40 C and 3.135 V.
     - high
     - The NMOS sink cascodes take a gate of their own (vbc), vbn comes from
       an NMOS diode on a pnp so that it falls with temperature, the vbp
       diode is wider, and mpdc and mpchc are narrower (core notes, sections
       2.16 to 2.18).
     - margins and margins_core at every case of signoff/crossings.toml,
       at least 0.1 V at tt, ss_cold, ff_hot and ss, -40 C, passives low
       (section 2.11)
   * - 13
     - The comparator's rising and falling delays were 28.1 and 26.8 ns at
       sf, -40 C, 3.3 V, 0.54 % of the 5.20 us period, and the falling delay
       was 18.7 ns at fs, 85 C, 0.55 %, against 0.5 %.
     - high
     - Load devices of equal width with the ratio set by length, eleven tail
       units, longer m5 and m6, a wider mi1p (comparator notes, section
       7.1). The ss, passives low, 85 C, 3.135 V crossing stays at 0.56 %
       after three further trials, and is listed as unmet.
     - comp at every case of signoff/crossings.toml (section 2.12)
   * - 14
     - The whole macro started in 18.1 us at ss_cold and 18.5 us at ss,
       85 C, 3.135 V with the passives high, against 20 us, before the drawn
       mirror added its wiring to the loop gate. After the repair of case 12
       the core took 19.0 us at ss_cold, because the second PMOS diode came
       on only at 18 us and disturbed vbp.
     - high
     - An earlier release of the injectors, a follower on the pair gate and
       a lighter loop-gate injector, then a follower (mij4) that lifts vgn
       while the injectors run, so the second diode comes on before the
       core settles (core notes, sections 2.9 and 2.23).
     - startup and core_startup at every case of signoff/crossings.toml;
       startup of signoff/tsense_core.toml, extracted (section 2.13)
   * - 15
     - A three-sigma estimate of the untrimmed error from 30 samples
       scatters about 13 %, which spans the 10 C limit (-8.66/+7.47 C).
     - medium
     - `make untrimmed-300` runs the untrimmed bench with 300 samples
       outside CI. No device was enlarged for it, because a larger pair or
       core mirror loads the loop gate and slows the start-up of case 14.
     - untrimmed, 300 samples at tt (section 2.14)
   * - 16
     - The residual after a two-point trim was -0.24 to -0.34 C at every
       corner, always of the same sign and peaking near 22 to 26 C, so the
       tilt was short of its optimum on the transistors.
     - low
     - R_t re-centred on the trim bench, 34 units against 11 in R (was 36).
     - trim at tt, ss_cold and ff_hot (section 2.15)
   * - 17
     - Opening the loop at the mirror's gate port would also open the 8x
       diode, and the loop bench would read a gain of hundreds while its DC
       closure ran to a rail.
     - high
     - The loop is broken in its current path. The bench holds the 8x pair
       drain at the diode's voltage through the source that is also the
       ammeter, and injects the same DC current plus an AC current into the
       mirror's diode node, so the diode stays in the loop.
     - loop at every corner, extracted, with its closure printed (section
       2.16)
   * - 18
     - The charge and discharge ratios of the legs alone leave out the
       output leg of the mirror, so a true 0.55 % would read as 0.45 %.
     - high
     - One mirrors deck holds tsense_mirror and tsense_legs, with ammeters on
       the 1x leg and between the output leg and the legs.
     - mirrors, 30 samples at tt (row) and at ss_cold, extracted (section
       2.17)
   * - 19
     - A patch of a drawn leaf's device list does not reach its extraction,
       so the start-up fault would not be caught.
     - high
     - signoff/tsense.toml keeps tsense_start a schematic leaf, so the
       fault patch reaches every simulation of the macro. The drawn
       start-up leaf is signed off in signoff/tsense_core.toml.
     - fault startup_disconnected under `signoff run signoff/tsense.toml`
       (section 2.18)
   * - 20
     - Two mirror fingers swapped between identical legs change neither the
       connectivity nor the merged widths, so no check sees that fault.
     - medium
     - The planted layout fault leaves one ring pnp's emitter off the e8
       strap, which LVS sees.
     - fault layout_emitter_open under `signoff run
       signoff/tsense_core.toml` (section 2.18)
   * - 21
     - The probes xdut.xcore.r8 and xdut.xcore.e8, read by five benches and
       the trim script, move into a drawn leaf.
     - medium
     - r8 and e8 are ports of tsense_ptat and nets of the hand-written
       parent, so the probe paths stay.
     - every bench of the macro with tsense_ptat extracted (section 2.19)

2 Runs
======

2.1 Resistor coefficients and noise
-----------------------------------

The resistors bench fits a quadratic about 27 C to each resistor from -40,
22.5 and 85 C at tt. res_high_po (1.41 um by 100 um) gives tc1 =
+0.503e-3/K and tc2 = +1.21e-6/K², and res_generic_po gives tc1 =
+0.892e-3/K and tc2 = +0.844e-6/K², which confirms the plan: both rise with
temperature. A calculation on these coefficients puts the optimum tilt at
0.30 mV/K, where the bow after a two-point trim is 0.07 C; without the tilt it
is 3.55 C. The unbiased res_high_po makes exactly its 4kTR of noise in a
.noise run (noise_ratio = 1.00). R_t is 36 units against 11 in R, which gives
0.30 mV/K with the 2 kOhm source of vrefh included.

2.2 Mirror units
----------------

The mirrors bench reads each mirror leg, averaged over the last 10 us of a
40 us transient, in 30 fixed-seed samples at tt. The core ratio sigma is
0.30%, the charge ratio 0.40% and the discharge ratio 0.33%, all against
0.5%. The loop-gate units are two 20 um channels of 20 um (W/L 0.5), the
output legs three 20 um channels of 12 um (NMOS) and of 28 um (PMOS charge
leg).

2.3 Skewed legs
---------------

The corecheck bench raises the mobility of one device by 1% (instance
parameter mulu0), which scales its current by 1% in every region. A 1%
stronger 8x PMOS leg moves the core current by -1.23% at tt (-1.21% at
ss_cold, -1.25% at ff_hot) and the charge current by -2.21%. A 1% stronger
8x NMOS pair device moves the core current by +0.75% (0.74% to 0.77%). The
PMOS factor is larger than the 1.0 that ln8 alone gives, because the pair
sees the error too. With the count gain of 1.22, the core mirror sigma of
0.30% is 1.2 C of untrimmed error, and the pair's 0.23 mV offset 1.5 C.

2.4 Core over the supply
------------------------

The corecheck bench runs the core alone at 3.135 and at 3.465 V. The core
current moves by 31 ppm at tt, 41 ppm at ss_cold and 31 ppm at ff_hot,
against the 450 ppm (0.045%) that the supply budget gives the core. The
supply bench then gives 0.045 C at tt, 0.008 C at ss_cold and 0.041 C at
ff_hot against 0.5 C.

2.5 Comparator edges
--------------------

The comp bench drives the comparator from the real 4.9 pF MIM ramp, with
the threshold through 2 kOhm and tsense_shift as its load, at the corner
supply and at 3.135 and 3.465 V. The figures are given in the following table.

=====================  ========  ========  ========  ==================
Figure                 tt        ss_cold   ff_hot    Goal
=====================  ========  ========  ========  ==================
Rising edge delay      11.8 ns   20.2 ns   7.6 ns
Falling edge delay     11.2 ns   9.0 ns    11.4 ns
Worst edge, of period  0.29%     0.31%     0.45%     0.5%
Rising edge shift      0.65 ns   0.89 ns   0.50 ns   0.9 ns at 27 C
Falling edge shift     0.53 ns   0.62 ns   0.38 ns   0.9 ns at 27 C
Supply current         11.6 uA   7.3 uA    17.3 uA   about 12 uA at tt
=====================  ========  ========  ========  ==================

The shifts are the change of each edge's delay from 3.135 to 3.465 V. They
have opposite signs, so their sum in the period moves 0.12 ns at tt. The
supply current is the mean of the two output states, without the 1 uA bias
leg.

2.6 Whole-macro periods at ss_cold
----------------------------------

The whole bench at ss_cold settles, by the rule of 0.03% on the core
current averaged over each period, 17.4 us after the start of the supply
ramp, and it then measures 7 whole periods (149.8 kHz). A run that stops
before four whole periods fails: the test settled-too-short of
tests/measure.test gives settled_frequency a 24 us record with only two
settled periods and requires the error.

2.7 Start-up
------------

The startup bench ramps vdda of the whole macro from 0 V in 10 us. The core
current is within 1% of its final value after 17.1 us at tt, 18.1 us at
ss_cold and 15.8 us at ff_hot, against 20 us. The whole bench, with a 1 us
ramp, reaches 0.03% after 18.6 us at tt and 17.4 us at ss_cold. The loop
bench gives a positive loop gain of 0.551 at tt, 0.547 at ss_cold and
0.556 at ff_hot, against 0.8.

2.8 Resolution
--------------

The trim bench's frequencies at ss_cold rise from 149.82 kHz at -40 C to
160.74 kHz at -24.4 C, which is 10.5 counts per kelvin in a 15 ms window,
or 0.095 C a count. At tt and 27 C the step is 0.075 C a count. This is a
calculation on transistor runs; the model will give it at every
temperature once it exists.

2.9 vrefh source impedance
--------------------------

Every bench of the macro drives vrefl and vrefh through 2 kOhm
(benches/drive.spi, and the trim runner includes the same file). R_t was
sized with that source in series, and the two-point error of the trim bench
is 0.31 C at tt, 0.34 C at ss_cold and 0.31 C at ff_hot.

2.10 Counter start with vdda off
--------------------------------

Not run. The counter has no bench of its own yet; the rule is in section 3
of the datasheet, and the case stands in signoff/pending under the counter
bench.

2.11 Saturation margins
-----------------------

The margins bench holds ichg at 1.30 V and idis at 0.75 V, beyond the ends of
the oscillator's swing, and prints the least \|VDS\| - VDSAT over the last
10 us of each mirror and cascode device of tsense_legs (the drain-end unit
stands for each series stack). The margins_core bench does the same for the
drawn leaves on their schematic. After the repair the legs keep 0.161 V at
tt, 0.155 V at ss_cold and 0.133 V at ff_hot, and the drawn leaves 0.128,
0.100 and 0.153 V. At the crossings of signoff/crossings.toml the least
figures are 0.105 V in the legs (ff, passives high, -40 C, 3.465 V) and
0.032 V in the drawn leaves (mpc3 at ss, passives low, 85 C, 3.135 V).

2.12 Comparator at the skewed corners
-------------------------------------

The comp bench gives a worst edge of 0.28 % of the period at tt, 0.26 % at
ss_cold and 0.36 % at ff_hot. At sf it gives 0.28 % at -40 C and 0.35 % at
85 C, and at fs 0.29 % and 0.44 % (crossings configuration, 3.3 V). The
larger delay at either supply end stays under 0.46 % in all seven cases.

3 What the models configuration does not check
==============================================

signoff judges this configuration as kind models, which does not check three
things that the project must make true itself. The corners exist: the header
of every run (run.sp, or header.spice for the trim command) was read for tt,
ss_cold and ff_hot, and it includes the kit's fet, resistor and capacitor
corner files of the corner's name, its temperature and its supplies. The
cells are transistors: signoff/tsense.toml lists the four leaf netlists that
xschem makes from xschem/, which hold only kit devices, and the macro level
adds estimated wire capacitors only. The trim figures come from simulations:
scripts/trim.tcl writes one deck for each temperature into the run folder,
runs ngspice on it, fails on any error line of its log, and computes the
figures from the waveform files that those runs wrote.
