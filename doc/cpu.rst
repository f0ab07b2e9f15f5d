CPU time of the sign-off run
============================

The figures below come from the logs of a clean ``.ci/run`` of ddd0220 in a fresh clone, with
nothing else running on the eight cores of the build machine, from 09:02 to 09:36 UTC on
2026-12-25. ``make cpu`` prints the table of every ngspice run from ``build/signoff/melwake/spec``,
and the table here sums it by bench. The model bench's figure is the sum of its seven ngspice logs,
and the flow's the wall time of its one run. Every macro bench simulates the extracted column.

The run took 1997 s (33 min 17 s), of which ``make test`` took 1991 s: pytest 17 s, the column's
configuration about 25 s, and the macro's sign-off 1811 s in its spec check and 144 s in its three
planted faults. The runs of the spec check took 12,959 s of ngspice in the deck benches, 286 s in
the model bench and 56 s in the flow. That is more than the 30 minutes that CI aims at, and stands
in ``signoff/pending``. Against the run of 1e89d87 below (1874 s), ddd0220 adds the model, flow,
sequencer and wordline benches and two planted faults, about 560 s of CPU; the deck benches that
both runs share took 12,740 s here against 12,229 s.

.. list-table::
   :header-rows: 1
   :widths: 14 12 22 12 18

   * - Bench
     - Simulated ns
     - Runs
     - Seconds, all runs
     - Slowest run, s
   * - ``function``
     - 236.8
     - 5 corners
     - 4535
     - 1016 (fs_cold)
   * - ``wake``
     - 160
     - 5 corners
     - 1810
     - 395 (fs_cold)
   * - ``sensing``
     - 100
     - 5 corners
     - 1780
     - 387 (fs_cold)
   * - ``access``
     - 100
     - 5 corners
     - 1741
     - 394 (fs_cold)
   * - ``retention``
     - 662.5
     - ff_hot, inverse 0 and 1
     - 1488
     - 748 (ff_hot_inverse_1)
   * - ``restart``
     - 317
     - tt and ss_cold
     - 719
     - 391 (tt)
   * - ``model``
     - 52 in the macro deck
     - tt
     - 286
     - 286 (tt), 173 of it the macro deck
   * - ``wordline``
     - 8
     - 5 corners
     - 219
     - 53 (fs_cold)
   * - ``sa_offset``
     - 2 a trial, 14 trials
     - ss_cold, 50 samples
     - 216
     - 6.9 (ss_cold_sample_46)
   * - ``energy``
     - 80
     - tt
     - 213
     - 213 (tt)
   * - ``sleep``
     - 60
     - tt and ff_hot, inputs low and high
     - 204
     - 54 (tt_inputs_1)
   * - ``flow``
     - ORFS, one run
     - no corner
     - 56
     - 56
   * - ``rsnm``
     - dc
     - 5 corners and 50 samples
     - 21
     - 0.6 (ff_hot_sample_29)
   * - ``write_margin``
     - dc
     - ss_cold, 50 samples
     - 13
     - 0.4 (ss_cold_sample_11)
   * - ``sequencer``
     - Icarus
     - no corner
     - under 1
     -

Eight runs are busy until 1611 s into the spec check, fewer until its end at 1809 s, and a single
run, the sensing bench at fs_cold (started at 1422 s), for the last 83 s. The sensing runs of every
corner but ss_cold are asked for only by the project's row ``sensing_split``, and they started
between 1266 and 1422 s. The model, flow and sequencer benches started at 1209 s. With every core
busy throughout, the 13,301 s of the spec check on eight cores would take 1663 s, and with the
faults and the rest of CI about 31 minutes.

The run of 1e89d87
------------------

