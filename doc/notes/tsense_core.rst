=========================
tsense_core design notes
=========================

1 Design
========

The core is a self-biased delta-VBE cell. Two equal currents from a PMOS
mirror flow into a 1x and an 8x pnp_05v5_W3p40L3p40 branch, and an NMOS pair
in weak inversion forces the emitter of the 1x unit onto the top of R in the
8x branch, so that I·R equals VT·ln8. The pair and the PMOS mirror are
cascoded, and every cascode gate comes from its own bias branch. The loop gate
(pg) carries the 1x, 8x, cascode bias and output legs and the charge leg,
which makes the charge current one mirror stage away from the 1x leg. The
output leg feeds an NMOS diode whose sinks carry the discharge, tilt and
comparator bias currents. The tilt resistor R_t is made of the same
res_high_po units as R and carries one of the NMOS sinks from vrefh to vhi.

2 Design failures
=================

2.1 Start-up released before the core conducted
-------------------------------------------------

The first start-up sensed the cascode bias leg. That leg hangs on pg, which
the injector itself pulls down, so the sense released the injector while the
core current was about 4% of its final value, and it fired again twice. The
core overshot to 1.3 times its current and took 21.6 us to come within 1% at
ss_cold (startup bench). The sense now compares the pair gate na against a
pnp unit of its own, which only conducts once the pair does.

2.2 Injector gates rested one VEB above ground
-----------------------------------------------

With the new sense, st rests one VEB above ground (0.52 V at ff_hot), and the
injectors would have leaked there. Their sources now return to the same pnp
emitter (est), so their gate drive is the few millivolts across the sense
device. The injectors carry 4e-16 A at ff_hot in an operating point run.

2.3 Loop gate too slow for the start-up row
-------------------------------------------

With 1600 um² mirror units on pg, the open loop rolled off at 165 kHz at
ss_cold and the closed loop settled with a time constant of about 2 us, so
start-up took 19.5 us at ss_cold against a limit of 20 us. The units on pg
are now 900 um² (two 15 um channels of 30 um), which moves the roll-off to
245 kHz and start-up to 16.0 us at ss_cold. The core mirror ratio sigma rises
from 0.28% to 0.38% of the 0.5% limit (mirrors bench, 30 samples at tt).

2.4 Impact ionisation current in the PMOS cascodes
--------------------------------------------------

The kit's pfet_g5v0d10v5 adds an impact ionisation current to its drain once
the source-drain voltage exceeds about 0.6 V, 5% of the channel current at
2.1 V in a single-device run at ss and -40 C. With the cascode wells on vdda,
the charge cascode (about 1.9 V) gave 2.6% more current than the discharge
sink at ss and -40 C and 0.8% at 85 C, a temperature-dependent gain error.
Each PMOS cascode now has a well of its own tied to its source, so the
generated current returns through the leg, and the two currents agree within
0.04% at tt, ss and ff from -40 to 85 C (core operating points in the signoff
environment).

2.5 Mirror ratios from a single operating point
------------------------------------------------

The operating point of the core alone did not converge at tt and -40 C and
left shunt currents of 0.2 uA on the output legs, and a single time point of
a source current in a transient carries about 1% of integration noise. The
mirrors and corecheck benches now ramp the supply and average every current
over the last 10 us of a 40 us transient.

2.6 Mirror near the edge of saturation at ss_cold
--------------------------------------------------

The first cascode bias left 0.23 V across the mirror units at ss_cold, where
a 1.4 mV difference between the 1x and 8x source-drain voltages moved the
ratio by 0.07% over the supply range. A narrower bias diode (mbp) now leaves
about 0.6 V, and the core current moves 48 ppm from 3.135 to 3.465 V at
ss_cold (corecheck bench).

2.7 Loop gain from a false operating point
------------------------------------------

The loop bench first closed the loop at DC through a large inductor, with a
replica core to load the mirror gate. The operating point of the two
self-biased cores then settled in a state with the cascode bias collapsed
(vbp at 0.27 V at ss_cold) and gave a loop gain of 0.17 to 0.18 at one corner
or another, also with node guesses. The bench now opens the loop at DC as
well. The mirror gates are driven from a source that is moved, in 40 steps,
onto the voltage that the core itself gives at pg, which closes the loop to
within 4 uV before the AC run.

2.8 Mirror matching against start-up time
-----------------------------------------

Larger mirror units and a larger pair improve the untrimmed error but load
the loop. Units of 1600 um² on pg gave 19.5 us of start-up at ss_cold. Units
of 800 um² at W/L 0.5, whose lower gm/I keeps the ratio sigma near 0.3%,
with a pair of 3600 um² gave 19.2 us. The pair was returned to 2560 um²,
which gives 18.1 us at ss_cold in the whole macro (startup bench) and an
untrimmed three sigma of 8.6 C against 10 C (untrimmed bench, 30 samples).

2.9 Start-up overshoot from a late release
------------------------------------------

At ss_cold the sense device tripped only when na had passed its final level,
because the injector currents lifted est. The core then overshot to 1.7
times its current and settled with the closed-loop time constant of about
1.4 us, which gave 18.1 us against the limit of 20 us (startup bench).
Halving the width of the mirror units at the same length lightened the loop
gate and gave 17.9 us, with the same ratio sigma of 0.30%, because the
threshold part of the mirror error depends on the length alone. A wider and
shorter sense device (W 40, L 1) now trips before the overshoot, the loop
gate injector is two times longer, so pg is pulled less far below its
final level, and a source follower from st lifts na directly, because the
5 pF of the pair gates was charged by the 1x leg alone. The core alone
(core_startup bench, schematic) now starts in 15.1 us at tt, 16.6 us at
ss_cold and 10.5 us at ff_hot.

2.10 Bias units outside the dummies
-----------------------------------

The first draft of the mirror row put the quarter-width mp31 and mp32 at the
two ends of the row and the dummies one slot inside them. It passed DRC and
LVS, but the outermost active units then faced the tap ring instead of a
dummy. The dummies now take both end slots, and the bias units stand just
inside them.

2.11 Charge mirror ratio at the edge of its limit
-------------------------------------------------

With the leaves as schematics, the mirrors bench gave a charge ratio sigma of
0.520% against the limit of 0.5% in its 30 samples at tt, and 0.482% in 300
samples. With the extracted mirror it gave 0.324% in 30 samples and 0.425% in
300. The extraction renumbers the devices and splits the cascodes into
fingers, so the fixed seeds fall on other devices there. The true sigma is
therefore near 0.43 to 0.48%, and a 30-sample estimate, which scatters by
about 13%, can exceed the limit. The mirror's units are unchanged by the
layout, so this stays open in the sizing of the charge path (output leg,
second PMOS diode and charge leg), not in the drawing.

2.12 PNP units abutted at their cell size
------------------------------------------

The first PNP array placed the kit's W3p40L3p40 cells edge to edge at their
6.7 um size, which left the collector diffusions of neighbours 0.26 um apart
against the 0.27 um rule (difftap.3 in both DRC decks). The units now sit at
the kit's own step of 6.44 um, where neighbours share one collector ring.

2.13 NMOS rows without substrate taps
-------------------------------------

The first NMOS rows relied on the collector rings of the PNP array as their
only substrate contact, and Magic reported 49 LU.2 violations (n-diffusion
more than 15 um from a p-tap). Tap strips of mvpsubdiff now run below row 2,
through the bus channel and above row 1, and a metal1 spine at the right end
ties them to vssa. Above the right end of row 1 the PNP collector rings serve
as the tap.

2.14 Vias too small at the strap ends
-------------------------------------

The first start-up layout drew its vias as 0.26 um squares, which leave
0.055 um of metal around the 0.15 um cut. Where a strap ended on a via, and
along the 0.23 um source-drain strips, KLayout reported via.5a and m2.5
(0.085 um of metal1 and metal2 on two adjacent edges) and Magic reported the
matching via1 overlap rules. The vias are now 0.32 um squares, as in the
PTAT leaf, and the metal2 links of the pull-up column are as wide.

2.15 Layout script failing on a second run
------------------------------------------

With writeall force before the GDS was written, the start-up script left
tsense_start.mag in its run folder under build/layout. The next make loaded
that cell with its device instances, and the generator then stopped with an
error (no variable delx). The script now writes the GDS from memory without
writeall, so that every run starts from an empty cell.

2.16 Cascoded stacks at the edge of saturation
----------------------------------------------

One diode (mbn1, W 1 um, L 12 um) set vbn2 for the NMOS sink cascodes, for
the vbp sink and, through mbn2, for vbn. That left the drain-end unit of
every NMOS sink stack with \|VDS\| - VDSAT of +12 mV at ss_cold, -9 mV at tt
and -34 mV at ff_hot (margins bench), where 100 mV is required at ss_cold.
vbn (2.48 V at ss_cold) also stood above the source of mpc3, which was in
triode at every corner (-0.14 to -0.27 V, margins_core bench), and the second
diode's cascode mpdc had -0.11 V at ff_hot. Raising vbn2 for the sinks would
have raised vbn further, so the sinks now take a gate of their own, vbc, from
a narrow diode (mbc) fed by a copy of the vbp diode. vbn comes from an NMOS
diode on a pnp (mbn on qbn) and no longer from a stack of two NMOS diodes.
The vbp diode is wider (W 0.88 um), and mpdc and mpchc are narrower (W 10 um),
so their sources clear vgp2.

