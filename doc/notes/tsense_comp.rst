===========================
tsense_comp design notes
===========================

1 Design
========

The comparator decides when the timing capacitor voltage (inp) crosses the
selected threshold (inn). Its output is high when inp is above inn. The same
comparator serves both thresholds, so its offset moves both crossings by the
same voltage and drops out of the period. What must be held is the delay of
each edge and its change with the supply.

The first stage is a PMOS pair (W 24 um, L 1 um, 3 uA a side) in weak
inversion, whose well is tied to vdda. The body effect lifts the tail about
0.3 V above a pair with its well on the tail, which gives the cascodes room
at vlo. PMOS cascodes (mc1, mc2) keep the pair's drain capacitance off the
output nodes xp and xn. Each load is a diode-connected NMOS in parallel with
a cross-coupled one of the same width (0.42 um) and a longer channel (0.9 um
against 0.8 um), which carries about 0.9 of the diode current. Because the
ratio is set by length alone, it does not move with the narrow-width effect
between the sf and fs corners. The threshold mismatch of these small devices
can double both edge delays, which the error before trim sees (section
7.10). Because the diodes limit the swing, xp and xn recover from the
large overdrive that follows every threshold step.

The second stage is a push-pull stage that integrates on the node int. The
pull-down leg (m6) and the pull-up leg (m5, mirrored by m7 and m8) copy the
load diodes at 1.6 times their W/L. NMOS cascodes from vcn hold both legs in
saturation, and low-voltage PMOS cascodes from vcp give m7 and m8 the same
drain voltage within 40 mV at tt. The currents into int therefore hardly follow vdda or the
level of int. A diode-connected NMOS (mcl) clamps int near 1.5 V at tt, so
the falling edge starts from a level tied to vssa. The rising edge starts
from vssa. A standing current of about 0.25 uA (mk1) keeps m7 on while m5
is off, so that the rising edge does not first pull mirc down from near
vdda. Its copy in m8 is an intended offset of the second stage, which lets
int rest near 0.93 V with the inputs equal, shortens the rising edge and
lengthens the falling edge.

The output buffer is an NMOS input stage (mi1n) whose trip is a threshold
above vssa. Its pull-up (mi1p) mirrors a copy of the pull-down current (m9,
m10) while out is high, so it is weak when int rises and strong when int
falls. The switch m9s cuts that copy once out is low, and a keeper (mkp),
gated by out, then holds outb high, so the copy draws no current between
edges. A CMOS inverter drives out.

Every bias comes from icmp, which the core pulls 1 uA out of. The icmp diode
is two PMOS units (W 1 um, L 4 um), and the tail is twelve of the same units
(6 uA). Each cascode gate has a bias branch of its own that holds a replica
of the cascode over a long device in triode, whose drop sets the margin of
the device below the cascode:

- vcn (1.46 V at tt): mbn1 over mbn2, fed 0.5 uA by mb1, for m5c, m6c and
  m9c.
- vcp (1.53 V below vdda at tt): mbp2 over mbp1, sunk 0.5 uA by mb3, for m7c
  and m8c.
- vcg: mbg1 over mbg2, hung from the tail and sunk 0.25 uA by mg, for mc1 and
  mc2. The branch follows the tail, so the pair keeps the same drain margin at
  both thresholds.

The sinks mb3, mg and mk1 copy the diode mbd, which takes 0.5 uA from mb2.

2 Ports
=======

The ports are listed below in the order of the subcircuit.

===== ========= ==============================================================
Port  Direction Function
===== ========= ==============================================================
vdda  inout     3.3 V rail
vssa  inout     ground
inp   in        capacitor ramp (vcap), 0.80 to 1.21 V
inn   in        selected threshold (vth), vhi or vlo
icmp  inout     bias, the core sinks its PTAT current (1.0 uA at 27 C) from it
out   out       3.3 V CMOS output, high when inp is above inn
===== ========= ==============================================================

3 Operating point
=================

The next table gives node voltages at tt, 27 C and 3.3 V with 1 uA on icmp
and the inputs equal at vlo (0.80 V) and at vhi (1.21 V). They were read
from the deck that `signoff sim crossings/crossings.toml margins_comp
--corner tt` wrote, run again in ngspice with node prints added
(schematic with estimated wire loads). The supply currents come from the
comp bench at tt (`signoff sim crossings/crossings.toml comp --corner tt`)
and exclude the 1 uA of icmp.

=============================== ============= ============= ========
Quantity                        At vlo        At vhi        Unit
=============================== ============= ============= ========
tail                            2.15          2.48          V
vcg                             0.61          0.94          V
pair drains (dp, dn)            1.77          2.09          V
xp, xn                          0.99          0.99          V
vcn                             1.46          1.46          V
vdda minus vcp                  1.53          1.53          V
leg drains (oc)                 0.46          0.46          V
mirc                            2.27          2.27          V
m7 and m8 drains                2.81, 2.77    2.80, 2.77    V
int, inputs equal               0.93          0.93          V
int, out high (clamp)           1.49          1.49          V
current with out low            7.99                        uA
current with out high           22.08                       uA
=============================== ============= ============= ========

While the input sits within a few millivolts of the threshold, both legs and
the buffer conduct, for a few nanoseconds per edge.

4 Testbenches
=============

4.1 Edge delays
---------------

