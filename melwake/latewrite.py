"""WE's rise at the pin to the WLEN rise of the write window it starts.

The predecoded address and the data latches close as WLEN rises, so this time must stay inside
the hold of A and D after WE's rise. Every WE rise of the bench is timed.

Run as part of a bench's post script: python3 -m melwake.latewrite
"""

import sys

from melwake.waves import WaveError, crossings, read_table, run_dir, supply


def write_windows(table, vdd):
    """For each WE rise, the time from it to the WLEN rise before the first WEN rise after it."""
    half = vdd / 2
    rises = crossings(table, "we", half, direction=1)
    if not rises:
        raise WaveError("WE never rises")
    result = []
    for index, rise in enumerate(rises):
        next_rise = rises[index + 1] if index + 1 < len(rises) else None
        enables = crossings(table, "xdut.wen", half, after=rise, before=next_rise, direction=1)
        if not enables:
            raise WaveError(f"no WEN rise after WE rose at {rise * 1e9:.3f} ns")
        windows = crossings(table, "xdut.wlen", half, after=rise, before=enables[0], direction=1)
        if not windows:
            raise WaveError(f"no WLEN rise between WE at {rise * 1e9:.3f} ns and its WEN at "
                            f"{enables[0] * 1e9:.3f} ns")
        result.append(windows[-1] - rise)
    return result


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m melwake.latewrite", file=sys.stderr)
        return 2
    try:
        table = read_table(run_dir() / "waves.txt")
        times = write_windows(table, supply())
    except WaveError as error:
        print(f"latewrite: {error}", file=sys.stderr)
        return 1
    print(f"we_wlen_ns = {max(times) * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
