#!/usr/bin/env python3
"""The table of results for the README and the datasheet, from a signoff run.

    python3 scripts/results_table.py [build/signoff/column/spec]

Reads the run's spec/values.csv (a figure per row and corner) and spec/table.md (each row's limit
and signoff's status, in the order of the configuration's rows) and prints a Markdown table with
one line a row: the limit, the figure at each corner, the netlist it came from and the status.
It judges nothing: the status is signoff's. Exits non-zero if either file is missing or does not
read as expected.
"""
import csv
import os
import sys
import tomllib

CORNERS = ["tt", "ss_cold", "ff_hot"]


def fail(msg):
    sys.stderr.write("results_table: " + msg + "\n")
    sys.exit(1)


def main(argv):
    d = argv[1] if len(argv) > 1 else "build/signoff/column/spec"
    vpath, tpath = os.path.join(d, "values.csv"), os.path.join(d, "table.md")
    for p in (vpath, tpath):
        if not os.path.exists(p):
            fail(f"{p} is missing (run signoff first)")
    values = {}
    with open(vpath) as f:
        rd = csv.DictReader(f)
        if rd.fieldnames[:4] != ["row", "where", "value", "unit"]:
            fail(f"{vpath}: unexpected columns {rd.fieldnames}")
        for r in rd:
            if r["row"] not in values:
                values[r["row"]] = {"unit": r["unit"], "netlist": r.get("netlist", "")}
            # "tt", "tt, sigma of 30 samples" or "ss_cold vdd=3.6" (a row's own supply)
            corner = r["where"].split(",")[0].strip().split(" ")[0]
            values[r["row"]][corner] = r["value"]
    with open(tpath) as f:
        lines = [ln for ln in f.read().split("\n") if ln.startswith("| ") and "---" not in ln]
    rows = [[c.strip() for c in ln.strip("|").split("|")] for ln in lines[1:]]
    # table.md has every row, measured or not, in the configuration's order; values.csv only the
    # measured ones, by name
    spec = []
    for cfg in ("signoff/column.limits.toml", "signoff/column.toml"):
        with open(cfg, "rb") as f:
            spec += [s["name"] for s in tomllib.load(f).get("spec", [])]
    if len(spec) != len(rows):
        fail(f"{tpath}: {len(rows)} rows against {len(spec)} in the configuration")
    print("| row | limit | " + " | ".join(CORNERS) + " | unit | status |")
    print("|---|---|" + "---|" * len(CORNERS) + "---|---|")
    for name, r in zip(spec, rows):
        limit, status = r[1], r[7]
        v = values.get(name, {})
        cells = []
        for c in CORNERS:
            x = v.get(c, "")
            try:
                x = "%.4g" % float(x)
            except ValueError:
                pass
            cells.append(x or "-")
        print(f"| {name} | {limit} | " + " | ".join(cells) + f" | {r[3]} | {status} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