The testbench (bench comp, benches/comp.sp) drives inn from a DC source
through 2 kOhm and makes inp with a cap_mim_m3_1 device of 49.35 um by
49.35 um (4.90 pF at the typical corner, as in tsense_ramp) charged or
discharged by a bench current source. The ramp current and the icmp sink
are 1 uA times T/300.15 K times the ratio of the nominal res_high_po sheet
resistance to that of the corner, so they stand in for the core's PTAT
current (0.68 uA at ss_cold, 1.40 uA at ff_hot) and give the real ramp
slopes (0.124 and 0.32 V/us). The core's own resistor spread beyond the
kit's sheet-resistance corner is not modelled. The output drives
tsense_shift on vddl and 50 fF.

Each rising edge is taken at vhi (1.21 V) with vcap charging from vlo, and
each falling edge at vlo (0.80 V) with vcap discharging from vhi, so the
comparator comes out of the same 0.41 V overdrive as in the oscillator. The
ramp current fades out 150 mV past the threshold. The pair of runs is done at
the corner supply and again at 3.135 and 3.465 V. The bench prints the
figures below.

================ ================================================================
Figure           Meaning
================ ================================================================
delay_rise_ns    inp crossing inn upward to out crossing vdda/2
delay_fall_ns    the same for the falling edge
slope_rise_v_us  ramp slope between 0.9 and 1.1 V, charging
slope_fall_v_us  the same, discharging
period_us        0.41 V over each slope, summed
delay_max_pct    the larger delay as a share of period_us
delay_supply_pct the largest delay at the three supplies as a share of period_us
ilow_ua          supply current with out low, without icmp
ihigh_ua         supply current with out high, without icmp
ivdd_ua          mean of ilow_ua and ihigh_ua
icmp_ua          bias current in the run
ddelay_rise_ns   change of delay_rise_ns from 3.135 to 3.465 V
ddelay_fall_ns   the same for the falling edge
ddelay_sum_ns    change of the sum of both delays, which is what the period sees
================ ================================================================

4.2 Saturation margins
----------------------

The margins bench (bench margins_comp, benches/margins_comp.sp) holds the
comparator in the states that the oscillator holds it in between edges and
prints \|VDS\| - VDSAT of every device from device probes, so it runs on the
schematic only. The bias is the same PTAT sink as in the comp bench, and inn
is driven through 2 kOhm. Six states are held for 2 us each: inn at vlo,
then at vhi, each with inp 40 mV above inn (out high), equal to it and 40 mV
below it (out low). At 40 mV the first stage is fully steered. Each device's
figure is its least margin over the last 0.5 us before the inputs move.

worst_v is the least figure of the pair and of every cascode, mirror, leg,
tail and bias device. With out low, the pull-up half (m5, m5c, m7, m7c, m8,
m8c) carries only the standing current of mk1 and m6 holds int at vssa as a
switch, so those six and m6c are judged in the other states only. The bench
prints, without judging them, the lower devices of the bias stacks (mbn2,
mbp1, mbg2), which work in triode by design, the loads and the clamp, the
boost leg (m9, m9c, m9s, m10), which carries current only during a falling
edge, and the buffer, keeper and inverter.

5 Results
=========

5.1 Locked corners
------------------

The figures at the three locked corners come from `signoff sim
signoff/tsense.toml comp --corner tt,ss_cold,ff_hot -j 2`, which simulates
the cell's schematic with its estimated wire loads. The cell before this
rework had no inner loads. The delay goal is 0.5 % of the period, and the
supply goal is the 0.9 ns share of the supply sensitivity that each edge is
allowed at 27 C.

================ ======= ======= ======= ======= ======= ======= ==============
Figure           Before                  After                   Goal
---------------- ----------------------- ----------------------- --------------
\                tt      ss_cold ff_hot  tt      ss_cold ff_hot
================ ======= ======= ======= ======= ======= ======= ==============
delay_rise_ns    11.45   17.34   7.86    13.77   19.90   9.47
delay_fall_ns    8.10    6.15    9.27    11.51   12.67   10.56
delay_max_pct    0.28    0.26    0.36    0.34    0.30    0.41    0.5 %
ilow_ua          10.99   7.16    16.03   7.99    5.40    11.44
ihigh_ua         19.24   12.28   28.32   22.08   14.54   31.03
ivdd_ua          15.11   9.72    22.17   15.03   9.97    21.23   15.11 at tt
ddelay_rise_ns   0.89    0.95    0.77    0.25    0.37    0.24    0.9 ns at 27 C
ddelay_fall_ns   0.81    0.72    0.66    0.13    0.17    0.15    0.9 ns at 27 C
ddelay_sum_ns    0.08    0.22    0.11    0.12    0.20    0.09
================ ======= ======= ======= ======= ======= ======= ==============

The supply shift of each edge fell from 0.89 and 0.81 ns to 0.25 and
0.13 ns at tt, because the legs are now saturated and m7 and m8 see the
same drain voltage. The sum of both shifts moves a little more than before
(0.12 against 0.08 ns), since the two edges no longer shift in opposite
directions by nearly the same amount.

The whole-macro current bench (`signoff sim signoff/tsense.toml current
--corner tt -j 2`, mirror, PTAT and legs extracted) gave 26.16 uA before and
25.65 uA after, against the specification's 30 uA. The following runs at tt
were made once after the rework, with the same extraction: the whole bench
(`signoff sim signoff/tsense.toml whole --corner tt -j 2`) counted within
0.21 LSB at 244.78 kHz, the supply bench (`... supply --corner tt -j 2`)
gave 0.089 C against 0.5 C, and the model bench (`... model --corner tt
-j 2`) agreed with the transistors within 0.013 % against 0.2 %.

5.2 Crossings
-------------

