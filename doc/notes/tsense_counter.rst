==============
tsense_counter
==============

1 Design
========

The counter measures the oscillator frequency against the 10 MHz chip clock.
It counts the rising edges of osc over a window of WINDOW clock cycles and
holds the total at the end of the window. The windows follow each other
without a gap from the release of reset, so the count is
f_osc x WINDOW / f_clk.

osc is asynchronous to clk. It passes through a two-flop synchroniser, and a
third flop gives the edge detector its previous sample. A rising edge found
on the last cycle of a window is added to the count of that window, and the
edge counter of the next window starts from zero, so no edge is lost or
counted twice at a boundary.

A window is only reported if the oscillator ran through all of it. A stall
detector counts the clk cycles since the last transition of the synchronised
osc (either edge), and it stops at STALL. A window in which the detector
reaches STALL is spoiled. Because a stop in the last STALL cycles of a
window reaches STALL only in the next one, the verdict on a window is taken
STALL cycles after its end, and it also counts the stall state of those
cycles. A good window loads count and asserts valid for one cycle. A
spoiled window asserts stall for one cycle instead and leaves count as it
was. The longest half period of osc is about 34 cycles (148 kHz), so a
running oscillator never reaches the default STALL of 64.

2 Ports
=======

The ports are listed in the following table.

========  =========  =====  ==================================================
Port      Direction  Width  Function
========  =========  =====  ==================================================
clk       input      1      chip clock, 10 MHz
rst_n     input      1      asynchronous reset, active low
osc       input      1      oscillator, 1.8 V, 150 to 400 kHz, any phase
count     output     16     rising osc edges in the last good window
valid     output     1      high for one clk cycle when count is renewed
stall     output     1      high for one clk cycle when a spoiled window ends
                            in place of valid
========  =========  =====  ==================================================

The parameters are given in the following table.

========  ========  ===========================================================
Name      Default   Function
========  ========  ===========================================================
WINDOW    150000    window length in clk cycles (15 ms), STALL + 2 to 262144
STALL     64        clk cycles without an osc transition that spoil a window
========  ========  ===========================================================

3 Registers
===========

Every register is reset by rst_n to the value in the following table, so no
output is unknown after reset. The widths are those of the default
parameters.

============  ==========  ======  ==========================================
Register      Width       Reset   Function
============  ==========  ======  ==========================================
osc_sync      3           all 1   synchroniser (bits 0, 1) and previous sample
quiet         7           0       clk cycles since the last osc transition,
                                  held at STALL
window_count  18          0       clk cycles into the current window
edge_count    16          0       osc edges in the current window
spoiled       1           0       quiet has reached STALL in this window
held_count    16          0       result of the last window, awaiting its
                                  verdict
held_spoiled  1           0       the last window was spoiled
pending       1           0       a verdict is due at cycle STALL
count         16          0       result of the last good window
valid         1           0       result strobe
stall         1           0       spoiled window strobe
============  ==========  ======  ==========================================

The synchroniser resets to ones because a chain reset to zeros would show a
false rising edge when osc is high at the release of rst_n. With ones, the
first count after reset holds exactly the edges that arrived in its window.

4 Timing
========

The first valid or stall strobe rises on the clk edge WINDOW + STALL + 1
after the release of rst_n, and later strobes are exactly WINDOW cycles
apart. Each half period of osc must last at least two clk cycles for the
synchroniser to see it, which holds with a wide margin at 400 kHz (1.25 us
against 200 ns). The 16-bit count wraps above 65535 edges, which would need
more than 4.3 MHz in the default window, far above the oscillator range.

A stop of the oscillator shorter than STALL cycles is not seen. The stall
detector starts from zero at the release of rst_n, so an oscillator that is
still at the release and starts within STALL cycles of it costs the first
window up to STALL cycles of edges without a stall strobe. The rule on rst_n
in section 3 of the datasheet keeps that case out of normal operation.

5 Build
=======

