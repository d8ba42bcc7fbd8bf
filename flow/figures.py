#!/usr/bin/env python3
"""Figures of a flow run: route violations, and setup and hold slack at slow and fast.

    python3 flow/figures.py WORK

Reads the router's figures (WORK/logs/.../5_2_route.json) and marker report
(WORK/reports/.../5_route_drc.rpt), and each corner's timing session (WORK/sta/CORNER.log and
CORNER_check_setup.rpt, written by flow/corner_sta.tcl). Prints "name = value" lines; exits
non-zero when a report is missing or unreadable, a slack is not a number, or check_setup found
unconstrained or unclocked logic.
"""
import json
import math
import os
import re
import sys

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
STAGE = os.path.join("sky130hd", "sequencer", "base")


def route_violations(work):
    """DRC errors and antenna nets left by the detailed router; its marker count if larger."""
    with open(os.path.join(work, "logs", STAGE, "5_2_route.json")) as f:
        m = json.load(f)
    n = int(m["detailedroute__route__drc_errors"]) + int(m["detailedroute__antenna__violating__nets"])
    with open(os.path.join(work, "reports", STAGE, "5_route_drc.rpt")) as f:
        markers = sum(1 for line in f if line.startswith("violation type"))
    return max(n, markers)


def slack(log_text, corner, check):
    """The slack that corner_sta.tcl printed as 'CORNER <corner> <check> <ns>'."""
    found = re.findall(rf"^CORNER {corner} {check} (\S+)$", log_text, re.M)
    if len(found) != 1:
        raise ValueError(f"{len(found)} {check} slack lines for {corner}")
    v = float(found[0])
    if not math.isfinite(v) or abs(v) > 100:
        raise ValueError(f"{check} slack at {corner} is {found[0]}: no constrained path")
    return v


def figures(work):
    out = {"route_violations": route_violations(work)}
    for corner in CORNERS:
        sta = os.path.join(work, "sta")
        with open(os.path.join(sta, f"{corner}_check_setup.rpt")) as f:
            issues = f.read().strip()
        if issues:
            raise ValueError(f"check_setup at {corner}: {issues.splitlines()[0]}")
        with open(os.path.join(sta, f"{corner}.log")) as f:
            text = f.read()
        for check in CHECKS:
            out[f"{check}_slack_{corner}_ns"] = slack(text, corner, check)
    return out


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        figs = figures(argv[1])
    except (OSError, KeyError, ValueError) as e:
        print(f"flow: unreadable report: {e}", file=sys.stderr)
        return 1
    for name, value in figs.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
