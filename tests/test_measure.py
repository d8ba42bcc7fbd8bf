"""Tests of the benches' own measurements (benches/post): signals with known answers, both orders
wherever a worst is picked, and missing or garbled input, which must fail."""
import math
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
import measure as m  # noqa: E402

NS = 1e-9
CVF = 40e-6  # V/e- used by the synthetic reads


def synth_reads(charges, phase_ns=10.0, cvf=CVF, errors_e=None, valid=None, stray_at=None,
                offset=0.0):
    """A transient like the column's, on a 0.25 ns grid: an idle read slot, then one read every 5
    phases; sample_s rises at the end of P2, sample_r at the end of P4 (start of the next slot),
    each one 5 ns clock long; out_s holds the read's signal from the end of P1; out_r holds the
    reference; the charge of read k is a 2 ns pulse in P4 of the slot before it."""
    n = len(charges)
    errors_e = errors_e or [0.0] * n
    valid = valid if valid is not None else [1] * n
    tick = 0.25 * NS
    T = int(round(phase_ns / 0.25))          # ticks a phase
    clk, pulse = 20, 8                       # 5 ns, 2 ns
    sig = [1.2 + offset + cvf * (q + e) for q, e in zip(charges, errors_e)]
    cols = {k: [] for k in ("time", "sample_s", "sample_r", "out_s", "out_r", "valid", "i_q")}
    for i in range((n + 2) * 5 * T + 1):
        k, p = i // (5 * T) - 1, i % (5 * T)
        t = i * tick
        cols["time"].append(t)
        cols["sample_s"].append(1.8 if 0 <= k < n and 3 * T <= p < 3 * T + clk else 0.0)
        cols["sample_r"].append(1.8 if 1 <= k <= n and p < clk else 0.0)
        cur = k if p >= 2 * T else k - 1
        cols["out_s"].append(sig[cur] if 0 <= cur < n else 1.2)
        cols["out_r"].append(1.2)
        cols["valid"].append(1.8 * valid[k] if 0 <= k < n else 0.0)
        iq = 0.0
        p0 = 4 * T + T // 4
        if 0 <= k + 1 < n and p0 <= p < p0 + pulse:
            iq = charges[k + 1] * m.Q_E / (pulse * tick)
        if stray_at is not None and abs(t - stray_at) < 1 * NS:
            iq += 500 * m.Q_E / (2 * NS)
        cols["i_q"].append(iq)
    return cols


def test_crossings_known_times_and_edges():
    t = [0, 1, 2, 3, 4]
    v = [0, 1, 0, 1, 0]
    assert m.crossings(t, v, 0.5, "rise") == pytest.approx([0.5, 2.5])
    assert m.crossings(t, v, 0.5, "fall") == pytest.approx([1.5, 3.5])
    with pytest.raises(m.MeasureError):
        m.crossings(t, v, 0.5, "up")


def test_fit_line_slope_and_factor_two():
    x = [0, 500, 2000, 1000]
    y = [0.1 + 40e-6 * xi for xi in x]
    a, b, res = m.fit_line(x, y)
    assert b == pytest.approx(40e-6, rel=1e-9)
    assert a == pytest.approx(0.1)
    assert max(abs(r) for r in res) < 1e-12
    with pytest.raises(m.MeasureError):
        m.fit_line([1, 1], [0, 1])


def test_linearity_known_inl_both_signs():
    q = [1000, 0, 2000, 250, 1500, 500]
    bow = [0, 0, 0, 0, 0, 0]
    bow[2] = 0.8e-3  # 0.8 mV at 2000 e- on a 40 uV/e- line (80 mV full scale)
    cvf, inl = m.linearity(q, [40e-6 * a + b for a, b in zip(q, bow)])
    assert cvf == pytest.approx(40e-6, rel=0.01)
    # leverage of x=2000 in this set is 0.593: residual 0.326 mV on a 80.6 mV fitted span
    assert inl == pytest.approx(0.40396, rel=1e-3)
    cvf2, inl2 = m.linearity(q, [40e-6 * a - b for a, b in zip(q, bow)])
    assert inl2 == pytest.approx(0.41013, rel=1e-3)  # the same bump downwards: smaller span


def test_find_reads_signal_charge_and_mode():
    q = [0, 500, 2000, 0, 1000, 2000, 250]
    cols = synth_reads(q)
    reads = m.find_reads(cols)
    assert [r["mode"] for r in reads] == ["fast"] * len(q)
    assert [round(r["charge_e"]) for r in reads] == q
    for r, qq in zip(reads, q):
        assert r["signal"] == pytest.approx(CVF * qq, abs=1e-9)


