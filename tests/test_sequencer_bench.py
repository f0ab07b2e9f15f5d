import pytest

from melwake import sequencer_bench
from melwake.sequencer_bench import BenchError, add_up, parse_counts

LOG = """\
69.850 ns FAIL wake, rise 7: EN=1111 CLAMP=0 READY=1, expected EN=1111 CLAMP=0 READY=0
first_reads 95
early_q_words 1
failures 3
sequencer_model_tb.sv:554: $finish called at 8981850 (1ps)
"""


def test_reads_each_count():
    assert parse_counts(LOG, ("failures", "early_q_words")) == {"failures": 3, "early_q_words": 1}


def test_a_missing_count_fails():
    with pytest.raises(BenchError, match="unknown_outputs"):
        parse_counts(LOG, ("failures", "unknown_outputs"))


def test_a_count_printed_twice_fails():
    with pytest.raises(BenchError, match="twice"):
        parse_counts(LOG + "failures 0\n", ("failures",))


@pytest.mark.parametrize("line", ["failures x", "failures -1", "failures 2.5"])
def test_a_garbled_count_fails(line):
    with pytest.raises(BenchError, match="unreadable"):
        parse_counts(f"{line}\n", ("failures",))


def test_an_empty_log_fails():
    with pytest.raises(BenchError):
        parse_counts("", ("failures",))


def test_totals_add_every_run():
    totals = add_up({
        "model_rtl": {"failures": 2, "early_q_words": 1},
        "model_netlist": {"failures": 0, "early_q_words": 1},
        "reset_rtl": {"failures": 0, "unknown_outputs": 5},
        "reset_netlist": {"failures": 7, "unknown_outputs": 0},
    })
    assert totals == {"failures": 9, "unknown_outputs": 5, "early_q_words": 2}


def test_fails_outside_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert sequencer_bench.main(["sequencer_bench"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_a_missing_source_fails_and_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert sequencer_bench.main(["sequencer_bench"]) == 1
    out = capsys.readouterr()
    assert "is missing" in out.err
    assert "failures =" not in out.out
