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

The first stage is a PMOS pair (W 24 um, L 1 um, 2.75 uA a side) in weak
inversion. PMOS cascodes with their gates at vssa sit between the pair and
the loads, so the large drain capacitance of the pair stays off the output
nodes xp and xn. Each load is a diode-connected NMOS in parallel with a
cross-coupled one of the same width (0.42 um) and a longer channel (1.0 um
against 0.8 um), which carries about 0.8 of the diode current. Because the
ratio is set by length alone, it does not move with the narrow-width effect
between the sf and fs corners. Because the diodes limit the swing, xp and xn
recover from the large overdrive that follows every threshold step.

The second stage is a push-pull stage that integrates on the node int. The
pull-down (m6) and pull-up (m5, mirrored by m7 and m8) legs have 4.8 times
the W/L of the diodes. NMOS cascodes
from vcn hold the m5 and m6 drains near 0.14 V, and a PMOS cascode from vcp
holds the m8 drain at a fixed drop below vdda. The currents into int therefore
do not follow vdda, which is what keeps the delay of each edge nearly
independent of the supply. A long diode-connected NMOS (mcl) clamps int near
1.7 V, so the falling edge starts from a level tied to vssa and not to vdda.
The rising edge starts from vssa.

The output buffer is an NMOS input stage (mi1n) whose trip sits near
0.9 V on int, again tied to vssa. Its pull-up (mi1p) is a mirror of the
int pull-down current (m9, m10), so it is weak when int rises and strong when
int falls. A CMOS inverter then drives out with 2.2 ns edges.

All biases come from icmp, which the core pulls 1 uA out of. The icmp diode
is two PMOS units (W 1 um, L 4 um) and the tail is eleven of the same units
(5.5 uA). One unit feeds the NMOS cascode bias vcn (1.13 V at tt), and a
copy of it feeds two stacked PMOS diodes that set vcp about 2.6 V below vdda.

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

The next table lists the operating point at tt, 27 C and 3.3 V with 1 uA on
icmp, taken with inp and inn both at 1.0 V, and the supply current in the
two states that the oscillator holds between its edges. The table was taken
with the sizing before the repair of section 7.1 (seven tail units, loads of
W 0.75 um). After that repair only the supply currents were measured again
(comp bench at tt): 11.0 uA with out low and 19.2 uA with out high.

=============================== ===================== ========
Quantity                        Value                 Unit
=============================== ===================== ========
tail current                    3.5                   uA
vcn                             1.13                  V
vdda minus vcp                  2.60                  V
xp, xn                          0.91                  V
first-stage gain                8.1
first-stage pole                67                    MHz
m7 and m8 legs                  2.7 and 2.8           uA
int clamp level (90 mV in)      1.67                  V
buffer trip on int              0.91                  V
current with out low            7.5                   uA
current with out high           15.7                  uA
=============================== ===================== ========

The supply currents exclude the 1 uA of icmp. While the input sits within a
few millivolts of the threshold, both output legs and the buffer conduct and
the cell draws about 28 uA, for a few nanoseconds per edge.

4 Testbench
===========

The testbench (bench comp, benches/comp.sp) drives inn from a DC source
through 2 kOhm and makes inp with a cap_mim_m3_1 device of 49.35 um by
49.35 um (4.90 pF at the typical corner, as in tsense_ramp) charged or
discharged by a bench current source. The ramp current and the icmp sink are 1 uA times T/300.15 K
times the ratio of the nominal res_high_po sheet resistance to that of the
corner, so they stand in for the core's PTAT current (0.68 uA at ss_cold,
1.40 uA at ff_hot) and give the real ramp slopes (0.124 and 0.32 V/us). The
core's own resistor spread beyond the kit's sheet-resistance corner is not
modelled. The output drives tsense_shift on vddl and 50 fF.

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
ilow_ua          supply current with out low, without icmp
ihigh_ua         supply current with out high, without icmp
ivdd_ua          mean of ilow_ua and ihigh_ua
icmp_ua          bias current in the run
ddelay_rise_ns   change of delay_rise_ns from 3.135 to 3.465 V
ddelay_fall_ns   the same for the falling edge
ddelay_sum_ns    change of the sum of both delays, which is what the period sees
================ ================================================================

5 Results
=========

The figures at the three locked corners, from `signoff sim
signoff/tsense.toml comp --corner tt,ss_cold,ff_hot --schematic`, are
listed below with the block's goals. The delay goal is 0.5 % of the period
at each corner, and the supply goal comes from the 0.25 C share of the
supply sensitivity that the comparator is allowed.

