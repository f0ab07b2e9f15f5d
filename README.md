# Melwake

Melwake is a 16-word by 16-bit asynchronous SRAM hard macro on IHP SG13G2 for sensor-hub
controllers that sleep between bursts. The array keeps its data on its own supply while the whole
periphery sits behind a segmented PMOS header and is switched off in power-down. There is no access
clock. Address transition detection (ATD) starts a self-timed cycle on every address change and on
the rising edges of WE and READY, so the first access after a wake-up is an ordinary cycle that reads
the word at the present address. Wordlines and outputs are clamped low from the always-on side until
the WCLK edge before READY.

```
 A[3:0] WE D[15:0]                                                   Q[15:0]
    |    |    |                                                         ^
    v    v    |        VVDD (gated periphery)                           |
 +-----+  +--------+  PRE_N WLEN SAE WEN  +-----------------+  +------+  |
 | atd |->| timing |--------------------->| column x16      |->| dout |--'
 +-----+  +--------+      STROBE ---------|-----------------|->| x16  |
    ^       ^  |                          | 16 bitcells,    |  +------+
    |  TRIP |  | WLEN  +--------+  WL     | precharge, sa,  |     ^ CLAMP
    |       |  '------>| rowdec |-------->| write driver    |     |
    |  +---------+ RWL +--------+         +-----------------+     |
    |  | replica |<------'                                        |
    |  +---------+                                                |
  READY     VDDL (always on)                                      |
 +-----------+  EN[3:0]  +--------+                               |
 | sequencer |---------->| header |--> VVDD        CLAMP ---------'
 +-----------+           +--------+
  PD WCLK RST_N
```

The sense amplifiers are latches that SAE cuts off from the bitlines. SAE is fired by a replica
column whose three cells discharge a replica bitline while a replica wordline, driven like a real
one, is open, so the bitline split at SAE tracks the cell current. A read closes its wordline from
the same request, and the output latches take the amplifiers' decision only while STROBE, a pulse
inside SAE, is high. Precharge starts once the wordline and the replica wordline have fallen. One
column (16 bitcells, precharge, sense amplifier and write driver) is drawn in Magic
(`layout/column.tcl`, 5.2 um pitch) and every macro bench simulates its extracted netlist.

## Use

