#!/usr/bin/env python3
"""The sequencer's edges as ngspice PWL sources, for plain decks.

Compiles rtl/sequencer.sv with tb/sequencer_timing_tb.sv in Icarus, runs it for a fixed number of
reads in each mode (fast, slow) at the real clock and with the clock stretched 10x, records every
edge of every line, and writes

    OUT/fast.sp  OUT/slow.sp  OUT/fast_x10.sp  OUT/slow_x10.sp

each with eight PWL voltage sources v_rst v_clamp v_csen v_rsel v_bias_en v_shs v_shr v_mode
(0 .. {vdd18}, 100 ps edges) driving nodes rst_i clamp_i csen_i rsel_i bias_en_i shs_i shr_i
mode_i, and .param lines: t_start (first read's start), t_read (read length), n_reads, t_end (end
of the last read), t_sample_s_<k> and t_sample_r_<k> (end of the out_s and out_r read phases of
read k = 0 .. n_reads-1), repeated as .csparam so that .control blocks see them. v_mode follows mode_q, the mode that the sequencer registered. A deck
buffers these nodes through `lines18` of benches/lib/digital.sp.

    python3 scripts/timing.py [--reads N] [--out build/timing] [--build build/rtl]
    python3 scripts/timing.py --selftest     short tests of the parser and checks (no Icarus)

Checks what it writes against the read timing of the architecture plan (section 2): every read's
shs fall and shr rise, back-to-back reads and one sample_s and sample_r per read; any difference,
a missing line or a failed tool exits non-zero.
"""
import argparse
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LINES = ["rst", "clamp", "csen", "rsel", "bias_en", "shs", "shr", "mode"]
EDGE_NS = 0.1          # PWL edge time
TOL_NS = 0.01
# read length and the edges checked here, ns from the read's start (architecture plan, section 2)
TABLE = {
    0: {"t_read": 70.0, "shs_fall": 40.0, "shr_rise": 50.0, "sample_s": 50.0},
    1: {"t_read": 125.0, "shs_fall": 50.0, "shr_rise": 75.0, "sample_s": 75.0},
}


def fail(msg):
    sys.stderr.write("timing.py: " + msg + "\n")
    sys.exit(1)


def compile_tb(build):
    os.makedirs(build, exist_ok=True)
    vvp = os.path.join(build, "sequencer_timing_tb.vvp")
    cmd = ["iverilog", "-g2012", "-o", vvp,
           os.path.join(ROOT, "rtl", "sequencer.sv"),
           os.path.join(ROOT, "tb", "sequencer_timing_tb.sv")]
    r = subprocess.run(cmd, capture_output=True, text=True)
    if r.returncode != 0:
        fail("iverilog failed:\n" + r.stdout + r.stderr)
    return vvp


def run_tb(vvp, mode, reads, stretch):
    cmd = ["vvp", "-n", vvp, "+mode=%d" % mode, "+reads=%d" % reads, "+stretch=%d" % stretch]
    r = subprocess.run(cmd, capture_output=True, text=True)
    if r.returncode != 0:
        fail("vvp failed (%s):\n%s%s" % (" ".join(cmd), r.stdout, r.stderr))
    return r.stdout


def parse(text):
    """EDGE/START/DONE lines -> ({line: [(t_ns, level)]}, t_start, t_done)."""
    edges = {}
    t_start = t_done = None
    for raw in text.splitlines():
        f = raw.split()
        if not f:
            continue
        want = {"EDGE": 4, "START": 2, "DONE": 2}.get(f[0])
        if want is None:
            continue                     # the simulator's own messages
        try:
            if len(f) != want:
                raise ValueError
            if f[0] == "EDGE":
                if f[3] not in ("0", "1"):
                    raise ValueError
                edges.setdefault(f[1], []).append((float(f[2]), int(f[3])))
            elif f[0] == "START":
                t_start = float(f[1])
            else:
                t_done = float(f[1])
        except ValueError:
            fail("garbled line from the bench: %r" % raw)
    if t_start is None or t_done is None:
        fail("the bench printed no START or DONE line")
    for name in LINES + ["sample_s", "sample_r"]:
        if name not in edges:
            fail("no edges of line %s" % name)
    return edges, t_start, t_done