The clean ``.ci/run`` of 1e89d87, from 05:34 to 06:05 UTC on 2026-12-25, took 1874 s (31 min
14 s), of which ``make test`` took 1866 s: pytest 14 s, the column's configuration and the rest
about 20 s, and the macro's sign-off 1730 s in its spec check and 102 s in its planted fault, which
reruns the sleep bench at tt and ff_hot (100 and 61 s). The runs of the spec check took 12,229 s of
ngspice in all. The macro benches and cells of 1e89d87 are those of c61b2ac and 404cb00. The clean
run of c61b2ac at 04:54 UTC the same night took 1924 s with 12,465 s of ngspice, and that of
404cb00 at 00:43 UTC 2045 s (34 min 5 s) with 13,650 s, all three with the same figures. The decks
are the same, so the difference lies with the machine, which was restarted between the run of
404cb00 and the other two. The clean run of e033d66 took 2013 s and that of 11258e4 37 min 41 s.

In the run of 1e89d87, eight runs were busy until 1465 s into the spec check, fewer until its end at
1728 s, and a single run, the sensing bench at fs_cold (started at 1375 s), for the last 183 s. The
two restart runs, first among the project's rows, started at 1205 s and ended by 1537 s. With every
core busy throughout, 12,229 s on eight cores would take 1529 s. In the run of 404cb00 eight runs
were busy until 1630 s, and the same sensing run ended the spec check at 1893 s.

What was tried
--------------

Five rounds of changes were measured against the 30 minutes, and a sixth and a seventh follow them. Each figure below, other than those of
the CI runs, comes from a ``signoff sim signoff/melwake.toml BENCH --corner NAME`` run, or from an
ngspice run of a copy of such a run's deck, on 2026-12-24 between 23:02 and 23:58 UTC, on clones of
15ce45c with the change named, except for the fifth, whose runs are named with it. Where two runs
are compared they ran at the same time unless the text says otherwise. All of them simulate the
macro with the extracted column.

1. In 15ce45c: ``.option noopiter`` in every macro deck, and a 100 ps step limit in the wake bench.
   Newton's direct attempt at the operating point did not converge and gmin stepping found it. In
   an operating-point copy of the sensing deck at tt, noopiter took 356 iterations and 5.8 s of
   analysis against 457 iterations and 8.8 s, about 3 s a run. The wake bench at tt took 2728
   accepted time points and 12699 iterations with the 100 ps limit against 3942 and 14530 with
   50 ps (31% and 13% fewer), and READY came at 30.3684 against 30.3721 ns.
2. In e033d66: a 100 ps limit in the energy bench and a 5 ps limit in the offset bench. The energy
   bench at tt took 194 s of analysis against 237 s and gave 4.3550 against 4.3546 pJ. The offset
   bench at ss_cold, ten fixed-seed samples each way, took 55 s of CPU against 96.5 s with the
   2 ps that ``tran 2p 2n`` gives by itself, and no sample moved by more than 0.08 mV; a 20 ps
   limit took 30 s but moved a sample by 0.32 mV. The 2 ps and 20 ps runs ran together, the 5 ps
   run afterwards with fewer other runs on the machine. In the two clean CI runs the offset bench
   took 267 and 247 s against 580 s in the run of 11258e4, and its mean and sigma were 0.457 and
   7.971 mV against 0.46 and 7.96 mV. The CI run of e033d66 took 33 min 33 s.
3. Tried and not kept:

   - A 100 ps limit in the function, access and sensing benches. The function bench at tt took
     863 s against 861 s (32483 against 33019 iterations: 16% fewer time points, but 43% more
     rejected ones), and passed at all five corners. The access bench at tt took 357 against
     370 s, and at ss_cold gave 4.0533 against 4.0404 ns, 13 ps later. The sensing bench at tt
     took 319 against 324 s.
   - The trapezoidal method instead of gear over the first 70 ns of the function bench at tt:
     7185 against 8066 iterations, 222 against 232 s.
   - ``abstol=1e-10`` over the first 30 ns of the same bench: 2227 against 2301 iterations.
   - ``bypass=1`` over the same 30 ns: the same 2301 iterations, 56.2 s alone against 52.5 s for
     the plain deck alone.

4. In 404cb00: the restart row first among the project's rows, so that its two runs, which had
   started last and ended the spec check of e033d66, start earlier. They did (above), and the
   sensing run at fs_cold then ended the spec check instead, 33 s later than e033d66's.
