#!/usr/bin/env python3
"""Results table for the README and the datasheet, from a signoff run of the column.

    python3 scripts/results_table.py [build/signoff/column/spec]

Reads the run's spec/values.csv (a figure per row and place) and spec/table.md (each row's limit,
worst figure, its place and signoff's status, in the order of the configuration's rows) and
prints a Markdown table: the row, its limit, the figure at typical, the corners' worst with its
place, the mismatch sigma (rows judged on the sigma of fixed mismatch seeds: at typical and the
worst), the unit, the netlist and the status. The netlist is the core extracted (C only, with the
rest of the column schematic) where the row's bench includes the drawn core, else schematic. It
judges nothing: worst and status are signoff's. Exits non-zero if a file is missing or does not
read as expected.
"""
import csv
import os
import re
import sys
import tomllib

CONFIG = "signoff/column.toml"


def fail(msg):
    sys.stderr.write("results_table: " + msg + "\n")
    sys.exit(1)


# command benches: what each simulates
COMMAND_SOURCE = {"model": "model and extracted core", "sequencer": "RTL and model",
                  "reset": "RTL", "flow": "routed sequencer"}


def benches_with_core():
    """Benches whose deck includes the drawn core (signoff then simulates it extracted)."""
    with open(CONFIG, "rb") as f:
        cfg = tomllib.load(f)
    out = set()
    for b in cfg.get("bench", []):
        deck = b.get("deck")
        if deck and re.search(r"^\.include\s+cells/core\.sp", open(deck).read(), re.M):
            out.add(b["name"])
    return out


def main(argv):
    d = argv[1] if len(argv) > 1 else "build/signoff/column/spec"
    vpath, tpath = os.path.join(d, "values.csv"), os.path.join(d, "table.md")
    for p in (vpath, tpath):
        if not os.path.exists(p):
            fail(f"{p} is missing (run signoff first)")
    typical = {}
    with open(vpath) as f:
        rd = csv.DictReader(f)
        if rd.fieldnames[:4] != ["row", "where", "value", "unit"]:
            fail(f"{vpath}: unexpected columns {rd.fieldnames}")
        for r in rd:
            # "tt", "tt, sigma of 30 samples"; a crossing "tt temp=60 vdd=3.0" is not typical
            if r["where"].split(",")[0].strip() == "tt":
                typical[r["row"]] = r["value"]
    with open(tpath) as f:
        lines = [ln for ln in f.read().split("\n") if ln.startswith("| ") and "---" not in ln]
    rows = [[c.strip() for c in ln.strip("|").split("|")] for ln in lines[1:]]
    if any(len(r) != 8 for r in rows):
        fail(f"{tpath}: a line without the eight columns")
    spec = []
    for cfg in ("signoff/column.limits.toml", CONFIG):
        with open(cfg, "rb") as f:
            spec += tomllib.load(f).get("spec", [])
    if len(spec) != len(rows):
        fail(f"{tpath}: {len(rows)} rows against {len(spec)} in the configuration")
    core = benches_with_core()
    print("| row | limit | typical | worst | where | mismatch sigma | unit | netlist | status |")
    print("|---|---|---|---|---|---|---|---|---|")
    for s, r in zip(spec, rows):
        limit, worst, unit, where, status = r[1], r[2], r[3], r[4], r[7]
        tt = typical.get(s["name"], "")
        try:
            tt = "%.4g" % float(tt)
        except ValueError:
            pass
        sigma = "-"
        if s.get("statistic") == "sigma":
            # the figure is the sigma itself: it goes in its own column
            sigma = f"{tt or '-'} at tt, {worst} worst"
            tt, worst = "-", "-"
            where = where.split(",")[0]
        bench = s["figure"].split(".")[0]
        netlist = COMMAND_SOURCE.get(bench) or ("extracted core" if bench in core else "schematic")
        if "not measured" in status or "not built" in status:
            netlist = "-"
        print(f"| {s['name']} | {limit} | {tt or '-'} | {worst} | {where} | {sigma} | {unit} | "
              f"{netlist} | {status} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
