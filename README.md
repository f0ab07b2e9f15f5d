# Melwake

Melwake is a 16-word by 16-bit asynchronous SRAM hard macro on IHP SG13G2 for sensor-hub
controllers that sleep between bursts. The array keeps its data on its own supply while the whole
periphery sits behind a segmented PMOS header and is switched off in power-down. There is no access
clock. Address transition detection (ATD) starts a self-timed cycle on every address change and on
the rising edges of WE and READY, so the first access after a wake-up is an ordinary cycle that reads
the word at the present address. Wordlines and outputs are clamped low from the always-on side until
READY.

```
 A[3:0] WE D[15:0]                                             Q[15:0]
    |    |    |                                                   ^
    v    v    |      VVDD (gated periphery)                       |
 +-----+  +--------+   +--------+  WL[15:0]  +-----------------+  +------+
 | atd |->| timing |-->| rowdec |----------->| column x16      |->| dout |x16
 +-----+  +--------+   +--------+            | 16 bitcells,    |  +------+
    ^      PRE_N WLEN SAE WEN       ^        | precharge, sa,  |     ^
    |            '------------------|------->| write driver    |     |
  READY                             |        +-----------------+     |
    |        VDDL (always on)       |  CLAMP                         |
 +-----------+  EN[3:0]  +--------+ |                                |
 | sequencer |---------->| header |-'--> VVDD         CLAMP ---------'
 +-----------+           +--------+
  PD WCLK RST_N
```

## Results

These figures are copied from the table (`spec/table.md`) of the sign-off run
`signoff run signoff/melwake.toml -j 8` of 2026-12-24, 07:19 UTC, on the sources of commit
b93d8bd. Every figure comes from the schematic: no block is drawn yet, and the column carries
estimated wire loads. The run ended `SIGNOFF OPEN`; every row that is not met, and every part that
is not built yet, stands in `signoff/pending`. The goal `sense_ratio` came out at 34.2.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| bit errors writing and reading back a full pattern, typical corner alone | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| bit errors writing and reading back a full pattern, every corner | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| power-down release to READY, from a collapsed virtual rail | at most 40 | 30.664 | ns | ss_cold | 30.299 | 30.664 | met on the schematic |
| bit errors in the first read after READY | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| address to valid data, extracted column in the macro | at most 6 | 3.8401 | ns | ss_cold | 2.0511 | 3.8401 | met on the schematic |
| address to valid data, stretch | at most 4 | 3.8401 | ns | ss_cold | 2.0511 | 3.8401 | met on the schematic (stretch) |
| bit errors after 500 ns of power-down and a wake-up, checkerboard and inverse | at most 0 | 0 |  | ff_hot inverse=0 | 0 | 0 | met on the schematic |
| supply current in power-down, typical | at most 0.5 | 0.25215 | uA | tt | 0.25215 | 0.25215 | met on the schematic |
| supply current in power-down, fast corner, stretch | at most 5 | 3.5527 | uA | ff_hot | 3.5527 | 3.5527 | met on the schematic (stretch) |
| bitline differential at sense enable, slow corner (part of sense_ratio) | no limit | 1115.3 | mV | ss_cold | 1115.3 | 1115.3 | measured on the schematic (stretch) |
| sense amplifier offset, mean of the fixed-seed mismatch run (part of sense_ratio) | no limit | -0.015624 | mV | ss_cold, mean of 50 samples | -0.015624 | -0.015624 | measured on the schematic (stretch) |
| sense amplifier offset, sigma of the fixed-seed mismatch run (part of sense_ratio) | no limit | 10.877 | mV | ss_cold, sigma of 50 samples | 10.877 | 10.877 | measured on the schematic (stretch) |
| read static noise margin of the schematic bitcell | at least 120 | 183.88 | mV | ff_hot | 183.88 | 236.64 | met on the schematic |
| energy per read with all four address bits toggling, typical | at most 4 | 3.482 | pJ | tt | 3.482 | 3.482 | met on the schematic |
| model's access time against the transistors', typical | at most 15 |  | % |  |  |  | not measured |
| failures of the sequencer's self-checking bench around the model | at most 0 |  |  |  |  |  | not measured |
| unknown outputs after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| wake clock period that the flow closes | at most 4 |  | ns |  |  |  | not measured |
| on-chip variation derate in the flow's timing | at least 5 |  | % |  |  |  | not measured |
| worst setup slack at the slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack at the slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| routing, antenna and unrouted-net violations after the flow | at most 0 |  |  |  |  |  | not measured |

## Use

`make sim` builds the netlists and runs the function bench at the typical corner through
`signoff sim`, printing its figures. `make test` runs the pytest suite and then `signoff run` on every
configuration in `signoff/`, and prints `signoff/pending`, the list of figures and parts that are not
met or not built yet. `.ci/run` does the same from a clean state with an empty HOME.

The project needs these tools on PATH: `signoff` (the project's sign-off command), ngspice with the
kit's OSDI models, Yosys, Icarus Verilog and Python 3 with NumPy and pytest. The kit is read from
`$PDK_ROOT/ihp-sg13g2`. The last line of `signoff run` is its verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every check that failed stands in `signoff/pending`.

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

A, D and WE must hold for 4.0 ns after WE rises, which covers the slowest write cycle. A write is
started by WE's rising edge only, so WE may stay high across address changes without writing.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit a block; `cells/melwake.spice` and the netlists of atd, timing, rowdec, header and dout are typed out by the scripts in `cells/` and `cells/gen/` |
| rtl/ | The wake sequencer in SystemVerilog, synthesised by `flow/sequencer.ys` |
| benches/ | ngspice decks of the macro (typed out by `benches/gen_benches.py`), the bitcell and the sense amplifier; `benches/blocks/` holds the block benches run outside CI |
| melwake/ | Measurements and post scripts in Python |
| signoff/ | The sign-off configuration, the copy of the locked limits and the pending list |
| doc/ | Design review, design failures and the CPU table |
| tests/ | pytest suite and its inputs |
