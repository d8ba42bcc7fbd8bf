#!/usr/bin/env python3
"""Figures of the column's benches, from the wrdata files their decks leave in the run folder.

    figures.py column    [--dir D] --expect fast=N,slow=M
    figures.py linearity [--dir D] [--skip K]
    figures.py offset    [--dir D]
    figures.py settling  [--dir D] [--skip K]
    figures.py noise     [--dir D] [--frame-reads N]

Each prints `name = number` lines for signoff and exits 1 with a message on any input it cannot
judge (a missing or garbled file, no read, charge in a held phase).
"""
import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402

MODES = ("fast", "slow")


def emit(name, value, fmt="%.6g"):
    print(f"{name} = {fmt % value}")


def reads_by_mode(d, stem, skip=0, stretch=1):
    """The reads of one record, by mode, each mode's first `skip` reads dropped (they settle)."""
    cols = m.load_wrdata(os.path.join(d, stem + ".txt"), need=("time", "out_s", "out_r"))
    reads = m.find_reads(cols, stretch=stretch)
    odd = [r for r in reads if r["mode"] is None]
    if odd:
        raise m.MeasureError(f"{stem}: read at {odd[0]['t_s']*1e9:.1f} ns has neither fast nor "
                             "slow timing")
    out = {}
    for mode in MODES:
        mine = [r for r in reads if r["mode"] == mode][skip:]
        if not mine:
            raise m.MeasureError(f"{stem}: no {mode} read after the first {skip}")
        out[mode] = mine
    return out


def column(a):
    expect = {}
    for part in a.expect.split(","):
        k, _, v = part.partition("=")
        if k not in MODES or not v.isdigit():
            raise m.MeasureError(f"--expect: cannot read {part!r}")
        expect[k] = int(v)
    cols = m.load_wrdata(os.path.join(a.dir, "column.txt"), need=("time", "out_s", "out_r"))
    reads = m.find_reads(cols)
    fits = {mode: m.misreads(reads, mode, expect.get(mode, 0)) for mode in MODES}
    # the reads in time order: a valid read's error is its distance from its mode's line in e-;
    # a misread is a valid read more than 40 e- off, or a valid read missing
    err_of = {}
    for mode in MODES:
        for r, (_, e) in zip(m.valid_reads(reads, mode), fits[mode][2]):
            err_of[id(r)] = e
    print("#  time (ns)  mode  valid  charge (e-)  signal (mV)  error (e-)")
    for r in reads:
        e = err_of.get(id(r))
        err = f"{e:10.1f}" + ("  misread" if abs(e) > 40.0 else "") if e is not None else ""
        print(f"# {r['t_s']*1e9:10.2f}  {r['mode'] or '?':4s}  {int(r['valid']):5d}  "
              f"{r['charge_e']:11.1f}  {r['signal']*1e3:11.4f}  {err}")
    for mode in MODES:
        bad, slope, errs = fits[mode]
        emit(f"misreads_{mode}", bad, "%d")
        emit(f"reads_{mode}", len(m.valid_reads(reads, mode)), "%d")
        if errs:
            emit(f"slope_{mode}_uv_per_e", slope * 1e6)
            emit(f"worst_{mode}_e", max(abs(e) for _, e in errs))


def linearity(a):
    by = reads_by_mode(a.dir, "linearity", a.skip)
    for mode in MODES:
        reads = by[mode]
        if len(reads) < 3:
            raise m.MeasureError(f"linearity: {len(reads)} {mode} reads after the skip")
        cvf, inl = m.linearity([r["charge_e"] for r in reads], [r["signal"] for r in reads])
        emit(f"cvf_{mode}_uv_per_e", cvf * 1e6)
        emit(f"inl_{mode}_pct", inl)


def offset(a):
    by = reads_by_mode(a.dir, "offset", a.skip)
    for mode in MODES:
        last = by[mode][-1]
        if abs(last["charge_e"]) > 1.0:
            raise m.MeasureError(f"offset: the last {mode} read holds {last['charge_e']:.1f} e-")
        emit(f"offset_{mode}_mv", last["signal"] * 1e3)


