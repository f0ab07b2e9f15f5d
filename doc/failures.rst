Design failures
===============

Each note gives the symptom as it was seen, its cause and the fix. Figures name the run that gave
them. Simulated figures come from schematic simulations unless a note names the extracted column,
and those of the sequencer flow from its static timing.

Pins and rails
--------------

Address and WE pins shorted to the detector's buffers
   In a dc run of the first macro with VVDD at 0 V and A0 and WE at 1.2 V through 1 kohm, the
   pins pushed 506 uA into VVDD, and in the wake bench A0 and A2 lifted the collapsed rail from
   0.55 V to 1.04 V before EN0 rose. The detector named its buffer outputs ``a0`` to ``a3``, ``we``
   and ``ready``, which ngspice joins with the ports A0 to A3, WE and READY, so each pin was also
   driven by an inverter on VVDD. The nets are now ``addr0`` to ``addr3``, ``write`` and ``wake``,
   and ``tests/test_names.py`` refuses two names in one subcircuit that differ only in case, over
   every cell and the synthesised sequencer.

D back-powering the gated rail
   With all 16 D pins high in power-down, the first macro's write drivers fed 5.6 uA into VVDD and
   held it at 0.85 V, because D reached the source of the input transmission gate, whose PMOS well
   is VVDD. D now drives an inverter pair first, so every input pin meets only gates in the
   periphery. The sleep bench runs with every input low and, as its own rows, every input high:
   VVDD settles at 138 and 146 mV at tt and at 111 and 126 mV at ff_hot, and the sleep current is
   22.2 and 22.1 nA at tt, 3.54 and 3.51 uA at ff_hot (``signoff sim signoff/melwake.toml sleep``
   with ``--at inputs=1``, schematic runs of 2026-12-24 on the cells of e788069).

Initial conditions ignored under uic
   The first macro benches set VVDD, the bitlines and the array with ``.ic`` and started the
   transient with ``uic``. At tt the wake bench still had VVDD at 0.23 V after 1 ps and 0.32 V at
   the release of PD, and CLAMP at 0.20 V and EN0 at 0.56 V after 1 ps, against 1.2 V and 0 V
   set. An inverter of the kit's devices in a small deck showed the cause: under ``uic`` the OSDI
   PSP devices start from charges taken at 0 V and ignore ``.ic``, so an output set to 0 V started
   at 0.66 V and one set to 1.2 V at 2.03 V. Without ``uic`` the operating point holds every
   ``.ic`` node, and the same deck starts at 0 and 1.2 V. Every macro bench now starts from the
   operating point with the array, VVDD, the bitlines and the always-on nodes (header gates off,
   EN low, CLAMP high, READY low) held by ``.ic``, which costs about 30 s at each corner. VVDD at
   the release of PD is printed and judged (at most 50 mV) by a row of its own on every bench that
   wakes: 0.02 mV at tt in the wake and access benches, where the wake took 30.37 ns against
   30.30 ns in the sign-off run of b93d8bd (schematic runs of 2026-12-24).

Sleep current measured while the rail discharged
   The first sleep bench averaged 20 to 60 ns after a ``uic`` start, while VVDD still fell, and gave
   0.252 uA at tt and 3.55 uA at ff_hot in the sign-off run of b93d8bd, of which 0.204 uA at tt came
   from VDDL as displacement current through CLAMP and the header's gate drivers. The bench now lets
   the operating point settle VVDD with the array and the always-on nodes held, averages from 20 to
   60 ns, and prints the slope of VVDD over that window, judged at most 20 mV/us (about 5 nA
   through the 0.24 pF that CLAMP and the gate drivers couple to the rail). At tt it gives 22.2 nA:
   3.7 nA from VDDA, 3.9 nA from VDDH and 14.5 nA from VDDL, with a slope of 0. At ff_hot it gives
   3.54 uA: 1.33, 1.35 and 0.87 uA, with a slope of 0.085 mV/us (schematic runs of 2026-12-24). A
   transient long enough to settle the rail after an entry through PD would take hundreds of
   microseconds, so the entry from the awake macro is judged in the wake bench (``entry_errors``).

Q before READY
   The retention bench at ff_hot left A at word 0 through the sleep. VVDD fell only to 0.83 V in
   500 ns, the output latches kept the word read before the sleep, and Q showed it 1.4 ns before
   READY rose, so a READY cycle that did nothing would have passed. The bench now moves A in
   power-down to word 1, whose pattern is the opposite of word 0's, and every later read flips
   every bit. ``melwake.clamped`` counts every Q bit that is not low between CLAMP's release and
   READY's rise, in the retention and wake benches. In the wake bench at tt (schematic run of
   2026-12-24, cells of e788069) it found 32 such bits over the two wakes, every output of both.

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
   10 ps. The isolated sense amplifier and the strobed output latch that followed make a runt SAE
   harmless to Q, which the restart bench judges (row ``restart_whole_word``).

Wordline delay
   Pulse end to wordline at 50% is 0.22 ns in the timing block plus 0.23 ns in the row decoder at
   tt (block benches), against 0.3 ns in the access budget. The three gate stages from ATP to WLEN
   were kept, because the access row is met with a wide margin. With the extracted column the model
   bench's read deck gives 0.544 ns at tt and 0.872 ns at ss_cold from ATP's fall to the wordline,
   against 0.3 and 0.55 ns, of which WLEN to the wordline is 0.289 and 0.454 ns (``signoff sim
   signoff/melwake.toml model`` at each corner on 3dd5aef, doc/model.rst). The row decoder alone
   meets its own 0.3 ns at tt in the wordline bench (0.267 ns), and the project's wordline rows
   judge that step. The whole span is judged at tt by the row ``pulse_end_wordline``, which is
   missed and stands in ``signoff/pending``.

The notes below come from schematic simulations of 2026-12-24. Where a note names a scratch run, it
is an ngspice run of a copy of ``benches/blocks/control.sp`` with the same corner header and cells
and with its waveforms written out, which is not kept in the project.

Precharge off during the rail ramp
   In the control block bench at tt, PRE_N rose with VVDD under CLAMP to 1.15 V at 1.30 ns, and
   ``errors_clamp`` was 1 at tt, ss_hot, ff_hot_low and sf_cold. CLAMP held WLEN, SAE, STROBE and
   WEN low but reached no device of the precharge enable, whose inputs come from two delay lines
   that start the ramp in the wrong state. The precharge predriver is now an OR-AND-invert gate in
   which clamp_n (CLAMP inverted) is in series with the four NMOS inputs and drives a 0.6 um PMOS
   that pulls pre_x up, so PRE_N is low (precharge on) while CLAMP is high and nothing fights.
   CLAMP itself still reaches gates only. ``errors_clamp``, which now also requires PRE_N low in
   the bench's second CLAMP period, is 0 at all twelve corners (``signoff sim
   benches/blocks/blocks.toml control``, 2026-12-24).

