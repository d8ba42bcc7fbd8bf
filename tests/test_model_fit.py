"""Model bench: the fit, the CVF and INL arithmetic, and their inputs (benches/model/fit.py)."""
import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "model"))
import fit  # noqa: E402
from fit import MeasureError  # noqa: E402


# ---- small pieces ----
def test_quad_recovers_gain_and_bend():
    g, k = 4.8, -1.5
    xs = [0.012, 0.024]
    ys = [g * x * (1 + k * x) for x in xs]
    gg, kk = fit.quad(xs[0], ys[0], xs[1], ys[1])
    assert gg == pytest.approx(g, rel=1e-9)
    assert kk == pytest.approx(k, rel=1e-9)
    # the two points in the other order give the same curve
    gg2, kk2 = fit.quad(xs[1], ys[1], xs[0], ys[0])
    assert (gg2, kk2) == pytest.approx((g, k), rel=1e-9)


def test_quad_rejects_degenerate_points():
    with pytest.raises(MeasureError):
        fit.quad(0.0, 0.0, 0.02, 0.1)
    with pytest.raises(MeasureError):
        fit.quad(0.02, 0.1, 0.02, 0.1)


def test_tau_from_share():
    assert fit.tau_from_share(5e-9, math.exp(-5.0 / 1.25)) == pytest.approx(1.25e-9, rel=1e-9)
    for bad in (0.0, 1.0, -0.1, 1.5):
        with pytest.raises(MeasureError):
            fit.tau_from_share(5e-9, bad)


def test_cvf_slope_and_sign():
    q = [1500, 500, 2000, 250, 0]
    assert fit.cvf(q, [1e-3 + 37e-6 * x for x in q]) == pytest.approx(37e-6, rel=1e-12)
    assert fit.cvf(q, [-37e-6 * x for x in q]) == pytest.approx(-37e-6, rel=1e-12)


def test_cvf_error_takes_the_worse_mode_by_magnitude():
    tr = {"fast": 37e-6, "slow": 38e-6}
    errs, worst = fit.cvf_error_pct({"fast": 37e-6 * 1.02, "slow": 38e-6 * 0.94}, tr)
    assert errs["fast"] == pytest.approx(2.0)
    assert errs["slow"] == pytest.approx(-6.0)
    assert worst == pytest.approx(6.0)
    # the other order: fast is the worse one
    errs, worst = fit.cvf_error_pct({"fast": 37e-6 * 0.93, "slow": 38e-6 * 1.01}, tr)
    assert worst == pytest.approx(7.0)
    # a model at half the transistors' CVF is 50 % off, not 100 % or 200 %
    _, worst = fit.cvf_error_pct({"fast": 18.5e-6, "slow": 38e-6}, tr)
    assert worst == pytest.approx(50.0)
    with pytest.raises(MeasureError):
        fit.cvf_error_pct({"fast": 1.0, "slow": 1.0}, {"fast": 0.0, "slow": 1.0})


def test_inl_known_bow():
    q = [100.0 * i for i in range(21)]
    # a bow of 2 mV at mid-scale on a 74 mV full scale
    s = [37e-6 * x + 2e-3 * (x / 2000.0) * (1 - x / 2000.0) * 4 for x in q]
    c, inl = fit.linearity(q, s, 2000.0)
    a, b, res = fit.fit_line(q, s)
    assert c == pytest.approx(b)
    assert inl == pytest.approx(100 * max(abs(r) for r in res) / (b * 2000.0))
    assert 0.8 < inl < 2.0


# ---- the model's read lines ----
def test_parse_model_reads():
    text = "READ 0 0 0.000 1.95 1.95\nnoise\nREAD 1 3 2000.000 2.03 1.95\n"
    got = fit.parse_model_reads(text)
    assert got["fast"] == [(0.0, pytest.approx(0.0))]
    assert got["slow"][0][0] == 2000.0
    assert got["slow"][0][1] == pytest.approx(0.08)


@pytest.mark.parametrize("line", ["READ 0 0 0.0 1.95", "READ 2 0 0 1 1", "READ 0 0 x 1 1",
                                  "READ 0 0 0 nan 1"])
def test_parse_model_reads_rejects_garbled(line):
    with pytest.raises(MeasureError):
        fit.parse_model_reads(line + "\n")


# ---- parameter files ----
def sample_params():
    return {n: 0.5 + 0.01 * i for i, n in enumerate(fit.param_names())}


def test_params_round_trip(tmp_path):
    p = sample_params()
    path = tmp_path / "x.params"
    fit.write_params(str(path), p, ["title", "source"])
    text = path.read_text()
    assert text.startswith("# title\n# source\n")
    assert fit.read_params(str(path)) == pytest.approx(p, rel=1e-8)


