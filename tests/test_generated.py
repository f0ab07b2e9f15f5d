import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GENERATOR = os.path.join(ROOT, "cells", "gen")


def committed(name):
    with open(os.path.join(ROOT, "cells", f"{name}.spice")) as handle:
        return handle.read()


@pytest.mark.parametrize("name", ["rowdec", "header", "dout"])
def test_block_matches_generator(name):
    result = subprocess.run([sys.executable, f"{name}.py"], cwd=GENERATOR, capture_output=True,
                            text=True, check=True)
    assert result.stdout == committed(name), f"cells/{name}.spice differs from its generator"


def test_control_matches_generator(tmp_path):
    subprocess.run([sys.executable, os.path.join(GENERATOR, "control.py"), str(tmp_path)],
                   check=True)
    for name in ("atd", "timing"):
        assert (tmp_path / f"{name}.spice").read_text() == committed(name), \
            f"cells/{name}.spice differs from its generator"


def test_top_level_matches_generator(tmp_path):
    target = tmp_path / "melwake.spice"
    subprocess.run([sys.executable, os.path.join(ROOT, "cells", "gen_melwake.py"), str(target)],
                   check=True)
    assert target.read_text() == committed("melwake")


def test_macro_benches_match_generator(tmp_path):
    subprocess.run([sys.executable, os.path.join(ROOT, "benches", "gen_benches.py"), str(tmp_path)],
                   check=True)
    written = sorted(path.name for path in tmp_path.iterdir())
    assert written, "the bench generator wrote nothing"
    for name in written:
        with open(os.path.join(ROOT, "benches", name)) as handle:
            assert (tmp_path / name).read_text() == handle.read(), \
                f"benches/{name} differs from its generator"
