import pytest
from melwake import cputable


def test_table_of_two_runs(tmp_path):
    for name, seconds, stop in [("function/tt", 512.5, "246"), ("rsnm/tt", 0.8, None)]:
        folder = tmp_path / name
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"...\nTotal elapsed time (seconds) = {seconds} \n")
        deck = "title\n.control\n" + (f"tran 100p {stop}n 0 50p uic\n" if stop else "dc v1 0 1 0.01\n")
        (folder / "run.sp").write_text(deck + ".endc\n")
    rows = cputable.runs(tmp_path)
    assert rows == [("function/tt", 512.5, 246.0), ("rsnm/tt", 0.8, None)]
    text = cputable.table(rows)
    assert "| function/tt | 512.5 | 246 |" in text and "| all finished runs | 513.3 | |" in text


def test_an_unfinished_run_is_listed(tmp_path, capsys):
    (tmp_path / "wake").mkdir()
    (tmp_path / "wake" / "run.log").write_text("Error: timestep too small\n")
    (tmp_path / "wake" / "run.sp").write_text("title\n.control\ntran 100p 160n 0 50p uic\n.endc\n")
    assert cputable.main(["cputable", str(tmp_path)]) == 0
    assert "| wake | did not finish | 160 |" in capsys.readouterr().out


def test_no_runs_fails(tmp_path, capsys):
    assert cputable.main(["cputable", str(tmp_path)]) == 1
    assert "no ngspice run logs" in capsys.readouterr().err


def test_last_figures_of_a_run_count(tmp_path):
    # a deck with several transients inside a loop, and a log with an earlier figure
    (tmp_path / "sa_offset" / "tt").mkdir(parents=True)
    folder = tmp_path / "sa_offset" / "tt"
    (folder / "run.log").write_text("Total elapsed time (seconds) = 3.5\n...\n"
                                    "Total elapsed time (seconds) =  12.25 \n")
    (folder / "run.sp").write_text("title\n.control\ntran 2p 2.8n\nrepeat 4\n    TRAN 2p 1.4n\n"
                                   "end\n* tran 1p 99n\n.endc\n")
    assert cputable.runs(tmp_path) == [("sa_offset/tt", 12.25, 1.4)]


def test_runs_are_sorted_by_folder(tmp_path):
    for name in ["wake/tt", "access/ss_cold", "access/ff_hot"]:
        (tmp_path / name).mkdir(parents=True)
        (tmp_path / name / "run.log").write_text("Total elapsed time (seconds) = 1.0\n")
        (tmp_path / name / "run.sp").write_text("title\n.control\ntran 1p 2n\n.endc\n")
    names = [row[0] for row in cputable.runs(tmp_path)]
    assert names == ["access/ff_hot", "access/ss_cold", "wake/tt"]


def test_a_garbled_elapsed_time_fails(tmp_path, capsys):
    (tmp_path / "wake").mkdir()
    (tmp_path / "wake" / "run.log").write_text("Total elapsed time (seconds) = 1.2.3\n")
    (tmp_path / "wake" / "run.sp").write_text("title\n.control\ntran 1p 2n\n.endc\n")
    assert cputable.main(["cputable", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "1.2.3" in captured.err and "run.log" in captured.err and captured.out == ""


def test_a_log_without_its_deck_fails(tmp_path):
    (tmp_path / "wake").mkdir()
    (tmp_path / "wake" / "run.log").write_text("Total elapsed time (seconds) = 1.0\n")
    with pytest.raises(ValueError, match="no deck"):
        cputable.runs(tmp_path)


@pytest.mark.parametrize("line", ["tran 1p 1u", "tran 1p {tstop}"])
def test_a_stop_time_not_in_ns_fails(tmp_path, line):
    (tmp_path / "wake").mkdir()
    (tmp_path / "wake" / "run.log").write_text("Total elapsed time (seconds) = 1.0\n")
    (tmp_path / "wake" / "run.sp").write_text(f"title\n.control\n{line}\n.endc\n")
    with pytest.raises(ValueError, match="not in ns"):
        cputable.runs(tmp_path)


def test_a_deck_without_tran_is_dc(tmp_path):
    (tmp_path / "rsnm").mkdir()
    (tmp_path / "rsnm" / "run.log").write_text("Total elapsed time (seconds) = 0.5\n")
    (tmp_path / "rsnm" / "run.sp").write_text("title\n.control\ndc vq 0 1.2 0.01\n.endc\n")
    assert cputable.runs(tmp_path) == [("rsnm", 0.5, None)]


def test_usage(capsys):
    assert cputable.main(["cputable"]) == 2
    assert "usage" in capsys.readouterr().err


def test_a_search_counts_every_restart_it_ran(tmp_path):
    folder = tmp_path / "restart_search" / "ss_cold"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("title\n.control\nwhile g lt 3\n  tran 100p 57.7n 0 50p\nend\n")
    (folder / "run.log").write_text("search: 9 restarts run\nTotal elapsed time (seconds) = 1500.0\n")
    assert cputable.runs(tmp_path) == [("restart_search/ss_cold", 1500.0, pytest.approx(519.3))]