Runt windows at a restart
   In a scratch run at tt on the cells of 7986645, a second ATP rose 0.21 ns after the first fell,
   0.12 ns after wlen_a had opened the window. ATP shut the window at once, and a WLEN pulse of 0.14
   ns raised the wordline to half the supply for 0.10 ns. The restart window then opened 0.09 ns
   after the second ATP fell and was shut again 0.18 ns later. The precharge delay line registered
   the first runt's stop of precharge only 0.6 ns later, so the latch that lets the window wait for
   precharge still read ready when ATP fell, and shut the window only after it had opened. Two
   changes mend this. Once WLEN rises, the window now holds against fire, block and ATP for 0.22 ns
   at tt, until a copy of WLEN through four inverters, two of them slow to pass a rising edge, ends
   the hold. A window thus either never reaches WLEN or opens its wordline fully. CLAMP still ends
   it at once. PRE_N enters the precharge-ready gate directly, so a stop of precharge clears it at
   once and the restart waits for a full precharge. In the same scratch run the wordline then rose
   to the full supply for 0.23 ns above 90%, and the restart window was a normal one. The changes to
   the timing block cost 44 ps of access time at tt and 85 ps at ss_cold (``signoff sim
   signoff/melwake.toml access``, schematic, 2026-12-24, the same tree with the earlier and the new
   timing block: 2.5715 against 2.6155 ns and 3.864 against 3.949 ns). That left 51 ps to the 4 ns
   of the access_stretch row at ss_cold, which the smaller output latch then used up (section
   Periphery, "Access time over the stretch goal at ss_cold").

Window hold outlasting ATP
   The first hold ended on a copy of WLEN whose last stage was a 0.3 um long-channel device
   driving the hold gates. In a scratch run at tt the hold kept the window open for 1.2 ns, past
   the end of the second ATP. The window then sensed the latched old address, and its sense
   request reset the cycle latch that the second ATP had set, so the new address got no window.
   The hold now ends after about 0.22 ns at tt, well inside the shortest ATP, and ok_n enters the
   sense enable gate, so a window that was open when ATP came never senses, however long its hold.

SAE latch lost on a request cut by ATP
   In a scratch run at ss_hot with the macro's loads, a trip 0.1 ns before a new ATP started a sense
   request that was cut 0.26 ns later, once ATP had risen. The SAE latch had not closed and let go,
   and SAE and STROBE ran 0.26 ns and 0.18 ns against 1.0 ns and 0.34 ns. The latch's keep gate was
   0.45 um against the 6 um of input gate that it drives, so it closed only after the request pulse
   had ended. The keep gate is now 1.5 um, a low-threshold copy of ATP that drives nothing else
   blocks the request gate, and the stack node under the trip input is charged while ATP is high, so
   that a trip arriving then cannot pull the request node down by charge sharing.

Restart cases of the control bench at slow corners
   At ss_hot the control block bench counted ``errors_4``, ``errors_4b``, ``errors_5`` and ten
   sweep cases as failures where the bench and not the circuit was wrong. Its slots ended before
   a restart could finish, two address changes 1.3 ns apart merged into one pulse, and an SAE
   requested just before a new ATP crossed half the supply after it. The bench now has longer
   slots, judges a merged case 4b as one read of the final address, and counts requests rather
   than SAE crossings (Block benches at the corner crossings, section Control path). With the
   circuit changes above, every check passes at all twelve corners.

Cut cycles that waited too long
   The cut-cycle bench (``benches/cut_cycle.sp``: late writes with the next address and D at the
   4.0 ns hold, and restarts 0.9 to 3.5 ns after an address change) was first run on the timing
   block of 8a8bdda, in the tree of 8f00c35 (``signoff sim signoff/melwake.toml cut_cycle``,
   extracted column, 2026-12-25). At ss_cold a read after a restart took 6.4505 ns. On ss_cold's
   devices at 1.08 V and 27 C the write with WE 2.5 ns after its address was lost (16 bit errors),
   and at 125 C every late write went into the next word with the next data (176 bit errors). In
   both of these runs a read was still wrong 7.3 ns after its address, so the access post stopped.
   tt gave 4.4552 ns, ff_hot 3.5167 ns and sf_hot 5.6108 ns, with no errors; fs_cold was not run.

   A shortened copy of the deck with the timing block's nodes saved (two late writes and three
   restarts, 98 ns, same command on a scratch configuration) showed the cause at ss, 125 C. WE
   rose at 42.55 ns and cut the open read window of word 14. WLEN fell at 43.42 ns, but the
   stretched copy of WLEN fell only at 44.71 ns (1.29 ns, against 0.46 ns from WLEN to the
   wordline), precharge started at 45.12 ns, the five-stage precharge delay line ended at
   46.00 ns, and the ok latch, the idle and block gates and the window gate took WLEN up at
   47.07 ns. That is 2.71 ns after ATP's fall, against 0.41 ns in an uncut read, and 0.52 ns after
   the next address had arrived at the hold. The address and data latches close as WLEN rises,
   so the write took word 6 and its data.

   The changes, each run with the same command:

   #. The stretched copy of WLEN with two long-channel stages instead of four, WLEN out of the
      precharge predriver (the copy covers it), three precharge delay stages instead of five, and
      a write that waited only until precharge had started and TRIP was low. On the shortened deck
      at ss, 125 C, WE's rise to its write window took 3.45 ns and the read at the hold 5.74 ns,
      with no errors. The write's own ready signal came 0.06 ns ahead of the precharge delay line,
      so that path was dropped.
   #. In a304f84, two plain stages after the long-channel ones, so that the precharge predriver
      sees a sharp edge (the slow stage had driven its gates directly, and precharge started
      0.44 ns after the copy's fall), and stronger precharge-ready, ok-latch and window gates. The
      whole bench at the five corners and on ss_cold's devices at 27 and 125 C gave no errors, an
      access of at most 5.6201 ns (ss_cold, a restart 1.3 ns after the first change, which meets
      the first window as it opens and waits out its hold) and WE to the write window of at most
      3.2656 ns.
   #. In a588d4c, 0.3 um instead of 0.5 um in the long-channel stages and a 2.4 um pull-up in the
      idle gate. The copy of WLEN now falls 0.31 to 0.33 ns after WLEN at tt and 0.45 to 0.47 ns
      at ss_cold, about one delay from WLEN to the replica wordline (0.28 to 0.29 and 0.44 to
      0.45 ns). A window cut as it opens is held 0.23 ns (tt) and 0.37 ns (ss_cold) from WLEN's
      rise before it can close, so the replica wordline starts up about when WLEN falls, and the
      copy carries precharge over that gap until the replica wordline holds it. On the shortened deck
      with restarts at 1.3, 1.7 and 2.5 ns the worst access was 5.572 ns at ss_cold and 5.359 ns
      at ss, 125 C, and WE to the write window 3.21 and 3.15 ns. The control block bench gave no
      error and no precharge overlap at tt and ff_hot (``signoff sim benches/blocks/blocks.toml
      control``).
   #. Twice the width in the inverters that read the replica wordline gained 40 ps at ss_cold on the
      shortened deck (5.532 ns) and was not kept, because it starts precharge closer to the
      wordline's fall, which the control bench had checked with the smaller devices.

   After a cut window the next window still waits for the old wordline and for precharge. In the
   clean CI run of a588d4c (2026-12-25, 22:23 to 23:08 UTC) the bench gave no errors at any of its
   seven runs, and its slowest read took 5.5617 ns at ss_cold, 1.53 ns more than the access
   bench's 4.03 ns there, with WE to the write window at most 3.2125 ns.

Partial wordline when an address change meets the decoder's latches
   The control block bench on the cells of a588d4c counted one partial wordline at ss_hot
   (``errors_runt`` 1, ``signoff sim benches/blocks/blocks.toml control --corner ss_hot``,
   2026-12-25). In a copy of that run with its waveforms written out, the sweep case with A3
   1.8 ns after A2 sent A3 to the pins after the first pulse had fallen and just before WLEN rose,
   so the row decoder's address latches closed on a changing address, and wl4 reached only
   0.515 V for 0.49 ns. The second pulse cut the window with no sense request, and the restart
   opened wordline 12. WLEN now rises 8 ps sooner after ATP, because it no longer drives the
   precharge predriver, and that moved this case of the 0.1 ns sweep onto the race, which the
   old cells had missed. Nothing was changed for it: it is not mended. On the cells of b7e2a7f
   WLEN rises 30 ps later at ss_hot, and the same bench counted no partial wordline there; the race
   remains, and no case of the bench's sweep falls on it (Block benches at the corner crossings,
   section Control path).

