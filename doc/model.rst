Real-number model
=================

``model/melwake.sv`` is a SystemVerilog model of the macro with the macro's logic pins. It holds
the array, the output latches and a real-valued VVDD, instantiates the RTL sequencer
(``rtl/sequencer.sv``), and delays each cycle by stage delays that a bench measures on the blocks
at one corner. An address transition, WE's rise and READY's rise start a cycle, and a later start
cancels an earlier cycle. The access time of the model after an address change is

   T_A_WLEN_NS + T_WLEN_WL_NS + T_WL_SAE_NS + T_SAE_Q_NS

and READY's read uses T_READY_WLEN_NS in place of T_A_WLEN_NS. The sequencer's outputs follow each
gated WCLK edge by T_CLK_SEQ_NS, and VVDD rises from EN0 on one time constant that reaches 95% of
VDD_V at T_RAMP_NS. A read while VVDD is below 95%, or with SAE ahead of the split that
T_WL_SPLIT_NS times, counts in ``sense_errors`` and puts 'x on Q.
The rail drops to 0 V at once when every EN is low, and the model does not let it decay.

The parameters are ``localparam real`` lines in ``melwake_params.svh``, which the model includes
from iverilog's -I path and which has no defaults. The model bench writes it in its run folder.

Parameters
----------

Each stage is timed from the edge that ends the stage before it, so the four delays of an access
add up to the read deck's own time from the address pin to the last Q bit, with nothing counted
twice. Edges are taken at half the supply unless the table says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 18 40 12 10 10

   * - Name
     - From, to
     - Deck
     - tt (ns)
     - ss_cold (ns)
   * - T_A_WLEN_NS
     - first address pin, WLEN rising
     - read
     - 1.2715
     - 1.8086
   * - T_WE_WLEN_NS
     - WE rising, WLEN rising
     - read
     - 1.3223
     - 1.8047
   * - T_READY_WLEN_NS
     - READY rising, WLEN rising
     - read
     - 1.3013
     - 1.7827
   * - T_WLEN_WL_NS
     - WLEN rising, selected wordline rising
     - read
     - 0.2892
     - 0.4539
   * - T_WL_SAE_NS
     - wordline rising, SAE rising
     - read
     - 0.5084
     - 0.8172
   * - T_WL_SPLIT_NS
     - wordline rising, the slowest column's split at 119.4 mV in the stored bit's direction
     - read
     - 0.1003
     - 0.1966
   * - T_SAE_Q_NS
     - SAE rising, last Q bit at 90% of its swing
     - read
     - 0.5477
     - 0.8736
   * - T_RAMP_NS
     - EN0 rising, VVDD at 95% of the supply
     - wake
     - 3.0977
     - 4.1020
   * - T_CLK_SEQ_NS
     - WCLK rising, READY rising
     - wake
     - 0.3978
     - 0.6242

VDD_V is the corner's supply. The split target is five times the amplifier's 3-sigma offset of
23.9 mV at ss_cold, the figure that the sensing bench uses at every corner. The bench also prints
``pulse_end_wl_ns``, ATP's fall to the wordline, which is no parameter of the model (see
doc/failures.rst, "Wordline delay").

The model bench
---------------

The bench ``model`` in ``signoff/melwake.toml`` is a command bench (``python3 -m
melwake.model_bench``) on the cells sequencer, header, atd, timing, rowdec, replica, column and
dout, so the column is its Magic extraction as in the macro benches. At its corner it runs three
decks of ``benches/model/``, one after another, each behind ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST``. The decks are typed out by ``benches/model/gen_decks.py`` and checked by
``[[rebuilt]]``.

read_F_T.sp
   The read path: detector, timing block, row decoder, replica column, sixteen columns and sixteen
   output latches with 10 fF on each Q, the top level's wire estimates, and the array loaded as in
   the access bench. VVDD is ideal. CLAMP falls at 0.5 ns and READY rises at 1.5 ns, which fires a
   read of word F. The address moves to word T at 6 ns, and WE rises at 11 ns with the address
   held. The inputs are driven through 1 kohm with 100 ps edges. 13.5 ns are simulated with a
   50 ps step limit, as in the macro benches.

wake.sp
   The synthesised sequencer and the header from a collapsed rail, with the always-on nodes held
   by initial conditions and WCLK, RST_N and PD as in the macro benches. VVDD carries 2.3 pF for
   the periphery, as in the header block bench, and CLAMP and READY carry the sequencer block
   bench's 150 fF and 10 fF.

macro_F_T.sp
   The macro with the extracted column, typed out with the macro benches' harness
   (``melwake.stimulus``): a wake from a collapsed rail with every always-on node's initial
   condition, READY's read of word F, and the change to word T at 40 ns. It simulates 46 ns and
   saves the pins, PD, WCLK and SAE. The bench checks that SAE fired after READY and that Q held
   word F before the change, and takes the access time as the access bench does, from the first
   address pin at half swing to the last Q bit at 90%.

F and T are the access bench's slowest address change at the corner, each with every Q bit
rising:

======== ================ ====================================================
Corner   Change           Access bench
======== ================ ====================================================
tt       word 0 to 15     2.6757 ns, all four address bits
ss_cold  word 0 to 1      4.0404 ns, A0 alone
======== ================ ====================================================

Both come from ``signoff sim signoff/melwake.toml access --corner NAME`` on 52f5319 (extracted
column, 2026-12-25). The bench refuses a corner for which no change is recorded.

