import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from conftest import ramp, write_table
from melwake import model_bench
from melwake.model_bench import BenchError
from melwake.waves import WaveError, read_table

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


# control deck

def control_case(sae_at=7.4, write_end=13.6):
    """A control deck's waves: READY at 1.5 ns, the address change at 6 ns, WE at 11 ns."""
    times = np.linspace(0, 16 * NS, 16001)
    table = {"time": times,
             "ready": ramp(times, 1.45 * NS, None, 0, VDD),
             "we": ramp(times, 10.95 * NS, None, 0, VDD),
             "atp": ramp(times, 2.0 * NS, 2.7 * NS, 0, VDD)
             + ramp(times, 6.3 * NS, 6.55 * NS, 0, VDD),
             "wlen": ramp(times, 2.75 * NS, 3.6 * NS, 0, VDD)
             + ramp(times, 6.6 * NS, 7.5 * NS, 0, VDD)
             + ramp(times, 12.35 * NS, write_end * NS if write_end else None, 0, VDD),
             "sae": ramp(times, sae_at * NS, 8.0 * NS, 0, VDD),
             "strobe": ramp(times, 7.6 * NS, 7.85 * NS, 0, VDD),
             "wen": ramp(times, 12.55 * NS, 13.65 * NS, 0, VDD)}
    for bit in range(4):
        table[f"a{bit}"] = ramp(times, (5.95 + 0.01 * bit) * NS, None, 0, VDD)
    return table


def test_control_parameters():
    found = model_bench.control_parameters(control_case(), VDD)
    assert found["T_READY_WLEN_NS"] == pytest.approx(1.3, abs=2e-3)
    assert found["T_A_WLEN_NS"] == pytest.approx(0.65, abs=2e-3)
    assert found["T_WLEN_SAE_NS"] == pytest.approx(0.8, abs=2e-3)
    assert found["ATP_WLEN_NS"] == pytest.approx(0.05, abs=2e-3)
    # the fixture's edges are 100 ps from 0 to 100%
    assert found["WLEN_RISE_NS"] == pytest.approx(0.08, abs=2e-3)
    assert found["SAE_STROBE_NS"] == pytest.approx(0.2, abs=2e-3)
    assert found["WLEN_WIDTH_NS"] == pytest.approx(0.9, abs=2e-3)
    assert found["SAE_WIDTH_NS"] == pytest.approx(0.6, abs=2e-3)
    assert found["STROBE_WIDTH_NS"] == pytest.approx(0.25, abs=2e-3)
    assert found["T_WE_WLEN_NS"] == pytest.approx(1.4, abs=2e-3)
    assert found["T_WRITE_WINDOW_NS"] == pytest.approx(1.25, abs=2e-3)


def test_a_read_without_its_sense_enable_fails():
    with pytest.raises(WaveError):
        model_bench.control_parameters(control_case(sae_at=20.0), VDD)


def test_a_write_window_without_its_end_or_its_write_enable_fails():
    with pytest.raises(WaveError):
        model_bench.control_parameters(control_case(write_end=None), VDD)
    table = control_case()
    table["wen"] = np.zeros_like(table["time"])
    with pytest.raises(WaveError):
        model_bench.control_parameters(table, VDD)


# cut deck

def cut_case(address_cut=7.35, restart=10.1, write_cut=16.35, write_restart=19.2, close=None):
    """A cut deck's waves: the address at 6 ns cut 0.1 ns after its WLEN by the next change, and
    the address at 15 ns cut by WE. The cut windows close 0.5 ns after their cuts, and each
    restart rises at its own time."""
    times = np.linspace(0, 23 * NS, 23001)
    wlen = (ramp(times, 7.25 * NS, (close or address_cut + 0.5) * NS, 0, VDD)
            + ramp(times, 16.25 * NS, (write_cut + 0.5) * NS, 0, VDD))
    sae = np.zeros_like(times)
    wen = np.zeros_like(times)
    if restart is not None:
        wlen += ramp(times, restart * NS, (restart + 0.9) * NS, 0, VDD)
        sae = ramp(times, (restart + 0.8) * NS, (restart + 1.4) * NS, 0, VDD)
    if write_restart is not None:
        wlen += ramp(times, write_restart * NS, (write_restart + 1.2) * NS, 0, VDD)
        wen = ramp(times, (write_restart + 0.2) * NS, (write_restart + 1.25) * NS, 0, VDD)
    table = {"time": times, "wlen": wlen, "sae": sae, "wen": wen,
             "we": ramp(times, write_cut * NS, None, 0, VDD)}
    for bit in range(4):
        table[f"a{bit}"] = (ramp(times, (5.95 + 0.01 * bit) * NS, address_cut * NS, 0, VDD)
                            + ramp(times, (14.95 + 0.01 * bit) * NS, None, 0, VDD))
    return table