def test_find_reads_slow_mode_and_unknown_timing():
    reads = m.find_reads(synth_reads([0, 2000], phase_ns=25.0))
    assert {r["mode"] for r in reads} == {"slow"}
    reads = m.find_reads(synth_reads([0, 2000], phase_ns=15.0))
    assert {r["mode"] for r in reads} == {None}


def test_charge_in_a_held_phase_fails():
    # 500 e- at the end of P2 of the second read (it would land in a held sample)
    with pytest.raises(m.MeasureError):
        m.find_reads(synth_reads([0, 2000, 0], stray_at=((1 + 1) * 5 + 2.5) * 10 * NS))


def test_misreads_counts_each_bad_read_in_both_orders():
    q = [0, 500, 2000, 0, 1000, 2000, 250]
    for where in (1, 5):
        err = [0.0] * len(q)
        err[where] = 90.0  # one read 90 e- off: about 75 e- off the refitted line
        reads = m.find_reads(synth_reads(q, errors_e=err))
        bad, slope, errs = m.misreads(reads, "fast", expect=len(q))
        assert bad == 1, (where, errs)
        assert slope == pytest.approx(CVF, rel=0.05)
    reads = m.find_reads(synth_reads(q))
    assert m.misreads(reads, "fast", expect=len(q))[0] == 0
    assert m.misreads(reads, "slow", expect=0)[0] == 0


def test_misreads_counts_missing_and_invalid_reads():
    q = [0, 500, 2000, 0, 1000, 2000, 250]
    valid = [1, 1, 1, 0, 1, 1, 1]
    reads = m.find_reads(synth_reads(q, valid=valid))
    assert m.misreads(reads, "fast", expect=len(q))[0] == 1
    assert m.misreads(reads, "fast", expect=len(q) + 2)[0] == 3


def test_misreads_slope_sign_error_fails_all():
    q = [0, 500, 2000, 0, 1000]
    reads = m.find_reads(synth_reads(q, cvf=-CVF))
    assert m.misreads(reads, "fast", expect=len(q))[0] == len(q)


def write_wrdata(path, cols):
    names = list(cols)
    with open(path, "w") as f:
        f.write(" ".join(names) + "\n")
        for i in range(len(cols[names[0]])):
            f.write(" ".join("%.9e" % cols[n][i] for n in names) + "\n")


def run_figures(args, d):
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "post", "figures.py")]
                          + args + ["--dir", str(d)], capture_output=True, text=True)


def figures_of(out):
    vals = {}
    for ln in out.split("\n"):
        if " = " in ln and not ln.startswith("#"):
            k, v = ln.split(" = ")
            vals[k] = float(v)
    return vals


def test_cli_column_known_answer(tmp_path):
    q = [0, 500, 2000, 0, 1000, 2000, 250]
    cols = synth_reads(q)
    write_wrdata(tmp_path / "column.txt", cols)
    r = run_figures(["column", "--expect", "fast=7,slow=0"], tmp_path)
    assert r.returncode == 0, r.stderr
    f = figures_of(r.stdout)
    assert f["misreads_fast"] == 0 and f["misreads_slow"] == 0
    assert f["slope_fast_uv_per_e"] == pytest.approx(40.0, rel=0.01)


def test_cli_missing_and_garbled_input_fail(tmp_path):
    r = run_figures(["column", "--expect", "fast=7"], tmp_path)
    assert r.returncode == 1 and "missing" in r.stderr
    (tmp_path / "column.txt").write_text("time out_s\n0 1.0\n1e-9 abc\n2e-9 1.0\n")
    r = run_figures(["column", "--expect", "fast=7"], tmp_path)
    assert r.returncode == 1 and "not a number" in r.stderr
    (tmp_path / "column.txt").write_text("time out_s out_r\n0 1.0 1.0\n1e-9 1.0\n")
    assert run_figures(["column"], tmp_path).returncode == 1
    r = run_figures(["column", "--expect", "fast=x"], tmp_path)
    assert r.returncode == 1


def concat(first, second):
    """Two records one after the other, as one transient."""
    out = {k: list(v) for k, v in first.items()}
    t0 = first["time"][-1] + 1e-12
    for k, v in second.items():
        out[k] += [t0 + x for x in v] if k == "time" else list(v)
    return out


def both(charges, stretch=1, **kw):
    return concat(synth_reads(charges, phase_ns=10.0 * stretch, **kw),
                  synth_reads(charges, phase_ns=25.0 * stretch, **kw))