================ ======= ======= ======= =============================
Figure           tt      ss_cold ff_hot  Goal
================ ======= ======= ======= =============================
delay_rise_ns    11.45   17.34   7.86    20, 33 and 12.8 ns
delay_fall_ns    8.10    6.15    9.27    20, 33 and 12.8 ns
delay_max_pct    0.28    0.26    0.36    0.5 %
slope_rise_v_us  0.204   0.124   0.321
ilow_ua          10.98   7.16    16.03
ihigh_ua         19.24   12.28   28.32
ivdd_ua          15.11   9.72    22.17
ddelay_rise_ns   0.89    0.95    0.77    0.9 ns at 27 C
ddelay_fall_ns   0.81    0.72    0.66    0.9 ns at 27 C
ddelay_sum_ns    0.08    0.22    0.11
================ ======= ======= ======= =============================

The supply shifts of the two edges have opposite signs, so their sum moves
by only 0.08 ns at tt. The rising-edge shift at tt (0.89 ns) is close to
its 0.9 ns share.

The same deck was run at every crossing of crossings/crossings.toml by
`signoff sim crossings/crossings.toml comp --corner CORNER --schematic`, with
the thirteen corners named in one run. That run gives the locked corners
exactly the figures of the table above. The last column is the larger delay
at 3.135, 3.3 and 3.465 V (delay_supply_pct). Every case stays under 0.5 %
of its period but the slow, passives low, 85 C, 3.135 V crossing, whose
cause is given in section 7.3 and which is listed as unmet in section 8.

================================== ====== ====== ======== ==========
Crossing                           Rise   Fall   Delay    Any supply
                                   ns     ns     % period % period
================================== ====== ====== ======== ==========
sf, -40 C, 3.3 V                   14.76  4.59   0.28     0.29
sf, 85 C, 3.3 V                    11.87  4.49   0.35     0.37
fs, -40 C, 3.3 V                   14.36  15.21  0.29     0.30
fs, 85 C, 3.3 V                    10.13  14.76  0.44     0.46
ss, passives low, -40 C, 3.135 V   13.22  5.60   0.34     0.34
ss, passives low, 85 C, 3.135 V    14.36  5.41   0.56     0.56
ss, passives high, 85 C, 3.135 V   17.03  6.51   0.39     0.39
ff, passives low, 85 C, 3.135 V    8.61   8.61   0.34     0.36
ff, passives high, 85 C, 3.135 V   9.25   11.34  0.26     0.28
ff, passives high, -40 C, 3.465 V  12.46  10.29  0.19     0.20
================================== ====== ====== ======== ==========

6 Offset and mismatch
=====================

A DC sweep of inp up and down around inn with the kit's mismatch switched on
gave the input offset and any hysteresis. Over 200 samples at tt the offset
mean was -1.3 mV and its sigma 8.9 mV (9.4 mV over 100 samples at ss_cold,
9.7 mV at ff_hot). No sample showed hysteresis at the 0.2 mV step of the
sweep, so the cross-coupled loads do not latch.

The pair alone contributes 3.5 mV sigma. A sensitivity run that shifted the
threshold of one device at a time, weighted by the kit's mismatch cards,
attributes 8.2 mV to the four small load devices, 2.7 mV to the mirror diode
m7 and less than 2 mV to anything else. Load devices of twice the area bring
the total to about 7.3 mV, but they raise the supply shift of the delay at tt
to 1.0 to 1.3 ns and push the worst delay past 0.5 % of the period at ff_hot
or at the slow, passives low, 85 C crossing, so they were not taken. The offset moves both thresholds alike, about 9 mV one
sigma, which the oscillator does not see.

7 Design failures
=================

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

7.2 Trials that were not taken
------------------------------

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
three was taken, and the cell is as described in sections 1 and 5.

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

8 Open points
=============

The slow, passives low, 85 C, 3.135 V crossing gives 14.4 ns on the rising
edge, 0.56 % of its 2.56 us period, and is unmet. The fs, 85 C crossing
gives 0.46 % on its falling edge. Both come from the static offset of
section 7.3, and the third trial of section 7.4 shows that saturated legs
and a cascoded mirror bring every crossing to 0.39 % or less. That circuit still
needs its full-steering current held near the present one, for example by
narrower legs with the width of m8 set again, and it has not been tried.
It is not one of the locked corners. The offset and mismatch figures of
section 6 and the operating point of section 3 were taken with the earlier
sizing and have not been repeated. The total offset sigma was above the
5 mV aimed at for the input pair, although the pair's own share met it. No
extracted layout, no estimated wire load inside the cell and no noise run
has been made. The mismatch runs and the DC sweeps of section 7 were made
outside the sign-off flow and are not part of CI.