2.17 One vbn for hot and cold
-----------------------------

The first repair kept vbn on two NMOS diodes (W 2, L 8 under W 5, L 2). It
met 100 mV at ss_cold, but at ss, 85 C, 3.135 V with the passives low it left
mpc3 at -0.26 V (margins_core bench at that crossing). vbn fell only 1.3 mV/K
from ss_cold, while the source of mpc3 falls with the mirror's overdrive,
which grows with the current and the temperature. vbn must stay one pair
saturation voltage above e1 when cold and below the source of mpc3 when hot.
The pnp under mbn makes vbn fall 2.1 mV/K, close to e1 plus the VGS of mnc1.

2.18 Bias loop through vbc
--------------------------

A sink on vgn for the vbp branch made a loop of vbp, vbc and vgn, because
vbc is fed from vbp and the vgn diode is cascoded by vbc. After the
injectors released, vbp rose to 2 V, vbc fell to 0.6 V and the core current
rang for 6 us, so start-up took 20.2 us at ss_cold (startup bench). The vbp
sink now copies mbn on a pnp of its own (mbs on qbs) and depends on the mp3
leg alone. The start-up time at ss_cold is 19.0 us, up from 16.6 us before
the repair, because vbp still settles after the release of mij2.

2.19 Legs layout drawn over its previous run
--------------------------------------------

The first legs script wrote its cell with writeall force, as the mirror
script does. After a change to the PMOS rows, the next make loaded that cell
from its run folder and drew the new rows over the old ones. The upper row
kept its devices where they had stood before the change, beside its new
straps, and LVS failed. As in section 2.15, the script now writes the GDS
from memory and leaves no cell behind.

2.20 Shared strips in the PMOS channel
--------------------------------------

Both PMOS rows of the legs leaf first had their strips at the same x. A
strap of the lower row rising to a high track then overlapped a strap of the
upper row falling to a low one, and LVS found the six inner nets of the
channel merged into one. The upper row now stands 0.6 um to the right, as in
the PTAT leaf. The same run showed straps that ended 0.25 um short of their
vias, and a dummy at the right end of the upper row that lay beyond the end
of the vdda track. Both were corrected.

2.21 Tap strip ends and high-voltage wells
------------------------------------------

The first DRC of the legs leaf reported li.3 in KLayout and Magic where the
tap strips of the channels stopped 0.05 um short of the li of the rings, and
nwell.8 in Magic where the wells of the bias pfet and of the PMOS cascodes
stood 1.5 um apart. High-voltage n-wells need 2.0 um. The strips now run
0.2 um into the rings, and the wells stand 2.0 um apart.

2.22 Falling strips on rising strips
------------------------------------

In the legs leaf, the drains of row 3 rise into channel 3 and the sources of
the cascode and bias row fall into it. A trial with a longer bias branch
moved the right-hand cascode dummy onto the drain riser of mns_p23, and the
dummy's tie to the tap strip shorted sn_p2 to vssa. Every device of that
row, and the cascodes as one group, now moves right until its strips clear
every riser of row 3 by 0.6 um.

2.23 Late turn-on of the second PMOS diode
------------------------------------------

After the bias repair (2.16 to 2.18) the core reached 1% at 19.0 us at
ss_cold (`signoff sim signoff/tsense_core.toml startup --corner ss_cold
--schematic`). In the waveforms of that run the core current was within 1%
by 15.7 us, and at 18.0 us it left the band again for about 1 us, with a dip
of 2%. The event started in tsense_legs. The gate of the second PMOS diode
in tsense_legs (vgp2) was still falling, because its own sink pulls it from
vdda at about 1 uA against the 3,360 um² of gate of the diode and the charge
leg. When the diode and the charge leg switched on, their cascodes mpdc and
mpchc drew their gate charge from vbp, which swung 0.10 V down and 0.18 V
up, and the core legs followed through their own cascodes. A dip of 1.4 to
2.3% from the same event set the time at every cold crossing of the
core_startup bench in crossings/crossings.toml.

The slow rise of vbp after the release of mij2 (2.18) is not the cause. In a
scratch copy of the ss_cold deck with the follower described below, vbp held
at its final level by a source started the core later (16.5 us against
15.7 us), because the tail after the release is the core loop settling with
its own time constant of about 1.2 us. A scratch copy of the old deck that
drew 10 uA from vgp2 between 10 and 13 us gave 15.6 us with no dip.

A follower (mij4) from st onto vgn now lifts the gate of every NMOS sink
while the injectors are on. vgn reaches 1.42 V at ss_cold against 1.13 V
when settled, so the sinks draw several times their current and the second
diode comes on between 10.6 and 14.0 us. At the cold crossings the core is
still settling then, and at ff_hot_phigh and ss_hot_plow, where the diode
comes on after the core, the core current moves less than 1%. At rest mij4
has st (0.77 V at ss_cold) on its gate and vgn on its source, so it is off
like mij3. vgn is the sixth port of the leaf, and spice/tsense_core.spice,
benches/loop.sp and benches/mirrors.sp connect it. The table below gives the
time to 1% in us from the core_startup bench of crossings/crossings.toml on
the schematic, before the change from `signoff sim crossings/crossings.toml
core_startup` and after it from `signoff run crossings/crossings.toml`.

=============  ======  =====
Corner         Before  After
=============  ======  =====
tt             14.22   14.36
ss_cold        18.99   15.67
ff_hot         11.58   10.79
ss_cold_plow   17.35   14.76
ss_hot_plow    12.69   13.00
ss_hot_phigh   15.03   15.19
ff_hot_lowv    13.59   13.44
ff_hot_phigh   10.51   12.11
ff_cold_phigh  17.36   14.15
sf_cold        18.52   14.07
sf_hot         13.91   13.99
fs_cold        15.93   14.57
fs_hot         14.59   14.64
=============  ======  =====

The loop gain (0.551 to 0.559), the mirror ratios without mismatch and the
margins (0.133 V at worst, at ff_hot) are the same as before at tt, ss_cold
and ff_hot on the schematic (`signoff sim signoff/tsense.toml` with the loop,
mirrors and margins benches and --schematic). In the 30 samples of the
mirrors bench at tt the charge ratio sigma moved from 0.324% to 0.373%. The
old leaf with one unconnected device added gives the same 0.373%, so the
change comes from the fixed-seed draws, which fall on other devices when one
is added.

2.24 Start-up sizes that did not help
-------------------------------------

Other sizes of the start-up leaf were tried with mij4 in place, in scratch
copies of the core_startup decks on the schematic with the leaf's netlist
edited. The table gives the time to 1% in us. None shortened ss_cold by more
than 0.12 us, because the core leaves the injectors at about 1.6 times its
final current at ss_cold and then settles with its loop's time constant, and
a weaker injector only releases later. A wider mst gained 0.12 us at ss_cold
and lost 2.5 us at ff_hot. mij4 was kept at W 2.

=======================  =======  =====  ======  ============
Change                   ss_cold  tt     ff_hot  ss_hot_phigh
=======================  =======  =====  ======  ============
mij4 W 2 (kept)          15.67    14.36  10.79   15.19
mij4 W 4                 15.69    14.43  9.86    15.29
mij4 W 8                 15.76    14.57  10.84   15.48
mij4 W 4, L 2            15.81    14.61  10.99   15.52
mij1 L 3 (mij4 W 4)      15.71    14.41  12.40   14.95
mij1 L 4 (mij4 W 4)      15.72    14.39  14.81   14.06
mij2 L 2 (mij4 W 4)      15.75    14.53  9.73    15.41
mij2 L 4 (mij4 W 4)      15.86    14.70  11.85   15.62
mij3 W 8 (mij4 W 4)      15.75    14.52  9.74    15.39
mst W 20                 15.78    14.62  12.00   15.72
mst W 80                 15.55    13.99  13.24   13.90
=======================  =======  =====  ======  ============

2.25 Whole-macro start-up aborted at fs_hot
-------------------------------------------

With mij4, the startup bench of crossings/crossings.toml stopped at fs_hot in
its first 6 ns, before vdda had reached 3 mV, with a time step too small at
an inner node of the mirror or of the pull-up chain, so the row has no value
there. The abort came with mij4 at any width from 1 to 6 um and with its gate
on vssa, and also in the leaf without mij4 when mij1, mij3 or mst was made 1
to 5% wider. The bench starts from zero with uic and trapezoidal
integration, and the same deck with method=gear ran to 14.64 us. Gear's
method alone then lost its step at ff, 85 C, 3.135 V, and a shunt of 1 TOhm
on every node did not help at fs, 85 C. The startup bench now takes steps of
1 ns at most, which ran at all thirteen cases of crossings/crossings.toml
(14.64 us at fs_hot, 14.36 us at tt and 15.67 us at ss_cold, `signoff sim
crossings/crossings.toml startup`, schematic). A run takes about four times
longer.

2.26 Charge mirror trials at ss_cold
------------------------------------

The charge ratio misses its limit of 0.5% at ss_cold. With the mirror and
legs extracted, `signoff sim signoff/tsense.toml mirrors --corner ss_cold
--samples 30` gives a sigma of 0.636% (0.464% at tt with --corner tt). The
unchanged design on the schematic gives 0.509% with the same 30 seeds and
0.581% in 300 samples. The 30 fixed seeds fall on other devices after the
extraction (section 2.11), and the 300-sample figure is the better estimate
of the true sigma. Three sizes of the tsense_legs units were tried on the
schematic to find what would meet the limit. None of them was taken, and no
trial was drawn or extracted.

