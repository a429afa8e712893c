# ============================================================================
# test_wholecircuit.py    figures of the whole-circuit decks
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import wholecircuit as wc


# ----------------------------------------------------------------------------
# Log parsing
# ----------------------------------------------------------------------------

LOG = """
Circuit: convert
vavg1               =  1.195432e+00 from=  1.000000e-06 to=  2.000000e-06
t_done1             =  3.2e-06
"""


def test_measures_read_with_their_values():
    found = wc.parse_measures(LOG, ["vavg1", "t_done1"])
    assert found["vavg1"] == pytest.approx(1.195432)
    assert found["t_done1"] == pytest.approx(3.2e-6)


def test_missing_measure_fails():
    with pytest.raises(wc.MeasureError):
        wc.parse_measures(LOG, ["vavg1", "vavg2"])


def test_empty_log_fails():
    with pytest.raises(wc.MeasureError):
        wc.parse_measures("", ["vavg1"])


def test_failed_measure_fails():
    text = "vavg1 = failed\n"
    with pytest.raises(wc.MeasureError):
        wc.parse_measures(text, ["vavg1"])


# ----------------------------------------------------------------------------
# Output bus
# ----------------------------------------------------------------------------

def levels(code, supply=1.2):
    return [supply if code >> bit & 1 else 0.0 for bit in range(wc.CODE_BITS)]


def test_code_from_bits_known_answer():
    assert wc.bits_to_code(levels(19661), 1.2) == 19661
    assert wc.bits_to_code(levels(1), 1.2) == 1
    assert wc.bits_to_code(levels(1 << 14), 1.2) == 1 << 14


def test_bit_order_is_lsb_first():
    volts = [0.0] * wc.CODE_BITS
    volts[0] = 1.2
    assert wc.bits_to_code(volts, 1.2) == 1


def test_mid_rail_bit_fails():
    volts = levels(100)
    volts[3] = 0.6
    with pytest.raises(wc.MeasureError):
        wc.bits_to_code(volts, 1.2)


def test_short_bus_fails():
    with pytest.raises(wc.MeasureError):
        wc.bits_to_code([0.0] * 14, 1.2)


def test_calibration_split_signs():
    assert wc.split_calibration((16 << 10) | 300) == (16, 300)
    assert wc.split_calibration((0 << 10) | (1024 - 300)) == (0, -300)
    assert wc.split_calibration((31 << 10) | 511) == (31, 511)
    assert wc.split_calibration((9 << 10) | 512) == (9, -512)


def test_coordinate_and_offset_scale():
    assert wc.coordinate(8) == 0.0
    assert wc.coordinate(16) == 2.0
    assert wc.coordinate(25) == pytest.approx(4.25)
    assert wc.coordinate(3) == pytest.approx(-1.25)
    assert wc.offset_lsb(-512) == -8192
    assert wc.offset_lsb(3) == 48


# ----------------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------------

def test_error_known_answer_and_sign():
    # 19661 LSB is 1.20001 V: reading 1.18 V is 20 mV high
    assert wc.error_mv(19661, 1.18) == pytest.approx(20.0122, abs=1e-3)
    assert wc.error_mv(19661, 1.22) == pytest.approx(-19.9878, abs=1e-3)


def test_error_scale_one_lsb():
    assert wc.error_mv(19662, 1.0) - wc.error_mv(19661, 1.0) == pytest.approx(1000 / 16384)


def test_time_out_code_fails():
    with pytest.raises(wc.MeasureError):
        wc.error_mv(0, 1.2)


def test_worst_in_both_orders():
    assert wc.worst([3.0, -12.0, 7.0]) == (1, -12.0)
    assert wc.worst([7.0, -12.0, 3.0]) == (1, -12.0)
    assert wc.worst([-2.0, 9.0]) == (1, 9.0)
    assert wc.worst([9.0, -2.0]) == (0, 9.0)


def test_worst_of_nothing_fails():
    with pytest.raises(wc.MeasureError):
        wc.worst([])