def test_cli_settling_worst_in_both_orders(tmp_path):
    q = [0, 2000, 0, 2000, 0]
    for where in (1, 4):
        err = [0.0] * len(q)
        err[where] = 15.0  # 15 e- at 40 uV/e-: 0.6 mV
        write_wrdata(tmp_path / "settling.txt", both(q, errors_e=err))
        write_wrdata(tmp_path / "settling_x10.txt", both(q, stretch=10))
        r = run_figures(["settling", "--skip", "1"], tmp_path)
        assert r.returncode == 0, r.stderr
        f = figures_of(r.stdout)
        assert f["error_fast_mv"] == pytest.approx(0.6, rel=0.02)
        assert f["error_slow_mv"] == pytest.approx(0.6, rel=0.02)
    # a common shift of both outputs between the runs (the read rate's) is not a settling error
    shifted = both(q)
    shifted["out_r"] = [v + 5e-3 for v in shifted["out_r"]]
    shifted["out_s"] = [v + 5e-3 for v in shifted["out_s"]]
    write_wrdata(tmp_path / "settling.txt", shifted)
    r = run_figures(["settling", "--skip", "1"], tmp_path)
    f = figures_of(r.stdout)
    assert f["error_fast_mv"] == pytest.approx(0.0, abs=1e-6)
    assert f["rate_shift_fast_mv"] == pytest.approx(5.0, rel=1e-3)
    # a reference that is not stretched is not a reference
    write_wrdata(tmp_path / "settling_x10.txt", both(q))
    assert run_figures(["settling"], tmp_path).returncode == 1
    # the reference read must hold no charge
    write_wrdata(tmp_path / "settling_x10.txt", both(q, stretch=10))
    assert run_figures(["settling", "--skip", "2"], tmp_path).returncode == 1


def test_cli_linearity_and_offset(tmp_path):
    q = [0, 1000, 0, 2000, 250, 1500, 500]
    write_wrdata(tmp_path / "linearity.txt", both(q))
    write_wrdata(tmp_path / "offset.txt", both([0, 0], offset=-0.3e-3))
    r = run_figures(["linearity"], tmp_path)
    assert r.returncode == 0, r.stderr
    f = figures_of(r.stdout)
    assert f["cvf_fast_uv_per_e"] == pytest.approx(40.0, rel=0.01)
    assert f["cvf_slow_uv_per_e"] == pytest.approx(40.0, rel=0.01)
    assert f["inl_slow_pct"] < 0.1
    r = run_figures(["offset"], tmp_path)
    f = figures_of(r.stdout)
    assert f["offset_fast_mv"] == pytest.approx(-0.3, abs=0.01)
    # a record with fast reads alone must fail: the slow figure has no read
    write_wrdata(tmp_path / "offset.txt", synth_reads([0, 0], offset=-0.3e-3))
    assert run_figures(["offset"], tmp_path).returncode == 1
    # a read of unknown phase length must fail
    write_wrdata(tmp_path / "linearity.txt", concat(synth_reads(q), synth_reads(q, phase_ns=15.0)))
    assert run_figures(["linearity"], tmp_path).returncode == 1


def test_instant_weight_known_points():
    dt = 20e-9
    two = [(0.0, 1), (dt, -1)]
    assert m.instant_weight(1 / (2 * dt), two) == pytest.approx(4.0)
    assert m.instant_weight(1 / dt, two) == pytest.approx(0.0, abs=1e-12)
    assert m.instant_weight(1e3, two) < 1e-6  # slow drifts cancel
    # S, the clamp a frame before, R, the clamp: at 25 MHz S and R add, the clamps cancel
    four = [(20e-9, 1), (30e-9 - 800e-9, -1), (40e-9, -1), (30e-9, 1)]
    assert m.instant_weight(0.0, four) == pytest.approx(0.0, abs=1e-12)
    assert m.instant_weight(25e6, four) == pytest.approx(4.0)
    assert m.instant_weight(50e6, four) == pytest.approx(0.0, abs=1e-9)


