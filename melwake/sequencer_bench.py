"""The sequencer's benches in Icarus, run as signoff's command bench: python3 -m melwake.sequencer_bench

Works in $SIGNOFF_DIR from the project's root. The netlist is build/sequencer.v from `make build`.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

CASES = Path("tests/cases")
MODEL = Path("model/melwake.sv")
DESIGNS = {"RTL": Path("rtl/sequencer.sv"), "netlist": Path("build/sequencer.v")}
KIT_MODELS = ("sg13g2_stdcell.v", "sg13g2_udp.v")

# The testbench around the model and the reset test each run on the RTL and on the netlist.
# failures adds up all four runs, unknown_outputs the two reset runs and early_q_words the two
# model runs.
RUNS = (
    ("model_rtl", "sequencer_model_tb.sv", "RTL", ("failures", "early_q_words")),
    ("model_netlist", "sequencer_model_tb.sv", "netlist", ("failures", "early_q_words")),
    ("reset_rtl", "sequencer_reset_tb.sv", "RTL", ("failures", "unknown_outputs")),
    ("reset_netlist", "sequencer_reset_tb.sv", "netlist", ("failures", "unknown_outputs")),
)
FIGURES = ("failures", "unknown_outputs", "early_q_words")

COUNT = re.compile(r"^(\w+) (\S+)$")


class BenchError(Exception):
    pass


def parse_counts(text, names):
    """The count lines ("failures 3") that a bench prints, each name exactly once."""
    counts = {}
    for line in text.splitlines():
        match = COUNT.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in counts:
            raise BenchError(f"{name} printed twice")
        if not value.isdigit():
            raise BenchError(f"unreadable count: {line.strip()!r}")
        counts[name] = int(value)
    missing = [name for name in names if name not in counts]
    if missing:
        raise BenchError(f"no count line for {', '.join(missing)}")
    return counts


def add_up(results):
    totals = dict.fromkeys(FIGURES, 0)
    for counts in results.values():
        for name, value in counts.items():
            totals[name] += value
    return totals


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    return [folder / name for name in KIT_MODELS]


def simulate(name, bench, design, names, folder, kit):
    sources = [CASES / bench, MODEL, DESIGNS[design], *kit]
    for source in sources:
        if not source.is_file():
            raise BenchError(f"{name}: {source} is missing")
    program = folder / f"{name}.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-I", str(CASES), "-o", str(program), *map(str, sources)],
        capture_output=True, text=True,
    )
    (folder / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        # the kit models draw many notes about their specify blocks, so the errors come last
        raise BenchError(f"{name}: iverilog failed\n{compiled.stderr[-3000:]}")
    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"{name}: vvp exited with {run.returncode}\n{run.stdout[-3000:]}{run.stderr[-1000:]}")
    return parse_counts(run.stdout, names)


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m melwake.sequencer_bench", file=sys.stderr)
        return 2
    try:
        if not os.environ.get("SIGNOFF_DIR"):
            raise BenchError("SIGNOFF_DIR is not set: run this as signoff's command bench")
        folder = Path(os.environ["SIGNOFF_DIR"])
        kit = kit_models()
        results = {}
        for name, bench, design, names in RUNS:
            results[name] = simulate(name, bench, design, names, folder, kit)
            found = ", ".join(f"{key} {value}" for key, value in results[name].items())
            print(f"{bench} on the {design}: {found}")
    except (BenchError, OSError) as error:
        print(f"sequencer_bench: {error}", file=sys.stderr)
        return 1
    for name, value in add_up(results).items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
