"""Command bench of the sequencer's OpenROAD flow: python3 -m melwake.flow [WORK_HOME]"""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "run.sh"
DESIGN = Path("ihp-sg13g2") / "sequencer" / "base"
CORNERS = ("slow", "fast")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowReportError(Exception):
    pass


def read_report(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowReportError(f"{path}: {error.strerror or error}") from None


def sdc_commands(text):
    """The commands of an SDC as written by write_sdc, continuation lines joined."""
    commands = []
    pending = ""
    for line in text.splitlines():
        if line.endswith("\\"):
            pending += line[:-1] + " "
            continue
        command = (pending + line).strip()
        pending = ""
        if command and not command.startswith("#"):
            commands.append(command)
    return commands


def clock_period_ns(sdc):
    periods = []
    for command in sdc_commands(sdc):
        if not command.startswith("create_clock"):
            continue
        match = re.search(rf"\s-period\s+({NUMBER})\s", command + " ")
        if not match:
            raise FlowReportError(f"unparsed line in the SDC: {command}")
        periods.append(float(match.group(1)))
    if len(periods) != 1:
        raise FlowReportError(f"the SDC has {len(periods)} create_clock commands, expected one")
    return periods[0]


def derate_pct(sdc):
    """The smaller of the early and late derates, in percent of the delay."""
    factors = {}
    for command in sdc_commands(sdc):
        if not command.startswith("set_timing_derate"):
            continue
        match = re.fullmatch(rf"set_timing_derate\s+-(early|late)\s+({NUMBER})", command)
        if not match:
            # a derate limited to some delays or objects does not cover the whole design
            raise FlowReportError(f"unparsed line in the SDC: {command}")
        if match.group(1) in factors:
            raise FlowReportError(f"two {match.group(1)} derates in the SDC")
        factors[match.group(1)] = float(match.group(2))
    for side in ("early", "late"):
        if side not in factors:
            raise FlowReportError(f"the SDC has no {side} set_timing_derate")
    return round(min(1 - factors["early"], factors["late"] - 1) * 100, 6)


def corner_report(text):
    """Worst slack for each corner and delay, and the unrouted nets, from 6_sequencer.rpt."""
    slacks = {}
    unrouted = None
    section = None
    for line in text.splitlines():
        words = line.split()
        if not words or set(line.strip()) == {"-"} or words == ["Group", "Slack"]:
            continue
        if len(words) == 3 and words[0] == "corner" and words[2] in ("max", "min"):
            section = (words[1], words[2])
            if section in slacks:
                raise FlowReportError(f"corner {section[0]} {section[1]} reported twice")
            slacks[section] = []
        elif len(words) == 3 and words[:2] == ["unrouted", "nets"] and words[2].isdigit():
            unrouted = int(words[2])
        elif len(words) == 2 and section and re.fullmatch(NUMBER, words[1]):
            slacks[section].append(float(words[1]))
        else:
            raise FlowReportError(f"unparsed line in the corner report: {line.strip()}")
    return slacks, unrouted


def corner_slack_ns(slacks, corner, delay):
    groups = slacks.get((corner, delay))
    if not groups:
        raise FlowReportError(f"no {delay} slack at the {corner} corner")
    return min(groups)


def worst_slack_ns(slacks, delay):
    return min(corner_slack_ns(slacks, corner, delay) for corner in CORNERS)


def metric(report, key):
    try:
        value = json.loads(report)[key]
    except json.JSONDecodeError as error:
        raise FlowReportError(f"metrics are not JSON: {error}") from None
    except KeyError:
        raise FlowReportError(f"no metric {key}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowReportError(f"metric {key} is not a number: {value!r}")
    return value


def count(value, key):
    # the flow writes -1 for a check that did not run
    if value != int(value) or value < 0:
        raise FlowReportError(f"metric {key} is not a count: {value}")
    return int(value)


def figures(work):
    """Yields (name, text) for each figure and (None, error) for each that can't be read."""
    results = Path(work) / "results" / DESIGN
    reports = Path(work) / "reports" / DESIGN
    logs = Path(work) / "logs" / DESIGN

    def corners():
        return corner_report(read_report(reports / "6_sequencer.rpt"))

    def route(key):
        return count(metric(read_report(logs / "5_2_route.json"), key), key)

    def unrouted():
        count = corners()[1]
        if count is None:
            raise FlowReportError("the corner report has no unrouted net count")
        return count

    def violations():
        return (route("detailedroute__route__drc_errors")
                + route("detailedroute__antenna__violating__nets") + unrouted())

    def finish(key):
        return metric(read_report(logs / "6_report.json"), key)

    readers = [
        ("clock_period_ns", "{:.4f}", lambda: clock_period_ns(read_report(results / "6_final.sdc"))),
        ("derate_pct", "{:.2f}", lambda: derate_pct(read_report(results / "6_final.sdc"))),
        ("setup_slack_ns", "{:.4f}", lambda: worst_slack_ns(corners()[0], "max")),
        ("hold_slack_ns", "{:.4f}", lambda: worst_slack_ns(corners()[0], "min")),
    ]
    for corner in CORNERS:
        for delay, check in (("max", "setup"), ("min", "hold")):
            readers.append((f"{check}_slack_{corner}_ns", "{:.4f}",
                            lambda c=corner, d=delay: corner_slack_ns(corners()[0], c, d)))
    readers += [
        ("violations", "{:d}", violations),
        ("route_drc_errors", "{:d}", lambda: route("detailedroute__route__drc_errors")),
        ("antenna_nets", "{:d}", lambda: route("detailedroute__antenna__violating__nets")),
        ("unrouted_nets", "{:d}", unrouted),
        ("area_um2", "{:.2f}", lambda: finish("finish__design__instance__area__stdcell")),
        ("core_area_um2", "{:.2f}", lambda: finish("finish__design__core__area")),
        ("die_area_um2", "{:.2f}", lambda: finish("finish__design__die__area")),
    ]
    for name, form, reader in readers:
        try:
            yield name, f"{name} = {form.format(reader())}"
        except FlowReportError as error:
            yield None, f"{name}: {error}"


def report(work):
    status = 0
    for name, text in figures(work):
        if name is None:
            print(f"error: {text}", file=sys.stderr)
            status = 1
        else:
            print(text)
    return status


def run_flow(folder, script=SCRIPT):
    work = Path(folder) / "orfs"
    log = Path(folder) / "flow.log"
    with open(log, "w") as output:
        completed = subprocess.run([str(script), str(work)], cwd=ROOT, stdout=output,
                                   stderr=subprocess.STDOUT)
    if completed.returncode != 0:
        tail = log.read_text().splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        print(f"error: {script} exited with {completed.returncode}, see {log}", file=sys.stderr)
        return None
    return work


def main(argv, script=SCRIPT):
    if len(argv) > 2:
        print("usage: python3 -m melwake.flow [WORK_HOME]", file=sys.stderr)
        return 2
    if len(argv) == 2:
        return report(argv[1])
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    work = run_flow(folder, script)
    if work is None:
        return 1
    return report(work)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
