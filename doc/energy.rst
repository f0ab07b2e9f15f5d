Read energy
===========

The specification allows 4 pJ per read at tt (1.2 V, 27 C) with all four address bits toggling.
The energy bench reads words 0 and 15 in turn every 8 ns, and the two words are complements, so
every output and every column's sense node moves in each read. The figure is the charge drawn from
VDDA, VDDH and VDDL over four reads, times the supply, divided by four.

Every figure on this page is from the energy bench at tt on the macro with the Magic-extracted
column, run as ``signoff sim signoff/melwake.toml energy --corner tt`` on 2026-12-24 in scratch
copies of the sources of 7986645 with the change named in each row, except the last two rows of
the attempts, which name their own runs. To split the energy by block,
the scratch copies gave each block of the top level, and each driver group of the timing block,
the output latch and the row decoder, its own VVDD through a zero-volt source. That split is a
scratch instrument and is not part of the project or of the Makefile. Only ``e_read_pj`` is judged,
by the row ``read_energy``.

Where the energy goes
---------------------

The share of each block at 7986645 (4.49 pJ):

====================================  ========
Block                                 pJ/read
====================================  ========
Timing block                          1.77
16 columns                            1.31
16 output latches                     0.76
Row decoder                           0.37
Address transition detector           0.22
Replica column                        0.06
VDDA (cells) and VDDL (sequencer)     < 0.001
====================================  ========

Inside the timing block, the SAE driver takes 0.48 pJ (the SAE line carries 178 fF, of which the
extracted column holds 7.2 fF a column), the WLEN driver 0.29 pJ, the PRE_N driver 0.23 pJ, the
STROBE driver 0.22 pJ, and the write-window, sense-width and precharge delay lines 0.11, 0.12 and
0.11 pJ. The delay lines run in every read.

Each column spends about 82 fJ a read. The bitline that the cell pulls almost reaches ground. In a
probe of the attempt 4 copy (same bench and corner, the bitlines and control lines of column 0
saved), the low bitline had fallen 0.38 V when TRIP rose 250 ps after the wordline's 50 % point,
stood at 0.23 to 0.27 V when SAE rose at 521 ps, at 0.09 to 0.13 V when the wordline fell at
634 ps, and at 0.05 V at its lowest. When SAE falls, the sense node, which the latch has pulled to
0 V, joins the bitline again, so precharge restores both from near ground in every read whatever
the wordline does after SAE.

Attempts
--------

=========  ================================================================  ========  =========================
Attempt    Change                                                            pJ/read   Access at ss_cold
=========  ================================================================  ========  =========================
none       7986645 as committed                                              4.49      3.86 ns (CI run of 11258e4)
1          Top-level wire estimates cut to the stubs outside the drawn       4.45      3.91 ns
           column (PRE_N, WLEN, SAE and WEN), and the replica bitline given
           the data bitline's extracted 10 fF instead of 4.05 fF
2          Attempt 1, with four replica cells pulling instead of three, a    4.49      not run
           trip inverter with a higher threshold (PMOS 2.4 um, NMOS 0.6 um),
           and a faster wordline fall in the decoder (select PMOS 1.6 um,
           wordline NMOS 2.4 um)
3          Attempt 1, with the output latch's drive halved where it drives   4.22      3.96 ns
           only its own stages and the 10 fF pin (set and reset NMOS 0.6 um,
           latch output devices 0.8 um, output stage 2.0 and 0.8 um) and the
           decoder's enable driver cut from 8/4 um to 5/2.5 um
4          Attempt 3, with the decoder closing every wordline from TRIP in   4.22      not run
           a read (a NAND of WLEN with TRIP and not WEN ahead of the enable
           buffer)
15ce45c    Attempts 1 and 3 as committed, with the timing block's fixes for  4.3546    4.0404 ns
           the restart window and for precharge under CLAMP (doc/failures.rst,
           section Control path)
e033d66    15ce45c with the energy bench's step limit at 100 ps instead of   4.3550    4.0404 ns (CI run of
           50 ps                                                                       e033d66)
=========  ================================================================  ========  =========================

Attempt 1 corrects the top level's accounting and saves 0.04 pJ. Attempt 2 fired SAE 50 ps
earlier in the read-path block bench at tt, but the bitline still fell to ground, and the larger
decoder devices cost 0.05 pJ. Attempt 4 closed the wordline 224 ps earlier than attempt 1 (open
for 634 ps instead of 858 ps), which saved 0.03 pJ in the columns and cost as much in the decoder,
because the path from TRIP through the decoder's enable takes 384 ps and the bitline is then near
ground anyway.

Attempt 3 is what the design keeps, with attempt 1. It costs 53 ps of access time at ss_cold
(3.96 ns against 3.91 ns, both from ``signoff sim signoff/melwake.toml access --corner ss_cold`` on
the same scratch copies).

The row for 15ce45c comes from ``signoff sim signoff/melwake.toml energy --corner tt`` and
``access --corner ss_cold`` on a clone of that commit, on 2026-12-24 at 23:33 and 23:48 UTC. The
timing block's fixes add 0.13 pJ to attempt 3. They add gates that switch in every read: a copy of
WLEN through four inverters for the window hold, a low-threshold copy of ATP, the clamp input of the
precharge predriver and a larger keep gate in the SAE latch. With them the access time at ss_cold is 4.04 ns, 40 ps over the
4 ns stretch goal, which gates nothing. The clean CI run of e033d66 (2026-12-25, 00:00 UTC, energy
bench at a 100 ps step limit, doc/cpu.rst) gave 4.355 pJ. The clean CI run of a588d4c, whose timing
block has fewer stages in the stretched copy of WLEN and in the precharge delay line, gave 4.340 pJ.
The CI run of b7e2a7f, whose window gate waits for pre_ready through an inverter and a 16 um pmos
that switch in every read, gave 4.391 pJ. The row ``read_energy`` stays unmet and stands in
``signoff/pending`` with that figure; the best
figure of the attempts is 4.22 pJ.

The remaining lever is the latency from the replica's trip. At the trip, the split is already
0.38 V, nearly twice what the sense amplifier needs at ss_cold. A read that fired SAE and closed
the wordline within about 50 ps of TRIP would hold the low bitline near 0.8 V and save about
0.38 pJ (16 bitlines of 28 fF restored by 0.7 V less at 1.2 V). Today SAE follows TRIP by 271 ps
through four gates into the 178 fF SAE line, and the wordline by 384 ps through the decoder. That
is a change of the sense timing, and it was not made in this round.
