"""The datasheet's table of figures, by corner, from the run folders of a sign-off run.

Usage: python3 -m melwake.figtable SPEC_DIR

SPEC_DIR is build/signoff/melwake/spec after `signoff run signoff/melwake.toml`. Every figure in
FIGURES must be found in each corner's run of its bench, or the script stops with an error. A
corner's run is the folder named after the corner, or else its one folder of a parameter that its
rows set for that corner alone (such as the restart band's band_first), at the corner's own
temperature. A band split into runs (the WE band's we_part, the restart search's search_part)
gives the largest figure of its runs.
"""

import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.MULTILINE)
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_hot", "fs_cold"]
# parameters that split one place of a band into runs
PARTS = re.compile(r"_(we_part|search_part)_[0-9.]+$")

# bench, figure, what it is, unit, source, digits
FIGURES = [
    ("access", "t_access_ns", "Access, address to the last Q at 90%", "ns", "extracted column", 2),
    ("cut_cycle", "t_access_ns", "Access after a late write or a restart, last address change to Q",
     "ns", "extracted column", 2),
    ("cut_cycle", "we_wlen_ns", "WE rising to its write window, where A and D are latched", "ns",
     "extracted column", 2),
    ("restart_band", "t_access_ns", "Access after a restart that meets the first window as it "
     "opens, restart to Q", "ns", "extracted column", 2),
    ("restart_search", "t_access_ns", "Access after a restart searched to where the cycle changes, "
     "restart to Q", "ns", "extracted column", 2),
    ("we_band", "t_access_ns", "Access around writes whose WE pulse meets the read window as it "
     "opens, address to Q", "ns", "extracted column", 2),
    ("we_band", "we_wlen_ns", "WE rising to its write window, WE meeting the read window as it "
     "opens", "ns", "extracted column", 2),
    ("wake", "ready_ns", "Wake-up, PD falling to READY", "ns", "extracted column", 2),
    ("wake", "ready_access_ns", "First read, READY to the last Q at 90%", "ns", "extracted column",
     2),
    ("wake", "vvdd_at_ready_v", "VVDD when READY rises", "V", "extracted column", 3),
    ("wake", "inrush_peak_ma", "Peak current from VDDH in the wake-up", "mA", "extracted column", 2),
    ("function", "bit_errors", "Function, bit errors", "", "extracted column", 0),
    ("wake", "first_read_errors", "First read after READY, bit errors", "", "extracted column", 0),
    ("sensing", "bl_diff_mv", "Smallest bitline split at SAE", "mV", "extracted column", 0),
    ("rsnm", "rsnm_mv", "Read margin of the bitcell", "mV", "schematic", 1),
    ("sleep", "i_sleep_ua", "Sleep current, all supplies", "uA", "extracted column", 4),
    ("sleep", "array_ua", "Sleep current from VDDA (array)", "uA", "extracted column", 4),
    ("sleep", "header_ua", "Sleep current from VDDH (header)", "uA", "extracted column", 4),
    ("sleep", "logic_ua", "Sleep current from VDDL (always-on logic)", "uA", "extracted column", 4),
    ("sleep", "vvdd_sleep_mv", "VVDD in power-down", "mV", "extracted column", 1),
    ("energy", "e_read_pj", "Energy per read", "pJ", "extracted column", 3),
]


class TableError(Exception):
    pass


def figures_of(folder):
    found = {}
    for name in ("run.log", "post.log"):
        path = folder / name
        if path.is_file():
            for key, value in FIGURE.findall(path.read_text(errors="replace")):
                try:
                    found[key] = float(value)
                except ValueError:
                    raise TableError(f"{path}: unreadable {key} = {value}") from None
    return found


def collect(spec_dir):
    spec_dir = Path(spec_dir)
    if not spec_dir.is_dir():
        raise TableError(f"{spec_dir}: no such folder")
    values = {}
    for bench, figure, *_ in FIGURES:
        bench_dir = spec_dir / bench
        if not bench_dir.is_dir():
            raise TableError(f"{bench_dir}: the bench did not run")
        for corner in CORNERS:
            folders = corner_folders(bench_dir, corner)
            for folder in folders:
                found = figures_of(folder)
                if figure not in found:
                    raise TableError(f"{folder}: no {figure} in its logs")
                key = (bench, figure, corner)
                values[key] = max(values.get(key, found[figure]), found[figure])
        if not any((bench, figure, corner) in values for corner in CORNERS):
            raise TableError(f"{bench_dir}: no corner folder holds {figure}")
    return values


def corner_folders(bench_dir, corner):
    """The corner's run of a bench, or the runs of its one place split into parts; none if the
    bench did not run at the corner."""
    folder = bench_dir / corner
    if folder.is_dir():
        return [folder]
    others = [path for path in sorted(bench_dir.glob(f"{corner}_*"))
              if path.is_dir() and "_temp_" not in path.name]
    places = {PARTS.sub("", path.name) for path in others}
    if len(places) > 1:
        raise TableError(f"{bench_dir}: {len(others)} runs at {corner}: "
                         + ", ".join(path.name for path in others))
    return others


def cell(value, digits):
    if value is None:
        return ""
    return f"{value:.{digits}f}"


def table(values):
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Figure",
        "     - Unit",
        "     - Source",
    ] + [f"     - {corner}" for corner in CORNERS]
    for bench, figure, about, unit, source, digits in FIGURES:
        lines += [f"   * - {about} (``{bench}.{figure}``)", f"     - {unit}", f"     - {source}"]
        lines += [f"     - {cell(values.get((bench, figure, corner)), digits)}"
                  for corner in CORNERS]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        sys.exit(__doc__)
    try:
        print(table(collect(argv[1])))
    except TableError as error:
        sys.exit(f"figtable: {error}")


if __name__ == "__main__":
    main(sys.argv)