def test_integrate_weighted_white_two_and_four_instants():
    p0, fmax = 1e-16, 1e9  # 10 nV/rtHz white to 1 GHz
    f = [0.0, fmax]
    two = [(0.0, 1), (20e-9, -1)]
    exact = p0 * (2 * fmax - math.sin(2 * math.pi * fmax * 20e-9) / (math.pi * 20e-9))
    assert m.integrate_weighted(f, [p0, p0], two) == pytest.approx(exact, rel=1e-9)
    assert m.integrate_weighted(f, [p0, p0], two) == pytest.approx(2 * p0 * fmax, rel=0.01)
    four = [(20e-9, 1), (-770e-9, -1), (40e-9, -1), (30e-9, 1)]
    assert m.integrate_weighted(f, [p0, p0], four) == pytest.approx(4 * p0 * fmax, rel=0.01)
    # the same white noise on a log grid: the grid must not change the answer
    g = [1e3 * 10 ** (k / 20) for k in range(0, 121)]
    assert m.integrate_weighted(g, [p0] * len(g), two) == pytest.approx(2 * p0 * fmax, rel=0.01)
    # half the density, a quarter of the power
    assert m.integrate_weighted(f, [p0 / 4, p0 / 4], two) == pytest.approx(exact / 4, rel=1e-9)


def test_integrate_weighted_flicker_grows_with_the_frame():
    # 1/f power density at frequencies far below 1/(frame): weight ~ (2 pi f T)^2, so the
    # integral is k (2 pi T)^2 (f2^2 - f1^2) / 2
    k, t = 1e-12, 1e-6
    f = [1.0 * 10 ** (j / 200) for j in range(0, 601)]  # 1 Hz .. 1 kHz
    got = m.integrate_weighted(f, [k / x for x in f], [(0.0, 1), (t, -1)])
    assert got == pytest.approx(k * (2 * math.pi * t) ** 2 * (1e6 - 1) / 2, rel=0.01)
    longer = m.integrate_weighted(f, [k / x for x in f], [(0.0, 1), (2 * t, -1)])
    assert longer == pytest.approx(4 * got, rel=0.01)


def test_integrate_weighted_bad_input_fails():
    with pytest.raises(m.MeasureError):
        m.integrate_weighted([1.0], [1.0], [(0.0, 1)])
    with pytest.raises(m.MeasureError):
        m.integrate_weighted([2.0, 1.0], [1.0, 1.0], [(0.0, 1)])
    with pytest.raises(m.MeasureError):
        m.integrate_weighted([1.0, 2.0], [1.0, -1.0], [(0.0, 1)])
    with pytest.raises(m.MeasureError):
        m.integrate_weighted([1.0, 2.0], [1.0, 1.0], [])


def test_split_at_clamp_known_parts_and_bad_input():
    f = [1e3, 1e6, 1e9]
    out = [30e-9, 20e-9, 10e-9]
    cs = [10e-9, 10e-9, 10e-9]
    acs = [2.0, 1.0, 0.5]
    pre, rest = m.split_at_clamp(f, out, f, cs, f, acs)
    assert pre == pytest.approx([4e-16, 1e-16, 0.25e-16])
    assert rest == pytest.approx([5e-16, 3e-16, 0.75e-16])
    # a cs part larger than the output is not one circuit
    with pytest.raises(m.MeasureError):
        m.split_at_clamp(f, out, f, cs, f, [4.0, 1.0, 0.5])
    with pytest.raises(m.MeasureError):
        m.split_at_clamp(f, out, f[:2], cs[:2], f, acs)


def test_enc_known_parts():
    # clamp node 10 fF at 27 C: kT/C = 0.643 mV rms, twice in power; 40 uV/e-: 22.7 e-
    total, parts = m.enc(0.0, 0.0, 40e-6, 27.0, 10e-15, 1.0, 1e-12, 1e-12, 0.0)
    assert parts["clamp"] == pytest.approx(22.74, rel=0.01)
    assert parts["hold"] == 0.0 and parts["pre"] == 0.0 and parts["post"] == 0.0
    assert total == pytest.approx(parts["clamp"])
    total2, _ = m.enc(0.0, 0.0, 80e-6, 27.0, 10e-15, 1.0, 1e-12, 1e-12, 0.0)
    assert total2 == pytest.approx(total / 2)
    # two 1 pF holds through a gain of 0.9: 0.9 * sqrt(2 kT/1p) = 81.5 uV: 2.04 e-
    _, parts = m.enc(0.0, 0.0, 40e-6, 27.0, 10e-15, 0.0, 1e-12, 1e-12, 0.9)
    assert parts["hold"] == pytest.approx(2.04, rel=0.01)
    # 0.4 mV rms ahead of the clamp and 0.8 mV after it: 10 and 20 e-, in both orders
    _, parts = m.enc(0.16e-6, 0.64e-6, 40e-6, 27.0, 10e-15, 0.0, 1e-12, 1e-12, 0.0)
    assert parts["pre"] == pytest.approx(10.0) and parts["post"] == pytest.approx(20.0)
    _, parts = m.enc(0.64e-6, 0.16e-6, 40e-6, 27.0, 10e-15, 0.0, 1e-12, 1e-12, 0.0)
    assert parts["pre"] == pytest.approx(20.0) and parts["post"] == pytest.approx(10.0)
    with pytest.raises(m.MeasureError):
        m.enc(1e-9, 0.0, -40e-6, 27.0, 10e-15, 1.0, 1e-12, 1e-12, 0.9)
    with pytest.raises(m.MeasureError):
        m.enc(1e-9, 0.0, 40e-6, 27.0, 0.0, 1.0, 1e-12, 1e-12, 0.9)


