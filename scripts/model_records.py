#!/usr/bin/env python3
"""The model's long records: transfer curve and offset draws, too long for the transistors.

    python3 scripts/model_records.py [--params model/params/tt.params] [--out build/records]
                                     [--doc doc] [--draws 1000]

In Icarus, the sequencer drives model/column_model.sv with the parameters given:
  - transfer: 0 to 3000 e- in 20 e- steps (past the 2000 e- full scale), both modes
    (tb/model_read_tb.sv); CVF is the least-squares slope over 0..2000 e-, INL the worst residual
    over the fitted full scale, as the linearity bench defines them;
  - offsets: N models, each with its own mismatch draw (SEED 1..N: fixed) at the S - R offset
    sigma of the parameter file, read 0 e- in each mode (tb/model_offset_tb.sv).
Writes doc/model_transfer.png, doc/model_offset.png and doc/model_records.md (figures, run date,
parameter file); exits non-zero when a tool fails or a figure cannot be made.
"""
import argparse
import datetime
import math
import os
import statistics
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "model"))
import fit  # noqa: E402
from fit import MeasureError  # noqa: E402

STEP_E, TOP_E = 20, 3000


def say(msg):
    print("records: " + msg, flush=True)


def run(cmd, log):
    with open(log, "w") as f:
        r = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, cwd=ROOT)
    if r.returncode != 0:
        raise MeasureError(f"{cmd[0]} failed (exit {r.returncode}), see {log}")
    with open(log) as f:
        return f.read()


def sources(tb):
    return [os.path.join(ROOT, "rtl", "sequencer.sv"), os.path.join(ROOT, "model", "column_model.sv"),
            os.path.join(ROOT, "tb", tb)]


def transfer(params, out):
    charges = list(range(0, TOP_E + 1, STEP_E))
    lst = os.path.join(out, "transfer_charges.txt")
    with open(lst, "w") as f:
        for mode in (0, 1):
            # a 0 e- read first: the curve starts from a settled read
            f.write(f"{mode} 0\n")
            f.writelines(f"{mode} {q}\n" for q in charges)
    vvp = os.path.join(out, "model_read_tb.vvp")
    run(["iverilog", "-g2012", "-o", vvp, f'-Pmodel_read_tb.PARAMS="{params}"']
        + sources("model_read_tb.sv"), os.path.join(out, "iverilog_transfer.log"))
    got = fit.parse_model_reads(run(["vvp", "-n", vvp, "+charges=" + lst],
                                    os.path.join(out, "transfer.log")))
    curves = {}
    for mode in fit.MODES:
        reads = got[mode][1:]
        if [q for q, _ in reads] != [float(q) for q in charges]:
            raise MeasureError(f"transfer, {mode}: {len(reads)} reads for {len(charges)} charges")
        curves[mode] = reads
    return curves


def offsets(params, out, draws):
    vvp = os.path.join(out, "model_offset_tb.vvp")
    run(["iverilog", "-g2012", "-o", vvp, f'-Pmodel_offset_tb.PARAMS="{params}"',
         f"-Pmodel_offset_tb.N={draws}"] + sources("model_offset_tb.sv"),
        os.path.join(out, "iverilog_offset.log"))
    res = {}
    for i, mode in enumerate(fit.MODES):
        say(f"offset draws, {mode} mode ({draws} models)")
        text = run(["vvp", "-n", vvp, f"+mode={i}", "+reads=2"],
                   os.path.join(out, f"offset_{mode}.log"))
        vals = []
        for ln in text.splitlines():
            f = ln.split()
            if f and f[0] == "OFFSET":
                if len(f) != 4 or f[1] != str(i):
                    raise MeasureError(f"offset, {mode}: garbled line {ln!r}")
                v = float(f[3])
                if math.isnan(v) or math.isinf(v):
                    raise MeasureError(f"offset, {mode}: {ln!r}")
                vals.append(v)
        if len(vals) != draws:
            raise MeasureError(f"offset, {mode}: {len(vals)} draws for {draws}")
        res[mode] = vals
    return res


