import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))


def write_table(path, columns):
    """Writes columns (name -> array, 'time' first) as ngspice's wrdata does with wr_vecnames."""
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    header = " ".join(name if name == "time" else f"v({name})" for name in names)
    lines = [header] + [" ".join(f"{value:.8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def ramp(times, start, end, low, high, edge=0.1e-9):
    """A signal that moves from low to high (or back) with a linear edge starting at start."""
    values = np.full_like(times, low)
    rising = (times >= start) & (times < start + edge)
    values[rising] = low + (high - low) * (times[rising] - start) / edge
    values[times >= start + edge] = high
    if end is not None:
        falling = (times >= end) & (times < end + edge)
        values[falling] = high + (low - high) * (times[falling] - end) / edge
        values[times >= end + edge] = low
    return values


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.delenv("SIGNOFF_INVERSE", raising=False)
    return tmp_path