Restart that meets the first window as it opens
   A scratch deck of one case on the timing block of feb700a (extracted column, ss_cold, 25 ps
   step limit, 2026-12-26) read word 7, changed to word 1 (A1 and A2 fall) and 1.200 ns later to
   word 14 (A0 falls, A1 to A3 rise). Words 7 and 1 hold FFFF and word 14 0000, and Q still showed
   word 7 6.45 ns after the restart. Its waveforms, from the restart's pins at half supply:

   - the first change's pulse fell at 0.164 ns and the window gate (wlen_a) rose at 0.322 ns;
   - the restart's pulse rose at 0.451 ns, while the window was opening, and WLEN reached half
     supply only at 0.636 ns, so the window was held with the new address in the decoder;
   - the precharge predriver had not switched on the half-risen gate, and precharge stopped (PRE_N
     rose) only at 1.021 ns, after the stretched copy of WLEN;
   - pre_ready fell at 1.179 ns, the hold ended and WLEN fell at 1.310 ns, and ok_n rose at
     1.355 ns, but the pulse fell at 1.411 ns, before idle (1.554 ns) and block (1.688 ns);
   - in that gap fire, block and ATP were all low, and the window gate opened a second window
     (wlen_a at 1.570 ns, WLEN at 1.934 ns, wordline 14 from 2.445 to 3.035 ns) with precharge off
     and no sense request, since ok_n was high;
   - the cycle latch fell at 3.802 ns with no sense request before it, so at the end of the write
     chain, and no window opened before the next address change.

   After a cut window, only block kept the next window shut, and block follows precharge's stop
   through PRE_N, pre_ready, the ok latch and the idle gate, which ended after the pulse when the
   restart slowed the cut window's opening. The restart band (``benches/restart_band.sp``, 41
   restarts 1 ps apart around this place) ran on this block in a form that had no place segment
   yet, with the same 41 cases (``signoff sim signoff/melwake.toml restart_band --corner ss_cold``
   and ``restart_band_fine --corner ss_cold --at band_first=1.178``, 2026-12-26 from 05:37 UTC,
   ``band_first`` 1.178 ns at ss_cold and 1.507 ns on its devices at 125 C from a scratch run of
   the place). Their post scripts were run again by hand with that deck's windows, since the
   committed ones moved 18 ns with the place segment:

   - ss_cold, 50 ps step: restarts 1.206 to 1.211 and 1.213 to 1.215 ns after the first change
     never read word 14, 144 bit errors; the other reads took at most 5.629 ns;
   - ss_cold, 25 ps step: restarts 1.195 to 1.201 ns never read, 112 bit errors; the others at
     most 5.549 ns;
   - ss_cold's devices at 125 C, 50 ps step: no error, at most 5.685 ns.

   The other corners were not run on this block. The changes, each made in
   ``cells/gen/control.py``:

   #. The window gate takes pre_ready itself. An inverter gives pre_wait, a 12 um pmos on it heads
      the gate's pull-up stack, a 3 um pmos on wlen_n beside it keeps an open window's pull-up when
      pre_ready falls under it, and two 0.5 um nmos on pre_wait and wlen_n hold a shut window shut.
      A shut window therefore opens only while precharge is on and has run its delay since the last
      window stopped it, whatever the order of the pulse's fall and the chain to block. The case
      above read word 14 in 3.884 ns (the first window now fell back before WLEN rose), and the
      case at 1.214 ns with a 50 ps step in 3.921 ns. An address change with no restart after it
      (same deck, at each corner) raised WLEN 49 ps later at ss_cold and 29 ps later at tt than on
      feb700a, most of it from the 3 um gate on wlen_n.
   #. 16 um for the pmos on pre_wait, 1 um for the one on wlen_n and 0.3 um for the two nmos. WLEN
      now comes 32 ps later at ss_cold and 19 ps later at tt than on feb700a. The band at the bench's
      50 ps step and at 25 ps, at the five corners and on ss_cold's devices at 125 C, gave no bit
      error and at most 5.7982 ns (Block benches at the corner crossings, section Restart band).

Wake bench stopped at tt on the new window gate
   In the CI run of b7e2a7f the wake bench at tt stopped at 150.695 ns with ``Timestep too small``
   on the sequencer's node ``_03_``, as the macro powered down, and the bench's rows had no value
   at tt. It ran with a 100 ps step limit, chosen to save CPU while it mostly waits; the other four
   corners passed. The window gate's new devices (b7e2a7f) are the only change in its path. The
   wake bench now runs with the 50 ps limit of the other macro benches. With it (``signoff sim
   signoff/melwake.toml wake`` at the five corners on the tree of the fix, 2026-12-26 from
   09:23 UTC) tt, ff_hot, sf_hot and fs_cold met every row, but at ss_cold the write of word 10
   1.3 ns before READY falls (``ready_fall_write``) and the write of word 12 inside READY's own
   read (``ready_overlap``) each counted 16 bit errors. The same deck on the timing block of
   feb700a met both at ss_cold (from 09:35 UTC). Both were a write whose WE pulse met the read
   window as it opened, the next note.