The trials are listed below. Only the matched units change, and the
cascodes keep their drawn sizes.

=========  ===============================================================
Trial      Units of tsense_legs
=========  ===============================================================
Reference  mpd and mpch three units of W 28 L 20, NMOS diode and sinks
           three units of W 12 L 20, as drawn
1          mpd and mpch W 56
2          as trial 1, with the NMOS diode and sinks W 18
3          every stack six units long at the drawn widths
=========  ===============================================================

Each trial is an edited netlist of the leaf, given through the cell's
schematic key to a copy of signoff/tsense.toml without the layout keys. The
copy also holds the startup bench of signoff/tsense_core.toml and the
margins bench of crossings/crossings.toml. Trials 1 and 2 were built with make
netlists from edited copies of cells/tsense_legs.tcl. In trial 3 the new
units were appended at the end of the netlist, and the legs are the last
cell in both decks, so every fixed seed falls on the same device as in the
reference and the trials differ by their sizes alone. With COPY for the
configuration of a trial, the runs were:

- `signoff sim COPY mirrors --corner ss_cold --samples 30 --schematic -j 2`,
  the same with --corner tt, and at ss_cold with --samples 300
- `signoff sim COPY startup --corner ss_cold --schematic -j 2`
- `signoff sim COPY margins --corner ss_cold,ff_hot --schematic -j 2`, with
  the sixth units named as the drain-end units in trial 3

In trial 3 the gate of the second diode (vgp2) was still falling at ss_cold
while the mirrors bench averaged its currents from 30 to 40 us. In sample 1,
run for 120 us in ngspice, vgp2 stood at 1.583 V at 30 us, 1.564 V at 40 us
and 1.563 V at 80 us. The p2 sink then took 26 nA from the gates of mpd and
mpch instead of from the diode, so the bench read the charge ratio 3.6% low
and its sigma as 0.448%. The figures of trial 3 below therefore come from a
copy of the mirrors bench that runs for 120 us and averages over the last
10 us. That copy gives the reference's figures unchanged (0.509% in 30
samples at ss_cold), and the mean charge ratios of trials 1 and 2 agree with
the reference within 0.01%.

The next table gives the sigma/mean of each ratio in %. The legs part is the
charge ratio of each sample divided by its output ratio, and the NMOS part
the discharge ratio divided by the output ratio, both computed from the logs
of the same runs.

======================================  =========  =====  =====  =====
Figure                                  Reference  1      2      3
======================================  =========  =====  =====  =====
charge ratio, 30 samples, ss_cold       0.509      0.499  0.494  0.426
charge ratio, 30 samples, tt            0.373      0.368  0.365  0.311
discharge ratio, 30 samples, ss_cold    0.351      0.351  0.346  0.375
charge ratio, 300 samples, ss_cold      0.581      0.570  0.563  0.430
discharge ratio, 300 samples, ss_cold   0.466      0.466  0.458  0.392
output ratio, 300 samples, ss_cold      0.357      0.357  0.357  0.357
legs part, 300 samples, ss_cold         0.475      0.460  0.451  0.239
NMOS part, 300 samples, ss_cold         0.322      0.322  0.311  0.162
======================================  =========  =====  =====  =====

The costs are given below. Start-up is the time to 1% of the core alone,
and the margin is the least \|VDS\| - VDSAT of the legs devices. The gate
area counts the matched units of the leaf. The leaf area of the trials is an
estimate that adds rows at the drawn pitches of section 6 across the 208 um
width of the leaf (37 um for a second pair of PMOS rows, 6 um for each
wider NMOS row and 21.6 um for each added NMOS row).

=============================  =========  ======  ======  ======
Cost                           Reference  1       2       3
=============================  =========  ======  ======  ======
start-up at ss_cold (us)       15.67      18.31   17.10   23.56
least margin at ss_cold (V)    0.156      0.156   0.186   0.078
least margin at ff_hot (V)     0.133      0.119   0.119   0.007
matched gate area (um²)        7,680      11,040  13,200  15,360
leaf area (um²)                29,958     37,700  41,400  51,200
=============================  =========  ======  ======  ======

Wider units help little. They run in strong inversion, where a wider unit of
the same length lowers the threshold spread and the overdrive in the same
proportion, and the spread of the current hardly moves (section 2.9 found the
same in the mirror). Twice the length halves the NMOS and PMOS parts alike.
The NMOS part falls from 0.322% to 0.162% and the PMOS part, taken as the
rest of the legs part, from about 0.35% to 0.18%. Trial 3 meets the limit at
ss_cold with 0.430% in 300 samples, and brings the discharge ratio, which
stood at 0.466%, to 0.392%. Its output ratio of 0.357% is then the larger
part of the charge ratio.

In trials 1 to 3 the time to 1% is set by the late turn-on of the second
PMOS diode (section 2.23). With twice the gate on vgp2 the diode comes on
later, vbp dips again (by 0.10 V at 17.4 us in trial 1 and by 0.08 V at
22.9 us in trial 3), and the core current leaves the 1% band once more, by
1.38%, 1.28% and 1.03% at 18.2, 17.0 and 23.5 us in trials 1, 2 and 3. The
diode comes on earlier in trial 2 than in trial 1, because the wider sinks
draw more from vgp2 while mij4 lifts vgn, and latest in trial 3, whose
longer sinks draw less. Trial 3 misses the start-up limit of 20 us.

The longer sinks of trial 3 also need more VDSAT under the vbc that was set
for the drawn ones. Their drain-end units keep 78 mV at ss_cold and 7 mV at
ff_hot (156 and 160 mV in the reference), against the 100 mV that
crossings/crossings.toml requires at the locked corners. Raising vbc by the
93 mV that they lack at ff_hot would lift the source of every sink cascode
by as much, and the discharge cascode mnsc_dis, which has 133 mV there in
the reference, would keep about 40 mV.

Meeting 0.5% at ss_cold therefore takes about half the spread in both the
NMOS and the PMOS part of the legs, which only longer units give. With the
parts above added in quadrature, doubling the PMOS stacks alone would leave
about 0.51% and the NMOS stacks alone about 0.53%. Longer PMOS stacks fit
their headroom. Longer NMOS stacks at the drawn width do not, so the NMOS
diode and sinks would need six units of W 24, which keep the drawn overdrive
at four times the drawn gate area (17,280 um² in place of 4,320 um² on vgn,
not run). Either way the change could only be taken with a start-up that
brings vgp2 down while the injectors are on (the scratch deck of section
2.23 that drew 10 uA from vgp2 between 10 and 13 us removed the dip), and
with a mirrors bench that averages after vgp2 has settled. The 0.430% of
trial 3 stays 14% below the limit, about the scatter of a 30-sample
estimate, so the fixed seeds of the extraction could still put the row above
0.5%. A larger output leg in the mirror would take away that risk. Four
units of W 20 at the same W/L would take the output part from 0.357% to
about 0.28% and the charge ratio to about 0.37% (estimates from the area
law, not run), with 1,200 um² more gate on pg (2,500 um² in place of
1,300 um²), which slows the core loop as in section 2.3. None of these
changes was made.

2.27 Charge current three mirror stages from the core
-----------------------------------------------------

The charge current passed through three mirror stages: the output leg
against the 1x leg, the p2 sink against the NMOS diode, and the charge leg
against the second PMOS diode. Each stage was sized for 0.25% at tt. At
ss_cold the current is lower and each stage's spread grew about 1.43 times,
so the three stages in quadrature gave a charge ratio sigma of 0.581% in 300
samples on the schematic against the specification's 0.5%, and the trials of
section 2.26 changed only sizes. The discharge ratio, two stages, stood at
0.466%.

The charge leg (mpch, four units of W 10.25 L 20 in series) now hangs on pg
in tsense_mirror, at half the density of the 1x leg, with its cascode mpchc
(W 20 L 2, two fingers) on vbp in a well of its own. Its ratio to the 1x leg
is then a single mirror stage. The second PMOS diode, its cascode, the p2
sink and its cascode are gone, and vgp2 with them, so the late turn-on of
section 2.23 cannot recur. The NMOS diode and sinks are now stacks of six
units of W 24 L 20, four times the gate area at the drawn overdrive, which
halves the NMOS part of the discharge ratio. tsense_mirror gains the port
ichg and tsense_legs loses it, and spice/tsense_core.spice, benches/loop.sp,
benches/mirrors.sp and scripts/model.tcl connect the leaves that way.

The next table gives the sigma/mean of each ratio before and after the
change. The extracted figures come from `signoff sim signoff/tsense.toml
mirrors --corner CORNER --samples N -j 2` (mirror, PTAT and legs extracted,
start-up leaf a schematic), before the change on a copy of the project as it
stood then, and the schematic ones from the same command with --schematic.
The schematic figures before the change are those of section 2.26.

