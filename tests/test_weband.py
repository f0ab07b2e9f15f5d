from pathlib import Path

import numpy as np
import pytest

from conftest import ramp, write_table
from melwake import bandruns, weband
from melwake.access import read_windows

ROOT = Path(__file__).resolve().parents[1]


def hold_case(folder, edge_ns, end_ns, q_start, q_final, settle_ns, stuck=()):
    """A1 falls at edge_ns; every Q starts at its bit of q_start and moves to its bit of q_final
    settle_ns after the edge, except the bits in stuck, which stay where they started."""
    times = np.linspace(0, 20e-9, 20001)
    columns = {"time": times, "a0": np.zeros_like(times),
               "a1": 1.2 - ramp(times, edge_ns * 1e-9, None, 0, 1.2),
               "a2": np.zeros_like(times), "a3": np.zeros_like(times)}
    for bit in range(16):
        start, final = (q_start >> bit) & 1, (q_final >> bit) & 1
        if bit in stuck or start == final:
            columns[f"q{bit}"] = np.full_like(times, 1.2 * start)
        else:
            # a 0.1 ns edge reaches its 10% band 0.09 ns after it starts
            moved = ramp(times, (edge_ns + settle_ns) * 1e-9 - 0.09e-9, None, 0, 1.2)
            columns[f"q{bit}"] = moved if final else 1.2 - moved
    write_table(folder / "waves.txt", columns)
    windows = folder / "case.windows"
    # the declared word before the read is not used: Q before the read at the hold is not known
    windows.write_text(f"start_ns,end_ns,before,after\n{edge_ns - 1.0},{end_ns},0x1234,"
                       f"0x{q_final:04X}\n")
    return windows


# from FFFF every bit must fall; from 3C3C only the high ones, the others stay low throughout and
# count as the edge. Times run from the edge's 50% crossing, 0.05 ns into it.
@pytest.mark.parametrize("q_start, settle_ns, shown", [(0xFFFF, 5.2, "5.1500"),
                                                        (0x3C3C, 2.0, "1.9500")])
def test_a_read_is_timed_to_its_last_moving_bit(run_folder, capsys, q_start, settle_ns, shown):
    windows = hold_case(run_folder, 4.0, 11.0, q_start, 0x0000, settle_ns)
    assert weband.main(["weband", str(windows)]) == 0
    assert f"t_access_ns = {shown}" in capsys.readouterr().out


def test_a_bit_that_never_moves_counts_the_whole_window(run_folder, capsys):
    windows = hold_case(run_folder, 4.0, 11.0, 0xFFFF, 0x0000, 2.0, stuck={9})
    assert weband.main(["weband", str(windows)]) == 0
    out = capsys.readouterr().out
    assert "not settled" in out
    assert "t_access_ns = 6.9500" in out


def test_a_short_window_fails(run_folder, capsys):
    windows = hold_case(run_folder, 4.0, 10.0, 0xFFFF, 0x0000, 2.0)
    assert weband.main(["weband", str(windows)]) == 1
    assert "short of 6.5 ns" in capsys.readouterr().err


def test_a_bit_that_leaves_and_returns_is_timed_at_its_return(run_folder, capsys):
    windows = hold_case(run_folder, 4.0, 11.0, 0x0000, 0x0000, 2.0)
    table_path = run_folder / "waves.txt"
    lines = table_path.read_text().splitlines()
    header = lines[0].split()
    column = header.index("v(q5)")
    times = np.linspace(0, 20e-9, 20001)
    glitch = ramp(times, 6.0e-9, 7.0e-9, 0, 1.2)
    rows = [line.split() for line in lines[1:]]
    for row, value in zip(rows, glitch):
        row[column] = f"{value:.8e}"
    table_path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    assert weband.main(["weband", str(windows)]) == 0
    # back inside 10% 0.09 ns after the fall starts at 7.0 ns, timed from 4.05 ns
    assert "t_access_ns = 3.0400" in capsys.readouterr().out


