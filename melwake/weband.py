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

from melwake.access import BITS, SETTLED_SHARE, read_windows
from melwake.band import BAND_HOLD_NS, restart_edges
from melwake.waves import WaveError, crossings, read_table, run_dir, supply, value_at


def final_settle(table, bit, edge, end, high, vdd):
    """When Q bit last enters the band around its final level after the edge; the edge if it
    was there already and never left. WaveError if it is outside the band at the window's end."""
    name = f"q{bit}"
    level = (1 - SETTLED_SHARE) * vdd if high else SETTLED_SHARE * vdd
    final = value_at(table, name, end)
    if high and final < level or not high and final > level:
        raise WaveError(f"{name} ends the window at {final:.3f} V, short of {level:.3f} V "
                        f"(window from {edge * 1e9:.3f} to {end * 1e9:.3f} ns)")
    found = crossings(table, name, level, after=edge, before=end)
    return found[-1] if found else edge


def read_times(table, windows, vdd):
    """For each window: its address edge, its access (None if Q never settled) and its hold."""
    result = []
    for start, end, _, after in windows:
        edge = restart_edges(table, start, end, vdd)
        hold = end - edge
        if hold < BAND_HOLD_NS * 1e-9 - 1e-12:
            raise WaveError(f"address edge at {edge * 1e9:.4f} ns leaves {hold * 1e9:.4f} ns before "
                            f"the next change, short of {BAND_HOLD_NS} ns")
        try:
            latest = max(final_settle(table, bit, edge, end, (after >> bit) & 1, vdd)
                         for bit in range(BITS))
            access = latest - edge
        except WaveError:
            access = None
        result.append((edge, access, hold))
    return result


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m melwake.weband WINDOWS", file=sys.stderr)
        return 2
    try:
        windows = read_windows(argv[1])
        table = read_table(run_dir() / "waves.txt")
        results = read_times(table, windows, supply())
    except WaveError as error:
        print(f"weband: {error}", file=sys.stderr)
        return 1
    times = [hold if access is None else access for _, access, hold in results]
    for edge, access, _ in results:
        shown = "not settled" if access is None else f"{access * 1e9:.4f} ns"
        print(f"read at {edge * 1e9:.4f} ns: {shown}")
    print(f"t_access_ns = {max(times) * 1e9:.4f}")
    print(f"t_access_best_ns = {min(times) * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
