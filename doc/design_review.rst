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
       first cycle in 0.1 ns steps at tt, ss_cold and ff_hot with 0 errors, after the SAE driver
       itself was gated by ATP. A runt SAE narrower than 10 ps where the new ATP meets SAE's rise
       is still open and listed.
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
     - the sequencer's RTL check in ``tests/test_sequencer_rtl.py``, and the sequencer block bench
       (``benches/blocks/sequencer.sp``, run outside CI) on the synthesised cells as transistors:
       28 PD pulses from 1 to 18 ns at two phases against WCLK, high pulses while awake and low
       pulses while asleep, 0 misses at tt, ss_cold and ff_hot. The sweep is not part of CI.
