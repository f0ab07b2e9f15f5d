"""Access times of the WE band: each read's address edge to the last time any Q bit is more than
10% of the supply away from its final level.

Every window of benches/BENCH.windows holds one address change: the change at the hold after a
write, the read-back of the written word, or the return to the settling word. Q before the read
at the hold is not known, since the write's own cycle may or may not have read the written word
before WE's pulse cut it, so a bit counts from the edge until it last enters the band around the
level that the window's word gives it, and a bit that was there at the edge and never left counts
as the edge. A read whose Q is outside that band when its window ends counts as the window's
length from the edge, which the post holds at 6.5 ns or more, so that a read that never came
fails the access row as well as the bit-error row.

Run as part of a bench's post script: python3 -m melwake.weband WINDOWS
"""

import sys

from melwake.access import BITS, settled_level
from melwake.band import held_edge, report
from melwake.waves import WaveError, crossings, window


def final_settle(table, bit, edge, end, high, vdd):
    """When Q bit last enters the band around its final level after the edge; the edge if it
    was there already and never left. WaveError if it is outside the band at the window's end."""
    level = settled_level(table, bit, edge, end, high, vdd)
    found = crossings(table, f"q{bit}", level, after=edge, before=end)
    return found[-1] if found else edge


def read_times(table, windows, vdd):
    """For each window: its address edge, its access (None if Q never settled) and its hold."""
    result = []
    for start, end, _, after in windows:
        rows = window(table, start, end)
        edge, hold = held_edge(rows, start, end, vdd)
        try:
            latest = max(final_settle(rows, bit, edge, end, (after >> bit) & 1, vdd)
                         for bit in range(BITS))
            access = latest - edge
        except WaveError:
            access = None
        result.append((edge, access, hold))
    return result


def main(argv):
    return report(argv, "weband", read_times, "read")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
