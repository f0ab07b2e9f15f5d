"""The datasheet's plots, drawn from the runs that `make plots` leaves in build/plots.

Usage: python3 -m melwake.plots RUNS DOC

RUNS holds the output folders of `signoff sim` (wake_tt, sensing_ss_cold, sa_offset); DOC is where
the PNG files go. Each plot names the run it comes from: bench, corner, commit and the date of the
run's log.
"""

import datetime
import re
import sys
from pathlib import Path

import numpy as np

from melwake.waves import WaveError, read_table

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

BITS = 16
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


def commit(runs):
    """The commit that `make plots` recorded when it started the runs."""
    path = Path(runs) / "commit"
    if not path.is_file():
        raise WaveError(f"{path} is missing; run `make plots`")
    return path.read_text().strip()


def run_folder(runs, folder, bench, corner):
    path = Path(runs) / folder / "spec" / bench / corner
    if not (path / "waves.txt").is_file():
        raise WaveError(f"{path}/waves.txt is missing; run `make plots`")
    return path


def stamp(runs, path, bench, corner, source):
    when = datetime.datetime.fromtimestamp((path / "run.log").stat().st_mtime,
                                           datetime.timezone.utc)
    return (f"{bench} bench, {corner}, {source}, commit {commit(runs)}, "
            f"run {when:%Y-%m-%d %H:%M} UTC")


def bus(table, names, vdd):
    bits = np.stack([table[name] > vdd / 2 for name in names])
    weights = (1 << np.arange(len(names)))[:, None]
    return (bits * weights).sum(axis=0)


def draw_bus(axis, time, word, digits, vdd):
    changes = np.flatnonzero(np.diff(word)) + 1
    starts = np.concatenate(([0], changes))
    ends = np.concatenate((changes, [len(word) - 1]))
    for start, end in zip(starts, ends):
        left, right = time[start], time[end]
        if right - left < 0.05:
            continue
        axis.fill_between([left, right], 0.1 * vdd, 0.9 * vdd, color="#e8eef7",
                          edgecolor="#36c", linewidth=0.8)
        if right - left > 1.2:
            axis.text((left + right) / 2, vdd / 2, f"{word[start]:0{digits}X}",
                      ha="center", va="center", fontsize=7)


def wake_plot(runs, doc):
    path = run_folder(runs, "wake_tt", "wake", "tt")
    table = read_table(path / "waves.txt")
    time = table["time"] * 1e9
    vdd = float(table["vdda"][0])
    shown = time <= 45.0
    rows = [
        ("PD", "pd"), ("WCLK", "wclk"),
        ("EN0", "xdut.en0"), ("EN1", "xdut.en1"), ("EN2", "xdut.en2"), ("EN3", "xdut.en3"),
        ("VVDD", "xdut.vvdd"), ("CLAMP", "xdut.clamp"), ("READY", "ready"),
    ]
    figure, axes = plt.subplots(len(rows) + 2, 1, sharex=True, figsize=(8, 7.5))
    for axis, (label, name) in zip(axes, rows):
        axis.plot(time[shown], table[name][shown], color="#c33" if label == "VVDD" else "#222",
                  linewidth=0.8)
        axis.set_ylabel(label, rotation=0, ha="right", va="center", fontsize=8)
    address = bus(table, [f"a{bit}" for bit in range(4)], vdd)
    word = bus(table, [f"q{bit}" for bit in range(BITS)], vdd)
    draw_bus(axes[-2], time[shown], address[shown], 1, vdd)
    draw_bus(axes[-1], time[shown], word[shown], 4, vdd)
    axes[-2].set_ylabel("A", rotation=0, ha="right", va="center", fontsize=8)
    axes[-1].set_ylabel("Q", rotation=0, ha="right", va="center", fontsize=8)
    for axis in axes:
        axis.set_yticks([])
        axis.set_ylim(-0.1 * vdd, 1.15 * vdd)
        for side in ("top", "right", "left"):
            axis.spines[side].set_visible(False)
    axes[-1].set_xlabel("time (ns)")
    figure.suptitle("Wake-up from a collapsed rail, PD to READY and the first read", fontsize=10)
    figure.text(0.5, 0.01, stamp(runs, path, "wake", "tt", "transistors with the extracted column"),
                ha="center", fontsize=7)
    figure.tight_layout(rect=(0, 0.02, 1, 0.97))
    figure.savefig(Path(doc) / "wake_diagram.png", dpi=90)
    plt.close(figure)


