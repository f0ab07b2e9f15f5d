Sense path
==========

The sense amplifier is a latch isolated from the bitlines. Two PMOS devices on SAE join each
bitline to a sense node of a cross-coupled CMOS latch with an NMOS tail on SAE. While SAE is low
the sense nodes follow the bitlines, and SAE's rise cuts them off and fires the tail. SAE comes
from a replica bitline beside the array with 16 cell positions, of which three replica cells (qb
tied to VDDA) pull while the replica wordline is open. One inverter on the replica bitline drives
TRIP back to the timing block. The timing block fires SAE from TRIP in a read, closes the window
from the same request, and runs SAE and STROBE as a one-shot of fixed width that a new ATP does
not cut. STROBE rises after the amplifier's regeneration time and falls before SAE. The output
latch takes OUT and OUTB only while STROBE is high. Precharge is on while the window is not
requested and the replica wordline is below a low threshold. After a restart the next window
waits until precharge has run its own delay and TRIP is low again.

All figures are from schematic simulations of 2026-12-24 on a scratch copy of the project, run as
``signoff sim CONFIG BENCH --corner C``. CONFIG is signoff/melwake.toml (with replica in
``[library] cells`` and the restart bench added) for the macro and restart decks, and a block
configuration of kind models for the block benches. The column was the schematic column without
its wire estimates. Nothing was run on an extracted netlist.


Sensing
-------

The data bitlines of the schematic column are light (about 10 fF) and a cell discharges one at
about 4 V/ns at tt and 2.7 V/ns at ss_cold. From the trip to SAE there are five gates (trip
inverter, sense request, latch, predriver, driver), 0.23 ns at tt and 0.36 ns at ss_cold, so the
bitline has swung most of the supply when SAE rises. The split at SAE is therefore far above the
goal, and the trip at VDD/2 on three cells only sets a floor of about VDD/6 for a slow cell.

Split at SAE, the smallest over four columns in the read of word 15, read-path block bench:

.. list-table::
   :header-rows: 1

   * - Corner
     - Wordline to SAE (ns)
     - Split at SAE (mV)
     - Sense ratio with the ss_cold offset
   * - tt
     - 0.467
     - 1138
     - 47
   * - ss_cold
     - 0.746
     - 1028
     - 42

ff_hot, sf_hot and fs_cold were not run with the final design.


The offset of the amplifier, 50 fixed-seed samples of ``benches/sa_offset.sp``:

.. list-table::
   :header-rows: 1

   * - Corner
     - Mean (mV)
     - Sigma (mV)
     - abs(mean) + 3 sigma (mV)
   * - ss_cold
     - 0.46
     - 7.96
     - 24.3

The other corners were not run with 50 samples, so the ratios in the table above use the ss_cold
offset. An earlier ss_cold run with the previous output latch as the load gave a mean of 0.26 mV
and a sigma of 7.54 mV over its first 48 samples. The amplifier that this one replaced gave
32.6 mV for abs(mean) + 3 sigma on the old bench.


Timing
------

Read of word 15 in the read-path block bench, from the address pin at half swing to the last Q
bit at 90%:

.. list-table::
   :header-rows: 1

   * - Step (ns)
     - tt
     - ss_cold
   * - Pin to ATP
     - 0.315
     - 0.487
   * - ATP width
     - 0.708
     - 0.907
   * - ATP fall to WLEN
     - 0.216
     - 0.372
   * - WLEN to wordline
     - 0.243
     - 0.380
   * - Wordline to TRIP
     - 0.237
     - 0.386
   * - TRIP to SAE
     - 0.230
     - 0.360
   * - SAE to STROBE
     - 0.224
     - 0.351
   * - STROBE to Q at 90%
     - 0.256
     - 0.394
   * - Total
     - 2.429
     - 3.636

SAE lasts 0.59 ns at tt and 0.93 ns at ss_cold, STROBE 0.21 ns and 0.33 ns, and STROBE ends
0.16 ns and 0.25 ns before SAE. The wordline falls 0.33 ns (tt) and 0.49 ns (ss_cold) after SAE.
Precharge ends 0.17 ns and 0.26 ns before the next wordline rises.

