#!/usr/bin/env python3
"""Sequencer benches in Icarus."""
import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# bench: top module, sources after the RTL, figure, end marker
BENCHES = {
    "reset": {
        "top": "sequencer_reset_tb",
        "sources": ["tb/sequencer_reset_tb.sv"],
        "figure": "unknown_outputs",
        "done": "reset test done",
    },
    "sequencer": {
        "top": "sequencer_bench_tb",
        "sources": ["{model}", "tb/sequencer_bench_tb.sv"],
        "figure": "failures",
        "done": "sequencer bench done",
    },
}


class BenchError(Exception):
    pass


def parse_figure(lines, name, done):
    """The count printed as `name = N` once, before the end marker."""
    pattern = re.compile(r"^\s*" + re.escape(name) + r"\s*=\s*(\S+)\s*$")
    values = []
    finished = False
    for line in lines:
        m = pattern.match(line)
        if m:
            if finished:
                raise BenchError(f"{name} printed after the end marker")
            values.append(m.group(1))
        elif line.strip() == done:
            finished = True
    if not finished:
        raise BenchError(f"the bench did not finish (no line '{done}')")
    if len(values) != 1:
        raise BenchError(f"{name} printed {len(values)} times, expected once")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"{name} = {values[0]} is not a count")
    return int(values[0])


def compile_bench(bench, rtl, model, out, defines):
    """iverilog the RTL with the bench's sources into OUT; returns the vvp file."""
    spec = BENCHES[bench]
    sources = [rtl] + [model if s == "{model}" else os.path.join(ROOT, s) for s in spec["sources"]]
    for s in sources:
        if not os.path.exists(s):
            raise BenchError(f"{s}: missing")
    vvp = os.path.join(out, spec["top"] + ".vvp")
    cmd = ["iverilog", "-g2012", "-Wall", "-s", spec["top"], "-o", vvp]
    cmd += ["-D" + d for d in defines] + sources
    print(f"{bench}: compiling {' '.join(os.path.relpath(s, ROOT) for s in sources)}", flush=True)
    r = subprocess.run(cmd, capture_output=True, text=True)
    if r.returncode != 0:
        raise BenchError("iverilog failed:\n" + r.stdout + r.stderr)
    return vvp


def run_bench(bench, vvp, plusargs):
    """Runs the bench, passes its lines through, and returns its figure."""
    spec = BENCHES[bench]
    print(f"{bench}: running {os.path.basename(vvp)}", flush=True)
    proc = subprocess.Popen(["vvp", "-n", vvp] + ["+" + p for p in plusargs], cwd=ROOT,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    lines = []
    fig = re.compile(r"^\s*" + re.escape(spec["figure"]) + r"\s*=")
    for line in proc.stdout:
        line = line.rstrip("\n")
        lines.append(line)
        # the figure is printed once, below, after the run is judged complete
        if not fig.match(line):
            print("  " + line, flush=True)
    proc.wait()
    if proc.returncode != 0:
        raise BenchError(f"vvp exited with {proc.returncode}")
    return parse_figure(lines, spec["figure"], spec["done"])


def main(argv=None):
    ap = argparse.ArgumentParser(description="Runs a sequencer bench in Icarus and prints its count.")
    ap.add_argument("bench", choices=sorted(BENCHES))
    ap.add_argument("--rtl", default="rtl/sequencer.sv", help="the sequencer's source")
    ap.add_argument("--model", default="model/column_model.sv", help="the column model's source")
    ap.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/rtl"),
                    help="folder for the compiled bench")
    ap.add_argument("--plusarg", action="append", default=[], help="passed to vvp as +ARG")
    ap.add_argument("--define", action="append", default=[], help="passed to iverilog as -DARG")
    ap.add_argument("--strict", action="store_true", help="exit 1 when the count is not 0")
    args = ap.parse_args(argv)

    rtl, model = (p if os.path.isabs(p) else os.path.join(ROOT, p) for p in (args.rtl, args.model))
    out = args.out if os.path.isabs(args.out) else os.path.join(ROOT, args.out)
    os.makedirs(out, exist_ok=True)
    name = BENCHES[args.bench]["figure"]
    try:
        vvp = compile_bench(args.bench, rtl, model, out, args.define)
        count = run_bench(args.bench, vvp, args.plusarg)
    except BenchError as e:
        sys.stderr.write(f"rtlbench.py {args.bench}: {e}\n")
        return 2
    print(f"{name} = {count}", flush=True)
    if args.strict and count:
        sys.stderr.write(f"rtlbench.py {args.bench}: {name} = {count}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
