# ============================================================================
# test_rtl_bench.py    rtl command bench and its parsers
# ============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import rtl  # noqa: E402

FIGURE = re.compile(r"^(\w+) = (\S+)$")


# ----------------------------------------------------------------------------
# Whole bench on the clean RTL
# ----------------------------------------------------------------------------

def test_bench_passes_on_clean_rtl(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "rtl.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    figures = dict(match.groups() for match in map(FIGURE.match, result.stdout.splitlines()) if match)
    assert set(figures) == {"failures", "x_outputs", "model_vectors", "gated_clk_cycles_fast",
                            "gated_clk_cycles_fine", "gated_clk_cycles_calibration_fast", "cpu_s",
                            "cycles_fast_conversion", "cycles_fine_conversion", "cycles_fast_calibration",
                            "cycles_fine_calibration"}
    assert figures["failures"] == "0"
    assert figures["x_outputs"] == "0"
    vectors = rtl.read_vectors(rtl.VECTORS)
    assert figures["model_vectors"] == str(len(vectors))
    passed = re.findall(r"^step vector_\w+ VECTOR: pass$", result.stdout, re.MULTILINE)
    assert len(passed) == len(vectors)
    assert float(figures["cpu_s"]) > 0.0

    # Both reference periods are 12.5 ns, so the fine window adds 896 of them
    # (560 clk cycles) to the gated clock of the fast conversion.
    # The calibration adds its search over the nodes up to tt's, 17 cycles a
    # node and the quarter steps.
    fast = int(figures["gated_clk_cycles_fast"])
    fine = int(figures["gated_clk_cycles_fine"])
    calibration = int(figures["gated_clk_cycles_calibration_fast"])
    assert 260 <= fast <= 320
    assert 540 <= fine - fast <= 580
    assert 80 <= calibration - fast <= 160

    # The worst-case row stays within a fifth over the earlier controller's
    # 326 and 886 cycles, and matches the committed cycle file.
    assert int(figures["cycles_fast_conversion"]) <= 391
    assert int(figures["cycles_fine_conversion"]) <= 1063
    assert int(figures["cycles_fast_calibration"]) > int(figures["cycles_fast_conversion"])
    assert rtl.committed_cycles() == {kind: int(figures[f"cycles_{kind}"]) for kind in rtl.CYCLE_KINDS}
    for name in ("dr1_dead_r2", "dr5_convert_4", "dr5_convert_8", "dr9_position_31", "code_28", "code_17",
                 "sat_calibrate_offset_high", "sat_calibrate_offset_low", "sat_calibrate_below_node_0",
                 "sat_calibrate_past_node_7", "sat_code_low", "sat_code_high", "pulse_in_window",
                 "gate_fine", "cosim_convert_same"):
        assert re.search(rf"^step {name} \w+: pass$", result.stdout, re.MULTILINE)


def copy_for_bench(tmp_path):
    """A copy of what the rtl bench reads; returns the copy's controller source."""
    for folder in ("benches", "model", "tables", "rtl", "tests/rtl"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    (tmp_path / "tests" / "cases").mkdir()
    shutil.copy(rtl.VECTORS, tmp_path / "tests" / "cases")
    return tmp_path / "rtl" / "railmeter_ctrl.sv"


def run_copy(tmp_path):
    """The rtl bench of the copy, which must run to its end."""
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    result = subprocess.run([sys.executable, str(tmp_path / "benches" / "rtl.py")], cwd=tmp_path,
                            env=environment, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    return result


def test_bench_catches_an_ungated_clock(tmp_path):
    source = copy_for_bench(tmp_path)
    text = source.read_text()
    assert ".GATE (clock_enable)" in text
    source.write_text(text.replace(".GATE (clock_enable)", ".GATE (1'b1)"))
    result = run_copy(tmp_path)
    assert re.search(r"^step dr1_first: FAIL gated clk edge after done$", result.stdout, re.MULTILINE)
    assert re.search(r"^step \w+: FAIL gated clk edge while enable is low$", result.stdout, re.MULTILINE)
    assert not re.search(r"^failures = 0$", result.stdout, re.MULTILINE)


def test_bench_catches_a_status_that_never_rises(tmp_path):
    source = copy_for_bench(tmp_path)
    text = source.read_text()
    line = "assign status[1]  = reported && !cal_hold && (code_low || code_high);"
    assert line in text
    source.write_text(text.replace(line, "assign status[1]  = 1'b0;"))
    result = run_copy(tmp_path)
    for name in ("sat_code_low", "sat_code_high", "vector_end_code_low", "vector_end_code_high"):
        assert re.search(rf"^step {name}: FAIL status 0, expected 2$", result.stdout, re.MULTILINE)
    assert not re.search(r"^step sat_calibrate_offset_high: FAIL", result.stdout, re.MULTILINE)
    assert not re.search(r"^failures = 0$", result.stdout, re.MULTILINE)


def test_bench_catches_a_stale_cycle_file(tmp_path):
    copy_for_bench(tmp_path)
    cycles = tmp_path / "benches" / "ctrl_cycles.inc"
    text = cycles.read_text()
    assert text.startswith(rtl.CYCLES_HEADER + "\n")
    cycles.write_text(re.sub(r"(cycles_fine_conversion = )(\d+)", lambda match: match.group(1) + "1", text))
    result = run_copy(tmp_path)
    assert re.search(r"^step cycles_file: FAIL .*cycles_fine_conversion", result.stdout, re.MULTILINE)
    assert not re.search(r"^failures = 0$", result.stdout, re.MULTILINE)


# ----------------------------------------------------------------------------
# Cycle file
# ----------------------------------------------------------------------------

def test_cycle_file_round_trip(tmp_path):
    figures = {kind: 300 + number for number, kind in enumerate(rtl.CYCLE_KINDS)}
    path = tmp_path / "ctrl_cycles.inc"
    text = rtl.cycles_text(figures)
    assert text.splitlines()[0] == rtl.CYCLES_HEADER
    assert ".param cycles_fine_calibration = 303" in text.splitlines()
    path.write_text(text)
    assert rtl.committed_cycles(path) == figures


def test_missing_or_headless_cycle_file_reads_as_missing(tmp_path):
    path = tmp_path / "ctrl_cycles.inc"
    assert set(rtl.committed_cycles(path).values()) == {None}
    figures = {kind: 300 for kind in rtl.CYCLE_KINDS}
    path.write_text("\n".join(rtl.cycles_text(figures).splitlines()[1:]) + "\n")
    assert set(rtl.committed_cycles(path).values()) == {None}


# ----------------------------------------------------------------------------
# Transcript parser
# ----------------------------------------------------------------------------

GOOD = """step dr1_first DR1: pass
step dr1_dead_r2 DR1: pass
summary steps 2 failures 0 x_outputs 0
"""


def test_summary_read():
    assert rtl.parse_summary(GOOD, 2) == (0, 0)
    text = "step a DR1: FAIL code 3, expected 4\nsummary steps 1 failures 1 x_outputs 5\n"
    assert rtl.parse_summary(text, 1) == (1, 5)


def test_missing_summary_fails():
    with pytest.raises(rtl.BenchError):
        rtl.parse_summary("step dr1_first DR1: pass\n", 1)


def test_garbled_summary_fails():
    with pytest.raises(rtl.BenchError):
        rtl.parse_summary("summary steps 2 failures x x_outputs 0\n", 2)


def test_two_summaries_fail():
    with pytest.raises(rtl.BenchError):
        rtl.parse_summary(GOOD + "summary steps 2 failures 0 x_outputs 0\n", 2)


def test_short_run_fails():
    with pytest.raises(rtl.BenchError):
        rtl.parse_summary(GOOD, 3)


def test_fail_line_under_a_clean_summary_fails():
    text = "step a DR1: FAIL code 3, expected 4\nsummary steps 1 failures 0 x_outputs 0\n"
    with pytest.raises(rtl.BenchError):
        rtl.parse_summary(text, 1)


# ----------------------------------------------------------------------------
# Gated clock counts
# ----------------------------------------------------------------------------

GATED = """step gate_fast GATE: pass
gated_clk dr1_first 248
gated_clk gate_fine 808
gated_clk gate_fast 248
gated_clk gate_calibration_fast 296
step gate_fine GATE: pass
"""


def test_gated_counts_read():
    names = list(rtl.GATED_STEPS.values())
    assert rtl.parse_gated(GATED, names) == {"gate_fast": 248, "gate_fine": 808, "gate_calibration_fast": 296}


def test_missing_gated_count_fails():
    with pytest.raises(rtl.BenchError):
        rtl.parse_gated(GATED.replace("gated_clk gate_fine 808\n", ""), ["gate_fast", "gate_fine"])


def test_garbled_or_repeated_gated_count_fails():
    with pytest.raises(rtl.BenchError):
        rtl.parse_gated(GATED.replace("gate_fine 808", "gate_fine x"), ["gate_fast", "gate_fine"])
    with pytest.raises(rtl.BenchError):
        rtl.parse_gated(GATED + "gated_clk gate_fast 249\n", ["gate_fast", "gate_fine"])


# ----------------------------------------------------------------------------
# Kit cell model
# ----------------------------------------------------------------------------

def test_kit_messages_kept_apart(tmp_path):
    kit = tmp_path / "sg13g2_stdcell.v"
    lines = [f"{kit}:68: sorry: ifnone with an edge-sensitive path is not supported.",
             f"{ROOT}/rtl/railmeter_ctrl.sv:90: warning: implicit definition of wire 'gated'.",
             f"{kit}:66: sorry: ifnone with an edge-sensitive path is not supported.",
             "",
             f"{kit}:3101: warning: implicit definition of wire 'n1'."]
    own, messages = rtl.split_warnings(lines, [kit])
    assert own == [lines[1]]
    assert messages == {"sorry: ifnone with an edge-sensitive path is not supported.": 2,
                        "warning: implicit definition of wire 'n1'.": 1}


def test_missing_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    with pytest.raises(rtl.BenchError):
        rtl.kit_cells()
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(rtl.BenchError):
        rtl.kit_cells()


# ----------------------------------------------------------------------------
# Wrapper log parser
# ----------------------------------------------------------------------------

LOG_LINE = ("conversion 1 start 50.079 end 4980.059 cal 0 range 1 proc 17 offset -3 "
            "ref 292.580 1828.580 304.580 1828.580 r1 298.580 1834.580 303.380 1834.580 "
            "r2 298.580 1834.580 302.590 1834.580 c1 320 c2 384 code 19769")


def log_step():
    step = rtl.Step("cosim", "STORE", counts=(320, 384))
    step.periods = (12_000_000, 4_800_000, 4_000_000)
    step.code = 19769
    return step


def test_log_line_read():
    record, = rtl.parse_log(LOG_LINE + "\n")
    assert (record["proc"], record["offset"]) == (17, -3)
    assert record["ref"][1] - record["ref"][0] == pytest.approx(1536.0)
    assert (record["c1"], record["c2"], record["code"]) == (320, 384, 19769)
    assert rtl.check_log([record], [log_step()]) == []


def test_garbled_log_line_fails():
    with pytest.raises(rtl.BenchError):
        rtl.parse_log(LOG_LINE.replace("c1 320", "c1 x") + "\n")
    with pytest.raises(rtl.BenchError):
        rtl.parse_log(LOG_LINE[:-6] + "\n")


def test_log_disagreement_is_reported():
    record, = rtl.parse_log(LOG_LINE.replace("code 19769", "code 19770") + "\n")
    assert rtl.check_log([record], [log_step()])
    record, = rtl.parse_log(LOG_LINE.replace("1828.580 304", "1816.580 304") + "\n")
    assert rtl.check_log([record], [log_step()])
    assert rtl.check_log([], [log_step()])


# ----------------------------------------------------------------------------
# Exact ring periods
# ----------------------------------------------------------------------------

def test_ring_periods_give_exact_counts():
    for c1, c2, window in ((320, 384, 128), (1988, 2570, 1024), (251, 321, 128)):
        reference, r1, r2 = rtl.ring_periods(c1, c2, window)
        assert rtl.REF_LOW_FS <= reference <= rtl.REF_HIGH_FS
        assert r1 * c1 == reference * window and r2 * c2 == reference * window
        assert reference % 2 == 0 and r1 % 2 == 0 and r2 % 2 == 0


def test_bin_of_known_temperatures():
    assert rtl.bin_of(0.0) == 3
    assert rtl.bin_of(42.5) == 7 or rtl.bin_of(42.5) == 8
    assert rtl.bin_of(85.0) == 12
    assert rtl.bin_of(-40.0) == 0 and rtl.bin_of(200.0) == 15


def test_ring_periods_refuse_ratios_out_of_range():
    # a quarter to twelve times the reference's frequency, the end steps' range
    assert rtl.ring_periods(31, 300, 128) is None
    assert rtl.ring_periods(300, 1537, 128) is None
    assert rtl.ring_periods(32, 1536, 128) is not None
    assert rtl.ring_periods(128, 640, 128) is not None


def test_edge_clearance_known_answer():
    rtl_delay = rtl.REF_DELAY_FS + 1_200
    assert rtl.edge_clearance(12_000, 4_800, rtl_delay) == 1_200
    assert rtl.edge_clearance(12_000, 4_800, rtl.REF_DELAY_FS + 2_400) == 0
    assert rtl.edge_clearance(12_000, 0, rtl_delay) is None


# ----------------------------------------------------------------------------
# Plan checks
# ----------------------------------------------------------------------------

def test_plan_with_indistinguishable_steps_fails():
    first = rtl.Step("dr1_first", "DR1", counts=(251, 321))
    second = rtl.Step("dr1_back_to_back", "DR1", counts=(238, 378))
    first.code, second.code = 19670, 21628
    rtl.check_plan([first, second])
    second.code = 19670
    with pytest.raises(rtl.BenchError):
        rtl.check_plan([first, second])
    second.code = 21628
    pulse = rtl.Step("pulse_in_window", "PULSE", counts=(261, 327), pre=rtl.PRE_ABORT,
                     pre_counts=(261, 327))
    pulse.code = pulse.pre_code = 19909
    with pytest.raises(rtl.BenchError):
        rtl.check_plan([first, second, pulse])


def test_end_steps_reach_their_ends_and_a_short_one_fails():
    import rm_arith as arith
    tables = arith.load_package(rtl.PACKAGE)
    steps = [step for step in rtl.resolve(rtl.plan_ctrl_steps(tables), tables) if step.name in rtl.END_STEPS]
    rtl.check_ends(steps, tables)
    ends = {step.name: step for step in steps}
    assert ends["sat_calibrate_below_node_0"].code >> arith.OFFSET_BITS == 0
    assert ends["sat_calibrate_past_node_7"].code >> arith.OFFSET_BITS == arith.POSITION_MAX
    # counts of the typical node at 1.20 V reach no end
    point = rtl.table_point(tables, 2 + arith.NODE_BIAS, 7, rtl.VOLT_REF)
    counts = rtl.near_counts(*rtl.target_counts(point, rtl.FAST), rtl.FAST)
    typical = rtl.resolve([rtl.Step("sat_calibrate_past_node_7", "SAT", cal=1, counts=counts)], tables)
    with pytest.raises(rtl.BenchError, match="misses its end"):
        rtl.check_ends([step for step in steps if step.name != "sat_calibrate_past_node_7"] + typical, tables)
    # offset steps swapped between the two offset ends
    swapped = [rtl.Step(step.name, step.group, cal=1, counts=ends["sat_calibrate_offset_low"].counts)
               if step.name == "sat_calibrate_offset_high" else step for step in steps]
    with pytest.raises(rtl.BenchError, match="sat_calibrate_offset_high"):
        rtl.check_ends(rtl.resolve(swapped, tables), tables)
    with pytest.raises(rtl.BenchError, match="no end step"):
        rtl.check_ends(steps[1:], tables)
