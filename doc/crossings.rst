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

A block bench at one corner is run with

.. code-block:: sh

   signoff sim benches/blocks/blocks.toml BENCH --corner NAME

which is what ``make blocks CORNER=NAME`` does for every bench in turn. The runs come from two
rounds:

- The control, wrq_powerup, rowdec, sense, dout and read_path benches ran from 23:02 to 23:20 UTC
  on a clone of commit 15ce45c with no change, six runs at a time, one thread each, while two
  macro-bench runs shared the machine. They simulate the timing block, output latch and row
  decoder of that commit. The control bench was run again with a 5 ps step limit in three rounds
  on 2026-12-25, and the last of them replaces its results here (section Control path). The
  cells that it simulates are those of 15ce45c.
- The column, header, header_leak and sequencer benches ran from 17:13 to 19:13 UTC on the
  sources of b9775e0 with the bench fixes listed below. Between b9775e0 and 15ce45c, ``git diff``
  shows no change to the cells and decks that these four benches simulate other than those fixes,
  so their figures stand for 15ce45c.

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
``control``      12           none                                      none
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

Detector, timing block, row decoder and replica column with the macro's loads (``control.sp``).
Each net carries the gates of the 16 columns and output latches, the wire and device overlap of
the 16 columns as extracted in the sign-off run, and the top level's wire estimate at 0.15 fF/um.

=============  ===========  =====================  ===================  =========
Net            Gates, fF    Extracted columns, fF  Top-level wire       Total, fF
=============  ===========  =====================  ===================  =========
PRE_N          35           16 x 1.39              15 um, 2.25 fF       59.5
WLEN           14           16 x 1.38              17 um, 2.55 fF       38.6
SAE            61           16 x 7.22              12 um, 1.8 fF        178.3
WEN            58           16 x 4.99              10 um, 1.5 fF        139.3
STROBE         61           none                   90 um, 13.5 fF       74.5
CLAMP          75           none                   130 um, 19.5 fF      94.5
RWL            in the deck  none                   85 um, 12.75 fF      12.75
TRIP           in the deck  none                   90 um, 13.5 fF       13.5
RBL            in the deck  none                   10 fF, as a bitline  10
each wordline  5.8          16 x 1.345             none                 27.3
=============  ===========  =====================  ===================  =========

The gates on RWL, TRIP and RBL are in the replica column and the timing block of the deck. The
gates on CLAMP are those of the 16 output latches (3.9 um each), which the earlier deck left out.

The bench was run at every corner of ``blocks.toml`` with

.. code-block:: sh

   signoff sim -j 8 benches/blocks/blocks.toml control --corner tt,ss_cold,ff_hot,sf_hot,fs_cold,ss_hot,ff_hot_low,ff_cold,sf_cold,fs_hot,tt_wcs,tt_bcs

(or ``--corner NAME`` one corner at a time) in the rounds below, each on a clone of the commit
named. All figures come from schematic simulations.

- 7986645's working tree, 2026-12-24 from 21:38 to 22:08 UTC, with the timing block's change
  below but before the output latch and the decoder's enable driver were made smaller, and a 50 ps
  step limit: every check passed at every corner.
- 15ce45c, 2026-12-24 from 23:02 to 23:12 UTC, in the first round above, with a 50 ps step
  limit: every check passed at every corner, with timing figures within 11 ps of the round
  before. Its tables are replaced by those below.
