"""Tests of scripts/rtlbench.py: the count parser and the reset test's failing cases."""
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import rtlbench  # noqa: E402

DONE = "reset test done"


# ---- parse_figure ----
def test_parse_count():
    lines = ["unknown: x", "unknown_outputs = 3", DONE]
    assert rtlbench.parse_figure(lines, "unknown_outputs", DONE) == 3


def test_parse_zero_and_spacing():
    lines = ["  unknown_outputs=0  ", DONE]
    assert rtlbench.parse_figure(lines, "unknown_outputs", DONE) == 0


def test_parse_other_names_ignored():
    lines = ["failures = 7", "unknown_outputs = 2", DONE]
    assert rtlbench.parse_figure(lines, "unknown_outputs", DONE) == 2
    assert rtlbench.parse_figure(lines, "failures", DONE) == 7


@pytest.mark.parametrize("lines", [
    [],                                                    # nothing printed
    ["unknown_outputs = 0"],                               # no end marker: the run stopped
    [DONE],                                                # no figure
    ["unknown_outputs = 0", "unknown_outputs = 1", DONE],  # printed twice
    ["unknown_outputs = x", DONE],                         # garbled
    ["unknown_outputs = -1", DONE],                        # not a count
    ["unknown_outputs = 1.5", DONE],
    [DONE, "unknown_outputs = 0"],                         # after the end marker
])
def test_parse_rejects(lines):
    with pytest.raises(rtlbench.BenchError):
        rtlbench.parse_figure(lines, "unknown_outputs", DONE)


# ---- the reset test on sequencer copies with a known number of unknown outputs ----
def patched(patch, tmp_path):
    """A copy of rtl/sequencer.sv in tmp_path with the patch applied; its path."""
    src = tmp_path / "rtl" / "sequencer.sv"
    src.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(os.path.join(ROOT, "rtl", "sequencer.sv"), src)
    r = subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path), "-i",
                        os.path.join(ROOT, patch)], capture_output=True, text=True)
    assert r.returncode == 0, f"{patch} does not apply: {r.stdout}{r.stderr}"
    return str(src)


def run_reset(rtl, tmp_path):
    cmd = [sys.executable, os.path.join(ROOT, "scripts", "rtlbench.py"), "reset",
           "--rtl", rtl, "--out", str(tmp_path)]
    return subprocess.run(cmd, capture_output=True, text=True, cwd=ROOT)


@pytest.mark.parametrize("case, bit, level", [
    ("sequencer_unreset_mode.patch", "mode_q", "x"),       # a flop left out of the reset
    ("sequencer_undriven_sample_r.patch", "sample_r", "z"),  # an output left undriven
])
def test_reset_test_sees_unknown_output(case, bit, level, tmp_path):
    r = run_reset(patched(os.path.join("tests", "cases", case), tmp_path), tmp_path / "out")
    assert r.returncode == 0, r.stderr
    assert "unknown_outputs = 1" in r.stdout.splitlines()
    assert f"unknown: {bit} is {level}" in r.stdout


def test_reset_test_fails_without_source(tmp_path):
    r = run_reset(os.path.join("tests", "cases", "no_such_sequencer.sv"), tmp_path)
    assert r.returncode != 0
    assert "unknown_outputs =" not in r.stdout


# ---- the sequencer bench on a stub model of known gains (40 and 36 uV/e-) ----
STUB = os.path.join("tests", "cases", "column_model_stub.sv")
N_VALID, N_VALID_OVER = 126, 14     # valid reads the scenario gives, and those past full scale


def run_bench(tmp_path, rtl="rtl/sequencer.sv", model=STUB, defines=()):
    cmd = [sys.executable, os.path.join(ROOT, "scripts", "rtlbench.py"), "sequencer",
           "--rtl", rtl, "--model", model, "--out", str(tmp_path)]
    cmd += ["--define=" + d for d in defines]
    r = subprocess.run(cmd, capture_output=True, text=True, cwd=ROOT)
    count = None
    for line in r.stdout.splitlines():
        if line.startswith("failures = "):
            count = int(line.split("=")[1])
    return r, count


def test_bench_calibrates_known_gains(tmp_path):
    r, count = run_bench(tmp_path)
    assert r.returncode == 0, r.stderr
    assert count == 0
    assert "calibration fast: 40.00 uV/e-" in r.stdout
    assert "calibration slow: 36.00 uV/e-" in r.stdout
    assert f"{N_VALID - 72} valid slow" in r.stdout and "72 valid fast" in r.stdout


@pytest.mark.parametrize("error_e, expect", [
    (39.0, 0),                          # inside the 40 e- bound, either sign
    (-39.0, 0),
    (41.0, N_VALID - N_VALID_OVER),     # past full scale, a read may read high
    (-41.0, N_VALID - N_VALID_OVER),    # or low, down to full scale less 40 e-
])
def test_bench_misread_bound(tmp_path, error_e, expect):
    r, count = run_bench(tmp_path, defines=[f"STUB_ERROR_E={error_e}"])
    assert r.returncode == 0, r.stderr
    assert count == expect
    worst = f"{abs(error_e):.1f} e- off (fast), {abs(error_e):.1f} e- off (slow)"
    assert worst in r.stdout


@pytest.mark.parametrize("clip_e, expect", [(1965.0, 0), (1955.0, N_VALID_OVER)])
def test_bench_over_range_reads_full_scale(tmp_path, clip_e, expect):
    # reads clipped just above or just below full scale less 40 e-
    r, count = run_bench(tmp_path, defines=[f"STUB_CLIP_E={clip_e}"])
    over = [ln for ln in r.stdout.splitlines() if "FAIL" in ln and "over-range" in ln]
    assert len(over) == expect
    assert count >= expect


def test_bench_sees_gain_doubled(tmp_path):
    r, count = run_bench(tmp_path, defines=["STUB_GAIN=2.0"])
    assert count >= N_VALID - N_VALID_OVER - 5     # all but the reads under 40 e-


def test_bench_sees_valid_kept_after_mode_change(tmp_path):
    # four frames follow a mode change in the scenario
    # the planted logic fault itself
    rtl = patched(os.path.join("tests", "faults", "valid_after_mode.patch"), tmp_path)
    r, count = run_bench(tmp_path / "out", rtl=rtl)
    assert count == 64
    fails = [ln for ln in r.stdout.splitlines() if "FAIL" in ln]
    assert len(fails) == 64 and all("valid 1, expected 0" in ln for ln in fails)


def test_bench_sees_missing_sample(tmp_path):
    # every read lacks sample_r; no valid read is judged in either mode
    rtl = patched(os.path.join("tests", "cases", "sequencer_undriven_sample_r.patch"), tmp_path)
    r, count = run_bench(tmp_path / "out", rtl=rtl)
    assert count == 270 + 2
    assert sum("read without sample_r" in ln for ln in r.stdout.splitlines()) == 270


def test_bench_fails_without_model(tmp_path):
    r, count = run_bench(tmp_path, model=os.path.join("tests", "cases", "no_such_model.sv"))
    assert r.returncode != 0 and count is None
