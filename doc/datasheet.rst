=========================================
tsense on-die temperature sensor
=========================================

1 Description
=============

tsense reports the die temperature of a SKY130 image-sensor chip as a count,
which the chip converts with a gain and an offset of its own. A delta-VBE
core makes a current proportional to absolute temperature, a relaxation
oscillator turns the current into a frequency, and a counter counts the
oscillator periods in a window of chip-clock cycles. The analog blocks run
from the 3.3 V rail with g5v0d10v5 devices, and the level shifter and the
counter run from the 1.8 V rail.

The core forces VT·ln8 across a res_high_po resistor R, so the charge current
is I = VT·ln8/R, and the oscillator runs at I/(2C·ΔV). Both poly resistors of
the kit rise with temperature, so the resistor is not nulled by a mix of
kinds. Instead a copy of the core current flows through a tilt resistor R_t,
made of the same units as R, from vrefh to the high threshold. The gap ΔV
then falls by 0.30 mV/K, which cancels the bow of R(T) in the count to
within 0.07 C on the kit's coefficients.

The core of the PTAT current is drawn in Magic, and the other blocks are
schematics. The figures of this datasheet come from ngspice runs in which
the drawn mirror, PTAT and legs leaves are simulated from their extracted
netlists (device and wiring capacitance, no wire resistance), and the
start-up leaf, the ramp, the comparator and the level shifter from their
schematic netlists with junction areas and estimated loads on their inner
nets. The routes between leaves carry the estimated loads of
spice/wires.spice, sized from the floor plan's distances. Each table
names the runs that made it and says which of the two it was. The figures of
sections 5.2 and 5.3 come from the real-number model of the core and
oscillator, and those of section 5.4 are estimates from .noise.

2 Blocks
========

The macro holds four blocks, listed in the following table.

==============  ==============================================================
Block           Contents
==============  ==============================================================
tsense_core     3x3 pnp array (1:8), cascoded NMOS pair in weak inversion,
                low-voltage cascoded PMOS mirror with the charge leg, R and
                R_t, cascode bias branches, NMOS diode and sinks, start-up
tsense_ramp     charge and discharge steering, 4.9 pF cap_mim_m3_1, threshold
                select, 4.0 pF decoupling of vhi
tsense_comp     continuous-time two-stage comparator with a swing-limited
                first stage and a 3.3 V output buffer
tsense_shift    thick-oxide inverter on the 1.8 V rail
==============  ==============================================================

The counter (tsense_counter) is synthesisable SystemVerilog. It synchronises
osc with two flops, counts its rising edges and loads the count at the end
of every window of WINDOW clock cycles (150,000 by default, 15 ms at 10 MHz).
It discards a window in which the oscillator stopped (section 3).

2.1 Drawn core
--------------

