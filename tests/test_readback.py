from pathlib import Path

import numpy as np
import pytest

from conftest import write_table
from melwake import readback
from melwake.waves import WaveError

ROOT = Path(__file__).resolve().parents[1]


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


def test_expectations_are_read_in_seconds(tmp_path):
    expect = tmp_path / "case.expect"
    expect.write_text("label,time_ns,word,flip\n"
                      "bit_errors,594.8,0xAAAA,1\nread_errors,45.6,21845,0\n")
    first, second = readback.read_expectations(expect)
    assert first[0] == "bit_errors" and first[1] == pytest.approx(594.8e-9)
    assert first[2:] == (0xAAAA, 1)
    assert second[0] == "read_errors" and second[1] == pytest.approx(45.6e-9)
    assert second[2:] == (0x5555, 0)


@pytest.mark.parametrize("bench", ["access", "energy", "function", "retention", "sensing", "wake"])
def test_committed_expectations_parse(bench):
    assert readback.read_expectations(ROOT / "benches" / f"{bench}.expect")


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "header is not"),
        ("label,time_ns,word\nbit_errors,5,0x0000\n", "header is not"),
        ("label,time_ns,word,flip\n", "no checks"),
        ("label,time_ns,word,flip\nbit_errors,5,0x0000\n", "unreadable row"),
        ("label,time_ns,word,flip\nbit_errors,5,0xZZ,0\n", "unreadable row"),
        ("label,time_ns,word,flip\nbit_errors,5,0x10000,0\n", "bad label, word or flip"),
        ("label,time_ns,word,flip\nbit_errors,5,-1,0\n", "bad label, word or flip"),
        ("label,time_ns,word,flip\nbit_errors,5,0x0000,2\n", "bad label, word or flip"),
        ("label,time_ns,word,flip\n,5,0x0000,0\n", "bad label, word or flip"),
        ("label,time_ns,word,flip\nbit_errors,nan,0x0000,0\n", "unreadable row"),
        ("label,time_ns,word,flip\nbit_errors,-inf,0x0000,0\n", "unreadable row"),
    ],
)
def test_bad_expectation_files_fail(tmp_path, text, message):
    expect = tmp_path / "case.expect"
    expect.write_text(text)
    with pytest.raises(WaveError, match=message):
        readback.read_expectations(expect)


def test_inverse_setting(monkeypatch):
    plain, flipped = [("a", 1e-9, 0, 0)], [("a", 1e-9, 0, 0), ("b", 1e-9, 0, 1)]
    monkeypatch.setenv("SIGNOFF_INVERSE", "garbage")
    assert readback.inverse_setting(plain) == 0
    for text, value in [("0", 0), ("1", 1), ("1.0", 1)]:
        monkeypatch.setenv("SIGNOFF_INVERSE", text)
        assert readback.inverse_setting(flipped) == value
    refused = [("2", "must be 0 or 1"), ("-1", "must be 0 or 1"), ("one", "not a number"),
               ("nan", "not a number"), ("0.5", "must be 0 or 1"), ("1.9", "must be 0 or 1"),
               ("inf", "not a number")]
    for text, message in refused:
        monkeypatch.setenv("SIGNOFF_INVERSE", text)
        with pytest.raises(WaveError, match=message):
            readback.inverse_setting(flipped)


def test_thresholds_follow_the_supply():
    # 70% and 30% of the supply, so 0.78 V and 0.45 V are undecided at 1.2 V
    times = np.linspace(0, 1e-9, 11)
    table = {"time": times, **outputs(times, 0)}
    for bit, level in enumerate([0.9, 0.78, 0.3, 0.45]):
        table[f"q{bit}"] = np.full_like(times, level)
    assert readback.word_errors(table, 0.5e-9, 0x0001, 1.2) == 2
    assert readback.word_errors(table, 0.5e-9, 0x0003, 1.2) == 2
    assert readback.word_errors(table, 0.5e-9, 0x000B, 1.2) == 2
    assert readback.word_errors(table, 0.5e-9, 0x0004, 1.2) == 4
    # at 0.6 V the levels above 0.42 V read as ones and 0.3 V is undecided
    assert readback.word_errors(table, 0.5e-9, 0x000B, 0.6) == 1


def test_bit_order():
    times = np.linspace(0, 1e-9, 11)
    table = {"time": times, **outputs(times, 0x0001)}
    assert readback.word_errors(table, 0.5e-9, 0x0001, 1.2) == 0
    assert readback.word_errors(table, 0.5e-9, 0x8000, 1.2) == 2
    assert readback.word_errors(table, 0.5e-9, 0x0003, 1.2) == 1


def test_each_label_sums_its_own_reads():
    # Q holds 0x00FF before 5 ns and 0xFF00 after it
    times = np.linspace(0, 10e-9, 101)
    table = {"time": times}
    for bit in range(16):
        low, high = (1.2, 0.0) if bit < 8 else (0.0, 1.2)
        table[f"q{bit}"] = np.where(times < 5e-9, low, high)
    rows = [("first", 2e-9, 0x00FF, 0), ("second", 8e-9, 0x00FF, 0), ("first", 8e-9, 0x0F00, 0),
            ("second", 2e-9, 0xFF00, 1)]
    assert readback.count_errors(table, rows, 1.2, 0) == {"first": 4, "second": 32}
    assert readback.count_errors(table, rows, 1.2, 1) == {"first": 4, "second": 16}


def test_a_missing_output_column_fails(run_folder, capsys):
    expect = write_case(run_folder, 0, ["bit_errors,5,0x0000,0"])
    times = np.linspace(0, 10e-9, 101)
    columns = {"time": times, **outputs(times, 0)}
    del columns["q7"]
    write_table(run_folder / "waves.txt", columns)
    code, out = run(expect, capsys)
    assert code == 1 and "no column 'q7'" in out.err and out.out == ""
