=====================
tsense design review
=====================

1 Findings
==========

The plan of tsense was reviewed by hand calculation before any circuit work,
and a second reading of the plan and the specification added one case on the
counter (cases 1 to 11). A reading of the whole circuit's netlists and
waveforms gave cases 12 to 16, and the review of the partition of the core
into drawn leaves gave cases 17 to 21. A second review of the netlists,
benches, layouts and waveforms, with the benches run at more corners, gave
cases 22 to 36, and restarts after short drops of vdda gave cases 37 and
38. The table below gives each failing case, its severity, the fix and the
run that covers it. Severity is high where a binding row fails, medium
where a budget is used up and low where only margin is lost. Every run
named here is a bench of signoff/tsense.toml run by `signoff sim`, unless it
says otherwise. Cases 1 to 11 were run on the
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
       asserted again whenever vdda is cycled (datasheet, section 3). The
       counter also discards a window in which osc makes no transition for
       64 clk cycles, with a stall strobe in place of valid, and takes that
       verdict 64 cycles after the window ends.
     - logic bench, its rail cases (section 2.10)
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
     - margins and margins_core at every case of crossings/crossings.toml,
       at least 0.1 V at tt, ss_cold, ff_hot and ss, -40 C, passives low
       (section 2.11)
   * - 13
     - The comparator's rising and falling delays were 28.1 and 26.8 ns at
       sf, -40 C, 3.3 V, 0.54 % of the 5.20 us period, and the falling delay
       was 18.7 ns at fs, 85 C, 0.55 %, against 0.5 %.
     - high
     - Load devices of equal width with the ratio set by length, eleven tail
       units, longer m5 and m6, a wider mi1p (comparator notes, section
       7.1). The ss, passives low, 85 C, 3.135 V crossing stayed at 0.56 %
       after three further trials, and case 28 closes it.
     - comp at every case of crossings/crossings.toml (section 2.12)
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
     - startup and core_startup at every case of crossings/crossings.toml;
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
   * - 22
     - With reltol 1e-4 and 2 ns steps the period of the macro wandered by up
       to 0.28% within one run at ff, 3.135 V, passives high and 22.5 C, and
       the frequency read 0.19% low, the size of the model row's limit. The
       two-point error there read 0.58 C against 0.08 C.
     - high
     - reltol 1e-5 for every simulation of signoff/tsense.toml, settling of
       the proxy to 0.001%, and the period spread of every frequency printed,
       with rows of the project's own of at most 0.02% on the whole and trim
       benches.
     - trim and whole at every corner; comparison with reltol 1e-6 and
       0.2 ns steps (section 2.22)
   * - 23
     - The whole bench judged the first counter window only, which may run
       one edge short, so a lost edge gave 0.95 LSB at ss_cold and passed.
     - high
     - Three windows, the second and third judged, and whole.edges_missed
       counts each judged window against the osc crossings in its sampling
       span, with a row of the project's own of 0.
     - whole at every corner; the test of a dropped edge (section 2.23)
   * - 24
     - The supply row used the two supply ends only, so a reading that bows
       with the supply read near 0 C.
     - medium
     - Five supply points with the nominal among them, and the range over
       the slope.
     - supply at every corner; the test of a bowed case (section 2.23)
   * - 25
     - The start-up reference was the tail of the same 40 us run, so a core
       still creeping, or one settled 20% off, reported a clean start-up.
     - medium
     - 60 us runs whose last two tenths agree within 0.1%, and a settled drop
       within 5% of VT·ln8 at the run's temperature, or the run fails.
     - startup of both configurations; the tests of a creeping and an offset
       core (section 2.23)
   * - 26
     - The nets between the core's leaves carried no capacitance, and the
       leaves simulated as schematics had none inside, against the
       datasheet's word.
     - medium
     - spice/wires.spice holds the route loads between leaves, sized from the
       floor plan, and each schematic leaf's wire lines go into a second
       netlist for the models configuration, which LVS never sees.
     - whole at tt (section 2.24)
   * - 27
     - The default gain and offset were never compared in CI, so after a
       design change the untrimmed row was judged against an old constant.
     - medium
     - The trim bench prints the default reading's drift from its own
       two-point line at 27 C, with a row of the project's own of 0.1 C at
       tt, and the default was renewed after the repairs.
     - trim at tt (section 2.24)
   * - 28
     - The comparator's first-stage cascodes had their gates on vssa with no
       bias branch (-0.39 V of saturation margin at fs, 85 C), and its second
       stage worked in triode (-0.48 V at ss, 85 C, 3.135 V, passives low),
       which set a 1.16 mV offset and an edge delay of 0.561% there.
     - high
     - Bias branches for both cascode sets, a cascode under the mirror diode
       matched to its copy, saturated second-stage legs, a boost leg switched
       off with the output and a standing mirror current, at no more current
       (comparator notes, sections 7.5 to 7.8).
     - comp and margins_comp at every case of crossings/crossings.toml
       (section 2.25)
   * - 29
     - The charge mirror ratio sigma was 0.64% at ss_cold (30 samples,
       extracted) and 0.58% in 300 samples on the schematic, against 0.5%,
       because the charge current passed three mirror stages.
     - high
     - The charge leg hangs on the loop gate, one stage from the 1x leg, in
       three units of W 7.6 L 20, and the NMOS diode and sinks are stacks of
       six W 24 units (core notes, sections 2.27 and 2.32).
     - mirrors, 300 samples at ss_cold and 30 at tt, extracted; startup of
       both configurations (section 2.26)
   * - 30
     - Device lists gave one finger where the layouts draw several (mpc1,
       mpc2 and mpc4, mndc, mst), so the schematic runs simulated devices of
       another model bin than the drawn ones.
     - medium
     - Every device list gives the nf that its layout draws.
     - core_startup on the schematic (core notes, section 2.31)
   * - 31
     - The wiring in series with R and R_t, in no simulation, read 1.31% and
       1.07% above the units in a resistance extraction.
     - high
     - Short and wide links (metal1 across neighbouring heads, via arrays,
       metal3 for R), measured by `make rc`. Of the extraction's figure,
       0.7% is the kit's own head resistance counted a second time.
     - rseries of extract/ptat_rc.toml (section 2.27)
   * - 32
     - The 8x diode of the mirror had the quarter-width bias units beside
       it, while the 1x and output legs saw full-width units.
     - medium
     - The row orders its units so that every matched unit has full-width
       units or dummies on both sides (core notes, section 3).
     - DRC and LVS of signoff/tsense_core.toml; mirrors (section 2.26)
   * - 33
     - A vssa metal3 drop crossed one finger of mn1 and no finger of mn2.
     - medium
     - The drop is gone, and vssa reaches the pnp collector rings along their
       bottom strap. Only the r8 and e1 drops cross the pair rows, each over
       an end dummy (core notes, section 4).
     - DRC and LVS of signoff/tsense_core.toml
   * - 34
     - The pnp bases and collectors reached vssa along one edge of the array,
       and every ring unit sat on the array's edge.
     - low
     - The collector rings are strapped on metal1 on every row and column,
       and a ring of sixteen dummy units surrounds the 3x3 array.
     - DRC and LVS of signoff/tsense_core.toml; the layout fault
   * - 35
     - The legs layout script had grown a channel router (tracks from
       connectivity, recursive shifts, generated jumpers).
     - medium
     - The legs are drawn from literal tables of slots and tracks, and the
       four leaf scripts share layout/draw.tcl, which only paints.
     - DRC, LVS and extraction of signoff/tsense_core.toml
   * - 36
     - CI ran two configurations by name, and the crossings configuration
       stood among them in signoff/ unrun.
     - medium
     - .ci/run runs every configuration in signoff/, and the crossings
       configuration lives in crossings/, run by `make crossings`.
     - .ci/run
   * - 37
     - After a short vdda drop, charge on na held the injectors off (40.8 us
       at ff_hot).
     - high
     - A copy of the legs' current resets na and vbn when the core carries
       none.
     - restart and charged (core notes, section 2.33)
   * - 38
     - After 4 or 4.5 us off at ff_hot the reset fired only in part (20.88 us).
     - high
     - Every return sets a reset latch, and the core restarts from zero.
     - restart at eight off times (core notes, section 2.34)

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
40 us transient, in 30 fixed-seed samples at tt. On the schematic the core
ratio sigma was 0.30%, the charge ratio 0.40% and the discharge ratio 0.33%,
all against 0.5%. With the drawn mirror and legs leaves extracted
(`signoff sim signoff/tsense.toml mirrors --corner tt --samples 30`) they are
0.255%, 0.464% and 0.322%. The unit sizes are given in cells/tsense_mirror.tcl
and cells/tsense_legs.tcl.

