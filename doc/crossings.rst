Block benches at the corner crossings
=====================================

The block benches of ``benches/blocks/blocks.toml`` are run outside CI at the five sign-off corners
and at the seven crossings of the specification's ranges (1.08 to 1.32 V, -40 to 125 C) that the
sign-off corners leave out. The drawn column's read bench is run on its extracted netlist at the same
twelve corners. Every figure below comes from one ngspice run of 2026-12-24 (UTC), one thread a run.
The block benches simulate schematics. Only ``column_read`` simulates an extracted layout, whose
netlist carries Magic's wiring capacitance and no resistance.

Corners
-------

==========  =======  =========  ==============  =============  ========
Corner      Process  Supply, V  Temperature, C  res, cap, hbt  Set
==========  =======  =========  ==============  =============  ========
tt          tt       1.20       27              typical        sign-off
ss_cold     ss       1.08       -40             wcs            sign-off
ff_hot      ff       1.32       125             bcs            sign-off
sf_hot      sf       1.08       125             wcs            sign-off
fs_cold     fs       1.32       -40             bcs            sign-off
ss_hot      ss       1.08       125             wcs            crossing
ff_hot_low  ff       1.08       125             bcs            crossing
ff_cold     ff       1.32       -40             bcs            crossing
sf_cold     sf       1.08       -40             wcs            crossing
fs_hot      fs       1.32       125             bcs            crossing
tt_wcs      tt       1.20       27              wcs            crossing
tt_bcs      tt       1.20       27              bcs            crossing
==========  =======  =========  ==============  =============  ========

The crossings are ss_hot (slow and hot), ff_hot_low (fast and hot at the low supply), ff_cold,
sf_cold and fs_hot, and tt_wcs and tt_bcs, which move the kit's resistors, capacitors and HBTs
against typical transistors. The tt_wcs and tt_bcs corners differ from tt only where a block
contains the kit's resistors or capacitors. No block does. The loads in the benches and the wiring
capacitance of the extracted column are plain capacitors, which the corner does not change either.
Every figure at tt_wcs and tt_bcs equals the one at tt in every bench that was run at these corners.

Runs
----

The runs use the sources of commit b9775e0 with the bench fixes listed below, and no other change.
A block bench at one corner is run with

.. code-block:: sh

   signoff sim benches/blocks/blocks.toml BENCH --corner NAME

which is what ``make blocks CORNER=NAME`` does for every bench in turn. The header, header_leak and
sequencer benches ran from 17:13 to 18:12 UTC on the decks, cells and ``blocks.toml`` of b9775e0,
which the bench fixes do not touch. The other block benches ran from 18:08 to 19:13 UTC with the
fixes in place. The output latch has since gained a clear from CLAMP (commit 597ca56), which these
runs do not include.

The column's read bench was run with ``signoff sim CONFIG column_read --corner NAME`` on a copy of
``signoff/column.toml`` to which the other nine corners of ``blocks.toml`` were added, after
``signoff extract`` of that copy had written the extracted netlist of the column from
``build/layout/column.mag``. The copy is not kept in the project.

Bench fixes
-----------

Under ``uic`` the kit's OSDI transistor models do not take the values of ``.ic`` (an inverter output
set to 0 V starts at 0.66 V). A bench that relies on ``.ic`` must therefore start from the operating
point, which ngspice solves with the ``.ic`` nodes held at their values and then releases. These
changes were made to the benches, and none to a circuit:

- ``column.sp`` and ``read_path.sp`` no longer use ``uic``. The cells, bitlines and output latches are
  held at their initial values through the operating point.
- ``control.sp`` no longer uses ``uic``. It has no ``.ic``, and its power-up case keeps its intent
  because VVDD is 0 V at 0 s, so the operating point leaves every node of the gated rail at 0 V and
  the latches take their state during the rail ramp, as before.
- ``wrq_powerup.sp`` no longer uses ``uic``. The write request and cycle latches are held set through
  the operating point and released at 0 s, so CLAMP must still clear them from the unsafe power-up
  state. Its timing instance still had the pins of an earlier timing block, and the bench stopped
  with "Too few parameters for subcircuit type timing". It now has the current pins, and the row
  decoder and replica column that return RWL and TRIP to the timing block, with the loads of
  ``control.sp``.
- ``blocks.toml`` lists the replica column among its cells, without which ``control`` and
  ``read_path`` stopped with "unknown subckt", and ``read_path`` is added as a bench.

