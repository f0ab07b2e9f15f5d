from pathlib import Path

import numpy as np
import pytest

from conftest import ramp, write_table
from melwake import sensing
from melwake.waves import WaveError

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2


def sense_table(times, sae, falls, wordline_rise=4e-9, wordline=3):
    """SAE from piecewise-linear corners; falls[bit] is (line, volts per ns) dropping from the
    wordline's rise at 4 ns; every other column's BLB falls at 0.3 V/ns."""
    table = {"time": times, "xdut.sae": np.interp(times, *zip(*sae)),
             f"xdut.wl{wordline}": ramp(times, wordline_rise - 0.05e-9, None, 0, VDD)}
    for bit in range(16):
        line, rate = falls.get(bit, ("blb", 0.3))
        fall = VDD - np.clip((times - wordline_rise) * 1e9 * rate, 0, VDD)
        table[f"xdut.xcol{bit}.bl"] = fall if line == "bl" else np.full_like(times, VDD)
        table[f"xdut.xcol{bit}.blb"] = fall if line == "blb" else np.full_like(times, VDD)
    return table


SAE_AT_5NS = [(0, 0.0), (4.95e-9, 0.0), (5.05e-9, VDD), (8e-9, VDD)]
TIMES = np.linspace(0, 8e-9, 8001)


def window(word=0xFFFF, start=3e-9, end=7e-9, target=0.15, wordline=3):
    return (start, end, word, wordline, target)


def test_split_at_sense_enable_and_time_to_target():
    table = sense_table(TIMES, SAE_AT_5NS, {})
    split, time = sensing.window_figures(table, window(), VDD)
    assert split == pytest.approx(0.3, abs=1e-4)
    # 150 mV at 0.3 V/ns is 0.5 ns after the wordline
    assert time == pytest.approx(0.5e-9, abs=2e-12)


def test_split_is_signed_by_the_stored_bit():
    # column 6 stores 0 but its BLB falls: the read goes the wrong way
    table = sense_table(TIMES, SAE_AT_5NS, {})
    word = 0xFFFF & ~(1 << 6)
    with pytest.raises(WaveError, match="never reaches 150.0 mV"):
        sensing.window_figures(table, window(word), VDD)
    table = sense_table(TIMES, SAE_AT_5NS, {6: ("bl", 0.3)})
    split, _ = sensing.window_figures(table, window(word), VDD)
    assert split == pytest.approx(0.3, abs=1e-4)


def test_wrong_way_split_is_negative_at_sense_enable():
    table = sense_table(TIMES, SAE_AT_5NS, {6: ("bl", 0.1)})
    # column 6 stores 1 and its BL falls by 100 mV before SAE: -100 mV
    start, end = 3e-9, 7e-9
    found = sensing.crossings(table, "xdut.sae", VDD / 2, after=start, before=end, direction=1)
    worst = min(float(np.interp(found[0], TIMES, sensing.signed_split(table, bit, 1)))
                for bit in range(16))
    assert worst == pytest.approx(-0.1, abs=1e-4)


@pytest.mark.parametrize("first, second", [(0, 15), (15, 0)])
def test_the_weakest_column_in_either_place(first, second):
    table = sense_table(TIMES, SAE_AT_5NS, {first: ("blb", 0.2), second: ("blb", 0.25)})
    split, time = sensing.window_figures(table, window(), VDD)
    assert split == pytest.approx(0.2, abs=1e-4)
    assert time == pytest.approx(0.75e-9, abs=2e-12)


def test_two_sense_enables_in_one_window_fail():
    sae = [(0, 0.0), (3.95e-9, 0.0), (4.05e-9, VDD), (4.45e-9, VDD), (4.55e-9, 0.0),
           (4.95e-9, 0.0), (5.05e-9, VDD), (8e-9, VDD)]
    table = sense_table(TIMES, sae, {})
    with pytest.raises(WaveError, match="2 SAE rises between 3.000 and 7.000 ns"):
        sensing.window_figures(table, window(), VDD)


def test_no_wordline_before_sense_enable_fails():
    table = sense_table(TIMES, SAE_AT_5NS, {}, wordline_rise=5.5e-9)
    with pytest.raises(WaveError, match="wordline 3 rises 0 times"):
        sensing.window_figures(table, window(), VDD)