tsense_core is a hand-written SPICE parent of four leaves, each drawn by one
Magic Tcl script under layout/ from the kit's device generators. The leaves
are cut so that every row is read at ports or labelled nets, because an
extraction renumbers the devices. The loop is broken in its current path at
the mirror's diode, and r8 and e8 are nets of the parent. The leaves are
listed in the following table, with the figures of `signoff run
signoff/tsense_core.toml --only drc,lvs,pex` (DRC in KLayout and Magic, LVS
in netgen, wiring capacitance from Magic's extraction).

==============  ============================================  =========  =======
Leaf            Contents and matching                         Area um²   Wiring
==============  ============================================  =========  =======
tsense_mirror   1x, 8x (the loop diode), bias, output and      12,905     1,041 fF
                charge legs with their cascodes, one
                common-centroid row with dummies
tsense_ptat     3x3 pnp with the unit at the centre inside    16,492     464 fF
                a ring of dummies, common-centroid NMOS pair
                with cascodes, R and R_t as interleaved unit
                segments with dummies
tsense_start    injectors, sense device, followers and the    2,171      341 fF
                reset latch that every supply return sets
tsense_legs     common-centroid NMOS diode and sinks in       35,663     1,166 fF
                stacks of six units, cascode bias row
==============  ============================================  =========  =======

The four leaves take 67,231 um² and pass DRC and LVS. The picture below
shows them side by side (doc/tsense_core.png, made by `make plots` from the
built GDS).

.. image:: tsense_core.png
   :width: 100%

The sign-off extracts capacitance only. The wiring in series with R and R_t
is measured apart by `make rc`, which extracts the PTAT leaf with resistance
and compares R with R_t a unit, since both carry the same kit heads. R lies
0.030% above R_t a unit at tt (0.028% at ss_cold, 0.033% at ff_hot), and the
links of the extraction put about 8 Ohm of wiring in series with R (0.03%)
and about 8 Ohm with R_t (0.01%). The extraction also counts the kit
resistor's own head resistance a second time, about 0.7% of R, which the
kit's model already holds (core notes, section 4.1).

signoff/tsense.toml simulates the extracted mirror, PTAT and legs leaves in
every row of the macro. It keeps tsense_start a schematic, so that the
planted start-up fault, which patches its device list, reaches the
simulation. signoff/tsense_core.toml holds the locked start-up row of the
core alone with all four leaves extracted.

3 Ports
=======

The macro's ports are listed in the following table.

==========  =========  =======  ==============================================
Port        Direction  Level    Function
==========  =========  =======  ==============================================
vdda, vssa  supply     3.3 V    analog rail, 3.135 to 3.465 V
vddl        supply     1.8 V    rail of the level shifter and the counter
vrefl       input      0.80 V   low threshold from the chip's reference;
                                sources the 1 uA discharge current while the
                                capacitor charges, so its source impedance
                                must be 2 kOhm at most
vrefh       input      1.30 V   high threshold, 0.5 V above vrefl; sources
                                the 1 uA tilt current; source impedance
                                2 kOhm at most
osc         output     1.8 V    oscillator, about 149 to 388 kHz over the corners
==========  =========  =======  ==============================================

The default gain and offset of scripts/trim_default.tcl, and with them every
figure of the error before trim, assume a source impedance of exactly
2 kOhm at each reference, as every bench drives them. The 1 uA tilt current
alone drops about 2 mV across the source of vrefh, about 0.5% of the 414 mV
gap. A stiffer source therefore widens the gap and lowers the frequency,
and the reading before trim falls with it, by about 1.5 C at 27 C by that
calculation. The trim removes the difference.

The counter's ports are listed in the following table.

========  =========  =====  ===================================================
Port      Direction  Width  Function
========  =========  =====  ===================================================
clk       input      1      chip clock, 10 MHz
rst_n     input      1      asynchronous reset, active low
osc       input      1      the macro's osc output
count     output     16     rising osc edges in the last good window
valid     output     1      high for one clk cycle when count is renewed
stall     output     1      high for one clk cycle, in place of valid, when a
                            window is discarded
========  =========  =====  ===================================================

rst_n must be held low until 30 us after vdda has reached 3.135 V, and it
must be asserted again whenever vdda is cycled. The counter also checks the
oscillator itself. A window in which osc makes no transition for 64 clk
cycles (STALL) is discarded, so stall is asserted for one cycle in place of
valid and count keeps its last good value. The verdict is taken 64 cycles
after the window ends, so that a stop near the end is seen too. The first
strobe rises on the 150,065th clk edge after the release of rst_n, and the
later ones follow every 150,000 cycles. A stop shorter than 64 cycles is not
detected, and an oscillator that starts within 64 cycles of the release
would cost the first window a few counts without a stall strobe, so the rule
on rst_n stays.

4 Operating conditions
======================

The locked corners are given in the following table.

=========  =======  =========  ======  =======  =========
Corner     Devices  R and C    Temp    vdda     vddl
=========  =======  =========  ======  =======  =========
tt         tt       typical    27 C    3.3 V    1.8 V
ss_cold    ss       high       -40 C   3.135 V  1.6 V
ff_hot     ff       low        85 C    3.465 V  1.95 V
=========  =======  =========  ======  =======  =========

5 Characteristics
=================

The figures of the following table come from the last `signoff run
signoff/tsense.toml` before release, with the mirror, PTAT and legs leaves
extracted and the other leaves on their schematics with their estimated
loads, except where the source column says otherwise. The limits of the
first part are the specification's, and those of the second part the
project's own.

======================================================  ===========  ==============  ========  ========  =========  =========
Row                                                     Limit        tt              ss_cold   ff_hot    Source     Bench
======================================================  ===========  ==============  ========  ========  =========  =========
Error after a two-point trim                            2.0 C        0.160 C         0.152 C   0.173 C   extracted  trim
Error after a one-point gain trim at 27 C (stretch)     3.0 C        0.151 C         0.169 C   0.266 C   extracted  trim
Error before trim, 27 C, 3 sigma                        10 C         -8.07/+6.48 C   no row    no row    extracted  untrimmed
Core mirror ratio sigma                                 0.5%         0.266%          no row    no row    extracted  mirrors
Charge mirror ratio sigma                               0.5%         0.256%          no row    no row    extracted  mirrors
Discharge mirror ratio sigma                            0.5%         0.259%          no row    no row    extracted  mirrors
Supply sensitivity at 27 C                              0.5 C        0.027 C         0.042 C   0.012 C   extracted  supply
Analog supply current at 27 C                           30 uA        26.0 uA         no row    no row    extracted  current
Start-up after a 10 us ramp, core current in the macro  20 us        16.53 us        17.50 us  14.24 us  extracted  startup
Start-up after a 10 us ramp, core current, core alone   20 us        16.75 us        17.75 us  14.87 us  extracted  startup
Core loop gain, peak                                    0.8          0.555           0.551     0.559     extracted  loop
Oscillator frequency at 27 C                            200-300 kHz  244.2 kHz       no row    no row    extracted  whole
Count against frequency times window                    1 LSB        0.23 LSB        0.91 LSB  0.43 LSB  extracted  whole
Model frequency against transistors                     0.2%         0.045%          0.039%    0.081%    extracted  model
Period spread, whole bench                              0.02%        0.0031%         0.0013%   0.0014%   extracted  whole
Period spread, trim bench                               0.02%        0.0041%         0.0028%   0.0037%   extracted  trim
Counted edges against osc crossings                     0            0               0         0         extracted  whole
Default reading's drift at 27 C                         0.1 C        0.00 C          no row    no row    extracted  trim
Restart, vdda off 2, 3, 4, 4.5, 5, 6, 10 or 20 us       20 us        16.28 us        17.12 us  14.95 us  extracted  restart
Start with na charged to 1.2 to 2.0 V, core current     20 us        9.60 us         9.72 us   9.15 us   extracted  charged
======================================================  ===========  ==============  ========  ========  =========  =========

The start-up and restart rows give the time from the start of the ramp
until the core current (the drop across R) stays within 1% of its final
value. The oscillator's frequency settles later, as the tilt current
settles after the core, and the rst_n rule of section 3 covers both. The
one-point trim sets the gain at 27 C and keeps the default offset of
scripts/trim_default.tcl.

The start-up of the core alone comes from `signoff sim
signoff/tsense_core.toml startup --corner CORNER`, with all four leaves of
the core extracted. The error before trim uses the default gain and offset
in scripts/trim_default.tcl, which are the two-point coefficients of the
transistors at tt with 2 kOhm at each reference (section 3). Its row takes
100 fixed-seed samples (mean -0.79 C and sigma 2.43 C), and the 300-sample
record of section 6.3 gives the distribution.
The count row compares the counter's result in the second
and third 400-cycle windows of the run with the oscillator frequency times
that window. Any result is then within 1 LSB unless an edge is lost or
counted twice, which the row of counted edges checks directly against the
crossings of osc in the waveform. Every frequency is taken over whole
periods after the core and the legs have settled, and the period spread is
the range of those periods over their mean.

The restart row lets the macro settle, drops vdda to 0 V in 1 us, holds it
there for 2, 3, 4, 4.5, 5, 6, 10 or 20 us and ramps it back in 10 us, and
gives the worst of the eight, timed from the start of the return. Every
return sets the start-up leaf's reset latch, so the core restarts from zero
and the eight times at a corner lie within 0.1 us of each other. The charged
row starts the macro with vdda up, pg and vbp at vdda and na at 1.2, 1.6 or
2.0 V. Both are the project's own rows (core notes, sections 2.33 and 2.34).

The oscillator frequency of the trim bench at the nine temperatures is
given in the following table, in kHz (`signoff sim signoff/tsense.toml trim
--corner CORNER`, extracted).

=========  =======  =======  =======  =======  =======  =======  =======  =======  =======
Corner     -40 C    -24.4    -8.75    6.88     22.5     38.1     53.8     69.4     85 C
=========  =======  =======  =======  =======  =======  =======  =======  =======  =======
tt         186.24   199.70   213.21   226.76   240.33   253.92   267.51   281.09   294.66
ss_cold    147.69   158.35   169.04   179.77   190.52   201.27   212.03   222.78   233.52
ff_hot     243.54   261.17   278.87   296.62   314.41   332.22   350.03   367.84   385.63
=========  =======  =======  =======  =======  =======  =======  =======  =======  =======

With the default window of 15 ms, the slope between -40 and -24.4 C at
ss_cold gives 10.2 counts per kelvin, 0.098 C a count, the coarsest step of
the three corners. At tt and 27 C the step is 0.078 C a count. This is a
calculation on the trim bench's frequencies, and section 5.3 gives the same
step from the model at every degree.

5.1 Counter and flow
--------------------

The counter's rows are given in the following table. The logic bench runs
the RTL with the real-number model in Icarus, and the flow runs the counter
through the stock OpenROAD flow of the sky130hd platform at 10 MHz and times
the routed design with OpenSTA at each Liberty corner with a 5% derate
(flow notes). Neither run depends on the analog corner.

=====================================  =====  ========  ==================  =====
Row                                    Limit  Figure    Source              Bench
=====================================  =====  ========  ==================  =====
Failed checks of the counter bench     0      0         RTL and model       logic
Unknown outputs in the reset test      0      0         RTL                 logic
Routing, DRC and antenna violations    0      0         routed layout       flow
Setup slack, slow (ss, -40 C, 1.60 V)  0 ns   3.67 ns   routed layout       flow
Hold slack, slow                       0 ns   0.62 ns   routed layout       flow
Setup slack, fast (ff, 100 C, 1.95 V)  0 ns   4.61 ns   routed layout       flow
Hold slack, fast                       0 ns   0.18 ns   routed layout       flow
=====================================  =====  ========  ==================  =====

The figures come from the last `signoff run signoff/tsense.toml`, with the
counter's stall rule in place. The counter bench checks the count against the
model's frequency at nine temperatures with the full window, the reading
after a two-point trim, an edge on a window boundary at 20 phases, a 9.973
MHz clock and the rail sequences of section 3. The reset test holds rst_n
low from time zero with clk and osc running and with both held still.

5.2 Model
---------

The real-number model (rtl/tsense_model.sv) computes the period from the
core current I = VT·ln(N)/R(T), the legs as ratios of I, the gap ΔV = (vrefh
- vrefl) - I_t·R_t(T), the capacitor C and the comparator's two edge delays
t_r and t_f. Each ramp runs one delay past its threshold, and each edge
leaves a small charge q on the capacitor, so the period is::

  T = (ΔV + S_d·t_f - q_f/C)/S_c + t_r + (ΔV + S_c·t_r + q_r/C)/S_d + t_f

with the slopes S_c = I_chg/C and S_d = I_dis/C. The model bench fits every
coefficient at the corner that it is given. A DC sweep of the core from -40
to 85 C, with its legs held at 1.0 V, icmp loaded by the comparator and the
start-up leaf left out (released, it adds only leakage), gives R(T),
ln(N), the leg ratios and R_t(T) with the 2 kOhm source of vrefh. The
oscillator alone, fed by ideal copies of the fitted leg currents and
thresholds at five temperatures, gives C, the delays and the edge charges
from lines fitted to its ramps. The bench then runs the model in Icarus and
the whole macro in ngspice at -40, 27 and 85 C. No parameter is read from a
committed file. The following table gives the last run (`signoff sim
signoff/tsense.toml model --corner CORNER`, the core's mirror, PTAT and legs
leaves extracted), in kHz.

=========  ================  ================  ================  ========
Corner     -40 C             27 C              85 C              Worst
           model / trans.    model / trans.    model / trans.
=========  ================  ================  ================  ========
tt         186.32 / 186.24   244.30 / 244.24   294.65 / 294.66   0.045%
ss_cold    147.71 / 147.69   193.60 / 193.62   233.43 / 233.52   0.039%
ff_hot     243.73 / 243.54   319.75 / 319.54   385.76 / 385.63   0.081%
=========  ================  ================  ================  ========

At 27 C the fits give a core current of 2.026, 1.796 and 2.353 uA, a
capacitor of 4.951, 5.535 and 4.395 pF and a gap of 413.8, 414.1 and
413.5 mV at tt, ss_cold and ff_hot. The delays and edge charges measured on
the oscillator's own waveforms add up to its period within 0.0001%.

5.3 Full transfer
-----------------

`make records` fits the model at every corner with the model bench and runs
it with tsense_counter in Icarus every 1 C from -40 to 85 C, one full 15 ms
window at each temperature. The chip's two-point trim is taken on the counts
at -40 and 85 C. The following table gives the last run, which comes from
the model. The error includes the step of the count, and no temperature
failed the specification's 2.0 C.

=========  =============  ===========  ===============  ============
Corner     Worst error    Where        Largest step     Counts
=========  =============  ===========  ===============  ============
tt         -0.231 C       -7 C         0.078 C a count  2795 - 4420
ss_cold    -0.217 C       -1 C         0.098 C a count  2216 - 3502
ff_hot     -0.183 C       -12 C        0.059 C a count  3656 - 5786
=========  =============  ===========  ===============  ============

The plots below were drawn by scripts/plots.tcl, as `make plots` draws
them, from `make records` and from the trim and untrimmed runs of the last
sign-off run. The first gives the error after a two-point trim, as lines
from the model's frequency (without the count's step) and as points from
the transistors of the trim bench at the nine temperatures. The second
gives the frequency, and the third the spread of the error before trim over
the 100 fixed-seed samples of the untrimmed row at tt (extracted).

