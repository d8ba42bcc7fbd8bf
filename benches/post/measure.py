"""Measurements the benches make outside ngspice's own meas: reading ngspice's wrdata files,
finding reads in a transient, least-squares lines, and the misread count.

A read is the pair of instants that the sequencer marks: sample_s (end of the out_s read phase,
end of P2) and sample_r (end of the out_r read phase, end of P4). Its signal is
out_s(sample_s) - out_r(sample_r). Its phase length T follows from the two instants, which are two
phases apart (t_r - t_s = 2 T): 10 ns in fast mode, 25 ns in slow mode. The charge of read k is
what the sensor's current source delivers between read k-1's sample_s and read k's sample_s; none
may flow from the start of P1 (t_s - 2 T) to the end of P3 (t_r - T), where it would land in a
held sample rather than in the signal.

Every function raises MeasureError on input it cannot judge; the scripts turn that into a message
and a non-zero exit, never into a figure.
"""
import math
import os

Q_E = 1.602176634e-19
PHASE_NS = {"fast": 10.0, "slow": 25.0}


class MeasureError(Exception):
    pass


def load_wrdata(path, need=()):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: missing (did the simulation run?)")
    with open(path) as f:
        lines = [ln for ln in f.read().split("\n") if ln.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    # ngspice names a node voltage v(node): keep the node's name alone
    names = [n[2:-1] if n.startswith("v(") and n.endswith(")") else n for n in lines[0].split()]
    cols = {n: [] for n in names}
    for i, ln in enumerate(lines[1:], start=2):
        vals = ln.split()
        if len(vals) != len(names):
            raise MeasureError(f"{path}:{i}: {len(vals)} values for {len(names)} columns")
        try:
            nums = [float(v) for v in vals]
        except ValueError:
            raise MeasureError(f"{path}:{i}: not a number: {ln.strip()[:60]}")
        if any(math.isnan(x) or math.isinf(x) for x in nums):
            raise MeasureError(f"{path}:{i}: nan or inf")
        for n, x in zip(names, nums):
            cols[n].append(x)
    for n in need:
        if n not in cols:
            raise MeasureError(f"{path}: no column {n} (has {', '.join(names)})")
    t = cols[names[0]]
    if any(b < a for a, b in zip(t, t[1:])):
        raise MeasureError(f"{path}: the scale {names[0]} is not monotonic")
    return cols


def load_params(path, need=()):
    """`name value` lines (one a line) written by a deck's echo; # starts a comment line."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: missing (did the simulation run?)")
    out = {}
    with open(path) as f:
        for i, ln in enumerate(f, start=1):
            parts = ln.split()
            if not parts or parts[0].startswith("#"):
                continue
            try:
                if len(parts) != 2:
                    raise ValueError
                out[parts[0]] = float(parts[1])
            except ValueError:
                raise MeasureError(f"{path}:{i}: not a `name value` line: {ln.strip()[:60]}")
            if math.isnan(out[parts[0]]) or math.isinf(out[parts[0]]):
                raise MeasureError(f"{path}:{i}: nan or inf")
    for n in need:
        if n not in out:
            raise MeasureError(f"{path}: no value of {n}")
    return out


def crossings(t, v, level, edge):
    """Times where v crosses level on a rising ('rise') or falling ('fall') edge, interpolated."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"unknown edge {edge!r}")
    out = []
    for i in range(1, len(t)):
        a, b = v[i - 1] - level, v[i] - level
        if edge == "rise" and a < 0 <= b or edge == "fall" and a >= 0 > b:
            frac = a / (a - b) if a != b else 0.0
            out.append(t[i - 1] + frac * (t[i] - t[i - 1]))
    return out


def sample(t, v, at):
    """v at time at, by linear interpolation; at must lie inside the record."""
    if not t or at < t[0] or at > t[-1]:
        raise MeasureError(f"sample at {at:.4g} s is outside the record")
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= at:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return v[hi]
    return v[lo] + (v[hi] - v[lo]) * (at - t[lo]) / (t[hi] - t[lo])


def integrate(t, v, t0, t1):
    """Trapezoidal integral of v from t0 to t1 (clipped to the record)."""
    total = 0.0
    for i in range(1, len(t)):
        a, b = max(t[i - 1], t0), min(t[i], t1)
        if b <= a:
            continue
        total += 0.5 * (sample(t, v, a) + sample(t, v, b)) * (b - a)
    return total


def fit_line(x, y):
    """Least-squares y = a + b x: returns (a, b, residuals)."""
    if len(x) != len(y):
        raise MeasureError("fit: x and y differ in length")
    if len(set(x)) < 2:
        raise MeasureError("fit: needs at least two distinct x values")
    n = len(x)
    mx, my = sum(x) / n, sum(y) / n
    sxx = sum((xi - mx) ** 2 for xi in x)
    b = sum((xi - mx) * (yi - my) for xi, yi in zip(x, y)) / sxx
    a = my - b * mx
    return a, b, [yi - (a + b * xi) for xi, yi in zip(x, y)]


def mode_of(t_s, t_r, stretch=1, tol_ns=1.0):
    """'fast' or 'slow' from the spacing of a read's two instants (phases stretched by stretch),
    else None."""
    two_t = (t_r - t_s) * 1e9
    for mode, phase in PHASE_NS.items():
        if abs(two_t - 2 * phase * stretch) <= tol_ns * stretch:
            return mode
    return None


def find_reads(cols, level=0.9, stretch=1):
    """Reads of a transient: each sample_s rising edge paired with the next sample_r rising edge.

    cols needs time, sample_s, sample_r, out_s, out_r; valid is optional (taken high when absent),
    i_q (the sensor's current, A) is optional (charge 0 when absent). Returns a list of dicts with
    t_s, t_r, mode, s, r, signal, valid, charge_e.
    """
    for n in ("time", "sample_s", "sample_r", "out_s", "out_r"):
        if n not in cols:
            raise MeasureError(f"no column {n}")
    t = cols["time"]
    rs = crossings(t, cols["sample_s"], level, "rise")
    rr = crossings(t, cols["sample_r"], level, "rise")
    reads = []
    j = 0
    for ts in rs:
        while j < len(rr) and rr[j] <= ts:
            j += 1
        if j == len(rr):
            break
        tr = rr[j]
        nxt = [x for x in rs if x > ts]
        if nxt and nxt[0] < tr:
            raise MeasureError(f"sample_s at {ts*1e9:.2f} ns has no sample_r before the next read")
        s = sample(t, cols["out_s"], ts)
        r = sample(t, cols["out_r"], tr)
        valid = True
        if "valid" in cols:
            valid = sample(t, cols["valid"], ts) > level
        reads.append({"t_s": ts, "t_r": tr, "mode": mode_of(ts, tr, stretch), "s": s, "r": r,
                      "signal": s - r, "valid": valid, "charge_e": 0.0})
    if not reads:
        raise MeasureError("no complete read (sample_s then sample_r) in the record")
    if "i_q" in cols:
        iq = cols["i_q"]
        for k, rd in enumerate(reads):
            start = reads[k - 1]["t_s"] if k else t[0]
            rd["charge_e"] = integrate(t, iq, start, rd["t_s"]) / Q_E
            if rd["mode"] is None:
                continue
            two_t = rd["t_r"] - rd["t_s"]
            q0, q1 = rd["t_s"] - two_t, rd["t_r"] - two_t / 2
            stray = integrate(t, iq, q0, q1) / Q_E
            if abs(stray) > 1.0:
                raise MeasureError(
                    f"read at {rd['t_s']*1e9:.1f} ns: {stray:.1f} e- injected between P1 and P3")
    return reads


def valid_reads(reads, mode):
    """The reads of one mode marked valid, in time order."""
    return [r for r in reads if r["valid"] and r["mode"] == mode]


def misreads(reads, mode, expect, tol_e=40.0):
    """Misreads of one mode: valid reads off the fitted line by more than tol_e electrons,
    reads of unknown phase length, and reads missing against the expected count.
    Returns (count, slope V/e-, list of (charge, error in e-)), the errors in the order of
    valid_reads(reads, mode)."""
    mine = valid_reads(reads, mode)
    odd = [r for r in reads if r["valid"] and r["mode"] is None]
    missing = max(0, expect - len(mine))
    if len(mine) < 2 or len({round(r["charge_e"]) for r in mine}) < 2:
        return missing + len(odd) + len(mine), float("nan"), []
    a, b, res = fit_line([r["charge_e"] for r in mine], [r["signal"] for r in mine])
    if b <= 0:
        return missing + len(odd) + len(mine), b, []
    errs = [(r["charge_e"], e / b) for r, e in zip(mine, res)]
    bad = sum(1 for _, e in errs if abs(e) > tol_e)
    return bad + missing + len(odd), b, errs


def linearity(charges, signals, full_scale_e=2000.0):
    """CVF (V/e-, least-squares slope) and INL (% of the fitted full scale, worst residual)."""
    a, b, res = fit_line(charges, signals)
    if b == 0:
        raise MeasureError("linearity: zero slope")
    span = b * full_scale_e
    return b, 100.0 * max(abs(e) for e in res) / abs(span)


K_B = 1.380649e-23


def instant_weight(f, instants):
    """Power transfer of a sum of samples, each (time, sign): |sum sign exp(-j 2 pi f t)|^2."""
    re = sum(s * math.cos(2 * math.pi * f * t) for t, s in instants)
    im = sum(s * math.sin(2 * math.pi * f * t) for t, s in instants)
    return re * re + im * im


def _cos_moments(a, b, w):
    """Integrals of cos(w f) and f cos(w f) over f from a to b."""
    if w == 0:
        return b - a, 0.5 * (b * b - a * a)
    m0 = (math.sin(w * b) - math.sin(w * a)) / w
    m1 = (b * math.sin(w * b) - a * math.sin(w * a)) / w + \
        (math.cos(w * b) - math.cos(w * a)) / (w * w)
    return m0, m1


def _check_spectrum(f, density, instants):
    """A density on an increasing grid of two or more points, and at least one instant."""
    if len(f) < 2 or len(f) != len(density):
        raise MeasureError("noise: spectrum needs two or more points of frequency and density")
    if any(b <= a for a, b in zip(f, f[1:])):
        raise MeasureError("noise: frequencies are not increasing")
    if any(p < 0 for p in density):
        raise MeasureError("noise: negative power density")
    if not instants:
        raise MeasureError("noise: no sampling instant")


def integrate_weighted(f, power, instants):
    """Integral over f of a power density (V^2/Hz, linear between its points) times the weight of
    the sampling instants, exact within each interval however fast the weight swings."""
    _check_spectrum(f, power, instants)
    # the weight is a sum of cosines of the instants' differences
    terms = {}
    for t1, s1 in instants:
        for t2, s2 in instants:
            d = round(abs(t1 - t2), 15)
            terms[d] = terms.get(d, 0.0) + s1 * s2
    total = 0.0
    for i in range(1, len(f)):
        a, b = f[i - 1], f[i]
        slope = (power[i] - power[i - 1]) / (b - a)
        p0 = power[i - 1] - slope * a
        for d, c in terms.items():
            m0, m1 = _cos_moments(a, b, 2 * math.pi * d)
            total += c * (p0 * m0 + slope * m1)
    return total


def _sin_moments(a, b, w):
    """Integrals of sin(w f) and f sin(w f) over f from a to b."""
    if w == 0:
        return 0.0, 0.0
    m0 = (math.cos(w * a) - math.cos(w * b)) / w
    m1 = (a * math.cos(w * a) - b * math.cos(w * b)) / w + \
        (math.sin(w * b) - math.sin(w * a)) / (w * w)
    return m0, m1


def integrate_transfers(f, density, terms):
    """Integral over f of a source's power density (A^2/Hz) times |sum sign H(f) exp(j 2 pi f t)|^2,
    where each term (t, sign, H) is a sample at instant t through its own complex transfer H (on
    the grid f, phasors as ngspice's .ac gives them). The products density H_k conj(H_l) are
    taken linear between grid points; the phase terms are integrated exactly."""
    _check_spectrum(f, density, terms)
    for _, _, h in terms:
        if len(h) != len(f):
            raise MeasureError("noise: a transfer's grid differs from the spectrum's")
    total = 0.0
    for tk, sk, hk in terms:
        for tl, sl, hl in terms:
            w = 2 * math.pi * (tk - tl)
            prod = [sk * sl * p * a * b.conjugate() for p, a, b in zip(density, hk, hl)]
            for i in range(1, len(f)):
                a, b = f[i - 1], f[i]
                dr = (prod[i].real - prod[i - 1].real) / (b - a)
                di = (prod[i].imag - prod[i - 1].imag) / (b - a)
                r0, i0 = prod[i - 1].real - dr * a, prod[i - 1].imag - di * a
                c0, c1 = _cos_moments(a, b, w)
                s0, s1 = _sin_moments(a, b, w)
                total += r0 * c0 + dr * c1 - (i0 * s0 + di * s1)
    return total


def complex_column(cols, re, im):
    """One complex vector from a wrdata file's real and imaginary columns."""
    return [complex(x, y) for x, y in zip(cols[re], cols[im])]


def at_frequency(f, values, f0):
    """values (real or complex) at f0, linear between the two grid points around it."""
    if not f[0] <= f0 <= f[-1]:
        raise MeasureError(f"noise: {f0:.3g} Hz is outside the grid")
    for i in range(1, len(f)):
        if f[i] >= f0:
            x = (f0 - f[i - 1]) / (f[i] - f[i - 1])
            return values[i - 1] + x * (values[i] - values[i - 1])
    return values[-1]


def band_edge(f, gain):
    """First frequency where |gain| falls to 1/sqrt(2) of its value at the grid's start,
    interpolated on log scales."""
    ref = abs(gain[0])
    if not ref > 0:
        raise MeasureError("noise: zero transfer at the grid's start")
    level = ref / math.sqrt(2)
    for i in range(1, len(f)):
        if abs(gain[i]) <= level:
            a, b = abs(gain[i - 1]), abs(gain[i])
            x = math.log(a / level) / math.log(a / b) if a != b else 0.0
            return math.exp(math.log(f[i - 1]) + x * (math.log(f[i]) - math.log(f[i - 1])))
    raise MeasureError(f"noise: the transfer does not fall to -3 dB below {f[-1]:.3g} Hz")


def same_grid(f, g, name):
    """Fails unless the grid g is the output's grid f (within 1 ppm)."""
    if len(g) != len(f) or any(abs(x - y) > 1e-6 * max(x, 1.0) for x, y in zip(f, g)):
        raise MeasureError(f"noise: the {name}'s frequencies differ from the output's")


def split_at_clamp(f, out, f_cs, cs, f_a, a_cs, tol=0.05):
    """The output power density (V^2/Hz) split into the part that comes through the cs node (the
    devices ahead of the clamp: cs's own noise times its transfer to the output) and the rest.
    A rest below -tol of the output at any frequency means the split is not of one circuit."""
    for g, name in ((f_cs, "cs spectrum"), (f_a, "cs transfer")):
        same_grid(f, g, name)
    pre, rest = [], []
    for fi, o, c, a in zip(f, out, cs, a_cs):
        p = c * c * a * a
        r = o * o - p
        if r < -tol * o * o:
            raise MeasureError(f"noise: at {fi:.3g} Hz the cs part ({p:.3g} V^2/Hz) exceeds the "
                               f"output's ({o * o:.3g})")
        pre.append(p)
        rest.append(max(r, 0.0))
    return pre, rest


def enc(v2_pre, v2_post, cvf, temp_c, c_clamp, g_clamp, c_hold_s, c_hold_r, g_hold):
    """Input-referred noise (e- rms) and its parts: the devices ahead of the clamp and those after
    it (each already weighted by its sampling instants, V^2 at the output), the clamp's kT/C
    (twice: the S and R samples follow two clamp openings) and the kT/C of the two hold
    capacitors, each referred by the conversion factor cvf (V/e-)."""
    for name, v in (("cvf", cvf), ("c_clamp", c_clamp), ("c_hold_s", c_hold_s),
                    ("c_hold_r", c_hold_r)):
        if not v > 0:
            raise MeasureError(f"noise: {name} must be positive, got {v}")
    kt = K_B * (temp_c + 273.15)
    parts = {
        "pre": v2_pre / cvf ** 2,
        "post": v2_post / cvf ** 2,
        "clamp": 2 * kt / c_clamp * g_clamp ** 2 / cvf ** 2,
        "hold": kt * (1 / c_hold_s + 1 / c_hold_r) * g_hold ** 2 / cvf ** 2,
    }
    return math.sqrt(sum(parts.values())), {k: math.sqrt(v) for k, v in parts.items()}