def test_committed_we_band_files_agree():
    windows = read_windows(ROOT / "benches" / "we_band.windows")
    # each write of a run: the read at the hold, the read-back and the return
    assert len(windows) == 3 * 21
    deck = (ROOT / "benches" / "we_band.sp").read_text()
    assert "we_first" in deck and "we_centre_ps" in deck
    fine = (ROOT / "benches" / "we_band_fine.sp").read_text()
    assert " 25p" in fine.split("tran 100p")[1].split("\n")[0]


def test_the_we_places_cover_every_corner_and_the_rows():
    path = ROOT / "benches" / "we_band_places.toml"
    places = bandruns.places(path, "we_band")
    assert sorted({corner for _, corner, _ in places}) == ["ff_hot", "fs_cold", "sf_hot",
                                                           "ss_cold", "tt"]
    rows = bandruns.check_rows(ROOT / "signoff" / "melwake.toml", path, "we_band")
    assert {row["name"] for row in rows} >= {"we_band_errors_ss_cold", "we_band_access_ss_cold"}


def test_a_bench_that_is_no_band_is_refused():
    with pytest.raises(ValueError, match="no band"):
        bandruns.band_of("cut_cycle")
    assert bandruns.band_of("we_band_fine") == "we_band"


@pytest.mark.parametrize("bench", ["access", "sensing", "cut_cycle", "restart_band",
                                   "restart_band_fine", "we_band", "we_band_fine"])
def test_every_window_and_check_lies_inside_the_run(bench):
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    stop_ns = float(deck.split("\ntran 100p ")[1].split("n ")[0])
    rows = (ROOT / "benches" / f"{bench}.windows").read_text().splitlines()[1:]
    assert max(float(row.split(",")[1]) for row in rows) <= stop_ns
    checks = (ROOT / "benches" / f"{bench}.expect").read_text().splitlines()[1:]
    assert max(float(row.split(",")[1]) for row in checks) <= stop_ns


@pytest.mark.parametrize("slow_first", [True, False])
def test_the_slowest_read_sets_the_access_in_either_order(run_folder, capsys, slow_first):
    # two reads: A1 falls at 4 ns, A0 rises at 12 ns; Q falls 2.0 ns after one edge, rises
    # 4.5 ns after the other
    times = np.linspace(0, 20e-9, 20001)
    first, second = (4.5, 2.0) if slow_first else (2.0, 4.5)
    fall = ramp(times, (4.0 + first) * 1e-9 - 0.09e-9, None, 0, 1.2)
    rise = ramp(times, (12.0 + second) * 1e-9 - 0.09e-9, None, 0, 1.2)
    columns = {"time": times, "a0": ramp(times, 12.0e-9, None, 0, 1.2),
               "a1": 1.2 - ramp(times, 4.0e-9, None, 0, 1.2),
               "a2": np.zeros_like(times), "a3": np.zeros_like(times)}
    for bit in range(16):
        columns[f"q{bit}"] = 1.2 - fall + rise
    write_table(run_folder / "waves.txt", columns)
    windows = run_folder / "case.windows"
    windows.write_text("start_ns,end_ns,before,after\n3.5,11.9,0xFFFF,0x0000\n"
                       "11.9,19.0,0x0000,0xFFFF\n")
    assert weband.main(["weband", str(windows)]) == 0
    assert "t_access_ns = 4.4500" in capsys.readouterr().out


def test_a_garbled_window_file_fails(run_folder, capsys):
    windows = hold_case(run_folder, 4.0, 11.0, 0xFFFF, 0x0000, 2.0)
    windows.write_text("start_ns,end_ns,before,after\n3.0,eleven,0xFFFF,0x0000\n")
    assert weband.main(["weband", str(windows)]) == 1
    assert "unreadable row" in capsys.readouterr().err
