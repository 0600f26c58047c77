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
(pg) carries the 1x, 8x, cascode bias and output legs only. The output leg
feeds an NMOS diode whose sinks carry the discharge, tilt and comparator bias
currents and the current of a second PMOS diode, which makes the charge
current. The tilt resistor R_t is made of the same res_high_po units as R and
carries one of the NMOS sinks from vrefh to vhi.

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

2.10 Cascoded stacks at the edge of saturation
-----------------------------------------------

One diode (mbn1, W 1 um, L 12 um) set vbn2 for the NMOS sink cascodes, for
the vbp sink and, through mbn2, for vbn. That left the drain-end unit of
every NMOS sink stack with |VDS| - VDSAT of +12 mV at ss_cold, -9 mV at tt
and -34 mV at ff_hot (margins bench), where 100 mV is required at ss_cold.
vbn (2.48 V at ss_cold) also stood above the source of mpc3, which was in
triode at every corner (-0.14 to -0.27 V, margins_core bench), and the second
diode's cascode mpdc had -0.11 V at ff_hot. Raising vbn2 for the sinks would
have raised vbn further, so the sinks now take a gate of their own, vbc, from
a narrow diode (mbc) fed by a copy of the vbp diode. vbn comes from an NMOS
diode on a pnp (mbn on qbn) and no longer from a stack of two NMOS diodes.
The vbp diode is wider (W 0.88 um), and mpdc and mpchc are narrower (W 10 um),
so their sources clear vgp2.

2.11 One vbn for hot and cold
-----------------------------

The first repair kept vbn on two NMOS diodes (W 2, L 8 under W 5, L 2). It
met 100 mV at ss_cold, but at ss, 85 C, 3.135 V with the passives low it left
mpc3 at -0.26 V (margins_core bench at that crossing). vbn fell only 1.3 mV/K
from ss_cold, while the source of mpc3 falls with the mirror's overdrive,
which grows with the current and the temperature. vbn must stay one pair
saturation voltage above e1 when cold and below the source of mpc3 when hot.
The pnp under mbn makes vbn fall 2.1 mV/K, close to e1 plus the VGS of mnc1.

2.12 Bias loop through vbc
--------------------------

A sink on vgn for the vbp branch made a loop of vbp, vbc and vgn, because
vbc is fed from vbp and the vgn diode is cascoded by vbc. After the
injectors released, vbp rose to 2 V, vbc fell to 0.6 V and the core current
rang for 6 us, so start-up took 20.2 us at ss_cold (startup bench). The vbp
sink now copies mbn on a pnp of its own (mbs on qbs) and depends on the mp3
leg alone. The start-up time at ss_cold is 19.0 us, up from 16.6 us before
the repair, because vbp still settles after the release of mij2.