def test_cut_parameters():
    found = model_bench.cut_parameters(cut_case(), VDD)
    # the cutting edges reach half at 7.40 and 16.40 ns, the restarts at 10.15 and 19.25 ns
    assert found["T_CUT_A_WLEN_NS"] == pytest.approx(2.75, abs=2e-3)
    assert found["T_CUT_WE_WLEN_NS"] == pytest.approx(2.85, abs=2e-3)


def test_cut_parameters_follow_each_restart():
    found = model_bench.cut_parameters(cut_case(restart=9.6, write_restart=20.0), VDD)
    assert found["T_CUT_A_WLEN_NS"] == pytest.approx(2.25, abs=2e-3)
    assert found["T_CUT_WE_WLEN_NS"] == pytest.approx(3.65, abs=2e-3)


@pytest.mark.parametrize("case", [
    {"restart": None},
    {"write_restart": None},
    # the cutting edges come before the window has opened, or after it has closed
    {"address_cut": 7.0},
    {"write_cut": 16.0},
    {"address_cut": 8.2, "close": 7.85},
])
def test_a_cut_without_its_edges_fails(case):
    with pytest.raises(WaveError):
        model_bench.cut_parameters(cut_case(**case), VDD)


def test_a_restart_of_the_wrong_kind_fails():
    table = cut_case()
    table["sae"] = np.zeros_like(table["time"])
    with pytest.raises(WaveError):
        model_bench.cut_parameters(table, VDD)
    table = cut_case()
    table["wen"] = np.zeros_like(table["time"])
    with pytest.raises(WaveError):
        model_bench.cut_parameters(table, VDD)


def test_a_cut_after_sae_fails():
    table = cut_case()
    table["sae"] = table["sae"] + ramp(table["time"], 7.3 * NS, 7.35 * NS, 0, VDD, edge=0.02 * NS)
    with pytest.raises(WaveError):
        model_bench.cut_parameters(table, VDD)


