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

RESULTS_TABLE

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