=========  =======  =======  =========  ======  ======
Ratio      Corner   Samples  Netlist    Before  After
=========  =======  =======  =========  ======  ======
charge     ss_cold  300      schematic  0.581%  0.306%
discharge  ss_cold  300      schematic  0.466%  0.395%
core       ss_cold  300      schematic  \-      0.370%
charge     ss_cold  300      extracted  0.579%  0.295%
discharge  ss_cold  300      extracted  0.473%  0.406%
core       ss_cold  300      extracted  0.379%  0.358%
charge     ss_cold  30       extracted  0.636%  0.232%
discharge  ss_cold  30       extracted  0.450%  0.428%
core       ss_cold  30       extracted  0.349%  0.410%
charge     tt       300      extracted  0.424%  0.216%
discharge  tt       300      extracted  0.341%  0.296%
core       tt       300      extracted  0.278%  0.262%
charge     tt       30       extracted  0.464%  0.169%
discharge  tt       30       extracted  0.322%  0.309%
core       tt       30       extracted  0.255%  0.301%
=========  =======  =======  =========  ======  ======

The core's own units are unchanged, and its 30-sample figures move only
because the fixed seeds fall on other devices once devices are added
(section 2.23). Its 300-sample figures agree within 7%.

In the 300 schematic samples at ss_cold the output ratio is 0.357%, as
before, so the NMOS part of the discharge ratio is now about 0.17% against
0.32%. The output ratio is now the larger part of the discharge ratio. The
mean ratios without mismatch (--samples 0, schematic) are 0.4988, 0.4983
and 0.4996 for the charge current and 0.5001, 0.5003 and 0.5000 for the
discharge current at tt, ss_cold and ff_hot.

The cost is on pg, which now carries 2,120 um² of gate in place of 1,300 um²,
and on vgn, which carries 14,400 um² in place of 4,320 um². The core leaves
the injectors at ss_cold at 1.69 times its final current, as before, and
then settles with a time constant of about 1.9 us. The time to 1% of the core
alone (`signoff sim crossings/crossings.toml core_startup --corner CORNER
-j 2`, schematic) rose from 14.36 to 16.95 us at tt, from 15.67 to 18.13 us
at ss_cold and from 10.79 to 13.95 us at ff_hot. With the charge units cut
to W 1 in a scratch copy of the mirror netlist, ss_cold gave 15.71 us, so the
charge leg's gate on pg accounts for the change, and the load on vgn does
not. The whole macro takes 18.12 us at ss_cold and 18.08 us at
ss_hot_phigh, its slowest crossings (`signoff sim crossings/crossings.toml
startup --corner CORNER -j 2`, schematic). A charge leg of three units of
W 7.5 would carry about 450 um² (0.35% by the area law at ss_cold, not run),
but its units would stand in the matched row beside the W 10 units with
another width. The supply current at tt fell from 26.1 to 25.13 uA (`signoff
sim signoff/tsense.toml current --corner tt -j 2`, mirror, PTAT and legs
extracted), because the second PMOS diode's 1 uA is gone.

The macro still converts at tt with the leaves extracted. `signoff sim
signoff/tsense.toml untrimmed --corner tt -j 2` gives a three-sigma spread
of -6.82 to +6.70 C in its 30 samples (-9.00 to +8.58 C in the datasheet
before the change), and -0.26 C without mismatch (--samples 0). The trim
bench at tt gives 0.140 C after the two-point trim and 0.251 C after the
one-point trim, which still uses the default gain of scripts/trim_default.tcl
from before the change. The whole bench at tt gives 245.51 kHz and a count
within 0.82 LSB of the frequency times the window.

The saturation margins are unchanged at the corners that need 100 mV
(`signoff sim crossings/crossings.toml margins margins_core --corner CORNER
-j 2`, schematic). The least margin of the legs is 152, 148, 133 and 165 mV
at tt, ss_cold, ff_hot and ss_cold_plow, and that of the mirror and PTAT
leaves 128, 105, 153 and 118 mV. At ss_hot_plow the discharge cascode keeps
51 mV and mpc3 32 mV, both as before the change. At ff_cold_phigh the
drain-end units of the six-unit stacks keep 98 mV (105 mV for the three-unit
stacks before), and the NMOS pair keeps 97 mV as before.

2.28 Four-unit stack short of half the current
----------------------------------------------

With units of W 10, the charge ratio without mismatch was 0.487 at tt,
ss_cold and ff_hot against the 0.495 to 0.505 of crossings/crossings.toml.
A four-unit stack carries less than half the current of a two-unit stack at
the same gate voltage. In a single ngspice run of the kit's tt models with
both stacks on one gate, the four-unit stack gave 0.480 to 0.481 times the
current of the two-unit stack between 0.9 and 1.3 uA. The inner units stand
further from vdda, and their body effect does not split evenly between
series units. The charge units are W 10.25, which brings the ratio to 0.4988
at tt, 0.4983 at ss_cold and 0.4996 at ff_hot (schematic, --samples 0).

2.29 Tall NMOS rows beyond the latch-up distance
------------------------------------------------

The first drawing of the W 24 rows kept one tap strip at the foot of each
channel, as for the W 12 rows. The middle of each row then stood about
16 um from both strips, and Magic reported 60 LU.2 errors in tsense_legs.
Channels 1 to 5 now take a second strip just under the next row.

2.30 Cascode finger width taken for the total
---------------------------------------------

The first redraw of the mirror passed W 40 to the generator for the four-
finger cascodes. The generator's w is the width of one finger, so each
finger was drawn 40 um wide over the tracks and the neighbouring rings, and
`signoff extract signoff/tsense_core.toml tsense_mirror` found five ports
shorted to vssa. The script passes the finger width of 10 um again.

2.31 Device lists with fewer fingers than the layout
----------------------------------------------------

mpc1, mpc2 and mpc4 were listed as W 40 with one finger and drawn as four of
W 10, mndc as W 24 against two of W 12, and mst as W 40 L 1 against eight of
W 5. netgen merges fingers, so LVS passed, but the kit bins its models by
finger width, so the schematic simulated other devices than the drawn ones.
Every device list now gives the fingers that its layout draws (nf in the
netlist). In copies of the lists with one finger for these devices, built
into a scratch folder and run through a copy of crossings/crossings.toml
(schematic), the core alone started in 17.17, 18.28 and 14.74 us at tt,
ss_cold and ff_hot, against 16.95, 18.13 and 13.95 us with the drawn fingers.
The mirror ratios without mismatch moved by less than 3e-5 at the three
corners.

2.32 Charge leg's gate slowing the start-up
-------------------------------------------

With the charge leg on pg (section 2.27), the four charge units of W 10.25
L 20 added 820 um² to the gate on pg, and the core loop slowed with it. With
all four leaves extracted, `signoff sim signoff/tsense_core.toml startup
--corner tt,ss_cold,ff_hot -j 2` gave 17.59, 18.64 and 15.14 us against the
limit of 20 us, and the worst crossing on the schematic was 18.13 us at
ss_cold.

The tail after the release is the core loop settling with its own time
constant, which is set by the gate on pg. In copies of the ss_cold, tt and
ff_hot decks of the core_startup bench of crossings/crossings.toml, 0.5 pF
added on pg made the start-up 0.77 to 1.43 us slower, and 0.5 pF added on
vbp changed it by 0.04 us at most. No size of the start-up leaf shortened
ss_cold by more than 0.04 us, as in section 2.24. The next table gives the time
to 1% in us from those copies, with the charge leg of three units described
below and the start-up leaf's netlist edited. The copies save more nodes
than the bench, and the unchanged leaf gives 15.93, 17.07 and 13.31 us in
them against the bench's 15.82, 16.99 and 12.62 us, so only the rows of the
table compare with each other.

========================  =====  =======  ======
Change                    tt     ss_cold  ff_hot
========================  =====  =======  ======
none                      15.93  17.07    13.31
mst W 60                  15.87  17.04    12.47
mst W 80                  15.87  17.03    11.38
mij1 W 4                  16.18  17.21    14.39
mij1 L 1                  15.91  17.03    13.76
mij1 L 4                  15.99  17.13    15.50
mij1 W 1, L 8             19.52  18.79    22.93
mij1 W 0.42, L 20         26.99  29.86    26.42
mij2 W 4                  16.05  17.14    13.72
mij2 W 1, L 8             16.16  17.23    13.94
mij3 W 2                  15.94  17.07    13.46
mij3 W 8                  16.02  17.13    13.50
0.5 pF on pg              16.73  17.84    14.74
0.5 pF on vbp             15.90  17.04    13.27
========================  =====  =======  ======

A weaker pg injector leaves pg closer to its final level, but the sense then
releases later and vbp and pg overshoot upwards, so the core approaches its
current from below and settles no sooner.

The charge leg now has less gate at the same current density. A stack of n
units of L 20 and width W has W/L = W/(20n), and the half current needs
W/L = 1/8, so W is 2.5n um and the gate area is 50n² um²: 800 um² for four
units, 450 um² for three and 200 um² for two. The charge ratio sigmas of
0.306% at 820 um² and 0.340% at 456 um² (300 samples at ss_cold on the
schematic) fit sigma² = 0.066 + 22.6/A (in %² and um²), which gives 0.42% for
two units of W 5, too close to the 0.45% aimed at. The charge leg is now
three units of W 7.6 L 20 (456 um²). W 7.6 makes up the current that a
three-unit stack loses against a two-unit one (section 2.28), and the
charge ratio without mismatch is 0.4985, 0.4991 and 0.5001 at ss_cold, tt
and ff_hot, and 0.4975 to 0.5001 over the thirteen corners of
crossings/crossings.toml. Two units of W 5 gave 16.16 us at ss_cold on the
schematic (core_startup bench) and a charge ratio sigma of 0.426% (`signoff
sim signoff/tsense.toml mirrors --corner ss_cold --samples 300 --schematic
-j 2`), as the fit predicts, and were not taken. The gate on pg is now
1,756 um², and the mirror row of section 3 keeps every leg's centroid at the
centre.