- 96c565b, 2026-12-25 from 03:04 to 03:39 UTC, eight runs at a time, with a 5 ps step limit and a
  sense request taken from sae_x leaving the rail until it is back. A run at tt with a 5 ps limit
  on 5e691a3 had failed a check that the 50 ps runs passed, and its timing figures had moved by
  up to 36 ps (Design failures, section Sense path, "Sense request counted twice under a 5 ps
  limit"). Ten corners passed. fs_cold failed ``errors_sae_atp`` and the sweep case at 1.1 ns
  (``control_errors`` 2), and ff_cold failed ``errors_4b`` (``control_errors`` 1). In both the
  bench, not the circuit, was wrong (same section, "Dips of sae_x and a cut done counted as
  stale"). Every other check was 0, and every figure equals the last round's, which ran the same
  circuit with the same steps.
- 9895b5e, 2026-12-25 from 03:46 to 04:13 UTC, eight runs at a time, with a request taken as an
  excursion of sae_x that reaches half the supply (below). The round was stopped after eight
  corners. fs_cold, ff_cold, ff_hot, ff_hot_low, sf_hot and ss_hot passed, and tt and ss_cold failed
  ``errors_sae_atp`` on a raced request that ATP cut before it reached half (same section, same
  note). The runs at sf_cold, fs_hot, tt_wcs and tt_bcs were stopped unfinished.
- eae66e7, 2026-12-25 from 04:13 to 04:50 UTC, eight runs at a time, with the bench's checks as
  they are now. The tables below are this round's.

The timing block changed in five places, each for a failure seen in this bench (Design failures,
section Control path):

- The precharge predriver has clamp_n in series with its NMOS inputs and a PMOS on clamp_n, so
  PRE_N is low, and precharge on, while CLAMP is high. CLAMP still reaches gates only.
- Once WLEN is up, the window holds against fire, block and ATP (0.22 ns at tt in a scratch run
  of 2026-12-24). A copy of WLEN whose rise is slowed ends the hold, and CLAMP ends the window at
  once. A window therefore either never reaches WLEN or opens its wordline fully.
- PRE_N enters the precharge-ready gate, so a stop of precharge clears it at once and a restart
  waits for a full precharge.
- ok_n enters the sense enable gate, so a window that was open when ATP came never senses.
- A low-threshold copy of ATP that drives nothing else blocks the sense request, the stack node
  under the trip input is charged while ATP is high, and the keep gate of the SAE latch is 1.5 um
  instead of 0.45 um. A request cut by ATP then sets the latch fully or not at all.

The bench changed as follows. No check was dropped.

- Every fixed case has a longer slot, which holds its last window and done pulse at ss_hot, and
  a sweep case lasts 13 ns instead of 8.5 ns. With the earlier slots at ss_hot, the restart
  window of case 4 was counted after its slot had ended and case 5 ran into it. In a scratch run
  of the new circuit with 8.5 ns cases, the sweep cases from 2.4 ns on failed, because the final
  window of each still ran when the next case began.
- Where the pulse from A0's fall is still up when A1 changes 1.3 ns later (case 4b), the detector
  gives one merged pulse, and the case is one read of the final address. It is then judged as
  one normal window with one SAE, and in either form the last window of the case must open
  word 12's wordline. ``merged4b`` is 1 where this happened, and ``case4b_restart_ns`` then prints
  ``merged``. The sweep still covers restarts at that corner.
- The restart cases count sense requests, not SAE crossings, before and after the second pulse.
  At ss_hot a request that came just before the pulse gives an SAE that crosses half the supply
  after it, which the earlier bench counted as a stale SAE.
- A sense request starts where sae_x leaves the rail (below 90% of the supply), where the earlier
  bench took its crossing of half the supply. One that starts while ATP is above half is an
  error, as before, unless the trip that caused it came less than 0.2 ns earlier, while ATP was
  still below half. ATP and the trip then race in the request gate, and no gate with ATP as an
  input can decide that race before ATP has reached half. The SAE latch resolves it to a full
  pulse or none, which the runt check judges, and ``raced_requests`` counts such requests.
- ``errors_runt`` is new. Every pulse on a wordline, RWL, WLEN, SAE or STROBE that passes 10% of
  the supply must reach 90%.
- ``errors_clamp`` also requires PRE_N to stay low in the second CLAMP period, with VVDD up.
- In the round on 15ce45c the transient had a 50 ps step limit (``tran 5p 487n 0 50p``), and a
  run took 3.6 to 6.1 minutes with eight runs on the machine. Since 96c565b the limit is 5 ps
  again, and a run of the 487 ns takes 17 to 19 minutes with eight runs on the machine. Four
  nodes that no check reads are no longer saved.
- Since 9895b5e an excursion of sae_x, from its fall below 90% of the supply until it is back above
  95%, is a sense request only if it reaches half the supply, where the inverters on sae_x switch,
  and it is timed from its start. ``requests`` counts the requests, ``sae_x_dips`` the other
  excursions, ``lowest_dip_v`` is the lowest of those (the supply where there was none), and a dip
  below 75% of the supply is an error of ``errors_sae_atp`` unless it starts within the race window
  of a trip, as a raced request may (``raced_dips``, since eae66e7). The stale check takes done from
  its rise through 10% of the supply.

Figures first, then the checks of each case and of the restart sweep, where
``sweep_first_fail_ns`` and ``sweep_last_fail_ns`` are -1 when no case failed. The run time is
the wall time of each ngspice run, with eight runs on the machine.

==========================  ======  =======  =======  ========  =======  ======  ==========  =======  =======  =======  ======  ======
Figure                      tt      ss_cold  ff_hot   sf_hot    fs_cold  ss_hot  ff_hot_low  ff_cold  sf_cold  fs_hot   tt_wcs  tt_bcs
==========================  ======  =======  =======  ========  =======  ======  ==========  =======  =======  =======  ======  ======
``pin_to_atp_ns``           0.3868  0.5997   0.2909   0.4877    0.3136   0.6032  0.3939      0.2652   0.4904   0.3469   0.3868  0.3868
``atp_width_ns``            0.6249  0.7846   0.6072   0.8772    0.4568   1.076   0.777       0.4095   0.6382   0.6929   0.6249  0.6249
``atp_width_fall_ns``       0.6832  0.8421   0.6943   1.01      0.4908   2.475   0.8785      0.4485   0.7113   0.7669   0.6832  0.6832
``atp_width_we_ns``         0.6968  0.8012   0.7544   1.054     0.4938   1.214   0.9338      0.4593   0.6891   0.8226   0.6968  0.6968
``atp_width_ready_ns``      0.7036  0.8133   0.7603   1.064     0.4991   1.224   0.9416      0.4647   0.7012   0.8288   0.7036  0.7036
``wlen_after_atp_ns``       0.2538  0.413    0.1802   0.2985    0.2116   0.395   0.2475      0.168    0.3172   0.2289   0.2538  0.2538
``wlen_to_sae_ns``          0.7765  1.236    0.5725   0.9756    0.6261   1.248   0.7839      0.5143   0.9704   0.7024   0.7765  0.7765
``sae_to_strobe_ns``        0.2313  0.3725   0.1686   0.2881    0.1866   0.3671  0.2342      0.1539   0.294    0.2049   0.2313  0.2313
``sae_width_ns``            0.6347  1.008    0.462    0.7825    0.5155   1.002   0.6325      0.4202   0.7875   0.5671   0.6347  0.6347
``strobe_width_ns``         0.1985  0.3235   0.137    0.2445    0.1592   0.3178  0.186       0.1268   0.2484   0.1722   0.1985  0.1985
``shortest_sae_ns``         0.6326  1.006    0.4603   0.7791    0.5139   0.9993  0.6297      0.4186   0.7852   0.5649   0.6326  0.6326
``shortest_strobe_ns``      0.1983  0.3233   0.1368   0.2444    0.1589   0.3176  0.1859      0.1265   0.2482   0.172    0.1983  0.1983
``wlen_width_ns``           0.8496  1.344    0.6322   1.079     0.6814   1.357   0.8659      0.5677   1.072    0.763    0.8496  0.8496
``wen_width_ns``            1.041   1.608    0.7958   1.375     0.8088   1.697   1.091       0.6832   1.304    0.946    1.041   1.041
``wep_before_atp_ns``       0.2093  0.3395   0.1566   0.2707    0.1668   0.3317  0.2198      0.1422   0.2782   0.184    0.2093  0.2093
``pre_off_to_wordline_ns``  0.1127  0.1972   0.07391  0.1337    0.09209  0.1784  0.1068      0.07366  0.1493   0.09289  0.1127  0.1127
``wordline_to_pre_on_ns``   0.6561  0.7933   0.6534   0.9139    0.475    1.09    0.8121      0.4262   0.6579   0.7139   0.6561  0.6561
``pre_overlap_ps``          0       0        0        0         0        0       0           0        0        0        0       0
``edge_pre_n_ps``           103.6   140.6    92.19    137.4     82.39    164.2   118.9       70.67    116.8    105.6    103.6   103.6
``edge_wlen_ps``            79.12   103.8    65.96    93.38     67.64    119.2   83.49       54.91    81.36    82.83    79.12   79.12
``edge_sae_ps``             109.6   153.1    88.85    140.4     94.65    169.7   114         72.28    123.6    113.3    109.6   109.6
``edge_wen_ps``             127.4   176.5    104.6    155.8     106.8    197.2   137.2       87.54    140      129.5    127.4   127.4
``case4_gap_ns``            1.493   1.123    1.605    1.142     1.733    0.8289  1.334       1.828    1.378    1.464    1.493   1.493
``case4_wlen_width_ns``     0.8497  1.344    0.6323   1.079     0.6815   1.357   0.8659      0.5678   1.072    0.7631   0.8497  0.8497
``case4_wlen_to_sae_ns``    0.7766  1.237    0.5725   0.9757    0.6262   1.248   0.784       0.5144   0.9707   0.7024   0.7766  0.7766
``case4b_restart_ns``       0.3599  0.04213  0.4236   -0.02506  0.5996   merged  0.1697      0.6824   0.2766   0.2996   0.3599  0.3599
``case4b_wlen_width_ns``    0.8496  1.344    0.6321   1.079     0.6814   1.357   0.8658      0.5677   1.072    0.7629   0.8496  0.8496
``case4b_wlen_to_sae_ns``   0.7764  1.237    0.5724   0.9756    0.6261   1.248   0.7838      0.5143   0.9705   0.7022   0.7764  0.7764
run time, s                 1114    1175     1103     1192      1073     1229    1133        1070     1132     1094     1136    1088
==========================  ======  =======  =======  ========  =======  ======  ==========  =======  =======  =======  ======  ======

=======================  ======  =======  ======  ======  =======  ======  ==========  =======  =======  ======  ======  ======
Check                    tt      ss_cold  ff_hot  sf_hot  fs_cold  ss_hot  ff_hot_low  ff_cold  sf_cold  fs_hot  tt_wcs  tt_bcs
=======================  ======  =======  ======  ======  =======  ======  ==========  =======  =======  ======  ======  ======
``merged4b``             0       0        0       0       0        1       0           0        0        0       0       0
``requests``             64      56       68      59      68       54      63          70       61       64      64      64
``raced_requests``       0       0        0       0       0        0       0           0        0        0       0       0
``sae_x_dips``           1       1        0       0       1        0       0           0        2        1       1       1
``lowest_dip_v``         0.8749  0.7178   1.32    1.08    1.158    1.08    1.08        1.32     0.6349   0.8139  0.8749  0.8749
``raced_dips``           1       1        0       0       0        0       0           0        1        1       1       1
``deep_dips``            0       0        0       0       0        0       0           0        0        0       0       0
``errors_wake``          0       0        0       0       0        0       0           0        0        0       0       0
``errors_1``             0       0        0       0       0        0       0           0        0        0       0       0
``errors_2``             0       0        0       0       0        0       0           0        0        0       0       0
``errors_3``             0       0        0       0       0        0       0           0        0        0       0       0
``errors_4``             0       0        0       0       0        0       0           0        0        0       0       0
``errors_4b``            0       0        0       0       0        0       0           0        0        0       0       0
``errors_5``             0       0        0       0       0        0       0           0        0        0       0       0
``errors_clamp``         0       0        0       0       0        0       0           0        0        0       0       0
``errors_runt``          0       0        0       0       0        0       0           0        0        0       0       0
``errors_pre``           0       0        0       0       0        0       0           0        0        0       0       0
``errors_sae_atp``       0       0        0       0       0        0       0           0        0        0       0       0
``sweep_failed``         0       0        0       0       0        0       0           0        0        0       0       0
``sweep_errors``         0       0        0       0       0        0       0           0        0        0       0       0
``sweep_first_fail_ns``  -1      -1       -1      -1      -1       -1      -1          -1       -1       -1      -1      -1
``sweep_last_fail_ns``   -1      -1       -1      -1      -1       -1      -1          -1       -1       -1      -1      -1
``control_errors``       0       0        0       0       0        0       0           0        0        0       0       0
``control_pass``         12      12       12      12      12       12      12          12       12       12      12      12
``control_fail``         0       0        0       0       0        0       0           0        0        0       0       0
=======================  ======  =======  ======  ======  =======  ======  ==========  =======  =======  ======  ======  ======

Every check passed at every corner. At ss_hot the two address changes of case 4b merged into one
pulse of 2.48 ns (``atp_width_fall_ns``), which gave one read of word 12 with normal timing. At
ss_cold and sf_hot the second pulse of case 4b rose 0.04 ns after and 0.03 ns before WLEN crossed
half the supply (``case4b_restart_ns``), and no wordline or WLEN pulse was partial there
(``errors_runt``). At tt, ss_cold, sf_cold, fs_hot, tt_wcs and tt_bcs one sense request each
raced a rising ATP and was cut by it before it reached half the supply (``raced_dips``), and the
SAE latch gave no pulse. At sf_cold such a request took sae_x down to 0.635 V, 59% of the supply. The other
dips, one at fs_cold and one more at sf_cold, stayed above 75% of the supply. No request started
while ATP was up, and no SAE or STROBE pulse was short. The figures at tt_wcs and tt_bcs equal
those at tt.

Against the round on 15ce45c with a 50 ps limit, the figures moved by up to 59 ps. The delays,
pulse widths and edges of the read and write paths are 1 to 39 ps shorter and the WEN window 21 to
59 ps shorter. The ATP widths moved by -7 to +14 ps, and the delays from precharge to the wordline
and back, the gap of case 4 and ``case4b_restart_ns`` are 1 to 20 ps longer.
SAE comes 15.6 ps sooner after WLEN at tt (0.7765 against 0.7921 ns) and 23 ps sooner at ss_cold
(1.236 against 1.259 ns). The restart sweep, whose wobble at tt the 50 ps steps had hidden, passes
with the bench's definition of a request as it is now (Design failures, section Sense path).

The macro's restart bench was run the same way as a scratch check of the step: a copy of
``benches/restart.sp`` with ``tran 5p 317n 0 5p`` and its time-out raised, on a clone of 9895b5e at
tt (``signoff sim signoff/melwake.toml restart --corner tt``, 2026-12-25 from 03:52 to 04:17 UTC,
1501 s with eight or nine runs on the machine), gave 0 torn words, 14 cases updated and 13 kept,
the same as the bench with its 50 ps limit on a clone of 5e691a3 (04:25 to 04:33 UTC, 442 s).
The bench and the cells it simulates are the same in the two commits. The other macro benches, and the restart
bench at ss_cold, were not run with a limit finer than their own.

The tables above simulate the timing block before the changes of a304f84 and a588d4c, which
shorten the wait after a cut window (Design failures, section Control path, "Cut cycles that
waited too long"). The control bench was run again on the cells of a588d4c at tt, ss_cold, ss_hot
and ff_hot (``signoff sim benches/blocks/blocks.toml control --corner NAME``, 2026-12-25 from
22:05 UTC, four to eleven runs on the machine), and so were the read-path and write-request
benches (from 23:17 UTC). The other eight corners were not run on these cells. The read-path bench
gave ``q_errors`` 0 and ``pre_overlap_ps`` 0 at the four corners, and the write-request bench
``wrq_powerup_errors`` 0 and ``wrq_clear_ns`` 0.079, 0.101, 0.127 and 0.070 ns (tt, ss_cold,
ss_hot, ff_hot).

==========================  =======  =======  =======  =======
Figure or check             tt       ss_cold  ss_hot   ff_hot
==========================  =======  =======  =======  =======
``wlen_after_atp_ns``       0.2474   0.3931   0.3867   0.1758
``wordline_to_pre_on_ns``   0.2368   0.4043   0.3726   0.1518
``pre_overlap_ps``          0        0        0        0
``case4b_restart_ns``       0.3653   0.05594  merged   0.4277
``errors_runt``             0        0        1        0
``sweep_failed``            0        0        0        0
other errors                0        0        0        0
==========================  =======  =======  =======  =======

Precharge now starts 0.15 to 0.40 ns after the wordline falls, against 0.65 to 1.09 ns, and never
while a wordline is above 10% of the supply. At ss_hot one wordline was partial. A copy of the run
with its waveforms written out shows it in the restart sweep's case with A3 1.8 ns after A2: A3
reached the pins at about 215.85 ns, after the first pulse had fallen (215.71 ns) and just before
WLEN rose (216.10 ns), so the row decoder's address latches closed on a changing address, and wl4
reached only 0.515 V, from 216.58 to 217.07 ns. The second pulse rose at 216.45 ns, the window
was held and shut with no sense request, and the restart window opened wordline 12 at 219.37 ns;
the sweep's checks of the case passed. WLEN rises 8 ps
sooner after ATP than on the old cells (0.3867 against 0.395 ns), because WLEN no longer drives
the precharge predriver, and this moved the case onto the race. The race itself, an address change
that reaches the decoder as its latches close, is not new, and it was not mended. It was a listed
miss of this bench on those cells.

The control bench was run once more on the cells of b7e2a7f, whose window gate waits for
pre_ready (Design failures, section Control path, "Restart that meets the first window as it
opens"), at tt, ss_cold, ss_hot and ff_hot (``signoff sim benches/blocks/blocks.toml control
--corner NAME`` on the working tree that was committed as b7e2a7f, 2026-12-26 from 07:17 UTC,
eight to thirteen runs on the machine, stopped for 14 minutes while other runs finished). The
other eight corners and the other block benches were not run on these cells.

==========================  =======  =======  =======  =======
Figure or check             tt       ss_cold  ss_hot   ff_hot
==========================  =======  =======  =======  =======
``wlen_after_atp_ns``       0.2669   0.4269   0.4170   0.1884
``wordline_to_pre_on_ns``   0.2368   0.4042   0.3726   0.1517
``pre_overlap_ps``          0        0        0        0
``case4b_restart_ns``       0.3455   0.02193  merged   0.4151
``errors_runt``             0        0        0        0
``sweep_failed``            0        0        0        0
other errors                0        0        0        0
==========================  =======  =======  =======  =======

WLEN now rises 13 to 34 ps later after ATP than on the cells of a588d4c, from the pmos that heads
the window gate's pull-up stack, and the sweep case at ss_hot no longer meets the decoder's
latches as they close: ``errors_runt`` is 0 there. The race itself was not changed and is still
not mended; no case of the 0.1 ns sweep falls on it now.

Write request at power-up
~~~~~~~~~~~~~~~~~~~~~~~~~

The write request and cycle latches start set, and WE rises under CLAMP (``wrq_powerup.sp``).

======================  ======  =======  =======  ======  =======  ======  ==========  =======  =======  =======  ======  ======
Figure                  tt      ss_cold  ff_hot   sf_hot  fs_cold  ss_hot  ff_hot_low  ff_cold  sf_cold  fs_hot   tt_wcs  tt_bcs
======================  ======  =======  =======  ======  =======  ======  ==========  =======  =======  =======  ======  ======
``wrq_clear_ns``        0.0788  0.1006   0.07033  0.1177  0.05724  0.1275  0.08746     0.05707  0.1068   0.07345  0.0788  0.0788
``errors_clamp``        0       0        0        0       0        0       0           0        0        0        0       0
``errors_ready``        0       0        0        0       0        0       0           0        0        0        0       0
``errors_write``        0       0        0        0       0        0       0           0        0        0        0       0
``wrq_powerup_errors``  0       0        0        0       0        0       0           0        0        0        0       0
run time, s             51      49       45       51      49       54      50          41       50       51       43      49
======================  ======  =======  =======  ======  =======  ======  ==========  =======  =======  =======  ======  ======

No error at any corner.

Row decoder
~~~~~~~~~~~

WLEN to wordline at 50% into sixteen columns, and the wordline levels in every window (``rowdec.sp``).

===============  ======  =======  ======  ======  =======  ======  ==========  =======  =======  ======  ======  ======
Figure           tt      ss_cold  ff_hot  sf_hot  fs_cold  ss_hot  ff_hot_low  ff_cold  sf_cold  fs_hot  tt_wcs  tt_bcs
===============  ======  =======  ======  ======  =======  ======  ==========  =======  =======  ======  ======  ======
``wl_delay_ns``  0.2135  0.328    0.1634  0.2643  0.1766   0.3289  0.2193      0.1489   0.2664   0.1939  0.2135  0.2135
``wl_close_ns``  0.2251  0.3416   0.1686  0.2699  0.1862   0.3425  0.2244      0.1558   0.2702   0.2043  0.2251  0.2251
``errors``       0       0        0       0       0        0       0           0        0        0       0       0
run time, s      66      65       67      72      68       74      65          62       64       72      63      62
===============  ======  =======  ======  ======  =======  ======  ==========  =======  =======  ======  ======  ======

No error at any corner.

Sense amplifier and output latch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

SAE to Q with a 100 mV split on floating bitlines (``sense.sp``). The output latch of 15ce45c drives
its stages with about half the width of the earlier one (doc/energy.rst, attempt 3), which makes
SAE to Q 25 to 65 ps slower than in the runs on b9775e0.

====================  ======  =======  ======  ======  =======  ======  ==========  =======  =======  ======  ======  ======
Figure                tt      ss_cold  ff_hot  sf_hot  fs_cold  ss_hot  ff_hot_low  ff_cold  sf_cold  fs_hot  tt_wcs  tt_bcs
====================  ======  =======  ======  ======  =======  ======  ==========  =======  =======  ======  ======  ======
``sae_to_q_rise_ns``  0.431   0.6154   0.3595  0.4975  0.3814   0.6245  0.4343      0.3391   0.4949   0.4089  0.431   0.431
``sae_to_q_fall_ns``  0.3508  0.4931   0.3037  0.4123  0.3109   0.5001  0.3588      0.2873   0.4089   0.3299  0.3508  0.3508
``sae_to_split_ns``   0.1402  0.1731   0.1502  0.2047  0.1033   0.2219  0.1825      0.09789  0.1558   0.1555  0.1402  0.1402
``split_mv``          98.39   99.43    95.79   97.71   98.24    98.63   96.25       97.38    98.62    97.34   98.39   98.39
``kick_mv``           62.92   51.76    75.44   58.65   67.71    52.92   60.4        70.92    56.77    70.65   62.92   62.92
``dip_v``             0.6304  0.6147   0.6753  0.5956  0.6676   0.5805  0.5615      0.6824   0.6183   0.6501  0.6304  0.6304
``q_errors``          0       0        0       0       0        0       0           0        0        0       0       0
run time, s           4       4        4       4       4        3       5           3        3        3       3       4
====================  ======  =======  ======  ======  =======  ======  ==========  =======  =======  ======  ======  ======

No error at any corner.

Output latch
~~~~~~~~~~~~

STROBE to Q, a decision without STROBE, and CLAMP (``dout.sp``). Against the runs on b9775e0, which
had neither the clear from CLAMP nor the smaller latch, STROBE to Q is 28 to 73 ps slower and CLAMP
takes Q low 16 to 49 ps sooner.

==============  ======  =======  ======  ======  =======  ======  ==========  =======  =======  ======  ======  ======
Figure          tt      ss_cold  ff_hot  sf_hot  fs_cold  ss_hot  ff_hot_low  ff_cold  sf_cold  fs_hot  tt_wcs  tt_bcs
==============  ======  =======  ======  ======  =======  ======  ==========  =======  =======  ======  ======  ======
``q_delay_ns``  0.2799  0.4305   0.2114  0.3411  0.2315   0.4367  0.2847      0.1901   0.3383   0.2595  0.2799  0.2799
``q_clamp_ns``  0.2276  0.3254   0.1852  0.3224  0.1703   0.3606  0.2501      0.1605   0.294    0.1921  0.2276  0.2276
``errors``      0       0        0       0       0        0       0           0        0        0       0       0
run time, s     1       2        1       2       2        2       2           1        2        2       1       1
==============  ======  =======  ======  ======  =======  ======  ==========  =======  =======  ======  ======  ======

No error at any corner.

Read path
~~~~~~~~~

Control path, four data columns and their output latches, eight reads with a write and two restarts
(``read_path.sp``).

==================  ======  =======  ======  ======  =======  ======  ==========  =======  =======  ======  ======  ======
Figure              tt      ss_cold  ff_hot  sf_hot  fs_cold  ss_hot  ff_hot_low  ff_cold  sf_cold  fs_hot  tt_wcs  tt_bcs
==================  ======  =======  ======  ======  =======  ======  ==========  =======  =======  ======  ======  ======
``wl_to_sae_ns``    0.4725  0.7501   0.3501  0.5951  0.3814   0.7589  0.4766      0.3143   0.5891   0.4274  0.4725  0.4725
``split_mv``        1140    1027     1174    1008    1246     1025    983.3       1242     1031     1214    1140    1140
``q_errors``        0       0        0       0       0        0       0           0        0        0       0       0
``pre_overlap_ps``  0       0        0       0       0        0       0           0        0        0       0       0
run time, s         93      100      91      92      94       91      92          108      96       88      99      97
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

Restart band
------------

The restart band (``benches/restart_band.sp``, typed out by ``benches/gen_benches.py``) runs the
whole macro with the extracted column. It wakes from a collapsed rail, then measures its place:
the first change alone (word 7 to word 1, A1 and A2 fall) and the restart's edges alone (word 1 to
word 14), each timed 50% to 50% from the pins, give the restart whose pulse rises midway between
the first window's wlen_a and WLEN rises (``band_meet_ns``). Then come 41 cases: word 7 read and
settled for 6 ns, the first change, and the restart ``band_first`` plus k ps later, k = 0 to 40.
``benches/restart_band_places.toml`` sets ``band_first`` for each of six places, the five
corners and ss_cold's devices at 125 C. CI runs the two places on ss_cold's devices as rows of
``signoff/melwake.toml``, whose place rows hold the band's centre, ``band_first`` + 20 ps, within
5 ps of ``band_meet_ns`` (``band_centre_ps``); a run takes 45 to 60 CPU minutes, and all six in CI
would have taken it close to its 120-minute limit (CPU time of the sign-off run, round 8).
``benches/restart_band_fine.sp`` is the same deck with a 25 ps step limit in place of 50 ps.

Runs: ``make band`` and ``make band-fine`` (``python3 -m melwake.bandruns BENCH OUT 6``, which
then took the six places from rows of ``signoff/melwake.toml``) on the working tree that was
committed as b7e2a7f, with its cells and decks, 2026-12-26 from 05:58 UTC, with ten to nineteen
runs on the eight cores; four of the half-step runs were stopped for 15 minutes to let the others
finish, and the last of them shared the machine with a CI run from 07:42 UTC. The run at fs_cold
with the 50 ps step reached the bench's time-out of 90 minutes, then its setting, and gave no
figure; the time-out is now 150 minutes, and the fs_cold column comes from the same deck, corner
and ``band_first`` in the CI run of b7e2a7f (from 07:42 UTC), whose configuration then still ran
all six places as rows. "Held from" is the first k whose read waited for a held first window
and precharge (5.5 ns and more at ss_cold, where the others read in 3.0 to 3.9 ns).

==================  ============  ===============  ===============  ===============  ===============  ===============
Figure              tt            ss_cold          ff_hot           sf_hot           fs_cold          ss_cold, 125 C
==================  ============  ===============  ===============  ===============  ===============  ===============
``band_first``, ns  0.901         1.201            0.842            1.244            0.68             1.529
50 ps: place, ps    0.285         0.21             -0.115           -0.485           0.485            -0.25
50 ps: access, ns   3.6347        5.7916           2.6565           4.3012           2.9217           5.7982
50 ps: bit errors   0             0                0                0                0                0
50 ps: held from    k = 31        k = 24           k = 31           k = 38           k = 28           k = 27
25 ps: place, ps    2.93          12.035           1.2              3.39             0.36             7.23
25 ps: access, ns   3.6098        5.7760           2.6592           4.4590           2.9114           5.7182
25 ps: bit errors   0             0                0                0                0                0
25 ps: held from    k = 30        k = 19           k = 35           k = 34           k = 29           k = 25
==================  ============  ===============  ===============  ===============  ===============  ===============

The place that the deck measures moves with the step limit (1.2208 ns at ss_cold with 50 ps,
1.2090 ns with 25 ps), so the half-step runs sit up to 12 ps off their centre; the place rows
judge the 50 ps deck. At every place the change from reads that the restart let
through to held ones falls inside the 41 restarts, at ff_hot and sf_hot in their last ten.

On the timing block of feb700a the band failed at ss_cold with both step limits. Those runs, the
timing block's repair and both attempts are in Design failures, section Control path, "Restart
that meets the first window as it opens".

The timing block changed after these runs (677e409, section WE band), which moved WLEN by 15 ps at
ss_cold and 8 ps at tt for an address change alone, and the band's place by 12 ps on ss_cold's
devices. Those two places now stand at ``band_first`` 1.213 and 1.542 ns (Design failures,
"Restart band off its place after the pending-write cut"), which CI runs; the other four places
were not run again and keep the values measured on b7e2a7f.

WE band
-------

The WE band (``benches/we_band.sp``, typed out by ``benches/gen_benches.py``) runs the whole macro
with the extracted column. It wakes from a collapsed rail, then measures its place: WE's edge
alone (on word 7, with D at its word) and the address change to word 1 alone (A1 and A2 fall),
each timed 50% to 50% from the pins, give the WE delay whose pulse rises as wlen_n falls through
half supply, where the window's hold begins (``we_meet_ns``). Then came 41 writes: word 7 (FFFF)
read and settled for 6.6 ns, word 1 with new D (3C3C and C3C3 in turn), WE ``we_first`` plus k ps
after the address, k = 0 to 40, high for 3.2 ns, and exactly 4.0 ns after WE's rise the next
address, a different word from case to case holding 0000, with D inverted; then word 1 read back
and word 7 again. Every read is timed from its address edge to the last time any Q is more than
10% of the supply from its final level, and each WE rise to the WLEN rise of its write window.
``benches/we_band_places.toml`` sets ``we_first`` for each of six places, the five corners and
ss_cold's devices at 125 C, 20 ps before the place that the 50 ps deck measured on 677e409. CI runs
the ss_cold place as rows of ``signoff/melwake.toml``, whose place row holds ``we_first`` + 20 ps
within 5 ps of ``we_meet_ns`` (``we_centre_ps``). ``benches/we_band_fine.sp`` is the same deck
with a 25 ps step limit in place of 50 ps. Since 4c0f9d6 the deck runs as two runs of 21 writes
side by side (``we_part`` 0 and 1, k = 0 to 20 and 21 to 41), each with its own place segment;
the table below comes from the single deck of 41 writes on the timing block of 677e409, and was
not run again on the present block (``signoff/pending``, ``we_band_fine_places``).

Runs: the commands of ``make we-band`` and ``make we-band-fine`` (``signoff sim
signoff/melwake.toml we_band`` and ``we_band_fine`` with each place's corner, temperature and
``we_first``) on the decks and cells of 677e409, 2026-12-26 from 14:22 UTC, with up to eighteen
runs on the eight cores. Those decks stopped 0.05 ns before their last window ended (Design
failures, "WE band's last read past the run's end"), so each run's post counted its last read,
word 7's return after the last write, as unsettled (6.548 ns); the table's access is the slowest
of the other 122 reads, from the run's post, and of the last one, timed to the run's end with the
same rule by a scratch script. Every place's last read was faster than its slowest. The half-step
runs at tt, ff_hot, sf_hot and fs_cold were stopped after about 29 CPU minutes, a third of their
run, to leave the machine to the other runs and to CI, and gave no figure. "Waited" counts the
writes whose window came more than 0.3 ns after that of WE's edge alone: their pulse came once the
window had opened, so the cut window's precharge ran before the write's.

=======================  ============  ===============  ===============  ===============  ===============  ===============
Figure                   tt            ss_cold          ff_hot           sf_hot           fs_cold          ss_cold, 125 C
=======================  ============  ===============  ===============  ===============  ===============  ===============
``we_first``, ns         0.851         1.116            0.807            1.193            0.633            1.446
50 ps: place, ps         -0.2          0.45             -0.27            0.27             -0.3             -0.23
50 ps: access, ns        2.7088        5.3737           2.1794           3.9134           2.1467           5.4253
50 ps: bit errors        0             0                0                0                0                0
50 ps: WE to WLEN, ns    1.962         3.2891           1.583            2.6616           1.5751           3.1095
50 ps: lone WE, ns       1.351         1.837            1.221            1.851            1.032            2.242
50 ps: waited            7             15               5                11               8                7
25 ps: place, ps         stopped       5.27             stopped          stopped          stopped          3.19
25 ps: access, ns        stopped       5.3027           stopped          stopped          stopped          5.3441
25 ps: bit errors        stopped       0                stopped          stopped          stopped          0
25 ps: WE to WLEN, ns    stopped       3.2521           stopped          stopped          stopped          3.1606
25 ps: waited            stopped       23               stopped          stopped          stopped          14
=======================  ============  ===============  ===============  ===============  ===============  ===============

The writes that waited lie among the band's last ones (k of 24 and more at ss_cold, 30 and more
elsewhere), where WE's pulse rose after the window's hold had begun. The others' windows came
1.345 to 1.411 ns after WE's rise at tt, 1.842 to 1.923 ns at ss_cold, 1.223 to 1.516 ns at
ff_hot, 1.846 to 1.861 ns at sf_hot, 1.024 to 1.038 ns at fs_cold and 2.234 to 2.247 ns on
ss_cold's devices at 125 C, with the 50 ps step. With 25 ps the writes that waited began at k = 18
at ss_cold and k = 27 at 125 C. The place that the deck measures moves with the step limit
(1.1356 ns at ss_cold with 50 ps, 1.1307 ns with 25 ps), so the half-step run at ss_cold sits
5.27 ps off its centre; the place row judges the 50 ps deck. On the timing block of 4b80e5f the
band failed at ss_cold (Design failures, section Control path, "Write whose WE pulse meets the
read window as it opens").

Restart search
--------------

The restart search (``benches/restart_search.sp``, typed out by ``benches/gen_benches.py``, post
``melwake/search.py``) runs one restart a transient, each from its own wake from a collapsed rail:
READY reads word 14 (FFFF), word 7 (0000) is read at 40 ns and settles for 6 ns, A1 and A2 fall at
46 ns (word 1, 0000), and ``band_first`` plus the case's offset later the address moves to word 14,
so that every Q rises in the read; each run goes on 10 ns past the latest restart. The restart
band's 40 ps from ``band_first`` are cut into four parts of 10 ps (``search_part``), one run each:
a run simulates its part's grid, 5 ps apart, then halves every interval whose ends differ in the
windows (WLEN rises after 46 ns), the precharges (PRE_N falls) or in access by more than 0.2 ns
as the deck reads it, until the interval is narrower than 0.04 ps, for at most 16 restarts. The
post times every case from the restart's first address pin at half supply to the last time any
Q is more than 10% of the supply from its level, counts the bit errors of the three reads and
the intervals left open (ends that differ in the cycle or by more than 0.3 ns in access, 0.04 ps
or more apart). CI runs ss_cold at ``band_first`` 1.213 ns; ``make search`` runs the six places
of ``benches/restart_band_places.toml``, which were not run (``signoff/pending``).

Runs: ``signoff sim signoff/melwake.toml restart_search --corner ss_cold --at band_first=1.213
--at search_part=N`` on the blocks named, 2026-12-30, with four to eight runs on the eight cores.
"First deck" is the deck before its halving step was set below the post's (it halved at 0.3 ns
as it read access, a step short, and named its files without their offset): on it part 1 of the
second row left one interval open by the post's reading. The slowest read's offset from
``band_first`` is in brackets.

=============================================  =========  =========  =====================  ==============
Timing block, deck, start                      part 0     part 1     part 2                 part 3
=============================================  =========  =========  =====================  ==============
bc9689f, first deck, 18:57 UTC                 4.0620     4.0613     7.6134 (25.195 ps),    5.9492
                                                                     16 restarts, 1 open
bc9689f, 19:48 UTC                                                   7.6134 (25.195 ps),
                                                                     16 restarts, 2 open
pre_x in pre_wait alone, first deck, 18:59     4.0651     4.0634,    6.0575 (21.914 ps)     5.9557
                                                          1 open
4c0f9d6, 19:57 UTC                                                   5.9559 (21.953 ps)     5.7078
4c0f9d6, its CI run, 20:39 UTC                 4.0639     4.0624     5.9559 (21.953 ps)     5.7078
=============================================  =========  =========  =====================  ==============

Access in ns, every run with no bit error and VVDD below 2 uV when PD fell; the CI run of
4c0f9d6 ran 3, 10, 10 and 3 restarts and left no interval open. The slowest reads of the present block lie beside the point
where the restart's ATP meets the first window's gate at half swing (21.93 ps): restarts before
it read in 3.1 to 4.1 ns with one window, those after it in 5.7 to 5.96 ns with a held window,
its precharge and a second window, and the closer to the point, the later the held window's
WLEN, so the search's 0.04 ps step sets how close it comes (Design failures, section Control
path, "Window gate left between the rails after a held cut").