The same deck was run at every crossing of crossings/crossings.toml by
`signoff sim crossings/crossings.toml comp --corner CORNER -j 2` with the
thirteen corners named in one run. Before the rework that configuration
simulated the cell's plain schematic. It now lists tsense_comp with its
loaded netlist, so the after columns include the estimated wire loads. The
columns are the delay at the corner supply and at any of the three supplies
as a share of the period, and the mean supply current.

================================== ====== ====== ====== ====== ====== ======
Crossing                           Before               After
---------------------------------- -------------------- --------------------
\                                  Delay  Supply ivdd   Delay  Supply ivdd
                                   %      %      uA     %      %      uA
================================== ====== ====== ====== ====== ====== ======
tt, 27 C, 3.3 V                    0.283  0.295  15.11  0.341  0.344  15.03
ss, passives high, -40 C, 3.135 V  0.262  0.262  9.72   0.300  0.300  9.97
ff, passives low, 85 C, 3.465 V    0.362  0.362  22.17  0.412  0.412  21.23
ss, passives low, -40 C, 3.135 V   0.336  0.336  13.09  0.387  0.387  13.48
ss, passives low, 85 C, 3.135 V    0.561  0.561  20.08  0.454  0.454  21.30
ss, passives high, 85 C, 3.135 V   0.395  0.395  15.20  0.338  0.338  16.08
ff, passives low, 85 C, 3.135 V    0.336  0.363  21.45  0.407  0.413  20.96
ff, passives high, 85 C, 3.135 V   0.263  0.284  16.44  0.317  0.323  15.81
ff, passives high, -40 C, 3.465 V  0.188  0.198  11.26  0.255  0.257  9.89
sf, -40 C, 3.3 V                   0.284  0.290  13.07  0.288  0.292  11.05
sf, 85 C, 3.3 V                    0.351  0.366  19.25  0.324  0.326  17.97
fs, -40 C, 3.3 V                   0.292  0.299  10.31  0.350  0.353  11.52
fs, 85 C, 3.3 V                    0.436  0.458  16.64  0.389  0.392  18.37
================================== ====== ====== ====== ====== ====== ======

The edges after the rework are listed below in ns, with their supply shifts.

================================== ====== ====== ======= =======
Crossing                           Rise   Fall   dRise   dFall
================================== ====== ====== ======= =======
tt, 27 C, 3.3 V                    13.77  11.51  0.254   0.131
ss, passives high, -40 C, 3.135 V  19.90  12.67  0.366   0.166
ff, passives low, 85 C, 3.465 V    9.47   10.56  0.242   0.153
ss, passives low, -40 C, 3.135 V   15.24  10.32  0.245   0.099
ss, passives low, 85 C, 3.135 V    11.62  8.91   0.194   0.082
ss, passives high, 85 C, 3.135 V   14.58  10.66  0.262   0.166
ff, passives low, 85 C, 3.135 V    9.70   10.41  0.239   0.153
ff, passives high, 85 C, 3.135 V   11.74  13.67  0.338   0.246
ff, passives high, -40 C, 3.465 V  16.56  16.92  0.473   0.218
sf, -40 C, 3.3 V                   15.01  13.18  0.315   0.216
sf, 85 C, 3.3 V                    10.52  10.96  0.135   0.176
fs, -40 C, 3.3 V                   18.21  14.86  0.281   0.027
fs, 85 C, 3.3 V                    13.17  11.09  0.226   0.068
================================== ====== ====== ======= =======

Every crossing now stays under 0.5 % of its period. The worst is 0.454 % at
ss, passives low, 85 C, 3.135 V, where the rising edge takes 11.62 ns of
2.56 us (14.36 ns before).

5.3 Saturation margins
----------------------

The margins bench ran at every crossing by `signoff sim
crossings/crossings.toml margins_comp --corner CORNER -j 2` (schematic with
estimated wire loads). The cell before the rework was run through the same
deck in ngspice, with the device lists set to its own devices (mb2 and mb3
for the bias, mb4 and mb5 for vcp, no cascode under m7) and its netlist from
the comp run above. The table gives worst_v, the least figure of the input
cascodes, and the least figure of the legs and mirror (m5, m6, m7 and m8
with their cascodes).

================================== ====== ====== ====== ====== ====== ======
Crossing                           Before               After
---------------------------------- -------------------- --------------------
\                                  worst  mc1,2  legs   worst  mc1,2  legs
                                   V      V      V      V      V      V
================================== ====== ====== ====== ====== ====== ======
tt, 27 C, 3.3 V                    -0.142 -0.124 -0.142 0.184  0.441  0.184
ss, passives high, -40 C, 3.135 V  -0.103 -0.012 -0.103 0.105  0.674  0.105
ff, passives low, 85 C, 3.465 V    -0.222 -0.222 -0.173 0.055  0.185  0.055
ss, passives low, -40 C, 3.135 V   -0.121 -0.042 -0.121 0.118  0.580  0.118
ss, passives low, 85 C, 3.135 V    -0.475 -0.273 -0.475 0.042  0.042  0.185
ss, passives high, 85 C, 3.135 V   -0.259 -0.228 -0.259 0.160  0.200  0.160
ff, passives low, 85 C, 3.135 V    -0.259 -0.221 -0.259 0.068  0.142  0.068
ff, passives high, 85 C, 3.135 V   -0.180 -0.180 -0.150 0.134  0.285  0.134
ff, passives high, -40 C, 3.465 V  -0.064 0.020  -0.064 0.163  0.772  0.186
sf, -40 C, 3.3 V                   -0.061 0.210  -0.061 0.137  0.894  0.137
sf, 85 C, 3.3 V                    -0.157 -0.025 -0.157 0.056  0.416  0.056
fs, -40 C, 3.3 V                   -0.193 -0.193 -0.121 0.084  0.494  0.084
fs, 85 C, 3.3 V                    -0.388 -0.388 -0.211 0.018  0.018  0.069
================================== ====== ====== ====== ====== ====== ======

