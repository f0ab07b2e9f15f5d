import importlib.util
from pathlib import Path

import numpy as np
import pytest

from conftest import ramp, write_table
from melwake import bandruns, search
from melwake.waves import WaveError

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2


def pulses(times, starts, width=0.5):
    values = np.zeros_like(times)
    for start in starts:
        values += ramp(times, start * 1e-9, (start + width) * 1e-9, 0, VDD)
    return values


def search_case(path, delay_ns, settle_ns, windows=(47.0,), precharges=(48.0,), stop_ns=58.0,
                stuck=(), word7_bits=()):
    """One case as the deck writes it: word 7 at 40 ns, word 1 at 46 ns, the restart delay_ns
    later; Q falls at 40.5 ns and rises settle_ns after the restart edge starts, but for the bits
    in stuck; the bits in word7_bits stay high through word 7's read."""
    times = np.linspace(0, stop_ns * 1e-9, int(stop_ns * 200) + 1)
    restart = search.FIRST_NS + delay_ns
    columns = {"time": times,
               "a0": ramp(times, 40e-9, restart * 1e-9, 0, VDD),
               "a1": VDD - ramp(times, 46e-9, restart * 1e-9, 0, VDD),
               "a2": VDD - ramp(times, 46e-9, restart * 1e-9, 0, VDD),
               "a3": VDD - ramp(times, 40e-9, None, 0, VDD)
               + ramp(times, restart * 1e-9, None, 0, VDD),
               "xdut.wlen": pulses(times, windows),
               "xdut.pre_n": VDD - pulses(times, precharges)}
    for bit in range(16):
        if bit in word7_bits:
            high = np.full_like(times, VDD)
        else:
            high = VDD - ramp(times, 40.5e-9, None, 0, VDD)
        if bit not in stuck:
            # a 0.1 ns edge is within 10% of its level 0.09 ns after it starts
            high = high + ramp(times, (restart + settle_ns) * 1e-9 - 0.09e-9, None, 0, VDD)
        columns[f"q{bit}"] = high
    write_table(path, columns)


def case_path(folder, index, delay_ns):
    """The file of case index, named by its offset from a band_first of 1.2 ns in 1/1024 ps."""
    return folder / f"case{index}_{round((delay_ns - 1.2) * 1e3 * 1024)}.txt"