def settling(a):
    """Each output at the end of its read phase against the same read with every phase stretched
    10x, both taken from the last settling read (zero charge) of their own record. The reference
    removes what the read rate alone moves (the bias DAC's vclamp droops more at a higher rate,
    shifting out_s and out_r together) and keeps what a short phase leaves unsettled."""
    if a.skip < 1:
        raise m.MeasureError("settling: needs --skip 1 or more (the last skipped read is the "
                             "reference)")
    run = reads_by_mode(a.dir, "settling", a.skip - 1)
    ref = reads_by_mode(a.dir, "settling_x10", a.skip - 1, stretch=10)
    for mode in MODES:
        mine, theirs = run[mode], ref[mode]
        if len(mine) != len(theirs) or len(mine) < 2:
            raise m.MeasureError(f"settling: {len(mine)} {mode} reads against {len(theirs)} "
                                 "stretched")
        for rd in (mine[0], theirs[0]):
            if abs(rd["charge_e"]) > 1.0:
                raise m.MeasureError(f"settling: the {mode} reference read holds charge")
        worst = 0.0
        for x, y in zip(mine[1:], theirs[1:]):
            if abs(x["charge_e"] - y["charge_e"]) > 1.0:
                raise m.MeasureError(f"settling: {mode} charges differ between the two runs")
            for k in ("s", "r"):
                worst = max(worst, abs((x[k] - mine[0][k]) - (y[k] - theirs[0][k])))
        emit(f"error_{mode}_mv", worst * 1e3)
        emit(f"rate_shift_{mode}_mv", (mine[0]["r"] - theirs[0]["r"]) * 1e3)


