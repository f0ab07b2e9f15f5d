import numpy as np
import pytest

from conftest import ramp, write_table
from melwake.waves import WaveError, crossings, first_crossing, read_table, value_at


def test_crossings_of_a_known_edge(tmp_path):
    times = np.linspace(0, 10e-9, 1001)
    write_table(tmp_path / "w.txt", {"time": times, "x": ramp(times, 2e-9, 6e-9, 0, 1.2, 1e-9)})
    table = read_table(tmp_path / "w.txt")
    assert crossings(table, "x", 0.6, direction=1) == pytest.approx([2.5e-9], abs=1e-12)
    assert crossings(table, "x", 0.6, direction=-1) == pytest.approx([6.5e-9], abs=1e-12)
    assert crossings(table, "x", 0.3) == pytest.approx([2.25e-9, 6.75e-9], abs=1e-12)
    assert value_at(table, "x", 2.5e-9) == pytest.approx(0.6)


def test_a_level_never_reached_fails(tmp_path):
    times = np.linspace(0, 1e-9, 11)
    write_table(tmp_path / "w.txt", {"time": times, "x": np.zeros(11)})
    with pytest.raises(WaveError, match="never crosses"):
        first_crossing(read_table(tmp_path / "w.txt"), "x", 0.6)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(WaveError, match="no such"):
        read_table(tmp_path / "absent.txt")
    (tmp_path / "bad.txt").write_text("time v(x)\n0 1\n1e-9 nonsense\n2e-9 1\n")
    with pytest.raises(WaveError, match="unreadable"):
        read_table(tmp_path / "bad.txt")
    (tmp_path / "short.txt").write_text("time v(x)\n0 1 2\n1e-9 1 2\n")
    with pytest.raises(WaveError, match="named columns"):
        read_table(tmp_path / "short.txt")
    (tmp_path / "header.txt").write_text("v(x) time\n0 1\n1 2\n")
    with pytest.raises(WaveError, match="time"):
        read_table(tmp_path / "header.txt")


def test_a_value_outside_the_run_fails(tmp_path):
    times = np.linspace(0, 1e-9, 11)
    write_table(tmp_path / "w.txt", {"time": times, "x": np.zeros(11)})
    with pytest.raises(WaveError, match="outside"):
        value_at(read_table(tmp_path / "w.txt"), "x", 2e-9)
