Design failures
===============

Each note gives the symptom as it was seen, its cause and the fix. Figures name the run that gave
them; all of them come from schematic simulations.

Control path
------------

WLEN floating during the rail ramp
   In the control block bench at ss_cold, WLEN rose to 0.19 V while VVDD ramped up under CLAMP.
   The gate that drives WLEN had no path to VSS while its inputs were still undefined. CLAMP,
   which is up before VVDD, now drives a pull-down on WLEN, SAE and WEN, and SAE is also gated by
   CLAMP.

Old SAE pulse after a restart
   In the control block bench at ff_hot, a second address change 1.3 to 1.7 ns after the first
   let an SAE pulse that had passed the last stage cleared by ATP reach SAE after the new ATP rose
   (10 errors in the restart cases and the sweep). Every stage up to the SAE driver was cleared by
   ATP, but the driver itself was not. The SAE driver now has a 16 um NMOS gated by ATP on its
   output, which outweighs the driver's PMOS, and the stage two gates ahead is a NOR with ATP, so
   the two fight for about two gate delays only. The ATP driver was enlarged to carry the load,
   which costs 30 to 60 ps from pin to ATP. The block bench sweeps the second change from 0.7 to
   3.8 ns in 0.1 ns steps and gives 0 errors at tt, ss_cold and ff_hot. A scratch sweep at tt
   with another stimulus still caught one runt SAE of 0.62 to 0.66 V for about 15 ps where the new
   ATP rose exactly as SAE fired; a 10 ps sweep around it found none, so the band is narrower than
   10 ps. It is listed in ``signoff/pending``.

Wordline delay
   Pulse end to wordline at 50% is 0.22 ns in the timing block plus 0.23 ns in the row decoder at
   tt (block benches), against 0.3 ns in the access budget. The three gate stages from ATP to WLEN
   were kept, because the access row is met with a wide margin.

Periphery
---------

Sense amplifier and output latch slower than budgeted
   With a 100 mV bitline split, Q reaches 90% of its swing 0.72 ns after SAE for a rising output
   and 0.71 ns for a falling one at tt, and 0.98 ns for both at ss_cold, against 0.45 ns for the
   amplifier and dout together (block bench ``benches/blocks/sense.sp``, separate ngspice runs of
   2026-12-24 at tt, ss_cold and ff_hot). Most of it is the amplifier's slow split at that input,
   and dout waits for the split by design so that the common dip of both outputs cannot disturb Q.
   The access row is met at every corner in the sign-off run, so the sizes were kept.

Header leakage at the fast corner
   The off header leaked 1.42 uA at ff_hot against its 0.85 uA share (header block bench), because
   the PMOS off-current rises about 330 times from tt to ff_hot, not 85 times. The fingers use
   l = 0.15 um, which leaks 27 pA/um at tt against 46 pA/um at 0.13 um. The fast-corner sleep row is
   a stretch row, and the figure is printed by the sleep bench.

Logic share of the sleep current
   The sleep bench gives 0.204 uA from VDDL at tt in the sign-off run of 2026-12-24, 07:19 UTC,
   against the 12 nA share of the always-on logic. The sequencer block bench draws about 5 nA at
   rest. In copies of the sleep bench run by hand on 2026-12-24, a 0 V meter on each sequencer
   output found 119 nA in CLAMP and 58 nA in the header's gate drivers. The figure stayed at 0.201 uA
   with WCLK stopped and at 0.200 uA with ``chgtol=1e-17``. The cause is the bench's window, 20 to
   60 ns, in which VVDD is still discharging (0.30 V at 20 ns, 0.27 V at 60 ns). CLAMP and the
   header gates carry the displacement current of the gates that they hold against the falling rail.
   Run to 300 ns, the same copy gave 35 nA from VDDL, 11 nA from VDDH and 3.7 nA from VDDA between
   260 and 300 ns, with VVDD at 0.21 V and still falling. The sleep row is judged on the early,
   higher figure. The bench does not yet wait for a settled rail, and the logic share stands in
   ``signoff/pending``.

Operating point of the array
   Without initial conditions, the operating point left every bitcell balanced halfway. The row
   decoder bench then crawled at ss_cold and drew 69 uA from the array. Every bench that contains
   the array now sets each cell with ``.ic``.

Benches
-------

CPU time of the first macro run
   The first access bench took 694 CPU seconds for 64 ns (10.8 s per ns). The operating point alone
   took about 90 s of gmin stepping through the collapsed rail, and the Sparse solver, a relative
   tolerance of 1e-4 and a 20 ps step limit made every later step dear. The macro benches now skip
   the operating point with ``uic`` (every node that matters has an initial condition), use KLU and
   the default relative tolerance, and limit the step to 50 ps. The same bench then took 201 s and
   gave the same access time.

Timestep too small in the function bench
   With a 100 ps step limit, the function bench at tt stopped at 66.2 ns, during the write of word 4,
   with "timestep too small". The step limit of 50 ps avoided it in the same run. After the SAE
   fix, a separate ``signoff sim`` run of the function bench at tt with a 200 ps limit ran through
   with 0 errors in 571 s against 608 s; only tt was tried, so the 50 ps limit stays.

CPU time of the retention bench
   With the 50 ps step limit, the retention bench (inverse 0, ff_hot) took 857 s and 16509 time
   points, most of them in the 500 ns of power-down where only WCLK moves. With a 500 ps limit it
   took 498 s and 6771 time points, with 0 bit errors in both and VVDD at 0.843 and 0.842 V after
   510 ns of power-down. Both were separate ``signoff sim`` runs of 2026-12-24. The retention bench
   alone now uses the 500 ps limit.

Sleep current of the sequencer
   At the default charge tolerance, the sequencer block bench gave 10.7 nA at rest instead of about
   5 nA. Each WCLK edge couples a spike of about 7 uA and 0.55 fC into VDDL, and the integration
   error on these spikes inflated the average. The block bench takes its current figures with
   ``chgtol=1e-17``.