def test_params_missing_or_garbled(tmp_path):
    p = sample_params()
    del p["coupling"]
    with pytest.raises(MeasureError):
        fit.write_params(str(tmp_path / "a.params"), p, [])
    path = tmp_path / "b.params"
    fit.write_params(str(path), sample_params(), [])
    path.write_text(path.read_text().replace("coupling", "# coupling"))
    with pytest.raises(MeasureError):
        fit.read_params(str(path))
    path.write_text("cpd_ff 13.8 fF\n")
    with pytest.raises(MeasureError):
        fit.read_params(str(path))
    with pytest.raises(MeasureError):
        fit.read_params(str(tmp_path / "none.params"))


# ---- recorded edges and instants ----
TIMING = """* record
.param tb_fast0=1142.5000n tb_rf=70.0000n tb_slow0=3922.5000n tb_rs=125.0000n
.param tb_n=11 tb_end=5307.5000n
.param tb_f_shs=40.0000n tb_f_rst=45.0000n tb_f_clamp=50.0000n tb_f_shr=60.0000n tb_s_shs=50.0000n tb_s_rst=60.0000n tb_s_clamp=70.0000n tb_s_shr=100.0000n
"""


def test_timing_and_instants(tmp_path):
    path = tmp_path / "model.sp"
    path.write_text(TIMING)
    tm = fit.load_timing(str(path))
    i = fit.instants(tm, "fast", 2)
    t0 = 1142.5e-9 + 2 * 70e-9
    assert i["s"] == pytest.approx(t0 + 39.9e-9)
    assert i["r"] == pytest.approx(t0 + 59.9e-9)
    assert i["os"] == pytest.approx(t0 + 49.9e-9)       # end of the out_s read phase
    assert i["or"] == pytest.approx(t0 + 69.9e-9)       # end of the out_r read phase
    assert i["t_clamp"] == pytest.approx(5e-9)
    j = fit.instants(tm, "slow", 0)
    assert j["os"] == pytest.approx(3922.5e-9 + 74.9e-9)
    assert j["or"] == pytest.approx(3922.5e-9 + 124.9e-9)
    assert j["t_clamp"] == pytest.approx(10e-9)


def test_timing_rejects_missing_or_garbled(tmp_path):
    path = tmp_path / "model.sp"
    path.write_text(TIMING.replace(" tb_f_clamp=50.0000n", ""))
    with pytest.raises(MeasureError):
        fit.load_timing(str(path))
    path.write_text(TIMING.replace("tb_n=11", "tb_n=9"))
    with pytest.raises(MeasureError):
        fit.load_timing(str(path))
    path.write_text(TIMING.replace("tb_rf=70.0000n", "tb_rf=7x0n"))
    with pytest.raises(MeasureError):
        fit.load_timing(str(path))
    with pytest.raises(MeasureError):
        fit.load_timing(str(tmp_path / "none.sp"))


def test_charge_of_read(tmp_path):
    path = tmp_path / "model.sp"
    path.write_text(TIMING)
    tm = fit.load_timing(str(path))
    # 2000 e- in a 2 ns square pulse 7 ns before read 3's start
    t_p = tm["tb_fast0"] + 3 * tm["tb_rf"] - 7e-9
    amp = 2000 * fit.Q_E / 2e-9
    t = [0.0, t_p, t_p + 1e-15, t_p + 2e-9, t_p + 2e-9 + 1e-15, 6e-6]
    iq = [0.0, 0.0, amp, amp, 0.0, 0.0]
    cols = {"time": t, "i_q": iq}
    assert fit.charge_of_read(cols, tm, "fast", 3) == pytest.approx(2000, rel=1e-3)
    assert fit.charge_of_read(cols, tm, "fast", 2) == pytest.approx(0, abs=1e-6)
    assert fit.charge_of_read(cols, tm, "fast", 4) == pytest.approx(0, abs=1e-6)


