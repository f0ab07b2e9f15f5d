Sequencer place and route
=========================

The wake sequencer (``rtl/sequencer.sv``) is placed and routed by the kit's stock OpenROAD flow
(ORFS in ``$FLOW_HOME``, platform ihp-sg13g2) through ``flow/run.sh``, with its settings in
``flow/config.mk`` and its constraints in ``flow/sequencer.sdc``. The flow synthesises the RTL
with its own Yosys script. The transistor benches simulate the netlist of ``flow/sequencer.tcl``
instead, so the routed block and the simulated one are two syntheses of the same RTL (28 cells
each, 604.08 um2 in the flow and 582.31 um2 in the project's script).

Running the flow
----------------

.. code-block:: sh

   flow/run.sh WORK_HOME

runs ORFS to ``finish`` with every result, report and log under WORK_HOME. The script refuses a
folder inside the repository unless it is under ``build/``, and it removes the sequencer's
results from an earlier run in the same folder first, so every run starts from synthesis.
``NUM_CORES`` is passed on and defaults to 1. ``make flow`` runs it into ``build/flow`` and prints
the figures. The command bench ``flow`` in ``signoff/melwake.toml`` runs
``python3 -m melwake.flow``, which runs the script into ``$SIGNOFF_DIR/orfs`` and prints:

===================  ==============================================================
Figure               Read from
===================  ==============================================================
clock_period_ns      ``create_clock`` in 6_final.sdc, the SDC that the final timing read
derate_pct           the smaller of the early and late ``set_timing_derate`` in 6_final.sdc
setup_slack_ns       worst setup slack of the slow and fast corners, 6_sequencer.rpt
hold_slack_ns        worst hold slack of the slow and fast corners, 6_sequencer.rpt
violations           routing DRC errors and antenna nets (5_2_route.json), and unrouted
                     nets (6_sequencer.rpt)
area_um2             standard-cell area without fill, 6_report.json
===================  ==============================================================

It also prints the slack of each corner, the three parts of ``violations`` and the core and
die areas. ``flow/report.tcl`` writes 6_sequencer.rpt at the end of the final report, with
``report_checks -scenes CORNER -format slack_only`` for each corner and each delay, and the count
of signal nets that have two or more pins and no wire. A report that is missing, a corner with no
path, a line that the parser does not know and a derate that covers only part of the design each
fail their figure, and the bench then exits non-zero. The five rows ``flow_*`` judge the figures at
tt, which stands for both of the flow's own corners.

Constraints
-----------

======================  ===================  ===================================================
Constraint              Value                Reason
======================  ===================  ===================================================
WCLK                    4 ns                 250 MHz wake clock
Clock uncertainty       0.1 ns
Input transition        0.1 ns               the benches' 100 ps edges
EN, CLAMP, READY        1.0 ns late, 0 ns    header drivers, clamp and the READY pin
                        early, 10 fF
Derate                  0.95 early,          on-chip variation, cells and nets, at both corners
                        1.05 late
PD, RST_N               false paths          asynchronous, see below
clock_gate A1, A2       data checks on B1    OpenSTA infers no gating check on an a21o
======================  ===================  ===================================================

PD is asynchronous to WCLK. It reaches the registers only through the two-stage synchroniser,
and at the clock gate a change of PD opens a closed gate at any phase of WCLK. The runt first
pulse that this can give reaches only the synchroniser's first stage and registers whose D equals
Q. RST_N is released at any phase of WCLK. On the first edge after the release, every register
except the synchroniser's first stage has D equal to its reset value, so recovery and removal are
not timed.

The gate ORs WCLK into the gated clock, so its enables must change while WCLK is high. Each
enable has a setup data check to the falling edge of B1 and a hold data check to its rising edge.
OpenSTA puts a data check on the zero-cycle edges by default, which compared the enable launched
at one rising edge with the falling edge 2 ns before it. ``set_multicycle_path -setup 1`` and
``-hold -1`` on A1 and A2 move both checks onto the launching cycle.

Flow settings
-------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Setting
     - Reason
   * - ``CORNERS = slow fast`` with ``SLOW_LIB_FILES`` and ``FAST_LIB_FILES``
     - timing and repair at slow_1p08V_125C and fast_1p32V_m40C instead of the typical corner alone
   * - ``CORE_UTILIZATION = 15``, ``PLACE_DENSITY = 0.6``
     - a core wide enough for the stock grid's TopMetal straps
   * - ``PRE_FLOORPLAN_TCL`` (keep_gate.tcl)
     - keeps the hand-placed clock gate (below)
   * - ``MAKE_TRACKS`` (tracks.tcl)
     - tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5, on the cells' grid
   * - ``FASTROUTE_TCL`` (fastroute.tcl)
     - layer adjustment 0.3 on Metal2 to Metal5
   * - ``CTS_CLUSTER_SIZE = 8``, ``CTS_BUF_DISTANCE = 100``
     - Liberty's fanout limit of 8 holds on the clock tree too
   * - ``SKIP_CTS_REPAIR_TIMING = 1``, ``POST_CTS_TCL`` (post_cts.tcl)
     - repair after the tree with the SDC read again and the clock propagated. ``SEQUENCER_SDC``
       carries the SDC's path, because ``SDC_FILE`` is unset in that step
   * - ``HOLD_SLACK_MARGIN``, ``SETUP_SLACK_MARGIN`` = 0.05
     - repair to 50 ps of margin
   * - ``FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2``
     - no decap cells
   * - ``PRE_DETAIL_ROUTE_TCL`` (fill.tcl)
     - fill placed before detailed routing, so that the router sees every cell of the layout
   * - ``POST_FINAL_REPORT_TCL`` (report.tcl)
     - the bench's corner report

The clock gate
--------------

``clock_gate`` is an sg13g2_a21o_1 instantiated in the RTL, with WCLK on B1. Before the floorplan
``flow/keep_gate.tcl`` connects its supply pins, stops the flow if either has no net, and marks the
instance and the net WCLK do-not-touch, so that no resizing, pin swap or buffer reaches them. The
clock tree builder skips WCLK ("Net WCLK has 1 sinks") and builds the tree on ``gated_clock``
behind the gate (three sg13g2_buf_2), which stays still while the gate is closed. After
``finish``, ``flow/run.sh`` fails unless the final netlist (6_final.v) holds an sg13g2_a21o_1
named clock_gate with B1 on WCLK, and WCLK reaches no other pin.

Results
-------

The final run was

.. code-block:: sh

   signoff sim signoff/melwake.toml flow --corner tt --out /tmp/mw/hA/run1

on commit 20ae3ac, on 2026-12-25 at 07:05 UTC, with NUM_CORES=1. The slacks come from the flow's
static timing on the OpenRCX parasitics of the routed layout.

=====================  =========  ==========  ==========  =================
Figure                 slow       fast        Judged      Limit
=====================  =========  ==========  ==========  =================
Setup slack (ns)       0.6055     1.3671      0.6055      at least 0
Hold slack (ns)        0.2797     0.0526      0.0526      at least 0
=====================  =========  ==========  ==========  =================

The clock period read back is 4 ns and the derate 5%. The routing has 0 DRC errors, 0 antenna
nets and 0 unrouted nets. All five rows ``flow_*`` were met. The worst setup path is the enable
check at the slow corner, from wake_sync2 through ``idle`` to clock_gate/A2, against WCLK's
falling edge 2 ns after the launching edge. The worst hold path is wake_sync1 to wake_sync2 at the
fast corner. Repair after the tree found no setup or hold violation, and no buffer was added for
timing.

==========================  =====  ========
Cells                       Count  um2
==========================  =====  ========
Flip-flops (sg13g2_dfrbpq)  8      391.91
Multi-input gates           15     185.07
Inverters                   5      27.22
Clock tree buffers          3      27.22
Port buffers                8      58.06
Total                       39     689.47
==========================  =====  ========

The core is 3802.98 um2 (18% used) and the die 9695.36 um2, about 98.5 um square. The die is set
by the stock grid's rings and straps on TopMetal1 and TopMetal2, not by the logic.

The bench took 59 s of wall time and 64 s of CPU time (48.9 s user, 15.1 s system) while other
work shared the machine. The 19 steps' own timings add up to 30.7 s, of which detailed routing
took 8.5 s, global routing 6.1 s and the clock tree 5.6 s. The rest is spent in make and ORFS's
wrappers between the steps.

What was not run: KLayout DRC of the final GDS, LVS (the flow's ``make lvs`` fails as installed),
an equivalence check between the routed netlist and the simulated one, and signoff's own timing
checks, which serve configurations of kind block only. The glitch behaviour of the clock gate
under an asynchronous PD is outside static timing and is left to the sequencer's simulations.

Attempts on the way
-------------------

These were scratch runs of ``flow/run.sh`` on 2026-12-25, before the first commit of the flow.
None of them was a bench run, and no bench run missed a row.

- CORE_UTILIZATION = 30 stopped pdngen with PDN-0185 ("Insufficient width (44.16 um) to add
  straps on layer TopMetal1"), and 20 stopped it the same way on TopMetal2 at 52.92 um. At 15 the
  core is 61.67 um wide and the grid is built.
- Marking the gate do-not-touch alone left its VDD and VSS pins without a net (ODB-0383,
  doc/failures.rst, Clock gate off its supplies).
- The first complete run reported 1.82 ns of setup slack on CLAMP's output path, with the gate's
  enables untimed (doc/failures.rst, Clock gate enables untimed). With the data checks, the worst
  setup slack is the 0.61 ns of the enable check.