def plots(curves, figs, offs, doc, tag):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True,
                                 gridspec_kw={"height_ratios": [2, 1]})
    for mode, color in zip(fit.MODES, ("C0", "C1")):
        q = [c for c, _ in curves[mode]]
        s = [1e3 * v for _, v in curves[mode]]
        a1.plot(q, s, color=color, label=f"{mode}: {figs[mode]['cvf'] * 1e6:.2f} uV/e-")
        a, b, _ = fit.fit_line([c for c in q if c <= fit.FULL_SCALE_E],
                               [v for c, v in zip(q, s) if c <= fit.FULL_SCALE_E])
        res = [100.0 * (v - (a + b * c)) / (b * fit.FULL_SCALE_E) for c, v in zip(q, s)]
        a2.plot(q, res, color=color, label=f"{mode}: INL {figs[mode]['inl']:.2f} % FS")
    for ax in (a1, a2):
        ax.axvline(fit.FULL_SCALE_E, color="0.6", lw=0.8, ls="--")
        ax.grid(alpha=0.3)
        ax.legend(loc="upper left", fontsize=8)
    a1.set_ylabel("out_s - out_r (mV)")
    a2.set_ylabel("residual (% FS)")
    a2.set_xlabel("charge on pd0 (e-)")
    a2.set_ylim(-2.5, 2.5)
    a1.set_title(f"Model transfer curve, {tag} (line fitted over 0..2000 e-)", fontsize=10)
    fig.tight_layout()
    fig.savefig(os.path.join(doc, "model_transfer.png"), dpi=90)
    plt.close(fig)

    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    for mode, color in zip(fit.MODES, ("C0", "C1")):
        v = [1e3 * x for x in offs[mode]]
        ax.hist(v, bins=40, histtype="step", color=color,
                label=f"{mode}: mean {statistics.mean(v):.3f}, sigma {statistics.stdev(v):.3f} mV")
    ax.set_xlabel("out_s - out_r at 0 e- (mV)")
    ax.set_ylabel("draws")
    ax.set_title(f"Model offset, {len(offs['fast'])} mismatch draws, {tag}", fontsize=10)
    ax.legend(fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(doc, "model_offset.png"), dpi=90)
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--params", default="model/params/tt.params")
    ap.add_argument("--out", default="build/records")
    ap.add_argument("--doc", default="doc")
    ap.add_argument("--draws", type=int, default=1000)
    a = ap.parse_args(argv)
    params = os.path.abspath(os.path.join(ROOT, a.params))
    out = os.path.abspath(os.path.join(ROOT, a.out))
    doc = os.path.abspath(os.path.join(ROOT, a.doc))
    os.makedirs(out, exist_ok=True)
    p = fit.read_params(params)
    with open(params) as f:
        source = [ln[1:].strip() for ln in f if ln.startswith("#")]

    say(f"transfer curve 0..{TOP_E} e- in {STEP_E} e- steps, both modes ({a.params})")
    curves = transfer(params, out)
    figs = {}
    for mode in fit.MODES:
        fs = [(q, s) for q, s in curves[mode] if q <= fit.FULL_SCALE_E]
        c, inl = fit.linearity([q for q, _ in fs], [s for _, s in fs], fit.FULL_SCALE_E)
        top = curves[mode][-1]
        figs[mode] = {"cvf": c, "inl": inl, "top_mv": 1e3 * top[1], "top_e": top[0]}
        say(f"{mode}: CVF {c * 1e6:.3f} uV/e-, INL {inl:.3f} % FS, {top[1] * 1e3:.1f} mV at "
            f"{top[0]:.0f} e-")
    offs = offsets(params, out, a.draws)
    for mode in fit.MODES:
        figs[mode]["off_mean"] = 1e3 * statistics.mean(offs[mode])
        figs[mode]["off_sigma"] = 1e3 * statistics.stdev(offs[mode])
        say(f"{mode}: offset mean {figs[mode]['off_mean']:.3f} mV, sigma "
            f"{figs[mode]['off_sigma']:.3f} mV (parameter {p[f'offset_sigma_{mode}_mv']:.4f})")

    corner = os.path.basename(params).split(".")[0]
    plots(curves, figs, offs, doc, f"{corner} parameters")
    today = datetime.date.today().isoformat()
    lines = [
        "# Model records",
        "",
        f"Made by `make records` (scripts/model_records.py) on {today}, from the real-number model "
        f"(model/column_model.sv) with `{a.params}`, whose header reads:",
        "",
    ] + [f"> {s}" for s in source] + [
        "",
        "Every figure here comes from the model, not from a transistor simulation. The transfer "
        f"curve runs 0 to {TOP_E} e- in {STEP_E} e- steps in each mode (CVF: least-squares slope "
        "over 0..2000 e-; INL: worst residual over the fitted full scale). The offset record is "
        f"{a.draws} models with fixed seeds 1..{a.draws}, each drawing its S - R mismatch offset "
        "at the parameter file's sigma (the offset bench's 30 seeds on the extracted core), read "
        "at 0 e-.",
        "",
        "| figure | fast | slow |",
        "|---|---|---|",
        f"| CVF, 0..2000 e- (uV/e-) | {figs['fast']['cvf'] * 1e6:.2f} | "
        f"{figs['slow']['cvf'] * 1e6:.2f} |",
        f"| INL, 0..2000 e- (% FS) | {figs['fast']['inl']:.3f} | {figs['slow']['inl']:.3f} |",
        f"| signal at {TOP_E} e- (mV) | {figs['fast']['top_mv']:.1f} | "
        f"{figs['slow']['top_mv']:.1f} |",
        f"| clip level at the outputs, col_clip x ob_gain (mV) | "
        f"{1e3 * p['col_clip_fast'] * p['ob_gain_fast']:.0f} | "
        f"{1e3 * p['col_clip_slow'] * p['ob_gain_slow']:.0f} |",
        f"| offset mean, {a.draws} draws (mV) | {figs['fast']['off_mean']:.3f} | "
        f"{figs['slow']['off_mean']:.3f} |",
        f"| offset sigma, {a.draws} draws (mV) | {figs['fast']['off_sigma']:.3f} | "
        f"{figs['slow']['off_sigma']:.3f} |",
        "",
        "![model transfer curve](model_transfer.png)",
        "![model offset histogram](model_offset.png)",
        "",
    ]
    with open(os.path.join(doc, "model_records.md"), "w") as f:
        f.write("\n".join(lines))
    say(f"wrote {os.path.join(a.doc, 'model_transfer.png')}, model_offset.png, model_records.md")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, ValueError) as e:
        sys.stderr.write(f"records: {e}\n")
        sys.exit(1)