Every covered device is now saturated at every crossing. The least figure is
18 mV, on mc1 at fs, 85 C with out steered at vlo, where the slow NMOS loads
sit highest and the fast pair lowest. At slow, -40 C and 3.135 V the least
figures are 0.105 V (ss_cold, m5) and 0.118 V (ss_cold_plow), which meet the
100 mV that the specification asks of NMOS-cascoded paths there.

6 Offset and mismatch
=====================

A DC sweep of inp up and down around inn with the kit's mismatch switched on
gave the input offset and any hysteresis of the cell before section 7.1.
Over 200 samples at tt the offset mean was -1.3 mV and its sigma 8.9 mV
(9.4 mV over 100 samples at ss_cold, 9.7 mV at ff_hot). No sample showed
hysteresis at the 0.2 mV step of the sweep, so the cross-coupled loads did
not latch.

The pair alone contributes 3.5 mV sigma. A sensitivity run that shifted the
threshold of one device at a time, weighted by the kit's mismatch cards,
attributed 8.2 mV to the four small load devices, 2.7 mV to the mirror diode
m7 and less than 2 mV to anything else. Load devices of twice the area bring
the total to about 7.3 mV, but they raised the supply shift of the delay at
tt to 1.0 to 1.3 ns and pushed the worst delay past 0.5 % of the period at
ff_hot or at the slow, passives low, 85 C crossing, so they were not taken.
The offset moves both thresholds alike, which the oscillator does not see.
None of these runs has been repeated on the present cell, whose
cross-coupled ratio (0.9 against 0.8) and pair well differ.

7 Design failures
=================

Sections 7.1 to 7.4 describe the cell before the rework of sections 7.5 to
7.7, with its device names.

7.1 Skewed corners
------------------

With seven tail units and loads of W 0.75 um (diode) and W 0.42 um
(cross-coupled), both at L 0.8 um, the comp bench gave 28.1 ns rising and
26.8 ns falling at sf, -40 C (0.54 % of 5.20 us), and 18.7 ns falling at fs,
85 C (0.55 % of 3.38 us). At sf and -40 C the first stage crossed 22.8 ns
after its input (2.4 ns at tt). The narrow cross-coupled device is stronger
there against the wider diode, so the ratio came close to 1 and the stage
nearly latched. At fs and 85 C the ratio was lower, the first stage had
little gain, and int left its clamp only slowly. The loads now have the same
width and the ratio is set by length, the tail has eleven units, m5 and m6
are 0.6 um long and mi1p is 1.2 um wide. The worst case of the sf and fs
corners at -40 and 85 C is now 0.44 % (fs, 85 C), and the cell draws
3.5 uA more at tt.

7.2 Trials on the skewed corners that were not taken
----------------------------------------------------

These trials ran the deck that `signoff sim` had written for each crossing,
with the sizes edited in its copy of the cell netlist, in ngspice with the
same HSPICE compatibility mode. The unedited copies gave the signoff figures
exactly. A clamp of two stacked NMOS diodes in place of mcl sat higher and made the
falling edge 29 ns at fs, 85 C (0.86 %). A lower single clamp (L 1.8 um)
sped up the falling edges but slowed the rising edge at ss, passives low,
85 C to 14.8 ns (0.58 %). Equal load units in a 4:3 ratio lowered the gain
and gave 0.53 to 0.88 % in seven of eleven cases.

7.3 Offset of the second stage at the hot crossings
---------------------------------------------------

At ss, passives low, 85 C and 3.135 V the rising edge takes 14.4 ns and the
falling edge 5.4 ns. The difference comes from a static offset, not from a
slow node. A DC sweep of inp around inn (in ngspice, with the models and
the cell copy of the deck that `signoff sim` wrote for each crossing, on the
schematic) puts the trip of outb 1.16 mV above inn at this crossing. On its 0.32 V/us ramp that delays the rising
edge by about 3.6 ns and advances the falling edge by as much. The offset
is the same within 0.07 mV at vhi and vlo, so it leaves the period alone,
but the limit applies to each edge.

With inp equal to inn, int rests where the clamp mcl carries the excess of
the m8 pull-up current over the m6 pull-down current. That excess comes from
two errors that no device sets on purpose. The drains of m5 and m6 sit at
0.08 to 0.16 V (tt, ss_cold and ff_hot), so both legs work in triode and
their currents follow the cascode drains, and m5, whose cascode drain is
mir, carries 3 to 8 % more than m6. The drain of m8 is set by m8c from vcp,
which comes from two PMOS diodes of 0.97 um², while m7 is a diode itself.
The kit scales the corner threshold shift of pfet_g5v0d10v5 with width and
area, and that of m7 and m8c is about 1.5 times that of the diodes. The
drain of m8 therefore moves by about 0.2 V against that of m7 between the
slow and fast PMOS corners, and the m8 current over the m5 current goes
from 1.00 at ss and sf to 1.03 to 1.05 at fs and ff. At the crossing the
excess is 0.32 uA, int rests at 0.98 V and the buffer trips at 1.07 V. A
current injected into int moves the offset by 2.7 to 5.3 mV per uA, because
legs in triode give the second stage a low transconductance.