def test_a_missing_bitline_column_fails():
    table = sense_table(TIMES, SAE_AT_5NS, {})
    del table["xdut.xcol12.blb"]
    with pytest.raises(WaveError, match="no column 'xdut.xcol12.blb'"):
        sensing.window_figures(table, window(), VDD)


def write_windows(path, rows):
    path.write_text(",".join(sensing.HEADER) + "\n" + "\n".join(rows) + "\n")
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_windows_in_either_order(run_folder, capsys, order):
    # two reads of word 0xFFFF on wordline 3: BLB falls at 0.3 V/ns from 4 ns with SAE at 5 ns,
    # then at 0.2 V/ns from 10 ns with SAE at 11 ns
    times = np.linspace(0, 16e-9, 16001)
    sae = [(0, 0.0), (4.95e-9, 0.0), (5.05e-9, VDD), (6e-9, VDD), (6.1e-9, 0.0),
           (10.95e-9, 0.0), (11.05e-9, VDD), (16e-9, VDD)]
    table = sense_table(times, sae, {})
    table["xdut.wl3"] = ramp(times, 3.95e-9, 6e-9, 0, VDD) + ramp(times, 9.95e-9, None, 0, VDD)
    early = VDD - np.clip((times - 4e-9) * 1e9 * 0.3, 0, VDD)
    late = VDD - np.clip((times - 10e-9) * 1e9 * 0.2, 0, VDD)
    for bit in range(16):
        table[f"xdut.xcol{bit}.blb"] = np.where(times < 8e-9, early, late)
    write_table(run_folder / "waves.txt", table)
    rows = ["3,7.9,0xFFFF,3,150", "8,15.9,0xFFFF,3,150"][::order]
    windows = write_windows(run_folder / "case.windows", rows)
    assert sensing.main(["sensing", str(windows)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["bl_diff_mv"]) == pytest.approx(200.0, abs=0.5)
    assert float(figures["split_time_ns"]) == pytest.approx(0.75, abs=0.003)
    assert float(figures["ready_bl_diff_mv"]) == pytest.approx(300.0 if order == 1 else 200.0,
                                                               abs=0.5)
    assert float(figures["split_target_mv"]) == 150.0


def test_committed_windows_parse():
    rows = sensing.read_windows(ROOT / "benches" / "sensing.windows")
    assert len(rows) == 11
    assert rows[0][2:4] == (0x0000, 0)


@pytest.mark.parametrize(
    "text, message",
    [
        (None, "no such window file"),
        ("", "header is not"),
        ("start_ns,end_ns\n3,7\n", "header is not"),
        ("start_ns,end_ns,word,wordline,target_mv\n", "no windows"),
        ("start_ns,end_ns,word,wordline,target_mv\n3,7,0xFFFF\n", "unreadable row"),
        ("start_ns,end_ns,word,wordline,target_mv\n3,seven,0xFFFF,3,150\n", "unreadable row"),
        ("start_ns,end_ns,word,wordline,target_mv\n7,3,0xFFFF,3,150\n", "ends before it starts"),
        ("start_ns,end_ns,word,wordline,target_mv\nnan,7,0xFFFF,3,150\n", "unreadable row"),
        ("start_ns,end_ns,word,wordline,target_mv\n3,7,0x1FFFF,3,150\n", "bad word"),
        ("start_ns,end_ns,word,wordline,target_mv\n3,7,0xFFFF,16,150\n", "bad word"),
        ("start_ns,end_ns,word,wordline,target_mv\n3,7,0xFFFF,3,0\n", "bad word"),
    ],
)
def test_bad_window_files_fail(tmp_path, text, message):
    windows = tmp_path / "case.windows"
    if text is not None:
        windows.write_text(text)
    with pytest.raises(WaveError, match=message):
        sensing.read_windows(windows)


def test_missing_waveform_fails(run_folder, capsys):
    windows = write_windows(run_folder / "case.windows", ["3,7,0xFFFF,3,150"])
    assert sensing.main(["sensing", str(windows)]) == 1
    assert "no such waveform file" in capsys.readouterr().err