def transitions(events, t_cut, include_cut):
    """Level changes (t, level) from a 0 start, up to t_cut (inclusive if include_cut)."""
    out = []
    level = 0
    for t, v in events:
        if t > t_cut + TOL_NS or (not include_cut and t > t_cut - TOL_NS):
            break
        if v != level:
            out.append((t, v))
            level = v
    return out


def rising(events, t_cut, include_cut):
    return [t for t, v in transitions(events, t_cut, include_cut) if v == 1]


def check(edges, t_start, t_done, mode, reads, stretch):
    tab = {k: v * stretch for k, v in TABLE[mode].items()}
    starts = rising(edges["rsel"], t_done, False)
    if len(starts) != reads:
        fail("%d reads recorded, expected %d" % (len(starts), reads))
    shs_fall = [t for t, v in transitions(edges["shs"], t_done, False) if v == 0]
    shr_rise = rising(edges["shr"], t_done, False)
    s_s = rising(edges["sample_s"], t_done, True)
    s_r = rising(edges["sample_r"], t_done, True)
    if not (len(shs_fall) == len(shr_rise) == len(s_s) == len(s_r) == reads):
        fail("edge counts differ from %d reads" % reads)
    for k, t0 in enumerate(starts):
        want = {"start": t_start + k * tab["t_read"], "shs": t0 + tab["shs_fall"],
                "shr": t0 + tab["shr_rise"], "sample_s": t0 + tab["sample_s"],
                "sample_r": t0 + tab["t_read"]}
        got = {"start": t0, "shs": shs_fall[k], "shr": shr_rise[k], "sample_s": s_s[k],
               "sample_r": s_r[k]}
        for key in want:
            if abs(want[key] - got[key]) > TOL_NS * stretch:
                fail("read %d: %s at %.3f ns, expected %.3f ns" % (k, key, got[key], want[key]))
    return s_s, s_r


def pwl(name, events, t_end):
    pts = ["0 0"]
    for t, v in transitions(events, t_end, False):
        a, b = ("0", "{vdd18}") if v == 1 else ("{vdd18}", "0")
        pts.append("%.4fn %s" % (t, a))
        pts.append("%.4fn %s" % (t + EDGE_NS, b))
    lines = ["v_%s %s_i 0 PWL(" % (name, name)]
    for i in range(0, len(pts), 6):
        lines.append("+ " + " ".join(pts[i:i + 6]))
    lines.append("+ )")
    return "\n".join(lines)


def write(path, edges, t_start, t_done, mode, reads, stretch, s_s, s_r):
    t_read = TABLE[mode]["t_read"] * stretch
    out = ["* generated by scripts/timing.py from rtl/sequencer.sv (Icarus, tb/sequencer_timing_tb.sv);"
           " do not edit",
           "* %s mode, %d reads, clock period %g ns (every phase x%d): the RTL's own edges"
           % ("slow" if mode else "fast", reads, 5.0 * stretch, stretch),
           ".param t_start = %.4fn" % t_start,
           ".param t_read = %.4fn" % t_read,
           ".param n_reads = %d" % reads,
           ".param t_end = %.4fn" % t_done]
    for k in range(reads):
        out.append(".param t_sample_s_%d = %.4fn t_sample_r_%d = %.4fn" % (k, s_s[k], k, s_r[k]))
    # the same instants as vectors for .control blocks
    out.append(".csparam t_start = %.4fn t_read = %.4fn n_reads = %d t_end = %.4fn"
               % (t_start, t_read, reads, t_done))
    for k in range(reads):
        out.append(".csparam t_sample_s_%d = %.4fn t_sample_r_%d = %.4fn" % (k, s_s[k], k, s_r[k]))
    for name in LINES:
        out.append(pwl(name, edges[name], t_done))
    with open(path, "w") as f:
        f.write("\n".join(out) + "\n")


