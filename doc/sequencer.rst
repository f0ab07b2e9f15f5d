Wake sequencer
==============

The wake sequencer (``rtl/sequencer.sv``) sits on the always-on supply and opens the header in
steps when PD falls. It is synthesised to the kit's standard cells by ``flow/sequencer.tcl`` and
gates its own clock, so that no flip-flop is clocked at rest, awake or asleep. WCLK rises are
counted from the rise that first samples PD low, or high for a sleep.

=====  ===============================  =================================
Rise   Wake (PD low)                    Sleep (PD high)
=====  ===============================  =================================
1      PD sampled                       PD sampled
2      PD synchronised                  READY falls
3      EN0                              CLAMP set
4      EN1                              EN0 to EN3 fall
5      EN2                              clock gate closed, no rise
6      EN3
7      CLAMP released
8      READY, whose rise fires a read
=====  ===============================  =================================

RST_N low forces EN low, CLAMP high and READY low at once. After a wake the gate closes on the
eighth rise.

Testbench
---------

The command bench ``sequencer`` (``python3 -m melwake.sequencer_bench``) compiles two
testbenches with Icarus Verilog and runs each on the RTL and on the netlist
``build/sequencer.v``, both inside the real-number model ``model/melwake.sv``. The model reads its
stage delays from ``tests/cases/melwake_params.svh``, a test input with figures near the model
bench's parameters at tt (its first comment says which), and a missing file or name stops the
compilation, which fails the bench. Each output of the sequencer has its own clock-to-output delay
in the model (T_CLK_EN_NS, T_CLK_CLAMP_NS, T_CLK_READY_NS), and the testbench checks each change
against its own. Both testbenches stop with a failure if they have not finished within a bound on
simulated time (40 us and 5 us). The figure ``failures`` adds up all four runs, ``unknown_outputs`` the two reset runs and
``early_q_words`` the two runs of the testbench around the model.

The testbench around the model (``tests/cases/sequencer_model_tb.sv``) steps a reference of the
sequence on every WCLK rise and compares EN, CLAMP, READY and both synchroniser stages with it
0.85 ns after each rise. It also checks, throughout the run:

- every output change comes exactly the clock-to-output delay after a WCLK rise or after RST_N falls
- the gated clock has no rise at rest, and a rise away from WCLK's only where PD moves
- Q is never unknown, never a word that was not stored, and low while CLAMP is high and until READY
- READY's read of every wake returns the stored word
- the array holds exactly what was written through the pins, and the model counts no sense error

Its cases:

=========================  ==============================================================
Case                       Stimulus and expected result
=========================  ==============================================================
Wake and sleep             PD moving in the low and in the high phase; the outputs at each
                           rise as in the table above, 8 and 4 gated rises in all
Accesses                   Two word pairs written after a wake, all 16 words read back
Activity while clamped     A and WE, with a D never stored, before PD falls and after
                           wake rises 1 to 5; no write, Q low
WE held through READY      WE raised after rise 6 and held until READY's read ends; that
                           read is a read
Activity at the release    A and WE after rise 6 and a WE pulse after rise 7; no write
RST_N in every state       After wake rises 0 to 8 with PD low and sleep rises 1 to 4 with
                           PD high; power-down at once, A moved in reset, then an exact
                           wake or a quiet power-down
PD pulses                  Low pulses while asleep and high pulses while awake, 16 widths
                           from 0.4 to 42.5 ns, each 0.3, 1.33, 2.36 and 3.39 ns after a
                           rise (128 pulses); pulses under a cycle across a rise are the
                           case in which the gate once stopped with unequal stages
=========================  ==============================================================

Words 0 to 7 and 8 to 15 hold a pattern and its inverse. In every power-down A moves to the word
opposite the last one read, so that the first read after the wake cannot pass with a stale output.

The reset test (``tests/cases/sequencer_reset_tb.sv``) holds one macro asleep and one with PD low
from power-up. From the first fall of RST_N on it counts every unknown or floating EN, CLAMP, READY
and Q at each change and at both WCLK edges, through resets while awake (5 ns across a rise, and
0.6 ns in the high phase), in the middle of a wake with PD raised during the reset, and in the
middle of a sleep. After each reset it checks the power-down state and then the wake.

Results
-------

From ``signoff sim signoff/melwake.toml sequencer --corner tt`` on 9f3bb91 (2026-12-25), logic
simulation of the model with the testbench's parameter file:

==============================  ==========  ===============  =============
Run                             failures    unknown_outputs  early_q_words
==============================  ==========  ===============  =============
Around the model, RTL           0                            1
Around the model, netlist       0                            1
Reset test, RTL                 0           0
Reset test, netlist             0           0
Bench ``sequencer``             0           0                2
==============================  ==========  ===============  =============

The rows ``sequencer_bench`` and ``sequencer_reset`` are met. Each run of the testbench around the
model checked 95 READY reads. That run used round figures near the schematic block runs at tt. The
same command on the merged tree, with the model bench's figures at tt in the parameter file, gave
the same counts (2026-12-25).

The planted fault ``tests/faults/ready_one_stage_early.patch`` takes READY from EN3, so READY rises
with CLAMP's release on rise 7. In a patched copy of 9f3bb91 with ``build/sequencer.v`` rebuilt,
the bench gave 834 failures (413 in each run around the model, 4 in each reset run). That run was
made with the bench's command alone, not through signoff's check of faults.

Open item
---------

A read fired between CLAMP's release and READY shows its word before READY. The WE pulse 0.85 ns
after rise 7 fires a read cycle, since READY only gates the write request, and its word reaches Q
2.5 ns later, 1.0 ns before READY (2.7 ns later with the model bench's figures at tt, still
before READY). The model does here what the plan's timing block does, where only
CLAMP holds WLEN low. These words are counted as ``early_q_words`` and judged by the row
``sequencer_early_q``, which is missed and stands in ``signoff/pending``. The design was not
changed.
