"""Bitline split at sense enable, signed in the direction of the stored bit, and the time from
the wordline to a split of the bench's target, the worst over every column and checked read.

Run as a bench's post script: python3 -m melwake.sensing WINDOWS
"""

import csv
import sys
from pathlib import Path

import numpy as np

from melwake.waves import WaveError, column, crossings, finite, read_table, run_dir, supply

BITS = 16
WORDS = 16
HEADER = ["start_ns", "end_ns", "word", "wordline", "target_mv"]


def read_windows(path):
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such window file")
    rows = []
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != HEADER:
            raise WaveError(f"{path}: header is not {','.join(HEADER)}")
        for number, row in enumerate(reader, start=2):
            try:
                start, end = finite(row["start_ns"]) * 1e-9, finite(row["end_ns"]) * 1e-9
                word, wordline = int(row["word"], 0), int(row["wordline"])
                target = finite(row["target_mv"]) * 1e-3
            except (TypeError, ValueError):
                raise WaveError(f"{path}:{number}: unreadable row {row}") from None
            if end <= start:
                raise WaveError(f"{path}:{number}: the window ends before it starts")
            if not 0 <= word <= 0xFFFF or not 0 <= wordline < WORDS or target <= 0:
                raise WaveError(f"{path}:{number}: bad word, wordline or target in {row}")
            rows.append((start, end, word, wordline, target))
    if not rows:
        raise WaveError(f"{path}: no windows")
    return rows


def signed_split(table, bit, stored):
    """BL - BLB for a stored 1, BLB - BL for a stored 0: positive when the right line falls."""
    split = column(table, f"xdut.xcol{bit}.bl") - column(table, f"xdut.xcol{bit}.blb")
    return split if stored else -split


def window_figures(table, window, vdd):
    """(the smallest signed split at SAE's rise, wordline at half swing to the target split)."""
    start, end, word, wordline, target = window
    found = crossings(table, "xdut.sae", vdd / 2, after=start, before=end, direction=1)
    if len(found) != 1:
        raise WaveError(f"{len(found)} SAE rises between {start * 1e9:.3f} and "
                        f"{end * 1e9:.3f} ns, where one is expected")
    sense = found[0]
    rises = crossings(table, f"xdut.wl{wordline}", vdd / 2, after=start, before=sense,
                      direction=1)
    if len(rises) != 1:
        raise WaveError(f"wordline {wordline} rises {len(rises)} times between "
                        f"{start * 1e9:.3f} ns and SAE, where once is expected")
    splits = np.array([signed_split(table, bit, (word >> bit) & 1) for bit in range(BITS)])
    worst = np.min(splits, axis=0)
    at_sense = float(np.interp(sense, table["time"], worst))
    reached = crossings({"time": table["time"], "worst": worst}, "worst", target,
                        after=rises[0], before=end, direction=1)
    if not reached:
        raise WaveError(f"the split never reaches {target * 1e3:.1f} mV after wordline "
                        f"{wordline} rises at {rises[0] * 1e9:.3f} ns")
    return at_sense, reached[0] - rises[0]


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m melwake.sensing WINDOWS", file=sys.stderr)
        return 2
    try:
        windows = read_windows(argv[1])
        table = read_table(run_dir() / "waves.txt")
        vdd = supply()
        found = [window_figures(table, window, vdd) for window in windows]
    except WaveError as error:
        print(f"sensing: {error}", file=sys.stderr)
        return 1
    print(f"bl_diff_mv = {min(split for split, _ in found) * 1e3:.2f}")
    print(f"ready_bl_diff_mv = {found[0][0] * 1e3:.2f}")
    print(f"split_time_ns = {max(time for _, time in found) * 1e9:.4f}")
    print(f"split_target_mv = {windows[0][4] * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
