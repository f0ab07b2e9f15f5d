from pathlib import Path

import numpy as np
import pytest

from conftest import ramp, write_table
from melwake import sensing
from melwake.waves import WaveError

ROOT = Path(__file__).resolve().parents[1]


def bitlines(folder, drops, sae_at=5e-9):
    """Column i's BLB falls at drops[i] volts per ns from 4 ns; SAE rises at sae_at."""
    times = np.linspace(0, 8e-9, 8001)
    columns = {"time": times, "xdut.sae": ramp(times, sae_at - 0.05e-9, None, 0, 1.2)}
    for bit in range(16):
        columns[f"xdut.xcol{bit}.bl"] = np.full_like(times, 1.2)
        fall = np.clip((times - 4e-9) * 1e9 * drops[bit], 0, 1.2)
        columns[f"xdut.xcol{bit}.blb"] = 1.2 - fall
    write_table(folder / "waves.txt", columns)
    windows = folder / "case.windows"
    windows.write_text("start_ns,end_ns\n3,7\n")
    return windows


def test_the_smallest_column_is_reported(run_folder, capsys):
    drops = [0.3] * 16
    drops[9] = 0.2
    windows = bitlines(run_folder, drops)
    assert sensing.main(["sensing", str(windows)]) == 0
    assert "bl_diff_mv = 200.00" in capsys.readouterr().out


def test_smaller_in_either_place(run_folder):
    drops = [0.3] * 16
    drops[0], drops[15] = 0.1, 0.25
    windows = bitlines(run_folder, drops)
    from melwake.waves import read_table
    table = read_table(run_folder / "waves.txt")
    assert sensing.differentials(table, [(3e-9, 7e-9)], 1.2)[0] == pytest.approx(0.1, abs=1e-3)
    drops[0], drops[15] = 0.25, 0.1
    bitlines(run_folder, drops)
    table = read_table(run_folder / "waves.txt")
    assert sensing.differentials(table, [(3e-9, 7e-9)], 1.2)[0] == pytest.approx(0.1, abs=1e-3)


def test_no_sense_enable_fails(run_folder, capsys):
    windows = bitlines(run_folder, [0.3] * 16, sae_at=7.5e-9)
    assert sensing.main(["sensing", str(windows)]) == 1
    captured = capsys.readouterr()
    assert "SAE" in captured.err and captured.out == ""


def sense_table(times, sae, falls):
    """SAE from piecewise-linear corners; falls[bit] is (line, volts per ns) dropping from 4 ns."""
    table = {"time": times, "xdut.sae": np.interp(times, *zip(*sae))}
    for bit in range(16):
        line, rate = falls.get(bit, ("blb", 0.3))
        fall = 1.2 - np.clip((times - 4e-9) * 1e9 * rate, 0, 1.2)
        table[f"xdut.xcol{bit}.bl"] = fall if line == "bl" else np.full_like(times, 1.2)
        table[f"xdut.xcol{bit}.blb"] = fall if line == "blb" else np.full_like(times, 1.2)
    return table


def test_read_at_the_rise_of_sense_enable():
    # SAE rises through half swing at 5 ns and falls through it at 6.5 ns
    times = np.linspace(0, 8e-9, 8001)
    sae = [(0, 0.0), (4.95e-9, 0.0), (5.05e-9, 1.2), (6.45e-9, 1.2), (6.55e-9, 0.0), (8e-9, 0.0)]
    table = sense_table(times, sae, {})
    assert sensing.differentials(table, [(3e-9, 7.5e-9)], 1.2) == pytest.approx([0.3], abs=1e-6)