2.3 Skewed legs
---------------

The corecheck bench, run on the schematic, raises the mobility of one device by 1% (instance
parameter mulu0), which scales its current by 1% in every region. A 1%
stronger 8x PMOS leg moves the core current by -1.23% at tt (-1.21% at
ss_cold, -1.25% at ff_hot) and the charge current by -2.21%. A 1% stronger
8x NMOS pair device moves the core current by +0.75% (0.74% to 0.77%). The
PMOS factor is larger than the 1.0 that ln8 alone gives, because the pair
sees the error too. With the count gain of 1.22, the core mirror sigma of
0.30% is 1.2 C of untrimmed error, and the pair's 0.23 mV offset 1.5 C.

2.4 Core over the supply
------------------------

The corecheck bench, run on the schematic, runs the core alone at 3.135 and at 3.465 V. The core
current moves by 31 ppm at tt, 41 ppm at ss_cold and 31 ppm at ff_hot,
against the 450 ppm (0.045%) that the supply budget gives the core. The
supply bench gave 0.045 C at tt, 0.008 C at ss_cold and 0.041 C at ff_hot
against 0.5 C on the schematic (section 2.5 gives the figures with the core
drawn).

2.5 Comparator edges
--------------------

The comp bench drives the comparator from the real 4.9 pF MIM ramp, with
the threshold through 2 kOhm and tsense_shift as its load, at the corner
supply and at 3.135 and 3.465 V. The figures of the repaired cell (`signoff
sim signoff/tsense.toml comp --corner CORNER`, schematic) are given in the
following table.