.. image:: trim_error.png
   :width: 80%

.. image:: frequency.png
   :width: 80%

.. image:: untrimmed.png
   :width: 80%

5.4 Noise
---------

ngspice has no periodic noise analysis, so the noise of a reading is an
estimate from .noise runs about the held operating point of the core and the
comparator (benches/noise.sp, doc/notes/noise.rst). The core's noise is
weighted with the response of one 15 ms window, the noise near the
harmonics of f is folded down, and the comparator's wideband noise is added
at each crossing. The following table gives the estimate (`signoff sim
signoff/tsense.toml noise --corner CORNER`, mirror, PTAT and legs extracted).

===========================================  ========  ========  ========
Estimate, rms                                tt        ss_cold   ff_hot
===========================================  ========  ========  ========
Relative frequency noise of one window       201 ppm   243 ppm   173 ppm
One reading                                  0.056 C   0.053 C   0.058 C
===========================================  ========  ========  ========

At ss_cold the bench's DC sweep of temperature about the held operating
point gave a falling frequency, from an operating point in a wrong state at
one end of the sweep, and its post now fails on such a slope. The reading
there divides the bench's frequency noise by the slope of the trim bench's
frequencies between -40 and -24.4 C at ss_cold (4,620 ppm/K), which is a
calculation, not a run of the noise bench.

