"""Runs the sequencer's OpenROAD flow and prints its slack, route violations, size and CPU time."""
import argparse
import json
import math
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from measure.ngshared import children_cpu  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNERS = ("slow", "fast")
STAGES = "sky130hd/wurx_seq/base"
NO_PATH = 1e29  # OpenSTA's slack where no path is constrained


class FlowError(RuntimeError):
    pass


def worst_slacks(text, corners=CORNERS):
    """{'setup': {corner: ns}, 'hold': {corner: ns}} from the final checks' log."""
    found = {"setup": {}, "hold": {}}
    for kind, corner, value in re.findall(r"(?m)^(setup|hold)_slack (\w+) (\S+)$", text):
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"{kind} slack at {corner} reads {value!r}") from None
        if not math.isfinite(slack) or abs(slack) >= NO_PATH:
            raise FlowError(f"{kind} slack at {corner} is {value}: no path is timed")
        if corner in found[kind]:
            raise FlowError(f"{kind} slack at {corner} is printed twice")
        found[kind][corner] = slack
    for kind, slacks in found.items():
        if sorted(slacks) != sorted(corners):
            raise FlowError(f"{kind} slack printed at {sorted(slacks) or 'no corner'}, expected {list(corners)}")
    return found


def unrouted_nets(text):
    counts = re.findall(r"(?m)^unrouted_nets (\d+)$", text)
    if len(counts) != 1:
        raise FlowError("the final checks print no count of unrouted nets")
    return int(counts[0])


def route_log_violations(text):
    """The detailed router's last count of violations."""
    counts = re.findall(r"Number of violations = (\d+)\.", text)
    if not counts or "Complete detail routing" not in text:
        raise FlowError("the detailed router's log has no final count of violations")
    return int(counts[-1])


def drc_report_violations(text):
    return len(re.findall(r"(?m)^\s*violation type:", text))


def route_violations(route_log, drc_report, final_log):
    """Detailed-route DRC violations (the larger of the log's and the report's count) plus unrouted nets."""
    return max(route_log_violations(route_log), drc_report_violations(drc_report)) + unrouted_nets(final_log)


def size(metrics):
    """Cells less tap cells, their area and the core's, from the final report's metrics."""
    try:
        cells = metrics["finish__design__instance__count__stdcell"]
        taps = metrics.get("finish__design__instance__count__class:tap_cell", 0)
        area = metrics["finish__design__instance__area__stdcell"]
        tap_area = metrics.get("finish__design__instance__area__class:tap_cell", 0.0)
        core = metrics["finish__design__core__area"]
    except KeyError as missing:
        raise FlowError(f"the final report's metrics lack {missing}") from None
    return cells - taps, area - tap_area, core


def read(path):
    try:
        return pathlib.Path(path).read_text(errors="replace")
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def figures(work):
    logs = work / "logs" / STAGES
    slacks = worst_slacks(read(logs / "final_checks.log"))
    violations = route_violations(read(logs / "5_2_route.log"), read(work / "reports" / STAGES / "5_route_drc.rpt"),
                                  read(logs / "final_checks.log"))
    try:
        metrics = json.loads(read(logs / "6_report.json"))
    except json.JSONDecodeError as error:
        raise FlowError(f"the final report's metrics are not JSON: {error}") from None
    cells, cell_area, core_area = size(metrics)
    result = {
        "setup_slack_ns": min(slacks["setup"].values()),
        "hold_slack_ns": min(slacks["hold"].values()),
        "route_violations": violations,
        "cells": cells,
        "cell_area_um2": cell_area,
        "core_area_um2": core_area,
    }
    for kind in ("setup", "hold"):
        for corner, slack in slacks[kind].items():
            result[f"{kind}_slack_{corner}_ns"] = slack
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", type=pathlib.Path, help="folder that the flow writes")
    args = parser.parse_args(argv)

    # Preset to failing values, so a figure that is never read fails its row.
    found = {"setup_slack_ns": -1e3, "hold_slack_ns": -1e3, "route_violations": 1e6}
    status = 1
    try:
        start = children_cpu()
        result = subprocess.run([str(ROOT / "flow/run_flow.sh"), str(args.out)], capture_output=True, text=True)
        cpu = children_cpu() - start
        if result.returncode != 0:
            raise FlowError(f"the flow failed:\n{result.stdout}{result.stderr}")
        found.update(figures(args.out.resolve()))
        status = 0
    except FlowError as error:
        print(f"Error: {error}", file=sys.stderr)
        cpu = children_cpu() - start
    for name, value in found.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {cpu:.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
