"""The restart search's cases: each restart's access, bit errors and cycle, and the intervals that
the search left open.

benches/restart_search.sp runs one restart a transient and writes each to caseN_OFFSET.txt,
OFFSET being the restart's offset from band_first in 1/1024 ps. Every case
wakes with word 14 (FFFF) on the address, reads word 7 (0000), moves to word 1 (0000) at
FIRST_NS and restarts to word 14, so that every Q rises in the read. For each case this prints
the restart's delay after the first change (pin to pin at half supply), its cycle (the WLEN rises
and the PRE_N falls after FIRST_NS) and its access: the restart's first address pin at half
supply to the last time any Q is more than 10% of the supply away from its final level. A read
whose Q is not high at the end of the run counts as the whole time from the restart to the end,
at least AFTER_NS, and its low bits count as errors, as do the bits of READY's read of word 14
and of the read of word 7 that do not hold those words just before the next change.

Cases taken in order of offset, an interval whose two ends differ in the cycle or in access by
more than ACCESS_STEP_NS and are FINEST_PS or more apart is open: the search did not halve it to
the end. open_intervals counts them. The offsets come from the file names, since the delay read
at the pins is only good to about 0.1 ps with the run's time steps.

Run as a bench's post script: python3 -m melwake.search
"""

import re
import sys

from melwake.access import BITS, SETTLED_SHARE
from melwake.band import restart_edges
from melwake.waves import WaveError, crossings, read_table, run_dir, supply, value_at, window

FIRST_NS = 46.0
AFTER_NS = 10.0
ACCESS_STEP_NS = 0.3
FINEST_PS = 0.04
UNITS_PER_PS = 1024
CASE_NAME = re.compile(r"^case(\d+)_(\d+)\.txt$")
READ_WORD = 0xFFFF
# the words on Q just before the address leaves them: READY's read of word 14 and word 7
HELD = ((40.0, 0xFFFF), (FIRST_NS, 0x0000))


def case_files(folder):
    """(path, offset in ps) of every case, in the order the search ran them."""
    found = []
    for path in folder.glob("case*.txt"):
        match = CASE_NAME.match(path.name)
        if not match:
            raise WaveError(f"{path}: not named caseN_OFFSET.txt")
        found.append((int(match[1]), path, int(match[2]) / UNITS_PER_PS))
    if not found:
        raise WaveError(f"{folder}: no caseN_OFFSET.txt from the search")
    return [(path, offset) for _, path, offset in sorted(found)]


def word_errors(table, time, word, vdd):
    errors = 0
    for bit in range(BITS):
        high = value_at(table, f"q{bit}", time) > vdd / 2
        errors += high != bool((word >> bit) & 1)
    return errors


def cycle(table, vdd):
    """(WLEN rises, PRE_N falls) after the first change."""
    start = (FIRST_NS - 0.1) * 1e-9
    return (len(crossings(table, "xdut.wlen", vdd / 2, after=start, direction=1)),
            len(crossings(table, "xdut.pre_n", vdd / 2, after=start, direction=-1)))


def measure(table, vdd):
    """(delay, access, hold, errors, cycle) of one case; access None if a Q never settled."""
    end = float(table["time"][-1])
    first = crossings(table, "a1", vdd / 2, after=(FIRST_NS - 0.1) * 1e-9, direction=-1)
    if not first:
        raise WaveError(f"A1 never falls after {FIRST_NS - 0.1} ns")
    rows = window(table, (FIRST_NS + 0.3) * 1e-9, end)
    edge = restart_edges(rows, (FIRST_NS + 0.3) * 1e-9, end, vdd)
    hold = end - edge
    if hold < AFTER_NS * 1e-9 - 1e-12:
        raise WaveError(f"the run ends {hold * 1e9:.4f} ns after the restart at "
                        f"{edge * 1e9:.4f} ns, short of {AFTER_NS} ns")
    errors = sum(word_errors(table, (time - 0.1) * 1e-9, word, vdd) for time, word in HELD)
    errors += word_errors(table, end, READ_WORD, vdd)
    level = (1 - SETTLED_SHARE) * vdd
    latest = edge
    settled = True
    for bit in range(BITS):
        if value_at(table, f"q{bit}", end) < level:
            settled = False
            continue
        found = crossings(rows, f"q{bit}", level, after=edge, before=end)
        if found:
            latest = max(latest, found[-1])
    access = latest - edge if settled else None
    return edge - first[0], access, hold, errors, cycle(table, vdd)


def open_intervals(cases):
    """Neighbouring cases, in order of delay, that differ and are FINEST_PS or more apart."""
    ordered = sorted(cases)
    found = 0
    for (offset_a, time_a, cycle_a), (offset_b, time_b, cycle_b) in zip(ordered, ordered[1:]):
        differ = cycle_a != cycle_b or abs(time_a - time_b) > ACCESS_STEP_NS * 1e-9
        if differ and offset_b - offset_a >= FINEST_PS:
            found += 1
    return found


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m melwake.search", file=sys.stderr)
        return 2
    try:
        vdd = supply()
        results = [(path.name, offset, measure(read_table(path), vdd))
                   for path, offset in case_files(run_dir())]
    except WaveError as error:
        print(f"search: {error}", file=sys.stderr)
        return 1
    times, cases, delays, errors = [], [], [], 0
    for name, offset, (delay, access, hold, wrong, events) in results:
        time = hold if access is None else access
        shown = "not settled" if access is None else f"{access * 1e9:.4f} ns"
        print(f"{name}: offset {offset:.6f} ps, delay {delay * 1e9:.5f} ns, {events[0]} windows, "
              f"{events[1]} precharges, access {shown}, {wrong} bit errors")
        times.append(time)
        cases.append((offset, time, events))
        delays.append(delay)
        errors += wrong
    slowest = max(range(len(times)), key=times.__getitem__)
    print(f"slowest restart: offset {cases[slowest][0]:.6f} ps, delay "
          f"{delays[slowest] * 1e9:.5f} ns")
    print(f"t_access_ns = {max(times) * 1e9:.4f}")
    print(f"t_access_best_ns = {min(times) * 1e9:.4f}")
    print(f"bit_errors = {errors}")
    print(f"open_intervals = {open_intervals(cases)}")
    print(f"restarts = {len(cases)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
