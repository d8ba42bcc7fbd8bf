#!/usr/bin/env python3
"""Model bench: fit the column model at signoff's corner and compare it with the transistors.

Run by signoff as a command bench (from the project's root, with SIGNOFF_DIR, SIGNOFF_HEADER,
SIGNOFF_NETLIST and SIGNOFF_CORNER set):

  1. the transistor read: benches/model/read.sp (the core extracted, the rest of the column,
     the sequencer's recorded edges build/timing/model.sp through the kit's buffers and the level
     shifters, 1 pF on each output) reads the pattern of benches/model/fit.py in both modes;
  2. the fit: the model's parameters from that read's fit reads, written to
     SIGNOFF_DIR/model_<corner>.params;
  3. the model: tb/model_read_tb.sv (the sequencer driving model/column_model.sv in Icarus) reads
     the same pattern, and then (after a 0 e- read) 0 to 2000 e- in 100 e- steps, in both modes;
  4. figures: cvf_error_pct (the worse mode's |model - transistor| / transistor CVF on the
     pattern's compared reads), the model's own CVF and INL on its sweep, and cross-checks.

Exits non-zero, with no figure, when a simulation fails or a figure cannot be made.
"""
import datetime
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import fit  # noqa: E402
from fit import MeasureError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(HERE))


def say(msg):
    print("model bench: " + msg, flush=True)


def emit(name, value, fmt="%.6g"):
    print(f"{name} = {fmt % value}", flush=True)


def env(name):
    v = os.environ.get(name)
    if not v:
        raise MeasureError(f"{name} is not set (run me through signoff)")
    return v


def offset_sigma(corner):
    path = os.path.join(ROOT, "model", "offset_sigma.txt")
    with open(path) as f:
        for ln in f:
            parts = ln.split()
            if parts and not parts[0].startswith("#") and parts[0] == corner:
                if len(parts) != 3:
                    raise MeasureError(f"{path}: garbled line for {corner}")
                return {"fast": float(parts[1]), "slow": float(parts[2])}
    raise MeasureError(f"{path}: no offset sigma for corner {corner}")


def charges_deck(tm):
    """Iq: a 2 ns current pulse for each read's charge, in P4 of the read before."""
    pts = ["0 0"]
    for mode in fit.MODES:
        for k, q in enumerate(fit.PATTERN):
            if q == 0:
                continue
            if mode == "fast":
                t = tm["tb_fast0"] + (k - 1) * tm["tb_rf"] + tm["tb_f_shr"] + 3e-9
            else:
                t = tm["tb_slow0"] + (k - 1) * tm["tb_rs"] + tm["tb_s_shr"] + 5e-9
            amp = q * fit.Q_E / 2e-9
            pts += [f"{t:.5e} 0", f"{t + 0.1e-9:.5e} {amp:.6e}", f"{t + 2e-9:.5e} {amp:.6e}",
                    f"{t + 2.1e-9:.5e} 0"]
    lines = ["* the pattern's charges (benches/model/model_bench.py)", "Iq qn 0 pwl("]
    lines += ["+ " + p for p in pts]
    lines.append("+ )")
    # alpha and the read tau: Q_INJ into hs after the hold of read INJ in each mode
    amp = fit.Q_INJ / 0.2e-9
    pts = ["0 0"]
    for mode in fit.MODES:
        t = fit.instants(tm, mode, fit.INJ)["inj"]
        pts += [f"{t:.5e} 0", f"{t + 0.1e-9:.5e} {amp:.6e}", f"{t + 0.2e-9:.5e} {amp:.6e}",
                f"{t + 0.3e-9:.5e} 0"]
    lines += ["* the hold node's injection", "Iinj 0 hs pwl("] + ["+ " + p for p in pts] + ["+ )"]
    return "\n".join(lines) + "\n"


def run(cmd, log, cwd):
    with open(log, "w") as f:
        r = subprocess.run(cmd, cwd=cwd, stdout=f, stderr=subprocess.STDOUT)
    if r.returncode != 0:
        with open(log) as f:
            tail = f.read()[-2000:]
        raise MeasureError(f"{' '.join(cmd)} failed (exit {r.returncode}); {log} ends:\n{tail}")


def transistor_read(d, header, netlist, tm):
    with open(os.path.join(HERE, "read.sp")) as f:
        deck = f.read()
    deck = deck.replace("$SIGNOFF_HEADER", header).replace("$SIGNOFF_NETLIST", netlist)
    deck = deck.replace("$ROOT", ROOT)
    with open(os.path.join(d, "model_read.sp"), "w") as f:
        f.write(deck)
    with open(os.path.join(d, "charges.sp"), "w") as f:
        f.write(charges_deck(tm))
    out = os.path.join(d, "model_read.txt")
    if os.path.exists(out):
        os.remove(out)
    run(["ngspice", "-b", "model_read.sp"], os.path.join(d, "model_read.log"), d)
    with open(os.path.join(d, "model_read.log")) as f:
        log = f.read()
    for bad in ("Error:", "error:", "Timestep too small", "doAnalyses"):
        if bad in log:
            raise MeasureError(f"ngspice reported '{bad}' (model_read.log)")
    cols = fit.load_wrdata(out, need=("time", "pd", "cs", "g_sf", "col", "hs", "hr", "out_s",
                                      "out_r", "i_q"))
    end = tm["tb_slow0"] + len(fit.PATTERN) * tm["tb_rs"]
    if cols["time"][-1] < end - 1e-9:
        raise MeasureError(f"model_read.txt ends at {cols['time'][-1] * 1e9:.1f} ns, before "
                           f"{end * 1e9:.1f} ns")
    return cols