5. Tried and not kept: WCLK as a smooth source in place of the pulse source, with the same
   4 ns period, phase and 100 ps edges from 10 to 90%
   (``{vdd}/2*(1+tanh(14*sin(2*pi*(time-1.05e-9)/4e-9)))``). A pulse source's corners are
   breakpoints, at each of which ngspice cuts its step and starts again at first order, four to a
   period here. Runs of ``signoff sim signoff/melwake.toml BENCH --corner NAME`` on clones of
   5e691a3, one with the pulse source and one with the smooth one, side by side with two to five
   runs on the machine, 2026-12-25 from 02:27 to 02:53 UTC:

   - access at tt: 2745 against 3056 time points, 11447 against 12381 iterations, 321 against
     335 s, and 2.6765 against 2.6757 ns;
   - function at tt: 6991 against 7790 time points, 30588 against 33019 iterations, 866 against
     947 s, no error in either;
   - retention at ff_hot, inverse 0, with its 500 ps limit: the smooth source stopped at 13.0 ns
     with ``Timestep too small`` on a node of the sequencer, where the pulse source's run took
     746 s and passed.

   The gain is 5 to 8% on the benches with a 50 ps limit, about 4% of the spec check's ngspice
   time, which leaves it above 30 minutes, and the smooth source needs its own trial at every
   corner of every bench, and a pulse source kept in the retention bench. It was not applied.

6. After the run of ddd0220: the row ``sensing_split``, the only row that asks for the sensing
   bench at tt, ff_hot, sf_hot and fs_cold, moved up to follow the restart row, so that those four
   runs of 313 to 387 s would start with the project's first rows rather than after a dozen of
   them. No deck changed. In the run of ddd0220 the sensing run at fs_cold started at 1422 s and
   ended the spec check at 1809 s, 198 s after the last moment that all eight cores were busy. The
   clean ``.ci/run`` of 0957253, which carries the change, from 09:47 to 10:21 UTC on 2026-12-25,
   took 1988 s (33 min 8 s): its spec check took 1802 s and its faults 143 s, with 13,019 s of
   ngspice in the deck benches and the same figures. The four sensing runs still started from
   1243 s, once the runs of the locked rows had all started, and the one at fs_cold, started at
   1437 s, ended the spec check at 1801 s. The order of the project's own rows therefore gains
   nothing while the locked rows' runs fill the first 1200 s. The change was kept, since it costs
   nothing.

7. The cut-cycle bench, added in 8f00c35, runs seven times (five corners and ss_cold's devices at
   27 and 125 C), 232.2 ns each. In the ``.ci/run`` of a588d4c, from 22:23 to 23:08 UTC on
   2026-12-25 with two to four scratch runs of the control block bench on the same eight cores, its
   runs took 5606 s of the spec check's ngspice (673 to 984 s each) and the whole run 2654 s
   (44 min 14 s), the spec check 2485 s and the faults 124 s. A 100 ps step limit in place of the
   bench's 50 ps, run at tt and ss_cold with ``signoff sim`` on a scratch copy of the deck from
   23:05 UTC, took 821 s and 785 s against 858 s and 767 s in that CI run, and moved the access at
   ss_cold from 5.5617 to 5.6033 ns. It was not kept. The clean ``.ci/run`` of b727ba5, from
   23:26:58 to 00:09:42 UTC on 2026-12-25 and 26 with nothing else on the machine, took 2564 s
   (42 min 44 s): ``make test`` 2558 s, its spec check 2394 s and its faults 120 s, with 17,666 s
   of ngspice in the deck benches, 5553 s of them in the cut-cycle bench, and every figure equal
   to those of a588d4c. The clean ``.ci/run`` of 9bf7cda, which adds tests only, from 00:12:37 to
   00:55:14 UTC on 2026-12-26, took 2557 s (42 min 37 s), its spec check 2384 s and its faults
   132 s, with the same figures.

