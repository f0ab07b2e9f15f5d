"""Bit errors of the reads that a macro bench checks.

Run as a bench's post script: python3 -m melwake.readback EXPECTATIONS
"""

import csv
import os
import sys
from pathlib import Path

from melwake.waves import WaveError, finite, read_table, run_dir, supply, value_at

BITS = 16
HIGH_SHARE = 0.7
LOW_SHARE = 0.3


def read_expectations(path):
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such expectation file")
    rows = []
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["label", "time_ns", "word", "flip"]:
            raise WaveError(f"{path}: header is not label,time_ns,word,flip")
        for number, row in enumerate(reader, start=2):
            try:
                rows.append((row["label"], finite(row["time_ns"]) * 1e-9,
                             int(row["word"], 0), int(row["flip"])))
            except (TypeError, ValueError):
                raise WaveError(f"{path}:{number}: unreadable row {row}") from None
            if not row["label"] or not 0 <= rows[-1][2] <= 0xFFFF or rows[-1][3] not in (0, 1):
                raise WaveError(f"{path}:{number}: bad label, word or flip in {row}")
    if not rows:
        raise WaveError(f"{path}: no checks")
    return rows


def inverse_setting(rows):
    if not any(flip for _, _, _, flip in rows):
        return 0
    text = os.environ.get("SIGNOFF_INVERSE")
    if text is None:
        raise WaveError("the checks depend on the inverse parameter, but SIGNOFF_INVERSE is not set")
    try:
        value = finite(text)
    except ValueError:
        raise WaveError(f"SIGNOFF_INVERSE is not a number: {text!r}") from None
    if value not in (0.0, 1.0):
        raise WaveError(f"SIGNOFF_INVERSE must be 0 or 1, not {text}")
    return int(value)


def word_errors(table, time, expected, vdd):
    """Bits of Q at time that differ from expected; a level between the thresholds is an error."""
    errors = 0
    for bit in range(BITS):
        level = value_at(table, f"q{bit}", time)
        want = (expected >> bit) & 1
        if level >= HIGH_SHARE * vdd:
            got = 1
        elif level <= LOW_SHARE * vdd:
            got = 0
        else:
            got = None
        if got != want:
            errors += 1
    return errors


def count_errors(table, rows, vdd, inverse):
    totals = {}
    for label, time, word, flip in rows:
        expected = word ^ 0xFFFF if flip and inverse else word
        totals[label] = totals.get(label, 0) + word_errors(table, time, expected, vdd)
    return totals


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m melwake.readback EXPECTATIONS", file=sys.stderr)
        return 2
    try:
        rows = read_expectations(argv[1])
        inverse = inverse_setting(rows)
        table = read_table(run_dir() / "waves.txt")
        totals = count_errors(table, rows, supply(), inverse)
    except WaveError as error:
        print(f"readback: {error}", file=sys.stderr)
        return 1
    for label, errors in totals.items():
        print(f"{label} = {errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
