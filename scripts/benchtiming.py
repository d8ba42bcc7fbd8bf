#!/usr/bin/env python3
"""Control edges for the plain decks: the sequencer's own edges, fast reads then slow reads.

The system benches (linearity, offset, settling, noise, power) read the column in both modes in
one transient. This script runs rtl/sequencer.sv in Icarus (through scripts/timing.py's bench and
checks) once in each mode, and stitches the two records into one timeline: N fast reads as the
RTL makes them, then the frame that valid marks invalid after a mode change (16 slow reads with no
sample markers, in which the bias settles to the new mode and vclamp to the slow read rate), then N
slow reads as the RTL makes them. Each line is an ngspice PWL source, 0 .. {vdd18} with 100 ps edges, inside a subcircuit:

    .subckt seqpwl<sfx> rst_i clamp_i csen_i rsel_i bias_en_i shs_i shr_i mode_i sample_s sample_r vss

and .param lines tb_fast0<sfx> tb_rf<sfx> tb_slow0<sfx> tb_rs<sfx> tb_n<sfx> tb_end<sfx> (first
read's start and read length of each mode, reads per mode, end of the record) and
tb_<f|s>_<shs|rst|clamp|shr><sfx> (each line's falling edge in a read of that mode, from the read's
start), <sfx> being "" or
"_x10" for the record whose clock, and so every phase, is stretched 10x (the settling bench's
reference). The decks buffer the lines through `lines18` (benches/lib/digital.sp).

    python3 scripts/benchtiming.py --out build/timing NAME:READS[:x10] ...

writes OUT/NAME.sp (and OUT/NAME_x10.sp). Generated files: do not edit. Exits non-zero when the
RTL's edges differ from the read timing that scripts/timing.py checks, or a tool fails.
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import timing  # noqa: E402

WARMUP_READS = 16
# slow reads with no markers between the two modes: the invalid frame after a mode change; a
# stretched record's reads each outlast the bias's settling, and two of them cover its 2 us
SLOW_WARMUP = {1: 16, 10: 2}
PORTS = ["rst", "clamp", "csen", "rsel", "bias_en", "shs", "shr", "mode", "sample_s", "sample_r"]
CLOCK_NS = 5.0


def record(vvp, mode, reads, stretch):
    edges, t_start, t_done = timing.parse(timing.run_tb(vvp, mode, reads, stretch))
    timing.check(edges, t_start, t_done, mode, reads, stretch)
    return edges, t_start, t_done


def levels(events, t_from, t_to, shift):
    """Level changes of one line inside [t_from, t_to], shifted in time; starts and ends low."""
    out, level = [], 0
    for t, v in events:
        if t < t_from or t > t_to:
            continue
        if v != level:
            out.append((t + shift, v))
            level = v
    if level:
        out.append((t_to + shift, 0))
    return out


def instants(edges, t_read_start, sfx, tag):
    """Falling edges of shs, rst, clamp and shr in the first read, ns from its start, as .param
    lines tb_<tag>_<line><sfx>: the decks take their sampling instants from these."""
    out = []
    for p in ("shs", "rst", "clamp", "shr"):
        falls = [t for t, v in edges[p] if v == 0 and t > t_read_start + timing.TOL_NS]
        if not falls:
            timing.fail("no falling %s edge after the read at %.3f ns" % (p, t_read_start))
        out.append("tb_%s_%s%s=%.4fn" % (tag, p, sfx, falls[0] - t_read_start))
    return out


def pwl(name, node, changes):
    pts = ["0 0"]
    for t, v in changes:
        a, b = ("0", "{vdd18}") if v == 1 else ("{vdd18}", "0")
        pts += ["%.4fn %s" % (t, a), "%.4fn %s" % (t + timing.EDGE_NS, b)]
    lines = ["v_%s %s vss PWL(" % (name, node)]
    for i in range(0, len(pts), 6):
        lines.append("+ " + " ".join(pts[i:i + 6]))
    lines.append("+ )")
    return lines


def stitch(vvp, reads, stretch, sfx, warmup=None, xwarmup=None):
    # The fast record starts with a frame of warm-up reads (the sequencer's first frame after
    # reset, which valid marks invalid): from the DC point, the bias DAC's vclamp and the bias
    # lines take that long to reach their running levels at the record's read rate. Its reads
    # carry no sample markers, so the benches never see them. A stretched record gets the same
    # frame: its running levels differ (a lower read rate) and it must reach them too.
    # (its bias settles within about 2 us, so a few stretched reads cover it: xwN)
    chosen = warmup if stretch == 1 else xwarmup
    warm = WARMUP_READS if chosen is None else chosen
    fe, f_first, f_done = record(vvp, 0, reads + warm, stretch)
    swarm = SLOW_WARMUP[stretch]
    se, s_first, s_done = record(vvp, 1, reads + swarm, stretch)
    clk = CLOCK_NS * stretch
    t_rf = timing.TABLE[0]["t_read"] * stretch
    t_rs = timing.TABLE[1]["t_read"] * stretch
    f_start = f_first + warm * t_rf
    s_start = s_first + swarm * t_rs
    # the slow record's first read starts two clocks after the fast record ends, the mode line
    # having risen in between, as the sequencer starts its next frame in the new mode
    shift = f_done + 2 * clk - s_first
    inst = instants(fe, f_start, sfx, "f") + instants(se, s_start, sfx, "s")
    out = ["* generated by scripts/benchtiming.py from rtl/sequencer.sv (Icarus, through"
           " scripts/timing.py); do not edit",
           "* %d fast warm-up reads with no markers, %d fast reads, %d slow reads with no markers"
           " (the invalid frame after the mode change), %d slow reads; clock period %g ns"
           % (warm, reads, swarm, reads, clk),
           ".param tb_fast0%s=%.4fn tb_rf%s=%.4fn tb_slow0%s=%.4fn tb_rs%s=%.4fn"
           % (sfx, f_start, sfx, t_rf, sfx, s_start + shift, sfx, t_rs),
           ".param tb_n%s=%d tb_end%s=%.4fn" % (sfx, reads, sfx, s_done + shift + 2 * clk),
           ".param " + " ".join(inst),
           ".csparam " + " ".join(inst),
           ".csparam tb_fast0%s=%.4fn tb_rf%s=%.4fn tb_slow0%s=%.4fn tb_rs%s=%.4fn tb_end%s=%.4fn"
           % (sfx, f_start, sfx, t_rf, sfx, s_start + shift, sfx, t_rs, sfx,
              s_done + shift + 2 * clk),
           ".subckt seqpwl%s %s vss" % (sfx, " ".join(
               p + "_i" if p not in ("sample_s", "sample_r") else p for p in PORTS))]
    for p in PORTS:
        node = p if p in ("sample_s", "sample_r") else p + "_i"
        if p == "mode":
            # low through the fast reads, high from the gap on
            changes = [(f_done + clk, 1), (s_done + shift + clk, 0)]
        else:
            # a marker pulse that starts at the record's end still ends one clock later
            # a line's edge at the record's end is the next read's start: left out
            tail = clk if p.startswith("sample") else -timing.TOL_NS
            head = f_start + timing.TOL_NS if p.startswith("sample") else 0.0
            s_head = s_start + timing.TOL_NS if p.startswith("sample") else s_first - clk
            changes = levels(fe[p], head, f_done + tail, 0.0) + \
                levels(se[p], s_head, s_done + tail, shift)
        out += pwl(p, node, changes)
    out.append(".ends seqpwl%s" % sfx)
    return "\n".join(out) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--out", default="build/timing")
    ap.add_argument("--build", default="build/rtl")
    ap.add_argument("files", nargs="+",
                    help="NAME:READS[:x10][:wN][:xwN] (wN: N warm-up reads at the real clock, "
                    "xwN: N in the stretched record, not 16)")
    a = ap.parse_args(argv)
    jobs = []
    for spec in a.files:
        parts = spec.split(":")
        warm = [p for p in parts[2:] if p.startswith("w")]
        xwarm = [p for p in parts[2:] if p.startswith("xw")]
        rest = [p for p in parts[2:] if not p.startswith("w") and not p.startswith("xw")]
        if len(parts) < 2 or not parts[1].isdigit() or int(parts[1]) < 1 or \
                rest not in ([], ["x10"]) or len(warm) > 1 or len(xwarm) > 1 or \
                (warm and not warm[0][1:].isdigit()) or \
                (xwarm and (not xwarm[0][2:].isdigit() or rest != ["x10"])):
            timing.fail("cannot read %r (NAME:READS[:x10][:wN][:xwN])" % spec)
        jobs.append((parts[0], int(parts[1]), rest == ["x10"],
                     int(warm[0][1:]) if warm else None,
                     int(xwarm[0][2:]) if xwarm else None))
    vvp = timing.compile_tb(a.build)
    os.makedirs(a.out, exist_ok=True)
    for name, reads, x10, warm, xwarm in jobs:
        for stretch, sfx in ((1, ""), (10, "_x10")) if x10 else ((1, ""),):
            path = os.path.join(a.out, name + sfx + ".sp")
            with open(path, "w") as f:
                f.write(stitch(vvp, reads, stretch, sfx, warm, xwarm))
            print("wrote %s (%d reads a mode)" % (path, reads))
    return 0


if __name__ == "__main__":
    sys.exit(main())
