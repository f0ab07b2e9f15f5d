import numpy as np
import pytest

from conftest import ramp, write_table
from melwake import latewrite
from melwake.waves import WaveError

TIMES = np.linspace(0, 40e-9, 8001)


def write_case(folder, we_rises, wlen_rises, wen_rises):
    """Each listed rise starts a 1 ns pulse of its signal."""
    columns = {"time": TIMES}
    for name, rises in (("we", we_rises), ("xdut.wlen", wlen_rises), ("xdut.wen", wen_rises)):
        values = np.zeros_like(TIMES)
        for rise in rises:
            values = np.maximum(values, ramp(TIMES, rise - 0.05e-9, rise + 0.95e-9, 0, 1.2))
        columns[name] = values
    write_table(folder / "waves.txt", columns)


def test_the_write_window_is_the_one_before_wen(run_folder, capsys):
    # a read window cut by WE at 11 ns, the write window at 13 ns
    write_case(run_folder, [10e-9], [9e-9, 11e-9, 13e-9], [13.2e-9])
    assert latewrite.main(["latewrite"]) == 0
    assert capsys.readouterr().out == "we_wlen_ns = 3.0000\n"


def test_the_slowest_of_two_writes_in_either_order(run_folder, capsys):
    write_case(run_folder, [5e-9, 20e-9], [7.5e-9, 23.2e-9], [7.7e-9, 23.4e-9])
    assert latewrite.main(["latewrite"]) == 0
    assert capsys.readouterr().out == "we_wlen_ns = 3.2000\n"
    write_case(run_folder, [5e-9, 20e-9], [8.2e-9, 22.5e-9], [8.4e-9, 22.7e-9])
    assert latewrite.main(["latewrite"]) == 0
    assert capsys.readouterr().out == "we_wlen_ns = 3.2000\n"


def test_a_write_that_never_fires_fails(run_folder, capsys):
    write_case(run_folder, [5e-9, 20e-9], [7.5e-9, 23.2e-9], [7.7e-9])
    assert latewrite.main(["latewrite"]) == 1
    assert "no WEN rise after WE rose at 20.000 ns" in capsys.readouterr().err


def test_a_wen_without_its_window_fails(run_folder, capsys):
    write_case(run_folder, [10e-9], [8e-9], [12e-9])
    assert latewrite.main(["latewrite"]) == 1
    assert "no WLEN rise between WE at 10.000 ns" in capsys.readouterr().err


def test_no_write_at_all_fails(run_folder, capsys):
    write_case(run_folder, [], [8e-9], [])
    assert latewrite.main(["latewrite"]) == 1
    assert "WE never rises" in capsys.readouterr().err


def test_missing_column_fails(run_folder, capsys):
    columns = {"time": TIMES, "we": ramp(TIMES, 5e-9, None, 0, 1.2)}
    write_table(run_folder / "waves.txt", columns)
    assert latewrite.main(["latewrite"]) == 1
    assert "no column 'xdut.wen'" in capsys.readouterr().err


def test_garbled_table_fails(run_folder, capsys):
    (run_folder / "waves.txt").write_text("time v(we) v(xdut.wlen) v(xdut.wen)\n0 0 0 0\n1e-9 0.6 x 0\n"
                                          "2e-9 1.2 0 0\n")
    assert latewrite.main(["latewrite"]) == 1
    assert "unreadable number" in capsys.readouterr().err