def test_a_garbled_cut_deck_table_fails(tmp_path):
    table = cut_case()
    write_table(tmp_path / "cut.txt", table)
    lines = (tmp_path / "cut.txt").read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    (tmp_path / "cut.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveError):
        model_bench.cut_parameters(read_table(tmp_path / "cut.txt"), VDD)


def test_the_cut_deck_takes_the_control_decks_delay():
    assert model_bench.cuts_file({"T_A_WLEN_NS": 1.2817}) == ".param cut_at=1381.70p\n"


# wordline, column and output decks

def test_the_wordline_deck_takes_the_control_decks_edge():
    text = "* deck\n.param wlen_rise=96.29p\nVwlen wlen 0 pwl(0 0)\n"
    assert ".param wlen_rise=112.50p\n" in model_bench.wordline_deck(text, 0.1125)
    with pytest.raises(BenchError):
        model_bench.wordline_deck("* deck\n", 0.1)


def test_wordline_figures():
    times = np.linspace(0, 8 * NS, 8001)
    table = {"time": times}
    for index, name in enumerate(model_bench.WORDLINE_NETS):
        table[name] = ramp(times, (1.3 + 2 * index) * NS, (2.0 + 2 * index) * NS, 0, VDD,
                           edge=(0.2 + 0.01 * index) * NS)
    found = model_bench.wordline_parameters("wl_delay_ns = 2.8598450000e-01\n", table, VDD)
    assert found["T_WLEN_WL_NS"] == 0.2859845
    assert found["WL_RISE_NS"] == pytest.approx(0.8 * 0.23, abs=2e-3)
    with pytest.raises(BenchError):
        model_bench.wordline_parameters("wl_delay_ns = failed\n", table, VDD)
    # a wordline cut short of 90% is still timed, one that stays below half fails
    table["wl5"] = np.minimum(table["wl5"], 0.8 * VDD)
    found = model_bench.wordline_parameters("wl_delay_ns = 2.8598450000e-01\n", table, VDD)
    assert found["WL_RISE_NS"] == pytest.approx(0.8 * 0.23, abs=2e-3)
    table["wl5"] = np.minimum(table["wl5"], 0.4 * VDD)
    with pytest.raises(WaveError):
        model_bench.wordline_parameters("wl_delay_ns = 2.8598450000e-01\n", table, VDD)


def edges():
    return {"WL_RISE_NS": 0.17, "T_WLEN_SAE_NS": 0.81, "T_WLEN_WL_NS": 0.29, "WLEN_WIDTH_NS": 0.88,
            "SAE_RISE_NS": 0.14, "SAE_WIDTH_NS": 0.67, "SAE_STROBE_NS": 0.24,
            "STROBE_RISE_NS": 0.09, "STROBE_WIDTH_NS": 0.22}


def test_edges_file():
    text = model_bench.edges_file(edges())
    assert ".param wl_sae=520.00p\n" in text
    assert ".param wl_rise=170.00p\n" in text
    assert len(text.strip().split("\n")) == 8


def test_a_read_that_outlasts_its_window_fails():
    late = edges() | {"SAE_WIDTH_NS": 3.0}
    with pytest.raises(BenchError):
        model_bench.edges_file(late)


def column_case(split_mv=400.0, first_ns=0.5, second_ns=0.4):
    """Word 0 (a stored 1) read at 1.3 ns, word 1 (a stored 0) at 3.3 ns."""
    times = np.linspace(0, 5 * NS, 5001)
    table = {"time": times, "wl0": ramp(times, 1.3 * NS, 2.1 * NS, 0, VDD),
             "wl1": ramp(times, 3.3 * NS, 4.1 * NS, 0, VDD)}
    first = (np.clip((times - 1.35 * NS) / (first_ns * NS), 0, 1) * split_mv * 1e-3
             * (times < 3 * NS))
    second = np.clip((times - 3.35 * NS) / (second_ns * NS), 0, 1) * split_mv * 1e-3
    table["xcol0.bl"] = VDD - second
    table["xcol0.blb"] = VDD - first
    return table


def test_column_split_is_the_slower_direction():
    found = model_bench.column_parameters(column_case(), VDD)
    # the stored 1 splits in 0.5 ns to 400 mV, the stored 0 in 0.4 ns
    assert found["T_WL_SPLIT_NS"] == pytest.approx(0.5 * 119.4 / 400, abs=2e-3)


def test_column_split_is_the_slower_direction_in_the_other_order():
    found = model_bench.column_parameters(column_case(first_ns=0.4, second_ns=0.5), VDD)
    assert found["T_WL_SPLIT_NS"] == pytest.approx(0.5 * 119.4 / 400, abs=2e-3)


def test_wordline_rise_is_the_slowest_in_either_order():
    times = np.linspace(0, 8 * NS, 8001)
    table = {"time": times}
    count = len(model_bench.WORDLINE_NETS)
    for index, name in enumerate(model_bench.WORDLINE_NETS):
        table[name] = ramp(times, (1.3 + 2 * index) * NS, (2.0 + 2 * index) * NS, 0, VDD,
                           edge=(0.2 + 0.01 * (count - 1 - index)) * NS)
    found = model_bench.wordline_parameters("wl_delay_ns = 0.25\n", table, VDD)
    assert found["WL_RISE_NS"] == pytest.approx(0.8 * (0.2 + 0.01 * (count - 1)), abs=2e-3)


def test_a_split_that_never_reaches_the_target_fails():
    with pytest.raises(WaveError):
        model_bench.column_parameters(column_case(split_mv=100.0), VDD)


def output_case():
    """Word 3 (0x5555) read at 1 ns, then word 6 from 5.5 ns, SAE at 6.4 ns."""
    times = np.linspace(0, 10 * NS, 10001)
    table = {"time": times, "sae": ramp(times, 1.9 * NS, 2.6 * NS, 0, VDD)
             + ramp(times, 6.35 * NS, 7.0 * NS, 0, VDD)}
    for bit in range(16):
        one, two = VDD * (bit % 2 == 0), VDD * (bit % 2 == 1)
        table[f"q{bit}"] = (ramp(times, 2.4 * NS, None, 0, one)
                            + ramp(times, (6.8 + 0.01 * bit) * NS, None, 0, two - one))
    return table


def test_output_parameters_take_each_direction():
    found = model_bench.output_parameters(output_case(), VDD)
    # rising bits are the odd ones, the last at 6.95 ns; falling the even ones, the last at 6.94
    assert found["T_SAE_Q_RISE_NS"] == pytest.approx(6.95 + 0.09 - 6.4, abs=2e-3)
    assert found["T_SAE_Q_FALL_NS"] == pytest.approx(6.94 + 0.09 - 6.4, abs=2e-3)


def test_an_output_read_that_misses_its_word_fails():
    table = output_case()
    table["q1"] = np.zeros_like(table["time"])
    with pytest.raises(WaveError):
        model_bench.output_parameters(table, VDD)


# wake deck and macro deck

def wake_case():
    times = np.linspace(0, 36 * NS, 36001)
    wclk = np.zeros_like(times)
    for start in np.arange(1.0, 36.0, 4.0):
        wclk += ramp(times, start * NS, (start + 2.0) * NS, 0, VDD)
    return {"time": times, "wclk": wclk, "pd": ramp(times, 3.0 * NS, None, VDD, 0),
            "en0": ramp(times, 13.4 * NS, None, 0, VDD),
            "clamp": ramp(times, 0, 29.8 * NS, 0, VDD),
            "vvdd": np.clip((times - 13.45 * NS) / (4.0 * NS), 0, 1) * VDD,
            "ready": ramp(times, 33.35 * NS, None, 0, VDD)}


def test_wake_parameters():
    found = model_bench.wake_parameters(wake_case(), VDD)
    assert found["T_RAMP_NS"] == pytest.approx(4.0 * 0.95, abs=2e-3)
    assert found["T_CLK_EN_NS"] == pytest.approx(0.4, abs=2e-3)
    assert found["T_CLK_CLAMP_NS"] == pytest.approx(0.8, abs=2e-3)
    assert found["T_CLK_READY_NS"] == pytest.approx(0.35, abs=2e-3)


def test_a_rail_that_stops_short_fails():
    table = wake_case()
    table["vvdd"] = np.minimum(table["vvdd"], 0.9 * VDD)
    with pytest.raises(WaveError):
        model_bench.wake_parameters(table, VDD)


def macro_case(sae=True, ready_word=0xFFFF):
    """READY's read of word 15, word 0 from 39 ns and word 15 from 46 ns."""
    times = np.linspace(0, 52 * NS, 52001)
    table = {"time": times, "pd": ramp(times, 3.0 * NS, None, VDD, 0),
             "xdut.vvdd": ramp(times, 14.0 * NS, None, 0.002, VDD),
             "wclk": ramp(times, 1.0 * NS, 3.0 * NS, 0, VDD),
             "ready": ramp(times, 33.35 * NS, None, 0, VDD),
             "xdut.sae": ramp(times, 35.0 * NS, 35.5 * NS, 0, VDD) if sae
             else np.zeros_like(times)}
    for bit in range(4):
        table[f"a{bit}"] = ramp(times, 38.95 * NS, 45.95 * NS, VDD, 0)
    for bit in range(16):
        level = VDD * ((ready_word >> bit) & 1)
        table[f"q{bit}"] = (ramp(times, 36.0 * NS, 41.5 * NS, 0, level)
                            + ramp(times, (48.5 + 0.01 * bit) * NS, None, 0, VDD))
    return table


def test_macro_figures():
    found = model_bench.macro_figures(macro_case(), VDD, 0, 15)
    assert found["transistor_wake_ns"] == pytest.approx(30.35, abs=2e-3)
    assert found["transistor_access_ns"] == pytest.approx(48.65 + 0.09 - 46.0, abs=2e-3)
    assert found["pd_ns"] == pytest.approx(3.05, abs=2e-3)
    assert found["transistor_vvdd_release_mv"] == pytest.approx(2.0, abs=0.01)
    assert found["first_ns"] == pytest.approx(39.0, abs=2e-3)
    assert found["address_ns"] == pytest.approx(46.0, abs=2e-3)
    assert found["wclk_ns"] == pytest.approx(1.05, abs=2e-3)


def test_a_wake_without_its_ready_read_fails():
    with pytest.raises(WaveError):
        model_bench.macro_figures(macro_case(sae=False), VDD, 0, 15)


def test_a_ready_read_that_leaves_the_clamped_word_fails():
    with pytest.raises(WaveError):
        model_bench.macro_figures(macro_case(ready_word=0x0000), VDD, 0, 15)


def test_a_first_word_that_does_not_reach_q_fails():
    table = macro_case()
    for bit in range(16):
        table[f"q{bit}"][table["time"] > 41 * NS] = VDD
    with pytest.raises(WaveError):
        model_bench.macro_figures(table, VDD, 0, 15)


# loads deck

def test_loads_are_read_and_written_as_parameters():
    log = "".join(f"{name}_ff = {index + 1.5}e+00\n" for index, name in
                  enumerate(model_bench.LOADS))
    loads = model_bench.load_figures(log)
    assert list(loads) == model_bench.LOADS
    text = model_bench.loads_file(loads)
    assert ".param c_wl=3.5000f\n" in text
    assert ".param c_ready=7.5000f\n" in text
    with pytest.raises(BenchError):
        model_bench.load_figures(log.replace("c_sae_ff = 4.5e+00", "c_sae_ff = nan"))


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
    broken["T_SAE_Q_FALL_NS"] = math.nan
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
        assert f"control_{before}_{after}.sp" in decks
        assert f"macro_{before}_{after}.sp" in decks
        assert f"cut_{before}_{after}.sp" in decks
        assert model_bench.access_word(before) ^ model_bench.access_word(after) == 0xFFFF
    assert model_bench.access_word(model_bench.READY_WORD) != 0x0000
    assert {"loads.sp", "column.sp", "output.sp", "wake.sp", "wordline.sp"} <= set(decks)


def test_the_cut_deck_matches_the_bench():
    decks = load_generator(ROOT / "benches" / "model" / "gen_decks.py", "gen_decks")
    text = decks.cut_deck(0, 15)
    assert ".include cuts.inc" in text
    assert "{6e-09+cut_at}" in text and "{1.5e-08+cut_at}" in text
    assert "wrdata cut.txt " in text and " v(wen) " in text
    assert model_bench.CUT_ADDRESS_NS < model_bench.CUT_WRITE_NS < decks.CUT_STOP_NS
    assert " v(wen) " in decks.control_deck(0, 15)


def test_the_output_decks_reads_match_the_bench():
    decks = load_generator(ROOT / "benches" / "model" / "gen_decks.py", "gen_decks")
    assert decks.OUTPUT_WORDS == model_bench.OUTPUT_WORDS
    assert decks.PRE_N_LEAD_NS == model_bench.PRE_N_LEAD_NS
    assert "wrdata wordline.txt v(wlen) v(vvdd) " + " ".join(
        f"v({name})" for name in model_bench.WORDLINE_NETS) in decks.wordline_deck()
    assert decks.PRECHARGE_RETURN_NS == model_bench.PRECHARGE_RETURN_NS
    assert 1.0 + decks.READ_PERIOD_NS == model_bench.OUTPUT_SECOND_READ_NS
    first, second = (model_bench.access_word(word) for word in decks.OUTPUT_WORDS)
    assert first & ~second and second & ~first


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
