========================
tsense_model design notes
========================

1 Design
========

tsense_model is a real-number SystemVerilog model of the core and the
oscillator. Its input is the die temperature, and it drives osc with the
charge and discharge half periods of the transistor circuit, so the counter
and the trim can be run across the whole range in Icarus. The period follows
from the core current I = VT·ln(N)/R(T), the legs as ratios of I, the gap
ΔV = (vrefh - vrefl) - I_t·R_t(T), the capacitor and the comparator. Each
ramp runs one comparator delay past its threshold, and each steering edge
leaves a small charge on the capacitor, so the next ramp starts that far
beyond the other threshold. Every coefficient is a polynomial in T - 300.15 K
of order two at most (the capacitor of order one). osc stops low when the
power input falls and starts T_START after it rises.

The ports are listed in the following table.

=======  =========  ===================================================
Port     Direction  Function
=======  =========  ===================================================
temp_c   input      die temperature in C, a real
power    input      high while the analog rail is up
osc      output     high while the capacitor charges, as the macro's osc
freq_hz  output     frequency of the equations, a real
=======  =========  ===================================================

The parameter defaults are the fit at tt. The model bench and the full
transfer replace them with the fit of their own corner through a defparam
file that the model bench writes into its run folder
(parameters.vh), so no committed file carries fitted values into a figure.

2 Model bench
=============

scripts/model.tcl is the command bench of the model_agreement row. At the
corner that signoff gives it, it runs three kinds of block simulation and
then the comparison, all in its run folder.

========================  ============================================  ===========
Run                       What it gives                                 Fit
========================  ============================================  ===========
core, DC from -40 to 85   R(T) from the drop on R over the 8x branch's  quadratic
C in steps of 5 K         current, ln(N), the leg ratios against the
                          model's I, R_t(T) with the 2 kOhm source
oscillator on ideal legs  C from both slopes, the delays from the       C linear,
at five temperatures      lines' threshold crossings to sel's mid-rail  the rest
                          crossing, the edge charges from the step      quadratic
                          between the lines at that crossing
model in Icarus           the frequency from osc over eight periods     none
whole macro at -40, 27    the frequency after settling (measure.tcl)    none
and 85 C
========================  ============================================  ===========

The core run places the four core leaves as tsense_core does, with an
ammeter between the mirror's loop gate and the PTAT leaf's 8x drain, since
the core current has no port. The legs are held at 1.0 V, the middle of the
ramp, and the comparator loads icmp. The oscillator run uses the tsense_osc
level of spice/tsense.spice, with its wire loads, fed by ideal current
sources at the fitted leg currents and by an ideal resistor and sink that
give the fitted vhi. It checks that the fitted terms add up to the run's own
period. The figures are freq_error_pct (the row), the frequencies of the
model and of the transistors and their error at each temperature, and the
check of the oscillator run.

3 Results
=========

The last runs are in section 5.2 of the datasheet. The worst agreement is
0.022%, 0.041% and 0.040% at tt, ss_cold and ff_hot (`signoff sim
signoff/tsense.toml model --corner tt,ss_cold,ff_hot`), and the fitted terms
add up to the oscillator run's period within 0.003%.

4 Notes
=======

4.1 Comparator bias reversed in the oscillator run
--------------------------------------------------

The first oscillator run took the comparator's bias from the core run with
the ammeter's sign, so the ideal source pushed current into icmp and the
comparator stayed off. vcap ran down through vrefl to -0.56 V, and the bench
found no turnaround. The bias current is now read as the current that flows
from the comparator into the legs.

4.2 Oscillator run started at its threshold
-------------------------------------------

The oscillator run started with vcap at vrefl, where the comparator sits at
its trip point. It now starts 0.1 V above vrefl, from where either state of
sel leads into the normal cycle.

4.3 Planted model fault
-----------------------

The fault had to move a figure that the block runs leave out. A slip of the
charge dump diode moves the charge leg's node at each steering edge, and the
ideal legs of the oscillator run do not have that node. W 1, L 0.5 took the
error at tt from 0.022% to 0.18% and W 1, L 20 to 0.27%, both too close to
the row's 0.2%. L 60 lies outside the kit's device bins, and ngspice found no
model. W 0.5, L 20 took it to 0.46%, 4.1% and 0.45% at tt, ss_cold and
ff_hot, and that slip is tests/faults/dump_diode_long.patch.