The next table compares the figures before and after the change. The
extracted start-up comes from `signoff sim signoff/tsense_core.toml startup
--corner tt,ss_cold,ff_hot -j 2` (all four leaves extracted), the macro
start-up from `signoff sim signoff/tsense.toml startup --corner
tt,ss_cold,ff_hot -j 2` (mirror, PTAT and legs extracted, start-up leaf a
schematic), the worst schematic crossings from `signoff sim
crossings/crossings.toml startup core_startup --corner CORNER -j 2` at its
thirteen corners, the ratio sigmas from `signoff sim signoff/tsense.toml
mirrors --corner CORNER --samples N -j 2` (start-up leaf a schematic, the
others extracted), the loop gain from `signoff sim signoff/tsense.toml loop
--corner tt,ss_cold,ff_hot -j 2` and the supply current from `signoff sim
signoff/tsense.toml current --corner tt -j 2`. The figures before the change
are those of sections 2.27 and 6.

==============================================  =======  ======  ======
Figure                                          Corner   Before  After
==============================================  =======  ======  ======
core start-up, all leaves extracted (us)        tt       17.59   16.36
core start-up, all leaves extracted (us)        ss_cold  18.64   17.43
core start-up, all leaves extracted (us)        ff_hot   15.14   13.86
macro start-up, extracted (us)                  tt       17.30   16.19
macro start-up, extracted (us)                  ss_cold  18.44   17.28
macro start-up, extracted (us)                  ff_hot   14.41   13.25
core start-up, worst crossing, schematic (us)   ss_cold  18.13   16.99
macro start-up, worst crossing, schematic (us)  ss_cold  18.12   16.99
charge ratio sigma, 300 samples (%)             ss_cold  0.295   0.354
discharge ratio sigma, 300 samples (%)          ss_cold  0.406   0.393
core ratio sigma, 300 samples (%)               ss_cold  0.358   0.351
charge ratio sigma, 30 samples (%)              tt       0.169   0.254
discharge ratio sigma, 30 samples (%)           tt       0.309   0.293
core ratio sigma, 30 samples (%)                tt       0.301   0.266
core_loop                                       tt       0.555   0.555
core_loop                                       ss_cold  0.551   0.551
core_loop                                       ff_hot   0.559   0.559
supply current (uA)                             tt       25.13   25.15
==============================================  =======  ======  ======

The extracted core at ss_cold keeps 2.57 us of the 20 us limit, against
1.36 us before. The charge ratio sigma of 0.354% in 300 extracted samples at
ss_cold agrees with the 0.340% of the schematic, and every extracted sample
stays within 1.2% of 0.5. The discharge and core ratios have the same units
as before, and their figures move because the fixed seeds fall on other
devices once the device list changes (section 2.23).

The worst crossings of the core alone on the schematic after the change are
16.99 us at ss_cold, 16.84 us at ss_hot_phigh and 16.17 us at fs_hot, and
those of the whole macro 16.99, 16.85 and 16.17 us at the same corners
(before, 18.12 us at ss_cold and 18.08 us at ss_hot_phigh). At the thirteen
corners the core and discharge ratios without mismatch stay within 0.05% of
their targets, the loop gain is 0.551 to 0.560, and the saturation margins
are those of section 2.27 (`signoff sim crossings/crossings.toml margins
margins_core loop mirrors --corner CORNER -j 2`, schematic). The drain-end charge unit mpch3 keeps 142 mV at ss_cold
and 131 mV at ff_cold_phigh. The 100 mV rows are still missed at
ss_hot_plow (51 mV on the discharge cascode, 32 mV on mpc3) and
ff_cold_phigh (98 and 97 mV), as in section 2.27.

2.33 Start-up held off by a charged pair gate
----------------------------------------------

mst read the pair gate na as its sign that the core conducts. While vdda is
off, na has no path to discharge, because mnc1 is off with vbn low, and it
keeps about 0.6 V. On the return of the supply it is coupled up to 1.3 to
1.5 V before the core conducts, mst holds st low, and the injectors never
fire. The core then creeps up on its own loop. With vdda up, pg and vbp at
vdda and na charged to 1.6 V or more, the core did not start at all. The
startup benches began from zero with uic, so none of them saw it.

The restart and charged benches of signoff/tsense.toml now show both cases
(doc/notes/benches.rst, section 1). Five changes of the leaf were tried in
scratch copies of the project, with node probes added to the benches, and
run with `signoff sim signoff/tsense.toml startup restart charged --corner
tt,ss_cold,ff_hot` (mirror, PTAT and legs extracted, start-up leaf a
schematic):

1. A PMOS copy of the legs' current in place of na on mst, mirrored 2:1
   against the pull-up. The injectors then held the copy at the release
   threshold, about 4% of the working current, where the core loop gain is
   close to one, and the first start-up took 41.2 us at tt.
2. A cascoded copy in series with mst, so that st falls only when na is
   high and the legs conduct. Every charged start was met, but the restart
   at tt after 2 us off took 22.5 us. While vdda falls, pg is coupled down to
   -0.3 V, so the legs conduct through the whole return ramp without the
   pair, and the sense held the injectors off. After a short second firing
   the core was left at 46% of its working current. Below its working point
   the core settles slowly, and it took 10 us from there to come within 1%.
3. The copy as a reset of na alone, which fires while st is low and the copy
   is below 31% of its working value. The restart at tt after 2 us off took
   20.8 us, because vbn was still charged, so the pair conducted as soon as
   na was lifted again and mst released the injectors at 47% of the current.
   A version with the copy and the reset pull-up as stacks of two devices
   stopped at the first time point at ff_hot in the startup and restart
   benches.
4. The reset applied to vbn as well. Every restart and start from zero was
   met, with 18.0 us at
   ff_hot after 2 us off, where the core starts during the ramp on the
   coupled pg and climbs from 57% on its own loop.
5. The same with the reset threshold lowered to 22%. The restart at tt after
   2 us off took 23.4 us, because the core stood at 22% at the end of the
   ramp, just above the threshold, and crept up from there.
6. The threshold raised to 57% (msn three times msd). Every restart at the
   locked corners was met (17.28 us at worst), but at ff, -40 C, 3.465 V with
   the passives high, where mpd pulls hardest against a smaller copy, the
   reset fired at the working point and the core collapsed every 8 us
   (startup and core_startup of crossings/crossings.toml).

The leaf was given design 4, whose reset section 2.34 later made a latch.
mps copies the current
of the core legs through a cascode on vbp, and msd and msn compare six times
the copy with the pull-up mpd, which is on only while st is low. Below 29%
of the working current at tt, ss_cold and ff_hot, dn rises and mnd and mnd2
pull na and vbn down to est. mst then lets st rise, and
the injectors start the core as they do from zero, with the overshoot from
which it settles within a few microseconds. At the working point msn can
carry 3.5 times the pull of mpd at those corners, so dn rests close to est
and the reset devices stay off. mpd grows faster than the copy towards fast
and cold, and at ff, -40 C and 3.465 V it pulls about 1.4 uA, which six
times the copy still outruns. These figures come from operating points of
the devices alone at node voltages of the startup runs. The copy and mpd
add 1.3 uA to the supply current at tt.

The next table gives the time to 1% in us before and after the change, from
`signoff sim signoff/tsense.toml restart charged startup --corner
tt,ss_cold,ff_hot` (start-up leaf a schematic) and for the core alone from
`signoff sim signoff/tsense_core.toml startup --corner tt,ss_cold,ff_hot`
(all four leaves extracted). A start that is not within 1% at the end of
the run reads 60 us, the run's length.

=============================  =======  ======  =======  =======  =======  ======
Case                           tt       tt      ss_cold  ss_cold  ff_hot   ff_hot
                               before   after   before   after    before   after
=============================  =======  ======  =======  =======  =======  ======
restart after 2 us off         23.38    18.06   13.16    12.28    17.93    17.97
restart after 10 us off        30.99    17.50   15.35    15.74    27.38    16.46
restart after 20 us off        38.44    15.08   15.94    16.21    40.84    9.33
charged, na at 1.2 V           10.89    9.53    10.98    9.87     60       9.04
charged, na at 1.6 V           60       9.35    11.79    9.71     60       8.95
charged, na at 2.0 V           60       9.17    60       9.54     60       8.70
start from zero, macro         16.20    16.33   17.28    17.42    13.26    14.06
start from zero, core alone    16.37    16.57   17.44    17.61    13.87    14.55
=============================  =======  ======  =======  =======  =======  ======

The first start-up is 0.13 to 0.80 us slower, from the gate of the copy on pg
and its cascode on vbp and from the reset, which holds na down early in the
ramp until the injectors pull pg. The copy is W 0.5 L 10, so it puts 5 um²
on pg. A copy of W 1 L 20 was 0.06 to 0.16 us slower in the first start-up.