``make rtl`` compiles the module with Icarus Verilog into two files under
build/rtl. The file tsense_counter.vvp has the default window, and
tsense_counter_short.vvp has WINDOW = 400 (40 us) for transient benches with
transistors, which cannot run for 15 ms. Both keep STALL = 64. The whole
macro bench (benches/whole.sp) runs 20 cycles past the first strobe, to
72.4 us.

6 Self-checking bench
=====================

benches/counter_tb.sv runs the counter with the default window on the osc
output of the real-number model (rtl/tsense_model.sv, default parameters),
and a second counter with a window of 400 cycles on a square wave from the
bench. A window is clean when the model's oscillator runs at every clk edge
of it, that is when power is high and the model's start-up time has passed
since power rose. Every valid or stall strobe judges the oldest window that
has ended. A valid window must be clean and hold a count within 1 LSB of
freq_hz x WINDOW / f_clk, a stalled window must not be clean, and a window
must get its strobe within 256 cycles of its end. Every failed check adds to
the failure count and prints a FAIL line with its case. The cases are given
in the following table.

=============================  ===============================================
Case                           Stimulus and check
=============================  ===============================================
temperature sweep              nine temperatures from -40 to 85 C, 10 MHz,
                               one window each after a reset
two-point trim                 gain and offset from the counts at -40 and
                               85 C; each reading within 1 LSB's worth of the
                               model's frequency under the same trim, and
                               within the specification's 2.0 C of the
                               temperature
window boundary                bench osc of 20 cycles, released at each of
                               its 20 phases; every window after the first
                               holds exactly 20 edges, the first 19 or 20
odd clock                      9.973 MHz at -40, 22.5 and 85 C, two windows
                               each
oscillator up late             rst_n released with power low; the oscillator
                               starts in the middle of the first window, 30
                               cycles before its end, and 30 cycles after it
rail cycled                    power falls while rst_n stays high: for 1 ms
                               in the second window, 30 cycles before the end
                               of the second window for 200 us, and through
                               the whole third window
=============================  ===============================================

benches/reset_tb.sv holds rst_n low from time zero for 2 us. In one case clk
and osc toggle throughout; in the other both stay low through reset and
only clk starts after the release. Every output bit of both counters is
sampled every 50 ns from 75 ns, after the first clk edge, to 140 us, three
windows past the release, and each x or z bit is counted.

scripts/logic.tcl compiles both benches with iverilog -g2012 into the run
folder, runs them with vvp and prints failures and reset_unknowns. It fails
when a compile or a run fails, or when a result line is missing, garbled,
repeated or at odds with the FAIL lines. tests/logic.test covers the
parsing.

The figures of `signoff sim signoff/tsense.toml logic --corner tt` are given
in the following table.

====================  ======  ================================================
Figure                Value   Remark
====================  ======  ================================================
logic.failures        7       the two-point trim against the temperature, at
                              the seven inner temperatures
logic.reset_unknowns  0       5600 samples
====================  ======  ================================================

Every count is within 1 LSB of the model's frequency times the window, the
boundary and odd clock cases pass, and every window spoiled by the rail is
stalled. The seven failures come from the model and not from the counter.
With its default parameters the model's frequency bows by 5.0 C at 22.5 C
after a two-point trim, against the specification's 2.0 C. The resistor
coefficients of the model (R_TC1 and R_T_TC1 of 1.6e-3/K, R_TC2 and R_T_TC2
of 2.0e-6/K²) are about three times those that the resistors bench gives
for res_high_po (design review, section 2.1). With those, the same
equations bow by 0.30 C, by a calculation outside the bench. The counts and
readings of that run are given in the following table.

=========  ======  ==========  ===========  ===========
Temp C     Count   Expected    Reading C    Model C
=========  ======  ==========  ===========  ===========
-40.000    3025    3025.367
-24.375    3185    3185.464    -22.127      -22.075
-8.750     3339    3339.510    -4.924       -4.867
6.875      3487    3487.605    11.609       11.676
22.500     3630    3629.878    27.583       27.569
38.125     3767    3766.486    42.887       42.829
53.750     3897    3897.611    57.408       57.477
69.375     4023    4023.452    71.483       71.534
85.000     4144    4144.224
=========  ======  ==========  ===========  ===========