def load_generator():
    spec = importlib.util.spec_from_file_location("gen_benches",
                                                  ROOT / "benches" / "gen_benches.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def figures(out):
    return dict(line.split(" = ") for line in out.splitlines() if " = " in line)


def test_a_restart_is_timed_from_its_first_pin(run_folder, capsys):
    search_case(case_path(run_folder, 0, 1.2), 1.2, 5.5)
    assert search.main(["search"]) == 0
    values = figures(capsys.readouterr().out)
    # the pins cross half supply 0.05 ns into their edge
    assert values["t_access_ns"] == "5.4500"
    assert values["bit_errors"] == "0"
    assert values["open_intervals"] == "0"
    assert values["restarts"] == "1"


def test_the_slowest_case_sets_the_access_in_any_order(run_folder, capsys):
    search_case(case_path(run_folder, 0, 1.20), 1.20, 4.0)
    search_case(case_path(run_folder, 1, 1.21), 1.21, 5.9)
    search_case(case_path(run_folder, 2, 1.22), 1.22, 4.1)
    assert search.main(["search"]) == 0
    out = capsys.readouterr().out
    assert figures(out)["t_access_ns"] == "5.8500"
    assert "slowest restart: offset 10.000000 ps, delay 1.21000 ns" in out


def test_a_read_that_never_comes_counts_the_rest_of_the_run_and_its_bits(run_folder, capsys):
    search_case(case_path(run_folder, 0, 1.2), 1.2, 5.0, stuck={4, 9})
    assert search.main(["search"]) == 0
    values = figures(capsys.readouterr().out)
    assert values["t_access_ns"] == "10.7500"
    assert values["bit_errors"] == "2"


def test_a_word_7_that_was_not_read_counts_as_errors(run_folder, capsys):
    search_case(case_path(run_folder, 0, 1.2), 1.2, 5.0, word7_bits={0, 1, 2})
    assert search.main(["search"]) == 0
    assert figures(capsys.readouterr().out)["bit_errors"] == "3"


def test_the_cycle_counts_windows_and_precharges(run_folder, capsys):
    search_case(case_path(run_folder, 0, 1.2), 1.2, 5.8, windows=(46.5, 49.0),
                precharges=(48.0, 52.0))
    assert search.main(["search"]) == 0
    assert "2 windows, 2 precharges" in capsys.readouterr().out


@pytest.mark.parametrize("gap_ps, left", [(1.0, 1), (0.03, 0)])
def test_cases_that_differ_leave_an_interval_open_until_it_is_fine(run_folder, capsys, gap_ps,
                                                                  left):
    search_case(case_path(run_folder, 0, 1.2), 1.2, 3.0)
    later = 1.2 + gap_ps * 1e-3
    search_case(case_path(run_folder, 1, later), later, 5.8, windows=(46.5, 49.0),
                precharges=(48.0, 52.0))
    assert search.main(["search"]) == 0
    assert figures(capsys.readouterr().out)["open_intervals"] == str(left)


def test_access_alone_opens_an_interval(run_folder, capsys):
    search_case(case_path(run_folder, 0, 1.2), 1.2, 4.0)
    search_case(case_path(run_folder, 1, 1.201), 1.201, 4.4)
    search_case(case_path(run_folder, 2, 1.202), 1.202, 4.6)
    assert search.main(["search"]) == 0
    # 4.0 to 4.4 differs by more than 0.3 ns, 4.4 to 4.6 does not
    assert figures(capsys.readouterr().out)["open_intervals"] == "1"


def test_a_run_that_ends_too_soon_fails(run_folder, capsys):
    search_case(case_path(run_folder, 0, 1.2), 1.2, 5.0, stop_ns=55.0)
    assert search.main(["search"]) == 1
    assert "short of 10.0 ns" in capsys.readouterr().err


def test_no_case_fails(run_folder, capsys):
    assert search.main(["search"]) == 1
    assert "no caseN_OFFSET.txt" in capsys.readouterr().err


def test_a_case_file_without_its_offset_fails(run_folder, capsys):
    search_case(run_folder / "case0.txt", 1.2, 5.0)
    assert search.main(["search"]) == 1
    assert "not named caseN_OFFSET.txt" in capsys.readouterr().err


def test_a_garbled_case_fails(run_folder, capsys):
    search_case(case_path(run_folder, 0, 1.2), 1.2, 5.0)
    path = case_path(run_folder, 0, 1.2)
    text = path.read_text().splitlines()
    text[500] = text[500].replace("e", "x", 3)
    path.write_text("\n".join(text) + "\n")
    assert search.main(["search"]) == 1
    assert "unreadable number" in capsys.readouterr().err


def test_the_committed_deck_covers_the_band_and_its_reads():
    gen = load_generator()
    BAND_LATEST_NS, SEARCH_AFTER_NS = gen.BAND_LATEST_NS, gen.SEARCH_AFTER_NS
    SEARCH_GRID_PS, SEARCH_PART_PS = gen.SEARCH_GRID_PS, gen.SEARCH_PART_PS
    SEARCH_PARTS, SEARCH_UNITS_PER_PS = gen.SEARCH_PARTS, gen.SEARCH_UNITS_PER_PS
    deck = (ROOT / "benches" / "restart_search.sp").read_text()
    stop_ns = float(deck.split("\n  tran 100p ")[1].split("n ")[0])
    assert stop_ns >= search.FIRST_NS + BAND_LATEST_NS + SEARCH_AFTER_NS
    assert SEARCH_AFTER_NS == search.AFTER_NS
    # the parts cover the restart band's 40 ps, the grid ends on each part's ends, and every
    # halving from the grid is a whole number of units down to the finest step
    assert SEARCH_PARTS * SEARCH_PART_PS == 40
    assert SEARCH_PART_PS % SEARCH_GRID_PS == 0
    units = SEARCH_GRID_PS * SEARCH_UNITS_PER_PS
    while units / SEARCH_UNITS_PER_PS >= search.FINEST_PS:
        assert units == int(units)
        units /= 2
    assert "wrdata case{$cn}_{$un}.txt" in deck and "alterparam restart_u" in deck
    # the deck halves below the post's step, since it reads access up to a time step short
    assert gen.SEARCH_HALVE_NS + gen.Bench("x", "x", 0).max_step_ps * 1e-3 <= search.ACCESS_STEP_NS


def test_the_search_rows_run_every_part_at_a_place():
    rows = bandruns.check_rows(ROOT / "signoff" / "melwake.toml",
                               ROOT / "benches" / "restart_band_places.toml", "restart_search")
    assert {row["name"] for row in rows} >= {"restart_search_access_ss_cold",
                                             "restart_search_open_ss_cold"}


def test_a_search_row_short_of_its_parts_is_refused(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\n')
    config = tmp_path / "config.toml"
    config.write_text(f'include = "{limits}"\n[[spec]]\nname = "restart_search_access_tt"\n'
                      'corners = ["tt"]\nat = {band_first = [0.9], search_part = [0, 1]}\n')
    places = tmp_path / "places.toml"
    places.write_text('[[place]]\nname = "tt"\ncorner = "tt"\ntemp = 27\nband_first = 0.9\n')
    with pytest.raises(ValueError, match="search_part"):
        bandruns.check_rows(config, places, "restart_search")