The seven added devices move the fixed-seed draws of every device after the
start-up leaf, and the error before trim on the row's 30 seeds went from
-9.30 to -10.12 C at the low three-sigma end, beyond the specification's
10 C (`signoff run signoff/tsense.toml`). The leaf adds nothing to that
error: with only its own mismatch on, each of the 30 seeds reads within
0.01 C of the run without mismatch. The row's lowest sample (-8.51 C) drew comparator loads whose
mismatch doubles both edge delays, and the comparator alone gives -5.31 C
of it (comparator notes, section 7.10). In 300 samples (`make
untrimmed-300`) the circuit reads -8.16 to +6.61 C against -7.50 to
+6.27 C before, and the row's first 30 samples hold the lowest of the 300.
The row then stood in signoff/pending with these figures.

Both DC benches of the core lost their working point with the new leaf. The
model bench's temperature sweep ended with the core off at most
temperatures, and the loop bench's closing steps reached a state at ff_hot
with 1 nA in the core, where it read a loop gain of 0.004 and passed its row.
The leaf gives the DC solution further states with the injectors or the
reset partly on, and gmin stepping lands in them, while source stepping
found wrong states with the core running. A transient started from one of
them (tt, -40 C, every node set from the DC solution) brought the core up
within 10 us. Both benches now leave the start-up leaf out, which adds
only leakage when released, and the loop bench prints no loop gain unless
the core carries at least 0.5 uA. The model agreement and the loop gain
read as before (0.045%, 0.039% and 0.081%, and 0.555, 0.551 and 0.559).

2.34 Reset left half on after a 4 to 5 us interruption
------------------------------------------------------

With the reset of section 2.33, an interruption of 4 or 4.5 us at ff_hot
left the core to climb on its own loop, and the restart took 20.30 and
20.88 us against 20 us. The restart row had run only 2, 10 and 20 us off,
which lie on both sides of that window, and it now runs 2, 3, 4, 4.5, 5, 6,
10 and 20 us.

While vdda is off, pg is coupled to about -0.27 V. On the return the mirror
therefore conducts through the whole ramp, and the copy carries 0.12 to
0.20 uA (18% to 31% of its working 0.65 uA at ff_hot) while the drop across R
is still 1% to 30% of its final value. mpd, whose gate rests near est, pulls
0.18 uA at 2.1 V and 1.12 uA once the ramp ends, so the reset could act only
at the end of the ramp, and there it compared six times the copy with mpd
in proportion. After 4.5 us off the two came within 1% of each other (1.13
against 1.12 uA), dn rose to 0.89 V and fell back, and the core climbed from
32% of its current at the end of the ramp. After 5 us off six times the copy
was 1.03 uA, the reset fired fully at the end of the ramp, and the restart
took 17.97 us. These currents were read with 0 V sources added at the
sources of mps and mpd in copies of the ff_hot decks of `signoff sim
signoff/tsense.toml restart`, rerun in ngspice from their run folders.

The reset is now a latch that every return sets. cdn couples dn up with the
returning supply ahead of the copy, mni pulls arm to est once dn stands a
threshold above it, and mpl holds dn at vdda. While arm is low, mpg holds pg
at vdda, so the legs and the copy stay off, and mnd and mnd2 empty na and
vbn as before. mst then lets st rise, mdc empties dn, which clears the latch,
and the injectors start the core as they do from zero. With vdda up the copy
and mpd compare as before, but a dn that rises past the threshold of mni
sets the same latch, so the reset is never left partly on. At the working
point at ff_hot dn rests 19 mV above est and arm stands at vdda, so the
latch draws no current.

The size of cdn was found on scratch copies with `signoff sim
signoff/tsense.toml restart --corner ss_cold,ff_hot` at 2, 4.5 and 20 us off
(start-up leaf a schematic). With 16 um square (0.5 pF) every return set the
latch. With 10 um (0.2 pF) the latch stayed unset at ff_hot after 2 us off
and the restart read 17.89 us, the figure of a core left to its own loop.
There the gates of mpl and mpg coupled arm up to 0.69 V while the copy held
dn at 0.52 V. With 7 um (0.1 pF) it stayed unset after 4.5 us off as well
(20.84 us). cdn is 20 um square (0.81 pF), 1.6 times the smallest that set
at every case, and the drawn leaf grew from 2,018 to 2,171 um² (section 5). Only
the 10 us return ramp of the row was run. A slower ramp gives the copy longer
to hold dn down against cdn, and no run shows the slowest ramp that still
sets the latch. A return that leaves it unset falls back on the copy and
mpd, as in section 2.33, now with the latch behind them.

The next table gives the time to 1% in us before and after the change. The
restart, charged and macro start-up figures come from `signoff run
signoff/tsense.toml` (start-up leaf a schematic), the figures before the
change at 3 to 6 us off from `signoff sim signoff/tsense.toml restart
--corner tt,ss_cold,ff_hot` on the leaf of section 2.33, and the core alone
from `signoff run signoff/tsense_core.toml` (all four leaves extracted).

=============================  =======  ======  =======  =======  =======  ======
Case                           tt       tt      ss_cold  ss_cold  ff_hot   ff_hot
                               before   after   before   after    before   after
=============================  =======  ======  =======  =======  =======  ======
restart after 2 us off         18.06    16.21   12.28    17.08    17.97    14.90
restart after 3 us off         17.73    16.28   14.06    17.08    19.14    14.90
restart after 4 us off         17.69    16.23   14.66    17.08    20.30    14.90
restart after 4.5 us off       17.70    16.23   14.85    17.09    20.88    14.90
restart after 5 us off         17.70    16.23   15.06    17.09    17.97    14.90
restart after 6 us off         17.70    16.23   15.23    17.09    17.19    14.90
restart after 10 us off        17.50    16.24   15.74    17.10    16.46    14.95
restart after 20 us off        15.08    16.24   16.21    17.12    9.33     14.87
charged, na at 1.2 V           9.53     9.59    9.87     9.72     9.04     9.10
charged, na at 1.6 V           9.35     9.58    9.71     9.72     8.95     9.13
charged, na at 2.0 V           9.17     9.60    9.54     9.65     8.70     9.15
start from zero, macro         16.33    16.53   17.42    17.50    14.06    14.24
start from zero, core alone    16.57    16.75   17.61    17.75    14.55    14.87
=============================  =======  ======  =======  =======  =======  ======

Every return now takes about as long as the first start-up, so the restart
after 2 us off at ss_cold and after 20 us off at ff_hot, where the core of
section 2.33 came up during the ramp, are slower than before, by up to
5.5 us. The first start-up is 0.08 to 0.32 us slower, because the latch
also sets on the first ramp and holds na and vbn down until st rises. The
extracted core at ss_cold keeps 2.25 us of the 20 us limit.

At the thirteen cases of crossings/crossings.toml (schematic, reltol 1e-4),
a copy of that configuration with the restart bench and a restart row
added gave 14.17 to 17.33 us after 2, 4.5 and 20 us off, within 0.15 us of
each other at every case, and `signoff sim crossings/crossings.toml startup
core_startup` gave 13.97 to 17.30 us, worst at ss, passives high, 85 C and
3.135 V. At ff, -40 C, 3.465 V with the passives high, where mpd pulls
hardest against the copy, the restart took 15.40 to 15.46 us and the start
from zero 15.79 us, with the core steady to the end of the run.

The other rows of `signoff run signoff/tsense.toml` hold. The supply current
is 26.0 uA at tt, the loop gain 0.555, 0.551 and 0.559, and the mirror ratio
sigmas 0.266%, 0.256% and 0.259% (core, charge and discharge, 30 samples at
tt). The five new transistors and cdn move the fixed-seed draws of every device
after the leaf, and the error before trim on the row's 100 samples reads
-8.07 to +6.48 C (mean -0.79 C, sigma 2.43 C), against -8.85 to +6.78 C
with the leaf of section 2.33 (`signoff sim signoff/tsense.toml untrimmed
--corner tt`).

3 Drawn mirror
==============

The mirror leaf is drawn by layout/tsense_mirror.tcl with the kit's
pfet_g5v0d10v5 generator and the primitives of layout/draw.tcl. The eleven
stack units of the 1x, 8x, output and charge legs, two dummies and the two
bias units stand in one row at a pitch of 22 um, in one n-well on vdda
inside one n-tap ring. Each leg has its upper units (source side) in the
left half and its lower units at the mirrored slots of the right half, and
the middle unit of the charge leg takes the centre slot, so that every leg
has its centroid at the centre of the row. Sources face outwards in both
halves. The row is symmetric in its widths. Every charge unit (W 7.6) stands
between two W 10 units, and every other matched unit between one W 10 unit
and one charge unit, so the units of each leg see the same neighbours. The
eight W 10 matched units and the three charge units stand between two W 10
dummies, whose gate, source and drain are on vdda. The quarter-width bias
units mp31 and mp32 stand outside the dummies, each between the tap ring and
a dummy. The order of the row, from left to right, is given below.

====  ====  =====  ====  =====  ====  ====  =====  ====  ====  =====  ====  =====  ====
slot  1     2      3     4      5     6     7      8     9     10     11    12     13
====  ====  =====  ====  =====  ====  ====  =====  ====  ====  =====  ====  =====  ====
unit  mp31  dummy  mp21  mpch1  mp11  mp41  mpch2  mp42  mp12  mpch3  mp22  dummy  mp32
====  ====  =====  ====  =====  ====  ====  =====  ====  ====  =====  ====  =====  ====

