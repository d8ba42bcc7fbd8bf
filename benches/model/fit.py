"""Model bench: the charge pattern, the fit of the model's parameters, and its figures.

The transistor read (benches/model/read.sp) runs, in each mode after the warm-up frame, the reads
of PATTERN. Reads REF, Q_HI and Q_LO each follow a 0 e- read, so their differences are the chain's
response to a charge alone; the fit takes block gains from them at the nodes of pixel 0 and the
hold stage (pd, cs, g_sf, col, hs, hr, out_s, out_r), at the sequencer's recorded instants. The
reads COMPARE are the pattern on which the model and the transistors are compared; OVER is the
over-range read, which gives the clip level. In read INJ (a 0 e- read that no figure uses) the
bench injects Q_INJ into hs just after the hold, as the dsstage bench does: against read REF, the
hold node's move while the output follows is alpha of the output's, and the output's approach is
the read tau.

Every function raises MeasureError on input that it cannot judge.
"""
import math
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "post"))
from measure import (MeasureError, Q_E, fit_line, integrate, linearity, load_params,  # noqa: E402,F401
                     load_wrdata, sample)

MODES = ("fast", "slow")
# reads of each mode, after the warm-up frame (electrons)
PATTERN = [0, 0, 2000, 0, 1000, 1500, 500, 2000, 250, 0, 30000]
REF, Q_HI, Q_LO, INJ = 1, 2, 4, 3
COMPARE = [5, 6, 7, 8, 9]
OVER = 10
# the model's own transfer curve in the bench: 0 to 2000 e- in 100 e- steps, after a 0 e- read
# that settles the over-range read
SWEEP = [100 * i for i in range(21)]
SETTLE = [0]
FULL_SCALE_E = 2000.0
# tracking is read at these two instants after select rises: Cs's first-order approach, once col
# has slewed
T_TRACK = {"fast": (5e-9, 10e-9), "slow": (10e-9, 20e-9)}
# charge injected into hs in read INJ: 50 uA for 0.2 ns (0.1 ns edges), 1 ns after shs falls
Q_INJ = 10e-15
T_INJ = 1e-9
# read settling after the injection: from this long after it starts to the end of the read phase
T_SETTLE = 1.5e-9
PARAM_ORDER = [
    "cpd_ff", "cs_gain", "cs_k2", "cs_clip", "tau_cs_ns", "coupling",
    "sf_gain_{m}", "sf_k2_{m}", "col_clip_{m}", "col0_{m}", "tau_track_{m}_ns", "ob_gain_{m}", "out0_{m}",
    "off_s_{m}_mv", "alpha_{m}", "ped0_s_{m}_mv", "ped0_r_{m}_mv", "tau_ob_{m}_ns",
    "offset_sigma_{m}_mv",
]


def param_names():
    out = []
    for n in PARAM_ORDER:
        if "{m}" in n:
            out += [n.format(m=m) for m in MODES]
        else:
            out.append(n)
    return out


