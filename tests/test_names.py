import glob
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

NETLISTS = sorted(glob.glob(os.path.join(ROOT, "cells", "*.spice"))) + [
    os.path.join(ROOT, "build", "sequencer.spice")] + sorted(
    glob.glob(os.path.join(ROOT, "benches", "*.sp"))
    + glob.glob(os.path.join(ROOT, "benches", "model", "*.sp"))
    + glob.glob(os.path.join(ROOT, "benches", "blocks", "*.sp")))


def joined_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def node_names(line):
    """Ports of a .subckt, or the nodes of a device or instance line."""
    words = [word for word in line.split() if "=" not in word]
    if words[0].lower() == ".subckt":
        return words[2:]
    kind = words[0][0].lower()
    if kind == "x":
        return words[1:-1]
    if kind in "rcvi":
        return words[1:3]
    return []


def case_clashes(text):
    """Names in one subcircuit that differ only in case, which ngspice joins into one node."""
    clashes = []
    seen = {}
    for line in joined_lines(text):
        if line.lower().startswith(".subckt"):
            seen = {}
        if line.lower().startswith(".ends"):
            seen = {}
            continue
        if line.startswith("."):
            if not line.lower().startswith(".subckt"):
                continue
        for name in node_names(line):
            folded = name.lower()
            if folded in seen and seen[folded] != name and (seen[folded], name) not in clashes:
                clashes.append((seen[folded], name))
            seen.setdefault(folded, name)
    return clashes


def test_clash_found():
    text = ".subckt buf A Y VDD VSS\nxm1 a A VSS VSS nmos\nxm2 Y a VSS VSS nmos\n.ends buf\n"
    assert case_clashes(text) == [("A", "a")]


def test_clash_across_continuation_line():
    text = ".subckt buf A Y\n+ VDD VSS\nxm1 y A\n+ VSS VSS nmos\n.ends\n"
    assert case_clashes(text) == [("Y", "y")]


def test_same_name_in_two_subcircuits_is_no_clash():
    text = ".subckt one a Y\n.ends\n.subckt two A Y\n.ends\n"
    assert case_clashes(text) == []


def test_distinct_names_pass():
    text = ".subckt buf A Y VDD VSS\nxm1 a_n A VSS VSS nmos\nxm2 Y a_n VSS VSS nmos\n.ends\n"
    assert case_clashes(text) == []


@pytest.mark.parametrize("path", NETLISTS, ids=os.path.basename)
def test_no_names_differ_only_in_case(path):
    assert os.path.exists(path), f"{path} is missing; run make build"
    with open(path) as handle:
        assert case_clashes(handle.read()) == []
