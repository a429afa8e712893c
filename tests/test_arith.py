# ============================================================================
# test_arith.py    bit-exact controller arithmetic of rm_arith
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import rm_arith as arith  # noqa: E402

PACKAGE = ROOT / "rtl" / "rm_tables_pkg.sv"
ENTRIES = arith.PROC_BINS * arith.TEMP_BINS

# Slope -0.5 V per unit M and intercept 1.075 V put M = -0.25 at 1.20 V.
SLOPE_HALF     = -(1 << 17)
INTERCEPT_1075 = 4508877
R1_TWO         = 2 << arith.RATIO_FRAC


def make_tables(slope=None, intercept=None, r1_ref=None, r1_per_volt=None, r2_ref=None,
                codes=arith.PROC_BINS, r1_weight=0, cross_weight=0, tilt=0, curve=None):
    """Tables from functions of (process, temperature), flat by default."""
    def column(function, default):
        function = function or (lambda p, t: default)
        return [function(p, t) for p in range(arith.PROC_BINS) for t in range(arith.TEMP_BINS)]
    return arith.Tables(
        slope=column(slope, SLOPE_HALF),
        curve=column(curve, 0),
        intercept=column(intercept, INTERCEPT_1075),
        r1_ref=column(r1_ref, R1_TWO),
        r1_per_volt=column(r1_per_volt, 0),
        r2_ref=column(r2_ref, int(2.5 * (1 << arith.RATIO_FRAC))),
        codes=codes, r1_weight=r1_weight, cross_weight=cross_weight, tilt=tilt)


# ----------------------------------------------------------------------------
# Operations
# ----------------------------------------------------------------------------

def test_ratio_is_a_shift_in_both_windows():
    assert arith.ratio(2048, 1024) == 2 << arith.RATIO_FRAC
    assert arith.ratio(256, 128) == 2 << arith.RATIO_FRAC
    assert arith.ratio(1, 128) == 1 << (arith.RATIO_FRAC - 7)


def test_ratio_refuses_other_windows():
    with pytest.raises(arith.ArithError):
        arith.ratio(100, 512)


def test_m_value_known_fractions():
    assert arith.m_value(1024, 1280) == -(1 << 18)
    assert arith.m_value(1280, 1024) == (1 << 20) // 5
    assert arith.m_value(3, 1) == (2 << 20) // 3


