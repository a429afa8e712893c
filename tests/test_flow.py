# ============================================================================
# test_flow.py    report parsers of the flow bench
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import flow  # noqa: E402

DRC = (CASES / "flow_drc_three.rpt").read_text()
SLOW = (CASES / "flow_timing_slow.log").read_text()


def swap_paths(text, section):
    """The same log with the two paths of a section in the other order."""
    head, rest = text.split(f"== {section}\n", 1)
    body, tail = rest.split("worst slack", 1)
    first, second = body.split("Startpoint:")[1:]
    return f"{head}== {section}\nStartpoint:{second}Startpoint:{first}worst slack{tail}"


# ----------------------------------------------------------------------------
# Routing violation report
# ----------------------------------------------------------------------------

def test_drc_markers_counted():
    assert flow.count_drc(DRC) == 3
    assert flow.count_drc("") == 0


def test_drc_marker_without_box_fails():
    text = DRC.replace("\tbbox = (18.2400, 7.3500) - (18.4400, 7.7900) on Layer Metal2\n", "")
    with pytest.raises(flow.FlowError):
        flow.count_drc(text)


def test_drc_garbled_line_fails():
    with pytest.raises(flow.FlowError):
        flow.count_drc(DRC.replace("on Layer Metal3", "on Metal3"))
    with pytest.raises(flow.FlowError):
        flow.count_drc("3 violations\n")


# ----------------------------------------------------------------------------
# Timing log
# ----------------------------------------------------------------------------

def test_timing_known_answer():
    values = flow.read_timing(SLOW)
    assert values == {"antenna": 2, "area": 162391.8, "cells": 12828,
                      "setup": -0.465, "hold": 0.141}


@pytest.mark.parametrize("section", ["setup", "hold"])
def test_worst_path_either_order(section):
    swapped = swap_paths(SLOW, section)
    assert swapped != SLOW
    assert flow.read_timing(swapped) == flow.read_timing(SLOW)


def test_missing_section_fails():
    with pytest.raises(flow.FlowError):
        flow.read_timing(SLOW.replace("== hold\n", ""))
    with pytest.raises(flow.FlowError):
        flow.read_timing(SLOW.replace("== end\n", ""))
    with pytest.raises(flow.FlowError):
        flow.read_timing(SLOW.replace("[INFO ANT-0002] Found 2 net violations.\n", ""))
    with pytest.raises(flow.FlowError):
        flow.read_timing("")


def test_garbled_slack_fails():
    with pytest.raises(flow.FlowError):
        flow.read_timing(SLOW.replace("-0.4650   slack (VIOLATED)", "-0.4650   slack (unknown)"))
    with pytest.raises(flow.FlowError):
        flow.read_timing(SLOW.replace("worst slack max -0.4650", "worst slack max -0.9650"))
    with pytest.raises(flow.FlowError):
        flow.read_timing(SLOW.replace("cell_area_um2 162391.8", "cell_area_um2 n/a"))


def test_no_paths_fails():
    head = SLOW.split("== hold\n", 1)[0]
    with pytest.raises(flow.FlowError):
        flow.read_timing(f"{head}== hold\nNo paths found.\nworst slack min 0.1410\n== end\n")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_figures_known_answer():
    fast = SLOW.replace("-0.4650", "0.2500").replace("0.1410", "0.0310")
    result = flow.figures(DRC, {"slow": SLOW, "fast": fast})
    assert result["violations"] == 5
    assert result["setup_slack_slow_ns"] == -0.465
    assert result["hold_slack_slow_ns"] == 0.141
    assert result["setup_slack_fast_ns"] == 0.25
    assert result["hold_slack_fast_ns"] == 0.031
    assert result["area_um2"] == 162391.8


def test_corners_on_other_layouts_fail():
    fast = SLOW.replace("cells 12828", "cells 12829")
    with pytest.raises(flow.FlowError):
        flow.figures(DRC, {"slow": SLOW, "fast": fast})
    with pytest.raises(flow.FlowError):
        flow.figures(DRC, {"slow": SLOW})


def test_bench_fails_without_reports(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(flow, "run_flow", lambda work: None)
    assert flow.main() != 0
    assert "missing" in capsys.readouterr().err
