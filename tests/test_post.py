import numpy as np
import pytest

from conftest import ramp, write_table
from melwake import post


@pytest.fixture
def bench_folder(run_folder, monkeypatch):
    """A run folder that also holds benches/, with Q going from 0x0000 to 0xFFFF 2 ns after A0."""
    times = np.linspace(0, 20e-9, 2001)
    columns = {"time": times, "a0": ramp(times, 9.95e-9, None, 0, 1.2)}
    for bit in range(1, 4):
        columns[f"a{bit}"] = np.zeros_like(times)
    for bit in range(16):
        columns[f"q{bit}"] = ramp(times, 11.91e-9, None, 0, 1.2)
    write_table(run_folder / "waves.txt", columns)
    (run_folder / "benches").mkdir()
    monkeypatch.chdir(run_folder)
    return run_folder / "benches"


def write_bench(folder, name, expect=True, windows=True):
    if expect:
        (folder / f"{name}.expect").write_text("label,time_ns,word,flip\nread_errors,15,0xFFFF,0\n"
                                               "other_errors,15,0xFFFE,0\n")
    if windows:
        (folder / f"{name}.windows").write_text("start_ns,end_ns,before,after\n"
                                                "9.5,16,0x0000,0xFFFF\n")


def test_access_bench_reads_back_and_times(bench_folder, capsys):
    write_bench(bench_folder, "access")
    assert post.main(["post", "access"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:2] == ["read_errors = 0", "other_errors = 1"]
    assert lines[2] == "t_access_ns = 2.0000"


def test_bench_without_a_measure_only_reads_back(bench_folder, capsys):
    write_bench(bench_folder, "energy")
    assert post.main(["post", "energy"]) == 0
    assert capsys.readouterr().out == "read_errors = 0\nother_errors = 1\n"


@pytest.mark.parametrize("expect, windows, message", [
    (False, True, "access.expect: no such expectation file"),
    (True, False, "access.windows: no such window file"),
])
def test_either_part_failing_fails_the_bench(bench_folder, capsys, expect, windows, message):
    write_bench(bench_folder, "access", expect, windows)
    assert post.main(["post", "access"]) == 1
    captured = capsys.readouterr()
    assert message in captured.err
    # the part that works still prints its figures
    assert ("t_access_ns" in captured.out) == windows and ("read_errors" in captured.out) == expect


def test_sensing_bench_needs_its_sense_enable(bench_folder, capsys):
    write_bench(bench_folder, "sensing", windows=False)
    (bench_folder / "sensing.windows").write_text(
        "start_ns,end_ns,word,wordline,target_mv\n9.5,16,0xFFFF,0,150\n")
    assert post.main(["post", "sensing"]) == 1
    captured = capsys.readouterr()
    assert "no column 'xdut.sae'" in captured.err and "bl_diff_mv" not in captured.out


def test_cut_cycle_bench_needs_its_write_enables(bench_folder, capsys):
    write_bench(bench_folder, "cut_cycle")
    assert post.main(["post", "cut_cycle"]) == 1
    captured = capsys.readouterr()
    assert "no column 'we'" in captured.err
    assert "t_access_ns = 2.0000" in captured.out and "we_wlen_ns" not in captured.out


def test_cut_cycle_bench_times_its_writes(bench_folder, capsys):
    write_bench(bench_folder, "cut_cycle")
    table = (bench_folder.parent / "waves.txt").read_text().splitlines()
    times = np.linspace(0, 20e-9, 2001)
    extra = {"we": ramp(times, 1e-9, 4e-9, 0, 1.2), "xdut.wlen": ramp(times, 3.5e-9, 5e-9, 0, 1.2),
             "xdut.wen": ramp(times, 3.7e-9, 4.9e-9, 0, 1.2)}
    header = table[0] + " " + " ".join(f"v({name})" for name in extra)
    rows = [line + " " + " ".join(f"{extra[name][index]:.8e}" for name in extra)
            for index, line in enumerate(table[1:])]
    (bench_folder.parent / "waves.txt").write_text("\n".join([header] + rows) + "\n")
    assert post.main(["post", "cut_cycle"]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "we_wlen_ns = 2.5000"


def test_usage(capsys):
    assert post.main(["post"]) == 2
    assert "usage" in capsys.readouterr().err


def test_wake_bench_needs_clamp_and_ready(bench_folder, capsys):
    write_bench(bench_folder, "wake", windows=False)
    assert post.main(["post", "wake"]) == 1
    assert "no column 'ready'" in capsys.readouterr().err


def test_wake_bench_counts_outputs_before_ready(run_folder, monkeypatch, capsys):
    times = np.linspace(0, 20e-9, 2001)
    columns = {"time": times, "xdut.clamp": ramp(times, 5e-9, None, 1.2, 0),
               "ready": ramp(times, 9e-9, None, 0, 1.2)}
    for bit in range(16):
        # bit 4 comes up 1 ns before READY, the rest with the read after it
        columns[f"q{bit}"] = ramp(times, 8e-9 if bit == 4 else 11.9e-9, None, 0, 1.2)
    write_table(run_folder / "waves.txt", columns)
    (run_folder / "benches").mkdir()
    (run_folder / "benches" / "wake.expect").write_text(
        "label,time_ns,word,flip\nfirst_read_errors,15,0xFFFF,0\n")
    monkeypatch.chdir(run_folder)
    assert post.main(["post", "wake"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert "first_read_errors = 0" in out
    assert "early_q_errors = 1" in out