The bench runs for about 100 s on one core. Outside the project's flow,
Yosys (read_slang and synth) maps the counter to 81 flops.

The planted fault tests/faults/counter_boundary_twice.patch starts the edge
count of a window with the edge seen on the last cycle of the one before,
so that edge is counted in both. Applied to a copy, it raised the failures
of the logic bench from 7 to 9. The boundary case at phase 4 read 21 edges
in windows 1 and 2 against 20. The row logic_bench already fails without
the fault, through the model's bow, so the sign-off check of the fault
cannot show the catch until the model's coefficients are mended.

7 Cosimulation bench
====================

The bench cosim runs the short-window counter inside ngspice through the
XSPICE d_cosim model with Icarus. Ideal 1.8 V pulse sources drive clk
(10 MHz, 1 ns edges, 50 Ohm series) and osc (250 kHz, 20 ns edges), and
rst_n is low for the first 1 us. The inputs reach the counter through
adc_bridge instances, and count, valid and stall come back through
dac_bridge instances at 1.8 V. The port vectors of the d_cosim instance
follow the order of the module's ports. The code is read 50 ns after the
last rising edge of valid, in the middle of the strobe, where the bridges
have settled. The measure on valid fails when no strobe occurs, which voids
the run.

Both adc_bridge thresholds are set to 0.9 V. A bridge with a band between
its thresholds gives X while the input ramps through it, and an X sampled
from osc spreads through the edge counter into count.

The figures of the bench at each corner are given in the following table.

=========  ========  =========  ===============  ==============
Corner     count     expected   count_error_lsb  last strobe
=========  ========  =========  ===============  ==============
tt         10        10         0                127.4 us
ss_cold    10        10         0                127.4 us
ff_hot     10        10         0                127.4 us
=========  ========  =========  ===============  ==============

The bench has no transistors and its sources are fixed at 1.8 V, so the
corners differ only in name.

8 Design failures
=================

8.1 Expected count not visible to the control block
---------------------------------------------------

The first cosim run at tt computed expected with a .meas param line. ngspice
printed the value but made no vector of it for the .control block, so
count_error_lsb failed with "no such variable". The value is now passed
with .csparam, which the control block can read.

8.2 Unknown count with slow osc edges
-------------------------------------

A trial copy of the cosim bench at tt, with adc_bridge thresholds of 0.6 and
1.2 V and osc edges slowed to 200 ns, returned count = 0 against 10
expected. The bridge gave X inside the band, a clk edge sampled it, and the
X reached count, which the dac_bridge drove to mid-rail. Both thresholds are
now at 0.9 V, and the whole-circuit bench must keep a single threshold for
the edges of tsense_shift.

8.3 Stop at the end of a window reported valid
----------------------------------------------

The first stall rule took the verdict on the last cycle of the window. In
the self-checking bench, with power falling 30 cycles before the end of the
second window, that window was marked valid with a count of 3669 against
3669.8 expected, because the detector had not yet reached STALL. The count
was still within 1 LSB, so only the check on clean windows caught it. The
verdict now waits STALL cycles into the next window and counts the stall
state of those cycles too. The first strobe comes STALL cycles later, so
the whole macro bench was lengthened from 68 to 72.4 us. There, `signoff
sim signoff/tsense.toml whole --corner tt` gave a count of 10 against 9.83
expected (0.17 LSB) at 245.79 kHz, with the drawn mirror, PTAT and legs
leaves extracted and the other blocks on their schematics.

8.4 False unknowns in the bench
-------------------------------

The first full bench run reported count, valid or stall unknown at every
strobe from the odd clock case on, while the printed values held no x.
Icarus Verilog 13 returned 1 from $isunknown on the concatenation
{count, valid, stall} for known values. Both benches now count x and z bits
with $countbits.
