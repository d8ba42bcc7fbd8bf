"""The column model (model/column_model.sv) in Icarus, through the sequencer: known answers."""
import math
import os
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CHAIN = os.path.join(ROOT, "tests", "cases", "model_chain.params")
# 1 e- on 16.0218 fF is 10 uV at pd; x 5 (CS) x 0.8 (Mcap) x 0.8 (follower) = 32 uV at col
COL_UV_PER_E = 32.0
pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is missing")


def run_model(tmp_path, params_text, reads):
    params = tmp_path / "p.params"
    params.write_text(params_text)
    charges = tmp_path / "q.txt"
    charges.write_text("".join(f"{m} {q}\n" for m, q in reads))
    vvp = tmp_path / "m.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), f'-Pmodel_read_tb.PARAMS="{params}"',
                    os.path.join(ROOT, "rtl", "sequencer.sv"),
                    os.path.join(ROOT, "model", "column_model.sv"),
                    os.path.join(ROOT, "tb", "model_read_tb.sv")], check=True)
    r = subprocess.run(["vvp", "-n", str(vvp), f"+charges={charges}"], capture_output=True,
                       text=True)
    out = {0: [], 1: []}
    for ln in r.stdout.splitlines():
        f = ln.split()
        if f and f[0] == "READ":
            out[int(f[1])].append((float(f[3]), float(f[4]), float(f[5])))
    return r.returncode, out, r.stdout + r.stderr


def chain(**change):
    lines = []
    for ln in open(CHAIN):
        f = ln.split()
        if f and f[0] in change:
            ln = f"{f[0]} {change[f[0]]}\n"
        lines.append(ln)
    return "".join(lines)


def test_gain_chain_and_outbuf_per_mode(tmp_path):
    rc, out, log = run_model(tmp_path, chain(), [(0, 0), (0, 1000), (0, 0), (1, 0), (1, 1000)])
    assert rc == 0, log
    (q0, s0, r0), (q1, s1, r1), (q2, s2, r2) = out[0]
    assert (q0, q1) == (0, 1000)
    # fast: outbuf gain 1, S - R of 1000 e- is 32 mV; the zero read after it is clean
    assert (s1 - r1) - (s0 - r0) == pytest.approx(32e-3, rel=2e-3)
    assert (s2 - r2) - (s0 - r0) == pytest.approx(0, abs=1e-5)
    # slow: outbuf gain 0.5
    (qa, sa, ra), (qb, sb, rb) = out[1]
    assert (sb - rb) - (sa - ra) == pytest.approx(16e-3, rel=2e-3)
    # levels: out0 at the bus's clamp level col0
    assert r0 == pytest.approx(2.0, abs=1e-5) and ra == pytest.approx(1.8, abs=1e-5)


def test_cs_share_left_at_the_clamp(tmp_path):
    # tau_cs leaves 10 % of cs's step when the clamp opens 5 ns after rst falls (fast), 1 % at
    # 10 ns (slow): R falls by that share, so S - R grows by it, and the next read's S remembers it
    tau = 5.0 / math.log(10.0)
    fast = dict(tau_track_fast_ns=0.1, tau_track_slow_ns=0.1, tau_ob_fast_ns=0.1,
                tau_ob_slow_ns=0.1)
    rc, out, log = run_model(tmp_path, chain(tau_cs_ns=tau, **fast),
                             [(0, 0), (0, 1000), (0, 0), (1, 0), (1, 1000), (1, 0)])
    assert rc == 0, log
    f = [s - r for _, s, r in out[0]]
    s = [s - r for _, s, r in out[1]]
    left_r = 0.1 - 0.1 ** 3            # the clamp's share, less what is left at R (15 ns)
    assert f[1] - f[0] == pytest.approx(32e-3 * (1 + left_r), rel=2e-3)
    assert f[2] - f[0] == pytest.approx(-32e-3 * 0.1, rel=2e-2)
    assert (s[1] - s[0]) == pytest.approx(16e-3 * (1 + 0.01), rel=2e-3)


def test_clip_at_over_range(tmp_path):
    # cs_clip 0.5 V: the CS step saturates at 0.5 V / 50 mV a kilo-electron = 10000 e-
    rc, out, log = run_model(tmp_path, chain(), [(0, 0), (0, 8000), (0, 0), (0, 20000)])
    assert rc == 0, log
    sig = [s - r for _, s, r in out[0]]
    assert sig[1] - sig[0] == pytest.approx(8 * 32e-3, rel=2e-3)
    assert sig[3] - sig[0] == pytest.approx(10 * 32e-3, rel=2e-3)


def test_missing_file_or_parameter_is_fatal(tmp_path):
    rc, out, log = run_model(tmp_path, chain().replace("coupling 0.8\n", ""), [(0, 1000)])
    assert rc != 0 and "coupling" in log
    rc, out, log = run_model(tmp_path, chain().replace("coupling 0.8", "coupling 0.8 0.9"),
                             [(0, 1000)])
    assert rc != 0
    rc, out, log = run_model(tmp_path, chain().replace("alpha_slow 0.5", "alpha_slow 1.0"),
                             [(0, 1000)])
    assert rc != 0 and "alpha" in log


def test_clip_of_the_bus(tmp_path):
    # col_clip 0.2 V: the bus saturates before the CS stage (0.5 V x 0.8 x 0.8 = 0.32 V)
    rc, out, log = run_model(tmp_path, chain(col_clip_fast=0.2), [(0, 0), (0, 4000), (0, 0),
                                                                  (0, 20000)])
    assert rc == 0, log
    sig = [s - r for _, s, r in out[0]]
    assert sig[1] - sig[0] == pytest.approx(4 * 32e-3, rel=2e-3)
    assert sig[3] - sig[0] == pytest.approx(0.2, rel=2e-3)