def test_m_value_truncates_toward_zero():
    assert arith.m_value(3, 5) == -((2 << 20) // 3)
    assert arith.m_value(3, 5) == -arith.m_value(3, 1)


def test_m_value_saturates():
    largest = (1 << arith.QUOTIENT_BITS) - 1
    assert arith.m_value(100, 900) == -largest
    assert arith.m_value(100, 899) == -((799 << 20) // 100)
    assert arith.m_value(0, 0) == largest
    assert arith.m_value(0, 5) == -largest


def test_round_code_half_up():
    assert arith.round_code(128) == 1
    assert arith.round_code(127) == 0
    assert arith.round_code(-128) == 0
    assert arith.round_code(-129) == -1


def test_clamp_operand_limits():
    assert arith.clamp_operand(1 << 30) == (1 << 23) - 1
    assert arith.clamp_operand(-(1 << 30)) == -(1 << 23)
    assert arith.clamp_operand(-5) == -5


# ----------------------------------------------------------------------------
# Conversion
# ----------------------------------------------------------------------------

def test_linear_calculation_known_code():
    tables = make_tables()
    assert arith.convert(tables, 2048, 2560, 1024, 0, 2, 0) == 19661
    assert arith.convert(tables, 256, 320, 128, 0, 2, 0) == 19661
    assert arith.convert(tables, 2048, 2560, 1024, 0, 2, 100) == 19761
    assert arith.convert(tables, 2048, 2560, 1024, 0, 2, -2048) == 19661 - 2048


def test_linear_calculation_sign_of_slope():
    tables = make_tables(slope=lambda p, t: -SLOPE_HALF)
    assert arith.convert(tables, 2048, 2560, 1024, 0, 2, 0) == 15565


def test_bins_are_interpolated_at_the_zero_of_the_residual():
    # Residuals of +K at bin 3 and -K at bin 4 put the part halfway; -3K puts
    # it a quarter of the way. Bin voltages are 4096 (1/16 LSB) apart.
    step = 1 << (arith.RATIO_FRAC - 7)
    base = INTERCEPT_1075 + (1 << 19)
    for below, share in ((1, 2048), (3, 1024)):
        tables = make_tables(r1_ref=lambda p, t: R1_TWO + (-5 * step if t <= 3 else 5 * below * step),
                             intercept=lambda p, t: INTERCEPT_1075 + t * 4096)
        result = arith.evaluate(tables, 2048, 2560, 1024, 0, 2, 0)
        assert result.temperature == 3
        assert result.volt == base + 3 * 4096 + share


def test_bin_zero_and_the_last_bin_stand_alone():
    low = make_tables(r1_ref=lambda p, t: R1_TWO + 100, intercept=lambda p, t: INTERCEPT_1075 + t * 4096)
    result = arith.evaluate(low, 2048, 2560, 1024, 0, 2, 0)
    assert (result.temperature, result.volt) == (0, INTERCEPT_1075 + (1 << 19))
    high = make_tables(r1_ref=lambda p, t: R1_TWO - 100, intercept=lambda p, t: INTERCEPT_1075 + t * 4096)
    result = arith.evaluate(high, 2048, 2560, 1024, 0, 2, 0)
    assert result.temperature == arith.TEMP_BINS - 1
    assert result.volt == INTERCEPT_1075 + (1 << 19) + (arith.TEMP_BINS - 1) * 4096


def test_divide_matches_the_divider():
    assert arith.divide(5, 10, 12, 14) == 2048
    assert arith.divide(1, 3, 12, 14) == 1365
    assert arith.divide(10, 10, 12, 14) == 4096
    assert arith.divide(40, 10, 12, 14) == (1 << 14) - 1


def test_curvature_adds_with_m_squared():
    # M = -0.25, so M squared is 1/16; a curvature of 1 V per unit M squared adds 62.5 mV.
    flat = arith.evaluate(make_tables(), 2048, 2560, 1024, 0, 2, 0)
    bent = arith.evaluate(make_tables(curve=lambda p, t: 1 << (arith.CODE_FRAC + arith.CURVE_FRAC)),
                          2048, 2560, 1024, 0, 2, 0)
    assert arith.m_square(flat.m) == 1 << (arith.M_FRAC - 4)
    assert bent.volt - flat.volt == (1 << (arith.CODE_FRAC + arith.VOLT_FRAC)) // 16
    negative = arith.evaluate(make_tables(curve=lambda p, t: -(1 << (arith.CODE_FRAC + arith.CURVE_FRAC))),
                              2048, 2560, 1024, 0, 2, 0)
    assert negative.volt - flat.volt == -((1 << (arith.CODE_FRAC + arith.VOLT_FRAC)) // 16)


def test_process_search_picks_nearest_in_both_orders():
    near = int(2.5 * (1 << arith.RATIO_FRAC))
    for chosen, other in ((1, 3), (3, 1)):
        tables = make_tables(r2_ref=lambda p, t: near + (0 if p == chosen else
                                                          500 if p == other else 4000))
        code = arith.convert(tables, 2048, 2560, 1024, 1, 0, 0)
        assert arith.split_calibration(code) == (chosen, 0)


def test_calibration_ignores_proc_code_and_offset():
    tables = make_tables()
    first = arith.convert(tables, 2048, 2560, 1024, 1, 0, 0)
    assert arith.convert(tables, 2048, 2560, 1024, 1, 4, -700) == first


def test_calibration_offset_saturates():
    low = make_tables(intercept=lambda p, t: INTERCEPT_1075 - (3000 << 8))
    high = make_tables(intercept=lambda p, t: INTERCEPT_1075 + (3000 << 8))
    assert arith.split_calibration(arith.convert(low, 2048, 2560, 1024, 1, 0, 0))[1] == 2047
    assert arith.split_calibration(arith.convert(high, 2048, 2560, 1024, 1, 0, 0))[1] == -2048


def test_code_saturates_to_one_and_full_scale():
    low = make_tables(intercept=lambda p, t: -(1 << 26))
    high = make_tables(intercept=lambda p, t: (1 << 27) - 1)
    assert arith.convert(low, 2048, 2560, 1024, 0, 2, 0) == arith.CODE_MIN
    assert arith.convert(high, 2048, 2560, 1024, 0, 2, 0) == arith.CODE_MAX


def test_process_code_past_the_codes_in_use_is_the_last():
    tables = make_tables(intercept=lambda p, t: INTERCEPT_1075 + p * 40000, codes=5)
    four = arith.convert(tables, 2048, 2560, 1024, 0, 4, 0)
    assert four != arith.convert(tables, 2048, 2560, 1024, 0, 3, 0)
    for proc in (5, 6, 7):
        assert arith.convert(tables, 2048, 2560, 1024, 0, proc, 0) == four
    every = make_tables(intercept=lambda p, t: INTERCEPT_1075 + p * 40000)
    assert arith.convert(every, 2048, 2560, 1024, 0, 7, 0) != four


def test_search_distance_known_answer_and_weights():
    tables = make_tables(r1_weight=0, cross_weight=1)
    r1 = R1_TWO + 300
    r2 = int(2.5 * (1 << arith.RATIO_FRAC)) - 200
    assert arith.search_distance(tables, 0, r1, r2) == 300 + 2 * 200
    tables = make_tables(r1_weight=2, cross_weight=0)
    assert arith.search_distance(tables, 0, r1, r2) == 4 * 300 + 200


def test_search_distance_across_a_tilted_curve():
    # With a tilt of 8/16, a step of 320 in R1 and 160 in R2 runs along the
    # curve, and the same step with R2 falling crosses it by 320.
    tables = make_tables(tilt=8)
    r2_ref = int(2.5 * (1 << arith.RATIO_FRAC))
    assert arith.search_distance(tables, 0, R1_TWO + 320, r2_ref + 160) == 320
    assert arith.search_distance(tables, 0, R1_TWO + 320, r2_ref - 160) == 320 + 320
    assert arith.cross_value(64, 100, 8) == 68
    assert arith.cross_value(64, 100, 0) == 100


def test_search_weight_moves_the_choice():
    # Code 1 is nearer in R1 and code 3 in R2; the weight of R2 decides.
    base = int(2.5 * (1 << arith.RATIO_FRAC))
    kwargs = dict(r1_ref=lambda p, t: R1_TWO + (100 if p == 1 else 400 if p == 3 else 9000),
                  r2_ref=lambda p, t: base + (500 if p == 1 else 300 if p == 3 else 9000))
    plain = make_tables(**kwargs)
    heavy = make_tables(**kwargs, cross_weight=2)
    assert arith.split_calibration(arith.convert(plain, 2048, 2560, 1024, 1, 0, 0))[0] == 1
    assert arith.split_calibration(arith.convert(heavy, 2048, 2560, 1024, 1, 0, 0))[0] == 3


def test_search_ignores_codes_not_in_use():
    base = int(2.5 * (1 << arith.RATIO_FRAC))
    tables = make_tables(r2_ref=lambda p, t: base + (0 if p == 6 else 50 if p == 2 else 4000), codes=5)
    assert arith.split_calibration(arith.convert(tables, 2048, 2560, 1024, 1, 0, 0))[0] == 2
    tables = make_tables(r2_ref=lambda p, t: base + (0 if p == 6 else 50 if p == 2 else 4000), codes=7)
    assert arith.split_calibration(arith.convert(tables, 2048, 2560, 1024, 1, 0, 0))[0] == 6


def test_codes_and_weights_out_of_range_fail():
    with pytest.raises(arith.ArithError):
        make_tables(codes=2)
    with pytest.raises(arith.ArithError):
        make_tables(codes=9)
    with pytest.raises(arith.ArithError):
        make_tables(cross_weight=4)
    with pytest.raises(arith.ArithError):
        make_tables(tilt=16)


def test_inputs_out_of_range_fail():
    tables = make_tables()
    with pytest.raises(arith.ArithError):
        arith.convert(tables, 8192, 2560, 1024, 0, 2, 0)
    with pytest.raises(arith.ArithError):
        arith.convert(tables, 2048, 2560, 1024, 0, 2, 2048)
    with pytest.raises(arith.ArithError):
        arith.convert(tables, 2048, 2560, 1024, 0, 8, 0)


def test_trim_returns_exactly_the_reference_on_the_package():
    tables = arith.load_package(PACKAGE)
    checked = 0
    for window in (128, 1024):
        for c1 in range(int(1.7 * window), int(2.3 * window), max(1, window // 64)):
            for c2 in range(int(1.8 * window), int(3.4 * window), max(1, window // 16)):
                trim = arith.convert(tables, c1, c2, window, 1, 0, 0)
                proc, offset = arith.split_calibration(trim)
                if abs(offset) == 2048 or offset == 2047:
                    continue
                assert arith.convert(tables, c1, c2, window, 0, proc, offset) == arith.CODE_REF
                assert arith.convert(tables, c1, c2, window, 1, proc, offset) == trim
                checked += 1
    assert checked > 500


# ----------------------------------------------------------------------------
# Package reader
# ----------------------------------------------------------------------------

def test_package_loads_every_entry():
    tables = arith.load_package(PACKAGE)
    assert len(tables.slope) == ENTRIES
    assert all(value > 0 for value in tables.r2_ref)


def test_package_with_a_missing_entry_fails(tmp_path):
    text = PACKAGE.read_text()
    line = next(line for line in text.splitlines() if "7'd39:" in line and "rm_r2_ref" in line)
    text = text.replace(line, "      // rm_r2_ref", 1)
    garbled = tmp_path / "pkg.sv"
    garbled.write_text(text)
    with pytest.raises(arith.ArithError):
        arith.load_package(garbled)


def test_package_with_a_wrong_width_fails(tmp_path):
    text = PACKAGE.read_text()
    line = next(line for line in text.splitlines() if "7'd5:" in line and "rm_slope" in line)
    garbled = tmp_path / "pkg.sv"
    garbled.write_text(text.replace(line, line.replace("24'sd", "23'sd")))
    with pytest.raises(arith.ArithError):
        arith.load_package(garbled)


def test_package_with_a_repeated_entry_fails(tmp_path):
    text = PACKAGE.read_text()
    line = next(line for line in text.splitlines() if "7'd7:" in line and "rm_intercept" in line)
    garbled = tmp_path / "pkg.sv"
    garbled.write_text(text.replace(line, line + "\n" + line))
    with pytest.raises(arith.ArithError):
        arith.load_package(garbled)


def test_package_without_the_codes_in_use_fails(tmp_path):
    text = PACKAGE.read_text()
    line = next(line for line in text.splitlines() if "PROC_USED" in line)
    garbled = tmp_path / "pkg.sv"
    garbled.write_text(text.replace(line, ""))
    with pytest.raises(arith.ArithError):
        arith.load_package(garbled)


def test_package_codes_keep_the_corners():
    tables = arith.load_package(PACKAGE)
    assert 5 <= tables.codes <= arith.PROC_BINS


def test_tables_out_of_range_fail():
    with pytest.raises(arith.ArithError):
        make_tables(r1_ref=lambda p, t: 1 << arith.RATIO_REF_BITS)


def test_part_between_two_bins_stays_within_the_bin_term():
    # A part halfway between two bins of code 2, converted in the fine window
    # without trim, reads within a few mV, because the bins are interpolated.
    tables = arith.load_package(PACKAGE)

    def bin_point(temperature, volt):
        index = arith.table_index(2, temperature)
        r1 = (tables.r1_ref[index] / (1 << arith.RATIO_FRAC)
              + tables.r1_per_volt[index] / (1 << arith.R1_SLOPE_FRAC) * (volt - 1.2))
        slope = tables.slope[index] / (1 << (arith.CODE_FRAC + arith.SLOPE_FRAC))
        curve = tables.curve[index] / (1 << (arith.CODE_FRAC + arith.CURVE_FRAC))
        intercept = tables.intercept[index] / (1 << (arith.CODE_FRAC + arith.VOLT_FRAC))
        m = (volt - intercept) / slope
        for _ in range(6):
            m -= (intercept + slope * m + curve * m * m - volt) / (slope + 2.0 * curve * m)
        return r1, m

    worst = 0.0
    for low in range(4, 12):
        for volt in (1.08, 1.20, 1.32):
            (r1_a, m_a), (r1_b, m_b) = bin_point(low, volt), bin_point(low + 1, volt)
            r1, m = (r1_a + r1_b) / 2.0, (m_a + m_b) / 2.0
            c1 = round(1024 * r1)
            c2 = round(c1 * (1.0 - m))
            code = arith.convert(tables, c1, c2, 1024, 0, 2, 0)
            worst = max(worst, abs(code / (1 << arith.CODE_FRAC) - volt))
    assert worst < 0.003