def test_integrate_transfers_flat_transfers_match_instant_weights():
    p0 = 1e-24
    f = [1e3 * 10 ** (k / 20) for k in range(0, 121)]
    four = [(20e-9, 1), (-770e-9, -1), (40e-9, -1), (30e-9, 1)]
    want = m.integrate_weighted(f, [p0 * 9.0] * len(f), four)
    terms = [(t, s, [3.0 + 0j] * len(f)) for t, s in four]
    assert m.integrate_transfers(f, [p0] * len(f), terms) == pytest.approx(want, rel=1e-9)


def test_integrate_transfers_single_pole_two_instants():
    # white current through one pole at fc, sampled a frame apart: 2 p0 fc atan(fmax / fc)
    p0, fc = 1e-24, 189e6
    f = [1e3 * 10 ** (k / 20) for k in range(0, 141)]  # 1 kHz .. 10 GHz
    pole = [1 / complex(1, x / fc) for x in f]
    two = [(-1.09e-6, -1, pole), (30e-9, 1, pole)]
    got = m.integrate_transfers(f, [p0] * len(f), two)
    assert got == pytest.approx(2 * p0 * fc * math.atan(1e10 / fc), rel=0.01)
    # twice the transfer, four times the power; one instant alone, half of it
    double = [(t, s, [2 * h for h in hs]) for t, s, hs in two]
    assert m.integrate_transfers(f, [p0] * len(f), double) == pytest.approx(4 * got, rel=1e-9)
    assert m.integrate_transfers(f, [p0] * len(f), two[:1]) == pytest.approx(got / 2, rel=0.01)


def test_integrate_transfers_delay_and_its_sign():
    # a copy delayed by tau and sampled tau later is the same sample: the difference is zero;
    # the delay with the wrong sign of phase does not cancel
    p0, tau = 1e-24, 10e-9
    f = [k * 0.1e6 for k in range(0, 1001)]  # 0 .. 100 MHz, fine enough for the phase
    direct = [1 + 0j] * len(f)
    late = [complex(math.cos(2 * math.pi * x * tau), -math.sin(2 * math.pi * x * tau)) for x in f]
    early = [h.conjugate() for h in late]
    one = m.integrate_transfers(f, [p0] * len(f), [(0.0, 1, direct)])
    assert one == pytest.approx(p0 * 100e6, rel=1e-9)
    same = m.integrate_transfers(f, [p0] * len(f), [(0.0, 1, direct), (tau, -1, late)])
    assert abs(same) < 1e-4 * one
    wrong = m.integrate_transfers(f, [p0] * len(f), [(0.0, 1, direct), (tau, -1, early)])
    assert wrong > 1.5 * one


def test_integrate_transfers_bad_input_fails():
    f, h = [1.0, 2.0], [1 + 0j, 1 + 0j]
    with pytest.raises(m.MeasureError):
        m.integrate_transfers([1.0], [1.0], [(0.0, 1, [1 + 0j])])
    with pytest.raises(m.MeasureError):
        m.integrate_transfers([2.0, 1.0], [1.0, 1.0], [(0.0, 1, h)])
    with pytest.raises(m.MeasureError):
        m.integrate_transfers(f, [1.0, -1.0], [(0.0, 1, h)])
    with pytest.raises(m.MeasureError):
        m.integrate_transfers(f, [1.0, 1.0], [])
    with pytest.raises(m.MeasureError):
        m.integrate_transfers(f, [1.0, 1.0], [(0.0, 1, h[:1])])


