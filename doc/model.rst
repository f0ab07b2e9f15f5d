Real-number model
=================

``model/melwake.sv`` is a SystemVerilog model of the macro with the macro's logic pins. It holds
the array, the output latches and a real-valued VVDD, instantiates the RTL sequencer
(``rtl/sequencer.sv``), and delays each cycle by stage delays that the model bench measures on
separate block decks at one corner. An address transition, WE's rise and READY's rise start a
cycle. SAE follows WLEN by T_WLEN_SAE_NS, the replica path, which runs beside the selected
wordline's own T_WLEN_WL_NS, so the access time after an address change is

   T_A_WLEN_NS + T_WLEN_SAE_NS + the SAE-to-Q delay of the slower direction among the bits that change

and a read returns the stored word only if T_WLEN_SAE_NS - T_WLEN_WL_NS >= T_WL_SPLIT_NS. Otherwise
it counts in ``sense_errors`` and puts 'x on Q, as does a cycle that starts on a rail below 95%.
The parameters are ``localparam real`` lines in ``melwake_params.svh``, which the model bench
writes in its run folder and which has no defaults.

A window is open from a read's WLEN to its SAE, and from a write's WLEN for T_WRITE_WINDOW_NS. A
cycle that starts while a window is open closes it, and the timing block then waits for the old
wordline to fall and for precharge to run. The model opens the new window

   max(T_A_WLEN_NS, T_CUT_A_WLEN_NS) after an address change,
   max(T_WE_WLEN_NS, T_CUT_WE_WLEN_NS) after WE's rise and
   max(T_READY_WLEN_NS, T_CUT_A_WLEN_NS) after READY's rise.

A start during that wait, which cuts nothing, opens its window no earlier than the wait's end. A
start before the window has opened or after SAE keeps its ordinary delay. READY's restart was not
measured and takes the address change's figure, because its cycle is a read. A cycle that starts
while CLAMP is high is dropped, because CLAMP holds the cycle latch clear. The transistors would
still run one whose pulse outlasts CLAMP's release.

Parameters
----------

Edges are taken at half the supply unless the table says otherwise. The tt column comes from the
model bench in the CI run of b7e2a7f (``signoff run``, transistors in the block decks, 2026-12-26,
from 07:42 UTC).

.. list-table::
   :header-rows: 1
   :widths: 20 46 12 10

   * - Name
     - From, to
     - Deck
     - tt (ns)
   * - T_A_WLEN_NS
     - first address pin, WLEN rising
     - control
     - 1.2944
   * - T_WE_WLEN_NS
     - WE rising, WLEN rising
     - control
     - 1.3501
   * - T_READY_WLEN_NS
     - READY rising, WLEN rising
     - control
     - 1.3167
   * - T_WLEN_SAE_NS
     - WLEN rising, SAE rising, through RWL, the replica bitline and TRIP
     - control
     - 0.8092
   * - T_WLEN_WL_NS
     - WLEN rising, the slowest of four selected wordlines rising
     - wordline
     - 0.2843
   * - T_WL_SPLIT_NS
     - wordline rising, a 119.4 mV split in the stored bit's direction, slower of both bits
     - column
     - 0.0971
   * - T_SAE_Q_RISE_NS
     - SAE rising, the last rising Q at 90%
     - output
     - 0.5594
   * - T_SAE_Q_FALL_NS
     - SAE rising, the last falling Q at 10%
     - output
     - 0.4666
   * - T_RAMP_NS
     - EN0 rising, VVDD at 95% of the supply
     - wake
     - 3.0977
   * - T_CLK_EN_NS
     - WCLK rising, EN0 rising
     - wake
     - 0.3726
   * - T_CLK_CLAMP_NS
     - WCLK rising, CLAMP falling
     - wake
     - 0.8073
   * - T_CLK_READY_NS
     - WCLK rising, READY rising
     - wake
     - 0.3815
   * - T_CUT_A_WLEN_NS
     - an address change 0.1 ns after the WLEN rise of the change before it, the next WLEN rising
     - cut
     - 1.9600
   * - T_CUT_WE_WLEN_NS
     - WE rising 0.1 ns after an address change's WLEN rise, the write window's WLEN rising
     - cut
     - 2.0652
   * - T_WRITE_WINDOW_NS
     - WLEN rising, WLEN falling, in a write
     - control
     - 1.2769

