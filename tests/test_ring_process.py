# ============================================================================
# test_ring_process.py    process coordinate from the rings alone
# ============================================================================

import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import ring_process as bench   # noqa: E402

# Divided periods (reference, R1, R2) in ns of the rings alone at 1.20 V,
# 42 C, at each corner (`signoff sim signoff/railmeter.toml ring_process`,
# extracted rings with R1's 1.2/2.4 um inverters)
PERIODS = {
    "ss_cold": (12.1987, 5.9211, 5.5372),
    "tt":      (11.2416, 5.1091, 4.3980),
    "ff_hot":  (10.4046, 4.4635, 3.5569),
}


# ----------------------------------------------------------------------------
# Counts
# ----------------------------------------------------------------------------

def test_counts_of_a_fast_window_from_the_periods():
    # 128 * 11.2416 / 5.1091 = 281.64 and 128 * 11.2416 / 4.3980 = 327.18
    assert bench.window_counts(PERIODS["tt"]) == (282, 327)


def test_counts_follow_the_phase_and_the_window():
    assert bench.window_counts((10.0, 5.0, 4.0), phase=0.0) == (256, 320)
    assert bench.window_counts((10.0, 5.0, 4.0), window=1024, phase=0.0) == (2048, 2560)


@pytest.mark.parametrize("periods", [(10.0, 0.0, 4.0), (10.0, 5.0, float("nan")), (10.0, 5.0), (-1.0, 5.0, 4.0)])
def test_counts_refuse_periods_that_are_not_three_positive_numbers(periods):
    with pytest.raises(bench.BenchError):
        bench.window_counts(periods)


# ----------------------------------------------------------------------------
# Calibration
# ----------------------------------------------------------------------------

def test_calibration_takes_the_fast_window_and_the_reset_inputs():
    calls = []

    def evaluate(tables, c1, c2, window, cal, proc_code, offset):
        calls.append((tables, c1, c2, window, cal, proc_code, offset))
        return SimpleNamespace(position=17)

    coordinate, c1, c2 = bench.calibrated_coordinate("tables", (10.0, 5.0, 4.0), evaluate=evaluate,
                                                     rounded=lambda position: position - 10)
    assert calls == [("tables", 256, 320, 128, 1, 16, 0)]
    assert (coordinate, c1, c2) == (7, 256, 320)


@pytest.mark.parametrize("corner, expected", [("ss_cold", 0), ("tt", 2), ("ff_hot", 4)])
def test_committed_tables_place_each_corner_at_its_coordinate(corner, expected):
    tables = bench.load_tables()
    coordinate, _, _ = bench.calibrated_coordinate(tables, PERIODS[corner])
    assert coordinate == expected


def test_exchanged_rings_leave_the_typical_coordinate():
    tables = bench.load_tables()
    t_ref, t_r1, t_r2 = PERIODS["tt"]
    coordinate, _, _ = bench.calibrated_coordinate(tables, (t_ref, t_r2, t_r1))
    assert coordinate != 2


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def test_expected_coordinate_is_read_from_the_corner():
    assert bench.expected_coordinate({"SIGNOFF_PROC_EXPECTED": "4"}) == 4
    assert bench.expected_coordinate({"SIGNOFF_PROC_EXPECTED": "0"}) == 0


@pytest.mark.parametrize("environ", [{}, {"SIGNOFF_PROC_EXPECTED": "two"}, {"SIGNOFF_PROC_EXPECTED": "2.5"}])
def test_missing_or_garbled_expected_coordinate_fails(environ):
    with pytest.raises(bench.BenchError):
        bench.expected_coordinate(environ)


def test_missing_or_garbled_corner_point_fails():
    assert bench.corner_point({"SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "42"}) == (1.2, 42.0)
    with pytest.raises(bench.BenchError):
        bench.corner_point({"SIGNOFF_VDD": "1.2"})
    with pytest.raises(bench.BenchError):
        bench.corner_point({"SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "warm"})


def test_missing_tables_and_netlists_fail(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.load_tables(tmp_path / "nothing.sv")
    with pytest.raises(bench.BenchError):
        bench.simulate(tmp_path, 1.2, 42, environ={})