`make build` builds the synthesised sequencer, the generated netlists and benches (into `build/`)
and the drawn column. `make update` copies the generated files over the committed ones. `make sim`
runs the function bench at the typical corner. `make test` runs the pytest suite and then
`signoff run` on every configuration in `signoff/`, and prints `signoff/pending`, the list of
figures and parts that are not met or not built yet. `.ci/run` does the same from a clean state
with an empty HOME. `make blocks CORNER=tt` runs the block benches of `benches/blocks/` at one
corner, `make crossings` at the crossings of the specification's ranges (`doc/crossings.rst`), and
`make cpu` prints the CPU table of the last sign-off run (`doc/cpu.rst`). `make flow` places and
routes the sequencer with the kit's OpenROAD flow into `build/flow` and prints its slack and
violations (`doc/flow.rst`). `make plots` runs the wake bench at tt, the sensing bench at ss_cold
and the amplifier's offset run and draws the datasheet's plots into `doc/`, and `make figures`
prints the datasheet's table of figures from the last sign-off run. `make model CORNER=ss_cold`
runs the model bench at one corner (`doc/model.rst`). `make band` runs the restart band at the six
places of `benches/restart_band_places.toml` (every corner, and ss_cold's devices at 125 C), of
which CI runs the two at ss_cold's devices, and `make band-fine` the same band at half its time
step (`doc/crossings.rst`, section Restart band). `make we-band` and `make we-band-fine` run the
WE band, writes whose WE pulse meets the read window as it opens, at the six places of
`benches/we_band_places.toml`, of which CI runs ss_cold's (`doc/crossings.rst`, section WE band).
`make search` runs the restart search, restarts one a run halved to the points where the cycle
changes, at the restart band's six places, of which CI runs ss_cold's (`doc/crossings.rst`,
section Restart search).
The datasheet is `doc/datasheet.rst`.

The project needs these tools on PATH: `signoff` (the project's sign-off command), ngspice with the
kit's OSDI models, Magic, Yosys, Icarus Verilog, OpenROAD with ORFS in `$FLOW_HOME`, and Python 3
with NumPy, pytest, Matplotlib (for the plots) and the KLayout module. The kit is read from `$PDK_ROOT/ihp-sg13g2`. The last
line of `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that every check that failed stands in `signoff/pending`.

## Pins

| Pin | Direction | Supply | Function |
|---|---|---|---|
| A[3:0] | in | VVDD | Word address, every transition starts a cycle |
| D[15:0] | in | VVDD | Write data, set up before WE rises |
| WE | in | VVDD | Its rising edge starts a write of D at A |
| Q[15:0] | out | VVDD | Read data, clamped low in power-down |
| PD | in | VDDL | Power-down request, asynchronous to WCLK |
| WCLK | in | VDDL | 250 MHz wake clock, running in every mode |
| RST_N | in | VDDL | Asynchronous reset into power-down |
| READY | out | VDDL | The macro can be accessed |
| VDDA, VDDH, VDDL, VSS | supply | | Array, header source, always-on logic and ground |

VDDH must never be above VDDL, because the header's gates are driven from VDDL. Every figure was
taken with VDDA, VDDH and VDDL at the same level.

A, D and WE meet only gates in the periphery, so a level left on them by the always-on host in
power-down does not feed the collapsed rail.

## Timing

The benches use these cycles, with every input through 1 kohm and 100 ps edges and 10 fF on each Q:

| Cycle | Value |
|---|---|
| Read cycle, address change to the next address change | 6.0 ns (4.5 ns in the retention bench at ff_hot) |
| Write cycle, address and D to the next address change | 6.0 ns |
| Setup of A and D to WE's rise | 0.3 ns |
| WE high | 3.2 ns |
| Hold of A, D and WE after WE's rise | 4.0 ns |
| PD's fall to READY | 8 WCLK edges, at most 32 ns |

A write is started by WE's rising edge only, so WE may stay high across address changes without
writing. WE may rise up to 2.9 ns after the address change. A and D are latched when the write's
window opens, at most 3.40 ns after WE's rise with WE 0.3 to 2.9 ns after the address, benched
every 0.2 ns (ss_cold's devices at 125 C, rows `cut_cycle_write_latch*`), and at most 3.29 ns where WE's pulse meets
the read window as it opens, benched 1 ps apart (ss_cold, rows `we_band_*`), so the hold of 4.0 ns
covers them, and the next address change at the hold can end a late write's wordline once the
word has been written. Q shows the word read within the access time of the last address change,
also where that change cut a cycle, whenever it came (rows `cut_cycle_access`,
`restart_band_access_*` and `restart_search_access_ss_cold`), and keeps it through a write. Q is invalid from CLAMP's release until the READY cycle's access time has passed: the output
latches are cleared while CLAMP is high, so Q stays low until READY's read sets it.

## Results

These figures come from `signoff run signoff/melwake.toml -j 8` inside `.ci/run` on a clean clone of
4c0f9d6, 2026-12-30, 20:39 to 22:02 UTC (`build/signoff/melwake/spec/table.md`), which ran the
restart band, the restart search and the WE band at ss_cold only, the restart band also on its
devices at 125 C (their other places: `doc/crossings.rst`, on earlier timing blocks). It ended
`SIGNOFF OPEN` with 75 of 78 spec items met; the three others are the rows of `signoff/pending`.
The three planted faults of the macro and the one of the column were caught.
Every macro bench simulates the column extracted by Magic, with the other blocks as schematics,
although signoff labels the figures "on the schematic" (see `signoff/pending`); these are marked
"extracted column" below. The bitcell's rows and the amplifier's offset come from the schematic
cells and are marked "schematic". The model's figures come from the real-number model in Icarus,
the sequencer's from logic simulation of its RTL and synthesised netlist, and the flow's from
OpenROAD's static timing of the routed sequencer. The goal `sense_ratio` came out at 31.21, the
bitcell's read margin less 3 sigma with mismatch at ff_hot at 132.7 mV against the 120 mV read limit
(mean 173.8 mV, sigma 13.7 mV), and its write margin less 3 sigma at ss_cold at 199.9 mV (mean
290.0 mV, sigma 30.0 mV), all schematic. The datasheet (`doc/datasheet.rst`) has every figure by
corner.

| Row | Limit | Source | tt | ss_cold | ff_hot | sf_hot | fs_cold |
|---|---|---|---|---|---|---|---|
| Access, address to Q at 90% (ns) | at most 6, stretch 4 | extracted column | 2.70 | 4.07, stretch missed | 2.14 | 3.44 | 2.14 |
| Access after a late write or a restart, last address change to Q at 90% (ns) | at most 6 (own) | extracted column | 3.46 | 5.74; 5.58 at 27 C, 5.72 at 125 C | 2.71 | 4.42 | 2.79 |
| Access after a restart that meets the first window as it opens, restart band, restart to Q at 90% (ns) | at most 6 (own) | extracted column | | 5.83; 5.82 at 125 C | | | |
| Access after a restart, restart search halved to 0.04 ps where the cycle changes, restart to Q within 10% (ns) | at most 6 (own) | extracted column | | 5.96 | | | |
| WE's rise to its write window, where A and D are latched (ns) | at most 4 (own) | extracted column | 2.14 | 3.36; 3.39 at 27 C, 3.41 at 125 C | 1.64 | 2.70 | 1.72 |
| WE band, writes 1 ps apart where WE's pulse meets the read window as it opens: access (ns), WE to the write window (ns), bit errors | at most 6, at most 4, 0 (own) | extracted column | | 5.35, 3.08, 0 | | | |
| Writes and reads after a cut cycle, the restart band and the restart search (bit errors) | 0 (own) | extracted column | 0 | 0; 0 at 27 and 125 C | 0 | 0 | 0 |
| Wake, PD to READY (ns) | at most 40 | extracted column | 30.37 | 30.58 | 30.26 | 30.44 | 30.31 |
| READY to the last Q at 90% (ns) | at most 6 (own) | extracted column | 2.74 | 4.06 | 2.24 | 3.58 | 2.15 |
| Function, first read after wake, review cases (bit errors) | 0 | extracted column | 0 | 0 | 0 | 0 | 0 |
| Bitline split at SAE, signed (mV) | at least 195 (own) | extracted column | 816 | 761 | 758 | 590 | 983 |
| Retention, checkerboard and inverse (bit errors) | 0 | extracted column | | | 0 | | |
| Sleep current (uA), every input low / high | at most 0.5 at tt, stretch 5 at ff_hot | extracted column | 0.0227 / 0.0226 | | 3.62 / 3.60 | | |
| Energy per read (pJ) | at most 4 | extracted column | 4.442, unmet | | | | |
| Read margin of the bitcell (mV) | at least 120 | schematic | 227.7 | 236.6 | 183.9 | 214.3 | 235.4 |
| WLEN to the wordline (ns) | at most 0.55, 0.3 at tt (own) | extracted column | 0.286 | 0.433 | 0.215 | 0.346 | 0.236 |
| Model's access against the transistors' (%) | at most 15 | model against extracted column | 0.78 (2.674 against 2.695 ns) | | | | |
| Model's sense margin at SAE (ns) | at least 0 (own) | model | 0.431 | | | | |
| ATP's fall to the wordline (ns) | at most 0.3 at tt (own) | extracted column | 0.561, unmet | | | | |
| Sequencer bench failures, unknown outputs after reset | 0, 0 | logic simulation | 0, 0 | | | | |
| Reads before READY that reach Q (words) | 0 (own) | logic simulation | 2, unmet | | | | |
| Sequencer flow: period, derate, setup and hold slack, violations | 4 ns, 5%, 0, 0, 0 | static timing | 4 ns, 5%, 0.606 ns, 0.053 ns, 0 | | | | |

The amplifier's offset at ss_cold over 50 fixed-seed samples is 0.46 mV mean and 7.97 mV sigma
(schematic). The access time at ss_cold misses the 4 ns stretch goal, which gates nothing, by
74 ps in this run (doc/failures.rst). The flow's slacks are the worst of its slow and fast corners, and the
sequencer takes 689.5 um2 of standard cells. The unmet rows and the CI time stand in
`signoff/pending`, each with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit a block; `cells/melwake.spice` and the netlists of atd, timing, rowdec, header and dout are typed out by the scripts in `cells/` and `cells/gen/` |
| layout/ | `column.tcl`, the Magic script of the drawn column; `rules.py`, the project's own measurement of the LU.b and wide-line spacing rules; the layout plot script |
| rtl/, flow/ | The wake sequencer in SystemVerilog, its Yosys script, and its OpenROAD flow script with the ORFS settings and SDC |
| model/ | The real-number model of the macro (`melwake.sv`) and the testbench that the model bench runs in Icarus |
| benches/ | ngspice decks of the macro (typed out by `benches/gen_benches.py`), the bitcell, the sense amplifier, the restart case and the column; `benches/model/` holds the model bench's decks and the wordline bench (typed out by `benches/model/gen_decks.py`); `benches/blocks/` holds the block benches run outside CI |
| melwake/ | Measurements and post scripts in Python |
| signoff/ | The sign-off configurations (`melwake.toml`, `column.toml`), the copy of the locked limits and the pending list |
| doc/ | The datasheet and its plots; design review, design failures, the sense path, the crossing study, the read energy, the model, the sequencer and its flow, and the CPU table |
| tests/ | pytest suite, its inputs and the planted faults |
