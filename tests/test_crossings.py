"""Tests of the crossings script's reading of signoff's tables: a known table, and a missing or
garbled one, which must fail."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import crossings  # noqa: E402

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| F9: spread of the shifted lines' edges | at most 1.5 | 0.55279 | ns | ss_rc_low | 0.55279 | 0.55279 | met on the schematic |
| shifter_skew_f9 | at most 1.5 | 1.7 | ns | ss_rc_low vdd=3.6 | 1.7 | 1.7 | missed on the schematic |
"""


def write(d, text):
    (d / "spec").mkdir(parents=True, exist_ok=True)
    (d / "spec" / "table.md").write_text(text)


def test_table_known_rows_in_order(tmp_path):
    write(tmp_path, TABLE)
    rows = crossings.table(str(tmp_path))
    assert [r[0] for r in rows] == ["F9: spread of the shifted lines' edges", "shifter_skew_f9"]
    assert rows[0][1:] == ("at most 1.5", "0.55279", "ns", "ss_rc_low", "met on the schematic")
    assert rows[1][2] == "1.7" and rows[1][5] == "missed on the schematic"


def test_table_missing_or_garbled_fails(tmp_path):
    with pytest.raises(OSError):
        crossings.table(str(tmp_path / "none"))
    write(tmp_path, "no table here\n")
    with pytest.raises(ValueError):
        crossings.table(str(tmp_path))
    write(tmp_path, TABLE + "| a | b |\n")
    with pytest.raises(ValueError):
        crossings.table(str(tmp_path))


def test_one_crossing_command():
    title, corner, settings = crossings.crossing("ss_hot_low")
    assert (corner, settings) == ("ss_cold", ["temp=60"])
    assert crossings.command("pixel", corner, settings, "o") == [
        "signoff", "sim", "scripts/crossings.toml", "pixel", "--corner", "ss_cold",
        "--out", "o", "-j", "1", "--at", "temp=60"]
    assert crossings.crossing("ff_rc_high")[1:] == ("ff_rc_high", [])


def test_unknown_crossing_fails():
    with pytest.raises(ValueError):
        crossings.crossing("tt_hot_low")
    with pytest.raises(SystemExit):
        crossings.main(["--one", "ss_hot_low"])