Results
-------

A bench prints a figure as ``failed`` when the measure under it found nothing, and an error count
above 0 is a failure. "not run" marks a bench that was not run at that corner. The figures are read
from each run's ngspice log in ``build/signoff``, because ``signoff sim`` prints only the first
thirty figures of a bench. The run time is the wall time of ``signoff sim``, which is nearly all
ngspice.

===============  ===========  ========================================  ========================================================
Bench            Corners run  Corners with a failure                    Corners not run
===============  ===========  ========================================  ========================================================
``column``       12           none                                      none
``column_read``  12           none                                      none
``control``      5            tt, ss_hot, ff_hot_low, ff_cold, sf_cold  ss_cold, ff_hot, sf_hot, fs_cold, fs_hot, tt_wcs, tt_bcs
``wrq_powerup``  12           none                                      none
``rowdec``       12           none                                      none
``sense``        12           none                                      none
``dout``         12           none                                      none
``read_path``    12           none                                      none
``header``       12           no own check                              none
``header_leak``  12           no own check                              none
``sequencer``    12           none                                      none
===============  ===========  ========================================  ========================================================

Column
~~~~~~

Write margin, latch write and read disturb of one column with its estimated loads.

==================  =======  =======  =======  =======  =======  =======  ==========  =======  =======  =======  =======  =======
Figure              tt       ss_cold  ff_hot   sf_hot   fs_cold  ss_hot   ff_hot_low  ff_cold  sf_cold  fs_hot   tt_wcs   tt_bcs
==================  =======  =======  =======  =======  =======  =======  ==========  =======  =======  =======  =======  =======
``t_flip_ns``       0.05353  0.07105  0.04725  0.07061  0.04455  0.07076  0.05314     0.04451  0.0709   0.04652  0.05353  0.05353
``half_window_ns``  0.65     1.04     0.4875   1.04     0.4875   1.04     1.04        0.4875   1.04     0.4875   0.65     0.65
``bl_diff_mv``      1137     1039     1159     1018     1255     1014     1028        1257     1042     1180     1137     1137
``sa_split_ns``     0.05602  0.08026  0.04395  0.06056  0.04693  0.08497  0.04149     0.03686  0.0619   0.05849  0.05602  0.05602
``read_bump_mv``    159.1    117.5    221.3    145.6    179.4    135.1    178.8       195.1    127.4    203.8    159.1    159.1
``latch_hold_mv``   1041     962.6    1096     934.6    1140     945.4    900.9       1125     952.7    1114     1041     1041
``write_errors``    0        0        0        0        0        0        0           0        0        0        0        0
``latch_errors``    0        0        0        0        0        0        0           0        0        0        0        0
``disturb_errors``  0        0        0        0        0        0        0           0        0        0        0        0
``errors``          0        0        0        0        0        0        0           0        0        0        0        0
run time, s         14.91    18.76    11.29    15.85    12.38    16.61    15.11       10.2     25.25    10.45    11.31    10.95
==================  =======  =======  =======  =======  =======  =======  ==========  =======  =======  =======  =======  =======

No error at any corner. The bitline split at SAE is close to the full supply, against about 0.5 V
in the extracted column below, because the schematic column carries no wiring capacitance.

Extracted column
~~~~~~~~~~~~~~~~

Wordline to sense decision in a read of one cell of the extracted column (``benches/column_read.sp``).
Its row ``read_decision`` in ``signoff/column.toml`` allows at most 0.9 ns.

=====================  ======  =======  ======  ======  =======  ======  ==========  =======  =======  ======  ======  ======
Figure                 tt      ss_cold  ff_hot  sf_hot  fs_cold  ss_hot  ff_hot_low  ff_cold  sf_cold  fs_hot  tt_wcs  tt_bcs
=====================  ======  =======  ======  ======  =======  ======  ==========  =======  =======  ======  ======  ======
``wl_to_decision_ns``  0.4459  0.6865   0.3522  0.6745  0.3395   0.7094  0.6471      0.3271   0.6606   0.3712  0.4459  0.4459
``bl_split_mv``        526.1   505.1    503.2   487.3   604.7    448.7   708.8       638.1    554.2    488.5   526.1   526.1
``restore_ns``         0.3618  0.5387   0.2564  0.3959  0.311    0.5774  0.3385      0.2238   0.3674   0.3619  0.3618  0.3618
``errors``             0       0        0       0       0        0       0           0        0        0       0       0
run time, s            5.85    7.29     7.12    7.07    5.95     7.97    7.17        6.09     5.57     5.45    5.81    6.28
=====================  ======  =======  ======  ======  =======  ======  ==========  =======  =======  ======  ======  ======