The static offset at vhi and the corner supply is listed below for every
crossing, with the excess current, the rest level of int and the buffer trip.

================================== ====== ====== ====== ======
Crossing                           Offset Excess int    Trip
                                   mV     uA     V      V
================================== ====== ====== ====== ======
tt, 27 C, 3.3 V                    +0.08  0.28   0.966  0.974
ss, passives high, -40 C, 3.135 V  +0.44  0.11   0.996  1.050
ff, passives low, 85 C, 3.465 V    -0.52  0.54   0.956  0.916
ss, passives low, -40 C, 3.135 V   +0.51  0.13   1.010  1.077
ss, passives low, 85 C, 3.135 V    +1.16  0.32   0.983  1.065
ss, passives high, 85 C, 3.135 V   +0.77  0.28   0.965  1.018
ff, passives low, 85 C, 3.135 V    -0.28  0.46   0.934  0.912
ff, passives high, 85 C, 3.135 V   -0.45  0.37   0.903  0.868
ff, passives high, -40 C, 3.465 V  -0.24  0.19   0.948  0.919
sf, -40 C, 3.3 V                   +0.36  0.07   0.840  0.899
sf, 85 C, 3.3 V                    +0.53  0.25   0.813  0.865
fs, -40 C, 3.3 V                   -0.28  0.29   1.114  1.090
fs, 85 C, 3.3 V                    -0.68  0.52   1.094  1.059
================================== ====== ====== ====== ======

The same mechanism makes the supply shift at tt. Because mir follows vdda,
the excess rises by 0.05 uA from 3.135 to 3.465 V and the offset falls by
0.18 mV, which is 0.9 ns on the 0.20 V/us ramp of tt.

7.4 Trials on the offset
------------------------

Each trial edited the cell, rebuilt the netlists and ran the comp bench by
`signoff sim crossings/crossings.toml comp --corner CORNER --schematic`. The
offsets and currents were taken by the DC sweep of section 7.3. None of the
three was taken, and the cell then stayed as it was. Sections 7.5
and 7.6 describe the rework that replaced it.

In the first trial vcp came from two diodes of L 0.5 um, the second in the
vdda well, so that their thresholds would shift like those of m7 and m8c.
They run at a third or less of the current density of m7 and m8c, so the
drain of m8 fell 0.14 to 0.39 V below that of m7, the m8 current over the
m5 current became 0.91 to 0.95 and the offset at the slow, passives low,
85 C crossing grew to 3.2 mV. At tt the edges took 17.6 and 2.1 ns (0.44 %).

In the second trial a cascode m7c (W 0.75 um, L 0.5 um, gate at vcp) was
put under m7, matched to m8c, vcp came from one diode of W 0.42 um and
L 6 um (1.6 V below vdda) and m8 was made 4 % wider than m7. m7 and m8
then had the same drain voltage, their current ratio stayed within 1.02
and 1.05 at every crossing, and the offsets within -0.72 and +0.30 mV
(+0.11 mV at the slow, passives low, 85 C crossing). At tt the edges took
10.3 and 9.1 ns (0.25 %), but the rising edge moved 0.935 ns over the
supply range against its 0.9 ns goal. With its drain only 0.37 V below
vdda, m8 followed the supply twice as much as before (0.017 against
0.009 uA of excess from 3.135 to 3.465 V).

The third trial kept the mirror of the second and raised vcn to about
1.33 V (mb2 and mb3 at L 10 um), so that the legs leave triode. m5 and m6
were narrowed to W 1.2 um to hold their current at balance, vcp came from a
W 0.42 um, L 10 um diode (1.8 V below vdda) and m8 was made 16 % wider than
m7. The offsets fell to between -0.54 and +0.28 mV and their sensitivity to
1.7 to 2.9 mV per uA. Every crossing met its delay limit, and the supply
shifts at tt fell to 0.31 ns rising and 0.22 ns falling. Saturated legs
carry their full current once the first stage is fully steered, though
(10.2 uA in m5 at 0.3 V of overdrive at tt, against 6.5 uA in triode), and
m9 saturates as well. The cell drew 20.6 uA at tt against 15.1 uA, and the
whole-macro current bench (`signoff sim signoff/tsense.toml current
--corner tt --schematic`) gave 31.2 uA against its 30 uA limit, where the
present cell gives 26.1 uA.

The comp bench figures of the third trial are listed below.

================================== ====== ====== ========== =======
Crossing                           Rise   Fall   Any supply ivdd
                                   ns     ns     % period   uA
================================== ====== ====== ========== =======
tt, 27 C, 3.3 V                    10.03  8.10   0.25       20.58
ss, passives high, -40 C, 3.135 V  15.61  6.50   0.24       13.43
ff, passives low, 85 C, 3.465 V    7.11   8.68   0.34       29.39
ss, passives low, -40 C, 3.135 V   11.06  6.42   0.28       18.13
ss, passives low, 85 C, 3.135 V    8.29   9.72   0.39       26.73
ss, passives high, 85 C, 3.135 V   10.29  11.17  0.27       20.85
ff, passives low, 85 C, 3.135 V    7.38   8.47   0.34       28.27
ff, passives high, 85 C, 3.135 V   9.32   9.75   0.23       21.93
ff, passives high, -40 C, 3.465 V  15.34  6.15   0.24       14.52
sf, -40 C, 3.3 V                   12.31  5.42   0.24       16.86
sf, 85 C, 3.3 V                    6.85   8.06   0.24       25.51
fs, -40 C, 3.3 V                   16.84  10.69  0.33       14.38
fs, 85 C, 3.3 V                    10.40  12.14  0.36       23.05
================================== ====== ====== ========== =======

