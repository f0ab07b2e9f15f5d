Melwake 16x16 power-gated asynchronous SRAM
============================================

Melwake is a 16-word by 16-bit static RAM hard macro on IHP SG13G2 (1.2 V core devices) for
sensor-hub controllers that sleep between bursts. It has no access clock. Every address change and
every rising edge of WE or READY starts a self-timed cycle, so a read is an address change and a
write is a pulse on WE. The array sits on its own supply (VDDA) and keeps its data in power-down,
while the whole periphery sits behind a segmented PMOS header and is switched off. A small
always-on sequencer, clocked by a 250 MHz wake clock (WCLK), opens the header in four steps,
releases the output and wordline clamps, and raises READY, whose rising edge fires a read of the
word at the present address.

Every figure on this page names its source. "Extracted column" figures come from ngspice runs of
the whole macro in which the column is the netlist that Magic extracted from the drawn layout
(capacitance only) and every other block is a transistor-level schematic with estimated wire loads.
"Schematic" figures come from the transistor schematics alone. "Model" figures come from the
real-number SystemVerilog model (``model/melwake.sv``), whose stage delays are measured on the
blocks at the same corner.

Modes
-----

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Mode
     - Behaviour
   * - Awake
     - READY is high. An address change reads the word at A onto Q. WE's rising edge writes D into
       the word at A. Q holds its word until the next read.
   * - Power-down
     - PD is high and READY low. VVDD (the periphery's rail) has collapsed, the wordlines and Q are
       clamped low from the always-on side, and A, D and WE may sit at any level: they reach only
       gates. The array keeps its data. Only the sequencer's closed clock gate sees WCLK.
   * - Wake-up
     - From PD's fall to READY's rise, 8 WCLK edges. Q stays low until READY's read.
   * - Power-down entry
     - From PD's rise, 4 WCLK edges. A cycle started while READY was high ends before CLAMP acts.
   * - Reset
     - RST_N low forces the power-down state at once, asynchronously to WCLK.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 68

   * - Pin
     - Direction
     - Supply
     - Function
   * - A[3:0]
     - in
     - VVDD
     - Word address. Every transition starts a cycle.
   * - D[15:0]
     - in
     - VVDD
     - Write data, set up before WE rises.
   * - WE
     - in
     - VVDD
     - Its rising edge starts a write of D at A, while READY is high.
   * - Q[15:0]
     - out
     - VVDD
     - Read data, clamped low in power-down and until READY's read.
   * - PD
     - in
     - VDDL
     - Power-down request, asynchronous to WCLK.
   * - WCLK
     - in
     - VDDL
     - 250 MHz wake clock. It must run in every mode, because power-down entry needs its edges.
   * - RST_N
     - in
     - VDDL
     - Asynchronous reset into power-down, active low.
   * - READY
     - out
     - VDDL
     - High while the macro can be accessed.
   * - VDDA
     - supply
     -
     - Array, always on.
   * - VDDH
     - supply
     -
     - Source of the header, which switches it onto VVDD.
   * - VDDL
     - supply
     -
     - Always-on logic: the sequencer, the header's gate drivers and the clamps.
   * - VSS
     - ground
     -
     -

VDDH must never be above VDDL, because the header's gates are driven from VDDL. Every figure was
taken with VDDA, VDDH and VDDL at the same level.

All benches drive every input through 1 kohm with 100 ps edges and load every Q with 10 fF.

Read
----

An address change fires the address transition detector. While its pulse is high the old
wordline is closed, the input latches are open, the bitlines are precharged and the address is
decoded. When the pulse ends the latches close and the new wordline rises. A replica column fires
the sense amplifiers (SAE) once its bitline has fallen, which tracks the cell current over the
corners. The wordline closes at SAE, the output latches take the decision during a strobe inside
SAE, and precharge starts once the wordline has fallen. A new address change during a cycle restarts
it. Q then keeps its last word or shows the whole new one, never a mixture. A window that the new
change cuts closes, and the next one opens only once the old wordline is down and precharge has
run, whatever the moment of the cut, also where the new change's pulse meets the window as it
opens. A read after a restart pays for this with up to about 1.9 ns more than an uncut read,
inside the access time (rows ``cut_cycle_access``, ``restart_band_access_*`` and
``restart_search_access_ss_cold``). The slowest restarts at ss_cold are those whose pulse meets
the first window's gate at half swing, where the window is held only once its gate has left the
middle: the restart search, halved to 0.04 ps around that point, read in at most 5.96 ns.

.. list-table:: Read timing
   :header-rows: 1
   :widths: 50 12 12 26

   * - Parameter
     - Value
     - Unit
     - Note
   * - Read cycle, address change to the next address change
     - 6.0
     - ns
     - as benched at every corner
   * - Access time, address at the pin to the last Q at 90% of its swing
     - 4.03
     - ns
     - at most, ss_cold (limit 6); per corner in the table of figures
   * - Access time after a late write or a restart, from the last address change
     - 5.96
     - ns
     - at most, ss_cold (limit 6), a restart whose pulse meets the first window's gate at half
       swing (restart search); 5.82 on ss_cold's devices at 125 C (restart band)
   * - Skew between address bits
     - 1.4
     - ns
     - benched with WE held high: the word selected on the way is not written (``skewed_address_write``)

Write
-----

A write is started by WE's rising edge only, so WE may stay high across address changes without
writing, and a cycle fired by an address change or by READY always reads. A and D are latched when
the write's window opens: when the detector's pulse ends, or, where WE cut an open read window, once
that window's wordline is down and precharge has run. The write drivers pull one bitline of each pair to 0 V while the
wordline is open. Q keeps the word of the last read through a write. The written word appears on Q
at the next read of that address.

.. list-table:: Write timing (values used by every bench at every corner)
   :header-rows: 1
   :widths: 60 12 28

   * - Parameter
     - Value
     - Unit
   * - Write cycle, A and D to the next address change
     - 6.0
     - ns
   * - Setup of A and D to WE's rise
     - 0.3
     - ns
   * - WE high
     - 3.2
     - ns
   * - WE low between writes
     - 2.8
     - ns
   * - Hold of A, D and WE after WE's rise
     - 4.0
     - ns

WE may rise up to 2.9 ns after the address change, as benched. The write's window then opens at
most 3.40 ns after WE's rise, with WE 0.3 to 2.9 ns after the address, benched every 0.2 ns
(ss_cold's devices at 125 C, row ``cut_cycle_write_latch_slow_warm``; 3.36 ns at ss_cold), so the
hold of 4.0 ns covers the latching of A and D. The longest waits come where WE's pulse rises once
the address's read window has opened, so that the cut window's precharge runs before the write's
window. A pulse that meets the window as it opens cuts it at once, and the write's window follows
the pulse. In the WE band, 42 writes 1 ps apart around that place with the next address and
inverted D at the hold, every write landed and the written word and the word at the hold read back
right, with the write's window at most 3.08 ns after WE's rise at ss_cold (rows ``we_band_*``, CI
run of 4c0f9d6; ``make we-band`` runs the other corners, on the timing block of 677e409: at most
3.11 ns on ss_cold's devices at 125 C). The next address change at the hold can end a late write's
wordline early, once the word has been written. The function bench puts the next address change
exactly at this hold after one write and reads the word back (row ``hold_limit``). A WE rise
during the self-reset of a read cycle (``restart_write``) and WE rising 0.3 to 2.9 ns after an
address change (``restart_whole_word``, tt and ss_cold) are benched as well. The cut-cycle bench
writes with WE 0.3 to 2.9 ns after the address, every 0.2 ns, the next address and D at the hold,
and reads both words back, at every corner and on ss_cold's devices at 27 and 125 C (rows
``cut_cycle_writes`` and ``cut_cycle_writes_slow_warm``).

Power-down entry and wake-up
----------------------------

WCLK edges are counted from the first rising edge that samples PD in its new state.

.. list-table:: Sequencer edges
   :header-rows: 1
   :widths: 14 43 43

   * - Edge
     - Wake-up (PD falls)
     - Power-down entry (PD rises)
   * - 1, 2
     - PD synchronised
     - READY falls on edge 2
   * - 3
     - EN0, the soft-start header segment
     - CLAMP set
   * - 4
     - EN1
     - every EN falls, VVDD starts to collapse
   * - 5
     - EN2
     - the clock gate closes
   * - 6
     - EN3
     -
   * - 7
     - CLAMP released
     -
   * - 8
     - READY, whose rise fires a read of the present address
     -

.. figure:: wake_diagram.png

   Wake-up from a collapsed rail at tt, transistor run with the extracted column. PD falls at
   3 ns, READY rises 30.37 ns later, and READY's read raises Q from its clamped 0000 to word 5
   (FFFF). Drawn by ``make plots`` from its own run of the wake bench; the run is named under the
   plot.

.. list-table:: Wake-up timing
   :header-rows: 1
   :widths: 50 12 12 26

   * - Parameter
     - Value
     - Unit
     - Note
   * - PD falling to READY rising
     - 30.26 to 30.59
     - ns
     - extracted column, five corners (limit 40)
   * - READY rising to the last Q at 90% (first read)
     - 2.13 to 4.03
     - ns
     - extracted column, five corners (own row, at most 6)
   * - Q low from CLAMP's release until READY's read
     - 0
     - bit errors
     - extracted column, wake and retention benches, with no access in that window
   * - PD pulses of 0.4 to 42.5 ns, at four phases of WCLK
     - 0
     - failures
     - the sequencer follows its edge table and comes to rest (sequencer bench, model and RTL)
   * - EN, CLAMP, READY and Q in their power-down state, 22 ns after PD rises
     - 0
     - errors
     - extracted column, wake bench

Q is invalid from CLAMP's release until the READY cycle's access time has passed. The output latches
are cleared while CLAMP is high, so Q stays low until READY's read sets it, unless the host fires
a read between CLAMP's release and READY's rise. That read's word then reaches Q before READY
(sequencer bench, the own row ``sequencer_early_q``, missed and listed in ``signoff/pending``). A write may start as
soon as READY is high, and a write started inside READY's own read reaches only its own word
(wake bench, ``ready_overlap_errors``). WE may be left high through a power-down: READY's cycle
still reads.

Characteristics
---------------

The table below was printed by ``make figures`` (``python3 -m melwake.figtable``) from the run
folders of ``signoff run signoff/melwake.toml -j 8`` inside ``.ci/run`` on a clean clone of
4c0f9d6 (2026-12-30, 20:39 to 22:02 UTC), and the sleep, sense and energy figures below come from
the same run. That run ran the restart band, the restart search and the WE band at ss_cold only
(the restart band also on its devices at 125 C); their figures at other places are in the
crossing study (sections Restart band, Restart search and WE band), on earlier timing blocks. A
band split into runs gives the slowest of them. The cut-cycle figures at ss_cold are those of
ss_cold's own temperature; the bench also runs on its devices at 1.08 V, 27 and 125 C (access
5.58 and 5.72 ns, WE to the write window 3.39 and 3.41 ns), and the restart band on them at
125 C (5.82 ns). The specification's corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C), ff_hot
(1.32 V, 125 C), sf_hot (1.08 V, 125 C) and fs_cold (1.32 V, -40 C). The sleep and energy benches
run only at the corners that their rows name.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - Source
     - tt
     - ss_cold
     - ff_hot
     - sf_hot
     - fs_cold
   * - Access, address to the last Q at 90% (``access.t_access_ns``)
     - ns
     - extracted column
     - 2.70
     - 4.07
     - 2.14
     - 3.44
     - 2.14
   * - Access after a late write or a restart, last address change to Q (``cut_cycle.t_access_ns``)
     - ns
     - extracted column
     - 3.46
     - 5.74
     - 2.71
     - 4.42
     - 2.79
   * - WE rising to its write window, where A and D are latched (``cut_cycle.we_wlen_ns``)
     - ns
     - extracted column
     - 2.14
     - 3.36
     - 1.64
     - 2.70
     - 1.72
   * - Access after a restart that meets the first window as it opens, restart to Q (``restart_band.t_access_ns``)
     - ns
     - extracted column
     - 
     - 5.83
     - 
     - 
     - 
   * - Access after a restart searched to where the cycle changes, restart to Q (``restart_search.t_access_ns``)
     - ns
     - extracted column
     - 
     - 5.96
     - 
     - 
     - 
   * - Access around writes whose WE pulse meets the read window as it opens, address to Q (``we_band.t_access_ns``)
     - ns
     - extracted column
     - 
     - 5.35
     - 
     - 
     - 
   * - WE rising to its write window, WE meeting the read window as it opens (``we_band.we_wlen_ns``)
     - ns
     - extracted column
     - 
     - 3.08
     - 
     - 
     - 
   * - Wake-up, PD falling to READY (``wake.ready_ns``)
     - ns
     - extracted column
     - 30.37
     - 30.58
     - 30.26
     - 30.44
     - 30.31
   * - First read, READY to the last Q at 90% (``wake.ready_access_ns``)
     - ns
     - extracted column
     - 2.74
     - 4.06
     - 2.24
     - 3.58
     - 2.15
   * - VVDD when READY rises (``wake.vvdd_at_ready_v``)
     - V
     - extracted column
     - 1.200
     - 1.080
     - 1.320
     - 1.080
     - 1.320
   * - Peak current from VDDH in the wake-up (``wake.inrush_peak_ma``)
     - mA
     - extracted column
     - 3.30
     - 1.95
     - 5.11
     - 2.51
     - 4.65
   * - Function, bit errors (``function.bit_errors``)
     - 
     - extracted column
     - 0
     - 0
     - 0
     - 0
     - 0
   * - First read after READY, bit errors (``wake.first_read_errors``)
     - 
     - extracted column
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Smallest bitline split at SAE (``sensing.bl_diff_mv``)
     - mV
     - extracted column
     - 816
     - 761
     - 758
     - 590
     - 983
   * - Read margin of the bitcell (``rsnm.rsnm_mv``)
     - mV
     - schematic
     - 227.7
     - 236.6
     - 183.9
     - 214.3
     - 235.4
   * - Sleep current, all supplies (``sleep.i_sleep_ua``)
     - uA
     - extracted column
     - 0.0227
     - 
     - 3.6225
     - 
     - 
   * - Sleep current from VDDA (array) (``sleep.array_ua``)
     - uA
     - extracted column
     - 0.0036
     - 
     - 1.3861
     - 
     - 
   * - Sleep current from VDDH (header) (``sleep.header_ua``)
     - uA
     - extracted column
     - 0.0041
     - 
     - 1.3635
     - 
     - 
   * - Sleep current from VDDL (always-on logic) (``sleep.logic_ua``)
     - uA
     - extracted column
     - 0.0150
     - 
     - 0.8730
     - 
     - 
   * - VVDD in power-down (``sleep.vvdd_sleep_mv``)
     - mV
     - extracted column
     - 84.1
     - 
     - 83.2
     - 
     - 
   * - Energy per read (``energy.e_read_pj``)
     - pJ
     - extracted column
     - 4.442
     - 
     - 
     - 
     - 

Sleep current
~~~~~~~~~~~~~

The sleep bench enters power-down through PD from the awake macro, with WCLK running at 250 MHz,
and averages the current of each supply over a window where VVDD's slope is below 20 mV/us. Every
input pin is held low in one run and high in another; the two differ by under 1%.

.. list-table:: Sleep current (uA), extracted column
   :header-rows: 1
   :widths: 34 14 14 14 14 10

   * - Corner and inputs
     - VDDA, array
     - VDDH, header
     - VDDL, logic
     - Total
     - VVDD, mV
   * - tt, inputs low (limit 0.5)
     - 0.0036
     - 0.0041
     - 0.0150
     - 0.0227
     - 84.1
   * - tt, inputs high
     - 0.0036
     - 0.0040
     - 0.0150
     - 0.0226
     - 96.7
   * - ff_hot, inputs low (stretch 5)
     - 1.386
     - 1.363
     - 0.873
     - 3.623
     - 83.2
   * - ff_hot, inputs high
     - 1.375
     - 1.361
     - 0.873
     - 3.609
     - 87.3

The header's gate drivers, the clamps and the sequencer at rest draw from VDDL. The header's
leakage into the collapsed rail is drawn from VDDH, and VVDD settles where it balances the
periphery's leakage to ground.

Energy per read
~~~~~~~~~~~~~~~

The energy bench reads words 0 and 15 in turn every 8 ns at tt (all four address bits and every
output toggle) and counts the charge drawn from all three supplies: 4.442 pJ, against the
specification's 4 pJ (extracted column, unmet). ``doc/energy.rst`` has the split by block and four
recorded attempts to bring it down.

Sense margin and mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~

The sense amplifiers are latches that SAE cuts off from the bitlines. The bitline split at SAE,
signed in the stored bit's direction, is taken at every read of the sensing bench, READY's read
among them, and the smallest is judged at every corner (row ``sensing_split``, at least 195 mV,
eight times the amplifier's offset magnitude plus 3 sigma, 24.3 mV at ss_cold). The offset is a fixed-seed mismatch run of the amplifier,
loaded by its output latch, with floating bitlines, at ss_cold, the specification's slow corner.
The bitcell's read and write margins carry their own mismatch runs.

.. list-table::
   :header-rows: 1
   :widths: 56 14 14 16

   * - Figure
     - Value
     - Unit
     - Source
   * - Smallest split at SAE, ss_cold (``sense_differential``)
     - 760.6
     - mV
     - extracted column
   * - Smallest split at SAE, any corner (sf_hot)
     - 589.7
     - mV
     - extracted column
   * - Amplifier offset at ss_cold, 50 samples, mean and sigma
     - 0.46, 7.97
     - mV
     - schematic
   * - Sense ratio, split at ss_cold over 3 sigma of the offset (limit 5)
     - 31.21
     -
     - goal ``sense_ratio``
   * - Read margin of the bitcell, worst corner ff_hot (limit 120)
     - 183.9
     - mV
     - schematic
   * - Read margin with mismatch at ff_hot, 50 samples, mean less 3 sigma
     - 132.7
     - mV
     - schematic (mean 173.8, sigma 13.7)
   * - Write margin with mismatch at ss_cold, 50 samples, mean less 3 sigma
     - 199.9
     - mV
     - schematic (mean 290.0, sigma 30.0)

.. figure:: read_ss_cold.png

   A read at ss_cold (1.08 V), transistor run with the extracted column: A0 rises at 40 ns, WL1
   opens, BLB of column 0 falls, SAE fires from the replica column and closes the wordline, and Q
   rises. Drawn by ``make plots`` from its own run of the sensing bench.

.. figure:: sa_offset_ss_cold.png

   Input offset of the sense amplifier over 50 fixed-seed mismatch samples at ss_cold
   (schematic). Drawn by ``make plots`` from its own run of the sa_offset bench.

Area
----

Only the column is drawn. Its area is the sign-off figure ``column.area_um2`` of
``signoff/column.toml`` (clean CI run of a588d4c, 2026-12-25); the rest of the macro is estimated
from its schematics, as below. The periphery's small devices are counted at the drawn column's
area per device (578.98 um2 over its 130 devices, 4.45 um2), the header's wide devices at their
own width and length with 0.5 um added on every side, and the sequencer at the standard-cell
area that its OpenROAD flow reports, placed at 70% density. The column's outline, 5.49 um by
105.46 um, is read from the GDS that ``signoff extract`` writes, and columns abut at the 5.2 um cell
width of ``layout/column.tcl``, so neighbours share 0.29 um of the outline.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Part
     - Devices
     - Area, um2
     - Source
   * - Column (16 bitcells, precharge, sense amplifier, write driver), 5.49 um by 105.46 um
     - 130
     - 579.0
     - drawn, sign-off figure
   * - 16 columns abutted at the drawn 5.2 um pitch, 83.49 um by 105.46 um
     - 2080
     - 8805
     - drawn column, tiled
   * - Detector, timing, row decoder, replica column, 16 output latches
     - 1121
     - 4993
     - estimated
   * - Header: 64 PMOS segments of 3.125 um, 16 MOS decaps of 5 um by 1 um, gate drivers
     - 88
     - 531
     - estimated
   * - Sequencer, 39 standard cells of 689.5 um2 (``flow.area_um2``)
     -
     - 985
     - estimated from the flow
   * - Macro
     -
     - 15,310
     - 58% drawn, 42% estimated

That is about 60 um2 a bit. For comparison, the kit's smallest SRAM macro (256 words of 8 bits)
takes 8.6 um2 a bit with a 3.5 um2 bitcell, while Melwake's bitcell is drawn under the ordinary
logic rules.

.. figure:: column_layout.png

   The drawn column (16 bitcells, precharge and equaliser, sense amplifier, write driver), lying on
   its side. Drawn by ``layout/plot_column.py`` from the GDS that ``signoff extract`` writes.

Real-number model
-----------------

``model/melwake.sv`` is a real-number SystemVerilog view of the macro for system simulation, with
the macro's logic pins. It holds the array, the output latches and a real-valued VVDD, runs the RTL
sequencer, and delays each cycle by stage delays that its bench measures on separate transistor
block decks at one corner and writes into ``melwake_params.svh``, which the model includes at
elaboration. SAE is timed from WLEN through the replica path, beside the selected wordline, so the
model's access time after an address change is

   T_A_WLEN_NS + T_WLEN_SAE_NS + T_SAE_Q_NS

with the SAE-to-Q delay of the slower direction among the Q bits that change. A read counts a sense
error and puts X on Q if VVDD is below 95% of the supply, or if the split has not reached five
3-sigma offsets at SAE (T_WLEN_SAE_NS - T_WLEN_WL_NS < T_WL_SPLIT_NS). The rail drops to 0 V as soon
as every header segment is off, so the model does not show the slow decay of VVDD in power-down. A
cycle that starts while a window is open (from WLEN to SAE in a read, and for T_WRITE_WINDOW_NS in a
write) waits, as the transistors do, for the old wordline to fall and for precharge, so its window
opens no earlier than T_CUT_A_WLEN_NS after an address change or READY's rise (READY's own restart
was not measured), or T_CUT_WE_WLEN_NS after WE's rise. A restart whose pulse rises in the last
0.07 ns (tt) to 0.12 ns (ss_cold) before WLEN keeps its ordinary delay in the model, where the
transistors hold the opening window and read up to 1.0 and 1.8 ns later (``doc/model.rst``). A read fired between CLAMP's release and
READY reaches Q, as it does in the transistors (Wake sequencer, section "Open item"), and a cycle
started while CLAMP is high is dropped.

.. list-table:: Model against transistors, slowest address change (model bench, 2026-12-26)
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt, model
     - tt, extracted column
     - ss_cold, model
     - ss_cold, extracted column
   * - Access (ns)
     - 2.662
     - 2.686
     - 4.016
     - 4.057
   * - Wake-up, PD falling to READY (ns)
     - 30.372
     - 30.372
     - 30.586
     - 30.585

The access error is 0.90% at tt (row ``model_agreement``, at most 15%; the tt figures come from the
CI run of b7e2a7f) and 1.00% at ss_cold, which runs outside CI (``make model CORNER=ss_cold`` on the
tree of cbfdf06, 2026-12-26). The restart after a cut window is 1.960 ns from the cutting address
change to WLEN at tt and 3.150 ns at ss_cold (T_CUT_A_WLEN_NS), and 2.065 and 3.211 ns from WE
(T_CUT_WE_WLEN_NS), in the same runs.
``doc/model.rst`` lists every parameter, the deck it comes from and how it is measured.