No error at any corner. The slowest decision, 0.709 ns at ss_hot, is within the 0.9 ns of
``read_decision``. The figures at tt_wcs and tt_bcs equal those at tt, because the extracted wiring
capacitance is fixed and does not follow the kit's capacitor corner.

Control path
~~~~~~~~~~~~

Detector, timing block, row decoder and replica column with estimated loads (``control.sp``).
Figures first, then the checks of each case and of the restart sweep, where ``sweep_first_fail_ns``
and ``sweep_last_fail_ns`` are -1 when no case failed.

==========================  =======  =======  =======  =======  =======  ======  ==========  =======  =======  =======  =======  =======
Figure                      tt       ss_cold  ff_hot   sf_hot   fs_cold  ss_hot  ff_hot_low  ff_cold  sf_cold  fs_hot   tt_wcs   tt_bcs
==========================  =======  =======  =======  =======  =======  ======  ==========  =======  =======  =======  =======  =======
``pin_to_atp_ns``           0.3838   not run  not run  not run  not run  0.5989  0.3906      0.263    0.4874   not run  not run  not run
``atp_width_ns``            0.6234   not run  not run  not run  not run  1.074   0.7756      0.4085   0.6354   not run  not run  not run
``atp_width_fall_ns``       0.6817   not run  not run  not run  not run  2.472   0.8771      0.4476   0.7089   not run  not run  not run
``atp_width_we_ns``         0.6954   not run  not run  not run  not run  1.212   0.9323      0.4583   0.6868   not run  not run  not run
``atp_width_ready_ns``      0.7022   not run  not run  not run  not run  1.222   0.9401      0.4637   0.6989   not run  not run  not run
``wlen_after_atp_ns``       0.213    not run  not run  not run  not run  0.3315  0.2071      0.1406   0.2636   not run  not run  not run
``wlen_to_sae_ns``          0.6995   not run  not run  not run  not run  1.122   0.7096      0.465    0.8813   not run  not run  not run
``sae_to_strobe_ns``        0.2173   not run  not run  not run  not run  0.3429  0.2224      0.146    0.2738   not run  not run  not run
``sae_width_ns``            0.5703   not run  not run  not run  not run  0.8972  0.5585      0.3752   0.699    not run  not run  not run
``strobe_width_ns``         0.1985   not run  not run  not run  not run  0.3176  0.1859      0.1267   0.2484   not run  not run  not run
``shortest_sae_ns``         0.5636   not run  not run  not run  not run  0.8887  0.5523      0.3721   0.6907   not run  not run  not run
``shortest_strobe_ns``      0.1982   not run  not run  not run  not run  0.3175  0.1856      0.1267   0.2482   not run  not run  not run
``wlen_width_ns``           0.7811   not run  not run  not run  not run  1.247   0.7966      0.522    0.9897   not run  not run  not run
``wen_width_ns``            1.035    not run  not run  not run  not run  1.688   1.085       0.6786   1.295    not run  not run  not run
``wep_before_atp_ns``       0.2049   not run  not run  not run  not run  0.3252  0.2151      0.1392   0.2729   not run  not run  not run
``pre_off_to_wordline_ns``  0.09201  not run  not run  not run  not run  0.146   0.09181     0.06176  0.1292   not run  not run  not run
``wordline_to_pre_on_ns``   0.677    not run  not run  not run  not run  1.125   0.8379      0.442    0.694    not run  not run  not run
``pre_overlap_ps``          0        not run  not run  not run  not run  0       0           0        0        not run  not run  not run
``edge_pre_n_ps``           95.58    not run  not run  not run  not run  151.1   109.8       64.94    107.1    not run  not run  not run
``edge_wlen_ps``            67.2     not run  not run  not run  not run  101.1   70.64       46.57    69.09    not run  not run  not run
``edge_sae_ps``             60.1     not run  not run  not run  not run  92.05   64.26       40.86    67.86    not run  not run  not run
``edge_wen_ps``             90.69    not run  not run  not run  not run  140.5   101.3       63.6     104      not run  not run  not run
``case4_gap_ns``            1.497    not run  not run  not run  not run  0.8355  1.339       1.831    1.384    not run  not run  not run
``case4_wlen_width_ns``     0.7812   not run  not run  not run  not run  1.247   0.7968      0.5221   0.99     not run  not run  not run
``case4_wlen_to_sae_ns``    0.6997   not run  not run  not run  not run  1.122   0.7097      0.465    0.8815   not run  not run  not run
``case4b_restart_ns``       0.4023   not run  not run  not run  not run  4.235   0.2114      0.7105   0.33     not run  not run  not run
``case4b_wlen_width_ns``    0.7811   not run  not run  not run  not run  1.247   0.7967      0.522    0.9899   not run  not run  not run
``case4b_wlen_to_sae_ns``   0.6996   not run  not run  not run  not run  1.122   0.7096      0.465    0.8814   not run  not run  not run
run time, s                 812      n/a      n/a      n/a      n/a      823.3   737.3       775.2    814.8    n/a      n/a      n/a
==========================  =======  =======  =======  =======  =======  ======  ==========  =======  =======  =======  =======  =======