def read_plot(runs, doc):
    path = run_folder(runs, "sensing_ss_cold", "sensing", "ss_cold")
    table = read_table(path / "waves.txt")
    time = table["time"] * 1e9
    shown = (time >= 39.5) & (time <= 46.0)
    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(8, 6))
    axes[0].plot(time[shown], table["a0"][shown], label="A0", color="#222")
    axes[1].plot(time[shown], table["xdut.wl0"][shown], label="WL0", color="#888")
    axes[1].plot(time[shown], table["xdut.wl1"][shown], label="WL1", color="#c33")
    axes[1].plot(time[shown], table["xdut.sae"][shown], label="SAE", color="#36c")
    axes[2].plot(time[shown], table["xdut.xcol0.bl"][shown], label="BL, column 0", color="#c33")
    axes[2].plot(time[shown], table["xdut.xcol0.blb"][shown], label="BLB, column 0", color="#36c")
    axes[3].plot(time[shown], table["q0"][shown], label="Q0", color="#222")
    axes[3].plot(time[shown], table["q15"][shown], label="Q15", color="#888")
    for axis in axes:
        axis.set_ylabel("V")
        axis.legend(loc="right", fontsize=7, frameon=False)
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time (ns)")
    figure.suptitle("Read of word 1 after word 0 at ss_cold: A0 rises at 40 ns", fontsize=10)
    figure.text(0.5, 0.01, stamp(runs, path, "sensing", "ss_cold",
                                 "transistors with the extracted column"),
                ha="center", fontsize=7)
    figure.tight_layout(rect=(0, 0.02, 1, 0.97))
    figure.savefig(Path(doc) / "read_ss_cold.png", dpi=90)
    plt.close(figure)


def offsets(folder):
    values = []
    for log in sorted(Path(folder).glob("spec/sa_offset/ss_cold_sample_*/run.log")):
        found = dict(FIGURE.findall(log.read_text(errors="replace")))
        if "offset_mv" not in found:
            raise WaveError(f"{log}: no offset_mv")
        try:
            values.append(float(found["offset_mv"]))
        except ValueError:
            raise WaveError(f"{log}: unreadable offset_mv {found['offset_mv']!r}") from None
    if not values:
        raise WaveError(f"{folder}: no sample runs of sa_offset")
    return np.array(values)


def offset_plot(runs, doc):
    folder = Path(runs) / "sa_offset"
    values = offsets(folder)
    figure, axis = plt.subplots(figsize=(6, 3.5))
    axis.hist(values, bins=12, color="#9ab", edgecolor="#345")
    axis.set_xlabel("input offset (mV)")
    axis.set_ylabel("samples")
    axis.set_title(f"Sense amplifier offset, {len(values)} fixed-seed samples at ss_cold\n"
                   f"mean {values.mean():.2f} mV, sigma {values.std(ddof=1):.2f} mV", fontsize=9)
    first = next(folder.glob("spec/sa_offset/ss_cold_sample_*"))
    figure.text(0.5, 0.01, stamp(runs, first, "sa_offset", "ss_cold", "schematic"), ha="center",
                fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(Path(doc) / "sa_offset_ss_cold.png", dpi=90)
    plt.close(figure)


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    runs, doc = argv[1], argv[2]
    try:
        wake_plot(runs, doc)
        read_plot(runs, doc)
        offset_plot(runs, doc)
    except (WaveError, KeyError, OSError) as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main(sys.argv)
