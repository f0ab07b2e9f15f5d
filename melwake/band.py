"""Access times of the restart band: each restart's address edge to the last Q bit at 90%.

Every window of benches/BENCH.windows holds one restart and ends where the address returns. A
read whose Q has not settled when its window ends counts as the window's length from the restart,
which is a lower bound of its access and at least 6.5 ns, so that a read that never came fails
the access row as well as the bit-error row. The hold from each restart to the return is checked
against BAND_HOLD_NS, since the restart's place depends on a parameter of the run.

Run as part of a bench's post script: python3 -m melwake.band WINDOWS
"""

import sys

from melwake.access import ADDRESS_BITS, BITS, read_windows, settle_time
from melwake.waves import WaveError, crossings, read_table, run_dir, supply

BAND_HOLD_NS = 6.5
# a pin's 100 ps edge through 1 kohm crosses half supply well inside this after the time set
EDGE_GROUP_NS = 0.2


def restart_edges(table, start, end, vdd):
    """The restart's address crossings in the window, which must all fall within one edge."""
    times = []
    for bit in range(ADDRESS_BITS):
        times += crossings(table, f"a{bit}", vdd / 2, after=start, before=end)
    if not times:
        raise WaveError(f"no restart between {start * 1e9:.3f} and {end * 1e9:.3f} ns")
    if max(times) - min(times) > EDGE_GROUP_NS * 1e-9:
        raise WaveError(f"address edges {min(times) * 1e9:.4f} to {max(times) * 1e9:.4f} ns in one "
                        "window: more than one change")
    return min(times)


def held_edge(table, start, end, vdd):
    """The window's one address edge and the time from it to the window's end, which must be at
    least BAND_HOLD_NS."""
    edge = restart_edges(table, start, end, vdd)
    hold = end - edge
    if hold < BAND_HOLD_NS * 1e-9 - 1e-12:
        raise WaveError(f"address edge at {edge * 1e9:.4f} ns leaves {hold * 1e9:.4f} ns before the "
                        f"next change, short of {BAND_HOLD_NS} ns")
    return edge, hold


def band_times(table, windows, vdd):
    """For each window: its restart edge, its access (None if Q never settled) and its hold."""
    result = []
    for start, end, before, after in windows:
        edge, hold = held_edge(table, start, end, vdd)
        latest = edge
        try:
            for bit in range(BITS):
                if (before >> bit) & 1 != (after >> bit) & 1:
                    latest = max(latest, settle_time(table, bit, edge, end, (after >> bit) & 1, vdd))
            access = latest - edge
        except WaveError:
            access = None
        result.append((edge, access, hold))
    return result


def report(argv, name, times_of, what):
    """The post script's body: times every window of the file argv[1] with times_of and prints
    each and the slowest and fastest, an unsettled read counted as its hold."""
    if len(argv) != 2:
        print(f"usage: python3 -m melwake.{name} WINDOWS", file=sys.stderr)
        return 2
    try:
        windows = read_windows(argv[1])
        table = read_table(run_dir() / "waves.txt")
        results = times_of(table, windows, supply())
    except WaveError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    times = [hold if access is None else access for _, access, hold in results]
    for edge, access, _ in results:
        shown = "not settled" if access is None else f"{access * 1e9:.4f} ns"
        print(f"{what} at {edge * 1e9:.4f} ns: {shown}")
    print(f"t_access_ns = {max(times) * 1e9:.4f}")
    print(f"t_access_best_ns = {min(times) * 1e9:.4f}")
    return 0


def main(argv):
    return report(argv, "band", band_times, "restart")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
