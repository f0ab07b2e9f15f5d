import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
KIT_MODELS = ("sg13g2_stdcell.v", "sg13g2_udp.v")


def simulate(bench, folder):
    """Runs a testbench of tests/cases around the model and the RTL sequencer in Icarus."""
    # the RTL sequencer instantiates the kit's cells, so without the kit the model cannot be run
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    sources = [CASES / bench, ROOT / "model" / "melwake.sv", ROOT / "rtl" / "sequencer.sv"]
    sources += [kit / name for name in KIT_MODELS]
    for source in sources:
        assert source.is_file(), f"{source} is missing"
    program = folder / "model.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(CASES), "-o", str(program),
                               *map(str, sources)], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr[-3000:]
    run = subprocess.run(["vvp", "-n", str(program)], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-3000:] + run.stderr[-1000:]
    return run.stdout


def test_cut_cycles_wait_for_their_restart(tmp_path):
    output = simulate("model_restart_tb.sv", tmp_path)
    assert "failures 0\n" in output, output
