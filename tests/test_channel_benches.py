# ============================================================================
# test_channel_benches.py    measurements of the divider and rings benches
# ============================================================================

import os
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


# ----------------------------------------------------------------------------
# Pulling through the shared rails
# ----------------------------------------------------------------------------
# The pins sit 5 mV below the source while zr is 5 ohm (the shared run) and
# at the source less the deck's drop after it sets zr to 1 nOhm (the ideal
# run). The reference runs at 10 ns. A ring whose period follows the pin
# voltage alone must read no change once the drop is handed on; a ring
# pulled by a share s of its frequency in the shared run reads its count
# times s. Counts are 1024 times the period ratio: 2048 for a 5 ns R1 and
# 2549.33 for R2 at 4 ns times 1.2 V over the 1.195 V pins.

def pulled_clock(node, period, pull, on="1"):
    """A clock of period (an expression in ns) that runs faster by pull while zr is 5 ohm."""
    span = f"({period}) * 1n / (1 + {pull} * zr / 5)"
    return f"v_{node} {node} 0 pulse(0 {{1.2 * ({on})}} 3n 50p 50p {{0.5 * {span} - 50p}} {{{span}}})"


def pulling_sources(r1_pull, r2_pull, r2_on="1"):
    return [".param zr = 5", ".param zl = 1n", ".param drop = 0",
            ".param vpin = {vdd - drop - 1e-3 * zr}",
            "v_vmon vmon 0 {vpin}", "v_vss vss 0 0",
            clock("ref_clk", 0, 1.2, 10),
            pulled_clock("r1_clk", "5", r1_pull),
            pulled_clock("r2_clk", "4 * 1.2 / vpin", r2_pull, r2_on)]


def test_pulling_known_change(tmp_path):
    log = run_bench(tmp_path, "pulling.sp", pulling_sources(1e-3, 0))
    assert figure(log, "r1_count_ideal") == pytest.approx(2048, abs=0.01)
    assert figure(log, "r1_count_change") == pytest.approx(2.048, abs=0.01)
    assert figure(log, "r2_count_ideal") == pytest.approx(2549.33, abs=0.01)
    assert figure(log, "r2_count_change") == pytest.approx(0, abs=0.01)
    assert figure(log, "count_change_max") == pytest.approx(2.048, abs=0.01)
    assert figure(log, "rail_drop_mv") == pytest.approx(5, abs=0.001)
    assert figure(log, "ideal_drop_mv") == pytest.approx(5, abs=0.001)


def test_pulling_worst_in_either_order(tmp_path):
    log = run_bench(tmp_path, "pulling.sp", pulling_sources(0.5e-3, -1.5e-3))
    assert figure(log, "r1_count_change") == pytest.approx(1.024, abs=0.01)
    assert figure(log, "r2_count_change") == pytest.approx(-3.824, abs=0.01)
    assert figure(log, "count_change_max") == pytest.approx(3.824, abs=0.01)


def test_pulling_stuck_clock_fails(tmp_path):
    sources = pulling_sources(1e-3, 0)[:-1] + ["v_r2_clk r2_clk 0 0"]
    log = run_bench(tmp_path, "pulling.sp", sources)
    assert not re.search(rf"^count_change_max = {NUMBER}\s*$", log, re.M)


def test_pulling_clock_stopped_on_ideal_rails_fails(tmp_path):
    log = run_bench(tmp_path, "pulling.sp", pulling_sources(1e-3, 0, r2_on="zr > 1"))
    assert not re.search(rf"^count_change_max = {NUMBER}\s*$", log, re.M)
    assert not re.search(rf"^r2_count_change = {NUMBER}\s*$", log, re.M)


# ----------------------------------------------------------------------------
# Power, channel shares and header drops
# ----------------------------------------------------------------------------
# The shares read the headers' channel currents, so these decks hold three
# real headers of the kit's typical section, switched on and loaded by
# resistors: each share is VMON times the load's current, and the drop is
# what that current costs in the header.

def kit_run(tmp_path, loads, clock_line=None):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (tmp_path / ".spiceinit").write_text("".join(f"osdi {kit / 'osdi' / name}\n"
                                                 for name in ("psp103.osdi", "r3_cmc.osdi")))
    names = ("ref", "r1", "r2")
    sources = [f".lib {kit / 'models' / 'cornerMOSlv.lib'} mos_tt",
               f".include {ROOT / 'circuits' / 'rm_header.spice'}",
               ".subckt headers vmon",
               *[f"xhead_{name} vmon 0 0 v{name} rm_header" for name in names],
               *[f"rload_{name} v{name} 0 {ohm}" for name, ohm in zip(names, loads)],
               ".ends",
               "xdut vmon headers",
               "vsource vmon 0 1.2", clock_line or clock("ref_clk", 0, 1.2, 10)]
    return run_bench(tmp_path, "power.sp", sources)


def expected_share_uw(log, name, ohm):
    rail = 1.2 - figure(log, f"header_drop_{name}_mv") / 1000
    return 1.2 * rail / ohm * 1e6


def test_channel_shares_and_drops_of_known_loads(tmp_path):
    loads = (10e3, 20e3, 40e3)
    log = kit_run(tmp_path, loads)
    shares = [figure(log, f"p_{name}_uw") for name in ("ref", "r1", "r2")]
    for share, name, ohm in zip(shares, ("ref", "r1", "r2"), loads):
        assert share == pytest.approx(expected_share_uw(log, name, ohm), rel=2e-3)
    assert shares[0] == pytest.approx(144, rel=0.02)
    assert figure(log, "p_active_uw") == pytest.approx(sum(shares), rel=2e-3)
    # the drop follows the current through equal headers
    drops = [figure(log, f"header_drop_{name}_mv") for name in ("ref", "r1", "r2")]
    assert 0 < drops[2] < drops[1] < drops[0] < 20
    assert drops[0] / drops[1] == pytest.approx(2, rel=0.05)
    assert figure(log, "header_drop_max_mv") == pytest.approx(drops[0], abs=1e-3)


def test_header_drop_worst_in_either_order(tmp_path):
    log = kit_run(tmp_path, (40e3, 20e3, 10e3))
    drops = [figure(log, f"header_drop_{name}_mv") for name in ("ref", "r1", "r2")]
    assert drops[2] > drops[1] > drops[0]
    assert figure(log, "header_drop_max_mv") == pytest.approx(drops[2], abs=1e-3)


def test_power_stuck_reference_clock_fails(tmp_path):
    log = kit_run(tmp_path, (10e3, 20e3, 40e3), "v_ref_clk ref_clk 0 0")
    for name in ("header_drop_max_mv", "p_active_uw", "p_r1_uw"):
        assert not re.search(rf"^{name} = {NUMBER}\s*$", log, re.M)