def noise(a):
    """The output noise split at cs. The devices ahead of the clamp are taken as one current into
    cs (cs's noise over its impedance, with Men's 4kT/Ron); that current reaches the read at four
    instants: at S and R through cs's transfer to out_s, and at both clamp openings of the pixel,
    a frame apart, through what the clamp holds on Mcap there. The rest is sampled at S and R
    alone. Referred to the input by the bench's own CVF, with the clamp's and the hold
    capacitors' kT/C added: an estimate, for a frame of --frame-reads reads."""
    temp = os.environ.get("SIGNOFF_TEMP")
    try:
        temp = float(temp)
    except (TypeError, ValueError):
        raise m.MeasureError(f"noise: SIGNOFF_TEMP is not a temperature: {temp!r}")
    if a.frame_reads < 1:
        raise m.MeasureError("noise: --frame-reads must be 1 or more")
    need = ("t_s", "t_c", "t_r", "t_read", "cvf", "c_clamp", "g_clamp", "c_hs", "c_hr", "g_hold",
            "r_men")
    for mode in MODES:
        p = m.load_params(os.path.join(a.dir, f"noise_{mode}_par.txt"), need=need)
        if not p["t_s"] < p["t_c"] < p["t_r"]:
            raise m.MeasureError(f"noise: {mode} instants out of order: S {p['t_s']:.3g}, clamp "
                                 f"{p['t_c']:.3g}, R {p['t_r']:.3g} s")
        if not p["r_men"] > 0:
            raise m.MeasureError(f"noise: Ron must be positive, got {p['r_men']}")
        out = m.load_wrdata(os.path.join(a.dir, f"noise_{mode}.txt"),
                            need=("frequency", "onoise_spectrum"))
        f = out["frequency"]
        cs = m.load_wrdata(os.path.join(a.dir, f"noise_{mode}_cs.txt"),
                           need=("frequency", "cs_spectrum"))
        tb = m.load_wrdata(os.path.join(a.dir, f"noise_{mode}_tb.txt"),
                           need=("frequency", "zb_re", "zb_im", "tb_re", "tb_im"))
        tc = m.load_wrdata(os.path.join(a.dir, f"noise_{mode}_tc.txt"),
                           need=("frequency", "tc_re", "tc_im"))
        men = m.load_wrdata(os.path.join(a.dir, f"noise_{mode}_men.txt"),
                            need=("frequency", "z_men"))
        for name, cols in (("cs transfer", tb), ("clamp transfer", tc), ("Men transfer", men)):
            m.same_grid(f, cols["frequency"], name)
        z_b = m.complex_column(tb, "zb_re", "zb_im")
        t_b = m.complex_column(tb, "tb_re", "tb_im")
        t_c = m.complex_column(tc, "tc_re", "tc_im")
        if any(abs(z) == 0 for z in z_b):
            raise m.MeasureError(f"noise: {mode}: zero impedance at cs")
        # cs's gain to out_s
        gain_b = [x / z for x, z in zip(t_b, z_b)]
        acs = [abs(g) for g in gain_b]
        pre, post = m.split_at_clamp(f, out["onoise_spectrum"], cs["frequency"],
                                     cs["cs_spectrum"], f, acs)

        # the devices ahead of the clamp as one current into cs; Men's from its 4kT/Ron
        i2_men = 4 * m.K_B * (temp + 273.15) / p["r_men"]
        i2_cs = [c * c / abs(z) ** 2 for c, z in zip(cs["cs_spectrum"], z_b)]
        i2_men = [i2_men * (zm / abs(z)) ** 2 for zm, z in zip(men["z_men"], z_b)]

        # a step held on Mcap reaches out_s as a step of cs does, with cs's gain at 1 MHz
        a0 = m.at_frequency(f, gain_b, 1e6)
        if not (a0.real > 0 and abs(a0.imag) < 0.2 * a0.real):
            raise m.MeasureError(f"noise: {mode}: cs's gain to out_s at 1 MHz is {a0:.3g}")
        held = [a0.real * x for x in t_c]
        frame = a.frame_reads * p["t_read"]
        sampled = [(p["t_s"], 1, t_b), (p["t_r"], -1, t_b)]
        clamped = [(p["t_c"] - frame, -1, held), (p["t_c"], 1, held)]
        v2_pre = m.integrate_transfers(f, [x + y for x, y in zip(i2_cs, i2_men)],
                                       sampled + clamped)
        v2_clamped = m.integrate_transfers(f, i2_cs, clamped)
        v2_sampled = m.integrate_transfers(f, i2_cs, sampled)
        v2_men = m.integrate_transfers(f, i2_men, sampled + clamped)
        v2_post = m.integrate_weighted(f, post, [(p["t_s"], 1), (p["t_r"], -1)])
        total, parts = m.enc(v2_pre, v2_post, p["cvf"], temp, p["c_clamp"], p["g_clamp"],
                             p["c_hs"], p["c_hr"], p["g_hold"])
        emit(f"enc_{mode}_e", total)
        for k, v in parts.items():
            emit(f"enc_{mode}_{k}_e", v)
        emit(f"enc_{mode}_men_e", math.sqrt(v2_men) / p["cvf"])
        emit(f"enc_{mode}_cs_clamped_e", math.sqrt(v2_clamped) / p["cvf"])
        emit(f"enc_{mode}_cs_sampled_e", math.sqrt(v2_sampled) / p["cvf"])
        emit(f"clamp_band_{mode}_mhz",
             m.band_edge(f, [x / z for x, z in zip(t_c, z_b)]) / 1e6)
        emit(f"frame_{mode}_ns", frame * 1e9)
        emit(f"c_clamp_{mode}_ff", p["c_clamp"] * 1e15)
        emit(f"c_hold_{mode}_ff", p["c_hs"] * 1e15)
        emit(f"g_clamp_{mode}", p["g_clamp"])
        emit(f"g_hold_{mode}", p["g_hold"])


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("what", choices=["column", "linearity", "offset", "settling", "noise"])
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    ap.add_argument("--expect", default="fast=0,slow=0")
    ap.add_argument("--skip", type=int, default=1)
    ap.add_argument("--frame-reads", type=int, default=16)
    a = ap.parse_args(argv)
    try:
        globals()[a.what](a)
    except m.MeasureError as e:
        print(f"figures {a.what}: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