7.5 Cascodes out of saturation
------------------------------

In the cell of sections 7.1 to 7.4 the input cascodes mc1 and mc2 had their
gates at vssa, so the pair's drains sat one VSG above vssa whatever the
tail did, and the cascodes had only the difference between that and the
load diodes' VGS. m5, m6 and m9 worked in triode because vcn came from one
long diode and sat about 0.1 V above the cascodes' VGS. The margins bench of
section 4.2, run on that cell in ngspice through the deck that signoff wrote
(section 5.3), gives a worst figure of -0.475 V (m8c at ss, passives low,
85 C, 3.135 V) and -0.388 V on the input cascodes (fs, 85 C).

The fix gives every cascode gate a bias branch of its own, a replica of the
cascode over a long device in triode, and saturates the legs:

- vcg hangs from the tail (mbg1 over mbg2), so the pair's drain margin holds
  at both thresholds.
- vcn comes from mbn1 over mbn2 and sits 1.46 V above vssa at tt.
- m7 has a cascode m7c matched to m8c, and vcp comes from mbp2 over mbp1, so
  m7 and m8 see the same drain voltage.
- The pair's well moved from the tail to vdda. With the well on the tail,
  the pair and its cascode together had about 0.01 V to spare at fs, 85 C
  with out steered at vlo (margins bench on that trial cell), against about
  0.3 V now.

Saturated legs carry their full current once the first stage is steered,
which was what made the third trial of section 7.4 draw 20.6 uA. The legs
now copy the load diodes at 1.6 times their W/L (0.67 by 0.8 um) instead of
4.8 times in triode, so the second stage draws no more than before.

7.6 Delay at the slow, passives low, 85 C crossing
--------------------------------------------------

The cell of section 7.3 gave 0.561 % of the period at ss, passives low,
85 C, 3.135 V, from the static offset of its triode legs. Saturated legs
alone did not close it. With the estimated wire loads of the device list
and the bias of section 7.5 the same crossing gave 0.566 % and ff_hot
0.54 % at 14.65 uA (trial T7). Three changes closed it within the current:

- The boost copy m9 is cut by the switch m9s once out is low, and a keeper
  of about 0.05 uA holds outb. The copy had drawn 2.2 uA at tt with out
  low, which paid for a twelfth tail unit and a boost copy of one diode
  unit (W 0.42, L 0.8 against L 1.6), lighter on xp. The keeper also lets
  the rising edge trip low on int.
- The standing current of mk1 (about 0.25 uA) keeps m7 on while m5 is off,
  and its copy in m8 shortens the rising edge, the slower one at the slow
  corners, and lengthens the falling edge. Widening mk1 from 1.5 to 2 um
  took 0.73 ns off the rising edge and added 0.63 ns to the falling edge at
  ss, passives low, 85 C.
- The clamp mcl is shorter (L 2 against 2.75 um), so int stops near 1.5 V
  at tt and the falling edge has less to travel.

The comp bench then gives 0.454 % at that crossing with 11.62 ns rising and
8.91 ns falling, and 15.03 uA at tt against 15.11 uA before.

The static offset was read as inp less inn where out switches, with inp
ramped at 1 mV/us through inn at vhi and at vlo, upward and then downward.
The decks were those that `signoff sim crossings/crossings.toml margins_comp`
wrote, with the held inputs replaced by the ramp and run in ngspice
(schematic with estimated wire loads). They are listed below, with the
figures of section 7.3 for the cell before.

================================== ============ ============ ==========
Crossing                           Upward, mV   Downward, mV Before, mV
================================== ============ ============ ==========
tt, 27 C, 3.3 V                    -0.06        -0.12        +0.08
ff, passives low, 85 C, 3.465 V    -0.41        -0.46        -0.52
ss, passives low, 85 C, 3.135 V    +0.26        +0.21        +1.16
================================== ============ ============ ==========

The figures agree within 0.02 mV at vhi and vlo. The upward and downward
trips differ by about 0.05 mV, the hysteresis of the keeper against the
boost.

7.7 Trials of the rework that were not taken
--------------------------------------------

Each trial edited the device list, rebuilt the netlists and ran
`signoff sim crossings/crossings.toml comp --corner CORNER -j 2` and the
margins bench at the corners named, on the schematic. T1 to T6 ran before
the estimated wire loads were added and T7 to T10 with them.

=== ================================================ ==================================================
ID  Change                                           Result
=== ================================================ ==================================================
T1  legs half the diode W/L (W 0.42, L 1.6), m8 and  21.47 and 13.12 ns at tt, 0.64 % at ff_hot, 0.68 %
    m6 three units, vcn 1.16 V                       at ss, low, 85 C, 11.06 uA at tt.
T2  legs 1.2 times the diode W/L at L 2 um           22.71 ns rising at tt, 0.72 % at ss, low, 85 C. At
                                                     vcn 1.16 V the leg drains sat at 0.23 V, in
                                                     triode, and the long legs loaded xp and xn.
T3  legs 1.2 times the diode W/L at L 0.8 um, mi1n W 18.41 and 13.47 ns at tt, 0.52 % at ff_hot, 0.59 %
    1.4                                              at ss, low, 85 C.
T4  loads and legs twice as wide                     Input cascodes -0.099 V instead of -0.20 V at fs,
                                                     85 C, but 0.55 % at ss, low, 85 C, 0.54 % at fs,
                                                     -40 C and 15.44 uA at tt.
