import numpy as np
import pytest

from conftest import write_table
from melwake import readback


def outputs(times, word, vdd=1.2):
    return {f"q{bit}": np.full_like(times, vdd * ((word >> bit) & 1)) for bit in range(16)}


def write_case(folder, word, rows):
    times = np.linspace(0, 10e-9, 101)
    write_table(folder / "waves.txt", {"time": times, **outputs(times, word)})
    expect = folder / "case.expect"
    expect.write_text("label,time_ns,word,flip\n" + "".join(f"{row}\n" for row in rows))
    return expect


def run(expect, capsys):
    code = readback.main(["readback", str(expect)])
    return code, capsys.readouterr()


def test_counts_each_wrong_bit(run_folder, capsys):
    expect = write_case(run_folder, 0xA5A5, ["bit_errors,5,0xA5A5,0", "other_errors,6,0xA5A4,0",
                                             "other_errors,7,0x5A5A,0"])
    code, out = run(expect, capsys)
    assert code == 0
    assert "bit_errors = 0" in out.out
    assert "other_errors = 17" in out.out


def test_inverse_flips_only_marked_rows(run_folder, capsys, monkeypatch):
    expect = write_case(run_folder, 0x00FF, ["bit_errors,5,0xFF00,1", "plain_errors,5,0x00FF,0"])
    monkeypatch.setenv("SIGNOFF_INVERSE", "1")
    code, out = run(expect, capsys)
    assert code == 0 and "bit_errors = 0" in out.out and "plain_errors = 0" in out.out
    monkeypatch.setenv("SIGNOFF_INVERSE", "0")
    code, out = run(expect, capsys)
    assert "bit_errors = 16" in out.out


def test_a_level_between_thresholds_is_an_error(tmp_path):
    times = np.linspace(0, 1e-9, 11)
    table = {"time": times, **outputs(times, 0)}
    table["q3"] = np.full_like(times, 0.6)
    assert readback.word_errors(table, 0.5e-9, 0x0000, 1.2) == 1
    assert readback.word_errors(table, 0.5e-9, 0x0008, 1.2) == 1


def test_inverse_must_be_set_where_rows_need_it(run_folder, capsys):
    expect = write_case(run_folder, 0, ["bit_errors,5,0x0000,1"])
    code, out = run(expect, capsys)
    assert code == 1 and "SIGNOFF_INVERSE" in out.err and "=" not in out.out


def test_missing_and_garbled_inputs_fail(run_folder, capsys):
    code, out = run(run_folder / "absent.expect", capsys)
    assert code == 1 and "no such" in out.err
    expect = write_case(run_folder, 0, ["bit_errors,five,0x0000,0"])
    code, out = run(expect, capsys)
    assert code == 1 and "unreadable" in out.err and out.out == ""
    expect = write_case(run_folder, 0, ["bit_errors,5,0x0000,0"])
    (run_folder / "waves.txt").unlink()
    code, out = run(expect, capsys)
    assert code == 1 and out.out == ""
    expect = write_case(run_folder, 0, ["bit_errors,50,0x0000,0"])
    code, out = run(expect, capsys)
    assert code == 1 and "outside" in out.err
