Design review
=============

The plan was reviewed by reading before any circuit was designed, and a second reading of the plan
and the specification followed. Each case below held for the plan as written and changed the
design. The table names the bench figure or test that covers each case; a case that is not yet
covered says so, and stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 10 30 30 26

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - An access started inside READY's own read cycle reached the decoder and write drivers
       while READY's wordline was still open, so a write of one word could land in the word that
       READY was reading.
     - The predecoded address, D and the write flag are latched, transparent only while WLEN is
       low (the D latch only while WEN is low as well).
     - wake bench, ``ready_overlap_errors``: a write of word 12 started 1.5 ns after READY, then
       words 10 and 12 read back.
   * - R2
     - serious
     - With WE held high as a level, a skewed address change from word 7 to word 8 (A3 1.4 ns
       late) selected word 0 for a whole cycle and wrote it.
     - Writes are fired only by WE's rising edge. Cycles fired by an address change or by READY
       read.
     - function bench, ``skew_word0_errors``: the 7 to 8 change with WE high, word 0 read back.
   * - R3
     - serious
     - WE left high through power-down turned the READY cycle into a write of D (0 V from a
       sleeping driver) over the word at the present address.
     - As R2. The write request is also held cleared by CLAMP and set only while READY is high.
     - wake bench, ``we_high_wake_errors``: WE high and D at the inverse of word 10 through the
       power-down, word 10 read back after the wake.
   * - R4
     - serious
     - Power-down entry needs WCLK edges. With WCLK stopped, the header stayed on and every output
       clamp fought a powered driver.
     - WCLK runs in every mode and the sequencer gates its own clock. Every WL and Q driver is a
       NOR with CLAMP, so a clamp never fights a powered driver.
     - sleep bench with WCLK at 250 MHz; wake bench ``entry_*`` figures after a power-down entry
       from the awake macro; retention bench enters through PD.
   * - R5
     - moderate
     - READY falling, with CLAMP and a READY gate on WLEN on the same edge, tore an access started
       up to 3 ns before it.
     - READY fires a cycle on its rise only. CLAMP is set one WCLK edge after READY falls and the
       header opens one edge later. WLEN has no READY gate.
     - wake bench, ``ready_fall_write_errors``: a write of word 10 started 1.3 ns before READY
       falls, read back after the next wake.
   * - R6
     - serious
     - The CI time of the locked rows left no margin against 30 minutes.
     - Function pattern at 6 ns cycles; a CPU table per bench from a timed run.
     - ``doc/cpu.rst``, from ``melwake.cputable`` on the sign-off run.
   * - R7
     - moderate
     - The fast-corner sleep shares were the typical ones times 20, where off-current rises about
       85 times.
     - Shares set at typical to fit: 70 pA a cell, a 200 um header, 12 nA of always-on logic.
     - sleep bench prints ``array_ua``, ``header_ua`` and ``logic_ua`` (separate VDDA, VDDH and
       VDDL pins).
   * - R8
     - moderate
     - Energy per read depended on the read spacing, because the sequencer's flip-flops ran at
       250 MHz while awake.
     - Clock gating as in R4. The energy bench reads every 8 ns and counts everything drawn from
       the three supplies.
     - energy bench prints ``i_standby_ua`` beside ``e_read_pj``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 10 30 30 26

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - serious
     - WE raised between edges 6 and 8 of a wake set the write request, and the READY cycle then
       wrote D over the word at the present address. A request latch that powers up set does the
       same.
     - The write request is held cleared while CLAMP is high and is set by WE's edge only while
       READY is high.
     - wake bench: WE falls and rises again before READY in the second wake and is held high;
       ``we_high_wake_errors`` reads word 10 back. The block bench
       ``benches/blocks/wrq_powerup.sp`` (run outside CI) starts the request and cycle latches set
       under CLAMP and raises WE before READY: CLAMP clears the request in 70 to 95 ps, READY's
       cycle reads, and the next WE edge writes (0 errors at tt, ss_cold and ff_hot, separate
       ngspice runs of 2026-12-24).
   * - S2
     - serious
     - A cycle restarted while the old cycle's SAE and self-reset pulse were still in the delay
       chain could have its new wordline closed by the old reset.
     - Every stage of the SAE and self-reset chain, and the SAE driver itself, is forced idle
       while ATP is high.
     - function bench, ``restart_write_errors``: WE rises 2.0 ns after the address of word 3, inside
       the read cycle's self-reset, and word 3 is read back. The control block bench
       (``benches/blocks/control.sp``, run outside CI) sweeps a second address change across the
       first cycle in 0.1 ns steps from 0.7 to 3.8 ns, and fails a runt SAE or STROBE, a sense
       request that starts while ATP is up and a stale SAE or done. With a 5 ps step limit it
       gave 0 errors at all twelve corners of the crossing study on eae66e7 (Block benches at the
       corner crossings, section Control path).
   * - S3
     - moderate
     - The pin table let A move as soon as the write's wordline opened, which cut the write short.
     - A and D must hold 4.0 ns after WE rises (the pin notes in the README; the datasheet is not
       written yet), longer than the slowest write cycle.
       The write request is cleared once the write flag is latched.
     - function bench, ``hold_limit_errors``: the address after word 12's write moves exactly 4.0
       ns after WE.
   * - S4
     - moderate
     - The D latch reopened when WLEN fell while WEN and the wordline could still be high, so a new
       D could pull a bitline of the still-selected word.
     - The D latch is transparent only while both WLEN and WEN are low, and WEN is gated by WLEN.
     - column block bench (``benches/blocks/column.sp``, run outside CI): D moves 0.1 ns after the
       wordline opens, and the wordline stays open 0.55 ns after WLEN falls. The cell keeps the
       latched D at tt, ss_cold, sf_hot, fs_cold and ff_hot (0 errors in each). No macro bench moves
       D inside the window yet.
   * - S5
     - moderate
     - A PD pulse shorter than a WCLK cycle could stop the gated clock with the two synchroniser
       stages unequal, which later let the second stage go metastable.
     - The clock stays enabled while PD, either synchroniser stage or READY differs from the
       settled mode.
     - row ``sequencer_bench``, whose testbench around the model (Wake sequencer, section
       Testbench) sends PD pulses of 0.4 to 42.5 ns at four phases against WCLK to the RTL and
       the synthesised netlist in Icarus and checks the synchroniser at every rise, and the
       sequencer block bench
       (``benches/blocks/sequencer.sp``, run outside CI) on the synthesised cells as transistors:
       28 PD pulses from 1 to 18 ns at two phases against WCLK, high pulses while awake and low
       pulses while asleep, 0 misses at tt, ss_cold and ff_hot. The sweep is not part of CI.