In the same run the model access was 2.6618 ns against 2.6860 ns in the macro deck (0.90%).
``make model CORNER=ss_cold`` on the tree of cbfdf06 (2026-12-26, beside the CI run) gave 3.1498,
3.2109 and 1.9786 ns for T_CUT_A_WLEN_NS, T_CUT_WE_WLEN_NS and T_WRITE_WINDOW_NS, and a model access
of 4.0161 ns against 4.0567 ns (1.00%).

The model's read after such a cut, T_CUT_A_WLEN_NS + T_WLEN_SAE_NS + T_SAE_Q_RISE_NS from the
cutting change, is 3.33 ns at tt and 5.33 ns at ss_cold in these runs. The slowest read of the
cut-cycle bench (transistors, extracted column, the CI run of b7e2a7f), over its writes and
restarts, took 3.70 ns at tt and 5.72 ns at ss_cold. The cut deck cuts 0.1 ns after WLEN rises,
while the bench's cases fall wherever their fixed offsets put them, so the figures are not of the
same case and no row compares them.

The model starts a window at WLEN, so a restart whose pulse rises just before WLEN keeps its
ordinary delay there. In the transistors the window gate has then begun to open, the window is
held, and the read waits for it and for precharge like a cut one. In the restart band (transistors,
extracted column, 50 ps step, runs of 2026-12-26 on the tree of b7e2a7f; Block benches at the
corner crossings, section Restart band), restarts whose pulse rose from about 0.07 ns before the
first window's WLEN at tt, and 0.12 ns before it at ss_cold, read in up to 3.63 and 5.79 ns, where
the earlier ones read in 2.6 and 3.9 ns. For such a restart the model is optimistic by about 1.0 ns
at tt and 1.8 ns at ss_cold. No row compares them.

VDD_V is the corner's supply. The split target is five times the amplifier's 3-sigma offset of
23.9 mV at ss_cold, the figure that the sensing bench uses at every corner.

The model bench
---------------

The bench ``model`` in ``signoff/melwake.toml`` is a command bench (``python3 -m
melwake.model_bench``) on the cells sequencer, header, atd, timing, rowdec, replica, column and
dout, so the column is its Magic extraction. It runs the decks of ``benches/model/`` one after
another, each behind ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``. The decks are typed out by
``benches/model/gen_decks.py`` and checked by ``[[rebuilt]]``. Every block deck except the loads
deck feeds VVDD through the header with every EN high and carries the periphery's 2.3 pF on VVDD,
as in the header block bench. Pins are driven through 1 kohm with 100 ps edges. Internal edges
come from ideal sources whose 10-90% time and spacing are those measured in an earlier deck of the
same run, which the bench writes as ``loads.inc`` and ``edges.inc`` and prints.

loads.sp
   One extracted column and one output latch, whose PRE_N, WLEN, WL0, SAE, WEN and STROBE rise
   in turn, and READY into the detector and the timing block. The charge each source delivers
   gives the pin's capacitance over a full swing (``c_*_ff``; at tt PRE_N 3.01, WLEN 2.33, WL0
   1.84, SAE 12.61, WEN 8.83, STROBE 3.74 and READY 3.11 fF).

control_F_T.sp
   The detector, timing block, row decoder and replica column, with sixteen times the column's
   and the latch's capacitance on PRE_N, WLEN, SAE, WEN, STROBE and each wordline, and the top
   level's wire estimates. CLAMP falls at 0.5 ns, READY rises at 1.5 ns, the address moves from
   word F to word T at 6 ns and WE rises at 11 ns. It gives the three times to WLEN,
   T_WLEN_SAE_NS and the edges of WLEN (96 ps 10-90% at tt), SAE and STROBE, their widths and the
   SAE-to-STROBE spacing (244 ps). It runs to 16 ns, so that the write's window closes, and gives
   T_WRITE_WINDOW_NS only if WEN rises inside that window.