T5  pair W 12 um, L 2 um (same area)                 Tail higher, but moderate inversion cut gm: 0.54 %
                                                     at ff_hot, 0.52 % at ss, low, 85 C.
T6  pull-down two units, m7 to m8 one to two         15.07 uA at tt, 0.56 % at ff_hot, 25.59 ns rising
                                                     at fs, -40 C.
T7  wire loads on the cell of section 7.5 before the 0.566 % at ss, low, 85 C, 0.54 % at ff_hot, 14.65
    changes of section 7.6                           uA at tt.
T8  cross-coupled ratio back to 0.8 (mx L 1) with    0.56 % at ss, low, 85 C.
    loads
T9  mo2 1.6 times as wide                            0.57 % at ss, low, 85 C. The heavier outb slowed
                                                     both edges.
T10 mi1n W 1.8 and mi1p W 2.4 with the keeper        0.53 % at ff_hot and ss, low, 85 C.
=== ================================================ ==================================================

7.8 A margin bench that read its own steps
------------------------------------------

The first version of the margins bench took each state's last 0.5 us up to
the moment the inputs moved to the next state, so its windows held the 0.1 us
input steps. It read -0.46 V on m6c at ff_hot where the held state gives
+0.19 V. The windows now end 0.1 us before each step.

Running a deck that signoff wrote directly in ngspice gave a rising delay
of 3.97 ns where signoff gave 21.47 ns for the same deck, because ngspice
then ran without the HSPICE compatibility mode that signoff selects. Trials
outside signoff need `set ngbehavior=hsa` in a .spiceinit beside the deck.

7.9 Second edge after the falling edge at ss, -40 C
---------------------------------------------------

The model bench failed at ss_cold, because sel in its oscillator runs at
-40 and -8.75 C rose again 2.4 ns after every falling edge and fell 0.5 ns
later. The keeper of section 7.6 was a 0.05 uA device on the icmp bias. At
that corner the falling edge is slow, so out had only fallen halfway when
m9s began to cut the boost copy, and outb stalled near 1.5 V. The step of
the threshold from vlo to vhi then kicked int up by 0.14 V through the pair,
and with outb held by 0.05 uA alone, mi1n pulled it back down and out rose
again. The keeper now has its gate on out (W 0.42, L 4), so it turns on as
out falls, snaps outb to vdda and holds it against the kick. At L 8 the
second edge remained, and at L 5 it was gone.

The keeper slows the rising edge, because mi1n must now overcome it, by
1.1 ns at ss, passives low, 85 C, 3.135 V (0.496 % of the period). mk1 was
widened from 2 to 2.5 um (0.31 uA), which moves part of that back to the
falling edge. The comp bench at every case of crossings/crossings.toml then
gives 0.468 % at that case, the worst, and the comparator draws 15.14 uA at
tt against 15.03 uA. The oscillator runs of the model bench at ss_cold show
one edge each way per period (a copy of the model bench's -40 C deck run in
ngspice, schematic), and the model row reads 0.035 % there.

The comp bench with the keeper at every case of crossings/crossings.toml
(`make crossings`, schematic with estimated wire loads) gives the figures
below, which replace the after columns of section 5.2. The supply shifts at
tt are 0.266 ns rising and 0.136 ns falling.

================================== ====== ====== ====== ====== ======
Crossing                           Delay  Supply ivdd   Rise   Fall
                                   %      %      uA     ns     ns
================================== ====== ====== ====== ====== ======
tt, 27 C, 3.3 V                    0.369  0.373  15.14  14.91  12.56
ss, passives high, -40 C, 3.135 V  0.340  0.359  10.04  22.50  13.90
ff, passives low, 85 C, 3.465 V    0.448  0.448  21.39  10.32  11.46
ss, passives low, -40 C, 3.135 V   0.409  0.415  13.58  16.08  11.07
ss, passives low, 85 C, 3.135 V    0.468  0.470  21.46  11.99  9.72
ss, passives high, 85 C, 3.135 V   0.362  0.368  16.20  15.59  11.96
ff, passives low, 85 C, 3.135 V    0.441  0.448  21.10  10.28  11.30
ff, passives high, 85 C, 3.135 V   0.350  0.356  15.92  13.07  15.11
ff, passives high, -40 C, 3.465 V  0.313  0.313  9.96   20.73  18.43
sf, -40 C, 3.3 V                   0.317  0.323  11.12  16.47  14.43
sf, 85 C, 3.3 V                    0.358  0.360  18.09  11.63  12.11
fs, -40 C, 3.3 V                   0.390  0.396  11.61  20.29  15.64
fs, 85 C, 3.3 V                    0.420  0.423  18.50  14.21  12.09
================================== ====== ====== ====== ====== ======

7.10 Load mismatch that doubles both edge delays
------------------------------------------------

The error before trim on the 30 fixed seeds that the untrimmed row took at
tt, on the start-up leaf before its reset latch, read -10.12 C at its low
three-sigma end against 10 C, with one sample at -8.51 C. The untrimmed deck that `signoff sim signoff/tsense.toml untrimmed
--corner tt` wrote (mirror, PTAT and legs extracted) was run again in
ngspice, with the same HSPICE compatibility mode, on a copy of the kit's
device models in which each device's mismatch term takes a factor per group
of devices. With one group on at a time over the same 30 seeds, the groups'
errors added up to the full runs within 0.01 C. Their sigmas were 1.57 C for
the core mirror (mp1 and mp2), 1.41 C for the pair, 1.01 C for R and R_t,
0.99 C for this comparator, 0.57 C for the pnp array, 0.38 C for mp4,
0.22 C for the charge leg, at most 0.16 C for each other group, and 0 for
the start-up leaf.