=======================  ===  =======  =======  =======  =======  ======  ==========  =======  =======  =======  =======  =======
Figure                   tt   ss_cold  ff_hot   sf_hot   fs_cold  ss_hot  ff_hot_low  ff_cold  sf_cold  fs_hot   tt_wcs   tt_bcs
=======================  ===  =======  =======  =======  =======  ======  ==========  =======  =======  =======  =======  =======
``errors_wake``          0    not run  not run  not run  not run  0       0           0        0        not run  not run  not run
``errors_1``             0    not run  not run  not run  not run  0       0           0        0        not run  not run  not run
``errors_2``             0    not run  not run  not run  not run  0       0           0        0        not run  not run  not run
``errors_3``             0    not run  not run  not run  not run  0       0           0        0        not run  not run  not run
``errors_4``             0    not run  not run  not run  not run  1       0           0        0        not run  not run  not run
``errors_4b``            0    not run  not run  not run  not run  2       0           0        0        not run  not run  not run
``errors_5``             0    not run  not run  not run  not run  2       0           0        0        not run  not run  not run
``errors_clamp``         1    not run  not run  not run  not run  1       1           0        1        not run  not run  not run
``errors_pre``           0    not run  not run  not run  not run  0       0           0        0        not run  not run  not run
``errors_sae_atp``       0    not run  not run  not run  not run  0       0           1        0        not run  not run  not run
``sweep_failed``         1    not run  not run  not run  not run  10      0           1        1        not run  not run  not run
``sweep_errors``         4    not run  not run  not run  not run  36      0           1        3        not run  not run  not run
``sweep_first_fail_ns``  0.9  not run  not run  not run  not run  1.5     -1          0.9      1        not run  not run  not run
``sweep_last_fail_ns``   0.9  not run  not run  not run  not run  3.8     -1          0.9      1        not run  not run  not run
``control_errors``       5    not run  not run  not run  not run  42      1           2        4        not run  not run  not run
``control_pass``         9    not run  not run  not run  not run  6       10          9        9        not run  not run  not run
``control_fail``         2    not run  not run  not run  not run  5       1           2        2        not run  not run  not run
run time, s              812  n/a      n/a      n/a      n/a      823.3   737.3       775.2    814.8    n/a      n/a      n/a
=======================  ===  =======  =======  =======  =======  ======  ==========  =======  =======  =======  =======  =======

The causes below were read from waveforms of a shortened copy of the deck (0 to 84 ns at tt, 0 to
145 ns at ss_hot), run in the same way and not kept in the project.

- ``errors_clamp`` is 1 at every corner that was run except ff_cold. PRE_N rises with VVDD during the ramp under
  CLAMP, to 1.15 V at 1.30 ns at tt (above 10% of the supply from 0.88 to 1.46 ns) and to 1.09 V at
  ss_hot (0.91 to 2.01 ns), because CLAMP pulls WLEN, SAE, STROBE and WEN low but has no device on PRE_N, whose driver
  follows the rail until its input settles.
- At tt, the sweep fails at 0.9 ns alone. The second ATP rose 0.21 ns after the first fell, within
  20 ps of WLEN opening, so a 0.14 ns runt window passed, the next window was shut after 0.18 ns,
  and precharge ran again before the full window at 79.44 ns, which sensed with normal timing. The
  bench counts the window shut after 0.18 ns as a second window after the last ATP.
