import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from melwake.snm import ButterflyError, load_curve, lobe_sides, read_snm

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
STEP = 2e-3


def step_inverter(vin, threshold, low, width=2e-3):
    # ideal inverter from VDD to low, with a short linear edge around the threshold
    fraction = np.clip((vin - threshold) / width + 0.5, 0.0, 1.0)
    return VDD - fraction * (VDD - low)


def butterfly(forward_threshold, reverse_threshold, forward_low=0.1, reverse_low=0.1):
    sweep = np.arange(0.0, VDD + STEP / 2, STEP)
    qb_out = step_inverter(sweep, forward_threshold, forward_low)
    q_out = step_inverter(sweep, reverse_threshold, reverse_low)
    return sweep, qb_out, sweep, q_out


def expected_sides(forward_threshold, reverse_threshold, forward_low=0.1, reverse_low=0.1):
    # q low lobe spans q from reverse_low to the forward threshold, qb from the reverse threshold to VDD
    q_low = min(forward_threshold - reverse_low, VDD - reverse_threshold)
    q_high = min(VDD - forward_threshold, reverse_threshold - forward_low)
    return max(q_low, 0.0), max(q_high, 0.0)


def write_curve(path, vin, vout):
    np.savetxt(path, np.column_stack([vin, vout]), fmt=" %.8e")


@pytest.mark.parametrize(
    "forward_threshold, reverse_threshold",
    [(0.6, 0.6), (0.45, 0.6), (0.75, 0.6), (0.6, 0.4), (0.6, 0.8)],
)
def test_known_lobes(forward_threshold, reverse_threshold):
    q_low, q_high = expected_sides(forward_threshold, reverse_threshold)
    measured = lobe_sides(*butterfly(forward_threshold, reverse_threshold))
    assert measured == pytest.approx((q_low, q_high), abs=3e-3)
    assert read_snm(*butterfly(forward_threshold, reverse_threshold)) == pytest.approx(
        min(q_low, q_high), abs=3e-3
    )


def test_smaller_lobe_in_either_order():
    # q low lobe the smaller one: 0.35 against 0.5
    assert read_snm(*butterfly(0.45, 0.6)) == pytest.approx(0.35, abs=3e-3)
    # q high lobe the smaller one: 0.45 against 0.6
    assert read_snm(*butterfly(0.75, 0.6)) == pytest.approx(0.45, abs=3e-3)


def test_read_bump_counts():
    # a raised low level narrows the lobe on its side
    measured = read_snm(*butterfly(0.6, 0.6, forward_low=0.25, reverse_low=0.1))
    assert measured == pytest.approx(0.35, abs=3e-3)


def test_mirrored_cell_swaps_lobes():
    q_in, qb_out, qb_in, q_out = butterfly(0.45, 0.6)
    direct = lobe_sides(q_in, qb_out, qb_in, q_out)
    mirrored = lobe_sides(qb_in, q_out, q_in, qb_out)
    assert mirrored == pytest.approx(direct[::-1], abs=1e-9)
    assert direct[0] < direct[1]


def test_monostable_cell_has_no_margin():
    # the reverse low level sits above the forward threshold, so the q low state is lost
    assert read_snm(*butterfly(0.3, 0.6, reverse_low=0.4)) == pytest.approx(0.0, abs=1e-3)


def test_sampling_does_not_matter():
    coarse = read_snm(*butterfly(0.45, 0.6))
    sweep = np.linspace(0.0, VDD, 3001)
    fine = read_snm(sweep, step_inverter(sweep, 0.45, 0.1), sweep, step_inverter(sweep, 0.6, 0.1))
    assert fine == pytest.approx(coarse, abs=3e-3)


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run(
        [sys.executable, "-m", "melwake.snm"],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
        check=False,
    )


def test_script_prints_figure(tmp_path):
    q_in, qb_out, qb_in, q_out = butterfly(0.75, 0.6)
    write_curve(tmp_path / "rsnm_forward.txt", q_in, qb_out)
    write_curve(tmp_path / "rsnm_reverse.txt", qb_in, q_out)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "rsnm_mv"
    assert float(value) == pytest.approx(450.0, abs=3.0)


def test_script_fails_on_missing_file(tmp_path):
    q_in, qb_out, _, _ = butterfly(0.6, 0.6)
    write_curve(tmp_path / "rsnm_forward.txt", q_in, qb_out)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "rsnm_mv" not in result.stdout
    assert "missing" in result.stderr and "rsnm_reverse.txt" in result.stderr


@pytest.mark.parametrize(
    "content",
    ["", "Error: no such vector\n", " 0.0 1.2\n 0.1 nan\n" * 10, " 0.0 1.2 0.5\n" * 20],
)
def test_script_fails_on_garbled_file(tmp_path, content):
    q_in, qb_out, _, _ = butterfly(0.6, 0.6)
    write_curve(tmp_path / "rsnm_forward.txt", q_in, qb_out)
    (tmp_path / "rsnm_reverse.txt").write_text(content)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "rsnm_mv" not in result.stdout
    assert "rsnm_reverse.txt" in result.stderr


def test_script_needs_run_folder(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run(
        [sys.executable, "-m", "melwake.snm"],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
        check=False,
    )
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


def test_curve_columns_keep_their_order(tmp_path):
    sweep = np.linspace(0.0, VDD, 13)
    write_curve(tmp_path / "curve.txt", sweep, VDD - sweep / 2)
    vin, vout = load_curve(str(tmp_path / "curve.txt"))
    assert vin == pytest.approx(sweep) and vout == pytest.approx(VDD - sweep / 2)


@pytest.mark.parametrize(
    "content, message",
    [
        (" 0.0 1.2\n 0.1 1.1\n", "expected at least 10 rows"),
        ("".join(f" {0.1 * (row % 5):.2f} 1.2\n" for row in range(12)), "does not rise"),
        ("".join(f" {0.1 * row:.2f} 1.2\n" for row in range(11)) + " 0.5 1.2\n", "does not rise"),
        (" 0.0 1.2\n 0.1 inf\n" * 10, "not finite"),
    ],
)
def test_short_and_unswept_curves_fail(tmp_path, content, message):
    (tmp_path / "curve.txt").write_text(content)
    with pytest.raises(ButterflyError, match=message):
        load_curve(str(tmp_path / "curve.txt"))


def test_curves_that_do_not_overlap_fail():
    # a forward curve held at VDD over a short sweep lies wholly on one side of the diagonal
    q_in = np.linspace(0.0, 0.1, 11)
    qb_in = np.linspace(0.0, 0.1, 11)
    with pytest.raises(ButterflyError, match="do not overlap"):
        lobe_sides(q_in, np.full(11, VDD), qb_in, np.full(11, VDD))
