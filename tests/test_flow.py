import os
import shutil
import subprocess
from pathlib import Path

import pytest

from melwake import flow

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BASE = Path("ihp-sg13g2") / "sequencer" / "base"

CLEAN = """\
clock_period_ns = 4.0000
derate_pct = 5.00
setup_slack_ns = 0.4120
hold_slack_ns = 0.0310
setup_slack_slow_ns = 0.4120
hold_slack_slow_ns = 0.0870
setup_slack_fast_ns = 1.2030
hold_slack_fast_ns = 0.0310
violations = 0
route_drc_errors = 0
antenna_nets = 0
unrouted_nets = 0
area_um2 = 650.25
core_area_um2 = 3600.50
die_area_um2 = 9500.75
"""


@pytest.fixture
def work(tmp_path):
    shutil.copytree(CASES / "flow", tmp_path / "orfs")
    return tmp_path / "orfs"


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def sdc(work):
    return work / "results" / BASE / "6_final.sdc"


def corners(work):
    return work / "reports" / BASE / "6_sequencer.rpt"


def route(work):
    return work / "logs" / BASE / "5_2_route.json"


def figures(out):
    return {line.split(" = ")[0]: line.split(" = ")[1] for line in out.splitlines()}


def test_clean_run(work, capsys):
    assert flow.report(work) == 0
    captured = capsys.readouterr()
    assert captured.out == CLEAN
    assert captured.err == ""


def test_worst_slack_with_the_corners_swapped(work, capsys):
    edit(corners(work), "corner slow", "corner other")
    edit(corners(work), "corner fast", "corner slow")
    edit(corners(work), "corner other", "corner fast")
    assert flow.report(work) == 0
    values = figures(capsys.readouterr().out)
    assert (values["setup_slack_ns"], values["hold_slack_ns"]) == ("0.4120", "0.0310")
    assert (values["setup_slack_fast_ns"], values["hold_slack_slow_ns"]) == ("0.4120", "0.0310")


def test_worst_group_in_either_order(work, capsys):
    edit(corners(work), "WCLK                                    0.4120",
         "WCLK                                    0.9000")
    edit(corners(work), "async                                   0.9000",
         "async                                   0.4120")
    assert flow.report(work) == 0
    assert figures(capsys.readouterr().out)["setup_slack_ns"] == "0.4120"


def test_negative_slack_is_printed(work, capsys):
    edit(corners(work), "0.0310", "-0.0150")
    assert flow.report(work) == 0
    assert figures(capsys.readouterr().out)["hold_slack_ns"] == "-0.0150"


@pytest.mark.parametrize("early, late", [("0.9500", "1.0600"), ("0.9400", "1.0500")])
def test_derate_is_the_smaller_side(work, capsys, early, late):
    edit(sdc(work), "-early 0.9500", f"-early {early}")
    edit(sdc(work), "-late 1.0600", f"-late {late}")
    assert flow.report(work) == 0
    assert figures(capsys.readouterr().out)["derate_pct"] == "5.00"


def test_violations_add_up(work, capsys):
    edit(route(work), '"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": 3')
    edit(route(work), '"detailedroute__antenna__violating__nets": 0',
         '"detailedroute__antenna__violating__nets": 1')
    edit(corners(work), "unrouted nets 0", "unrouted nets 2")
    assert flow.report(work) == 0
    values = figures(capsys.readouterr().out)
    assert values["violations"] == "6"
    assert (values["route_drc_errors"], values["antenna_nets"], values["unrouted_nets"]) == ("3", "1", "2")


def test_missing_corner_report_fails(work, capsys):
    corners(work).unlink()
    assert flow.report(work) == 1
    captured = capsys.readouterr()
    values = figures(captured.out)
    for name in ("setup_slack_ns", "hold_slack_ns", "violations", "unrouted_nets"):
        assert name not in values
    # what the other reports hold is still printed
    assert values["clock_period_ns"] == "4.0000" and values["route_drc_errors"] == "0"
    assert "6_sequencer.rpt: No such file or directory" in captured.err


def test_unparsed_line_fails(work, capsys):
    edit(corners(work), "WCLK                                    1.2030", "WCLK  no paths")
    assert flow.report(work) == 1
    captured = capsys.readouterr()
    assert "setup_slack_ns" not in figures(captured.out)
    assert "unparsed line in the corner report: WCLK  no paths" in captured.err


def test_missing_corner_fails(work, capsys):
    text = corners(work).read_text()
    corners(work).write_text(text[:text.index("corner fast max")] + "unrouted nets 0\n")
    assert flow.report(work) == 1
    captured = capsys.readouterr()
    values = figures(captured.out)
    assert "setup_slack_ns" not in values and "hold_slack_ns" not in values
    assert values["setup_slack_slow_ns"] == "0.4120"
    assert "no max slack at the fast corner" in captured.err