def test_band_edge_and_at_frequency():
    f = [1e3 * 10 ** (k / 20) for k in range(0, 141)]
    for fc in (50e6, 189e6):
        assert m.band_edge(f, [1 / complex(1, x / fc) for x in f]) == pytest.approx(fc, rel=0.01)
    with pytest.raises(m.MeasureError):
        m.band_edge(f, [1.0] * len(f))
    with pytest.raises(m.MeasureError):
        m.band_edge(f, [0.0] * len(f))
    assert m.at_frequency([1.0, 3.0], [2.0, 4.0], 2.0) == pytest.approx(3.0)
    with pytest.raises(m.MeasureError):
        m.at_frequency([1.0, 3.0], [2.0, 4.0], 4.0)


def write_noise_case(d, f, out_nv, cs_nv, acs, f_clamp=300e6, z_men=0.0, t_read=50e-9, z_cs=1e4):
    """Flat spectra: out_s and cs noise, cs's impedance z_cs, its gain acs to out_s, the held
    transfer at the clamp with one pole at f_clamp, Men's current to cs as z_men."""
    held = [complex(z_cs) / complex(1, x / f_clamp) for x in f]
    for mode in ("fast", "slow"):
        write_wrdata(d / f"noise_{mode}.txt",
                     {"frequency": f, "onoise_spectrum": [out_nv * 1e-9] * len(f)})
        write_wrdata(d / f"noise_{mode}_cs.txt",
                     {"frequency": f, "cs_spectrum": [cs_nv * 1e-9] * len(f)})
        write_wrdata(d / f"noise_{mode}_tb.txt",
                     {"frequency": f, "zb_re": [z_cs] * len(f), "zb_im": [0.0] * len(f),
                      "tb_re": [acs * z_cs] * len(f), "tb_im": [0.0] * len(f)})
        write_wrdata(d / f"noise_{mode}_tc.txt",
                     {"frequency": f, "tc_re": [h.real for h in held],
                      "tc_im": [h.imag for h in held]})
        write_wrdata(d / f"noise_{mode}_men.txt", {"frequency": f, "z_men": [z_men] * len(f)})
        (d / f"noise_{mode}_par.txt").write_text(
            f"t_s 2e-08\nt_c 3e-08\nt_r 4e-08\nt_read {t_read}\npd 1.0\ncvf 4e-05\n"
            f"c_clamp 1e-14\ng_clamp 1.0\nc_hs 1e-12\nc_hr 1e-12\ng_hold 0.9\nr_men 300\n")