=====================  ========  ========  ========  ==================
Figure                 tt        ss_cold   ff_hot    Goal
=====================  ========  ========  ========  ==================
Rising edge delay      11.45 ns  17.34 ns  7.86 ns
Falling edge delay     8.10 ns   6.15 ns   9.27 ns
Worst edge, of period  0.28%     0.26%     0.36%     0.5%
Rising edge shift      0.89 ns   0.95 ns   0.77 ns   0.9 ns at 27 C
Falling edge shift     0.81 ns   0.72 ns   0.66 ns   0.9 ns at 27 C
Supply current         15.1 uA   9.7 uA    22.2 uA
=====================  ========  ========  ========  ==================

The shifts are the change of each edge's delay from 3.135 to 3.465 V. They
have opposite signs, so their sum in the period moves 0.08 ns at tt. The
supply current is the mean of the two output states, without the 1 uA bias
leg. The supply bench of the whole macro gives 0.029 C at tt,
0.031 C at ss_cold and 0.007 C at ff_hot against 0.5 C, and the
current bench 26.1 uA at tt against 30 uA.

2.6 Whole-macro periods at ss_cold
----------------------------------

The whole bench at ss_cold settles, by the rule of 0.03% on the core
current averaged over each period, 18.1 us after the start of the supply
ramp, and it then measures 7 whole periods (148.7 kHz), with the mirror,
PTAT and legs leaves extracted (`signoff sim signoff/tsense.toml whole
--corner ss_cold`). A run that stops before four whole periods fails: the
test settled-too-short of tests/measure.test gives settled_frequency a
24 us record with only two settled periods and requires the error.

2.7 Start-up
------------

The startup bench ramps vdda of the whole macro from 0 V in 10 us. With the
mirror, PTAT and legs leaves extracted (`signoff sim signoff/tsense.toml
startup --corner CORNER`), the core current is within 1% of its final value
after 14.70 us at tt, 15.92 us at ss_cold and 10.63 us at ff_hot, against
20 us. The loop bench gives a positive loop gain of 0.555 at tt, 0.551 at
ss_cold and 0.559 at ff_hot, against 0.8 (section 2.16).

2.8 Resolution
--------------

The trim bench's frequencies at ss_cold rise from 148.69 kHz at -40 C to
159.42 kHz at -24.4 C, which is 10.3 counts per kelvin in a 15 ms window,
or 0.097 C a count. At tt and 27 C the step is 0.077 C a count. This is a
calculation on transistor runs (`signoff sim signoff/tsense.toml trim
--corner CORNER`, extracted); the model will give it at every temperature
once it exists.

