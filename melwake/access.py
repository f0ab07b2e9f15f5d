"""Access time: an address edge at the macro's pins to the last Q bit at 90% of its swing.

Run as a bench's post script: python3 -m melwake.access WINDOWS
"""

import csv
import sys
from pathlib import Path

from melwake.waves import WaveError, crossings, finite, read_table, run_dir, supply, value_at

BITS = 16
ADDRESS_BITS = 4
SETTLED_SHARE = 0.1


def read_windows(path):
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such window file")
    rows = []
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["start_ns", "end_ns", "before", "after"]:
            raise WaveError(f"{path}: header is not start_ns,end_ns,before,after")
        for number, row in enumerate(reader, start=2):
            try:
                start, end = finite(row["start_ns"]) * 1e-9, finite(row["end_ns"]) * 1e-9
                before, after = int(row["before"], 0), int(row["after"], 0)
            except (TypeError, ValueError):
                raise WaveError(f"{path}:{number}: unreadable row {row}") from None
            if end <= start or before == after:
                raise WaveError(f"{path}:{number}: a window must end after it starts and change Q")
            rows.append((start, end, before, after))
    if not rows:
        raise WaveError(f"{path}: no windows")
    return rows


def address_edge(table, start, end, vdd):
    """The earliest address pin crossing of vdd/2 in the window."""
    times = []
    for bit in range(ADDRESS_BITS):
        times += crossings(table, f"a{bit}", vdd / 2, after=start, before=end)
    if not times:
        raise WaveError(f"no address edge between {start * 1e9:.3f} and {end * 1e9:.3f} ns")
    return min(times)


def settled_level(table, bit, start, end, rising, vdd):
    """The edge of Q bit's final 10% band; WaveError if Q is outside it at the window's end."""
    name = f"q{bit}"
    level = (1 - SETTLED_SHARE) * vdd if rising else SETTLED_SHARE * vdd
    final = value_at(table, name, end)
    if rising and final < level or not rising and final > level:
        raise WaveError(f"{name} ends the window at {final:.3f} V, short of {level:.3f} V "
                        f"(window {start * 1e9:.3f} to {end * 1e9:.3f} ns)")
    return level


def settle_time(table, bit, start, end, rising, vdd):
    """When Q bit last enters its final 10% band in the window, checked at the window's end."""
    name = f"q{bit}"
    level = settled_level(table, bit, start, end, rising, vdd)
    found = crossings(table, name, level, after=start, before=end, direction=1 if rising else -1)
    if not found:
        raise WaveError(f"{name} was already settled at {start * 1e9:.3f} ns")
    return found[-1]


def access_times(table, windows, vdd):
    result = []
    for start, end, before, after in windows:
        edge = address_edge(table, start, end, vdd)
        latest = edge
        for bit in range(BITS):
            old, new = (before >> bit) & 1, (after >> bit) & 1
            if old != new:
                latest = max(latest, settle_time(table, bit, edge, end, new == 1, vdd))
        result.append(latest - edge)
    return result


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m melwake.access WINDOWS", file=sys.stderr)
        return 2
    try:
        windows = read_windows(argv[1])
        table = read_table(run_dir() / "waves.txt")
        times = access_times(table, windows, supply())
    except WaveError as error:
        print(f"access: {error}", file=sys.stderr)
        return 1
    print(f"t_access_ns = {max(times) * 1e9:.4f}")
    print(f"t_access_best_ns = {min(times) * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
