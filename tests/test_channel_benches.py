# ============================================================================
# test_channel_benches.py    measurements of the divider and rings benches
# ============================================================================

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


# ----------------------------------------------------------------------------
# Synthetic runs
# ----------------------------------------------------------------------------
# Each test keeps the bench's own .control block and replaces the channels
# with sources whose answer is known.

def control_block(bench):
    text = (ROOT / "benches" / bench).read_text()
    block = text[text.index(".control"):text.index(".endc") + len(".endc")]
    return "\n".join(line for line in block.splitlines() if not line.startswith("shell "))


def run_bench(tmp_path, bench, sources):
    deck = "\n".join([f"* synthetic {bench}", ".param vdd=1.2", ".csparam vmon_level = {vdd}",
                      *sources, control_block(bench), ".end", ""])
    path = tmp_path / "synthetic.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True)
    return done.stdout + done.stderr


def figure(log, name):
    found = re.findall(rf"^{name} = ({NUMBER})\s*$", log, re.M)
    assert len(found) == 1, f"{name} missing or garbled in:\n{log[-2000:]}"
    return float(found[0])


def clock(node, low, high, period_ns, delay_ns=3.0):
    width = period_ns / 2 - 0.05
    return f"v_{node.replace('.', '_')} {node} 0 pulse({low} {high} {delay_ns}n 50p 50p {width}n {period_ns}n)"


RAILS = ["v_vref xdut.vref 0 1.2", "v_vr1 xdut.vr1 0 1.2", "v_vr2 xdut.vr2 0 1.2"]


# ----------------------------------------------------------------------------
# Divider levels
# ----------------------------------------------------------------------------

def test_divider_high_above_rail(tmp_path):
    log = run_bench(tmp_path, "divider.sp", RAILS + [clock("ref_clk", 0, 1.25, 10), clock("r1_clk", 0, 1.2, 4),
                                                       clock("r2_clk", 0.02, 1.2, 5)])
    assert figure(log, "ref_level_mv") == pytest.approx(50, abs=0.5)
    assert figure(log, "r2_level_mv") == pytest.approx(20, abs=0.5)
    assert figure(log, "level_err_max_mv") == pytest.approx(50, abs=0.5)


def test_divider_worst_in_either_order(tmp_path):
    log = run_bench(tmp_path, "divider.sp", RAILS + [clock("ref_clk", 0.02, 1.2, 10), clock("r1_clk", 0, 1.2, 4),
                                                       clock("r2_clk", 0, 1.25, 5)])
    assert figure(log, "r2_level_mv") == pytest.approx(50, abs=0.5)
    assert figure(log, "ref_level_mv") == pytest.approx(20, abs=0.5)
    assert figure(log, "level_err_max_mv") == pytest.approx(50, abs=0.5)


def test_divider_droop_below_rail(tmp_path):
    log = run_bench(tmp_path, "divider.sp", RAILS + [clock("ref_clk", 0, 1.13, 10), clock("r1_clk", 0, 1.2, 4),
                                                       clock("r2_clk", 0, 1.2, 5)])
    assert figure(log, "level_err_max_mv") == pytest.approx(70, abs=0.5)


def test_divider_ignores_bump_at_edge(tmp_path):
    bump = ("v_ref ref_clk 0 pwl(0 0 3n 0 3.05n 1.2 7.85n 1.2 7.9n 1.3 7.95n 1.2 8n 1.2 8.05n 0"
            " 13n 0 13.05n 1.2 18n 1.2 18.05n 0 23n 0 23.05n 1.2 28n 1.2 28.05n 0"
            " 33n 0 33.05n 1.2 38n 1.2 38.05n 0 43n 0 43.05n 1.2 48n 1.2 48.05n 0"
            " 53n 0 53.05n 1.2 58n 1.2 58.05n 0 63n 0 63.05n 1.2 68n 1.2 68.05n 0)")
    log = run_bench(tmp_path, "divider.sp", RAILS + [bump, clock("r1_clk", 0, 1.2, 4), clock("r2_clk", 0, 1.2, 5)])
    assert figure(log, "level_err_max_mv") < 1


def test_divider_pulse_before_first_edge(tmp_path):
    pulse = ("v_r1 r1_clk 0 pwl(0 0 1n 0 1.05n 0.3 1.45n 0.3 1.5n 0 3n 0 3.05n 1.2 5n 1.2 5.05n 0"
             " 7n 0 7.05n 1.2 9n 1.2 9.05n 0 11n 0 11.05n 1.2 13n 1.2 13.05n 0 15n 0 15.05n 1.2"
             " 25n 1.2 25.05n 0 27n 0 27.05n 1.2 29n 1.2 29.05n 0 31n 0 31.05n 1.2 33n 1.2 33.05n 0"
             " 35n 0 35.05n 1.2 37n 1.2 37.05n 0 39n 0 39.05n 1.2 41n 1.2 41.05n 0)")
    log = run_bench(tmp_path, "divider.sp", RAILS + [clock("ref_clk", 0, 1.2, 10), pulse, clock("r2_clk", 0, 1.2, 5)])
    assert figure(log, "start_pulse_mv") == pytest.approx(300, abs=2)


def test_divider_stuck_clock_fails(tmp_path):
    log = run_bench(tmp_path, "divider.sp", RAILS + [clock("ref_clk", 0, 1.2, 10), "v_r1 r1_clk 0 0",
                                                       clock("r2_clk", 0, 1.2, 5)])
    assert not re.search(rf"^level_err_max_mv = {NUMBER}\s*$", log, re.M)


# ----------------------------------------------------------------------------
# Ring periods and ratios
# ----------------------------------------------------------------------------

def test_rings_known_periods(tmp_path):
    log = run_bench(tmp_path, "rings.sp", [clock("ref_clk", 0, 1.2, 10), clock("r1_clk", 0, 1.2, 4),
                                           clock("r2_clk", 0, 1.2, 5)])
    assert figure(log, "t_ref_ns") == pytest.approx(10, rel=1e-3)
    assert figure(log, "t_r1_ns") == pytest.approx(4, rel=1e-3)
    assert figure(log, "ratio_r1") == pytest.approx(2.5, rel=1e-3)
    assert figure(log, "ratio_r2") == pytest.approx(2.0, rel=1e-3)
    assert figure(log, "m_value") == pytest.approx(0.2, rel=1e-3)
    assert figure(log, "ratio_min") == pytest.approx(2.0, rel=1e-3)
    assert figure(log, "t_div_min_ns") == pytest.approx(4, rel=1e-3)


def test_rings_swapped_channels(tmp_path):
    log = run_bench(tmp_path, "rings.sp", [clock("ref_clk", 0, 1.2, 10), clock("r1_clk", 0, 1.2, 5),
                                           clock("r2_clk", 0, 1.2, 4)])
    assert figure(log, "m_value") == pytest.approx(-0.25, rel=1e-3)
    assert figure(log, "ratio_min") == pytest.approx(2.0, rel=1e-3)
    assert figure(log, "t_div_min_ns") == pytest.approx(4, rel=1e-3)


def test_rings_stuck_clock_fails(tmp_path):
    log = run_bench(tmp_path, "rings.sp", [clock("ref_clk", 0, 1.2, 10), clock("r1_clk", 0, 1.2, 4),
                                           "v_r2 r2_clk 0 0"])
    assert not re.search(rf"^ratio_min = {NUMBER}\s*$", log, re.M)