2.9 vrefh source impedance
--------------------------

Every bench of the macro drives vrefl and vrefh through 2 kOhm
(benches/drive.spi, and the trim runner includes the same file). R_t was
sized with that source in series (section 2.15).

2.10 Counter start with vdda off
--------------------------------

The logic bench (`signoff sim signoff/tsense.toml logic`) runs the model and
tsense_counter in Icarus through three sequences in which rst_n is released
while the model's rail is still off and three in which the rail is cycled
while the counter runs. Each window is classed as clean or spoiled from the
rail's timing, and every spoiled window gave a stall strobe, every clean
one a valid strobe with a count within 1 LSB of the model's frequency times
the window. A first version that took the verdict on the window's last
cycle marked a window valid although the rail fell 30 cycles before its end
(counter notes, section 8).

2.11 Saturation margins
-----------------------

The margins bench holds ichg at 1.30 V and idis at 0.75 V, beyond the ends of
the oscillator's swing, and prints the least \|VDS\| - VDSAT over the last
10 us of each mirror and cascode device of tsense_legs (the drain-end unit
stands for each series stack). The margins_core bench does the same for the
mirror, pair and cascode devices of tsense_mirror and tsense_ptat. Device
probes do not survive an extraction, so both run on the schematic in
crossings/crossings.toml (`make crossings`), which holds them to 0.1 V at tt,
ss_cold, ff_hot and ss, -40 C, passives low, and to a positive margin at the
other crossings. The legs keep 0.161 V at tt, 0.156 V at ss_cold and
0.133 V at ff_hot, and the drawn leaves 0.128, 0.105 and 0.153 V. The least
figures over every crossing are 0.051 V in the legs and 0.032 V in the
drawn leaves (mpc3), both at ss, passives low, 85 C, 3.135 V. The figures of
every crossing are in section 6 of the datasheet.

2.12 Comparator at the skewed corners
-------------------------------------

The comp bench at every case of crossings/crossings.toml (`signoff sim
crossings/crossings.toml comp --corner CORNER`, schematic) stays under 0.5% of
the period at the locked corners and at sf and fs, -40 and 85 C, where the
worst is 0.44% at fs, 85 C (0.46% at either supply end). It misses at ss,
passives low, 85 C, 3.135 V with 0.56%, the rising edge taking 14.4 ns of
a 2.56 us period. The rising edge there is late because of a static offset
of 1.16 mV in the second stage, which the period does not see but each edge
does. Three trials on that offset either moved the rising edge by 0.94 ns
over the supply range against its 0.9 ns goal, or raised the macro's supply
current to 31.2 uA against 30 uA (comparator notes, sections 7.3 and 7.4).
The crossing stays in signoff/pending with its figure.

2.13 Start-up after the repairs
-------------------------------

The start-up time of the core alone (core_startup bench, schematic) is
given in the following table for the cases of crossings/crossings.toml,
before and after the follower mij4 (core notes, section 2.23).

==================================  ========  ========
Case                                Before    After
==================================  ========  ========
tt                                  14.22 us  14.36 us
ss_cold                             18.99 us  15.67 us
ff_hot                              11.58 us  10.79 us
ss, -40 C, passives low             17.35 us  14.76 us
ss, 85 C, passives low              12.69 us  13.00 us
ss, 85 C, passives high             15.03 us  15.19 us
ff, 85 C, 3.135 V, passives low     13.59 us  13.44 us
ff, 85 C, 3.135 V, passives high    10.51 us  12.11 us
ff, -40 C, passives high            17.36 us  14.15 us
sf, -40 C                           18.52 us  14.07 us
sf, 85 C                            13.91 us  13.99 us
fs, -40 C                           15.93 us  14.57 us
fs, 85 C                            14.59 us  14.64 us
==================================  ========  ========

With all four leaves extracted, the locked row of signoff/tsense_core.toml
gives 14.75 us at tt, 15.96 us at ss_cold and 9.85 us at ff_hot (`signoff
sim signoff/tsense_core.toml startup --corner CORNER`).

2.14 Untrimmed error over 300 samples
-------------------------------------