8. The restart band, added in c338ae2, simulates 646 ns of the macro in a run, and the cut-cycle
   bench grew to 359 ns with its writes every 0.2 ns. The ``.ci/run`` of b7e2a7f in a clean clone,
   which ran the band at all six places as rows, from 07:42:25 to 09:20:22 UTC on 2026-12-26, took
   5877 s (97 min 57 s), ``make test`` 5869 s, its spec check 5673 s and its faults 144 s, with
   38,395 s of ngspice in all (``make cpu``): 13,552 s in the six band runs (1948 to 2615 s each)
   and 9125 s in the seven cut-cycle runs (1091 to 1596 s each). For its first 15 minutes it
   shared the machine with the last half-step band run and four control block runs. The band runs
   started at about 2000 s (tt) and 2900 s (the other five), once the locked rows' and the
   cut-cycle runs had started, and the last of them ended the spec check. It failed on two bench faults (Design failures, section Control path,
   "Wake bench stopped at tt on the new window gate" and "Cut-cycle reads with no read left to
   count"). CI now runs the band at the two places on ss_cold's devices alone, whose rows come
   first among the project's rows, and ``make band`` runs all six; that leaves out 9422 s of the
   band's ngspice. The wake bench's 50 ps limit adds its own share. No whole ``.ci/run`` of the
   final configuration was made in this session, so its time was not measured; the CI run of
   4b80e5f on landing took 3945 s, and its output was not kept.

9. The WE band, added in 677e409, simulates 1102 ns of the macro in a run, and CI runs it at
   ss_cold. The ``.ci/run`` of 6cc9a4b in a clean clone, from 16:00:39 to 17:43:10 UTC on
   2026-12-26, took 6151 s (102 min 31 s), with 37,544 s of ngspice in all (``make cpu``): 3955 s
   in the WE band's run, 2388 s and 2271 s in the restart band's two, 1366 to 1759 s in each
   cut-cycle run. For its first 30 minutes it shared the machine with five runs of the WE band
   (``make we-band`` commands). The WE band's run started 33 minutes in, once the locked rows'
   runs had started, and ended the spec check, so it sets CI's length: its 1102 ns in one deck
   are the next thing to split, for example into two decks of 21 writes run side by side.

10. In 4c0f9d6 the WE band runs as two decks of 21 writes side by side (``we_part``), and the
    restart search joins CI at ss_cold as four runs, one restart a transient of 57.7 ns. The
    ``.ci/run`` of 4c0f9d6 in a clean clone, from 20:39:09 to 22:02:19 UTC on 2026-12-30, took
    4990 s (83 min 10 s), ``make test`` 4984 s, its spec check 4760 s and its faults 167 s, with
    34,646 s of ngspice in all (``make cpu``): 1943 and 1982 s in the WE band's two runs, 487,
    1786, 1796 and 510 s in the search's four (3, 10, 10 and 3 restarts), 2329 and 2068 s in the
    restart band's two, 1148 to 1707 s in each cut-cycle run. Two scratch runs of 60 ns shared its
    first 5 minutes. The WE band's and the search's runs started about 25 minutes in and ended by
    58 minutes; five of the seven cut-cycle runs started only as they ended, and the last of
    those ended the spec check.

Why the benches cost what they cost
-----------------------------------

A macro deck holds 3865 transistors, 2272 of them in the 16 columns and 378 in the sequencer's
cells. Each is the kit's ``sg13_lv_nmos`` or ``sg13_lv_pmos`` subcircuit, which includes its model
card, so every transistor carries its own PSP model. In the wake run at tt of the CI run of 404cb00,
346 of the 375 s of analysis went into loading the matrix, that is into the transistor models, at
about 27 ms an iteration, and factoring and solving took 19 s. The time points are set by the
circuit's edges and the step limit, and a coarser limit trades fewer points for more rejected steps
and iterations, as attempt 3 shows. The same 30 ns of the function bench took 97.6 s with seven
other runs on the machine and 52.5 s alone, so eight runs at once give about 4.3 times the
throughput of one. The access and sensing benches drive the same stimulus and take the same time
points (12381 iterations each at tt); each carries a locked row under its own name, and a bench
cannot read another's results, so both run.