All matched units are L 20, and every unit stands at the same place in its
slot, so the field-oxide gap between any two neighbours is the same. Twelve
metal2 tracks above the row carry vdda, the mid-stack nodes and the five
cascode sources (sp1 to sp4 and sch). Every unit reaches its tracks through
metal1 straps of the same width, and the gates share one metal1 bus (pg)
under the row. The five cascodes stand above the tracks over slots 3, 5, 7,
9 and 11, each in an n-well and n-tap ring of its own tied to its source.
mpc1, mpc2 and mpc4 are drawn as four fingers of W 10, mpchc as two and mpc3
as one, as their device lists give them. The drain of mpc2 drops to the gate
bus in the gap between slots 7 and 8, so the diode connection stays inside
the leaf and no wire crosses a matched gate. A p-tap ring on vssa surrounds
the leaf. The mid-stack nodes and cascode sources are labelled on their
tracks and keep their schematic names in the extraction.

Magic reports a size of 291.12 by 44.33 um (12,905 um²,
tsense_mirror.area_um2). The leaf passes DRC, LVS and extraction with
1,041 fF of wiring capacitance, 127 fF of it on pg, in `signoff run
signoff/tsense_core.toml --only drc,lvs,pex -j 2`. The row of 14 slots with
four charge units of W 10.25 covered 14,194 um² with 1,151 fF, 141 fF on pg.

The mirror ratios of the drawn mirror and legs are given in sections 2.27
and 2.32.

4 Drawn PTAT leaf
=================

The leaf tsense_ptat is drawn by layout/tsense_ptat.tcl from the kit's device
generators, with straps and buses painted by hand. The NMOS pair fills two
rows of W 20 L 16 fingers with their gate contacts facing out, so that the
source and drain straps of both rows meet in one bus channel between them.
The upper row reads D A B B A A B B A D and the lower row D B A A B B A A B D
(A is mn1, B is mn2, D a dummy with gate, source and drain on vssa), which
puts both centroids on the centre of the block. The lower row is the upper
one mirrored about the channel and shifted 0.6 um to the right, so its straps
run between those of the upper row. Within a row every finger is a translate
of the others, and mn1 and mn2 have four fingers in each row, so both see the
same mix of the two orientations and every finger is strapped alike to its
own bus. The cascodes mnc1 and mnc2 sit at the right end of the upper row
between two dummies of their own. No wire crosses an A or B finger. The only
wires that cross the pair rows are the metal3 drops of r8 and e1, and each
passes over an end dummy of the upper row.

The 45 resistor units form one row above the pair, with two dummy units at
each end shorted to a substrate tap. Every fourth slot from slot 2 holds an
R unit (11 in all) and the other 34 hold R_t units, so both centroids fall on
the centre slot. The links are drawn short and wide, because the sign-off
extracts capacitance only (section 4.1). Neighbouring R_t units are joined
by metal1 across the 1.69 um gap between their head pads, and an R_t link
that passes an R unit runs on metal2 over the pads, on via1 arrays that
cover them. Each R unit leaves its pad outwards to a via stack (a via1 array
of 2.3 by 3.4 um and a via2 array above it) and R links run on metal3 of
that height above the R_t heads. r8 drops from the first R unit on metal3
2.4 um wide to a via2 array on its bus, and e8 runs on metal3 from the last
R unit to a via2 array on a corner of the emitter loop. r8 and e8 are
labelled where those routes meet the bus and the loop.

The 3x3 PNP array stands at the right end of the resistor row, with q1 at the
centre, inside a ring of sixteen dummy units whose emitter, base and
collector are on vssa, so that every q8 unit sees the same neighbours as q1.
A square metal2 loop through the eight ring emitters forms e8, with the same
via on each, and e1 leaves q1 on metal3. The collector rings are strapped on
metal1 along every row and column of the 5x5 array, and the bottom strap
runs on to the vssa spine at the right end of the leaf. vssa is the only net
that taps the substrate. The leaf covers 16,492 um² (tsense_ptat.area_um2).

Magic extracts each resistor unit as sky130_fd_pr__res_high_po_1p41 with l
only. The kit's models define that cell as res_high_po with W 1.41, so LVS
matches it with the schematic's unit and the extracted leaf simulates the
same resistor.

The leaf passes DRC, LVS and extraction with 464 fF of wiring capacitance
(`signoff run signoff/tsense_core.toml --only drc,lvs,pex`). The figures
below this paragraph were taken with the earlier links (409 fF). The next table
compares the schematic with the extracted leaf, with the other leaves of the
core as schematics. Each figure comes from `signoff sim` with the startup
bench of tsense_core.toml or the loop bench of tsense.toml, the extracted
ones on a copy of the configuration that sets only the layout of
tsense_ptat. The core current in the loop bench is 2.026 uA at tt in both.

==========  ======================  ===============  ===============
Corner      Figure                  Schematic        Extracted leaf
==========  ======================  ===============  ===============
tt          startup                 15.1 us          15.2 us
ss_cold     startup                 16.6 us          16.7 us
ff_hot      startup                 10.5 us          12.0 us
tt          core_loop               0.554            0.554
ss_cold     core_loop               0.550            0.550
ff_hot      core_loop               0.558            0.558
==========  ======================  ===============  ===============

At ff_hot the extracted leaf overshoots further, with a peak of v(r8) -
v(e8) 7.5% above its final value against 4.9% on the schematic, and the slow
tail then takes 1.5 us longer to come within 1%. The schematic netlist of the
leaf with the extracted wiring capacitors added, given to the startup bench
through the cell's extracted key on a copy of the configuration, gave 11.9 us
at ff_hot, so the wiring capacitance accounts for the change.

4.1 Wiring in series with R and R_t
-----------------------------------

The sign-off extracts capacitance only, so the resistance of the links
between resistor units is in no simulation. `make rc` extracts the PTAT leaf
with resistance in extract/ptat_rc.toml, a configuration of its own outside
signoff/, and the rseries bench drives 1 uA through each chain with its low
end at ground. It compares R (r8 to e8) and R_t (vrefh to vhi) with chains
of the kit's unit, and with one unit drawn alone and extracted the same way
(extract/rc_unit.tcl).

The kit's res_high_po model already holds the resistance of its heads
(rcon), while Magic's resistance extraction puts its own figure for the same
poly contact, local interconnect and mcon array into every head. A unit
drawn alone extracts 10.6 Ohm above the model at each end (head_ohm). In the
array the netlist joins each link into one resistor, and a link between
neighbouring R_t units, which is no more than metal1 across the gap, reads
21.2 Ohm at the upper heads and 11.5 Ohm at the lower ones, so the
extraction's head figure also depends on how the pad is met. The
comparison with the model units (r_total_pct, rt_total_pct) therefore
counts the heads twice, and the comparison with the unit drawn alone
(r_wiring_pct, rt_wiring_pct) falls below zero. The wiring itself is read
from the links: every link that is more than a bare metal1 bridge reads
0.7 Ohm above the bridges at the same end. R and R_t have the same number
of heads a unit, so R against R_t a unit (r_over_rt_pct) carries R's own
wiring with the heads cancelled.

The next table gives the figures before and after the links were redrawn,
at tt, and after at ss_cold and ff_hot (`make rc`, extracted with
resistance). Before the change each R_t link carried 9.6 Ohm of via1, metal2
and metal1 stubs, and each R link more.

=================  ==========  ==========  ==========  ==========
Figure             tt before   tt          ss_cold     ff_hot
=================  ==========  ==========  ==========  ==========
r_total_pct        1.314       0.721       0.656       0.812
rt_total_pct       1.072       0.691       0.629       0.779
r_wiring_pct       0.450       -0.142      -0.130      -0.162
rt_wiring_pct      0.208       -0.173      -0.157      -0.195
r_over_rt_pct      0.240       0.030       0.028       0.033
=================  ==========  ==========  ==========  ==========

From the link resistors, R's ten links carry about 7 Ohm and its two end
routes about 1 Ohm, 0.03% of R, and R_t's eleven links past R units about
8 Ohm, 0.01% of R_t. Both are below the 0.05% aimed at, and r_over_rt_pct
agrees with the figure for R.

The capacitance-only extraction stays the sign-off's, and the default gain
and offset stay those of the trim bench on it. An extraction with
resistance would add the double-counted heads, 0.7% of R, which is about
2.5 C of untrimmed error that the silicon does not have. The remaining
wiring, 0.03% of R, is a gain error of about 0.1 C at 27 C, which no run of
the sign-off includes.

4.2 A vssa drop over one pair finger
------------------------------------

The collector rings of the pnp array reached the vssa bus through a metal3
drop that ran over the full length of one mn1 finger (upper row, slot 9) and
over no mn2 finger. Metal over a matched finger changes its stress and its
gate's coupling, so the pair was no longer routed alike. The drop is gone.
The collector rings are strapped on metal1 along every row and column of the
array, and the bottom strap runs on to the vssa spine at the right end of
the leaf.

4.3 Ring units on the array's edge
----------------------------------

The eight q8 units stood on the edge of the 3x3 array, with the collector
diffusion of the leaf's field beside them, while q1 had pnp units on every
side. The array is now the centre of a 5x5 array whose outer sixteen units
are dummies with emitter, base and collector on vssa. The leaf grew from
14,028 to 16,492 um².

4.4 Leaf script without its units
---------------------------------

When the PTAT script moved to the shared primitives of layout/draw.tcl, it
wrote a leaf of 391 um². Its own box procedure had given every coordinate
with a unit suffix, while the shared one gives plain numbers and relies on
`units microns` and `snap internal`, which the script did not set. Magic then
read every coordinate in its internal units. The script now sets both before
it loads the cell, as the other leaf scripts do.