def _record(mode, reads, stretch=1, t_start=22.5, shift=None, drop=None):
    """A bench record with a known answer: the table's edges, one of them moved or dropped."""
    tab = {k: v * stretch for k, v in TABLE[mode].items()}
    ev = []
    for k in range(reads):
        t0 = t_start * stretch + k * tab["t_read"]
        ev += [("rsel", t0, 1), ("rsel", t0 + tab["t_read"] - 7.5 * stretch, 0),
               ("shs", t0, 1), ("shs", t0 + tab["shs_fall"], 0),
               ("shr", t0 + tab["shr_rise"], 1), ("shr", t0 + tab["shr_rise"] + 10 * stretch, 0),
               ("sample_s", t0 + tab["sample_s"], 1), ("sample_s", t0 + tab["sample_s"] + 5, 0),
               ("sample_r", t0 + tab["t_read"], 1), ("sample_r", t0 + tab["t_read"] + 5, 0)]
    for name in ("rst", "clamp", "csen", "bias_en", "mode"):
        ev.append((name, 2.5, 0))
    if shift:
        ev = [(n, t + shift[2], v) if (n, v) == shift[:2] and t > t_start * stretch + 1 else (n, t, v)
              for n, t, v in ev]
    lines = ["START %.4f" % (t_start * stretch)]
    lines += ["EDGE %s %.4f %d" % (n, t, v) for n, t, v in sorted(ev, key=lambda e: e[1])
              if n != drop]
    lines.append("DONE %.4f" % (t_start * stretch + reads * tab["t_read"]))
    return "\n".join(lines) + "\n"


def selftest():
    """Known answers: a correct record passes; a moved edge, a missing line, a garbled line or a
    missing START fails (each failure must exit non-zero)."""
    def fails(text, mode, reads, stretch=1):
        try:
            e, t0, t1 = parse(text)
            check(e, t0, t1, mode, reads, stretch)
        except SystemExit as x:
            return x.code != 0
        return False
    cases = [
        ("fast record passes", not fails(_record(0, 3), 0, 3)),
        ("slow x10 record passes", not fails(_record(1, 2, 10), 1, 2, 10)),
        ("shs fall 2.5 ns late fails", fails(_record(0, 3, shift=("shs", 0, 2.5)), 0, 3)),
        ("slow table on a fast record fails", fails(_record(0, 3), 1, 3)),
        ("fast x1 record read as x10 fails", fails(_record(0, 3), 0, 3, 10)),
        ("sample_r 5 ns early fails", fails(_record(1, 2, shift=("sample_r", 1, -5.0)), 1, 2)),
        ("missing line fails", fails(_record(0, 3, drop="shr"), 0, 3)),
        ("garbled line fails", fails(_record(0, 3).replace("EDGE shs", "EDGE shs x", 1), 0, 3)),
        ("unknown level fails", fails(_record(0, 3).replace(" 0\n", " x\n", 1), 0, 3)),
        ("no START fails", fails(_record(0, 3).replace("START", "BEGIN"), 0, 3)),
        ("too few reads fails", fails(_record(0, 2), 0, 3)),
    ]
    bad = [name for name, ok in cases if not ok]
    for name, ok in cases:
        print("%s: %s" % ("pass" if ok else "FAIL", name))
    print("%d passed, %d failed" % (len(cases) - len(bad), len(bad)))
    return 1 if bad else 0


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--reads", type=int, default=8, help="reads per file (default 8)")
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "timing"))
    ap.add_argument("--build", default=os.path.join(ROOT, "build", "rtl"))
    ap.add_argument("--selftest", action="store_true", help="run the short tests and exit")
    a = ap.parse_args(argv)
    if a.selftest:
        return selftest()
    if a.reads < 1:
        fail("--reads must be at least 1")
    vvp = compile_tb(a.build)
    os.makedirs(a.out, exist_ok=True)
    for mode, tag in ((0, "fast"), (1, "slow")):
        for stretch, suffix in ((1, ""), (10, "_x10")):
            edges, t_start, t_done = parse(run_tb(vvp, mode, a.reads, stretch))
            s_s, s_r = check(edges, t_start, t_done, mode, a.reads, stretch)
            path = os.path.join(a.out, tag + suffix + ".sp")
            write(path, edges, t_start, t_done, mode, a.reads, stretch, s_s, s_r)
            print("wrote %s (%d reads from %.1f ns)" % (os.path.relpath(path, ROOT), a.reads, t_start))
    return 0


if __name__ == "__main__":
    sys.exit(main())
