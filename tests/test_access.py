from pathlib import Path

import numpy as np
import pytest

from conftest import ramp, write_table
from melwake import access
from melwake.waves import WaveError

ROOT = Path(__file__).resolve().parents[1]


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


def flat_table(times, address, outputs):
    """Address pins and Q bits from piecewise-linear corners, (time, volts) lists per name."""
    table = {"time": times}
    for bit in range(4):
        table[f"a{bit}"] = trace(times, address.get(bit, [(0, 0.0)]))
    for bit in range(16):
        table[f"q{bit}"] = trace(times, outputs.get(bit, [(0, 0.0)]))
    return table


def trace(times, corners):
    return np.interp(times, [time for time, _ in corners], [level for _, level in corners])


def test_windows_are_read_in_seconds(tmp_path):
    windows = tmp_path / "case.windows"
    windows.write_text("start_ns,end_ns,before,after\n"
                       "39.95,45.6,0xAAAA,0x5555\n45.95,51.6,21845,0\n")
    first, second = access.read_windows(windows)
    assert first[:2] == pytest.approx((39.95e-9, 45.6e-9)) and first[2:] == (0xAAAA, 0x5555)
    assert second[:2] == pytest.approx((45.95e-9, 51.6e-9)) and second[2:] == (0x5555, 0)


def test_committed_windows_parse():
    rows = access.read_windows(ROOT / "benches" / "access.windows")
    assert len(rows) == 10 and all(before ^ after == 0xFFFF for _, _, before, after in rows)


@pytest.mark.parametrize(
    "text, message",
    [
        (None, "no such window file"),
        ("", "header is not"),
        ("start_ns,end_ns,before,after\n", "no windows"),
        ("start_ns,end_ns,before,after\n9.5,16,0x0000\n", "unreadable row"),
        ("start_ns,end_ns,before,after\n9.5,16,0x0000,0xFFFG\n", "unreadable row"),
        ("start_ns,end_ns,before,after\n9.5,,0x0000,0xFFFF\n", "unreadable row"),
        ("start_ns,end_ns,before,after\n9.5,16,0x5555,0x5555\n", "change Q"),
        ("start_ns,end_ns,before,after\n9.5,9.5,0x0000,0xFFFF\n", "end after it starts"),
        ("start_ns,end_ns,before,after\n9.5,nan,0x0000,0xFFFF\n", "unreadable row"),
        ("start_ns,end_ns,before,after\ninf,16,0x0000,0xFFFF\n", "unreadable row"),
    ],
)
def test_bad_window_files_fail(tmp_path, text, message):
    windows = tmp_path / "case.windows"
    if text is not None:
        windows.write_text(text)
    with pytest.raises(WaveError, match=message):
        access.read_windows(windows)


def test_earliest_address_bit_in_either_order():
    times = np.linspace(0, 20e-9, 2001)
    early = [(0, 0.0), (9.9e-9, 0.0), (10.1e-9, 1.2)]
    late = [(0, 1.2), (10.3e-9, 1.2), (10.5e-9, 0.0)]
    table = flat_table(times, {0: early, 3: late}, {})
    assert access.address_edge(table, 9e-9, 16e-9, 1.2) == pytest.approx(10.0e-9, abs=1e-12)
    table = flat_table(times, {0: late, 3: early}, {})
    assert access.address_edge(table, 9e-9, 16e-9, 1.2) == pytest.approx(10.0e-9, abs=1e-12)
    with pytest.raises(WaveError, match="no address edge between 11.000 and 16.000 ns"):
        access.address_edge(table, 11e-9, 16e-9, 1.2)


def test_a_glitch_counts_from_its_last_entry():
    # q0 reaches the band at 12 ns, drops out of it at 13 ns and is back at 14 ns
    times = np.linspace(0, 20e-9, 20001)
    address = {0: [(0, 0.0), (9.9e-9, 0.0), (10.1e-9, 1.2)]}
    q0 = [(0, 0.0), (11.8e-9, 0.0), (12.0e-9, 1.08), (12.1e-9, 1.2), (12.8e-9, 1.2),
          (13.0e-9, 0.9), (13.8e-9, 0.9), (14.0e-9, 1.08), (14.1e-9, 1.2)]
    table = flat_table(times, address, {0: q0})
    assert access.settle_time(table, 0, 10e-9, 16e-9, True, 1.2) == pytest.approx(14e-9, abs=2e-12)
    assert access.access_times(table, [(9.5e-9, 16e-9, 0x0000, 0x0001)], 1.2) == pytest.approx(
        [4e-9], abs=2e-12)


def test_only_changing_bits_count():
    # q15 sits at mid-rail, which would fail if a bit that keeps its value were checked
    times = np.linspace(0, 20e-9, 20001)
    address = {2: [(0, 0.0), (9.9e-9, 0.0), (10.1e-9, 1.2)]}
    outputs = {3: [(0, 1.2), (11.4e-9, 1.2), (11.5e-9, 0.0)], 15: [(0, 0.6)]}
    table = flat_table(times, address, outputs)
    # q3 falls through 10% of the supply 90% of the way down its edge
    assert access.access_times(table, [(9.5e-9, 16e-9, 0x0008, 0x0000)], 1.2) == pytest.approx(
        [1.49e-9], abs=2e-12)


def test_a_bit_already_at_its_new_level_fails():
    times = np.linspace(0, 20e-9, 2001)
    address = {0: [(0, 0.0), (9.9e-9, 0.0), (10.1e-9, 1.2)]}
    table = flat_table(times, address, {5: [(0, 0.0), (8e-9, 0.0), (8.2e-9, 1.2)]})
    with pytest.raises(WaveError, match="q5 was already settled"):
        access.access_times(table, [(7e-9, 16e-9, 0x0000, 0x0020)], 1.2)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_and_best_over_windows_in_either_order(run_folder, capsys, order):
    times = np.linspace(0, 40e-9, 4001)
    columns = {"time": times, "a0": ramp(times, 9.95e-9, 29.95e-9, 0, 1.2)}
    for bit in range(1, 4):
        columns[f"a{bit}"] = np.zeros_like(times)
    for bit in range(16):
        columns[f"q{bit}"] = ramp(times, 12.0e-9 - 0.09e-9, 33.0e-9 - 0.09e-9, 0, 1.2)
    write_table(run_folder / "waves.txt", columns)
    rows = ["9.5,16,0x0000,0xFFFF", "29.5,36,0xFFFF,0x0000"][::order]
    windows = run_folder / "case.windows"
    windows.write_text("start_ns,end_ns,before,after\n" + "\n".join(rows) + "\n")
    assert access.main(["access", str(windows)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["t_access_ns"]) == pytest.approx(3.0, abs=2e-3)
    assert float(figures["t_access_best_ns"]) == pytest.approx(2.0, abs=2e-3)


def test_missing_waves_and_settings_fail(run_folder, capsys, monkeypatch):
    windows = read_case(run_folder, [2.0e-9] * 16)
    (run_folder / "waves.txt").unlink()
    assert access.main(["access", str(windows)]) == 1
    assert "no such waveform file" in capsys.readouterr().err
    read_case(run_folder, [2.0e-9] * 16)
    monkeypatch.delenv("SIGNOFF_VDD")
    assert access.main(["access", str(windows)]) == 1
    captured = capsys.readouterr()
    assert "SIGNOFF_VDD" in captured.err and captured.out == ""
    assert access.main(["access"]) == 2
