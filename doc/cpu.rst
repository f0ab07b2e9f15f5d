CPU time of the sign-off run
============================

The figures below come from the ngspice logs of the sign-off run
``signoff run signoff/melwake.toml -j 7`` of 2026-12-24, 18:12 UTC, on the sources of 597ca56,
with seven ngspice runs at a time on the eight cores of the build machine, one thread a run, while
two further block-bench runs of the crossing study shared the machine. ``make cpu`` prints the
table of every run from ``build/signoff/melwake/spec``. Every macro bench simulates the extracted
column.

The run took 2413 s from start to verdict (40 min 14 s), and its ngspice runs took about
15,700 s in all: 14,589 s in the runs that ``melwake.cputable`` reads, plus the two restart runs,
whose decks print no resource report, and the two sleep runs of the planted fault. That is more
than the 30 minutes that CI aims at. A clean ``.ci/run`` of 11258e4 on the same machine, with
nothing else running, took 37 min 41 s, of which ``make test`` took 2254 s (pytest 14 s, the
column's configuration 21 s, the macro's sign-off 2136 s in its spec check). That is over the
30 minutes that CI aims at, and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 14 12 14 14 14

   * - Bench
     - Simulated ns
     - Runs
     - Seconds, all runs
     - Slowest run, s
   * - function
     - 236.8
     - 5 corners
     - 5058
     - 1168 (fs_cold)
   * - wake
     - 160
     - 5 corners
     - 2390
     - 533
   * - access
     - 100
     - 5 corners
     - 2242
     - 519 (fs_cold)
   * - sensing
     - 100
     - 5 corners
     - 2021
     - 435
   * - retention
     - 662.5
     - ff_hot, inverse 0 and 1
     - 1702
     - 851
   * - sa_offset
     - 2 a sample
     - ss_cold, 50 samples
     - 580
     - 17
   * - energy
     - 80
     - tt
     - 290
     - 290
   * - sleep
     - 60
     - tt and ff_hot, inputs low and high
     - 259
     - 73
   * - rsnm, write_margin
     - dc sweeps
     - 5 corners and 50 samples, 50 samples
     - 48
     - 1

Against the first macro's run (6977 s of ngspice), the benches now start from an operating point
(about 30 s a run), the access and sensing benches read ten words instead of four, the sensing
bench runs at every corner, the macro carries the extracted column and the replica, and the sleep
bench runs with every input high as well. The function bench is still the largest share. Making
it cheaper (a coarser step limit, which stopped a write with "timestep too small" on the first
macro) was not tried in this round.
