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
