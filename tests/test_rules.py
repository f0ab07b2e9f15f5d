import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from layout import rules

ROOT = Path(__file__).resolve().parents[1]

ACTIV, NSD_BLOCK, PSD, NWELL, IND = (1, 0), (7, 21), (14, 0), (31, 0), (27, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)

# an N+ area with a tie beside it, 1 um at the farthest, for layouts that test the metal
DEVICE = {ACTIV: [(-20, -10, -18, -9)], PSD: [(-19, -10, -18, -9)]}


def write_gds(path, shapes, cell="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for (number, datatype), boxes in shapes.items():
        index = layout.layer(number, datatype)
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def merge(*groups):
    shapes = {}
    for group in groups:
        for layer, boxes in group.items():
            shapes.setdefault(layer, []).extend(boxes)
    return shapes


def measure(tmp_path, shapes, capsys):
    status = rules.main(["rules.py", str(write_gds(tmp_path / "case.gds", shapes))])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return status, figures, captured


def tie(x1, y1, x2, y2):
    return {ACTIV: [(x1, y1, x2, y2)], PSD: [(x1, y1, x2, y2)], METAL1: [(x1, y1, x2, y2)]}


def nplus(x1, y1, x2, y2):
    return {ACTIV: [(x1, y1, x2, y2)]}


# LU.b

def test_nplus_within_reach_of_a_tie(tmp_path, capsys):
    status, figures, _ = measure(tmp_path, merge(tie(0, 0, 1, 10), nplus(11, 0, 16, 10)), capsys)
    assert status == 0
    assert figures["lu_b_worst_um"] == 15


def test_far_side_of_an_nplus_area_counts(tmp_path, capsys):
    # the near edge is 20 um from the tie, the far edge 25 um
    status, figures, captured = measure(tmp_path, merge(tie(0, 0, 1, 10), nplus(21, 0, 26, 10)),
                                        capsys)
    assert status == 0
    assert figures["lu_b_worst_um"] == 25
    assert "farthest N+ point near (26, " in captured.out


def test_distance_is_euclidean(tmp_path, capsys):
    # the far corner is 3 um across and 4 um up from the tie's corner
    status, figures, _ = measure(tmp_path, merge(tie(0, 0, 1, 1), nplus(2, 2, 4, 5)), capsys)
    assert figures["lu_b_worst_um"] == 5


@pytest.mark.parametrize("box, distance", [
    ((6, 6, 7, 7), "2.828"),  # from (7, 7) to the edge x + y = 10
    ((12, -1, 13, 0), "3.162"),  # from (13, -1) to the acute corner (10, 0)
])
def test_distance_to_a_slanted_tie(tmp_path, capsys, box, distance):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    triangle = db.DPolygon([db.DPoint(0, 0), db.DPoint(10, 0), db.DPoint(0, 10)])
    for layer in (ACTIV, PSD, METAL1):
        top.shapes(layout.layer(*layer)).insert(triangle)
    top.shapes(layout.layer(*ACTIV)).insert(db.DBox(*box))
    path = tmp_path / "slanted.gds"
    layout.write(str(path))
    assert rules.main(["rules.py", str(path)]) == 0
    assert f"lu_b_worst_um = {distance}\n" in capsys.readouterr().out


def test_farthest_point_inside_an_area(tmp_path, capsys):
    # a ring of ties around a square N+ area: the centre is 18 um from the ring, every
    # point of its outline at most 0.5 um
    ring = tie(0, 0, 40, 2)
    for boxes in (tie(0, 38, 40, 40), tie(0, 0, 2, 40), tie(38, 0, 40, 40)):
        ring = merge(ring, boxes)
    status, figures, _ = measure(tmp_path, merge(ring, nplus(2.5, 2.5, 37.5, 37.5)), capsys)
    assert figures["lu_b_worst_um"] == 18


@pytest.mark.parametrize("near_first", [True, False])
def test_worst_of_two_nplus_areas(tmp_path, capsys, near_first):
    near, far = nplus(5, 0, 12, 1), nplus(-17, 0, -10, 1)
    pair = (near, far) if near_first else (far, near)
    status, figures, _ = measure(tmp_path, merge(tie(0, 0, 1, 1), *pair), capsys)
    assert figures["lu_b_worst_um"] == 17


def test_wells_decide_what_is_nplus_and_what_ties(tmp_path, capsys):
    # a P+ area in the well is no tie, and an N+ area in it (a well tie) is not measured
    shapes = merge(tie(0, 0, 1, 1), nplus(5, 0, 6, 1), tie(7, 0, 8, 1), nplus(40, 0, 41, 1),
                   {NWELL: [(6.5, -1, 42, 2)]})
    status, figures, _ = measure(tmp_path, shapes, capsys)
    assert figures["lu_b_worst_um"] == 5


def test_nsd_block_is_not_nplus(tmp_path, capsys):
    shapes = merge(tie(0, 0, 1, 1), nplus(5, 0, 6, 1), nplus(30, 0, 31, 1),
                   {NSD_BLOCK: [(29, -1, 32, 2)]})
    status, figures, _ = measure(tmp_path, shapes, capsys)
    assert figures["lu_b_worst_um"] == 5


def test_no_nplus_is_an_error(tmp_path, capsys):
    shapes = merge(tie(0, 0, 1, 1), {METAL1: [(0, 0, 1, 1)]})
    status, figures, captured = measure(tmp_path, shapes, capsys)
    assert status == 1 and "lu_b_worst_um" not in figures
    assert "no N+ area" in captured.err


def test_no_tie_is_an_error(tmp_path, capsys):
    shapes = merge(nplus(0, 0, 1, 1), {METAL1: [(0, 0, 1, 1)]})
    status, figures, captured = measure(tmp_path, shapes, capsys)
    assert status == 1 and "lu_b_worst_um" not in figures
    assert "no substrate tie" in captured.err


# wide-line spaces

def test_wide_metal1_line_too_close(tmp_path, capsys):
    # 0.5 um wide, a neighbour 0.2 um away over 2 um
    shapes = merge(DEVICE, {METAL1: [(0, 0, 2, 0.5), (0, 0.7, 2, 0.9)]})
    status, figures, captured = measure(tmp_path, shapes, capsys)
    assert status == 0
    assert figures["m1_e_space_um"] == 0.2
    assert figures["wide_space_margin_um"] == -0.02
    assert "m1_e: 0.2 um against 0.22 um" in captured.out


def test_two_wide_lines_too_close(tmp_path, capsys):
    # the kit's deck, which checks with shielding, does not flag this pair
    shapes = merge(DEVICE, {METAL1: [(0, 0, 2, 0.5), (0, 0.7, 2, 1.2)]})
    status, figures, _ = measure(tmp_path, shapes, capsys)
    assert figures["m1_e_space_um"] == 0.2


def test_short_run_does_not_bind(tmp_path, capsys):
    # the neighbour 0.2 um away runs 0.5 um, the one 0.25 um away on the other side 2 um
    shapes = merge(DEVICE, {METAL1: [(0, 0, 2, 0.5), (0, 0.7, 0.5, 0.9), (0, -0.45, 2, -0.25)]})
    status, figures, _ = measure(tmp_path, shapes, capsys)
    assert figures["m1_e_space_um"] == 0.25
    assert figures["wide_space_margin_um"] == 0.03


@pytest.mark.parametrize("run, binds", [(1.0, False), (1.01, True)])
def test_run_must_exceed_one_um(tmp_path, capsys, run, binds):
    shapes = merge(DEVICE, {METAL1: [(0, 0, 2, 0.5), (0, 0.7, run, 0.9)]})
    status, figures, captured = measure(tmp_path, shapes, capsys)
    assert ("m1_e_space_um" in figures) == binds
    if not binds:
        assert "no wide line faces a neighbour" in captured.out


@pytest.mark.parametrize("width, binds", [(0.3, False), (0.31, True)])
def test_line_must_be_wider_than_the_limit(tmp_path, capsys, width, binds):
    shapes = merge(DEVICE, {METAL1: [(0, 0, 2, width), (0, width + 0.2, 2, width + 0.4)]})
    status, figures, _ = measure(tmp_path, shapes, capsys)
    assert ("m1_e_space_um" in figures) == binds


def test_metal2_limit(tmp_path, capsys):
    # a 0.39 um line is not wide on Metal2, a 0.4 um line is
    shapes = merge(DEVICE, {METAL2: [(0, 0, 2, 0.4), (0, 0.63, 2, 0.83),
                                     (5, 0, 7, 0.39), (5, 0.59, 7, 0.79)]})
    status, figures, _ = measure(tmp_path, shapes, capsys)
    assert figures["m2_e_space_um"] == 0.23
    assert figures["wide_space_margin_um"] == -0.01
    assert "m1_e_space_um" not in figures and "m3_e_space_um" not in figures


def test_ten_um_line(tmp_path, capsys):
    # 11 um wide, a neighbour 0.5 um away over 11 um: met for M3.e, short of M3.f
    shapes = merge(DEVICE, {METAL3: [(0, 0, 11, 11), (0, 11.5, 11, 11.7)]})
    status, figures, captured = measure(tmp_path, shapes, capsys)
    assert figures["m3_e_space_um"] == 0.5
    assert figures["m3_f_space_um"] == 0.5
    assert figures["wide_space_margin_um"] == -0.1
    assert "m3_f: 0.5 um against 0.6 um" in captured.out


def test_ten_um_rule_needs_a_ten_um_run(tmp_path, capsys):
    shapes = merge(DEVICE, {METAL1: [(0, 0, 11, 11), (0, 11.5, 9, 11.7)]})
    status, figures, _ = measure(tmp_path, shapes, capsys)
    assert figures["m1_e_space_um"] == 0.5
    assert "m1_f_space_um" not in figures
    assert figures["wide_space_margin_um"] == 0.28


def test_topmetal2(tmp_path, capsys):
    # 6 um wide, a neighbour 4 um away over 55 um
    shapes = merge(DEVICE, {TOPMETAL2: [(0, 0, 60, 6), (0, 10, 55, 12)]})
    status, figures, _ = measure(tmp_path, shapes, capsys)
    assert figures["tm2_br_space_um"] == 4
    assert figures["wide_space_margin_um"] == -1


def test_topmetal2_inside_an_inductor(tmp_path, capsys):
    shapes = merge(DEVICE, {TOPMETAL2: [(0, 0, 60, 6), (0, 10, 55, 12)], IND: [(-1, -1, 61, 13)]})
    status, figures, _ = measure(tmp_path, shapes, capsys)
    assert "tm2_br_space_um" not in figures


def test_far_neighbour_is_still_measured(tmp_path, capsys):
    shapes = merge(DEVICE, {METAL1: [(0, 0, 2, 0.5), (0, 5.5, 2, 5.7)]})
    status, figures, _ = measure(tmp_path, shapes, capsys)
    assert figures["m1_e_space_um"] == 5


@pytest.mark.parametrize("close_first", [True, False])
def test_worst_of_two_neighbours(tmp_path, capsys, close_first):
    close, far = (0, 0.71, 2, 0.9), (0, -0.46, 2, -0.25)
    lines = [(0, 0, 2, 0.5)] + ([close, far] if close_first else [far, close])
    status, figures, _ = measure(tmp_path, merge(DEVICE, {METAL1: lines}), capsys)
    assert figures["m1_e_space_um"] == 0.21


@pytest.mark.parametrize("metal1_space, metal2_space, margin", [
    (0.2, 0.25, -0.02),
    (0.23, 0.22, -0.02),
])
def test_margin_is_the_worst_over_layers(tmp_path, capsys, metal1_space, metal2_space, margin):
    def lines(space):
        return [(0, 0, 2, 0.5), (0, 0.5 + space, 2, 0.7 + space)]

    shapes = merge(DEVICE, {METAL1: lines(metal1_space), METAL2: lines(metal2_space)})
    status, figures, _ = measure(tmp_path, shapes, capsys)
    assert figures["m1_e_space_um"] == metal1_space
    assert figures["m2_e_space_um"] == metal2_space
    assert figures["wide_space_margin_um"] == margin


def test_no_metal_is_an_error(tmp_path, capsys):
    status, figures, captured = measure(tmp_path, DEVICE, capsys)
    assert status == 1
    assert figures["lu_b_worst_um"] == 1
    assert "no metal" in captured.err


# files and cells

def test_missing_file(tmp_path, capsys):
    assert rules.main(["rules.py", str(tmp_path / "none.gds")]) == 1
    assert "no such file" in capsys.readouterr().err


def test_file_that_is_not_gds(tmp_path, capsys):
    path = tmp_path / "column.gds"
    path.write_text("column 0 0 10 10\n")
    assert rules.main(["rules.py", str(path)]) == 1
    assert "not a GDS file" in capsys.readouterr().err


def test_truncated_gds(tmp_path, capsys):
    path = write_gds(tmp_path / "whole.gds", merge(DEVICE, {METAL1: [(0, 0, 2, 0.5)]}))
    cut = tmp_path / "cut.gds"
    cut.write_bytes(path.read_bytes()[:len(path.read_bytes()) // 2])
    assert rules.main(["rules.py", str(cut)]) == 1
    assert "unreadable GDS" in capsys.readouterr().err


def test_garbled_gds(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(rules.GDS_HEADER + b"\x02\x58" + bytes(range(256)) * 4)
    assert rules.main(["rules.py", str(path)]) == 1
    assert "unreadable GDS" in capsys.readouterr().err


def test_cell_by_name(tmp_path, capsys):
    path = write_gds(tmp_path / "column.gds",
                     merge(tie(0, 0, 1, 10), nplus(11, 0, 16, 10), {METAL1: [(0, 0, 2, 0.5)]}),
                     cell="column")
    assert rules.main(["rules.py", str(path), "column"]) == 0
    assert "lu_b_worst_um = 15\n" in capsys.readouterr().out
    assert rules.main(["rules.py", str(path), "bitcell"]) == 1
    assert "no cell bitcell" in capsys.readouterr().err


def test_two_top_cells_need_a_name(tmp_path, capsys):
    layout = db.Layout()
    layout.create_cell("column")
    layout.create_cell("spare")
    path = tmp_path / "two.gds"
    layout.write(str(path))
    assert rules.main(["rules.py", str(path)]) == 1
    assert "top cells: column, spare" in capsys.readouterr().err


def test_command_line(tmp_path):
    path = write_gds(tmp_path / "column.gds",
                     merge(tie(0, 0, 1, 10), nplus(11, 0, 16, 10), {METAL1: [(0, 0, 2, 0.5)]}),
                     cell="column")
    result = subprocess.run([sys.executable, "layout/rules.py", str(path), "column"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == "lu_b_worst_um = 15"
    result = subprocess.run([sys.executable, "layout/rules.py"], cwd=ROOT, capture_output=True,
                            text=True)
    assert result.returncode == 2 and "usage" in result.stderr


# netlist

def write_labelled(path, labels):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("column")
    for layer, boxes in merge(tie(0, 0, 1, 10), nplus(11, 0, 16, 10)).items():
        for box in boxes:
            top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for label in labels:
        top.shapes(layout.layer(8, 25)).insert(db.DText(label, 0.5, 0.5))
    layout.write(str(path))
    return path


def test_ports_of_the_netlist_are_labels(tmp_path, capsys):
    gds = write_labelled(tmp_path / "column.gds", ["WL0", "VSS", "BL"])
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted\n.subckt column WL0\n+ vss\n"
                       "X0 VSS WL0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u\n.ends\n")
    assert rules.main(["rules.py", str(gds), "--netlist", str(netlist)]) == 0
    assert "lu_b_worst_um = 15\n" in capsys.readouterr().out


def test_port_without_a_label(tmp_path, capsys):
    gds = write_labelled(tmp_path / "column.gds", ["WL0", "VSS"])
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".SUBCKT column WL0 WL1 VSS SAE\n.ends\n")
    assert rules.main(["rules.py", str(gds), "column", "--netlist", str(netlist)]) == 1
    captured = capsys.readouterr()
    assert "no label for the ports WL1 SAE" in captured.err and "lu_b_worst_um" not in captured.out


def test_netlist_without_the_cell(tmp_path, capsys):
    gds = write_labelled(tmp_path / "column.gds", ["WL0"])
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bitcell WL0 BL BLB VDDA VSS\n.ends\n")
    assert rules.main(["rules.py", str(gds), "--netlist", str(netlist)]) == 1
    assert "no subcircuit column" in capsys.readouterr().err
