#!/usr/bin/env python3
"""Plots of a column bench run for the docs: the reads against their charge, and the outputs.

    python3 scripts/plot_column.py RUN_FOLDER OUT_FOLDER

RUN_FOLDER is a column bench run (it holds column.txt, as `make column` leaves it in
build/signoff/column.sim.column/spec/column/tt). Writes OUT_FOLDER/column_reads.png (signal
against injected charge, reads marked valid, both modes, with each mode's fitted line) and
OUT_FOLDER/column_outputs.png (out_s and out_r over four fast reads of the pattern). Generated
plots; the docs name the run they come from.
"""
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "post"))
import measure as m  # noqa: E402


def main(argv):
    if len(argv) != 3:
        sys.stderr.write(__doc__)
        return 2
    run, out = argv[1], argv[2]
    try:
        cols = m.load_wrdata(os.path.join(run, "column.txt"), need=("time", "out_s", "out_r"))
        reads = m.find_reads(cols)
    except m.MeasureError as e:
        sys.stderr.write(f"plot_column: {e}\n")
        return 1
    os.makedirs(out, exist_ok=True)
    fig, ax = plt.subplots(figsize=(5, 3.4), dpi=110)
    for mode, mark in (("fast", "o"), ("slow", "s")):
        rs = m.valid_reads(reads, mode)
        if len(rs) < 2:
            continue
        q = [r["charge_e"] for r in rs]
        v = [r["signal"] * 1e3 for r in rs]
        a, b, _ = m.fit_line(q, v)
        ax.plot(q, v, mark, mfc="none", label=f"{mode}: {b*1e3:.1f} uV/e-")
        ax.plot([0, 2000], [a, a + 2000 * b], "-", lw=0.8)
    ax.set_xlabel("injected charge (e-)")
    ax.set_ylabel("out_s - out_r (mV)")
    ax.set_title("column bench, tt, schematic: reads marked valid", fontsize=9)
    ax.legend(fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "column_reads.png"))
    plt.close(fig)

    fast = m.valid_reads(reads, "fast")
    if len(fast) >= 5:
        t0, t1 = fast[0]["t_s"] - 40e-9, fast[4]["t_s"] + 30e-9
        t = cols["time"]
        idx = [i for i, x in enumerate(t) if t0 <= x <= t1]
        fig, ax = plt.subplots(figsize=(6, 3.2), dpi=110)
        ax.plot([t[i] * 1e9 for i in idx], [cols["out_s"][i] for i in idx], label="out_s")
        ax.plot([t[i] * 1e9 for i in idx], [cols["out_r"][i] for i in idx], label="out_r")
        for r in fast[:5]:
            ax.axvline(r["t_s"] * 1e9, color="k", lw=0.4, ls=":")
        ax.set_xlabel("time (ns)")
        ax.set_ylabel("V")
        ax.set_title("column bench, tt, schematic: outputs, fast reads 0..4 "
                     "(dotted: sample_s)", fontsize=9)
        ax.legend(fontsize=8)
        fig.tight_layout()
        fig.savefig(os.path.join(out, "column_outputs.png"))
        plt.close(fig)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
