"""Tests of the flow's figures (flow/figures.py): a known run, the router's worse count in either
report, and missing, garbled or unconstrained reports, which must fail."""
import json
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))
import figures  # noqa: E402

LOGS = {
    "slow": "read_db ...\nCORNER slow setup 0.1179\nCORNER slow hold 0.4901\n",
    "fast": "CORNER fast setup 1.0841\nCORNER fast hold -0.0230\n",
}


def make_run(d, drc=0, antenna=0, markers=0, logs=LOGS, check_setup=""):
    logs_dir = d / "logs" / figures.STAGE
    rep_dir = d / "reports" / figures.STAGE
    sta = d / "sta"
    for p in (logs_dir, rep_dir, sta):
        p.mkdir(parents=True, exist_ok=True)
    (logs_dir / "5_2_route.json").write_text(json.dumps({
        "detailedroute__route__drc_errors": drc,
        "detailedroute__antenna__violating__nets": antenna}))
    (rep_dir / "5_route_drc.rpt").write_text(
        "violation type: Short\n\tsrcs: net1 net2\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n" * markers)
    for corner, text in logs.items():
        (sta / f"{corner}.log").write_text(text)
        (sta / f"{corner}_check_setup.rpt").write_text(check_setup)
    return str(d)


def test_known_run(tmp_path):
    f = figures.figures(make_run(tmp_path))
    assert f == {"route_violations": 0,
                 "setup_slack_slow_ns": 0.1179, "hold_slack_slow_ns": 0.4901,
                 "setup_slack_fast_ns": 1.0841, "hold_slack_fast_ns": -0.023}


@pytest.mark.parametrize("drc,antenna,markers,want", [(3, 1, 2, 4), (0, 0, 5, 5), (2, 0, 0, 2)])
def test_route_violations_take_the_worse_report(tmp_path, drc, antenna, markers, want):
    assert figures.figures(make_run(tmp_path, drc, antenna, markers))["route_violations"] == want


def test_missing_reports_fail(tmp_path):
    run = make_run(tmp_path)
    os.remove(os.path.join(run, "logs", figures.STAGE, "5_2_route.json"))
    with pytest.raises(OSError):
        figures.figures(run)
    make_run(tmp_path)
    os.remove(os.path.join(run, "sta", "fast.log"))
    with pytest.raises(OSError):
        figures.figures(run)


@pytest.mark.parametrize("text", [
    "CORNER slow setup 0.1\n",                                    # no hold line
    "CORNER slow setup 0.1\nCORNER slow hold 0.2\nCORNER slow hold 0.3\n",   # two
    "CORNER slow setup 1e+30\nCORNER slow hold 0.2\n",            # no constrained path
    "CORNER slow setup nan\nCORNER slow hold 0.2\n",
    "CORNER slow setup abc\nCORNER slow hold 0.2\n",
    "CORNER fast setup 0.1\nCORNER fast hold 0.2\n",              # the other corner's lines
])
def test_garbled_slack_fails(tmp_path, text):
    with pytest.raises(ValueError):
        figures.figures(make_run(tmp_path, logs={"slow": text, "fast": LOGS["fast"]}))


def test_garbled_router_figures_fail(tmp_path):
    run = make_run(tmp_path)
    path = os.path.join(run, "logs", figures.STAGE, "5_2_route.json")
    with open(path, "w") as f:
        f.write('{"detailedroute__route__drc_errors": 0}')
    with pytest.raises(KeyError):
        figures.figures(run)
    with open(path, "w") as f:
        f.write("{")
    with pytest.raises(ValueError):
        figures.figures(run)


def test_unclean_check_setup_fails(tmp_path):
    run = make_run(tmp_path, check_setup="Warning: There is 1 unconstrained endpoint.\n  shr\n")
    with pytest.raises(ValueError):
        figures.figures(run)


def test_main_exit_codes(tmp_path, capsys):
    assert figures.main(["figures.py", make_run(tmp_path)]) == 0
    assert "setup_slack_slow_ns = 0.1179" in capsys.readouterr().out
    assert figures.main(["figures.py", str(tmp_path / "none")]) == 1