Write whose WE pulse meets the read window as it opens
   A scratch deck of the WE band's form (the whole macro with the extracted column, ss_cold, 50 ps
   step limit, 2026-12-26 from 13:37 UTC, on 4b80e5f): word 7 read and settled, word 1 with new D,
   WE 1.099 to 1.127 ns after the address, every 4 ps, and the next address and inverted D exactly
   4.0 ns after WE's rise. At 1.119, 1.123 and 1.127 ns the first WEN after WE's rise came in the
   next cycle, 5.80 to 5.86 ns after WE, with words 6, 8 and 9 of the hold in the decoder: word 1
   kept its data and the word at the hold took word 1's old data. The two wake rows that failed at
   ss_cold are the same event around READY. The WE band with the deck and post of 677e409 on
   the cells of 4b80e5f at ss_cold (``signoff sim signoff/melwake.toml we_band --corner ss_cold
   --at we_first=1.106``, from 13:59 UTC) missed three of its rows: WE 1.116 to 1.125 ns and
   1.127 ns after the address (k = 11 to 20 and 22, taken at the pins) wrote in the next cycle,
   5.81 to 5.85 ns after WE's rise, and 17 of the later cases raised WLEN 3.53 to 3.79 ns after
   it; 288 bit errors in all, 31 reads never settled (access counted as 6.93 ns), and WE to the
   write window 5.85 ns. Its place row was met (4.64 ps).

   The write flag latch closes as the window gate rises, so a WE pulse that rises just after it
   leaves the write request outside the window. The pulse came either inside the window's hold,
   which kept the window open, or while the gate was at half swing, where the pulse turned off the
   gate's pull-up and the half-low wlen_n held its pull-down off. The window then ran as a read,
   and its sense request or the end of the write chain ended the cycle with the request still set,
   so the next address's window wrote it. The changes, each made in ``cells/gen/control.py``:

   #. A node pend, high while a write request waits that the latch has not taken (a NOR of wrq_n
      and wflag, then two inverters). A 16 um pmos on pend at the head of the gate's pull-up, a
      1 um nmos on pend in the cut group behind the hold, and pend as a fifth input of the sense
      request's NOR. An address change alone (the WE band's place segment, ss_cold and tt, from
      13:45 UTC) raised WLEN 32 ps later at ss_cold and 17 ps later at tt than on 4b80e5f, from
      the series pmos, so this was dropped before a band run.
   #. pend joins pre_ready in a NAND that gives pre_wait, in place of the series pmos: 4 ps later at
      ss_cold, 3 ps at tt. The wake bench met both rows at ss_cold (from 13:47 UTC), but in the
      scratch deck above (from 13:47 UTC) WE at 1.123 ns still wrote word 8, 5.823 ns after WE's
      rise, and at 1.127 ns the write window came 3.979 ns after it. There the pulse rose at
      215.131 ns while the gate was at half swing; the gate stayed near 0.6 V for 0.8 ns until
      the pulse fell, the window then opened fully and held until wlen_old rose, and only then did
      pend cut it. The write chain, cleared by the pulse, had restarted at its fall with the held
      window's WLEN still high, and its done rose 1.7 ns later, after the cut, and ended the cycle
      before a write window.
   #. pend's nmos, now 3 um, pulls the gate straight to ground, outside the hold. It cuts a
      half-open or held window while the write pulse is still high, so the chain stays clear and
      the write window opens after the pulse as for a write that meets no window. The scratch deck
      with six writes 4 ps apart (from 14:05 UTC) at ss_cold from 1.106 ns, tt from 0.845 ns,
      ff_hot from 0.803 ns and ss_cold's devices at 125 C from 1.439 ns, WE to the address pins at
      half supply, raised WEN with word 1's address on the pins every time, its window 1.844 to
      1.885 ns after WE's rise at ss_cold, 1.35 ns at tt, 1.22 ns at ff_hot and 2.24 ns at 125 C.
      An address change alone raises WLEN 15 ps later at ss_cold and 8 ps later at tt than on
      4b80e5f, from the nmos's drain on the gate. The wake bench at ss_cold met every row (from
      14:30 UTC), and so did copies of it with a 25 ps step limit and the write of word 12 inside
      READY's read moved 45, 30 and 15 ps earlier, not moved, and 15 ps later (from 14:40 UTC).
      The WE band (Block benches at the corner crossings, section WE band) runs this block.

WE band's last read past the run's end
   The first runs of the WE band (the commands of ``make we-band`` on the decks of 677e409,
   2026-12-26 from 14:22 UTC) gave an access of 6.548 ns on ss_cold's devices at 125 C with no
   bit error: the deck stopped 0.05 ns before the end of its last window, the return to word 7
   after the last write, so that read counted as unsettled. The deck now runs 0.1 ns past that
   window's end, and a test holds every window and check of the band, cut-cycle, access and
   sensing decks inside the run. The last read of those runs was timed again by hand to the
   run's end (section WE band of the crossings).