Sense block bench (``benches/blocks/sense.sp``, 100 mV split coupled onto floating bitlines,
STROBE 0.15 ns after SAE):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - SAE to sense node at 10% (ns)
     - 0.140
     - 0.173
     - 0.150
   * - SAE to Q rising at 90% (ns)
     - 0.389
     - 0.550
     - 0.326
   * - SAE to Q falling at 10% (ns)
     - 0.313
     - 0.438
     - 0.276
   * - Drop of the high bitline, 50 ps before SAE to 0.6 ns after (mV)
     - 63
     - 52
     - 75
   * - Q errors
     - 0
     - 0
     - 0

The old amplifier and output latch took 0.72 ns (tt) and 0.98 ns (ss_cold) from SAE to Q with
the same split. dout block bench (``benches/blocks/dout.sp``): STROBE to Q at 90% 0.237 ns (tt),
0.359 ns (ss_cold) and 0.178 ns (ff_hot), CLAMP to Q at 10% 0.251, 0.373 and 0.217 ns, and no
level error in seven windows, including a decision of the amplifier with no STROBE.


Restart bench
-------------

``benches/restart.sp`` (27 cases, WE 0.3 to 2.9 ns after the address change, two columns): at tt
no never-stored word, no stuck bit, 15 cases took the new word and 12 kept the old one; at
ss_cold no never-stored word, no stuck bit, 4 took the new word and 23 kept the old one, with 4
late reads of the next case (missed_primes). These runs printed torn_words under the earlier
definition, 0 at tt and 4 at ss_cold (the late reads only). The deck as committed leaves the late
reads out of torn_words and was not rerun.

Macro benches on the final cells: function gave 0 bit errors at tt and ss_cold (with the
ready-read, skewed-address, restart-write and hold-limit cases at 0), access gave 3.751 ns at
ss_cold with 0 read errors. Before the last precharge change, access gave 2.483 ns at tt and
3.722 ns at ss_cold, and energy gave 3.60 pJ at tt.

Open items
----------

The control block bench at tt on the final cells reports two errors that the design before the
stretched WLEN copy did not have. A shortened copy of the bench that writes waveforms (run to
86 ns at tt) showed both causes.

- errors_clamp is 1 because PRE_N is still 1.15 V at 1.30 ns, inside the bench's window of 1.3 to
  1.95 ns after the rail ramp. The two slow inverters of the stretched copy start from 0 V and
  hold precharge off until about 1.5 ns. In the macro the ramp ends long before READY.
- The sweep case with the second address change 0.9 ns after the first gives 4 errors. The first
  window (WLEN 76.25 to 76.5 ns) is cut by the second ATP. When that ATP falls at 77.0 ns,
  pre_ready has only just fallen, because it learns that precharge stopped through the same five
  slow inverters that time the precharge. A second runt window (WLEN about 77.1 to 77.3 ns)
  slips through before ok_n rises, RWL reaches 0.33 V and RBL falls to 0.41 V. The interlock
  then holds the window until precharge has run, and the normal window opens at 79.4 ns. This
  bench has no data path; the read-path and restart benches gave correct words on these cells. The fix is to let pre_ready also fall at once when precharge stops (a third
  NOR input from pre_x through one short inverter). It was not made, because there was no time
  left to verify it.

Both were mended in 15ce45c (Design failures, section Control path, "Precharge off during the
rail ramp" and "Runt windows at a restart"), and the control bench then passed every check at
the twelve corners of the crossing study (Block benches at the corner crossings, section Control
path, run on eae66e7 with 5 ps steps).

The stretch of the WLEN copy was later shortened to about the decoder delay (Design failures,
section Control path, "Cut cycles that waited too long").

Not run on the final cells: the control bench at ss_cold and ff_hot, the row decoder bench, the
read-path bench at ff_hot, sf_hot and fs_cold, ``sa_offset`` at corners other than ss_cold, and
the wake, sensing, retention and sleep macro benches.