Only the comparator's share is one-sided. Its 30 samples have a mean of
-0.59 C, against -0.13 C without mismatch, and reach -5.31 C in the sample
at -8.51 C. In that sample the four load devices alone give -5.12 C, and the
pair, input cascodes, second stage, buffer and bias each 0.23 C or less.
Both edges are about twice as slow as with the comparator's mismatch off
(31.2 ns rising and 36.8 ns falling, against 16.0 and 14.6 ns, from the
crossing of the threshold by vcap to the edge of osc), so vcap overshoots
both thresholds and the period grows by 1.8%. An offset moves both trips
alike and drops out, but this moves them apart. The loads are 0.34 um²
each, about 14 mV of threshold sigma by the kit's card, and at a ratio of
0.9 the cross-coupled device stands 10% from the diode. Over 90 seeds the
comparator's share has a sigma of 1.12 C and reaches -6.90 C.

The trials below ran the same deck with only the comparator's mismatch on,
each against its own run without mismatch, over the row's 30 seeds (90 where
a second figure is given):

=========================================  ===========  ============  ==========
Loads                                      Sigma        Worst         No mismatch
                                           C            C             C
=========================================  ===========  ============  ==========
mx L 0.9 (ratio 0.9, the cell)             0.99, 1.12   -5.31, -6.90  -0.13
mx L 0.92 (0.87)                           0.68         -3.70         -0.15
mx L 0.95 (0.84)                           0.39, 0.52   -1.75, -3.57  -0.07
mx L 1.0 (0.8)                             0.32, 0.33   -1.12, -1.24  -0.09
mx L 1.1 (0.73)                            0.40         -1.31         -0.15
mx L 1.2 (0.67)                            0.45         -1.46         -0.21
loads W 0.84, L 1.6 and 1.8 (0.89)         1.39         -8.13         -3.61
loads W 0.84, L 1.6 and 2.0 (0.8)          0.41         -3.01         -1.35
=========================================  ===========  ============  ==========

In the two trials with larger loads, m5, m6 and m9 were scaled with them,
and both edges slowed. None of the trials was taken:

- mx L 1.0 put the row at -8.70 C (`signoff sim signoff/tsense.toml
  untrimmed --corner tt -j 8`, with the default gain and offset renewed) and
  met the comp bench at every crossing (0.470% at worst). But `signoff run
  signoff/tsense.toml` failed at ss_cold. The supply row read 0.92 C against
  0.5 C, because the frequency stepped by 0.3% between 3.3 and 3.38 V, and
  the model bench's ramp runs at 53.75 and 85 C gave sel a second and third
  edge within 8 ns of a turnaround. There vcap sits within 1 mV of the
  threshold while sel moves, the threshold switches kick vth by about 4 mV,
  and the first stage, with less gain, turns back.
- mx L 0.95 gave the same extra edges at ss_cold in every ramp run of the
  model bench, and 0.19 C on the supply row there. mx L 0.92 gave them in
  the runs at -40, -8.75 and 22.5 C, and 0.07 C on the supply row.
- mx L 1.0 with the keeper mkp at L 2.5 still gave extra edges. At L 1.5
  the model bench read 0.044% at ss_cold, but the supply row read 0.77 C,
  because the keeper's pull grows with vdda and slows the rising edge.
- mx L 1.2 put the comp bench at 0.51% at ss_cold and 0.50% at ff_hot.
- Trial T8 of section 7.7 had the ratio of 0.8 on the cell before the keeper
  and mk1 of section 7.9.

The supply and model figures come from `signoff sim signoff/tsense.toml
supply model --corner ss_cold` on scratch copies of the project with the
sizes edited. The cell keeps the ratio of 0.9. A cell that holds both its
gain through the threshold step and its loads' mismatch needs more than a
size change.

8 Open points
=============

The least saturation margin is 18 mV, on the input cascode mc1 at fs, 85 C
with out steered at vlo, where the slow loads sit highest and the fast pair
lowest. The pair keeps 0.28 V there. A longer mbg2 would move part of that
to the cascode, at the cost of the pair's margin at ss_cold (0.135 V now,
against the 0.1 V row there).

The worst delay is 0.468 % at ss, passives low, 85 C, 3.135 V. The cell's
mean current at tt is 15.14 uA, 0.03 uA above the cell it replaced, so
little is left for more speed at that crossing. The intended offset of mk1
and the keeper set the share of the rising and falling edges. They were
sized on the comp bench, and the static offset was read at three corners
only (section 7.6).

The offset and mismatch figures of section 6 were taken on the earlier
cell and have not been repeated. Section 7.10 gives this cell's share of
the error before trim at tt: the mismatch of the loads can double both edge
delays, and no size change tried keeps the cell free of extra edges at
ss_cold. No layout, no extracted netlist and no
noise run of this cell exist, so its inner loads are estimates from a
compact layout at about 0.1 fF per um of route. The margins bench reads
device probes and runs on the schematic only. `signoff sim` judged the
row margins_comp_100mv at every corner that it ran, although the row names
only ss_cold and ss_cold_plow, so its verdict comes from a run at those two
corners (`signoff sim crossings/crossings.toml margins_comp --corner
ss_cold,ss_cold_plow -j 2`: 0.105 and 0.118 V). The mismatch runs and DC
sweeps of section 7 were made outside the sign-off flow and are not part of
CI.
