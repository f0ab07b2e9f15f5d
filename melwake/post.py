"""Post script of the macro benches: python3 -m melwake.post BENCH

Counts the bit errors of the reads in benches/BENCH.expect and, where the bench has them, the
access times or bitline differentials of the windows in benches/BENCH.windows, WE's rise to its
write window where the bench times its writes, and the outputs that are not low between CLAMP's
release and READY in the benches that wake.
"""

import sys
from pathlib import Path

from melwake import access, band, clamped, latewrite, readback, search, sensing, weband

MEASURES = {"access": access.main, "sensing": sensing.main, "cut_cycle": access.main,
            "restart_band": band.main, "restart_band_fine": band.main,
            "we_band": weband.main, "we_band_fine": weband.main}
# benches whose every WE rise is a write to be timed to its window
WRITES = ("cut_cycle", "we_band", "we_band_fine")
# benches that run a search, one transient a case
SEARCHES = ("restart_search",)
# benches that wake from power-down and must keep Q low until READY
WAKES = ("wake", "retention")


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m melwake.post BENCH", file=sys.stderr)
        return 2
    bench = argv[1]
    if bench in SEARCHES:
        # a search writes one waveform file a case and checks its own reads
        return search.main(["search"])
    expectations = Path("benches") / f"{bench}.expect"
    status = readback.main(["readback", str(expectations)])
    if bench in MEASURES:
        status = MEASURES[bench](["post", str(Path("benches") / f"{bench}.windows")]) or status
    if bench in WRITES:
        status = latewrite.main(["latewrite"]) or status
    if bench in WAKES:
        status = clamped.main(["clamped"]) or status
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