The bench then writes ``melwake_params.svh`` in ``$SIGNOFF_DIR``, compiles ``model/access_tb.sv``,
the model and the RTL sequencer with the kit's cell models in Icarus, and runs the testbench with
the macro deck's PD fall, first WCLK edge and address edge at half swing. The testbench prints the
model's wake time (PD falling to READY rising) and its access time (the address change to Q showing
the new word), and fails if Q does not hold word F before the change, if the new word does not
appear within 20 ns, or if the model counted a sense error. The bench prints
``access_error_pct = 100 * |model - transistors| / transistors``, the four times and every
parameter. A failed measure, a missing file, an ngspice error or warning of a missing initial
condition node, or a failed Icarus run ends the bench with a non-zero exit and no figures.

The row ``model_agreement`` judges ``access_error_pct``, at most 15% at tt.

Model against transistors
-------------------------

Runs of ``signoff sim signoff/melwake.toml model --corner tt`` and of the same command with
``--corner ss_cold``, on 3dd5aef, 2026-12-25 between 07:21 and 07:27 UTC, with two or three other
runs on the machine. The transistor figures are from the macro deck with the extracted column, the
model figures from Icarus.

======================  =========  =========
Figure                  tt         ss_cold
======================  =========  =========
Model access (ns)       2.6168     3.9541
Transistor access (ns)  2.6761     4.0404
Access error (%)        2.21       2.14
Model wake (ns)         30.389     30.616
Transistor wake (ns)    30.372     30.585
======================  =========  =========

The model is 59 ps fast at tt and 86 ps fast at ss_cold, and its wake time 17 and 31 ps long. The
read deck differs from the macro in its ideal VVDD, and the wake deck in its lumped VVDD, CLAMP and
READY loads; how much of the difference each accounts for was not measured. The transistor access at
ss_cold equals the access bench's, 4.0404 ns. At tt it is 2.6761 ns against the access bench's
2.6757 ns, whose slowest change comes 48 ns later in its run.

CPU time at tt, from the ngspice logs of the run above: 86 s of analysis for the read deck, 6 s
for the wake deck and 112 s for the macro deck, and 217 s of elapsed ngspice time in all. The
ss_cold run took 88, 6 and 110 s.

Wordline bench and the planted fault
------------------------------------

The deck bench ``wordline`` (``benches/model/wordline.sp``) drives WLEN with 50 ps edges into the
row decoder, loaded by sixteen extracted columns with precharge on, and selects words 0, 15, 5 and
10 in turn. It prints ``wl_delay_ns``, the slowest of the four from WLEN at half swing to the
selected wordline at half swing. Two rows judge it. ``wordline_delay`` bounds every corner by
0.55 ns, the access budget's worst-corner figure for the pulse end to the wordline, which holds
this step. ``wordline_delay_typical`` bounds tt by 0.3 ns, the row decoder's budget in the plan.

The planted fault ``tests/faults/wordline_driver_decimal_slip.patch`` draws the wordline driver's
upper pull-up at 0.3 um instead of 3.0 um in ``cells/gen/rowdec.py``, and its build regenerates
``cells/rowdec.spice``. The row ``wordline_delay`` alone, run by ``signoff run
signoff/melwake.toml --only =spec --items=wordline_delay`` on 3dd5aef and by the faults check of
``signoff run signoff/melwake.toml --only faults`` on its patched copy, 2026-12-25, gave these
delays in ns (extracted column); each run took 27 to 31 s of analysis. Outside a whole run the
faults check then reruns every row of the spec check on the clean project, and that part was
stopped, so the check itself gave no verdict here.

============  =========  ==========  =========
Corner        Design     With fault  Limit
============  =========  ==========  =========
tt            0.2665     0.5102      0.55, 0.3
ss_cold       0.4126     0.8039      0.55
ff_hot        0.2021     0.3674      0.55
sf_hot        0.3291     0.5855      0.55
fs_cold       0.2212     0.4340      0.55
============  =========  ==========  =========

The design meets ``wordline_delay`` at every corner and ``wordline_delay_typical`` at tt. The fault
fails ``wordline_delay`` at ss_cold and sf_hot and ``wordline_delay_typical`` at tt, and it is
listed with ``fails = "spec:wordline_delay"``. In the model bench at tt (``signoff sim
signoff/melwake.toml model --corner tt`` on a clone of 3dd5aef with the patch applied and the
fault's build run, 2026-12-25) the fault moves T_WLEN_WL_NS from 0.2892 to 0.5330 ns and
T_WL_SPLIT_NS from 0.1003 to 0.1953 ns. T_WL_SAE_NS falls from 0.5084 to 0.2653 ns, because the
replica wordline keeps its own driver and SAE comes at the same time, so the model's access time
moves only from 2.6168 to 2.6178 ns and the macro's from 2.6761 to 2.6784 ns. ``access_error_pct``
is 2.26 with the fault.

What was tried first: the wordline driver's two series PMOS at 1.5 um each, as if the stack were
sized as one device. That gave 0.3207 ns at tt and 0.4925 ns at ss_cold (scratch ngspice runs of the
same deck with the header and cells of the access bench's runs, 2026-12-25). It fails the typical
row, and at ss_cold, the slowest corner of this bench, it meets ``wordline_delay``; the other
corners were not run with it. The access budget's own span, ATP's fall to the wordline, could not
be the row that catches the fault, because the design misses it (0.5437 ns at tt and 0.8716 ns at
ss_cold in the model bench's read deck, against 0.3 and 0.55 ns). It is judged at tt by the row
``pulse_end_wordline``, which stands in ``signoff/pending``.