- At ss_hot, ``errors_4`` is 1 because the first window sensed 30 ps after the second ATP rose (A2 at
  23.5 ns), so the restart window opened only at 27.66 ns after a full precharge and sensed after the
  case's count ends at 28.5 ns.
- At ss_hot, ``errors_5`` is 2 because that restart window was still sensing when A3 changed at
  29 ns, so the read waited for precharge and WE restarted it into the write 2 ns later, with no
  read window before the write.
- At ss_hot, ``errors_4b`` is 2 because the 1.07 ns ATP pulse from the fall of A0 was still up when
  the change of A1 reached the detector 1.3 ns later. The two merged into one 2.47 ns pulse
  (``atp_width_fall_ns``) with one window, so no restart took place.
- At ss_hot, the sweep fails in 10 of 32 cases from 1.5 to 3.8 ns. The 1.5 ns case shows the pattern
  seen at tt (a runt window at 128.06 ns as the second ATP rose, a window shut after 0.17 ns, and a
  full window at 133.10 ns). The later cases were not recorded. The full window of the 1.5 ns case
  closed only 0.06 ns before its 8.5 ns slot ended, so the slot of the bench may account for some
  of them.
- At ff_hot_low, only ``errors_clamp`` fails.
- At ff_cold and sf_cold, one sweep case fails (0.9 ns and 1.0 ns), likely the same runt window
  as at tt, since the offset is close. Their waveforms were not recorded.

The control bench was not run at ss_cold, ff_hot, sf_hot, fs_cold, fs_hot, tt_wcs and tt_bcs. Each
of its runs takes 12 to 14 minutes on one thread, and the runs at these corners were not made.

Write request at power-up
~~~~~~~~~~~~~~~~~~~~~~~~~

The write request and cycle latches start set, and WE rises under CLAMP (``wrq_powerup.sp``).

======================  ======  =======  =======  ======  =======  ======  ==========  =======  =======  =======  ======  ======
Figure                  tt      ss_cold  ff_hot   sf_hot  fs_cold  ss_hot  ff_hot_low  ff_cold  sf_cold  fs_hot   tt_wcs  tt_bcs
======================  ======  =======  =======  ======  =======  ======  ==========  =======  =======  =======  ======  ======
``wrq_clear_ns``        0.0789  0.1008   0.07038  0.1178  0.05732  0.1276  0.08752     0.05713  0.1069   0.07351  0.0789  0.0789
``errors_clamp``        0       0        0        0       0        0       0           0        0        0        0       0
``errors_ready``        0       0        0        0       0        0       0           0        0        0        0       0
``errors_write``        0       0        0        0       0        0       0           0        0        0        0       0
``wrq_powerup_errors``  0       0        0        0       0        0       0           0        0        0        0       0
run time, s             53.02   52.85    49.35    66.84   67.51    51.14   64.06       61.31    51.33    47.09    46.61   48.82
======================  ======  =======  =======  ======  =======  ======  ==========  =======  =======  =======  ======  ======

No error at any corner.

Row decoder
~~~~~~~~~~~

WLEN to wordline at 50% into sixteen columns, and the wordline levels in every window (``rowdec.sp``).

===============  ======  =======  ======  ======  =======  ======  ==========  =======  =======  ======  ======  ======
Figure           tt      ss_cold  ff_hot  sf_hot  fs_cold  ss_hot  ff_hot_low  ff_cold  sf_cold  fs_hot  tt_wcs  tt_bcs
===============  ======  =======  ======  ======  =======  ======  ==========  =======  =======  ======  ======  ======
``wl_delay_ns``  0.21    0.3241   0.162   0.2647  0.1723   0.3251  0.2177      0.1472   0.2669   0.1899  0.21    0.21
``wl_close_ns``  0.2215  0.3368   0.1644  0.2604  0.1845   0.336   0.2184      0.1528   0.2615   0.2013  0.2215  0.2215
``errors``       0       0        0       0       0        0       0           0        0        0       0       0
run time, s      66.54   71.2     58.1    85.35   96.26    61.93   61.09       83.17    84.69    58.51   58.12   65.39
===============  ======  =======  ======  ======  =======  ======  ==========  =======  =======  ======  ======  ======