5 Drawn start-up leaf
=====================

The leaf tsense_start is drawn by layout/tsense_start.tcl with the kit's
device generators and the primitives of layout/draw.tcl. The ten pull-up devices
(mstp1 to mstp10) form one column at a pitch of 1.6 um, with mstp1 on top.
They run as a serpentine, so each drain meets the next source at the same
end of the column and is joined to it by a short metal2 link. One metal1
strap down the middle of the column ties all gates to the substrate ring.
Under the column stand mpd and, lowest, the copy mps, with the copy's
cascode mpsc to their right. All of them share one n-well inside an n-tap
ring on vdda, and the source strap from mstp1, mpd and mps to the vdda track
is tied to that ring where it crosses it. The latch devices mpg, mpl and mpi
stand in the same well right of mpsc, mpg lowest, and their sources share a
metal1 strap tied to the bottom of the ring. The drain of mpi runs down as a
metal1 spine to the gates of mpl and mpg, and arm is labelled on it.

Below the n-well, a p-tap strip on vssa and the upper NMOS row follow, with
mnd2, mnd, msd, msn (six fingers of W 5) and mni and their gate contacts
facing up. Nine metal2 tracks then carry est, st, na, pg, vbp, vdda, vgn, vbn
and dn across the leaf. Under the tracks stands the lower NMOS row with its
gate contacts facing down: mst as eight fingers of W 5, then mij1, mij2,
mij3, mij4 and mdc, whose gate lies on the injectors' st bar. The drain of mni
rises on metal2 to the arm spine. The drain of mpl and the gate of mpi are
joined on metal2 over mpsc to the dn riser of mpd. The drain of mpg falls
on metal2 past the upper row and reaches the pg track on metal1.

The MIM cap cdn (20 um square) is placed over the lower row and the tracks,
centred on the vdda track, with its bottom plate on vdda. Via2 may not stand
under the cap (capm.8), so the bottom plate takes its via2 to the vdda track
in the margin right of the top plate. A metal4 tab takes the top plate to a
via3 and via2 stack on the dn track left of the bottom plate, more than
1.34 um from the cap, which is the spacing that Magic requires between the
cap and unrelated metal3 (capm.11). A metal1 bar joins the gates of mst (na) and a second one those of the
four injectors (st), and each bar rises to its track beside the row. The
upper row has its own bars for msd and msn (sn, which comes down from the
drain of mpsc on metal1) and for mnd and mnd2 (dn). The drain of mpd drops
on metal2 straight onto a dn strip of msn. The sense pnp qst sits at the
right end of the lower row, with its base tied to its collector ring and its
emitter strapped up to est. A p-tap ring on vssa with metal1 on top
surrounds the leaf, and the collector ring of qst is strapped to it, so
vssa is the only net that taps the substrate. Every NMOS diffusion lies
within the latch-up distance of the substrate ring or the tap strip, and
every PMOS within that of the n-tap ring. The ports are labelled at the left
end of their tracks (vssa on the ring), and st, est, dn and sn are labelled
as well, so they keep their names in the extraction.

The leaf covers 2,171 um² (tsense_start.area_um2). Its device list gives
every device the fingers that the layout draws. It passes DRC, LVS (36
devices on each side in netgen's count) and extraction with 341 fF of
wiring capacitance in `signoff run signoff/tsense_core.toml`. Of the 64 fF
on dn, 36 fF lie between the plates of cdn at its edge, beside the 0.81 pF
of the kit's model, and 28 fF on the wiring. The sn and dn estimates of the
device list (15 and 28 fF) follow that wiring.

The start-up row of the core alone was run with `signoff sim
signoff/tsense_core.toml startup --corner tt,ss_cold,ff_hot`, once with every
leaf as a schematic (--schematic, without the estimated wire loads) and
once with all four drawn leaves extracted (the configuration as it stands).
The table gives the time to 1% in us.

=======  =========  ================
Corner   Schematic  All drawn leaves
=======  =========  ================
tt       16.07      16.75
ss_cold  17.13      17.75
ff_hot   13.78      14.87
=======  =========  ================

The extraction adds 0.62 us at ss_cold and 1.09 us at ff_hot, where the core
enters the 1% band on a slow tail (section 4), so a small change of the
closing transient moves the crossing by far more than the final value.

Two faults were met while the reset devices were drawn. An est strap of
mnd fell to the est track 0.45 um beside a rising est strap of mst, and
their via1 pads stood 0.13 um apart, which met1.2 rejects in KLayout and
Magic although both carry est. mnd now stands so that its strap lies on that
of mst and the two merge. The loop over the upper row first reused the
variable that places qst after the lower row, and qst landed on mij2 to mij4
before any check ran. The loop now has a variable of its own.

6 Drawn legs
============

The leaf tsense_legs is drawn by layout/tsense_legs.tcl with the kit's
device generators and the primitives of layout/draw.tcl. The script holds
its floor plan as literal tables: the units of each row, the devices of the
bias row with their positions, and the tracks of each channel. It places no
device by search and routes nothing by connectivity.

The NMOS diode and sinks fill six rows of W 24 L 20 units at a pitch of
22 um. Row k holds unit k of every six-unit stack (unit 1 on vssa), with a
dummy in both end slots. Rows 2, 4 and 6 are rows 1, 3 and 5 reversed, so the
centroid of every stack lies on the centre slot and every stack has one unit
in every row. Every unit has a W 24 unit or dummy on both sides. The order of
the rows is given below.

=====  =====  ========  ========  ========  ========  ========  =====
slot   1      2         3         4         5         6         7
=====  =====  ========  ========  ========  ========  ========  =====
row 1  dummy  mnda      mns_dis   mns_tilt  mndb      mns_cmp   dummy
row 2  dummy  mns_cmp   mndb      mns_tilt  mns_dis   mnda      dummy
row 3  dummy  mns_dis   mndb      mns_cmp   mnda      mns_tilt  dummy
row 4  dummy  mns_tilt  mnda      mns_cmp   mndb      mns_dis   dummy
row 5  dummy  mndb      mns_cmp   mns_dis   mns_tilt  mnda      dummy
row 6  dummy  mnda      mns_tilt  mns_dis   mns_cmp   mndb      dummy
=====  =====  ========  ========  ========  ========  ========  =====

A channel of metal2 tracks runs above every row. Each unit drops its source
strip to the channel below (row 1 to a substrate tap strip) and lifts its
drain strip and gate to the channel above, so every unit of a stack is
routed alike. The gate track vgn of every channel is joined by one metal1
strap left of the rows. Every channel holds a substrate tap strip on vssa at
its foot, and channels 1 to 5 a second one under the next row (section 2.29).

The seventh row holds the bias devices and the cascodes. From the left it
contains qbn and qbs, then mbn, mbs and mbc, then the sink cascodes as W 12
L 2 units between two dummies (mnsc_dis, mndc as two units, mnsc_tilt and
mnsc_cmp), all with their gates on vbc. mbp and mbcp share an n-well and
n-tap ring on vdda at the right end of the row, tied where their sources
fall through the ring. The two pnps have their bases tied to their collector
rings, the upper side of each ring strapped to the tap strip above the row,
and their emitters dropped to the channel below, where they meet the source
of mbn (vbe) or mbs (vbs). Every strip that falls from this row into
channel 6 stands at least 0.6 um from the strips that rise there from row 6,
and the script stops with an error if a position in its table breaks that.

A p-tap ring on vssa with metal1 on top surrounds the leaf. The inner nets
are labelled on their tracks and keep their schematic names in the
extraction. Magic reports a size of 158.32 by 225.26 um (35,663 um²,
tsense_legs.area_um2, against 29,958 um² with the second PMOS diode and
three-unit stacks). The leaf passes DRC, LVS (49 devices on each side in
netgen's count) and extraction with 1,166 fF of wiring capacitance, 487 fF
of it on vgn and 45 fF on vbp, in `signoff run signoff/tsense_core.toml
--only drc,lvs,pex`.

The start-up and loop rows with every drawn leaf extracted are compared with
the schematic in the next table. The start-up times come from `signoff sim
signoff/tsense_core.toml startup --corner CORNER -j 2` (core alone) and
`signoff sim signoff/tsense.toml startup --corner CORNER -j 2` (whole macro,
start-up leaf and oscillator as schematics), with --schematic for the
schematic column, and the loop gain from `signoff sim signoff/tsense.toml
loop --corner CORNER -j 2`.

=======  ===================  =========  =========
Corner   Figure               Schematic  Extracted
=======  ===================  =========  =========
tt       core start-up (us)   16.95      17.59
ss_cold  core start-up (us)   18.13      18.64
ff_hot   core start-up (us)   13.95      15.14
tt       macro start-up (us)  16.96      17.30
ss_cold  macro start-up (us)  18.12      18.44
ff_hot   macro start-up (us)  13.96      14.41
tt       core_loop            \-         0.555
ss_cold  core_loop            \-         0.551
ff_hot   core_loop            \-         0.559
=======  ===================  =========  =========

The schematic macro figures are those of the crossings run in section 2.27.
The extracted core at ss_cold keeps 1.36 us of the 20 us limit, against
4.14 us before the charge leg moved onto pg (section 2.27). Section 2.32
gives these figures after the charge leg was made lighter.