def model_read(d, params, reads):
    """The model on the reads [(mode, charge)], through the sequencer in Icarus."""
    lst = os.path.join(d, "model_charges.txt")
    with open(lst, "w") as f:
        for mode, q in reads:
            f.write(f"{fit.MODES.index(mode)} {q}\n")
    vvp = os.path.join(d, "model_read_tb.vvp")
    run(["iverilog", "-g2012", "-o", vvp, '-Pmodel_read_tb.PARAMS="%s"' % params,
         os.path.join(ROOT, "rtl", "sequencer.sv"), os.path.join(ROOT, "model", "column_model.sv"),
         os.path.join(ROOT, "tb", "model_read_tb.sv")], os.path.join(d, "iverilog.log"), d)
    run(["vvp", "-n", vvp, "+charges=" + lst], os.path.join(d, "model_run.log"), d)
    with open(os.path.join(d, "model_run.log")) as f:
        got = fit.parse_model_reads(f.read())
    for mode in fit.MODES:
        want = [q for m, q in reads if m == mode]
        have = [q for q, _ in got[mode]]
        if len(have) != len(want) or any(abs(a - b) > 1e-3 for a, b in zip(have, want)):
            raise MeasureError(f"model read, {mode}: {len(have)} reads for {len(want)} charges")
    return got


def main():
    d = env("SIGNOFF_DIR")
    header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
    corner = env("SIGNOFF_CORNER")
    sigma = offset_sigma(corner)
    tm = fit.load_timing(os.path.join(ROOT, "build", "timing", "model.sp"))

    # 1. the transistor read
    say(f"transistor read at {corner} (ngspice, core extracted, both modes)")
    t0 = datetime.datetime.now()
    cols = transistor_read(d, header, netlist, tm)
    say(f"transistor read done in {(datetime.datetime.now() - t0).seconds} s")
    vals, tr = {}, {}
    for mode in fit.MODES:
        vals[mode] = [fit.read_values(cols, tm, mode, k) for k in range(len(fit.PATTERN))]
        for k, q in enumerate(fit.PATTERN):
            got = fit.charge_of_read(cols, tm, mode, k)
            if abs(got - q) > 0.01 * q + 1.0:
                raise MeasureError(f"{mode} read {k}: {got:.1f} e- delivered, {q} meant")
        tr[mode] = fit.cvf([fit.PATTERN[k] for k in fit.COMPARE],
                           [vals[mode][k]["signal"] for k in fit.COMPARE])

    # 2. the fit
    say("fitting the model's parameters")
    p, info = fit.fit_params(vals, sigma)
    pfile = os.path.join(d, f"model_{corner}.params")
    fit.write_params(pfile, p, [
        f"latent-column model parameters, {corner} ({os.environ.get('SIGNOFF_PROCESS', '?')}, "
        f"{os.environ.get('SIGNOFF_VDD', '?')} V, {os.environ.get('SIGNOFF_TEMP', '?')} C)",
        "written by benches/model/model_bench.py (signoff bench model) from its transistor read "
        f"(extracted core), {datetime.date.today().isoformat()}, run folder {d}",
        "offset_sigma_*: the offset bench's sigma of 30 seeds (model/offset_sigma.txt)"])
    say(f"wrote {pfile}")

    # 3. the model: the same pattern, then its own sweep
    say("model reads (Icarus: sequencer and column model)")
    reads = []
    for mode in fit.MODES:
        reads += [(mode, q) for q in fit.PATTERN + fit.SETTLE + fit.SWEEP]
    got = model_read(d, pfile, reads)

    # 4. figures
    n = len(fit.PATTERN)
    mod, inl = {}, {}
    for mode in fit.MODES:
        pat = got[mode][:n]
        mod[mode] = fit.cvf([pat[k][0] for k in fit.COMPARE], [pat[k][1] for k in fit.COMPARE])
        sw = got[mode][n + len(fit.SETTLE):]
        c, inl[mode] = fit.linearity([q for q, _ in sw], [s for _, s in sw], fit.FULL_SCALE_E)
        emit(f"model_cvf_{mode}_uvpe", c * 1e6)
        emit(f"model_inl_{mode}_pct", inl[mode])
        emit(f"tr_cvf_{mode}_uvpe", tr[mode] * 1e6)
        emit(f"model_pattern_cvf_{mode}_uvpe", mod[mode] * 1e6)
        over_t = vals[mode][fit.OVER]["signal"]
        emit(f"over_range_{mode}_mv", over_t * 1e3)
        emit(f"model_over_range_{mode}_mv", pat[fit.OVER][1] * 1e3)
    errs, worst = fit.cvf_error_pct(mod, tr)
    for mode in fit.MODES:
        emit(f"cvf_error_{mode}_pct", errs[mode])
    emit("model_inl_pct", max(inl.values()))
    for k, v in sorted(info.items()):
        emit(f"fit_{k}", v)
    emit("cvf_error_pct", worst)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, ValueError) as e:
        sys.stderr.write(f"model bench: {e}\n")
        sys.exit(1)
