from pathlib import Path

import numpy as np
import pytest

from conftest import ramp, write_table
from melwake import band, bandruns
from melwake.waves import WaveError

ROOT = Path(__file__).resolve().parents[1]


def band_case(folder, first_ns, restart_ns, back_ns, settle_ns, stuck=()):
    """A1 falls at first_ns, A0 falls and A1 rises at restart_ns, A0 comes back at back_ns; every
    Q falls settle_ns after the restart, except the bits in stuck, which never move."""
    times = np.linspace(0, 30e-9, 30001)
    columns = {"time": times,
               "a0": 1.2 - ramp(times, restart_ns * 1e-9, back_ns * 1e-9, 0, 1.2),
               "a1": 1.2 - ramp(times, first_ns * 1e-9, None, 0, 1.2)
               + ramp(times, restart_ns * 1e-9, None, 0, 1.2),
               "a2": np.zeros_like(times), "a3": np.zeros_like(times)}
    for bit in range(16):
        if bit in stuck:
            columns[f"q{bit}"] = np.full_like(times, 1.2)
        else:
            # a 0.1 ns edge falls to 10% 0.09 ns after it starts
            columns[f"q{bit}"] = 1.2 - ramp(times, (restart_ns + settle_ns) * 1e-9 - 0.09e-9,
                                            None, 0, 1.2)
    write_table(folder / "waves.txt", columns)
    windows = folder / "case.windows"
    windows.write_text(f"start_ns,end_ns,before,after\n{first_ns + 0.2},{back_ns},0xFFFF,0x0000\n")
    return windows


def test_a_restart_is_timed_from_its_own_edge(run_folder, capsys):
    windows = band_case(run_folder, 5.0, 6.2, 14.0, 5.6)
    assert band.main(["band", str(windows)]) == 0
    out = capsys.readouterr().out
    # timed from the restart's 50% crossing, 0.05 ns into its edge
    assert "t_access_ns = 5.5500" in out


def test_a_read_that_never_comes_counts_its_whole_window(run_folder, capsys):
    windows = band_case(run_folder, 5.0, 6.2, 14.0, 5.6, stuck={3})
    assert band.main(["band", str(windows)]) == 0
    out = capsys.readouterr().out
    assert "not settled" in out
    # the window runs from the restart's 50% crossing to the return
    assert "t_access_ns = 7.7500" in out


def test_a_short_hold_fails(run_folder, capsys):
    windows = band_case(run_folder, 5.0, 8.0, 14.0, 5.0)
    assert band.main(["band", str(windows)]) == 1
    assert "short of 6.5 ns" in capsys.readouterr().err


def test_two_changes_in_one_window_fail(run_folder, capsys):
    windows = band_case(run_folder, 5.0, 6.2, 14.0, 5.6)
    windows.write_text("start_ns,end_ns,before,after\n4.0,14.0,0xFFFF,0x0000\n")
    assert band.main(["band", str(windows)]) == 1
    assert "more than one change" in capsys.readouterr().err


def test_no_restart_fails():
    times = np.linspace(0, 10e-9, 1001)
    table = {"time": times, **{f"a{bit}": np.zeros_like(times) for bit in range(4)}}
    with pytest.raises(WaveError, match="no restart"):
        band.restart_edges(table, 1e-9, 9e-9, 1.2)


def test_committed_band_files_agree():
    from melwake.access import read_windows
    windows = read_windows(ROOT / "benches" / "restart_band.windows")
    assert len(windows) == 41
    deck = (ROOT / "benches" / "restart_band.sp").read_text()
    assert "band_first" in deck and "band_centre_ps" in deck
    fine = (ROOT / "benches" / "restart_band_fine.sp").read_text()
    assert "tran 100p" in fine and " 25p" in fine.split("tran 100p")[1].split("\n")[0]


def test_the_places_cover_every_corner_and_the_rows():
    places = bandruns.places(ROOT / "benches" / "restart_band_places.toml", "restart_band")
    corners = sorted({corner for _, corner, _ in places})
    assert corners == ["ff_hot", "fs_cold", "sf_hot", "ss_cold", "tt"]
    rows = bandruns.check_rows(ROOT / "signoff" / "melwake.toml",
                               ROOT / "benches" / "restart_band_places.toml", "restart_band")
    assert {row["name"] for row in rows} >= {"restart_band_access_ss_cold",
                                             "restart_band_access_slow_hot"}


def write_config(tmp_path, row):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n')
    config = tmp_path / "config.toml"
    config.write_text(f'include = "{limits}"\n[[spec]]\nname = "restart_band_access_tt"\n' + row)
    places = tmp_path / "places.toml"
    places.write_text('[[place]]\nname = "tt"\ncorner = "tt"\ntemp = 27\nband_first = 0.9\n')
    return config, places


def test_a_band_row_without_band_first_is_refused(tmp_path):
    config, places = write_config(tmp_path, 'corners = ["tt"]\n')
    with pytest.raises(ValueError, match="band_first"):
        bandruns.check_rows(config, places)


def test_a_band_row_off_the_places_is_refused(tmp_path):
    config, places = write_config(tmp_path, 'corners = ["tt"]\nat = {band_first = [0.95]}\n')
    with pytest.raises(ValueError, match="no place"):
        bandruns.check_rows(config, places)


def test_a_band_row_on_a_place_passes(tmp_path):
    config, places = write_config(tmp_path, 'corners = ["tt"]\nat = {band_first = [0.9]}\n')
    assert len(bandruns.check_rows(config, places)) == 1


@pytest.mark.parametrize("slow_first", [True, False])
def test_the_slowest_restart_sets_the_access_in_either_order(run_folder, capsys, slow_first):
    times = np.linspace(0, 40e-9, 40001)
    first = [5.0, 20.0]
    settle = [5.6, 4.0] if slow_first else [4.0, 5.6]
    columns = {"time": times, "a2": np.zeros_like(times), "a3": np.zeros_like(times)}
    a0 = np.full_like(times, 1.2)
    q = np.full_like(times, 1.2)
    for start, late in zip(first, settle):
        restart = start + 1.2
        a0 = a0 - ramp(times, restart * 1e-9, (start + 9.0) * 1e-9, 0, 1.2)
        q = q - ramp(times, (restart + late) * 1e-9 - 0.09e-9, (start + 9.0) * 1e-9, 0, 1.2)
    columns["a0"] = a0
    columns["a1"] = np.full_like(times, 1.2)
    for bit in range(16):
        columns[f"q{bit}"] = q
    write_table(run_folder / "waves.txt", columns)
    windows = run_folder / "case.windows"
    windows.write_text("start_ns,end_ns,before,after\n5.2,14.0,0xFFFF,0x0000\n"
                       "20.2,29.0,0xFFFF,0x0000\n")
    assert band.main(["band", str(windows)]) == 0
    assert "t_access_ns = 5.5500" in capsys.readouterr().out
