import numpy as np
import pytest

from conftest import ramp, write_table
from melwake import access


def read_case(folder, delays, address_at=10e-9):
    """Q bit i settles delays[i] after an A0 edge; every bit flips from 0 to 1."""
    times = np.linspace(0, 20e-9, 20001)
    columns = {"time": times, "a0": ramp(times, address_at - 0.05e-9, None, 0, 1.2)}
    for bit in range(1, 4):
        columns[f"a{bit}"] = np.zeros_like(times)
    for bit in range(16):
        # a 0.1 ns edge reaches 90% 0.09 ns after it starts
        columns[f"q{bit}"] = ramp(times, address_at + delays[bit] - 0.09e-9, None, 0, 1.2)
    write_table(folder / "waves.txt", columns)
    windows = folder / "case.windows"
    windows.write_text("start_ns,end_ns,before,after\n9.5,16,0x0000,0xFFFF\n")
    return windows


def test_the_slowest_bit_sets_the_access(run_folder, capsys):
    delays = [2.0e-9] * 16
    delays[11] = 2.6e-9
    windows = read_case(run_folder, delays)
    assert access.main(["access", str(windows)]) == 0
    out = capsys.readouterr().out
    assert "t_access_ns = 2.6000" in out


def test_worst_of_two_reads_in_either_order(run_folder):
    times = np.linspace(0, 40e-9, 40001)
    columns = {"time": times, "a0": ramp(times, 9.95e-9, 29.95e-9, 0, 1.2)}
    for bit in range(1, 4):
        columns[f"a{bit}"] = np.zeros_like(times)
    for bit in range(16):
        columns[f"q{bit}"] = ramp(times, 12.0e-9 - 0.09e-9, 33.0e-9 - 0.09e-9, 0, 1.2)
    table = {name: values for name, values in columns.items()}
    windows = [(9.5e-9, 16e-9, 0x0000, 0xFFFF), (29.5e-9, 36e-9, 0xFFFF, 0x0000)]
    forward = access.access_times(table, windows, 1.2)
    assert forward == pytest.approx([2.0e-9, 3.0e-9], abs=2e-12)
    assert access.access_times(table, windows[::-1], 1.2) == pytest.approx([3.0e-9, 2.0e-9],
                                                                            abs=2e-12)


def test_a_bit_that_never_arrives_fails(run_folder, capsys):
    delays = [2.0e-9] * 16
    delays[4] = 9.0e-9
    windows = read_case(run_folder, delays)
    assert access.main(["access", str(windows)]) == 1
    assert "q4" in capsys.readouterr().err


def test_garbled_windows_fail(run_folder, capsys):
    windows = read_case(run_folder, [2.0e-9] * 16)
    windows.write_text("start_ns,end_ns,before,after\n16,9.5,0x0000,0xFFFF\n")
    assert access.main(["access", str(windows)]) == 1
    windows.write_text("start,end\n1,2\n")
    assert access.main(["access", str(windows)]) == 1
    assert capsys.readouterr().out == ""
