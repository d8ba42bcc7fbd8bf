"""Tests of the retiming's equivalence bench (tb/sequencer_equiv_tb.sv): a sequencer with a
planted slip must fail it, and so must a stimulus too short to reach its cases."""
import os
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "sequencer.sv")
TB = [os.path.join(ROOT, "tb", "sequencer_ref.sv"), os.path.join(ROOT, "tb", "sequencer_equiv_tb.sv")]

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="iverilog is missing")


def run(tmp_path, rtl_text, cycles):
    src = tmp_path / "sequencer.sv"
    src.write_text(rtl_text)
    vvp = tmp_path / "equiv.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "sequencer_equiv_tb", "-o", str(vvp), str(src)] + TB,
                   check=True)
    p = subprocess.run(["vvp", "-n", str(vvp), f"+cycles={cycles}"], capture_output=True, text=True)
    return p.returncode, p.stdout + p.stderr


def slipped(old, new):
    text = open(RTL).read()
    assert text.count(old) == 1, old
    return text.replace(old, new)


# each slip: a half-cycle edge moved, the valid rule after a mode change, one window a cycle long
SLIPS = [
    ("always_ff @(negedge clk or negedge rst_n)", "always_ff @(posedge clk or negedge rst_n)"),
    ("run_s && active && (mode_s == modeq)", "run_s && active"),
    ("ahead(cyc, 5'd10, 5'd14)", "ahead(cyc, 5'd10, 5'd15)"),
]


@pytest.mark.parametrize("old,new", SLIPS)
def test_slip_is_a_mismatch(tmp_path, old, new):
    code, out = run(tmp_path, slipped(old, new), 60000)
    assert code != 0
    assert "MISMATCH" in out and "0 mismatches" not in out


def test_short_stimulus_fails_its_coverage(tmp_path):
    code, out = run(tmp_path, open(RTL).read(), 3000)
    assert code != 0
    assert " 0 mismatches" in out and "missed" in out