def test_either_bitline_may_fall():
    # column 6 reads the other value with a larger split, which must not pass as the smallest
    times = np.linspace(0, 8e-9, 8001)
    sae = [(0, 0.0), (4.95e-9, 0.0), (5.05e-9, 1.2), (8e-9, 1.2)]
    table = sense_table(times, sae, {6: ("bl", 0.5)})
    assert sensing.differentials(table, [(3e-9, 7e-9)], 1.2) == pytest.approx([0.3], abs=1e-6)
    table = sense_table(times, sae, {6: ("bl", 0.2)})
    assert sensing.differentials(table, [(3e-9, 7e-9)], 1.2) == pytest.approx([0.2], abs=1e-6)


def test_two_sense_enables_in_one_window_fail():
    times = np.linspace(0, 8e-9, 8001)
    sae = [(0, 0.0), (3.95e-9, 0.0), (4.05e-9, 1.2), (4.45e-9, 1.2), (4.55e-9, 0.0), (4.95e-9, 0.0),
           (5.05e-9, 1.2), (8e-9, 1.2)]
    table = sense_table(times, sae, {})
    with pytest.raises(WaveError, match="2 SAE rises between 3.000 and 7.000 ns"):
        sensing.differentials(table, [(3e-9, 7e-9)], 1.2)
    assert sensing.differentials(table, [(4.7e-9, 7e-9)], 1.2) == pytest.approx([0.3], abs=1e-6)


def test_a_missing_bitline_column_fails():
    times = np.linspace(0, 8e-9, 8001)
    table = sense_table(times, [(0, 0.0), (4.95e-9, 0.0), (5.05e-9, 1.2), (8e-9, 1.2)], {})
    del table["xdut.xcol12.blb"]
    with pytest.raises(WaveError, match="no column 'xdut.xcol12.blb'"):
        sensing.differentials(table, [(3e-9, 7e-9)], 1.2)


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_over_windows_in_either_order(run_folder, capsys, order):
    # BLB falls at 0.3 V/ns from 4 ns, SAE rises at 5 ns and again at 5.5 ns
    times = np.linspace(0, 8e-9, 8001)
    sae = [(0, 0.0), (4.95e-9, 0.0), (5.05e-9, 1.2), (5.2e-9, 1.2), (5.3e-9, 0.0), (5.45e-9, 0.0),
           (5.55e-9, 1.2), (8e-9, 1.2)]
    table = sense_table(times, sae, {})
    write_table(run_folder / "waves.txt", table)
    windows = run_folder / "case.windows"
    rows = ["4.5,5.25", "5.35,7"][::order]
    windows.write_text("start_ns,end_ns\n" + "\n".join(rows) + "\n")
    assert sensing.main(["sensing", str(windows)]) == 0
    assert capsys.readouterr().out == "bl_diff_mv = 300.00\n"


def test_windows_are_read_in_seconds(tmp_path):
    windows = tmp_path / "case.windows"
    windows.write_text("start_ns,end_ns\n39.95,45.6\n45.95,51.6\n")
    assert sensing.read_windows(windows) == [pytest.approx((39.95e-9, 45.6e-9)),
                                             pytest.approx((45.95e-9, 51.6e-9))]


def test_committed_windows_parse():
    assert len(sensing.read_windows(ROOT / "benches" / "sensing.windows")) == 4


@pytest.mark.parametrize(
    "text, message",
    [
        (None, "no such window file"),
        ("", "header is not"),
        ("start_ns,end_ns,before,after\n3,7,0x0000,0xFFFF\n", "header is not"),
        ("start_ns,end_ns\n", "no windows"),
        ("start_ns,end_ns\n3\n", "unreadable row"),
        ("start_ns,end_ns\n3,seven\n", "unreadable row"),
        ("start_ns,end_ns\n7,3\n", "ends before it starts"),
        ("start_ns,end_ns\nnan,7\n", "unreadable row"),
        ("start_ns,end_ns\n3,inf\n", "unreadable row"),
    ],
)
def test_bad_window_files_fail(tmp_path, text, message):
    windows = tmp_path / "case.windows"
    if text is not None:
        windows.write_text(text)
    with pytest.raises(WaveError, match=message):
        sensing.read_windows(windows)
