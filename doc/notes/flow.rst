===================
Flow design notes
===================

1 Design
========

The counter is placed and routed by the stock OpenROAD flow scripts of the
sky130hd platform. One script, flow/flow.tcl, is run as ``tclsh
flow/flow.tcl`` from the project's root. It writes a config.mk for
tsense_counter into its run folder (SIGNOFF_DIR under signoff, build/flow
otherwise) and runs ``make -C $FLOW_HOME DESIGN_CONFIG=... WORK_HOME=...
NUM_CORES=2 finish``, with WORK_HOME in the same folder. Every file and
folder under FLOW_HOME is compared before and after the run, and any change
there fails it. The routed design is then timed once at the slow and once
at the fast Liberty corner, and the script prints the figures of section 4.
The flow bench of signoff/tsense.toml runs the same command, and so does
``make flow``.

The configuration that the script writes is given in the following table.

=================  ========================  =================================
Variable           Value                     Note
=================  ========================  =================================
DESIGN_NAME        tsense_counter
VERILOG_FILES      rtl/tsense_counter.sv     read by the flow's default Yosys
                                             front end
SDC_FILE           flow/tsense_counter.sdc
CORE_UTILIZATION   30                        a die of 88.8 um square
PLACE_DENSITY      0.60                      the platform's default
CORNERS            slow fast                 the flow repairs both corners
SLOW_LIB_FILES     ss_n40C_1v60
FAST_LIB_FILES     ff_100C_1v95
HOLD_SLACK_MARGIN  0.1 ns
=================  ========================  =================================

The two Liberty files are those of the counter rail at the locked ss_cold
(1.6 V, -40 C) and ff_hot (1.95 V, 85 C) corners. At these voltages the
kit's cells are slower cold than hot at ss and faster hot than cold at ff.
The rise delay of inv_1 at its smallest load and slew is 38.2 ps in ss_n40C_1v60
against 30.9 ps in ss_100C_1v60, and 14.0 ps in ff_100C_1v95 against
15.2 ps in ff_n40C_1v95 (read from the kit's tables). The fast file is
100 C, which is beyond ff_hot and therefore faster, so its hold figures
are the more pessimistic.

2 Constraints
=============

flow/tsense_counter.sdc is read by the flow and by both timing runs.
Its values are given in the following table.

====================  ======================================================
Item                  Value
====================  ======================================================
clk                   100 ns (10 MHz), 0.25 ns setup and 0.05 ns hold
                      uncertainty
clk, rst_n drivers    sky130_fd_sc_hd__buf_4
osc transition        1.0 ns
outputs               20 ns before the next clk edge at most, 0 ns hold,
                      20 fF load
osc, rst_n            5 ns from the pin at most, no hold or removal check
====================  ======================================================

osc comes from tsense_shift at any phase of clk and enters the two-flop
synchroniser, so it has no setup or hold relation to clk. A release of
rst_n that misses the recovery time of a flop at worst starts the first
window one cycle late. The synchroniser resets to ones, so no osc edge is
seen in the first cycles, and window_count[0] is the only counter bit that
the first clk edge changes. Both inputs therefore
keep only a bound on their delay to the flops, and an input delay of 0
against clk, which gives the bound a start clock. The outputs are read by
the chip's logic on clk, and all_outputs is used, so that a port added to
the counter is constrained as well.

3 Figures
=========

Each corner is timed in its own OpenROAD run with only that corner's
Liberty loaded. The run reads the final database (6_final.odb), the
SDC, and the parasitics that the flow's OpenRCX extraction wrote
(6_final.spef). It propagates the clocks, sets derates of 0.95 early and
1.05 late on cells and nets, and reports the worst setup and hold slack.
Any warning there fails the bench, which covers an unconstrained
endpoint from check_setup and a constraint that matches nothing.

The violation count is the number of markers in the detailed router's
report (5_route_drc.rpt) plus the antenna nets of the last check_antennas
in the route log. The marker count must agree with the router's last
"Number of violations" line, and any report line that is not part of a
marker fails the run.

The script exits non-zero when the flow fails, when it writes under
FLOW_HOME, when a report or a run log is missing, and when a figure is
not a plain number (OpenSTA prints INF when no path is constrained).
tests/flow.test covers the readers, with inputs in tests/cases/flow_*. The
DRC case holds the first five markers of a one-iteration detailed route of
the counter (detailed_route -droute_end_iter 0 on 5_1_grt.odb), and the
timing case is the slow corner of the run in section 4.

4 Results
=========

The figures of the following table come from ``signoff sim
signoff/tsense.toml flow --corner tt -j 2``, on the routed layout with the
parasitics that OpenRCX extracted in the flow, before the counter's stall
rule was added. The last ``signoff run signoff/tsense.toml``, with the stall
rule, gave no violation and slacks of 3.668 and 0.625 ns at slow and 4.610
and 0.183 ns at fast. The limits are those of the
specification.

=====================  =====  ========  ======================================
Figure                 Limit  Value     Worst path
=====================  =====  ========  ======================================
violations             0      0
setup_slack_slow_ns    0      3.606 ns  rst_n to the reset pin of count[9],
                                        against the 5 ns bound
hold_slack_slow_ns     0      0.600 ns  osc_sync[1] to osc_sync[2]
setup_slack_fast_ns    0      4.592 ns  rst_n to the reset pin of count[9],
                                        against the 5 ns bound
hold_slack_fast_ns     0      0.175 ns  osc_sync[1] to osc_sync[2]
=====================  =====  ========  ======================================

The worst setup path of clk alone runs from count[1] to its port, with
77.5 ns of slack at slow and 79.0 ns at fast. The derate takes 0.077 ns
from the slow setup slack (3.683 ns without it, from a run of the same
script without the two derate lines). The detailed router cleared 48
markers in its second iteration. The routed counter holds 54 flip-flops in
2739 um2 of cells (38% of the core), and 945 instances with taps and fill.

The run took 113 s of wall time, 110 s of it in the flow, on two cores. The
detailed route (30 s) and global route (25 s) took most of it.

5 Not run
=========

The following checks are not made on the counter:

- The flow's KLayout DRC and LVS. The violation count holds only the
  detailed router's markers and the antenna checker.
- Minimum and maximum RC. The platform has one OpenRCX rule set, and its
  extraction serves both corners.
- The checks of signoff's kind block (equivalence, its own extraction and
  timing, the DRC and LVS decks), because signoff/tsense.toml is of kind
  models. Those would count port budgets from the mean clock arrival at
  the registers, while the SDC counts them from the clock source.
- The flow's own metrics and images, which are written but not read.

6 Design failures
=================

6.1 Synchroniser input counted as unconstrained
-----------------------------------------------

The first SDC gave osc and rst_n only the 5 ns bound and the hold false
path. The first timing run then warned that both inputs had no input
delay and that the D pin of osc_sync[0] was an unconstrained endpoint,
although report_checks -from osc showed the bounded path (3.88 ns of slack
at slow). An input delay of 0 against clk now gives both inputs a start
clock, the run is clean, and the script fails on any such warning.

6.2 DRC reader written for the wrong box line
---------------------------------------------

The first marker reader expected "bbox:" lines, but the router writes
"bbox = (...)". The final route has no marker, so the flow run passed, and
the fault showed only when the one-iteration route of section 3 wrote 48
markers for the test case. The reader now takes the router's form, and
tests/flow.test reads five real markers.