# ---- recorded edges ----
def load_timing(path):
    """The .param values (seconds) of a build/timing record: tb_fast0, tb_rf, tb_f_shs, ..."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: missing (make benchtiming)")
    vals = {}
    with open(path) as f:
        for ln in f:
            if not ln.startswith(".param "):
                continue
            for item in ln.split()[1:]:
                name, _, v = item.partition("=")
                try:
                    vals[name] = float(v[:-1]) * 1e-9 if v.endswith("n") else float(v)
                except ValueError:
                    raise MeasureError(f"{path}: cannot read {item!r}")
    need = ["tb_fast0", "tb_rf", "tb_slow0", "tb_rs", "tb_n"] + \
        ["tb_%s_%s" % (a, b) for a in "fs" for b in ("shs", "rst", "clamp", "shr")]
    for n in need:
        if n not in vals:
            raise MeasureError(f"{path}: no {n}")
    if int(vals["tb_n"]) != len(PATTERN):
        raise MeasureError(f"{path}: {int(vals['tb_n'])} reads a mode, the pattern has "
                           f"{len(PATTERN)}")
    return vals


def instants(tm, mode, k):
    """Instants (s) of read k of a mode: S and R samples (0.1 ns before shs and shr fall), the
    clamp instant, the ends of the read phases, the tracking and settling points."""
    a = "f" if mode == "fast" else "s"
    t0 = tm["tb_fast0"] + k * tm["tb_rf"] if mode == "fast" else tm["tb_slow0"] + k * tm["tb_rs"]
    t_read = tm["tb_rf"] if mode == "fast" else tm["tb_rs"]
    shs, shr = tm[f"tb_{a}_shs"], tm[f"tb_{a}_shr"]
    phase = (shr - shs) / 2.0
    return {
        "start": t0,
        "s": t0 + shs - 0.1e-9,
        "c": t0 + tm[f"tb_{a}_clamp"] - 0.1e-9,
        "r": t0 + shr - 0.1e-9,
        "inj": t0 + shs + T_INJ,
        "os1": t0 + shs + T_INJ + T_SETTLE,
        "os": t0 + shs + phase - 0.1e-9,
        "or": t0 + shr + phase - 0.1e-9,
        "os_fin": t0 + t_read - 0.1e-9,
        "or_fin": t0 + t_read + shr - phase - 0.1e-9,
        "trk1": t0 + T_TRACK[mode][0],
        "trk2": t0 + T_TRACK[mode][1],
        "t_clamp": tm[f"tb_{a}_clamp"] - tm[f"tb_{a}_rst"],
    }


def read_values(cols, tm, mode, k):
    """Node voltages of read k at its instants."""
    t = cols["time"]
    i = instants(tm, mode, k)
    v = {}
    for node in ("pd", "cs", "g_sf", "col", "hs", "hr"):
        for at in ("s", "c", "r"):
            v[f"{node}_{at}"] = sample(t, cols[node], i[at])
    v["hs_trk1"] = sample(t, cols["hs"], i["trk1"])
    v["hs_trk2"] = sample(t, cols["hs"], i["trk2"])
    # the held levels ("fin": before the next read's tracking) of every read but the record's last
    last = k == len(PATTERN) - 1
    for at in ("os1", "os", "os_fin"):
        if not (last and at.endswith("fin")):
            v[f"out_s_{at}"] = sample(t, cols["out_s"], i[at])
            v[f"hs_{at}"] = sample(t, cols["hs"], i[at])
    for at in ("or", "or_fin"):
        if not (last and at.endswith("fin")):
            v[f"out_r_{at}"] = sample(t, cols["out_r"], i[at])
            v[f"hr_{at}"] = sample(t, cols["hr"], i[at])
    v["signal"] = v["out_s_os"] - v["out_r_or"]
    v["t_clamp"] = i["t_clamp"]
    return v


def charge_of_read(cols, tm, mode, k):
    """Electrons that the charge source delivered between read k-1's S sample and read k's."""
    a = instants(tm, mode, k - 1)["s"] if k > 0 else instants(tm, mode, 0)["start"] - 20e-9
    b = instants(tm, mode, k)["s"]
    return integrate(cols["time"], cols["i_q"], a, b) / Q_E


# ---- the fit ----
def quad(x1, y1, x2, y2):
    """y = g x (1 + k x) through (x1, y1) and (x2, y2): returns (g, k)."""
    if x1 == 0 or x2 == 0 or x1 == x2:
        raise MeasureError("quadratic fit: needs two distinct non-zero points")
    s1, s2 = y1 / x1, y2 / x2
    gk = (s2 - s1) / (x2 - x1)
    g = s1 - gk * x1
    if g == 0:
        raise MeasureError("quadratic fit: zero gain")
    return g, gk / g


def tau_from_share(t, left):
    """First-order time constant from the share left after time t."""
    if not 0.0 < left < 1.0:
        raise MeasureError(f"time constant: share left {left:.4g} is not between 0 and 1")
    return t / math.log(1.0 / left)


def fit_params(vals, sigma_mv):
    """Model parameters from the fit reads of both modes.

    vals[mode][k]: read_values of read k; sigma_mv[mode]: the S - R mismatch sigma, mV.
    Returns (params, info): params by name (the model's units), info has the cross-checks.
    """
    p, info = {}, {}
    for mode in MODES:
        ref, hi, lo = vals[mode][REF], vals[mode][Q_HI], vals[mode][Q_LO]
        q_hi, q_lo = PATTERN[Q_HI], PATTERN[Q_LO]
        # front end: pd, the CS stage, Mcap's coupling
        v_hi, v_lo = ref["pd_s"] - hi["pd_s"], ref["pd_s"] - lo["pd_s"]
        if v_hi <= 0 or v_lo <= 0:
            raise MeasureError(f"{mode}: the charge did not lower pd ({v_hi:.4g}, {v_lo:.4g} V)")
        cpd = q_hi * Q_E / v_hi
        cs_hi, cs_lo = hi["cs_s"] - ref["cs_s"], lo["cs_s"] - ref["cs_s"]
        g_cs, k_cs = quad(v_lo, cs_lo, v_hi, cs_hi)
        coupling = (hi["g_sf_s"] - ref["g_sf_s"]) / cs_hi
        # cs's share left when the clamp opens: what g_sf loses between the clamp and R
        left = -((hi["g_sf_r"] - ref["g_sf_r"]) - (hi["g_sf_c"] - ref["g_sf_c"])) / \
            (coupling * cs_hi)
        info[f"cs_left_{mode}"] = left
        info[f"cpd_ff_{mode}"] = cpd * 1e15
        info[f"cs_gain_{mode}"] = g_cs
        info[f"coupling_{mode}"] = coupling
        if mode == "fast":
            p["cpd_ff"] = cpd * 1e15
            p["cs_gain"] = g_cs
            p["cs_k2"] = k_cs
            p["coupling"] = coupling
            p["tau_cs_ns"] = tau_from_share(ref["t_clamp"], left) * 1e9
        # pixel follower onto the bus
        g_hi, g_lo = hi["g_sf_s"] - ref["g_sf_s"], lo["g_sf_s"] - ref["g_sf_s"]
        col_hi, col_lo = hi["col_s"] - ref["col_s"], lo["col_s"] - ref["col_s"]
        p[f"sf_gain_{mode}"], p[f"sf_k2_{mode}"] = quad(g_lo, col_lo, g_hi, col_hi)
        col0 = ref["col_r"]
        p[f"col0_{mode}"] = col0
        # the bus's largest step: the over-range read
        col_clip = vals[mode][OVER]["col_s"] - ref["col_s"]
        if col_clip <= 0:
            raise MeasureError(f"{mode}: over-range: col did not rise ({col_clip:.4g} V)")
        p[f"col_clip_{mode}"] = col_clip
        # Cs tracking col from select: the share of the step left at two instants
        d_s = hi["hs_s"] - ref["hs_s"]
        if d_s == 0:
            raise MeasureError(f"{mode}: no signal on hs")
        left1 = 1.0 - (hi["hs_trk1"] - ref["hs_trk1"]) / d_s
        left2 = 1.0 - (hi["hs_trk2"] - ref["hs_trk2"]) / d_s
        if not 0.0 < left2 < left1:
            raise MeasureError(f"{mode}: hs does not approach col ({left1:.4g}, {left2:.4g} "
                               "of the step left)")
        p[f"tau_track_{mode}_ns"] = tau_from_share(T_TRACK[mode][1] - T_TRACK[mode][0],
                                                   left2 / left1) * 1e9
        # outbuf
        ob = (hi["out_s_os"] - ref["out_s_os"]) / (hi["hs_os"] - ref["hs_os"])
        p[f"ob_gain_{mode}"] = ob
        # hold: after the injection, the hold node's move while the output follows is alpha of
        # the output's (read INJ against read REF)
        inj = vals[mode][INJ]
        dh = {at: inj[f"hs_{at}"] - ref[f"hs_{at}"] for at in ("os1", "os", "os_fin")}
        do = {at: inj[f"out_s_{at}"] - ref[f"out_s_{at}"] for at in ("os1", "os", "os_fin")}
        if abs(dh["os1"]) < 0.1 * Q_INJ / 2e-12:
            raise MeasureError(f"{mode}: the injection moved hs by {dh['os1'] * 1e3:.4g} mV only")
        if do["os_fin"] == do["os1"]:
            raise MeasureError(f"{mode}: out_s does not move after the injection")
        alpha = (dh["os_fin"] - dh["os1"]) / (do["os_fin"] - do["os1"])
        if not 0.0 <= alpha < 1.0:
            raise MeasureError(f"{mode}: alpha {alpha:.4g} is outside [0, 1)")
        p[f"alpha_{mode}"] = alpha
        ped_s = ref["hs_os_fin"] - ref["hs_s"]
        ped_r = ref["hr_or_fin"] - ref["hr_r"]
        p[f"ped0_s_{mode}_mv"] = 1e3 * ped_s / (1.0 - alpha)
        p[f"ped0_r_{mode}_mv"] = 1e3 * ped_r / (1.0 - alpha)
        # read settling: the output's approach to its held level after the injection
        e1 = do["os_fin"] - do["os1"]
        e2 = do["os_fin"] - do["os"]
        t12 = instants_gap(mode)
        if e1 == 0 or e2 / e1 <= 0 or e2 / e1 >= 1:
            raise MeasureError(f"{mode}: out_s does not settle after the injection "
                               f"({e1 * 1e3:.4g} then {e2 * 1e3:.4g} mV)")
        tau_read = t12 / math.log(e1 / e2)
        info[f"tau_read_{mode}_ns"] = tau_read * 1e9
        p[f"tau_ob_{mode}_ns"] = tau_read * (1.0 - alpha) * 1e9
        # levels and offsets, at the ends of the read phases of the 0 e- read
        out0 = ref["out_r_or"] - ob * (ref["hr_or"] - col0)
        p[f"out0_{mode}"] = out0
        p[f"off_s_{mode}_mv"] = 1e3 * (ref["out_s_os"] - out0 - ob * (ref["hs_os"] - col0))
        p[f"offset_sigma_{mode}_mv"] = sigma_mv[mode]
    # clip: the CS stage's largest step, from the over-range read (fast)
    over, ref = vals["fast"][OVER], vals["fast"][REF]
    clip = over["cs_s"] - ref["cs_s"]
    if clip <= 0:
        raise MeasureError(f"over-range: cs did not rise ({clip:.4g} V)")
    p["cs_clip"] = clip
    return p, info


def instants_gap(mode):
    """Time between the two settling points of a read phase (s)."""
    phase = 10e-9 if mode == "fast" else 25e-9
    return phase - 0.1e-9 - T_INJ - T_SETTLE


# ---- parameter files ----
def write_params(path, p, header):
    names = param_names()
    missing = [n for n in names if n not in p]
    if missing:
        raise MeasureError(f"parameters missing: {', '.join(missing)}")
    with open(path, "w") as f:
        for ln in header:
            f.write("# " + ln + "\n")
        for n in names:
            v = p[n]
            if math.isnan(v) or math.isinf(v):
                raise MeasureError(f"parameter {n} is {v}")
            f.write(f"{n} {v:.9g}\n")


def read_params(path):
    """The model's parameter file: `name value` lines with # comments, every parameter present."""
    return load_params(path, need=param_names())


# ---- figures ----
def cvf(charges, signals):
    """Least-squares slope (V/e-) of signal against charge."""
    return fit_line(charges, signals)[1]


def cvf_error_pct(model, transistor):
    """Per mode, 100 (model - transistor) / transistor; and the worse mode's magnitude."""
    errs = {}
    for mode in MODES:
        if transistor[mode] == 0:
            raise MeasureError(f"{mode}: the transistors' CVF is zero")
        errs[mode] = 100.0 * (model[mode] - transistor[mode]) / transistor[mode]
    return errs, max(abs(e) for e in errs.values())


def parse_model_reads(text):
    """READ lines of tb/model_read_tb.sv: {mode: [(charge, signal)]} in order."""
    out = {m: [] for m in MODES}
    for ln in text.splitlines():
        f = ln.split()
        if not f or f[0] != "READ":
            continue
        if len(f) != 6 or f[1] not in ("0", "1"):
            raise MeasureError(f"model read: garbled line {ln!r}")
        try:
            q, s, r = float(f[3]), float(f[4]), float(f[5])
        except ValueError:
            raise MeasureError(f"model read: garbled line {ln!r}")
        if any(math.isnan(x) or math.isinf(x) for x in (q, s, r)):
            raise MeasureError(f"model read: nan or inf in {ln!r}")
        out[MODES[int(f[1])]].append((q, s - r))
    return out
