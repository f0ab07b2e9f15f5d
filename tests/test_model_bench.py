import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from conftest import ramp
from melwake import model_bench
from melwake.model_bench import BenchError
from melwake.waves import WaveError

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
NS = 1e-9


def load_generator(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# decks

def test_inner_nodes_of_an_extracted_column_are_flattened():
    deck = ("xcol3 wl0 wl1 pre_n wlen sae wen d3 out3 outb3 vdda vvdd 0 column\n"
            ".ic v(xcol3.xbit7.q)={vdd} v(xcol3.bl)={vdd} v(xdec.en)=0\n")
    flat = model_bench.flat_nodes(deck, ["column"])
    assert "v(xcol3.xbit7_q)" in flat
    assert "v(xcol3.bl)" in flat
    assert "v(xdec.en)" in flat
    assert model_bench.flat_nodes(deck, []) == deck


def test_extracted_cells_are_read_from_the_netlist():
    text = "* The cells of bench model\n* column, extracted by Magic\n.subckt column A\n.ends\n"
    assert model_bench.extracted_cells(text) == ["column"]
    assert model_bench.extracted_cells(".subckt rowdec A\n.ends\n") == []


def test_deck_behind_header_and_netlist_without_its_own_column():
    body = ("* title\n.include $ROOT/cells/column.spice\n.include $ROOT/cells/melwake.spice\n"
            "xdut a b melwake\n")
    text = model_bench.deck_text(body, "/run/header.spice", "/run/cells.spice", [])
    lines = text.split("\n")
    assert lines[:3] == ["* title", ".include /run/header.spice", ".include /run/cells.spice"]
    assert "column.spice" not in text
    assert f".include {ROOT}/cells/melwake.spice" in lines
    assert lines[-2] == ".end"


@pytest.mark.parametrize("line", [
    "Error: no such vector v(q3)",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
    "Warning: IC on non-existent node xcol0.xbit0.q",
    "Undefined parameter [vdd]",
])
def test_log_lines_that_void_a_run(line):
    assert model_bench.spice_errors(f"Circuit: deck\n{line}\nNo. of Data Rows : 10\n")


def test_a_clean_log_has_no_errors():
    log = "Circuit: deck\nNote: Starting dynamic gmin stepping\nNo. of Data Rows : 612\n"
    assert model_bench.spice_errors(log) == []


# read deck

def read_case(split_mv=400.0, q_rise=True, wordline_at=6.9):
    """A read deck's waves: READY at 1.5 ns, the address change at 6 ns, WE at 11 ns."""
    times = np.linspace(0, 13.5 * NS, 13501)
    low, high = (0.0, VDD) if q_rise else (VDD, 0.0)
    table = {"time": times,
             "ready": ramp(times, 1.45 * NS, None, 0, VDD),
             "we": ramp(times, 10.95 * NS, None, 0, VDD),
             "atp": ramp(times, 2.0 * NS, 2.7 * NS, 0, VDD)
             + ramp(times, 6.3 * NS, 6.55 * NS, 0, VDD),
             "wlen": ramp(times, 2.75 * NS, 3.6 * NS, 0, VDD)
             + ramp(times, 6.6 * NS, 7.4 * NS, 0, VDD)
             + ramp(times, 12.35 * NS, None, 0, VDD),
             "wl15": ramp(times, wordline_at * NS, 7.6 * NS, 0, VDD),
             "sae": ramp(times, 7.35 * NS, 7.9 * NS, 0, VDD)}
    for bit in range(4):
        table[f"a{bit}"] = ramp(times, (5.95 + 0.01 * bit) * NS, None, 0, VDD)
    split = np.clip((times - (wordline_at + 0.05) * NS) / (0.5 * NS), 0, 1) * split_mv * 1e-3
    for bit in range(16):
        table[f"xcol{bit}.bl"] = np.full_like(times, VDD)
        table[f"xcol{bit}.blb"] = VDD - split
        table[f"q{bit}"] = ramp(times, (7.8 + 0.01 * bit) * NS, None, low, high)
    return table


def test_read_parameters_chain_from_edge_to_edge():
    found = model_bench.read_parameters(read_case(), VDD, 0, 15)
    assert found["T_READY_WLEN_NS"] == pytest.approx(1.3, abs=2e-3)
    assert found["T_A_WLEN_NS"] == pytest.approx(0.65, abs=2e-3)
    assert found["T_WLEN_WL_NS"] == pytest.approx(0.3, abs=2e-3)
    assert found["T_WL_SAE_NS"] == pytest.approx(0.45, abs=2e-3)
    assert found["PULSE_END_WL_NS"] == pytest.approx(0.35, abs=2e-3)
    # the split starts as WL crosses half the supply and reaches 119.4 of its 400 mV in 0.5 ns
    assert found["T_WL_SPLIT_NS"] == pytest.approx(0.5 * 119.4 / 400, abs=2e-3)
    # the last Q bit starts 0.55 ns after SAE's half swing and reaches 90% 0.09 ns later
    assert found["T_SAE_Q_NS"] == pytest.approx(0.64, abs=2e-3)
    assert found["T_WE_WLEN_NS"] == pytest.approx(1.4, abs=2e-3)
    total = sum(found[name] for name in
                ("T_A_WLEN_NS", "T_WLEN_WL_NS", "T_WL_SAE_NS", "T_SAE_Q_NS"))
    table = read_case()
    last_q = max(model_bench.settle_time(table, bit, 7.0 * NS, 11 * NS, True, VDD)
                 for bit in range(16))
    assert total * NS == pytest.approx(last_q - 6.0 * NS, abs=2e-12)


def test_a_split_that_never_reaches_the_target_fails():
    with pytest.raises(WaveError):
        model_bench.read_parameters(read_case(split_mv=100.0), VDD, 0, 15)


def test_q_left_at_the_old_word_fails():
    with pytest.raises(WaveError):
        model_bench.read_parameters(read_case(q_rise=False), VDD, 0, 15)


def test_a_read_without_its_wordline_fails():
    with pytest.raises(WaveError):
        model_bench.read_parameters(read_case(wordline_at=20.0), VDD, 0, 15)


# wake deck and macro deck

def wake_case():
    times = np.linspace(0, 36 * NS, 36001)
    wclk = np.zeros_like(times)
    for start in np.arange(1.0, 36.0, 4.0):
        wclk += ramp(times, start * NS, (start + 2.0) * NS, 0, VDD)
    return {"time": times, "wclk": wclk, "en0": ramp(times, 13.4 * NS, None, 0, VDD),
            "vvdd": np.clip((times - 13.45 * NS) / (4.0 * NS), 0, 1) * VDD,
            "ready": ramp(times, 33.35 * NS, None, 0, VDD)}


def test_wake_parameters():
    found = model_bench.wake_parameters(wake_case(), VDD)
    assert found["T_RAMP_NS"] == pytest.approx(4.0 * 0.95, abs=2e-3)
    assert found["T_CLK_SEQ_NS"] == pytest.approx(0.35, abs=2e-3)


def test_a_rail_that_stops_short_fails():
    table = wake_case()
    table["vvdd"] = np.minimum(table["vvdd"], 0.9 * VDD)
    with pytest.raises(WaveError):
        model_bench.wake_parameters(table, VDD)


def macro_case(sae=True, ready_word=0x0000):
    times = np.linspace(0, 46 * NS, 46001)
    table = {"time": times, "pd": ramp(times, 3.0 * NS, None, VDD, 0),
             "wclk": ramp(times, 1.0 * NS, 3.0 * NS, 0, VDD),
             "ready": ramp(times, 33.35 * NS, None, 0, VDD),
             "xdut.sae": ramp(times, 35.0 * NS, 35.5 * NS, 0, VDD) if sae
             else np.zeros_like(times)}
    for bit in range(4):
        table[f"a{bit}"] = ramp(times, 39.95 * NS, None, 0, VDD)
    for bit in range(16):
        start = VDD * ((ready_word >> bit) & 1)
        table[f"q{bit}"] = ramp(times, (42.5 + 0.01 * bit) * NS, None, start, VDD)
    return table


def test_macro_figures():
    found = model_bench.macro_figures(macro_case(), VDD, 0, 15)
    assert found["transistor_wake_ns"] == pytest.approx(30.35, abs=2e-3)
    assert found["transistor_access_ns"] == pytest.approx(42.65 + 0.09 - 40.0, abs=2e-3)
    assert found["pd_ns"] == pytest.approx(3.05, abs=2e-3)
    assert found["address_ns"] == pytest.approx(40.0, abs=2e-3)
    assert found["wclk_ns"] == pytest.approx(1.05, abs=2e-3)


def test_a_wake_without_its_ready_read_fails():
    with pytest.raises(WaveError):
        model_bench.macro_figures(macro_case(sae=False), VDD, 0, 15)


def test_a_ready_read_that_leaves_the_wrong_word_fails():
    table = macro_case()
    for bit in range(16):
        table[f"q{bit}"][table["time"] < 40 * NS] = VDD
    with pytest.raises(WaveError):
        model_bench.macro_figures(table, VDD, 0, 15)


# parameter file, model output and the error

def values():
    return {name: 0.1 * (index + 1) for index, name in enumerate(model_bench.PARAMETERS)}


def test_parameter_file_names_every_parameter_once():
    text = model_bench.parameter_file(values(), "tt")
    lines = text.strip().split("\n")
    assert lines[0].startswith("// corner tt, written by the model bench")
    assert [line.split()[2] for line in lines[1:]] == model_bench.PARAMETERS
    assert all(line.startswith("localparam real ") and line.endswith(";") for line in lines[1:])


def test_parameter_file_refuses_a_missing_or_unread_value():
    partial = values()
    del partial["T_RAMP_NS"]
    with pytest.raises(BenchError):
        model_bench.parameter_file(partial, "tt")
    broken = values()
    broken["T_SAE_Q_NS"] = math.nan
    with pytest.raises(BenchError):
        model_bench.parameter_file(broken, "tt")


def test_model_figures_are_read_from_the_testbench():
    output = "model_wake_ns = 30.3860\nmodel_access_ns = 2.5990\naccess_tb.sv:91: $finish\n"
    assert model_bench.model_figures(output) == {"model_access_ns": 2.599,
                                                 "model_wake_ns": 30.386}


@pytest.mark.parametrize("output", [
    "model_wake_ns = 30.3860\n",
    "model_wake_ns = 30.3860\nmodel_access_ns = 2.5990\nmodel_access_ns = 2.6\n",
    "model_wake_ns = 30.3860\nmodel_access_ns = nan\n",
    "model_wake_ns = 30.3860\nmodel_access_ns = -1\n",
])
def test_missing_or_unread_model_figures_fail(output):
    with pytest.raises(BenchError):
        model_bench.model_figures(output)


def test_access_error():
    assert model_bench.error_pct(2.55, 2.6757) == pytest.approx(100 * 0.1257 / 2.6757)
    assert model_bench.error_pct(2.8, 2.6757) == pytest.approx(100 * 0.1243 / 2.6757)
    with pytest.raises(BenchError):
        model_bench.error_pct(2.6, 0.0)
    with pytest.raises(BenchError):
        model_bench.error_pct(math.nan, 2.6757)


# agreement with the generators

def test_array_contents_match_the_access_bench():
    benches = load_generator(ROOT / "benches" / "gen_benches.py", "gen_benches")
    assert [model_bench.access_word(w) for w in range(16)] == [
        benches.access_word(w) for w in range(16)]


def test_every_corner_has_its_decks():
    decks = load_generator(ROOT / "benches" / "model" / "gen_decks.py", "gen_decks").decks()
    for before, after in model_bench.SLOWEST.values():
        assert f"read_{before}_{after}.sp" in decks
        assert f"macro_{before}_{after}.sp" in decks
        assert model_bench.access_word(before) ^ model_bench.access_word(after) == 0xFFFF


def test_main_needs_the_bench_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER", "SIGNOFF_HEADER",
                 "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main(["model_bench"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("model: ")


def test_main_refuses_a_corner_without_its_slowest_change(run_folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CORNER", "nokit_corner")
    monkeypatch.setenv("SIGNOFF_HEADER", str(run_folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(run_folder / "cells.spice"))
    assert model_bench.main(["model_bench"]) == 1
    assert "no slowest address change" in capsys.readouterr().err
