CPU time of the sign-off run
============================

The figures below come from the ngspice logs of the sign-off run
``signoff run signoff/melwake.toml -j 8`` of 2026-12-24, 07:19 UTC, on the sources of commit
b93d8bd, eight ngspice runs at a time on the eight cores of the build machine, one thread a run.
``python3 -m melwake.cputable build/signoff/melwake`` prints the table of every run; ``make test``
prints it after each sign-off run. All benches are schematic simulations.

The run took 1136 s from start to verdict, and its ngspice runs took 6977 s in all. The pytest suite
took 11 s on its own, and ``make build`` takes a few seconds, so ``.ci/run`` fits in the 30 minutes
it aims at with about a third to spare. The last runs to start are the two retention runs, because
``signoff run`` takes the rows in the order of the locked limits.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 14 10 12

   * - Bench
     - Simulated ns
     - Seconds at tt
     - Runs in the sign-off
     - Seconds, all runs
     - Slowest run, s
   * - function
     - 236.8
     - 617.8
     - 5 corners
     - 3153.8
     - 688.1 (fs_cold)
   * - wake
     - 160
     - 284.2
     - 5 corners
     - 1455.9
     - 309.6 (fs_cold)
   * - retention
     - 662.5
     - not run at tt (498 s at ff_hot, inverse 0, in a separate run)
     - ff_hot, inverse 0 and 1
     - 1032.2
     - 521.3
   * - access
     - 64
     - 147.4
     - 5 corners
     - 774.0
     - 161.8 (fs_cold)
   * - sleep
     - 60
     - 87.6
     - tt, ff_hot
     - 167.4
     - 87.6 (tt)
   * - energy
     - 80
     - 162.0
     - tt
     - 162.0
     - 162.0
   * - sensing
     - 64
     - not run at tt
     - ss_cold
     - 148.1
     - 148.1
   * - sa_offset
     - 1.4 a sample
     - not run at tt
     - ss_cold, 50 samples
     - 81.7
     - 2.6
   * - rsnm
     - dc sweeps
     - 0.4
     - 5 corners
     - 1.6
     - 0.4

The function bench is the largest share: 32 accesses at 6 ns slots after a 33 ns wake, with the
256 bitcells, the periphery and the sequencer's standard cells all as PSP transistors, at about
2.6 s per simulated ns. Its steps are set by the error control around the accesses and the WCLK
edges, not by the 50 ps step limit: with a 200 ps limit the tt run took 571 s instead of 608 s (the
two were separate ``signoff sim`` runs of 2026-12-24, seven runs at a time).

The retention bench runs with a 500 ps step limit, because its 500 ns of power-down move nothing
but WCLK. See "CPU time of the retention bench" in ``failures.rst`` for the figures with the 50 ps
limit of the other benches.

An earlier full run of 2026-12-24, started at 06:22 UTC on the cells before the SAE fix, was still
in its retention runs 48 minutes after its start when the machine stopped, so it has no verdict. It
shared the eight cores with block benches, and its retention runs used the 50 ps limit; its
figures are not used here.
