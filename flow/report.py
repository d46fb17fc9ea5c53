"""Figures of the sequencer's stock OpenROAD flow run, from its final reports and metrics.

    python3 flow/report.py RUN_FOLDER

RUN_FOLDER is the flow's WORK_HOME. Printed, one a line:

- setup_slack_ns: the worse of finish__timing__setup__ws__corner:slow and :fast in
  logs/sky130hd/raikol_sequencer/base/6_report.json, the flow's final metrics. flow/final_corners.tcl
  writes them in the final report stage: routed layout, OpenRCX parasitics, both Liberty corners
  and the SDC's derate. They must agree with the flow's own worst, finish__timing__setup__ws.
- hold_slack_ns: the same from finish__timing__hold__ws__corner:slow and :fast, checked against
  finish__timing__hold__ws.
- route_violations: detailedroute__route__drc_errors in logs/sky130hd/raikol_sequencer/base/
  5_2_route.json, the detailed router's DRC count after its last iteration.

The derate is read from results/sky130hd/raikol_sequencer/base/6_final.sdc, the constraints that
the final report ran with: set_timing_derate -early 0.95 or less and -late 1.05 or more.

A missing file, metric or derate, or a value that does not parse, stops with a message and
exit status 1; nothing is taken as zero.
"""

import json
import math
import os
import re
import sys

CORNERS = ("slow", "fast")
STAGE_DIR = os.path.join("sky130hd", "raikol_sequencer", "base")
FINAL_METRICS = os.path.join("logs", STAGE_DIR, "6_report.json")
ROUTE_METRICS = os.path.join("logs", STAGE_DIR, "5_2_route.json")
FINAL_SDC = os.path.join("results", STAGE_DIR, "6_final.sdc")
DERATE_EARLY = 0.95
DERATE_LATE = 1.05
# the per-corner metrics carry six decimals, the flow's own worst four
AGREEMENT_NS = 1e-3


class FlowReportError(Exception):
    pass


def read_metrics(path):
    try:
        with open(path, encoding="utf-8") as handle:
            metrics = json.load(handle)
    except FileNotFoundError:
        raise FlowReportError(f"{path}: missing") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise FlowReportError(f"{path}: unreadable ({error})") from None
    if not isinstance(metrics, dict):
        raise FlowReportError(f"{path}: not a table of metrics")
    return metrics


def number(metrics, key, path):
    if key not in metrics:
        raise FlowReportError(f"{path}: no metric {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowReportError(f"{path}: metric {key} is not a finite number: {value!r}")
    return float(value)


def worst_slack(metrics, check, path):
    """Worst slack over the slow and fast corners, checked against the flow's own worst."""
    per_corner = [number(metrics, f"finish__timing__{check}__ws__corner:{corner}", path)
                  for corner in CORNERS]
    worst = min(per_corner)
    flow_worst = number(metrics, f"finish__timing__{check}__ws", path)
    if abs(worst - flow_worst) > AGREEMENT_NS:
        raise FlowReportError(f"{path}: worst {check} slack over the corners {worst} disagrees with "
                              f"finish__timing__{check}__ws {flow_worst}")
    return worst


def route_violations(metrics, path):
    key = "detailedroute__route__drc_errors"
    value = number(metrics, key, path)
    if value < 0 or value != int(value):
        raise FlowReportError(f"{path}: metric {key} is not a count: {metrics[key]!r}")
    return int(value)


DERATE_LINE = re.compile(r"^\s*set_timing_derate\s+-(early|late)\s+(\S+)\s*$")


def check_derate(path):
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise FlowReportError(f"{path}: missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise FlowReportError(f"{path}: unreadable ({error})") from None
    derates = {}
    for line in lines:
        if not line.lstrip().startswith("set_timing_derate"):
            continue
        match = DERATE_LINE.match(line)
        if not match:
            raise FlowReportError(f"{path}: derate line not understood: {line.strip()}")
        try:
            derates[match.group(1)] = float(match.group(2))
        except ValueError:
            raise FlowReportError(f"{path}: derate not a number: {line.strip()}") from None
    if "early" not in derates or "late" not in derates:
        raise FlowReportError(f"{path}: no early and late set_timing_derate")
    if derates["early"] > DERATE_EARLY + 1e-9 or derates["late"] < DERATE_LATE - 1e-9:
        raise FlowReportError(f"{path}: derate early {derates['early']} late {derates['late']}, "
                              f"less than 5 %")


def read_figures(final_metrics, route_metrics, final_sdc):
    check_derate(final_sdc)
    final = read_metrics(final_metrics)
    route = read_metrics(route_metrics)
    return {
        "setup_slack_ns": worst_slack(final, "setup", final_metrics),
        "hold_slack_ns": worst_slack(final, "hold", final_metrics),
        "route_violations": route_violations(route, route_metrics),
    }


def read_run(run_folder):
    return read_figures(os.path.join(run_folder, FINAL_METRICS),
                        os.path.join(run_folder, ROUTE_METRICS),
                        os.path.join(run_folder, FINAL_SDC))


def main(argv):
    if len(argv) != 2:
        print("usage: report.py RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        figures = read_run(argv[1])
    except FlowReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"route_violations = {figures['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
