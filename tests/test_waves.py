import numpy as np
import pytest

from conftest import ramp, write_table
from melwake.waves import (WaveError, column, crossings, first_crossing, read_table, run_dir,
                           supply, value_at)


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


def test_names_and_values_are_read_back(tmp_path):
    (tmp_path / "w.txt").write_text(" time  V(Q0)  v(xdut.sae)\n 0 0.1 1.2\n 1e-9 0.2 0.0\n")
    table = read_table(tmp_path / "w.txt")
    assert sorted(table) == ["q0", "time", "xdut.sae"]
    assert list(table["time"]) == [0.0, 1e-9]
    assert list(table["q0"]) == [0.1, 0.2]
    assert list(table["xdut.sae"]) == [1.2, 0.0]


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "fewer than two rows"),
        ("time v(x)\n", "fewer than two rows"),
        ("time v(x)\n0 1\n", "fewer than two rows"),
        ("time v(x)\n0 1\n1e-9 nan\n2e-9 1\n", "non-finite"),
        ("time v(x)\n0 1\n1e-9 inf\n2e-9 1\n", "non-finite"),
        ("time v(x)\n0 1\n2e-9 1\n1e-9 1\n", "time runs backwards"),
        ("time v(x)\n0 1\n1e-9\n2e-9 1\n", "unreadable|named columns"),
    ],
)
def test_short_and_broken_tables_fail(tmp_path, text, message):
    (tmp_path / "w.txt").write_text(text)
    with pytest.raises(WaveError, match=message):
        read_table(tmp_path / "w.txt")


def test_a_missing_column_is_named(tmp_path):
    times = np.linspace(0, 1e-9, 11)
    table = {"time": times, "x": np.zeros(11)}
    with pytest.raises(WaveError, match="no column 'q3'"):
        column(table, "q3")
    with pytest.raises(WaveError, match="no column 'q3'"):
        value_at(table, "q3", 0.5e-9)
    with pytest.raises(WaveError, match="no column 'q3'"):
        crossings(table, "q3", 0.6)


def test_crossings_inside_the_window_only():
    # pulses from 1 to 2, 3 to 4 and 5 to 6 ns at half swing
    times = np.linspace(0, 7e-9, 7001)
    values = sum(ramp(times, start, start + 1e-9, 0, 1.2) for start in (0.95e-9, 2.95e-9, 4.95e-9))
    table = {"time": times, "x": values}
    assert crossings(table, "x", 0.6, direction=1) == pytest.approx([1e-9, 3e-9, 5e-9], abs=1e-12)
    assert crossings(table, "x", 0.6, direction=-1) == pytest.approx([2e-9, 4e-9, 6e-9], abs=1e-12)
    assert crossings(table, "x", 0.6, after=2.5e-9, before=4.5e-9) == pytest.approx(
        [3e-9, 4e-9], abs=1e-12)
    assert first_crossing(table, "x", 0.6, after=2.5e-9, direction=1) == pytest.approx(
        3e-9, abs=1e-12)
    assert first_crossing(table, "x", 0.6, after=2.5e-9, direction=-1) == pytest.approx(
        4e-9, abs=1e-12)
    with pytest.raises(WaveError, match="before 2.800 ns"):
        first_crossing(table, "x", 0.6, after=2.5e-9, before=2.8e-9)


def test_run_settings_come_from_the_environment(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    assert run_dir() == tmp_path
    assert supply() == 1.08


def test_missing_run_settings_fail(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(WaveError, match="SIGNOFF_DIR is not set"):
        run_dir()
    with pytest.raises(WaveError, match="SIGNOFF_VDD is not set"):
        supply()
    monkeypatch.setenv("SIGNOFF_VDD", "1.2V")
    with pytest.raises(WaveError, match="SIGNOFF_VDD is not a number"):
        supply()


@pytest.mark.parametrize("text", ["nan", "inf", "0", "-1.2"])
def test_a_supply_that_is_not_a_level_fails(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_VDD", text)
    with pytest.raises(WaveError, match="SIGNOFF_VDD"):
        supply()


def test_times_that_are_not_numbers_fail():
    times = np.linspace(0, 4e-9, 401)
    table = {"time": times, "x": ramp(times, 1e-9, 2e-9, 0, 1.2)}
    with pytest.raises(WaveError, match="not a number"):
        value_at(table, "x", float("nan"))
    for window in [{"after": float("nan")}, {"before": float("nan")}]:
        with pytest.raises(WaveError, match="crossing of"):
            crossings(table, "x", 0.6, **window)
    with pytest.raises(WaveError, match="crossing of"):
        crossings(table, "x", float("nan"))