No error at any corner.

Sense amplifier and output latch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

SAE to Q with a 100 mV split on floating bitlines (``sense.sp``).

====================  ======  =======  ======  ======  =======  ======  ==========  =======  =======  ======  ======  ======
Figure                tt      ss_cold  ff_hot  sf_hot  fs_cold  ss_hot  ff_hot_low  ff_cold  sf_cold  fs_hot  tt_wcs  tt_bcs
====================  ======  =======  ======  ======  =======  ======  ==========  =======  =======  ======  ======  ======
``sae_to_q_rise_ns``  0.3892  0.55     0.3257  0.4415  0.3486   0.5638  0.3887      0.3097   0.4366   0.3696  0.3892  0.3892
``sae_to_q_fall_ns``  0.3127  0.4379   0.2758  0.3663  0.2806   0.4482  0.3207      0.2626   0.3608   0.2966  0.3127  0.3127
``sae_to_split_ns``   0.1401  0.1726   0.1502  0.2049  0.1026   0.2217  0.1829      0.09814  0.1553   0.1561  0.1401  0.1401
``split_mv``          98.39   99.43    95.79   97.71   98.23    98.63   96.25       97.38    98.62    97.34   98.39   98.39
``kick_mv``           62.92   51.76    75.44   58.65   67.71    52.93   60.4        70.92    56.77    70.65   62.92   62.92
``dip_v``             0.63    0.6145   0.6746  0.5952  0.6673   0.5803  0.561       0.6819   0.6181   0.6497  0.63    0.63
``q_errors``          0       0        0       0       0        0       0           0        0        0       0       0
run time, s           3.49    3.87     3.38    3.72    4.71     3.71    3.47        3.59     5.1      3.41    4.28    3.35
====================  ======  =======  ======  ======  =======  ======  ==========  =======  =======  ======  ======  ======

No error at any corner.

Output latch
~~~~~~~~~~~~

STROBE to Q, a decision without STROBE, and CLAMP (``dout.sp``).

==============  ======  =======  ======  ======  =======  ======  ==========  =======  =======  ======  ======  ======
Figure          tt      ss_cold  ff_hot  sf_hot  fs_cold  ss_hot  ff_hot_low  ff_cold  sf_cold  fs_hot  tt_wcs  tt_bcs
==============  ======  =======  ======  ======  =======  ======  ==========  =======  =======  ======  ======  ======
``q_delay_ns``  0.2373  0.3593   0.1778  0.2843  0.1979   0.3639  0.2386      0.1618   0.2821   0.2195  0.2373  0.2373
``q_clamp_ns``  0.2507  0.3726   0.2174  0.3715  0.1881   0.4077  0.2796      0.1764   0.3378   0.2286  0.2507  0.2507
``errors``      0       0        0       0       0        0       0           0        0        0       0       0
run time, s     1.41    1.48     1.28    2.04    2.52     1.61    1.56        2.03     1.71     1.84    1.47    1.6
==============  ======  =======  ======  ======  =======  ======  ==========  =======  =======  ======  ======  ======

No error at any corner.

Read path
~~~~~~~~~

Control path, four data columns and their output latches, eight reads with a write and two restarts
(``read_path.sp``).

==================  ======  =======  ======  ======  =======  ======  ==========  =======  =======  ======  ======  ======
Figure              tt      ss_cold  ff_hot  sf_hot  fs_cold  ss_hot  ff_hot_low  ff_cold  sf_cold  fs_hot  tt_wcs  tt_bcs
==================  ======  =======  ======  ======  =======  ======  ==========  =======  =======  ======  ======  ======
``wl_to_sae_ns``    0.4671  0.7457   0.3456  0.5892  0.3761   0.7507  0.471       0.31     0.5849   0.4216  0.4671  0.4671
``split_mv``        1138    1028     1168    1006    1245     1024    980.5       1241     1030     1212    1138    1138
``q_errors``        0       0        0       0       0        0       0           0        0        0       0       0
``pre_overlap_ps``  0       0        0       0       0        0       0           0        0        0       0       0
run time, s         92.64   97.11    99.24   123     132.4    88.32   99.02       136      98.15    88.32   93.42   98.92
==================  ======  =======  ======  ======  =======  ======  ==========  =======  =======  ======  ======  ======

No error at any corner. Every one of the eight reads returned its word, and precharge
never overlapped an open wordline.