The untrimmed bench with 300 fixed-seed samples at tt (`make untrimmed-300`,
which runs `signoff sim signoff/tsense.toml untrimmed --corner tt --samples
300`, with the mirror, PTAT and legs leaves extracted) gives a mean of -0.36 C
and a sigma of 2.49 C, so -7.81 and +7.10 C at three sigma against 10 C. The
samples themselves span -7.47 to +6.60 C. The first 30 samples, which are
those of the locked row, give a mean of -0.21 C and a sigma of 2.93 C, or
-9.00 and +8.58 C. Ten disjoint sets of 30 samples give three-sigma ends from
5.0 to 9.2 C, so the row's figure carries about 2 C of sampling scatter at its
ends. The plan's sigma of 2.0 C is not reached. The pair's offset and the core
mirror lead, and neither was enlarged, because both load the loop gate (case
14).

2.15 Tilt resistor
------------------

With R_t of 36 units against 11 in R, the two-point error of the trim bench
was 0.31 C at tt, 0.34 C at ss_cold and 0.31 C at ff_hot on the schematic,
every residual of the same sign. With 34 units it fell to 0.075, 0.111 and
0.106 C on the schematic before the repairs of cases 12 to 14. After those
repairs, with the mirror, PTAT and legs leaves extracted (`signoff sim
signoff/tsense.toml trim --corner CORNER`), it is 0.083 C at tt, 0.074 C at
ss_cold and 0.057 C at ff_hot. One unit of R_t moves the tilt by about 3%.

2.16 Loop broken in its current path
------------------------------------

The loop bench holds the 8x pair drain of tsense_ptat at the mirror diode's
voltage through the source that is also the ammeter, and injects the same
DC current plus an AC current into the diode node. With the mirror, PTAT and
legs leaves extracted (`signoff sim signoff/tsense.toml loop --corner
CORNER`) the DC closure is 3.6 uV (0.9 ppm of the current) at tt, 4.2 uV
(2.6 ppm) at ss_cold and 4.4 uV (0.9 ppm) at ff_hot, and the peak loop gain
is 0.555, 0.551 and 0.559, the same as on the schematic.

2.17 Mirror ratios with the output leg
--------------------------------------

The mirrors deck holds tsense_mirror and tsense_legs, with ammeters on the
1x leg and between the output leg and the legs, so the charge and
discharge ratios carry the output leg's own error. With both leaves
extracted, 30 samples at tt give 0.255%, 0.464% and 0.322% (section 2.2).
The same run at ss_cold (`signoff sim signoff/tsense.toml mirrors --corner
ss_cold --samples 30`) gives a core ratio sigma of 0.349%, a charge ratio
sigma of 0.636% and a discharge ratio sigma of 0.450%, with the output leg
against the 1x leg at 0.364%. The charge ratio misses 0.5% there, and the
schematic gives 0.581% over 300 samples. Three trials on the legs' units
(core notes, section 2.26) showed that wider units barely help, because the
units run in strong inversion. Stacks of twice the length met 0.5% with
0.430%, but took the core's start-up at ss_cold to 23.6 us and left the
legs' sinks 7 mV of margin at ff_hot. None was taken, and the case stays in
signoff/pending with its figure.

2.18 Planted faults in drawn and schematic leaves
-------------------------------------------------

The start-up fault ties the injectors' gates to vssa in a copy of
cells/tsense_start.tcl. signoff/tsense.toml simulates tsense_start from its
schematic, so the patched copy reaches the startup row, and the whole-macro
startup bench on a patched copy at tt never starts (40 us, the length of
the run). The layout fault leaves one ring pnp's emitter off the e8 strap in
a copy of layout/tsense_ptat.tcl, and LVS of signoff/tsense_core.toml
reports the mismatch. CI runs both faults under `signoff run`.

2.19 Probes of r8 and e8
------------------------

r8 and e8 are ports of tsense_ptat and nets of spice/tsense_core.spice, so
the probes xdut.xcore.r8 and xdut.xcore.e8 of the startup, whole, supply,
untrimmed and trim benches read the same nets with tsense_ptat extracted.
Each of those benches gave its figure in the runs of this section.

2.20 Model agreement
--------------------

