import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_VERILOG = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")
KIT_MODELS = [os.path.join(KIT_VERILOG, name) for name in ("sg13g2_stdcell.v", "sg13g2_udp.v")]
BENCH = os.path.join(ROOT, "tests", "cases", "sequencer_tb.sv")


def test_tools_present():
    # a missing simulator or kit model must fail the suite, never skip it
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog is not installed"
    assert shutil.which("yosys"), "yosys is not installed"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    for model in KIT_MODELS:
        assert os.path.isfile(model), f"kit Verilog model missing: {model}"


def simulate(tmp_path, design):
    program = tmp_path / "bench.vvp"
    # the kit models draw many 'sorry' notes about their specify blocks, so only the code counts
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", str(program), BENCH, *design, *KIT_MODELS],
        capture_output=True, text=True, timeout=120,
    )
    assert compiled.returncode == 0, compiled.stderr[-4000:]
    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr[-4000:]
    figures = dict(re.findall(r"^(failures|unknown_outputs) (\d+)$", run.stdout, re.MULTILINE))
    assert set(figures) == {"failures", "unknown_outputs"}, run.stdout[-4000:]
    return {key: int(value) for key, value in figures.items()}, run.stdout


def test_rtl(tmp_path):
    figures, log = simulate(tmp_path, [os.path.join(ROOT, "rtl", "sequencer.sv")])
    assert figures == {"failures": 0, "unknown_outputs": 0}, log[-4000:]


def test_gate_level(tmp_path):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "build").mkdir()
    shutil.copy(os.path.join(ROOT, "rtl", "sequencer.sv"), tmp_path / "rtl")
    subprocess.run(
        ["yosys", "-q", "-c", os.path.join(ROOT, "flow", "sequencer.tcl")],
        cwd=tmp_path, check=True, capture_output=True, env={**os.environ, "TMPDIR": "/tmp"},
        timeout=300,
    )
    figures, log = simulate(tmp_path, [str(tmp_path / "build" / "sequencer.v")])
    assert figures == {"failures": 0, "unknown_outputs": 0}, log[-4000:]