The flicker noise of the pnp array sets nearly all of it, so the estimate
grows with every decade by which its lower frequency bound (0.1 Hz) is
lowered. One reading's
noise is about the step of one count.

6 Verification
==============

6.1 Sign-off
------------

CI runs `signoff run` on every configuration in signoff/. These are
signoff/tsense.toml (every row of the macro, the project's own rows on the
period spread, the counted edges and the default's drift, the model, the
counter's benches and flow, three planted faults) and
signoff/tsense_core.toml (DRC, LVS and extraction of the four leaves, the
core's start-up row and the layout fault). The four planted faults are given
in the following table.

======================  ==========================================  ===============
Fault                   Slip                                        Caught by
======================  ==========================================  ===============
startup_disconnected    the start-up injectors' gates tied to vssa  startup
dump_diode_long         the ramp's charge dump diode drawn at       model_agreement
                        W 0.5, L 20 in place of W 1, L 6
counter_boundary_twice  an osc edge on a window's last cycle        logic_bench
                        counted in both windows
layout_emitter_open     one ring pnp's emitter left off the e8      LVS
                        strap of layout/tsense_ptat.tcl
======================  ==========================================  ===============

signoff/pending lists every row that is not met and every part that is not
built, and CI prints it.

6.2 Crossings
-------------

`make crossings` runs crossings/crossings.toml, which simulates every leaf from
its schematic, with the estimated wire loads of the schematic leaves, at the
locked corners and at the crossings that the ranges allow. CI does not run
it. Its verdict is SIGNOFF FAIL with every row met on the schematic, because
the configuration keys no layout. The following table gives the last runs
of its benches. The columns are the larger
comparator edge delay at 3.135, 3.3 and 3.465 V as a share of the period,
the core's peak loop gain, the start-up of the core alone and of the macro,
and the least saturation margin of the legs, of the mirror and PTAT leaves
and of the comparator. In the case column, high and low name the passives.
The start-up columns come from `signoff sim crossings/crossings.toml startup
core_startup` and the loop column from the same command with the loop bench.
The other columns come from a run made before the start-up leaf had its
reset devices, and were not run again.

========================  ======  ======  =======  =======  =======  =======  =======
Case                      Comp    Loop    Core     Macro    Legs     Core     Comp
                          %       gain    us       us       V        V        V
========================  ======  ======  =======  =======  =======  =======  =======
tt, 27 C, 3.3 V           0.37    0.555   16.18    16.18    0.152    0.128    0.184
ss, high, -40 C, 3.135 V  0.36    0.551   17.20    17.23    0.148    0.105    0.105
ff, low, 85 C, 3.465 V    0.45    0.559   14.06    14.07    0.133    0.153    0.059
ss, low, -40 C, 3.135 V   0.42    0.556   16.12    16.12    0.165    0.118    0.118
ss, low, 85 C, 3.135 V    0.47    0.560   15.65    15.67    0.051    0.032    0.042
ss, high, 85 C, 3.135 V   0.37    0.553   17.30    17.30    0.129    0.145    0.160
ff, low, 85 C, 3.135 V    0.45    0.559   13.97    13.98    0.136    0.153    0.072
ff, high, 85 C, 3.135 V   0.36    0.553   16.12    16.13    0.131    0.132    0.138
ff, high, -40 C, 3.465 V  0.31    0.551   15.77    15.79    0.098    0.097    0.163
sf, -40 C, 3.3 V          0.32    0.553   15.69    15.69    0.115    0.107    0.135
sf, 85 C, 3.3 V           0.36    0.555   14.20    14.21    0.151    0.148    0.078
fs, -40 C, 3.3 V          0.40    0.553   16.13    16.13    0.139    0.105    0.084
fs, 85 C, 3.3 V           0.42    0.556   16.64    16.64    0.123    0.147    0.018
========================  ======  ======  =======  =======  =======  =======  =======

Every case meets its limit. The worst comparator delay is 0.47% of the
period at ss, low passives, 85 C, 3.135 V. The margins meet 0.1 V at the
locked corners and at ss, -40 C, passives low, and stay positive at every
other case, the least being the comparator's input cascode at fs, 85 C
(18 mV). The charge ratio without mismatch lies between 0.4975 and 0.5001,
and the discharge ratio between 0.4998 and 0.5002.

6.3 Mismatch records
--------------------

The mirror ratio sigmas with the mirror and legs leaves extracted are given
in the following table (`signoff sim signoff/tsense.toml mirrors --corner
CORNER --samples N`). The specification's rows are judged at tt with 30
samples, and the records at ss_cold hold the charge and discharge ratios to
0.45%. The rows at tt with 30 samples come from the last sign-off run. The
other rows were run before the start-up leaf gained its reset devices, which
move the fixed-seed draws of the legs, and were not run again.

=======================  ========  ========  =========
Corner and samples       Core      Charge    Discharge
=======================  ========  ========  =========
tt, 30 (the rows)        0.266%    0.256%    0.259%
tt, 300                  0.257%    0.259%    0.286%
ss_cold, 30              0.363%    0.347%    0.404%
ss_cold, 300             0.351%    0.354%    0.393%
=======================  ========  ========  =========

The row of the error before trim takes 100 fixed-seed samples at tt, and
the last sign-off run gives a mean of -0.79 C and a sigma of 2.43 C, so
-8.07 and +6.48 C at three sigma against 10 C, with samples from -7.16 to
+6.04 C (extracted). The untrimmed bench with 300 fixed-seed samples at tt
(`make untrimmed-300`, which runs `signoff sim signoff/tsense.toml untrimmed
--corner tt --samples 300`, extracted) gave a mean of -0.77 C and a sigma of
2.46 C, so -8.16 and +6.61 C at three sigma, with samples from -8.51 to
+6.75 C. It was run before the start-up leaf gained its reset latch (core
notes, section 2.34) and not run again. Any device added ahead of the legs
moves the fixed-seed draws of every later device, so the row's figure moves
with such a change even where the circuit's spread does not. At this sigma
the three-sigma end of 100 samples has a standard error of about 0.6 C.

Runs of 30 fixed seeds on the start-up leaf before its reset latch
(extracted), with the mismatch of one group of devices on at a time
(comparator notes, section 7.10), gave sigmas of 1.57 C for the core
mirror, 1.41 C for the pair, 1.01 C for R and R_t, 0.99 C for the
comparator and 0.57 C for the pnp array, and less for the rest. Only the
comparator's share is one-sided: in the lowest sample the mismatch of its
cross-coupled loads doubles both edge delays and gives -5.31 C of the
-8.51 C. Cross-coupled loads at a lower ratio shrink that tail, but gave
the oscillator extra edges at ss_cold, and the comparator keeps its ratio
of 0.9.

6.4 Not run
-----------

The noise figures are estimates from .noise, and no transient run checks
them. The noise bench feeds no row, so CI does not run it, and its figures
come from `signoff sim`. The ramp, the comparator and the level shifter
are not drawn, so their inner loads are estimates. The sign-off extracts
capacitance only, and the wiring in series with R and R_t comes from `make
rc`, outside CI. The comparator's offset and mismatch runs (comparator
notes, section 6) were made on an earlier cell and not repeated; its share
of the error before trim was run at tt only (comparator notes, section
7.10). Antenna and density rules were not run on the analog leaves. The
flow's own KLayout DRC and LVS of the counter were not run. The full
transfer of section 5.3 comes from the model, not from transistors. The
restart row returns vdda in 10 us only, and no slower return ramp was run
against the start-up leaf's reset latch.
