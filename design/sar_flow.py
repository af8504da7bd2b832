#!/usr/bin/env python3
# ==============================================================================
# sar_flow.py -- stock OpenROAD flow of the SAR and its figures
# ==============================================================================
"""Runs the flow of flow/sar into a folder and prints its violations and slack.

    python3 design/sar_flow.py build/sar_flow
    python3 design/sar_flow.py build/sar_flow --read-only
"""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "sar" / "config.mk"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
CORES = 2

# The corner report prints four digits and the stock metrics six, so the two
# worst slacks must agree to 1 ps.
AGREEMENT_NS = 0.001


class FlowReportError(Exception):
    """A report of the flow that is missing, garbled, or disagrees with another."""


# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------
def flow_folders(work):
    """(logs, reports, results) of the flow under its WORK_HOME."""
    tail = Path("sky130hd") / "sar" / "base"
    return tuple(Path(work) / kind / tail for kind in ("logs", "reports", "results"))


def run_flow(work):
    """Run the flow afresh in work and return its time in seconds."""
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not (Path(flow_home) / "Makefile").exists():
        raise FlowReportError(f"FLOW_HOME ({flow_home or 'unset'}) holds no OpenROAD-flow-scripts Makefile")
    if not os.environ.get("PDK_ROOT"):
        raise FlowReportError("PDK_ROOT is unset, so the flow cannot find the slow and fast Liberty files")
    work = Path(work).resolve()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # A make that calls this script passes its own flags and variables down
    # through the environment. They are dropped so that only the flow's
    # Makefile and the design configuration set the flow's variables.
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={CORES}"]
    log = work / "flow.log"
    start = time.monotonic()
    with log.open("w") as stream:
        done = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=environment, cwd=ROOT)
    seconds = time.monotonic() - start
    if done.returncode != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-20:])
        raise FlowReportError(f"the flow stopped with exit code {done.returncode}; the end of {log}:\n{tail}")
    return seconds


# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------
def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: no such report; did the flow reach this step?")
    return path.read_text(errors="replace")


def read_metrics(path, keys):
    """{key: value} of the named numbers in one of the flow's metrics files."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise FlowReportError(f"{path}: not a table of metrics")
    values = {}
    for key in keys:
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FlowReportError(f"{path}: no number under {key} (found {value!r})")
        values[key] = value
    return values


def count(value, what, path):
    if value != int(value) or value < 0:
        raise FlowReportError(f"{path}: {what} is {value}, not a count")
    return int(value)


def drc_errors(report, metrics):
    """Markers in the router's DRC report, which must match its own count."""
    text = read_text(report)
    markers = len(re.findall(r"(?m)^violation type:", text))
    if markers != text.count("bbox ="):
        raise FlowReportError(f"{report}: {markers} markers but {text.count('bbox =')} boxes")
    counted = count(read_metrics(metrics, ["detailedroute__route__drc_errors"])["detailedroute__route__drc_errors"],
                    "detailedroute__route__drc_errors", metrics)
    if counted != markers:
        raise FlowReportError(f"{report} holds {markers} markers, but {metrics} counts {counted} DRC errors")
    return markers


def antenna_violations(metrics):
    key = "detailedroute__antenna__violating__nets"
    return count(read_metrics(metrics, [key])[key], key, metrics)


def open_nets(def_file):
    """Nets of the final DEF that join two or more pins and carry no wire."""
    text = read_text(def_file)
    section = re.search(r"(?ms)^NETS (\d+) ;\n(.*?)^END NETS", text)
    if not section:
        raise FlowReportError(f"{def_file}: no NETS section")
    nets = [net.strip() for net in section[2].split(";") if net.strip()]
    if len(nets) != int(section[1]) or not all(net.startswith("- ") for net in nets):
        raise FlowReportError(f"{def_file}: NETS declares {section[1]} nets, but {len(nets)} statements were read")
    opens = 0
    for net in nets:
        head = net.split("+", 1)[0]
        pins = re.findall(r"\(\s*(\S+)\s+(\S+)\s*\)", head)
        routed = re.search(r"\+\s*(ROUTED|FIXED|COVER|NOSHIELD)\b", net)
        opens += len(pins) >= 2 and not routed
    return opens


def corner_slack(report):
    """{(corner, check): worst slack in ns over the path groups} from corner_slack.tcl's report."""
    text = read_text(report)
    sections = re.split(r"(?m)^corner (\S+) (\S+)\n", text)
    if sections[0].strip():
        raise FlowReportError(f"{report}: text before the first corner heading")
    slack = {}
    for corner, check, body in zip(sections[1::3], sections[2::3], sections[3::3]):
        key = (corner, check)
        if corner not in CORNERS or check not in CHECKS or key in slack:
            raise FlowReportError(f"{report}: unexpected or repeated heading 'corner {corner} {check}'")
        lines = [line for line in body.splitlines() if line.strip()]
        if len(lines) < 3 or lines[0].split() != ["Group", "Slack"] or set(lines[1].strip()) != {"-"}:
            raise FlowReportError(f"{report}: the {corner} {check} section is not a table of path groups")
        groups = []
        for line in lines[2:]:
            match = re.fullmatch(r"\s*(\S.*?)\s+(-?\d+\.\d+)\s*", line)
            if not match:
                raise FlowReportError(f"{report}: cannot read '{line.strip()}' in the {corner} {check} section")
            groups.append(float(match[2]))
        slack[key] = min(groups)
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slack]
    if missing:
        raise FlowReportError(f"{report}: no section for {', '.join(missing)}")
    return slack


def worst(slack, check):
    """(slack, corner) of the corner with the least slack for one check."""
    return min((slack[(corner, check)], corner) for corner in CORNERS)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def figures(logs, reports, results):
    """Every printed figure, from the reports of one finished run."""
    logs, reports, results = Path(logs), Path(reports), Path(results)
    values = {
        "drc_errors": drc_errors(reports / "5_route_drc.rpt", logs / "5_2_route.json"),
        "antenna_violations": antenna_violations(logs / "5_2_route.json"),
        "open_nets": open_nets(results / "6_final.def"),
    }
    values = {"violations": sum(values.values()), **values}

    slack = corner_slack(reports / "6_corner_slack.rpt")
    final = read_metrics(logs / "6_report.json", [f"finish__timing__{check}__ws" for check in CHECKS])
    for check in CHECKS:
        least, _ = worst(slack, check)
        stock = final[f"finish__timing__{check}__ws"]
        if abs(least - stock) > AGREEMENT_NS:
            raise FlowReportError(f"worst {check} slack {least} ns of {reports / '6_corner_slack.rpt'} "
                                  f"disagrees with {stock} ns of {logs / '6_report.json'}")
        values[f"{check}_slack_ns"] = least
        for corner in CORNERS:
            values[f"{check}_slack_{corner}_ns"] = slack[(corner, check)]
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("folder", help="run folder; the flow's work folders are made under it")
    parser.add_argument("--read-only", action="store_true", help="read the reports of an earlier run")
    args = parser.parse_args(argv)
    work = Path(args.folder) / "orfs"
    try:
        if not args.read_only:
            seconds = run_flow(work)
            print(f"sar_flow: the flow ran for {seconds:.0f} s", file=sys.stderr)
        logs, reports, results = flow_folders(work)
        if not (results / "6_final.gds").is_file():
            raise FlowReportError(f"{results / '6_final.gds'}: the flow wrote no routed GDS")
        values = figures(logs, reports, results)
    except FlowReportError as error:
        print(f"sar_flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
