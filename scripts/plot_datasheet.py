#!/usr/bin/env python3
"""Datasheet plots from a signoff run of the column: noise shares and settling.

    python3 scripts/plot_datasheet.py SPEC_FOLDER OUT_FOLDER

SPEC_FOLDER is a run's spec folder (build/signoff/column/spec after `make signoff`). Writes
OUT_FOLDER/noise_shares.png (the noise bench's shares at tt, both modes) and
OUT_FOLDER/settling.png (out_s and out_r through a full-scale read at tt, each against the same
read stretched 10x, both modes). Generated plots; the docs name the run they come from. Exits
non-zero on a missing or garbled input.
"""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "post"))
import measure as m  # noqa: E402

SHARES = [("cs_clamped", "CS stage, held\nat the clamp"), ("cs_sampled", "CS stage\nat S and R"),
          ("clamp", "clamp kT/C\n(twice)"), ("post", "follower, bus,\noutbuf"),
          ("hold", "Cs, Cr kT/C"), ("men", "enable Men")]
FULL_SCALE_READ = 3  # reads 3..6 of each mode carry 2000, 0, 2000, 0 e-


def figures(path):
    """name = number lines of a post.log."""
    out = {}
    with open(path) as f:
        for ln in f:
            if "=" in ln and not ln.startswith("#"):
                k, _, v = ln.partition("=")
                out[k.strip()] = float(v)
    return out


def noise_plot(spec, out):
    fig = figures(os.path.join(spec, "noise", "tt", "post.log"))
    fig_, ax = plt.subplots(figsize=(5.6, 3.2), dpi=110)
    for i, mode in enumerate(("fast", "slow")):
        vals = [fig[f"enc_{mode}_{k}_e"] for k, _ in SHARES]
        xs = [j + (i - 0.5) * 0.38 for j in range(len(SHARES))]
        ax.bar(xs, vals, width=0.36, label=f"{mode}: {fig[f'enc_{mode}_e']:.1f} e- rms in all")
    ax.set_xticks(range(len(SHARES)), [t for _, t in SHARES], fontsize=7)
    ax.set_ylabel("e- rms (each share alone)")
    ax.set_title("Noise shares, tt, 16-read frame (estimate: noise bench)", fontsize=9)
    ax.legend(fontsize=7)
    fig_.tight_layout()
    fig_.savefig(os.path.join(out, "noise_shares.png"))
    print("plot_datasheet: wrote noise_shares.png", flush=True)


def full_scale(path, stretch):
    cols = m.load_wrdata(path, need=("time", "out_s", "out_r", "sample_s", "sample_r"))
    reads = m.find_reads(cols, stretch=stretch)
    out = {}
    for mode in ("fast", "slow"):
        mine = [r for r in reads if r["mode"] == mode]
        if len(mine) <= FULL_SCALE_READ:
            raise m.MeasureError(f"{path}: no {mode} read {FULL_SCALE_READ}")
        start = mine[FULL_SCALE_READ - 1]["t_r"]
        end = mine[FULL_SCALE_READ]["t_r"]
        t = cols["time"]
        idx = [k for k, x in enumerate(t) if start <= x <= end]
        out[mode] = ([(t[k] - start) / stretch * 1e9 for k in idx],
                     [cols["out_s"][k] for k in idx], [cols["out_r"][k] for k in idx])
    return out


def settling_plot(spec, out):
    run = os.path.join(spec, "settling", "tt")
    real = full_scale(os.path.join(run, "settling.txt"), 1)
    slow = full_scale(os.path.join(run, "settling_x10.txt"), 10)
    fig, axes = plt.subplots(1, 2, figsize=(7.2, 3.0), dpi=110)
    for ax, mode in zip(axes, ("fast", "slow")):
        t, s, r = real[mode]
        t10, s10, r10 = slow[mode]
        ax.plot(t, s, "C0", lw=1, label="out_s")
        ax.plot(t, r, "C1", lw=1, label="out_r")
        ax.plot(t10, s10, "C0--", lw=0.8, label="out_s, stretched 10x")
        ax.plot(t10, r10, "C1--", lw=0.8, label="out_r, stretched 10x")
        ax.set_xlabel("ns from the read's start (stretched: time / 10)")
        ax.set_title(f"{mode} mode, 2000 e-", fontsize=9)
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=6)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "settling.png"))
    print("plot_datasheet: wrote settling.png", flush=True)


def main(argv):
    if len(argv) != 3:
        sys.stderr.write(__doc__)
        return 2
    spec, out = argv[1], argv[2]
    os.makedirs(out, exist_ok=True)
    try:
        noise_plot(spec, out)
        settling_plot(spec, out)
    except (OSError, KeyError, ValueError, m.MeasureError) as e:
        sys.stderr.write(f"plot_datasheet: {e}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