cut_F_T.sp
   The control deck's blocks and loads, with CLAMP and READY as there. The address moves from word
   F to word T at 6 ns and back to F ``cut_at`` later, then to T again at 15 ns, and WE rises
   ``cut_at`` after that. ``cut_at`` is the control deck's T_A_WLEN_NS plus 0.1 ns, which the bench
   writes as ``cuts.inc``, so that each cutting edge reaches its pin 0.1 ns after the WLEN rise of
   the change it cuts. T_CUT_A_WLEN_NS and T_CUT_WE_WLEN_NS run from the cutting edge to the first
   WLEN rise after the cut window has closed. Either measure fails if its cutting edge does not
   come while WLEN is high and ahead of SAE, or if the window that follows is not a read with its
   SAE or a write with its WEN.

wordline.sp
   The row decoder into sixteen extracted columns, with precharge off from 0.3 ns before each
   WLEN pulse. WLEN is a 0.75 ns pulse whose rise is the control deck's at the bench's corner.
   The deck as committed holds the tt figure, which the wordline bench uses at every corner. At
   ss_cold the control deck's WLEN rises in 122 ps, so the bench's figure there is slightly
   optimistic. The bench also takes the slowest wordline's rise as twice its 10-50% time, so that
   a wordline cut before 90% still gets a figure.

column.sp
   One extracted column from precharge, with wordline 0 (a stored 1) and then wordline 1 (a
   stored 0) driven with the wordline deck's edge.

output.sp
   Sixteen extracted columns and sixteen output latches with 10 fF on each Q. Word 3 (0x5555) is
   read and then word 6 (0xAAAA), so in the second read eight bits rise and eight fall. Each
   read raises the wordline with the wordline deck's edge, then SAE at the control and wordline
   decks' spacing T_WLEN_SAE_NS - T_WLEN_WL_NS, and STROBE at its spacing from SAE, each with its
   measured edge and width, so that the split at SAE is the one the bitlines build in that time.

wake.sp
   The synthesised sequencer and the header from a collapsed rail, with WCLK, RST_N and PD as in
   the macro benches. CLAMP carries the sequencer block bench's 150 fF and READY the loads deck's
   3.11 fF.

macro_F_T.sp
   The macro with the extracted column, typed out with the macro benches' harness
   (``melwake.stimulus``). It wakes with the address at word 15 (0xFFFF), so READY's read must
   move every Q bit off the clamped 0x0000. The address moves to word F at 39 ns and to word T at
   46 ns, and 52 ns are simulated. The bench checks that SAE fired after READY, that Q held word
   15 before 39 ns and word F before 46 ns, and takes the access time as the access bench does,
   from the first address pin at half swing to the last Q bit at 90%.

F and T are the access bench's slowest address change at the corner, each with every Q bit
rising: word 0 to 15 at tt and word 0 to 1 at ss_cold (``signoff sim signoff/melwake.toml access
--corner NAME`` on 52f5319, extracted column). The bench refuses a corner for which no change is
recorded.

The bench then compiles ``model/access_tb.sv``, the model and the RTL sequencer with the kit's
cell models in Icarus, and runs the testbench with the macro deck's stimulus (PD's fall, the first
WCLK edge and both address edges at half swing). The testbench fails if READY rises while the
model's rail is below 95%, if Q does not hold word 15 before the first change or word F before the
second, if word T does not appear within 20 ns, or if the model counted a sense error. A failed
measure, a missing file, an ngspice error, or a failed Icarus run ends the bench with a non-zero
exit and no figures.

The bench prints every parameter, the edges and loads above, ``model_access_ns``,
``transistor_access_ns``, ``access_error_pct = 100 * |model - transistors| / transistors``,
``model_wake_ns``, ``transistor_wake_ns``, ``sense_margin_ns = T_WLEN_SAE_NS - T_WLEN_WL_NS -
T_WL_SPLIT_NS`` and ``pulse_end_wl_ns``, ATP's fall to WLEN in the control deck plus
T_WLEN_WL_NS, and ``transistor_vvdd_release_mv``, VVDD in the macro deck when PD falls, so that a
wake that did not start from a collapsed rail shows. The transistor access time is the macro
deck's own end-to-end figure, and no stage delay is taken from that deck. Four rows judge the bench
at tt: ``model_agreement`` (at most 15%), ``model_sense_margin`` (at least 0 ns),
``pulse_end_wordline`` (at most 0.3 ns) and ``model_release_rail`` (at most 50 mV).

