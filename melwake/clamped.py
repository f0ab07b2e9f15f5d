"""Output bits that are not low between CLAMP's release and READY's rise, in every wake-up.

Run as a bench's post script: python3 -m melwake.clamped
"""

import sys

import numpy as np

from melwake.waves import WaveError, column, crossings, read_table, run_dir, supply

BITS = 16
LOW_SHARE = 0.3


def wake_windows(table, vdd):
    """(CLAMP falls, READY rises) for each rise of READY, with the last CLAMP fall before it."""
    readies = crossings(table, "ready", vdd / 2, direction=1)
    if not readies:
        raise WaveError("READY never rises")
    releases = crossings(table, "xdut.clamp", vdd / 2, direction=-1)
    windows = []
    for ready in readies:
        before = [time for time in releases if time < ready]
        if not before:
            raise WaveError(f"READY rises at {ready * 1e9:.3f} ns with no CLAMP release before it")
        windows.append((before[-1], ready))
    return windows


def early_bits(table, windows, vdd):
    """Bits of Q that rise above the low threshold inside a window, counted once a window."""
    times = table["time"]
    errors = 0
    for start, end in windows:
        inside = (times >= start) & (times <= end)
        if not np.any(inside):
            raise WaveError(f"no sample between {start * 1e9:.3f} and {end * 1e9:.3f} ns")
        for bit in range(BITS):
            if np.max(column(table, f"q{bit}")[inside]) > LOW_SHARE * vdd:
                errors += 1
    return errors


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m melwake.clamped", file=sys.stderr)
        return 2
    try:
        vdd = supply()
        table = read_table(run_dir() / "waves.txt")
        windows = wake_windows(table, vdd)
        errors = early_bits(table, windows, vdd)
    except WaveError as error:
        print(f"clamped: {error}", file=sys.stderr)
        return 1
    print(f"early_q_errors = {errors}")
    print(f"wakes_checked = {len(windows)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