def test_corner_without_paths_fails(work, capsys):
    edit(corners(work), "WCLK                                    0.0870", "No paths found.")
    assert flow.report(work) == 1
    assert "unparsed line in the corner report: No paths found." in capsys.readouterr().err


def test_missing_unrouted_count_fails(work, capsys):
    edit(corners(work), "unrouted nets 0\n", "")
    assert flow.report(work) == 1
    captured = capsys.readouterr()
    assert "violations" not in figures(captured.out)
    assert "no unrouted net count" in captured.err


@pytest.mark.parametrize("old, new, message", [
    ("set_timing_derate -late 1.0600\n", "", "no late set_timing_derate"),
    ("-early 0.9500", "-early -cell_delay 0.9500", "unparsed line in the SDC"),
    ("-late 1.0600", "-late 1.0600 [get_cells clock_gate]", "unparsed line in the SDC"),
])
def test_partial_derate_fails(work, capsys, old, new, message):
    edit(sdc(work), old, new)
    assert flow.report(work) == 1
    captured = capsys.readouterr()
    assert "derate_pct" not in figures(captured.out)
    assert message in captured.err


def test_second_clock_fails(work, capsys):
    edit(sdc(work), "set_propagated_clock", "create_clock -name RCLK -period 8.0000 [get_ports {PD}]\n"
         "set_propagated_clock")
    assert flow.report(work) == 1
    assert "2 create_clock commands" in capsys.readouterr().err


def test_check_that_did_not_run_fails(work, capsys):
    edit(route(work), '"detailedroute__antenna__violating__nets": 0',
         '"detailedroute__antenna__violating__nets": -1')
    assert flow.report(work) == 1
    captured = capsys.readouterr()
    assert "violations" not in figures(captured.out)
    assert "is not a count: -1" in captured.err


def test_missing_metric_fails(work, capsys):
    edit(work / "logs" / BASE / "6_report.json", '"finish__design__core__area": 3600.5,', "")
    assert flow.report(work) == 1
    captured = capsys.readouterr()
    assert "core_area_um2" not in figures(captured.out)
    assert "no metric finish__design__core__area" in captured.err


def test_failed_flow_prints_no_figure(tmp_path, monkeypatch, capsys):
    script = tmp_path / "run.sh"
    script.write_text("#!/bin/sh\necho routing failed\nexit 3\n")
    script.chmod(0o755)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flow.main(["flow"], script) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "routing failed" in captured.err and "exited with 3" in captured.err


# flow/run.sh, with a stand-in for ORFS that only writes the final netlist

def run_script(tmp_path, work, netlist_text=None):
    netlist = tmp_path / "6_final.v"
    netlist.write_text(netlist_text or (CASES / "flow_final.v").read_text())
    environment = dict(os.environ, FLOW_HOME=str(CASES / "flow_orfs"), NETLIST=str(netlist))
    return subprocess.run([str(ROOT / "flow" / "run.sh"), str(work)], env=environment,
                          capture_output=True, text=True)


def test_script_keeps_the_gate(tmp_path):
    completed = run_script(tmp_path, tmp_path / "orfs")
    assert completed.returncode == 0, completed.stderr
    assert "clock_gate is an sg13g2_a21o_1 with B1 on WCLK" in completed.stdout


@pytest.mark.parametrize("old, new, message", [
    ("sg13g2_a21o_1 clock_gate", "sg13g2_a21o_2 clock_gate", "no sg13g2_a21o_1 clock_gate"),
    (".B1(WCLK)", ".B1(clknet_0_WCLK)", "no sg13g2_a21o_1 clock_gate"),
    (" sg13g2_buf_2 clkbuf_0_gated_clock (.A(gated_clock),",
     " sg13g2_buf_2 clkbuf_0_gated_clock (.A(WCLK),", "WCLK reaches 2 pins"),
])
def test_script_refuses_a_changed_gate(tmp_path, old, new, message):
    text = (CASES / "flow_final.v").read_text()
    assert old in text
    completed = run_script(tmp_path, tmp_path / "orfs", text.replace(old, new))
    assert completed.returncode == 1
    assert message in completed.stderr


def test_script_refuses_a_folder_in_the_sources(tmp_path):
    completed = run_script(tmp_path, ROOT / "flow" / "orfs")
    assert completed.returncode == 1
    assert "inside the repository but not under build/" in completed.stderr
    assert not (ROOT / "flow" / "orfs").exists()