The model bench fits the real-number model at each corner from three kinds
of block run (a DC sweep of the core with its legs held at mid-swing, the
oscillator on ideal copies of the fitted leg currents and thresholds at five
temperatures, and the core's resistor drop) and compares it with the whole
macro at -40, 27 and 85 C. The worst error is 0.022% at tt, 0.041% at
ss_cold and 0.040% at ff_hot, against 0.2% (`signoff sim
signoff/tsense.toml model --corner tt,ss_cold,ff_hot`, mirror, PTAT and legs
extracted). The delays and edge charges fitted from the oscillator's own
waveforms add up to its period within 0.003% at every temperature. The
planted fault of the ramp's charge dump diode (W 0.5, L 20 in place of W 1,
L 6) took the error to 0.46%, 4.1% and 0.45% in the same run on a patched
copy, because the charge leg's node then jumps at each steering edge, which
the model's steady legs leave out.

2.21 Counter benches and flow
-----------------------------

The logic bench gave no failed check and the reset test no unknown output
bit (`signoff sim signoff/tsense.toml logic --corner tt`). The planted
counter fault, which counts an edge on a window's last cycle in both
windows, raised the bench's failures on a patched copy. The counter passed
the stock OpenROAD flow on sky130hd with no routing, DRC or antenna
violation, and with setup and hold slacks of 3.67 and 0.62 ns at the slow
corner and 4.61 and 0.18 ns at the fast one, with a 5% derate (the last
`signoff run signoff/tsense.toml`, flow notes).

2.22 Transient accuracy
-----------------------

Copies of the trim bench's decks were run in ngspice with signoff's header
against a tenfold tighter run (reltol 1e-6, 0.2 ns steps). The frequency
error of each setting against that run is given in the following table, at
each locked corner's own temperature and at ff, 3.135 V, passives high and
22.5 C, where the period had wandered (testbench notes, section 4).

==================  ========  ========  ========  ==================
Setting             tt        ss_cold   ff_hot    ff, 3.135 V, 22.5 C
==================  ========  ========  ========  ==================
reltol 1e-4, 2 ns   -0.0022%  -0.0039%  -0.0020%  -0.189%
reltol 1e-5, 2 ns   -0.0005%  -0.0005%  -0.0004%  -0.0005%
==================  ========  ========  ========  ==================

Every simulation of signoff/tsense.toml now runs with reltol 1e-5, at about
10% more time. The trim bench's worst period spread was 0.0100%, 0.0083% and
0.0086% at tt, ss_cold and ff_hot after the change (`signoff sim
signoff/tsense.toml trim --corner CORNER`), against the project's row of
0.02%. After the legs' NMOS stacks grew (case 29), the whole bench read
0.031% at tt, because the diode gate vgn settled after the core, so every
frequency now waits for vgn as well (testbench notes, section 2.20). The
whole bench then reads 0.0014% at tt, 0.0012% at ss_cold and 0.0017% at
ff_hot, and the trim bench 0.0031% at tt. The figures of the trim, untrimmed, supply and model benches before
and after the change alone are in section 5 of the testbench notes, and those
of the repaired design in section 5 of the datasheet.

2.23 Benches that could miss a fault
------------------------------------

The whole bench now runs three counter windows and judges the second and
third. The post's test of a dropped edge reads edges_missed = 1, and a
garbled or missing table fails. The supply bench runs five supply points,
and the post's test of a bowed case (both ends 0.3% below the middle) reads
0.90 C, where the two ends alone read near 0 C. The start-up benches run for
60 us, their last two tenths must agree within 0.1%, and the settled drop
must lie within 5% of VT·ln8. The drop lay 1.16% to 1.38% above VT·ln8 at
the locked corners, and the tests of a creeping core and of one settled 20%
off both fail. The planted start-up fault reads 60 us, the length of the run
(testbench notes, sections 2.15 to 2.17).

2.24 Estimated loads and the default trim
-----------------------------------------

With the route loads of spice/wires.spice and the inner loads of the ramp,
the whole bench at tt read 245.67 kHz against 245.79 kHz without them, before
the other repairs (`signoff sim signoff/tsense.toml whole --corner tt`). After
the repairs the trim bench's default_drift row read 1.27 C at tt against the
old default, and `make trim-default` renewed it from the trim bench at tt
(gain 0.00115134, offset -254.650).