``tests/test_model.py`` runs ``tests/cases/model_restart_tb.sv`` in Icarus on the model and the RTL
sequencer, with the parameters of ``tests/cases/melwake_params.svh``. After a wake it checks the
start of every window to 2 ps in a read cut by an address change and by WE 0.1 ns after its WLEN,
a change during the restart's wait, changes before the window and after SAE, and writes with an
address change inside and after their window.

Model against transistors
-------------------------

======================  ==========  ===========
Figure                  tt          ss_cold
======================  ==========  ===========
Model access (ns)       2.6518      4.0041
Transistor access (ns)  2.6753      4.0398
Access error (%)        0.88        0.88
Model wake (ns)         30.372      30.586
Transistor wake (ns)    30.372      30.585
Sense margin (ns)       0.4178      0.6358
Pulse end to WL (ns)    0.5443      0.8671
======================  ==========  ===========

The tt column is from the run named above, and the ss_cold column from the same command with
``--corner ss_cold`` on e8f4151, which differs only in how the wordline deck hands its rise to
the bench. The
transistor figures are from the macro deck, the model figures from Icarus. The model is 24 ps fast at tt and
36 ps fast at ss_cold. The sum of stages (1.2817 + 0.8116 + 0.5579 ns) is now made of three decks, each with
its own source and load, so the agreement is no longer forced. How the 24 ps divide among the
decks was not measured. The control deck's stage to SAE and the output deck's SAE to Q each
differ from the macro by the lumped loads and by a rail that carries only its own deck's current.

CPU time at tt, from the ngspice logs of that run: loads 3.3 s, control 9.1 s, wordline 32.1 s,
column 1.5 s, output 19.7 s, wake 5.4 s and macro 128.4 s, 199 s of analysis in all.
The ss_cold run took 243 s. In the run on 2808355, with the machine's other cores busy, the cut
deck took 25.2 s and the control deck, now 16 ns long, 16.6 s, against 6.4 s for the loads deck.

Two changes followed that run: the model checks the rail at SAE as well as at WLEN, and the bench
takes the wordline's rise as twice its 10-50% time, so that a wordline which a weak driver cuts
before 90% still gets a figure. The same command at tt on d640c8a (2026-12-25) gave a model access
of 2.6508 ns against 2.6753 ns, 0.916%, with T_WL_SPLIT_NS 0.0970 ns (from 0.1078), the wordline
rise 138 ps (from 171), T_SAE_Q_RISE_NS 0.5569 ns, T_SAE_Q_FALL_NS 0.4646 ns and a sense margin
of 0.4286 ns. Every other parameter was unchanged. ``make model CORNER=ss_cold`` on 276d8fc
(2026-12-25) gave a model access of 4.0021 ns against 4.0398 ns, 0.93%, with T_WL_SPLIT_NS
0.1938 ns, T_SAE_Q_RISE_NS 0.8922 ns, T_SAE_Q_FALL_NS 0.7534 ns and a sense margin of 0.6498 ns, the
other parameters as on e8f4151. The command ends with an error there, because it holds
``pulse_end_wordline``, a row of tt alone, to ss_cold as well (0.8671 ns against 0.3 ns).

On a copy of d640c8a with the planted fault applied and its build run, the same command moved
T_WLEN_WL_NS from 0.2860 to 0.5287 ns, T_WL_SPLIT_NS to 0.1905 ns, the wordline rise to 518 ps,
``sense_margin_ns`` to 0.0920 ns and ``pulse_end_wl_ns`` to 0.7870 ns. T_WLEN_SAE_NS stayed at
0.8113 ns, because the replica wordline keeps its own driver, so the model's access moved only to
2.6538 ns (transistors 2.6773 ns, 0.88%). The fault is a figure of the model that moves, and the
wordline rows catch it.

Wordline bench and the planted fault
------------------------------------