def test_cli_noise_known_answer_and_bad_input(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    r = run_figures(["noise"], tmp_path)
    assert r.returncode == 1 and "missing" in r.stderr
    f = [1e3 * 10 ** (k / 20) for k in range(0, 121)]  # 1 kHz .. 1 GHz
    # all after the clamp: 20 nV/rtHz white to 1 GHz at S and R: 0.894 mV rms, 22.4 e-;
    # clamp 22.7; hold 2.05
    write_noise_case(tmp_path, f, 20.0, 0.0, 1.0)
    r = run_figures(["noise"], tmp_path)
    assert r.returncode == 0, r.stderr
    out = figures_of(r.stdout)
    assert out["enc_fast_post_e"] == pytest.approx(22.36, rel=0.02)
    assert out["enc_fast_pre_e"] == pytest.approx(0.0, abs=1e-9)
    assert out["enc_fast_clamp_e"] == pytest.approx(22.74, rel=0.01)
    assert out["enc_fast_e"] == pytest.approx((22.36**2 + 22.74**2 + 2.05**2) ** 0.5, rel=0.02)
    assert out["frame_fast_ns"] == pytest.approx(800.0)
    # all of it through cs (10 nV/rtHz with a gain of 2) and the clamp held through one pole at
    # 100 MHz: S and R give 22.36 e-; each clamp opening 2^2 (10 nV)^2 fc atan(10) at the
    # output, 8.58 e- for the two; 23.95 e- in all (the output's transfer at all four instants,
    # 31.6 e-, is the old weighting and must not come out)
    write_noise_case(tmp_path, f, 20.0, 10.0, 2.0, f_clamp=100e6)
    out = figures_of(run_figures(["noise"], tmp_path).stdout)
    clamped = math.sqrt(2 * 4 * 1e-16 * 100e6 * math.atan(10.0)) / 40e-6
    assert out["enc_fast_cs_sampled_e"] == pytest.approx(22.36, rel=0.02)
    assert out["enc_fast_cs_clamped_e"] == pytest.approx(clamped, rel=0.02)
    assert clamped == pytest.approx(8.58, rel=0.01)
    assert out["enc_fast_pre_e"] == pytest.approx(math.hypot(22.36, clamped), rel=0.02)
    assert out["enc_fast_post_e"] == pytest.approx(0.0, abs=0.05)
    assert out["clamp_band_fast_mhz"] == pytest.approx(100.0, rel=0.01)
    # Men's 4kT/Ron at 300 Ohm (5.52e-23 A^2/Hz), a tenth of it into cs: through the same
    # S and R and clamp transfers
    write_noise_case(tmp_path, f, 20.0, 10.0, 2.0, f_clamp=100e6, z_men=1e3)
    out = figures_of(run_figures(["noise"], tmp_path).stdout)
    i2 = 4 * m.K_B * 300.15 / 300 * 0.01
    v2 = i2 * (2e4) ** 2 * (2 * 1e9 + 2 * 100e6 * math.atan(10.0))
    assert out["enc_fast_men_e"] == pytest.approx(math.sqrt(v2) / 40e-6, rel=0.02)
    # a grid that differs, a cs part over the output, a garbled or missing parameter, an
    # inverting gain from cs: all fail
    write_wrdata(tmp_path / "noise_fast_men.txt", {"frequency": f[:-1],
                                                         "z_men": [1e3] * (len(f) - 1)})
    assert run_figures(["noise"], tmp_path).returncode == 1
    write_noise_case(tmp_path, f, 20.0, 10.0, 4.0)
    assert run_figures(["noise"], tmp_path).returncode == 1
    write_noise_case(tmp_path, f, 20.0, 0.0, 1.0)
    (tmp_path / "noise_slow_par.txt").write_text("cvf 4e-05\nc_clamp\n")
    assert run_figures(["noise"], tmp_path).returncode == 1
    write_noise_case(tmp_path, f, 20.0, 0.0, -1.0)
    assert run_figures(["noise"], tmp_path).returncode == 1
    write_noise_case(tmp_path, f, 20.0, 0.0, 1.0)
    (tmp_path / "noise_fast_tc.txt").unlink()
    assert run_figures(["noise"], tmp_path).returncode == 1
    write_noise_case(tmp_path, f, 20.0, 0.0, 1.0)
    assert run_figures(["noise", "--frame-reads", "0"], tmp_path).returncode == 1
    monkeypatch.delenv("SIGNOFF_TEMP")
    assert run_figures(["noise"], tmp_path).returncode == 1


def test_cli_noise_flicker_ahead_of_the_clamp_grows_with_the_frame(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    f = [1.0 * 10 ** (k / 20) for k in range(0, 181)]  # 1 Hz .. 1 GHz
    write_noise_case(tmp_path, f, 20.0, 0.0, 1.0)
    # a 1/f spectrum at cs: 1 uV/rtHz at 1 kHz; 16 reads hold it 16 times as long as one
    for mode in ("fast", "slow"):
        write_wrdata(tmp_path / f"noise_{mode}_cs.txt",
                     {"frequency": f, "cs_spectrum": [1e-6 * (1e3 / x) ** 0.5 for x in f]})
        write_wrdata(tmp_path / f"noise_{mode}.txt",
                     {"frequency": f, "onoise_spectrum": [1.01e-6 * (1e3 / x) ** 0.5 + 20e-9
                                                          for x in f]})
    short = figures_of(run_figures(["noise", "--frame-reads", "1"], tmp_path).stdout)
    long = figures_of(run_figures(["noise", "--frame-reads", "16"], tmp_path).stdout)
    # the 1/f power between the two frames' own frequencies counts only with the longer frame
    assert long["enc_fast_pre_e"] > 1.1 * short["enc_fast_pre_e"]
    assert long["enc_fast_post_e"] == pytest.approx(short["enc_fast_post_e"], rel=1e-6)
    assert long["frame_slow_ns"] == pytest.approx(16 * 50.0)


# ---- settling: outputs that still move at the end of their read phases ----

V0, FS = 1.2, 0.08   # output level and full-scale step (V)


def synth_settle(charges, phase_ns, err_s, err_r, ramp_v_per_ns):
    """A record like the settling bench's, on a 0.25 ns grid: out_s of read k steps to its level
    plus err_s[k] at the start of P2 and keeps ramping by ramp x (its step from the read before)
    per ns, so that it is exactly its level plus error only at sample_s; out_r likewise from P4,
    exact at sample_r. The charge of read k is a 2 ns pulse in P4 of the slot before it."""
    n, tick = len(charges), 0.25
    T = int(round(phase_ns / tick))
    lv = [V0 + FS * q / 2000.0 for q in charges]
    step = [lv[k] - (lv[k - 1] if k else lv[0]) for k in range(n)]
    cols = {k: [] for k in ("time", "sample_s", "sample_r", "out_s", "out_r", "i_q")}
    for i in range((n + 2) * 5 * T + 1):
        k, p = i // (5 * T) - 1, i % (5 * T)
        t_ns = i * tick
        cols["time"].append(t_ns * NS)
        cols["sample_s"].append(1.8 if 0 <= k < n and 3 * T <= p < 3 * T + 20 else 0.0)
        cols["sample_r"].append(1.8 if 1 <= k <= n and p < 20 else 0.0)
        ks = k if p >= 2 * T else k - 1
        if 0 <= ks < n:
            ts = (ks + 1) * 5 * T * tick + 3 * T * tick
            s = lv[ks] + err_s[ks] + ramp_v_per_ns * step[ks] * (t_ns - ts)
        else:
            s = V0
        kr = k if p >= 4 * T else k - 1
        if 0 <= kr < n:
            tr = (kr + 2) * 5 * T * tick
            r = V0 + err_r[kr] + ramp_v_per_ns * step[kr] * (t_ns - tr)
        else:
            r = V0
        cols["out_s"].append(s)
        cols["out_r"].append(r)
        iq, p0 = 0.0, 4 * T + T // 4
        if 0 <= k + 1 < n and p0 <= p < p0 + 8:
            iq = charges[k + 1] * m.Q_E / (8 * tick * NS)
        cols["i_q"].append(iq)
    return cols


SETTLE_Q = [0, 2000, 0, 2000, 0]
# (errors on out_s, errors on out_r, the worst, in mV): positive and negative errors, on either
# output, unequal values in both orders
SETTLE_CASES = [
    ([0, 0.6, 0, 0.3, 0], [0] * 5, 0.6),
    ([0, 0.3, 0, 0.6, 0], [0] * 5, 0.6),
    ([0, -0.6, 0, 0.2, 0], [0] * 5, 0.6),
    ([0, 0.2, 0, -0.6, 0], [0] * 5, 0.6),
    ([0, 0.1, 0, 0, 0], [0, 0, 0.5, 0, 0.2], 0.5),
    ([0, 0.1, 0, 0, 0], [0, 0.2, 0, 0, 0.5], 0.5),
    ([0] * 5, [0, 0, -0.5, 0, 0.1], 0.5),
]


def settling_failures(figures_py, d):
    """Each settling case run through figures_py; returns the cases it gets wrong."""
    bad = []
    ramp = 0.06e-3 / FS  # 0.06 mV/ns on a full-scale step: 0.3 mV over 5 ns
    for err_s, err_r, worst in SETTLE_CASES:
        es = [e * 1e-3 for e in err_s]
        er = [e * 1e-3 for e in err_r]
        run = concat(synth_settle(SETTLE_Q, 10.0, es, er, ramp),
                     synth_settle(SETTLE_Q, 25.0, es, er, ramp))
        ref = concat(synth_settle(SETTLE_Q, 100.0, [0] * 5, [0] * 5, 0.0),
                     synth_settle(SETTLE_Q, 250.0, [0] * 5, [0] * 5, 0.0))
        write_wrdata(d / "settling.txt", run)
        write_wrdata(d / "settling_x10.txt", ref)
        r = subprocess.run([sys.executable, str(figures_py), "settling", "--skip", "1",
                            "--dir", str(d)], capture_output=True, text=True)
        f = figures_of(r.stdout) if r.returncode == 0 else {}
        for mode in ("fast", "slow"):
            got = f.get(f"error_{mode}_mv")
            if got is None or abs(got - worst) > 0.01:
                bad.append((err_s, err_r, mode, got, worst))
    return bad


def test_settling_cases(tmp_path):
    assert settling_failures(os.path.join(ROOT, "benches", "post", "figures.py"), tmp_path) == []


SLIPS = sorted(x for x in os.listdir(os.path.join(ROOT, "tests", "faults"))
               if x.startswith("measure_") and x.endswith(".patch"))


def test_slips_are_listed():
    assert len(SLIPS) >= 4


@pytest.mark.parametrize("slip", SLIPS)
def test_settling_slip_is_caught(slip, tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(os.path.join(ROOT, "benches", "post"), copy / "benches" / "post",
                    ignore=shutil.ignore_patterns("__pycache__"))
    r = subprocess.run(["patch", "-p1", "-s", "-d", str(copy), "-i",
                        os.path.join(ROOT, "tests", "faults", slip)],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    work = tmp_path / "work"
    work.mkdir()
    assert settling_failures(copy / "benches" / "post" / "figures.py", work) != []