Restart band off its place after the pending-write cut
   The CI run of 6cc9a4b (2026-12-26, 16:00 to 17:43 UTC) missed the restart band's two place
   rows: the restart that meets the first window as it opens now lies 12.08 ps (ss_cold) and
   12.92 ps (ss_cold's devices at 125 C) later than on the block of b7e2a7f, where the places were
   measured, since the window gate now carries the pending-write nmos. So the band ran 12 ps early,
   and only its last two or three restarts were held: the slowest read took 5.9588 ns at ss_cold
   (k = 39) and 5.8471 ns at 125 C, with no bit error. ``band_first`` is now 1.213 ns and
   1.542 ns, 20 ps before the measured places. The band there (``signoff sim signoff/melwake.toml
   restart_band --corner ss_cold`` at each, on 6cc9a4b, from 17:22 UTC) met every row: no bit
   error, the slowest read 5.9246 ns at ss_cold and 5.825 ns at 125 C, places -0.08 and 0.085 ps.
   The held restarts read slower than on b7e2a7f (5.7916 ns at ss_cold), 75 ps inside the 6 ns
   row; no change was made for it.

Window gate left between the rails after a held cut
   The restart search (``benches/restart_search.sp``: one restart a run, every Q rising, each
   interval whose ends differ in the cycle or in access halved below 0.04 ps; Block benches at
   the corner crossings, section Restart search) on the timing block of bc9689f at ss_cold
   (``signoff sim signoff/melwake.toml restart_search --corner ss_cold --at band_first=1.213 --at
   search_part=2``, 2026-12-30 from 19:48 UTC) read in up to 7.6134 ns, restart 25.195 ps after
   ``band_first`` (1.23819 ns between the pins), used its 16 restarts and left two intervals open;
   its neighbours 0.04 ps away read in 5.2 to 7.0 ns, some with a second window and no precharge
   before it. The same deck's first version on that block (from 18:57 UTC, the four parts) gave
   4.06, 4.06, 7.61 and 5.95 ns.

   A held window is cut when its hold ends while ATP is high. The gate's main pull-up waited only
   for pre_wait, which follows PRE_N through pre_ready, and pre_ready's 0.3 um nmos let it lag
   PRE_N by about 0.4 ns at ss_cold. An ATP that fell inside that lag turned the pull-up back on
   for a moment and left wlen_a part way up, where only the two keepers held it against the
   inverter's threshold; the gate settled late, either high with no precharge before the next
   window or low with precharge starting late. The changes, each in ``cells/gen/control.py``:

   #. pre_x, the precharge predriver, joins pend_n and pre_ready in the NAND that gives pre_wait,
      so that the main pull-up conducts only while precharge is on: once a window has started,
      pre_x shuts it within two gates, and a cut window goes to ground with nothing pulling it
      back. The search at ss_cold (from 19:00 UTC, four parts, the deck's first version) read in at
      most 4.0651, 4.0634, 6.0575 and 5.9557 ns, no bit error. Every cut now has its precharge,
      and the slowest reads lie on either side of two points: 21.914 ps (6.0575 ns), where the
      restart's ATP meets the first window's gate at half swing and the window is held only after
      the gate has hovered, and 40.96 ps (5.9557 ns), where the second window waited for the ok
      latch, whose 0.6 um nmos clears ok_n 0.16 ns after pre_ready.
   #. The hold's three pmos at 2 and at 3 um in place of 1 um, so that a held window leaves the
      middle sooner (part 2 of the search, from 19:44 UTC): the wider devices also held the gate
      longer against the cut at the hold's end, the point moved 5 to 10 ps later, and the read at
      40.96 ps took 6.05 ns. The runs were stopped and the change dropped. A wider window
      predriver (3 and 6 um in place of 2 and 4 um) read in 6.1488 ns (from 19:58 UTC).
   #. Kept: the replica wordline's pmos next to pre_x in the precharge predriver and the trip's
      next to pre_ready in its NOR, since each arrives last after a cut window, and the ok latch's
      nmos at 1.5 um. The search's parts 2 and 3 (from 19:57 UTC) read in at most 5.9559 ns
      (21.953 ps, beside the point at 21.93 ps) and 5.7078 ns, with no bit error and no open
      interval, and so did they in the clean CI run of 4c0f9d6 (2026-12-30 from 20:39 UTC), whose
      parts 0 and 1 read in at most 4.0639 and 4.0624 ns. Wider window-end gates (the block NAND's nmos at 3 um, the idle NOR's pmos at
      3.6 um, the pre_wait NAND's nmos at 4 um) on top of it gave 5.9574 and 5.7105 ns and were
      not kept.

   A restart close to the first point still reads within 44 ps of the 6 ns row at ss_cold: the
   window there waits for its gate to leave the middle, and the search finds a slower read the
   closer it comes. The search at the other places (``make search``) is listed in
   ``signoff/pending``.

Cut-cycle reads with no read left to count
   The same CI run printed no ``read_errors`` in the cut-cycle bench, so the rows
   ``cut_cycle_reads`` and ``cut_cycle_reads_slow_warm`` had no value. With 14 writes, every one of
   the 14 restarts read back a written word, and the bench labelled a restart's read a write check
   whenever its word had been written or read at a hold, which by then was every word. The
   writes now follow one another so that a later write's read at the hold reads back most earlier
   words, two restarts read back the rest, and the other twelve restarts are labelled reads
   (``signoff sim signoff/melwake.toml cut_cycle --corner tt,ss_cold`` on the tree of the fix,
   2026-12-26 from 09:24 UTC, which also ran tt at 27 and 125 C): at ss_cold and on its devices at
   27 and 125 C no write or read error, the slowest read 5.7073 ns and WE to the write window at
   most 3.6622 ns (125 C); at tt no error, 3.4302 ns and 2.2943 ns. Of the runs at ff_hot, sf_hot
   and fs_cold started at 09:47 UTC, sf_hot gave no error, 4.5761 ns and 2.7752 ns, and ff_hot no
   error, 2.6940 ns and 1.6801 ns; fs_cold had not finished when this was written, and met the
   rows in the landing CI run of 4b80e5f, whose output was not kept.

Model cycle started under CLAMP
   When the model first waited for a restart after a cut window, the sequencer's testbench failed
   twice in Icarus (``signoff sim signoff/melwake.toml sequencer`` on the model branch of
   2026-12-25). A cycle started while CLAMP was high opened a window after CLAMP's release, WE cut
   that window, and the restart's wait delayed READY's read. In the transistors that window never
   opens, because CLAMP holds the cycle latch clear. The model now drops a cycle that starts while
   CLAMP is high. It thereby also drops one whose pulse outlasts CLAMP's release, which the
   transistors would run (The real-number model).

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
   output found 119 nA in CLAMP and 58 nA in the header's gate drivers. The figure stayed at 0.201
   uA with WCLK stopped and at 0.200 uA with ``chgtol=1e-17``. The cause is the bench's window, 20
   to 60 ns, in which VVDD is still discharging (0.30 V at 20 ns, 0.27 V at 60 ns). CLAMP and the
   header gates carry the displacement current of the gates that they hold against the falling rail.
   Run to 300 ns, the same copy gave 35 nA from VDDL, 11 nA from VDDH and 3.7 nA from VDDA between
   260 and 300 ns, with VVDD at 0.21 V and still falling. The sleep row was judged on the early,
   higher figure. The bench now starts from a settled rail (see "Sleep current measured while the
   rail discharged"), where the share from VDDL is 14.5 nA at tt.

Operating point of the array
   Without initial conditions, the operating point left every bitcell balanced halfway. The row
   decoder bench then crawled at ss_cold and drew 69 uA from the array. Every bench that contains
   the array now sets each cell with ``.ic``.

Read energy over its limit
   The energy bench gave 4.49 pJ per read at tt with all four address bits toggling, against the
   specification's 4 pJ and 3.48 pJ on the first macro (sign-off run of 2026-12-24, 18:12 UTC, on
   the sources of 597ca56, with the extracted column). Split by block, the timing block's drivers
   and delay lines take 1.77 pJ, the columns 1.31 pJ and the output latches 0.76 pJ, and the low
   bitline falls close to ground in every read because SAE follows the replica's trip by 271 ps
   and the wordline's fall by 384 ps. The top level's wire estimates also counted the control lines
   inside the drawn column a second time. The estimates now cover only the stubs outside the
   column, and the output latch and the decoder's enable driver were made smaller, which gives
   4.22 pJ. The timing block's later fixes (section Control path) raised it to 4.355 pJ in the
   clean CI run of e033d66. Four attempts and their figures are in doc/energy.rst. The row stays
   unmet and stands in ``signoff/pending``.

Access time over the stretch goal at ss_cold
   The access bench gave 4.04 ns at ss_cold in the clean CI run of e033d66, against the 4 ns
   stretch goal and 3.86 ns in the CI run of 11258e4; the 6 ns limit is met at every corner. In
   separate runs at ss_cold, the replica bitline's extracted 10 fF with the stub-only wire
   estimates cost 50 ps and the smaller output latch 53 ps (doc/energy.rst, attempts 1 and 3), and
   the window hold and the other restart fixes of the timing block 85 ps (section Control path);
   together about the 180 ps seen. The stretch row gates
   nothing and was left missed: taking the time back means a faster output latch or a shorter
   path from the replica's trip to SAE, which would raise the read energy that is already over
   its limit.

Control wires counted twice
   With the drawn column in the macro, the top level still added its estimated loads for PRE_N,
   WLEN, SAE and WEN over 90 to 100 um, while the extracted column already carried the 83 um of
   each line that crosses the 16 columns (1.4 to 7.2 fF a column). The replica bitline carried a
   4.05 fF estimate against 10 fF of extracted wire on a data bitline, so SAE came early for its
   bitlines. The estimates now cover only the stubs outside the array (10 to 17 um), and the
   replica bitline carries 10 fF. The read energy fell from 4.49 to 4.45 pJ and the access time
   at ss_cold rose from 3.86 to 3.91 ns (doc/energy.rst, attempt 1).

Benches
-------

Access bench not on the slowest read
   A random sequence of reads found 3.857 ns at ss_cold against the access bench's 3.840 ns in the
   sign-off run of b93d8bd, because the bench read four fixed words. It now changes each address
   bit alone and all four together, each once with every output rising and once with every output
   falling (words 0, 1, 2, 4, 8 and 15 hold 0x0000 or 0xFFFF). At tt it gives 2.39 ns against
   2.05 ns before (schematic run of 2026-12-24 on the cells of e788069).

Generated files checked by regenerating them in place
   ``make build`` rewrote the committed generated cells and benches before the test that compared
   them with their generators, so the test could not fail. The generators now write into
   ``build/``, ``make update`` copies them over the committed files, and signoff's ``[[rebuilt]]``
   compares each committed file with its built copy.

CPU time of the first macro run
   The first access bench took 694 CPU seconds for 64 ns (10.8 s per ns). The operating point alone
   took about 90 s of gmin stepping through the collapsed rail, and the Sparse solver, a relative
   tolerance of 1e-4 and a 20 ps step limit made every later step dear. The macro benches now skip
   the operating point with ``uic`` (every node that matters has an initial condition), use KLU and
   the default relative tolerance, and limit the step to 50 ps. The same bench then took 201 s and
   gave the same access time.

Timestep too small in the function bench
   With a 100 ps step limit, the function bench at tt stopped at 66.2 ns, during the write of word
   4, with "timestep too small". The step limit of 50 ps avoided it in the same run. After the SAE
   fix, a separate ``signoff sim`` run of the function bench at tt with a 200 ps limit ran through
   with 0 errors in 571 s against 608 s; only tt was tried, so the 50 ps limit stays.

CPU time of the retention bench
   With the 50 ps step limit, the retention bench (inverse 0, ff_hot) took 857 s and 16509 time
   points, most of them in the 500 ns of power-down where only WCLK moves. With a 500 ps limit it
   took 498 s and 6771 time points, with 0 bit errors in both and VVDD at 0.843 and 0.842 V after
   510 ns of power-down. Both were separate ``signoff sim`` runs of 2026-12-24. The retention bench
   alone now uses the 500 ps limit.

CI over its 30 minutes
   A clean ``.ci/run`` of 11258e4 took 37 min 41 s, one of e033d66 33 min 33 s and one of 404cb00
   34 min 5 s on 8 cores. Nearly
   all of it is ngspice in the macro benches, and nearly all of that is the kit's transistor
   models: every transistor carries its own PSP model card, and an iteration of the macro takes
   about 27 ms alone and twice that with eight runs on the machine. Step limits only where they
   pay and the operating point without Newton's direct attempt cut it by about 10%; starting the
   restart runs earlier moved the end of the run to another bench. A coarser step in the
   function, access and sensing benches saved 0 to 4% and moved the access time at ss_cold by
   13 ps, so it was not kept (doc/cpu.rst). The aim stands in ``signoff/pending``.

Sleep current of the sequencer
   At the default charge tolerance, the sequencer block bench gave 10.7 nA at rest instead of about
   5 nA. Each WCLK edge couples a spike of about 7 uA and 0.55 fC into VDDL, and the integration
   error on these spikes inflated the average. The block bench takes its current figures with
   ``chgtol=1e-17``.

Sense path
----------

The figures in this section come from schematic simulations of 2026-12-24, run as ``signoff sim``
on the cells as they were built, before b9775e0; the column was the schematic column without its
wire estimates.

Offset bench decided by the output latch
   With the decision taken from Q and STROBE 0.3 ns after SAE, ``sa_offset`` at ss_cold gave
   9.6 mV of offset without mismatch (0.8 mV at tt). Near the offset the amplifier had not
   resolved when STROBE came, and the output latch's own asymmetry decided. The bench now takes
   the sign of OUT minus OUTB at the end of a 2 ns run, with dout connected as the load. The same
   nominal run then gave -1.0 mV.

Replica trip of the wrong polarity
   In the read-path block bench (``benches/blocks/read_path.sp``) at tt, SAE fired 0.1 ns after
   the wordline. Two inverters on the replica bitline made TRIP high while RBL was still high, so
   the sense request was true as soon as WLEN rose. TRIP is now a single inverter on RBL.

Clocked output latch too slow
   The first strobed dout used two clocked inverters and a weak keeper. In the read-path bench at
   ss_cold its latch node took 0.18 ns to flip against the keeper, and Q rose only after STROBE
   had fallen. dout is now a set-reset latch of NAND gates whose set and reset inputs are NAND
   gates of STROBE and the buffered sense nodes, so no device fights another.

Latch node joined to the pin
   The NAND latch first named its nodes q and qb beside the port Q. ngspice joins names that
   differ only in case, so the latch node was the pin. The read-path bench stopped with "no such
   vector xdout0.q". The nodes are now state and state_n.

Precharge starved after a restart
   In the read-path bench at ss_cold, a second address change 2 ns after the first (word 6, then
   word 9) cut the first read with its wordline open. The wordline closed 0.6 ns after the new ATP
   rose, precharge ran for about 0.2 ns before the next window opened, and RBL was still at 0.37 V,
   below the trip. SAE fired at once on bitlines at 0.65 V and 0.8 V, and Q ended at 0110, the old
   address's word, where the new address holds 1001. The window now also waits for a latch that ATP
   resets and that is set once precharge has lasted five long-channel inverter delays and TRIP is
   low. After an idle gap both conditions hold before ATP falls and cost nothing. In the same bench
   the restart then read word 9 correctly, 1.0 ns later than an unbroken read.

Precharge starting on a wordline's tail
   With PRE_N started from the fall of RWL alone, the control block bench at tt counted 210 ps of
   precharge while a wordline or RWL was above 10% of the supply. Where it fell was not found. RWL
   was then read by a plain NOR input, and a low-threshold inverter was put in front of it. The
   bench still counted 205 ps, first at 76.5 ns, in the restart sweep. A new ATP that cuts a window
   just after it opened shuts wlen_a at once, while the pulse already sent into the decoder still
   raises a wordline about 0.24 ns later. A copy of WLEN delayed by four inverters was not enough:
   in the read-path bench at ss_cold a window of 0.3 ns, cut by a restart, raised wordline 9 after
   the delayed copy had already let precharge start (220 ps of overlap). Precharge now waits for
   WLEN itself and for a copy whose rise passes quickly and whose fall is stretched by two inverters
   with 0.5 um devices. The read-path bench then showed no overlap after CLAMP at tt and ss_cold.
   The stretch is longer than it needs to be: precharge now starts 0.76 ns (tt) and 0.95 ns
   (ss_cold) after the wordline's fall, against 0.32 ns and 0.51 ns before, which lengthens a cycle
   only after a restart. The control bench at tt then counted 0 ps of overlap, but two new errors
   (The sense path, section Open items), which "Precharge off during the rail ramp" and "Runt
   windows at a restart" mend.

SAE check of the control bench
   The control bench counted an SAE rise while ATP was above 90% as an error. A sense request
   made just before ATP rose now fires a full SAE during the new pulse, by design, and the bench
   at tt counted two such cases in the restart sweep (offsets 1.4 and 1.5 ns). The bench now
   counts a sense request (sae_x falling) that starts while ATP is above half the supply, and
   checks that every SAE and STROBE pulse lasts at least 90% of the first read's.

Sense request counted twice under a 5 ps limit
   The control bench's runs of e033d66 at the twelve corners used a 50 ps step limit. Run at tt
   with a 5 ps limit on 5e691a3 (``signoff sim benches/blocks/blocks.toml control``, schematic,
   2026-12-25), the bench counted a sense request that started while ATP was above half the
   supply, in the restart sweep's case at 2.0 ns (``errors_sae_atp`` and ``sweep_failed`` 1), and
   its timing figures moved by up to 36 ps (``wlen_to_sae_ns`` 0.7765 against 0.7921 ns,
   ``wen_width_ns`` 1.041 against 1.077 ns). The
   nodes of that run, written out with ``wrdata``, show the first window's request at 241.86 ns
   and a full SAE of 0.63 ns from 242.06 ns. On its way back sae_x passed 90% of the supply at
   242.45 ns, reached 1.087 V, fell to 1.074 V as ATP rose through 0.95 V and done fell beside it,
   and reached the rail by 242.52 ns. The bench took every fall through 90% as a new request, so
   this 12 mV wobble counted. The 50 ps steps had stepped over it. No new SAE and no runt followed.
   A request now runs from sae_x falling below 90% of the supply until it is back above 95%, and
   the bench is back at a 5 ps limit.

Dips of sae_x and a cut done counted as stale
   With that change, on 96c565b at the twelve corners (5 ps limit, schematic, 2026-12-25 from 03:04
   to 03:39 UTC), ten corners passed and two failed. At fs_cold, in the restart sweep's case at
   1.1 ns, the trip and the second ATP rose together (ATP through half at 124.44 ns, the trip 14 ps
   later). sae_x, which sits at 1.354 V, fell to 1.158 V (88% of the supply) and was back at the
   rail 45 ps later, with no SAE: the node under the trip input had not yet been charged by ATP,
   and took charge from sae_x before the request gate shut. The bench counted a request that
   started while ATP was up. At ff_cold, in case 4b, the first window's done pulse began 25 ps
   before the second ATP and was cut by it, and it reached 0.666 V just as ATP crossed 0.66 V. The
   bench counted a done that rose after the second ATP. Neither is a failure of the circuit: the
   dip stays far above the switching point of the fire and SAE latch inverters, and ATP clears
   what done would clear. The bench now takes an excursion of sae_x as a request only if it reaches
   half the supply, times it from its start, counts the others as dips (``sae_x_dips``, with
   ``lowest_dip_v``) and fails one that goes below 75% of the supply without reaching half. done is
   timed from its rise through 10% of the supply. The dip at fs_cold would shrink if the node under
   the trip input were charged before ATP rises, which was not tried.

   In its first round, on 9895b5e (2026-12-25 from 03:46 UTC, eight corners run before the round
   was stopped), that rule failed tt and ss_cold. At each, the one request that had raced a rising
   ATP in the round before (``raced_requests`` 1) was cut by ATP before it reached half, at 0.875 V
   and 0.718 V, and counted as a deep dip. The SAE latch resolved both to no pulse, which is the
   outcome that the race exemption allows. A deep dip that starts within the race window of a
   trip is now excused as a raced request is, and counted as ``raced_dips``. The bench's results
   at the twelve corners are in Block benches at the corner crossings, section Control path.

Clamped output counted as a torn word
   The first restart bench counted Q = 00 before READY's read as a never-stored word at ss_cold,
   first at 4.005 ns and, with the check moved to 6.5 ns, at 6.505 ns. An ATP pulse at 1.5 ns,
   just after CLAMP was released, started a cycle that delayed READY's read until after 6.5 ns.
   It most likely came from the address pins, which rose at 0.2 ns from the 0 V start. The pins
   now start at their levels, and the check starts with the first case, 6.5 ns into the run.

Slow read of the next case counted as a torn word
   With 9 ns cases, the restart bench at tt counted three cases (offsets 1.9 and 2.0 ns) in which
   word 5 had not yet reached Q 3.4 ns after its address. The write that follows an updated read
   waits for the running SAE and for precharge, and it ended at the next case's start, so the
   next read was itself a restart. Cases are now 11.5 ns long with the check 4.4 ns after the
   address. At ss_cold, with the sweep extended to 2.9 ns, four such late reads remained. Late
   reads are now counted apart (missed_primes) and are not part of torn_words, which counts only
   never-stored words and cases that end in neither word.

Replica bitline only 1.4 times as fast as a data bitline
   With three replica cells, RBL fell only about 1.4 times as fast as a data bitline in the
   read-path bench at tt (1.24 V to 0.39 V in 0.15 ns against 1.20 V to 0.59 V). The schematic
   column no longer carries its bitline wire estimate, while the replica keeps 4.05 fF for its own
   and carries the trip inverter's 2.4 um gate. The split at SAE is not set by this ratio but by
   the delay from the trip to SAE (below), so it was left. The replica's wire estimate must be
   set to the data bitline's extracted capacitance once the column is extracted.

Drawn column
------------

Each note gives the symptom as it was seen, its cause and the fix. Magic DRC means ``drc check``
in the style ``drc(full)`` on build/layout/column.mag. The early array runs used a scratch
configuration that held the array alone, run as ``signoff run test/array.toml --only drc,lvs``
outside the project. All runs are of 2026-12-24.

Notch at a poly corner
   Magic DRC gave 32 errors of Gat.a (poly width below 0.13 um) on the array, at the corners
   where an access gate turns towards its wordline contact. A wire that ended on the centre line
   of the wire it met left a step of half its width. Every wire now ends half its width beyond
   its end points.

Poly contact head beside its own gate
   Magic DRC gave 144 errors of Gat.b (poly spacing below 0.18 um) on the array. The 0.3 um head
   of a gate contact placed 0.35 um from the gate line stood 0.135 um from it, and a notch in one
   net is still a spacing error. The heads now sit 0.42 um from the gate line.

Substrate tie too small
   Magic DRC gave 51 errors of Act.d (diffusion area below 0.122 um2) for 0.3 um square ties.
   At 0.36 um square, Magic was clean but the kit's KLayout deck in signoff reported pSD.k
   (pSD area below 0.25 um2) at all 9 ties of the array. Magic's deck does not check this rule.
   Ties are now 0.8 by 0.36 um of diffusion, with one contact.

Array supply cut into pairs
   The first LVS of the array gave 59 nets in the layout against 52 in the schematic. Port VDDA
   lacked 28 pmos bodies and sources, and 7 nets named after their wells held 4 pmos each.
   Mirrored rows share a VDDA rail, but the rails of different pairs met only in the macro.
   Metal2 straps for VDDA and VSS now run down every bitcell.

Via pad beside a strap of its own net
   Magic DRC gave 96 errors of M1.b (metal1 spacing below 0.18 um) between the pad of the VSS via
   on the array rail and the source strap beside it, 0.165 um apart. The vias moved 0.1 um away.
   In the logic rows the same notch came from supply via pads that stood 5 nm outside a 0.30 um
   rail next to a source strap (18 errors). Those rails are now 0.32 um wide. A third case was the
   data via in the latch row, 0.05 um from the drain strap (12 errors). It moved to the other
   side of the track.

Lone pad under a pin label
   Magic DRC gave M1.d (metal1 area below 0.09 um2) at the D pin. Its gate contact pad, 0.26 by
   0.16 um, carried the label and nothing else. The pin now has a 0.31 um square pad.

Thin wire on a long gate
   Magic DRC gave 27 errors of Gat.b in the sense amplifier, where a 0.13 um poly wire left a
   gate of 0.2 or 0.36 um length and formed a step. Gate wires are now as wide as the gate.
   Two more came from the dummies: a gate jog 0.06 um from the diffusion (Gat.d) and a dummy's
   poly end 0.12 um from the next gate connection (Gat.b). The dummies moved 0.2 to 0.3 um out.

Well tie at the well edge
   Magic DRC gave NW.e (N-well enclosure of an N-tap below 0.24 um) and M1.c1 (metal1 end cap
   on a tie contact) for the well tie beside the amplifier, 0.2 um from the column edge. The tie
   moved 0.1 um inwards, and every tie now carries its own metal1 end caps.

Dummies of the isolation pair not dropped
   ``signoff extract signoff/column.toml column`` reported 50 pmos in the layout against 49 in
   the schematic, with one pmos gate on SAE and its source and drain on VVDD. The two dummies of
   the isolation pair had their gates on the SAE gate line, so they were not shorted devices and
   LVS kept them (as one, in parallel). Their source and drain now join SAE too, so that all
   three terminals share one net.

Layout fault reported as not caught
   The first ``signoff run signoff/column.toml`` failed the faults check: with the patch that
   drops the bitcell's substrate tie, DRC still passed. The copied build/layout/column.mag was
   reopened by ``load column`` and the patched script painted over it, so every tie stayed. The
   script now deletes build/layout before it draws. LU.b then reports 44 errors and the fault
   is caught.

Initial conditions of the macro on the extracted column
   In a scratch copy with the column as a leaf with its layout, ``signoff sim signoff/melwake.toml
   access --corner tt`` stopped at once with ".ic syntax error". The macro decks set
   ``v(xdut.xcol0.xbit0.q)``, a node that the flat extracted column names ``xbit0_q``, and signoff
   renames only the inner nets of the block under test, not those of a block two levels down. The
   scratch run went through after ``xbitN.q`` was renamed to ``xbitN_q`` in its copy of
   benches/access.sp. benches/gen_benches.py must write these names for the extracted column.

Sequencer flow
--------------

The notes in this section come from scratch runs of ``flow/run.sh`` on 2026-12-25, before the
flow's first commit, and from OpenROAD sessions on the databases that they wrote (doc/flow.rst).

Clock gate enables untimed
   The first complete run gave a worst setup slack of 1.82 ns, on the path from ``released`` to
   CLAMP, and ``report_checks -through clock_gate/A2 -unconstrained`` on its final database showed
   ``idle`` reaching A2 1.30 ns after the WCLK edge with no required time. The a21o ORs WCLK into
   the gated clock, so an enable that closes the gate after WCLK falls gives the registers a
   spurious edge, and OpenSTA infers no clock gating check on an a21o. The SDC now puts a setup data
   check to B1's falling edge and a hold data check to its rising edge on A1 and A2, moved onto the
   launching cycle by multicycle paths. The enable check is the worst setup path since, at 0.61 ns
   at the slow corner.

Clock gate off its supplies
   With the gate marked do-not-touch before the floorplan, the grid step warned ODB-0383
   ("clock_gate is marked do not touch and will be skipped in global connections"). In a session on
   the synthesised database, the same marking followed by ``global_connect`` left clock_gate's VDD
   and VSS without a net, while every other cell's were on VDD and VSS. ``flow/keep_gate.tcl`` now
   connects the supplies before it marks the gate, and stops the flow if either pin has no net.
