"""Tests of scripts/rtlbench.py: the count parser and the reset test's failing cases."""
import os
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
def run_reset(rtl, tmp_path):
    cmd = [sys.executable, os.path.join(ROOT, "scripts", "rtlbench.py"), "reset",
           "--rtl", rtl, "--out", str(tmp_path)]
    return subprocess.run(cmd, capture_output=True, text=True, cwd=ROOT)


@pytest.mark.parametrize("case, bit, level", [
    ("sequencer_unreset_mode.sv", "mode_q", "x"),       # a flop left out of the reset
    ("sequencer_undriven_sample_r.sv", "sample_r", "z"),  # an output left undriven
])
def test_reset_test_sees_unknown_output(case, bit, level, tmp_path):
    r = run_reset(os.path.join("tests", "cases", case), tmp_path)
    assert r.returncode == 0, r.stderr
    assert "unknown_outputs = 1" in r.stdout.splitlines()
    assert f"unknown: {bit} is {level}" in r.stdout


def test_reset_test_fails_without_source(tmp_path):
    r = run_reset(os.path.join("tests", "cases", "no_such_sequencer.sv"), tmp_path)
    assert r.returncode != 0
    assert "unknown_outputs =" not in r.stdout