# ---- the fit on a chain with known parameters ----
def synthetic_reads(k_cs=-2.0, sf=0.82, k_sf=-0.05, left=0.02):
    """read_values of the fit reads, made from a known chain (no memory between reads), with the
    injection's response in read INJ."""
    cpd, g_cs, cpl, ob, col0, out0 = 13.8e-15, 4.8, 0.81, 0.99, 0.92, 1.954
    alpha, ped_s, ped_r, tau_read, tau_trk = 0.55, -0.13e-3, -0.11e-3, 2.7e-9, 2e-9
    vals = {}
    for mode in fit.MODES:
        rows = []
        for k, q in enumerate(fit.PATTERN):
            v = q * fit.Q_E / cpd
            dcs = g_cs * v * (1 + k_cs * v)
            g = cpl * dcs
            col = col0 + sf * g * (1 + k_sf * g)
            hs = col + ped_s
            hr = col0 + ped_r
            out_s = out0 + ob * (hs - col0) + 0.3e-3
            t1, t2 = fit.T_TRACK[mode]
            r = {
                "pd_s": 1.04 - v, "cs_s": 1.15 + dcs, "g_sf_s": 2.2 + g,
                "g_sf_c": 2.2, "g_sf_r": 2.2 - cpl * left * dcs,
                "col_s": col, "col_r": col0, "hs_s": col,
                # col slews for 1 ns, then Cs approaches it
                "hs_trk1": col - (col - col0) * 0.8 * math.exp(-(t1 - 1e-9) / tau_trk),
                "hs_trk2": col - (col - col0) * 0.8 * math.exp(-(t2 - 1e-9) / tau_trk),
                "hr_r": col0, "hr_or": hr, "hr_or_fin": hr, "out_r_or": out0 + ob * ped_r,
                "t_clamp": 5e-9 if mode == "fast" else 10e-9,
            }
            for at in ("os1", "os", "os_fin"):
                r[f"hs_{at}"] = hs
                r[f"out_s_{at}"] = out_s
            if k == fit.INJ:
                # Q_INJ on 2 pF: 5 mV at once; the output follows with the read tau, and the
                # hold node with alpha of the output's move
                gap = {"os1": fit.T_SETTLE, "os": fit.T_SETTLE + fit.instants_gap(mode),
                       "os_fin": 60e-9}
                for at, t in gap.items():
                    d_out = ob * 5e-3 / (1 - alpha) * (1 - math.exp(-t / tau_read))
                    r[f"out_s_{at}"] += d_out
                    r[f"hs_{at}"] += 5e-3 + alpha * d_out
            rows.append(r)
        vals[mode] = rows
    return vals


def test_fit_recovers_the_chain():
    vals = synthetic_reads()
    p, info = fit.fit_params(vals, {"fast": 0.5, "slow": 0.6})
    assert p["cpd_ff"] == pytest.approx(13.8, rel=1e-9)
    assert p["cs_gain"] == pytest.approx(4.8, rel=1e-9)
    assert p["cs_k2"] == pytest.approx(-2.0, rel=1e-9)
    assert p["coupling"] == pytest.approx(0.81, rel=1e-9)
    assert p["tau_cs_ns"] == pytest.approx(5.0 / math.log(1 / 0.02), rel=1e-9)
    for mode in fit.MODES:
        assert p[f"sf_gain_{mode}"] == pytest.approx(0.82, rel=1e-9)
        assert p[f"sf_k2_{mode}"] == pytest.approx(-0.05, rel=1e-6)
        assert p[f"col0_{mode}"] == pytest.approx(0.92)
        assert p[f"tau_track_{mode}_ns"] == pytest.approx(2.0, rel=1e-9)
        assert info[f"tau_read_{mode}_ns"] == pytest.approx(2.7, rel=1e-3)
        assert p[f"ob_gain_{mode}"] == pytest.approx(0.99, rel=1e-9)
        assert p[f"alpha_{mode}"] == pytest.approx(0.55, rel=1e-9)
        assert p[f"alpha_{mode}"] != pytest.approx(0.55 / 0.99, rel=1e-3)
        assert p[f"ped0_s_{mode}_mv"] == pytest.approx(-0.13 / 0.45, rel=1e-6)
        assert p[f"ped0_r_{mode}_mv"] == pytest.approx(-0.11 / 0.45, rel=1e-6)
        assert p[f"tau_ob_{mode}_ns"] == pytest.approx(2.7 * 0.45, rel=1e-3)
        assert p[f"out0_{mode}"] == pytest.approx(1.954, rel=1e-9)
        assert p[f"off_s_{mode}_mv"] == pytest.approx(0.3, rel=1e-6)
    assert p["offset_sigma_fast_mv"] == 0.5 and p["offset_sigma_slow_mv"] == 0.6
    assert p["cs_clip"] > 0
    assert p["col_clip_fast"] == pytest.approx(vals["fast"][fit.OVER]["col_s"] - 0.92, rel=1e-6)


def test_fit_rejects_a_charge_that_raises_pd():
    vals = synthetic_reads()
    for mode in fit.MODES:
        vals[mode][fit.Q_HI]["pd_s"] = vals[mode][fit.REF]["pd_s"] + 0.01
    with pytest.raises(MeasureError):
        fit.fit_params(vals, {"fast": 0.5, "slow": 0.6})


def test_fit_rejects_no_settling_after_the_clamp():
    vals = synthetic_reads(left=0.0)
    with pytest.raises(MeasureError):
        fit.fit_params(vals, {"fast": 0.5, "slow": 0.6})


def test_fit_rejects_an_injection_that_did_not_land():
    vals = synthetic_reads()
    for mode in fit.MODES:
        for at in ("os1", "os", "os_fin"):
            vals[mode][fit.INJ][f"hs_{at}"] = vals[mode][fit.REF][f"hs_{at}"]
    with pytest.raises(MeasureError):
        fit.fit_params(vals, {"fast": 0.5, "slow": 0.6})