Review of the first macro
-------------------------

The first macro was read as netlists and waveforms, with schematic runs of its benches and a
random sequence of reads. Each case below was seen in a run, and each is now covered by a row of
``signoff/melwake.toml`` or by a test.

.. list-table::
   :header-rows: 1
   :widths: 4 10 30 30 26

   * - No.
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - M1
     - serious
     - The detector's buffer nets ``a0`` to ``a3``, ``we`` and ``ready`` were the pins A0 to A3, WE
       and READY in ngspice, so each pin was driven from VVDD too and lifted the collapsed rail.
     - The nets were renamed.
     - ``tests/test_names.py`` over every cell and the sequencer; rows ``*_release_rail``.
   * - M2
     - serious
     - D pins high in power-down back-powered VVDD through the write driver's transmission gate.
     - D meets an inverter first.
     - sleep bench with every input high: rows ``sleep_inputs_high``, ``sleep_rail_inputs_high``.
   * - M3
     - serious
     - Precharge overlapped the open wordline by 0.37 ns at tt and 0.57 ns at ss_cold.
     - Precharge starts from the fall of the wordline.
     - See the review of the sense path below.
   * - M4
     - serious
     - The bitline split at SAE was the full swing, so the sense ratio of 34 measured slack in the
       delay chain.
     - An isolated latch amplifier, SAE from a replica bitline, the wordline closed at SAE.
     - goal ``sense_ratio``; row ``sensing_split`` at every corner.
   * - M5
     - serious
     - A runt SAE cut by WE 1.9 ns after an address change left Q at 0x9854, a word never stored.
     - dout takes only a decision that SAE completed.
     - row ``restart_whole_word`` (tt, ss_cold).
   * - M6
     - serious
     - The wake benches did not start from a collapsed rail: VVDD was 0.28 to 0.33 V at the release.
     - Benches start from the operating point with every ``.ic`` held, without ``uic``.
     - rows ``function_release_rail``, ``wake_release_rail``, ``access_release_rail``,
       ``sensing_release_rail``, ``energy_release_rail``, ``retention_release_rail``.
   * - M7
     - serious
     - The retention read passed with the word that the output latch held through the sleep.
     - A moves in power-down to the opposite pattern; Q must stay low until READY.
     - rows ``retention``, ``retention_early_outputs``, ``wake_early_outputs``.
   * - M8
     - moderate
     - The sleep current was measured while the rail discharged, mostly displacement current.
     - The sleep bench starts from a settled rail and judges its slope.
     - rows ``sleep_current``, ``sleep_rail``, ``sleep_rail_settled`` and their input-high rows.
   * - M9
     - moderate
     - Ten review figures were printed but judged by no row, so a regression passed.
     - A row of the project's own for each.
     - rows ``ready_read``, ``skewed_address_write``, ``restart_write``, ``hold_limit``,
       ``ready_overlap``, ``we_high_wake``, ``ready_fall_write``, ``entry_state`` and the
       ``*_reads`` rows.
   * - M10
     - moderate
     - The offset bench held the bitlines through 5 kohm and loaded the amplifier with 2 fF.
     - Floating bitlines from the precharge cell and dout on the outputs.
     - rows ``sa_offset_mean`` and ``sa_offset_sigma``.
   * - M11
     - moderate
     - The access bench missed the slowest read by 17 ps at ss_cold.
     - Every address bit alone and all four, with every output rising and falling.
     - row ``access``.
   * - M12
     - serious
     - A late write with the next address at the hold wrote the next word; reads after a cut cycle
       took 6.45 ns at ss_cold.
     - A shorter wait after a cut window.
     - rows ``cut_cycle_*``.
   * - M13
     - serious
     - A restart meeting the first window as it opened reopened it without precharge; Q kept the
       old word at ss_cold.
     - A shut window opens only while pre_ready is high.
     - rows ``restart_band_*``.
   * - M14
     - serious
     - A WE pulse meeting the read window as it opened left its request to the next address's
       window: the write was lost and the next word overwritten.
     - A waiting request cuts the window at once.
     - rows ``we_band_*``.
   * - M15
     - serious
     - A restart whose ATP fell just after a held cut left the window gate part way up; the read
       took 7.6 ns at ss_cold.
     - The gate's pull-up waits for precharge.
     - rows ``restart_search_*``.

