import pytest
from melwake import figtable


def fill(tmp_path, skip=None):
    for bench, figure, *_ in figtable.FIGURES:
        for corner in ("tt", "ss_cold"):
            folder = tmp_path / bench / corner
            folder.mkdir(parents=True, exist_ok=True)
            if (bench, figure, corner) == skip:
                continue
            with (folder / "post.log").open("a") as log:
                log.write(f"{figure} = 1.25\n")


def test_figures_by_corner(tmp_path):
    fill(tmp_path)
    (tmp_path / "access" / "tt" / "post.log").write_text("other = 3\nt_access_ns = 2.6789\n")
    values = figtable.collect(tmp_path)
    assert values[("access", "t_access_ns", "tt")] == pytest.approx(2.6789)
    assert ("access", "t_access_ns", "ff_hot") not in values
    text = figtable.table(values)
    assert "   * - Access, address to the last Q at 90% (``access.t_access_ns``)" in text
    assert "     - 2.68" in text


def test_a_missing_figure_fails(tmp_path):
    fill(tmp_path, skip=("energy", "e_read_pj", "ss_cold"))
    with pytest.raises(figtable.TableError, match="no e_read_pj"):
        figtable.collect(tmp_path)


def test_a_bench_that_did_not_run_fails(tmp_path):
    fill(tmp_path)
    for corner in ("tt", "ss_cold"):
        for log in (tmp_path / "sleep" / corner).iterdir():
            log.unlink()
        (tmp_path / "sleep" / corner).rmdir()
    (tmp_path / "sleep").rmdir()
    with pytest.raises(figtable.TableError, match="did not run"):
        figtable.collect(tmp_path)


def test_a_garbled_figure_fails(tmp_path):
    fill(tmp_path)
    (tmp_path / "access" / "tt" / "post.log").write_text("t_access_ns = 2.6x8\n")
    with pytest.raises(figtable.TableError, match="no t_access_ns"):
        figtable.collect(tmp_path)


def test_an_unreadable_number_fails(tmp_path):
    fill(tmp_path)
    (tmp_path / "access" / "tt" / "post.log").write_text("t_access_ns = 2.6.8\n")
    with pytest.raises(figtable.TableError, match="unreadable t_access_ns"):
        figtable.collect(tmp_path)


def test_a_corner_run_under_its_own_parameter(tmp_path):
    fill(tmp_path)
    band = tmp_path / "restart_band"
    for name in ("tt", "ss_cold"):
        for log in (band / name).iterdir():
            log.unlink()
        (band / name).rmdir()
    for name, value in (("tt_band_first_0.901", 3.25), ("ss_cold_band_first_1.201", 5.5),
                        ("ss_cold_band_first_1.529_temp_125", 5.75)):
        (band / name).mkdir()
        (band / name / "post.log").write_text(f"t_access_ns = {value}\n")
    values = figtable.collect(tmp_path)
    assert values[("restart_band", "t_access_ns", "tt")] == pytest.approx(3.25)
    # the run at another temperature is not the corner's own
    assert values[("restart_band", "t_access_ns", "ss_cold")] == pytest.approx(5.5)


def test_two_runs_of_one_corner_fail(tmp_path):
    fill(tmp_path)
    band = tmp_path / "restart_band"
    for log in (band / "tt").iterdir():
        log.unlink()
    (band / "tt").rmdir()
    for name in ("tt_band_first_0.9", "tt_band_first_1.0"):
        (band / name).mkdir()
        (band / name / "post.log").write_text("t_access_ns = 3\n")
    with pytest.raises(figtable.TableError, match="2 runs at tt"):
        figtable.collect(tmp_path)


def test_the_parts_of_one_place_give_their_largest_figure(tmp_path):
    fill(tmp_path)
    search = tmp_path / "restart_search"
    for log in (search / "ss_cold").iterdir():
        log.unlink()
    (search / "ss_cold").rmdir()
    for part, value in enumerate((4.06, 5.91, 5.47, 3.2)):
        folder = search / f"ss_cold_band_first_1.213_search_part_{part}.0"
        folder.mkdir()
        (folder / "post.log").write_text(f"t_access_ns = {value}\n")
    values = figtable.collect(tmp_path)
    assert values[("restart_search", "t_access_ns", "ss_cold")] == pytest.approx(5.91)
