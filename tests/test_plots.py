import numpy as np
import pytest
from melwake import plots
from melwake.waves import WaveError


def test_bus_reads_bits_at_half_supply():
    table = {"q0": np.array([0.0, 1.2, 0.7]), "q1": np.array([1.2, 0.5, 0.7])}
    assert list(plots.bus(table, ["q0", "q1"], 1.2)) == [2, 1, 3]


def test_offsets_of_every_sample(tmp_path):
    for sample, value in [(0, "1.5"), (1, "-2.5")]:
        folder = tmp_path / "spec" / "sa_offset" / f"ss_cold_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"trial = 3\noffset_mv = {value}\n")
    assert list(plots.offsets(tmp_path)) == [1.5, -2.5]


def test_a_sample_without_its_figure_fails(tmp_path):
    folder = tmp_path / "spec" / "sa_offset" / "ss_cold_sample_0"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("Error: timestep too small\n")
    with pytest.raises(WaveError, match="no offset_mv"):
        plots.offsets(tmp_path)


def test_no_samples_fails(tmp_path):
    with pytest.raises(WaveError, match="no sample runs"):
        plots.offsets(tmp_path)


def test_the_runs_name_their_commit(tmp_path):
    with pytest.raises(WaveError, match="commit is missing"):
        plots.commit(tmp_path)
    (tmp_path / "commit").write_text("1e63d5f\n")
    assert plots.commit(tmp_path) == "1e63d5f"


def test_a_garbled_offset_fails(tmp_path):
    folder = tmp_path / "spec" / "sa_offset" / "ss_cold_sample_0"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("offset_mv = -1.2.5\n")
    with pytest.raises(WaveError, match="unreadable offset_mv"):
        plots.offsets(tmp_path)