2.25 Comparator bias
--------------------

The comp and margins_comp benches at every case of crossings/crossings.toml
(`make crossings`, schematic) give the figures of the datasheet's section
6.2. The worst edge delay fell from 0.561% to 0.454% of the period at ss,
passives low, 85 C, 3.135 V. The model bench then found a second edge 2.4 ns
after every falling edge at ss_cold, which a keeper gated by out removed at
the cost of 0.014% of the period there, 0.468% in all (comparator notes,
section 7.9). The least saturation margin of the comparator's
devices rose from -0.475 V (m8c at that case) to +0.018 V (the input cascode
at fs, 85 C), with 0.105 V at ss_cold. The supply shifts of the edges at tt
fell from 0.89 and 0.81 ns to 0.25 and 0.13 ns. The comparator drew
15.03 uA at tt (15.11 uA before), and 15.14 uA with the keeper, and the
macro's current bench fell from 26.16 to 25.65 uA with the first cell (`signoff sim signoff/tsense.toml comp current
--corner tt`). Ten trials that were not taken are in section 7.7 of the
comparator notes.

2.26 Charge mirror
------------------

The mirror ratio sigmas with the mirror and legs extracted are given in the
following table, before and after the charge leg moved onto the loop gate
and was cut to three units (`signoff sim signoff/tsense.toml mirrors --corner
CORNER --samples N`).

==================================  ===================  ===================
Ratio, corner and samples           Before               After
==================================  ===================  ===================
charge, ss_cold, 300                0.579%               0.354%
discharge, ss_cold, 300             0.473%               0.393%
core, ss_cold, 300                  0.379%               0.351%
charge, discharge, core, tt, 30     0.464, 0.322, 0.255  0.254, 0.293, 0.266
==================================  ===================  ===================

The core's start-up of signoff/tsense_core.toml rose from 14.60, 15.86 and
10.13 us to 16.36, 17.43 and 13.86 us at tt, ss_cold and ff_hot, because the
charge leg adds gate to the loop node. A charge leg of four units gave
0.295% but 18.64 us at ss_cold, and was cut to three (core notes, section
2.32). The worst crossing is 16.99 us at ss_cold on the schematic.

2.27 Wiring in series with R and R_t
------------------------------------

`make rc` extracts the PTAT leaf with resistance. Before the links were
redrawn, R read 1.31% and R_t 1.07% above the kit's units, and R 0.24% above
R_t a unit. After it, R reads 0.72% and R_t 0.69% above the units, and R
0.030% above R_t a unit at tt (0.028% at ss_cold, 0.033% at ff_hot). Of the
0.7%, the kit's own heads, counted by the extraction and already held in the
kit's model, make all but about 0.03% of R and 0.01% of R_t (core notes,
section 4.1). The untrimmed bench with 300 samples was run again after the
change (datasheet, section 6.3).

3 What the models configuration does not check
==============================================

signoff judges this configuration as kind models, which does not check three
things that the project must make true itself. The corners exist: the header
of every run (run.sp, or header.spice for the trim command) was read for tt,
ss_cold and ff_hot, and it includes the kit's fet, resistor and capacitor
corner files of the corner's name, its temperature and its supplies. The
cells are transistors: signoff/tsense.toml lists the seven leaf netlists
that xschem makes from xschem/, which hold only kit devices. Three of them
are simulated from the extraction of their layout. The other four are
simulated from the same netlists with estimated wire capacitors on their
inner nets added by xschem/wires.tcl, and the levels above add estimated
wire capacitors on the routes between the leaves (spice/wires.spice). The run.sp of the whole
bench at ss_cold in the last runs was read again, and it includes the ss,
res_high and cap_high corner files. The trim figures come from simulations:
scripts/trim.tcl writes one deck for each temperature into the run folder,
runs ngspice on it, fails on any error line of its log, and computes the
figures from the waveform files that those runs wrote. scripts/model.tcl
does the same for its block runs and whole-macro runs, and it compiles and
runs the model in Icarus with the parameters that it fitted in the same run
folder. scripts/logic.tcl compiles and runs the counter's benches in Icarus,
and flow/flow.tcl runs the stock flow and OpenSTA in its run folder. Each of
them exits non-zero when a run fails or a result line is missing.