Header
~~~~~~

Wake from a collapsed VVDD, inrush and droop (``header.sp``), and the off-current in power-down
(``header_leak.sp``). These benches print figures and count no errors.

=================  ======  =======  ======  ======  =======  ======  ==========  =======  =======  ======  ======  ======
Figure             tt      ss_cold  ff_hot  sf_hot  fs_cold  ss_hot  ff_hot_low  ff_cold  sf_cold  fs_hot  tt_wcs  tt_bcs
=================  ======  =======  ======  ======  =======  ======  ==========  =======  =======  ======  ======  ======
``wake_ns``        3.07    4.045    2.465   3.491   2.619    4.538   3.149       2.084    3.12     3.158   3.07    3.07
``gate0_fall_ns``  0.1183  0.1678   0.1017  0.1707  0.0906   0.1785  0.1283      0.08812  0.1596   0.1037  0.1183  0.1183
``inrush_ma``      1.922   1.214    2.833   1.537   2.497    1.122   1.74        3.252    1.651    2.143   1.922   1.922
``droop_mv``       13.15   15.82    10.92   14.85   11.25    19.02   13.41       8.984    12.55    14      13.15   13.15
``droop_fast_mv``  25.75   28.7     23.04   27.79   23.35    31.58   26.02       20.68    25.06    26.68   25.75   25.75
=================  ======  =======  ======  ======  =======  ======  ==========  =======  =======  ======  ======  ======

================  ======  ========  ======  ======  =======  ======  ==========  =======  =======  ======  ======  ======
Figure            tt      ss_cold   ff_hot  sf_hot  fs_cold  ss_hot  ff_hot_low  ff_cold  sf_cold  fs_hot  tt_wcs  tt_bcs
================  ======  ========  ======  ======  =======  ======  ==========  =======  =======  ======  ======  ======
``i_off_na``      4.324   0.003116  1421    614.9   0.04175  69.3    1262        1.059    0.2342   159.8   4.324   4.324
``i_drivers_na``  0.2722  0.03057   13.83   1.377   0.1013   0.3331  11.7        0.6064   0.1961   5.865   0.2722  0.2722
run time, s       1.23    0.93      1.33    1.12    1.32     1.16    0.94        1.41     1.24     1.4     1.26    1.35
================  ======  ========  ======  ======  =======  ======  ==========  =======  =======  ======  ======  ======

The off-current of the header at ff_hot (1421 nA) and ff_hot_low (1262 nA) is above the header's
0.85 uA share of the sleep current, as the design failures note gives for ff_hot (Design failures,
section Periphery). The PMOS off-current rises steeply with temperature at the fast corner, and the
lower supply of ff_hot_low takes off only about a tenth.

Sequencer
~~~~~~~~~

Wake, sleep, rest current and short PD pulses on the synthesised cells (``sequencer.sp``).

======================  =====  =======  ======  ======  =======  ======  ==========  =======  =======  ======  ======  ======
Figure                  tt     ss_cold  ff_hot  sf_hot  fs_cold  ss_hot  ff_hot_low  ff_cold  sf_cold  fs_hot  tt_wcs  tt_bcs
======================  =====  =======  ======  ======  =======  ======  ==========  =======  =======  ======  ======  ======
``i_rest_asleep_na``    3.872  -1.411   833     234.4   3.991    21.78   706.4       8.444    0.1023   162.9   3.872   3.872
``i_rest_awake_na``     31.58  13.23    1124    375.8   18.67    64.42   956.7       33.08    17.55    206.8   31.58   31.58
``wake_edges``          8      8        8       8       8        8       8           8        8        8       8       8
``wake_order_errors``   0      0        0       0       0        0       0           0        0        0       0       0
``sleep_order_errors``  0      0        0       0       0        0       0           0        0        0       0       0
``pulse_misses``        0      0        0       0       0        0       0           0        0        0       0       0
run time, s             299.6  312.1    285.4   261.6   346.4    306.5   310.5       292.2    262.6    263.7   279.4   294.9
======================  =====  =======  ======  ======  =======  ======  ==========  =======  =======  ======  ======  ======

No ordering error and no missed pulse at any corner. The rest current while asleep at ss_cold
prints as -1.41 nA. The true figure is far below 1 nA there, and the bench's own note gives an
integration error of that order for the 20 ns average, from the clock edges that couple into the
closed gate.