The deck bench ``wordline`` runs ``benches/model/wordline.sp`` and prints ``wl_delay_ns``, the
slowest of words 0, 15, 5 and 10 from WLEN at half swing to the selected wordline at half swing.
Two rows judge it. ``wordline_delay`` bounds every corner by 0.55 ns, the access budget's
worst-corner figure for the pulse end to the wordline, which holds this step.
``wordline_delay_typical`` bounds tt by 0.3 ns, the row decoder's budget in the plan.

The planted fault ``tests/faults/wordline_driver_decimal_slip.patch`` draws the wordline driver's
upper pull-up at 0.3 um instead of 3.0 um in ``cells/gen/rowdec.py``. The table gives
``signoff sim signoff/melwake.toml wordline --corner NAME`` on the clean tree (c46b429, whose
wordline deck measures the same delays as e8f4151) and on a copy of e8f4151 with the patch
applied and the fault's build run, 2026-12-25, extracted column, in ns. The earlier deck (ideal
50 ps WLEN edge, precharge on) is beside them.

============  =============  =========  ==========  =========
Corner        Earlier deck   Design     With fault  Limit
============  =============  =========  ==========  =========
tt            0.2665         0.2860     0.5287      0.55, 0.3
ss_cold       0.4126         0.4329     0.8320      0.55
ff_hot        0.2021         0.2152     not run     0.55
sf_hot        0.3291         0.3456     0.6006      0.55
fs_cold       0.2212         0.2364     not run     0.55
============  =============  =========  ==========  =========

The timing block's WLEN edge and the bitlines left floating add 13 to 20 ps at every corner. The
design still meets both rows, and the fault still fails ``wordline_delay`` at ss_cold and sf_hot,
and ``wordline_delay_typical`` at tt, so it stays listed with ``fails = "spec:wordline_delay"``.
The faults check itself was not run.
The access budget's whole step, ATP's fall to the wordline, is 0.5443 ns at tt against 0.3 ns,
and the row ``pulse_end_wordline`` stays in ``signoff/pending``.

Review findings
---------------

A review of the model against the transistors found that the model agreed with them for the wrong
reasons. Each finding and what was done:

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - No.
     - Finding
     - Done
   * - 1
     - Every stage was timed in one read deck that was the macro's top level, so the sum was that
       deck's own access time.
     - The read deck is gone. Each stage comes from its own deck with a real source and its next
       stage's load, and the macro deck's end-to-end time is printed beside the model's.
   * - 2
     - SAE was modelled as following the wordline, although the replica path times it beside
       the wordline, and the split was never checked.
     - T_WLEN_SAE_NS is measured through the replica path, the model runs it beside
       T_WLEN_WL_NS and checks the split, and ``model_sense_margin`` judges the margin.
   * - 3
     - The read deck's VVDD was ideal.
     - Every block deck that times a stage feeds VVDD through the header with every EN high.
   * - 4
     - READY's read returned the clamp value, so it was never checked.
     - READY reads word 15 (0xFFFF) in the macro deck and in the testbench, and both fail if it
       does not reach Q.
   * - 5
     - A low rail suppressed cycles instead of spoiling them.
     - The model starts every cycle and counts a sense error on a low rail, and the testbench
       fails if READY rises on a rail below 95%.
   * - 6
     - One clock-to-output delay stood for EN, CLAMP and READY, and READY was loaded by 10 fF.
     - Each output has its own delay, and READY carries the detector's and the timing block's
       measured gates.
   * - 7
     - Only rising Q was timed.
     - The output deck times both directions, and the model takes the slower one among the bits
       that change.
   * - 8
     - A cycle past SAE was dropped by a later start.
     - The model lets it finish, and a cut cycle waits for its restart (T_CUT_A_WLEN_NS and
       T_CUT_WE_WLEN_NS from the cut deck).
   * - 9
     - The wordline deck drove WLEN with an ideal 50 ps edge with precharge on.
     - WLEN has the control deck's edge and precharge is off while the wordline is up.
       ``pulse_end_wl_ns`` is judged by ``pulse_end_wordline``.
   * - 10
     - The split target was questioned against the offset of 24.3 mV.
     - No change. 119.4 mV is five times the recorded 3-sigma offset of 23.9 mV, which the
       sensing bench also uses.