Review of the sense path
------------------------

The new sense path (an isolated latch amplifier, SAE from a replica bitline, the wordline closed
at SAE, precharge from the wordline's fall and a strobed output latch) was reviewed before it was
built, from the specification and the revised plan alone, by working cases through it with hand
figures and short device runs of the kit's models. No transient of the design was run for the
review. Its findings and what was done with each:


.. list-table::
   :header-rows: 1
   :widths: 4 26 70

   * - #
     - Finding
     - What was done
   * - 1
     - SAE ends itself when RBL recharges
     - SAE is a latch. The sense request (TRIP, a read window and ATP low) sets it, and its own
       chain of inverters resets it after a fixed width, 0.59 ns at tt and 0.93 ns at ss_cold.
       ATP does not reset it, unlike the proposal, because a pulse cut by ATP could also cut
       STROBE halfway and leave a torn word. The sense nodes do reconnect when SAE falls, but
       STROBE has ended 0.16 ns (tt) to 0.25 ns (ss_cold) earlier and the output latch holds the
       word. The next window waits until the pulse has ended.
   * - 2
     - Write flag, SAE and dout state after wake-up
     - The SAE latch is reset while CLAMP is high (CLAMP enters its hold gate), and SAE and STROBE
       have CLAMP pull-downs. The cycle latch, WRQ and the READY gating of the write request were
       already cleared or gated by CLAMP and READY and were not changed. The output latch powers
       up in either state, but Q is held low by CLAMP and READY's read sets the latch. The
       detector outputs are not masked (the detector was not changed). Control bench at tt:
       errors_clamp 0 before the last precharge change, 1 after it (The sense path, section Open
       items), and 0 at all twelve corners on eae66e7 once PRE_N was held low under CLAMP (Block
       benches at the corner crossings, section Control path). The wake bench was not run.
   * - 3
     - Split at SAE on the 1.08 V corners
     - Kept k = 3. The simulated split is set mostly by the five gates from the trip to SAE, and
       it is about 1 V at every corner that was run, far above the review's static 174 to 243 mV
       (table above). The trip floor of VDD/6 still holds for a slow cell. A weak-cell case was
       not added to the sensing bench, which is not part of this block.
   * - 4
     - Replica against cell mismatch, trip inverter size
     - The trip inverter is 0.8/1.6 um, larger than the 0.3/0.7 um asked for. The replica and
       data cell mismatch was not budgeted further, since the split exceeds the goal by a factor
       of about four before any mismatch.
   * - 5
     - Replica loads; precharge starting before the data wordline closes
     - RWL carries 32 access gates (three replica cells and 29 dummy gates) and an 85 um wire
       estimate of 12.75 fF at the top level, and is driven by a copy of the wordline gate and
       driver in the row decoder. RBL carries 16 access drains, two precharge devices, a dummy
       isolation device with the latch pmos and output-latch gates of one sense node, a dummy
       write-driver drain and a 4.05 fF wire estimate. The latch nmos are left out. Precharge
       waits for RWL through a low-threshold inverter and one more gate. Read-path bench:
       0 ps of precharge while any wordline is above 10% at tt and ss_cold, and 0 ps in the
       control bench at tt.
   * - 6
     - dout cannot be qualified; Q moves in writes and on runts
     - New port STROBE from the timing block to every dout. STROBE rises 0.22 ns (tt) and
       0.35 ns (ss_cold) after SAE, falls before SAE, and exists only in reads, because SAE does
       not fire in a write. The replica path runs in writes too. dout sets or resets only while
       STROBE is high. Restart bench: no never-stored word at tt and ss_cold.
   * - 7
     - WRQ sampling and clearing across restarts
     - Not changed. The write flag is latched when the window opens and is transparent only while
       it is shut, so a WRQ that rises during an open read window does not write in it. WEN
       clears WRQ. The hold of A, D and WE until the write wordline closes belongs in the pin
       table, which is not part of this block. Function bench at tt: hold_limit_errors 0.
   * - 8
     - Precharge after wake-up
     - PRE_N is a level: precharge is on while the window is not requested and RWL is low, which
       includes power-down and the whole wake-up, so bitlines and RBL follow VVDD up.
   * - 9
     - Leakage of unselected cells
     - Nothing needed. The replica's idle cells hold 1 and draw no current from RBL.

Cases of the model, the sequencer and the flow
----------------------------------------------

The model, the sequencer's benches and its flow brought the cases below. Each names the row, fault
or check that covers it. The cases of the model's review follow in the next section.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Case
     - Covered by
   * - The model's access time against the transistors' at typical, for the access bench's
       slowest address change
     - ``model_agreement`` (model bench at tt, at most 15%)
   * - A slip in a block whose run feeds the model: the wordline driver's upper pull-up drawn at
       0.3 um instead of 3.0 um
     - ``[[fault]]`` ``wordline_driver_decimal_slip``, caught by ``wordline_delay`` at ss_cold and
       sf_hot; it moves the model's T_WLEN_WL_NS from 0.286 to 0.529 ns and its sense margin from
       0.429 to 0.092 ns at tt (doc/model.rst)
   * - The whole step from ATP's fall to the wordline against the plan's 0.3 ns at tt
     - ``pulse_end_wordline``, missed (0.544 ns) and listed in ``signoff/pending``
   * - Wake and sleep, the exact WCLK edge of every EN, CLAMP and READY change, with PD moving in
       either phase of WCLK
     - ``sequencer_bench`` (testbench around the model, RTL and netlist)
   * - PD pulses of 0.4 to 42.5 ns at four phases, asleep and awake, among them the runt first
       pulse of the second review's S5
     - ``sequencer_bench``
   * - RST_N in every state of a wake and of a sleep, with A moving during the reset
     - ``sequencer_bench``
   * - WE and address activity before READY: no write, and the word of the opposite pattern at A
       through the power-down so that a stale Q cannot pass the first read
     - ``sequencer_bench``
   * - A read fired between CLAMP's release and READY reaches Q before READY
     - ``sequencer_early_q``, missed (2 words) and listed in ``signoff/pending``
   * - X or Z on EN, CLAMP, READY or Q after reset, on the RTL and on the synthesised netlist
     - ``sequencer_reset``
   * - A logic slip: READY taken from EN3, one stage early
     - ``[[fault]]`` ``ready_one_stage_early``, caught by ``sequencer_bench``
   * - The sequencer placed and routed at a 4 ns WCLK with a 5% derate at the slow and fast
       corners, the enables of the clock gate timed against WCLK
     - ``flow_period``, ``flow_derate``, ``flow_setup_slack``, ``flow_hold_slack``,
       ``flow_violations``
   * - The hand-placed clock gate left as an sg13g2_a21o_1 on WCLK through the flow
     - ``flow/run.sh`` stops the flow bench if the final netlist lacks it or WCLK reaches any
       other pin
   * - Q valid one access time after READY, as the datasheet states
     - ``wake_ready_access`` (at most 6 ns, every corner)
   * - The model bench's macro deck wakes from a collapsed rail, as the other macro benches do
     - ``model_release_rail`` (VVDD at PD's fall, at most 50 mV, tt)

Review of the model
-------------------

One reviewer, given only the specification and the model (``model/melwake.sv``, its testbench
``model/access_tb.sv``, the bench ``melwake/model_bench.py`` and its decks), looked for a case where
model and transistors agree at typical for the wrong reason. It read those files, ran the model
bench once at tt on the extracted column (2.21% error, model 2.6168 ns against 2.6761 ns), read that
run's waveforms and recompiled the model with edited parameter files. It did not run ss_cold, the
wordline bench or the planted faults. Its findings, and what was done with each:

.. list-table::
   :header-rows: 1
   :widths: 4 9 38 49

   * - No.
     - Severity
     - Failing case
     - Done, and covered by
   * - M1
     - serious
     - Every stage was timed edge to edge in one read deck that was the macro's top level with an
       ideal rail and sequencer, so the four stages added up to that deck's own address-to-Q time
       (2.6168 ns against 2.6169 ns). The row compared the transistors with themselves, and moving
       delay between stages left the model unchanged.
     - Each stage has its own deck (doc/model.rst): a control deck (detector, timing block, row
       decoder and replica column, loaded by the columns' and output latches' input capacitance that
       a loads deck measures), a wordline deck, a column deck, an output deck and a wake deck, each
       driven with the measured edge of the stage before. The macro deck stays the transistor
       figure. ``model_agreement``: 0.92% at tt (2.6508 against 2.6753 ns, d640c8a) and 0.93% at
       ss_cold outside CI (4.0021 against 4.0398 ns, 276d8fc). Where the remaining 24 and 36 ps go was not measured.
   * - M2
     - serious
     - SAE comes from the replica path beside the wordline, but the model added wordline-to-SAE
       after WLEN-to-wordline. A slower wordline lowered the measured wordline-to-SAE by as much,
       so the sum did not move, and T_WL_SPLIT_NS was never read.
     - The model times SAE as T_WLEN_SAE_NS from WLEN, beside T_WLEN_WL_NS, and a read gives X
       and a sense error unless T_WLEN_SAE_NS - T_WLEN_WL_NS >= T_WL_SPLIT_NS. The bench prints that
       margin as ``sense_margin_ns``, judged by the own row ``model_sense_margin`` (min 0, tt).
   * - M3
     - moderate
     - The read deck held VVDD on an ideal source, while the macro's rail sags to 1.159 V at SAE
       and STROBE; SAE to Q was 0.548 ns in the deck against 0.585 ns in the macro, which made the
       whole 2.2% difference.
     - Every stage deck is fed from VVDD through the header with every segment on, loaded by the
       periphery's 2.3 pF.
   * - M4
     - serious
     - READY's read was never checked: the word it read, 0x0000, equals the clamp value, and the
       model testbench passed with T_READY_WLEN_NS set to 1000 ns.
     - READY reads word 15 (0xFFFF) in the macro deck, then the address moves to word 0 and makes
       the slowest change. The bench and the model testbench fail if word 15 or word 0 does not
       reach Q, and the testbench fails if READY rises while the model's rail is below 95%.
   * - M5
     - moderate
     - A cycle started only while the rail was good, so a READY on a rail at 91% started no read
       and counted no error, and T_RAMP_NS moved no figure.
     - Every trigger starts a cycle, and a rail below 95% at WLEN or at SAE gives a sense error
       and X. The model testbench fails on any sense error.
   * - M6
     - minor
     - One clock-to-output delay, measured on READY (0.398 ns), was applied to EN and CLAMP too;
       CLAMP falls 0.807 ns after its edge in the wake deck.
     - One delay per output, T_CLK_EN_NS, T_CLK_CLAMP_NS and T_CLK_READY_NS, each measured in the
       wake deck; the sequencer testbench checks each change against its own.
   * - M7
     - minor
     - Only rising Q was measured, and the model used it for falling Q.
     - T_SAE_Q_RISE_NS and T_SAE_Q_FALL_NS from the output deck; the whole word moves at the delay
       of the slower direction among the bits that change.
   * - M8
     - minor
     - A cycle cut between SAE and Q dropped its Q update, where the transistors' output latches
       take the decision once STROBE has fired.
     - A cycle past SAE now finishes. A cycle that cuts an open window waits for the restart that
       the model bench measures on its cut deck (T_CUT_A_WLEN_NS, T_CUT_WE_WLEN_NS).
   * - M9
     - minor
     - The wordline deck drove WLEN with an ideal 50 ps edge with precharge on, and the row's comment
       quoted the budget of the whole step from ATP's fall.
     - The wordline deck drives WLEN with the control deck's measured rise (96 ps at tt in the
       committed deck; the model bench puts in its own corner's figure) and keeps precharge off
       while the wordline is up. ``wl_delay_ns`` came out 13 to 20 ps slower at every corner and
       meets both wordline rows. The whole step from ATP's fall is judged by ``pulse_end_wordline``.
   * - M10
     - minor
     - The split target, 119.4 mV, seemed to disagree with the 24.3 mV offset in the sensing row's
       comment.
     - No change: 119.4 mV is five times the 3-sigma offset (23.9 mV), as in the sensing bench;
       the row's 24.3 mV adds the mean's magnitude to 3 sigma.
