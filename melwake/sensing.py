"""Bitline differential at sense enable, the smallest over every column and every checked read.

Run as a bench's post script: python3 -m melwake.sensing WINDOWS
"""

import csv
import sys
from pathlib import Path

from melwake.waves import WaveError, crossings, finite, read_table, run_dir, supply, value_at

BITS = 16


def read_windows(path):
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such window file")
    rows = []
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["start_ns", "end_ns"]:
            raise WaveError(f"{path}: header is not start_ns,end_ns")
        for number, row in enumerate(reader, start=2):
            try:
                start, end = finite(row["start_ns"]) * 1e-9, finite(row["end_ns"]) * 1e-9
            except (TypeError, ValueError):
                raise WaveError(f"{path}:{number}: unreadable row {row}") from None
            if end <= start:
                raise WaveError(f"{path}:{number}: the window ends before it starts")
            rows.append((start, end))
    if not rows:
        raise WaveError(f"{path}: no windows")
    return rows


def differentials(table, windows, vdd):
    """The smallest |BL - BLB| over the columns at the first SAE rise in each window."""
    result = []
    for start, end in windows:
        found = crossings(table, "xdut.sae", vdd / 2, after=start, before=end, direction=1)
        if len(found) != 1:
            raise WaveError(f"{len(found)} SAE rises between {start * 1e9:.3f} and "
                            f"{end * 1e9:.3f} ns, where one is expected")
        moment = found[0]
        smallest = min(
            abs(value_at(table, f"xdut.xcol{bit}.bl", moment)
                - value_at(table, f"xdut.xcol{bit}.blb", moment))
            for bit in range(BITS))
        result.append(smallest)
    return result


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m melwake.sensing WINDOWS", file=sys.stderr)
        return 2
    try:
        windows = read_windows(argv[1])
        table = read_table(run_dir() / "waves.txt")
        found = differentials(table, windows, supply())
    except WaveError as error:
        print(f"sensing: {error}", file=sys.stderr)
        return 1
    print(f"bl_diff_mv = {min(found) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
