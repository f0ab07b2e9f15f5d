import numpy as np
import pytest

from conftest import ramp, write_table
from melwake import sensing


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
