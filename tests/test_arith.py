# ============================================================================
# test_arith.py    bit-exact controller arithmetic of rm_arith
# ============================================================================

import random
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import rm_arith as arith  # noqa: E402

PACKAGE = ROOT / "rtl" / "rm_tables_pkg.sv"
ENTRIES = arith.NODES * arith.TEMP_BINS
TT      = 16                  # position of tt, node 4 with no fraction
LARGEST = (1 << 17) - 1       # largest operand and quotient

# Slope -0.5 V per unit M (2^-16 V) and intercept 1.20 V less 0.125 V put
# M = -0.25 at 1.20 V: V = 4 * -8192 + (-32768 * -16384 >> 14) = 0.
SLOPE_HALF     = -(1 << 15)
INTERCEPT_1075 = -8192
R1_TWO         = 2 << arith.RATIO_FRAC
R2_BASE        = int(2.5 * (1 << arith.RATIO_FRAC))
R1_STEP        = 1 << 9       # R1 rise from bin to bin of the test curves, 1/16
SPACING        = 125          # R2 from node to node of the test curves
BIN_STEP       = 1024         # intercept step from bin to bin, 4096 in V (1/16 LSB)


def make_tables(slope=None, intercept=None, r1_ref=None, r1_per_volt=None, r2_ref=None,
                r2_per_r1=None, curve=None):
    """Tables from functions of (node, temperature), flat by default."""
    def column(function, default):
        function = function or (lambda n, t: default)
        return [function(n, t) for n in range(arith.NODES) for t in range(arith.TEMP_BINS)]
    return arith.Tables(
        slope=column(slope, SLOPE_HALF),
        curve=column(curve, 0),
        intercept=column(intercept, INTERCEPT_1075),
        r1_ref=column(r1_ref, R1_TWO),
        r1_per_volt=column(r1_per_volt, 0),
        r2_ref=column(r2_ref, R2_BASE),
        r2_per_r1=column(r2_per_r1, 0))


def curve_tables(spacing=SPACING, slope_r2=0):
    """Node curves with R1 rising by R1_STEP a bin, bin 7 at R1 = 2, and R2 a fixed spacing apart."""
    return make_tables(r1_ref=lambda n, t: R1_TWO + (t - 7) * R1_STEP,
                       r2_ref=lambda n, t: R2_BASE + (n - 4) * spacing + (t - 7) * slope_r2 * R1_STEP // 1024,
                       r2_per_r1=lambda n, t: slope_r2)


def bin_tables(r1_ref, **fields):
    """Flat tables whose bins differ by BIN_STEP in intercept and whose residual is R1 less r1_ref."""
    return make_tables(r1_ref=r1_ref, intercept=lambda n, t: INTERCEPT_1075 + t * BIN_STEP, **fields)


def linear_bin(tables, position, r1, m):
    """The earlier bin choice: the first bin whose residual is zero or negative, and the bin before."""
    square = arith.m_square(m)
    previous = None
    for temperature in range(arith.TEMP_BINS):
        volt, error = arith.probe(tables, position, temperature, r1, m, square)
        if error <= 0:
            if previous is None:
                return temperature, volt
            low_volt, low_error = previous
            share = arith.divide(low_error, low_error - error, arith.SHARE_FRAC, arith.SHARE_BITS)
            return temperature - 1, low_volt + ((arith.clamp_operand(volt - low_volt) * share) >> arith.SHARE_FRAC)
        previous = (volt, error)
    return arith.TEMP_BINS - 1, volt


# ----------------------------------------------------------------------------
# Operations
# ----------------------------------------------------------------------------

def test_ratio_is_a_shift_in_both_windows():
    assert arith.ratio(2048, 1024) == 16384
    assert arith.ratio(256, 128) == 16384
    assert arith.ratio(1, 128) == 64
    assert arith.ratio(1, 1024) == 8
    assert arith.ratio(8191, 128) < 1 << arith.RATIO_BITS


def test_ratio_refuses_other_windows():
    with pytest.raises(arith.ArithError):
        arith.ratio(100, 512)


def test_m_value_known_fractions():
    assert arith.m_value(1024, 1280) == -16384
    assert arith.m_value(1280, 1024) == 13107
    assert arith.m_value(3, 1) == 43690
    assert arith.m_value(2048, 2600) == -17664


def test_m_value_truncates_toward_zero():
    assert arith.m_value(3, 5) == -43690
    assert arith.m_value(3, 5) == -arith.m_value(3, 1)


def test_m_value_saturates_at_two():
    assert arith.m_value(100, 300) == -LARGEST
    assert arith.m_value(100, 299) == -130416
    assert arith.m_value(300, 100) == 43690
    assert arith.m_value(0, 0) == LARGEST
    assert arith.m_value(0, 5) == -LARGEST


def test_m_square_known_values_and_limit():
    assert arith.m_square(-16384) == 4096
    assert arith.m_square(-17664) == 4761
    assert arith.m_square(92681) == 131069
    assert arith.m_square(92682) == LARGEST
    assert arith.m_square(-LARGEST) == LARGEST


def test_round_code_half_up_about_the_reference():
    assert arith.round_code(0) == 19661
    assert arith.round_code(8) == 19662
    assert arith.round_code(7) == 19661
    assert arith.round_code(-8) == 19661
    assert arith.round_code(-9) == 19660
    assert arith.round_code(-65536) == 19661 - 4096


def test_clamp_operand_limits():
    assert arith.clamp_operand(1 << 30) == LARGEST
    assert arith.clamp_operand(-(1 << 30)) == -(1 << 17)
    assert arith.clamp_operand(-5) == -5


def test_blend_by_quarters_in_both_orders():
    assert [arith.blend(100, 200, q) for q in range(4)] == [100, 125, 150, 175]
    assert [arith.blend(200, 100, q) for q in range(4)] == [200, 175, 150, 125]
    assert arith.blend(0, 3, 1) == 0
    assert arith.blend(0, -3, 1) == -1


def test_blend_of_stored_words_plus_base_is_the_blend_of_values():
    for low, high in ((3, 17), (17, 3), (0, 1), (9, 9)):
        for base in (-54177, 0, 13001):
            for fraction in range(4):
                assert base + arith.blend(low, high, fraction) == arith.blend(base + low, base + high, fraction)


def test_field_storage_is_the_base_and_the_span():
    assert arith.field_storage([5, 9, 12]) == (5, 3)
    assert arith.field_storage([7, 7]) == (7, 1)
    assert arith.field_storage([-4, 3]) == (-4, 3)
    assert arith.field_storage([-54177, -27517]) == (-54177, 15)


def test_quarters_round_the_share():
    assert arith.quarters(1, 9) == 0
    assert arith.quarters(1, 8) == 1
    assert arith.quarters(2, 16) == 1
    assert arith.quarters(7, 16) == 2
    assert arith.quarters(14, 16) == 4
    assert arith.quarters(12, 16) == 3
    assert arith.quarters(16, 16) == 4


def test_nodes_of_a_position_and_its_limit():
    assert arith.nodes_of(TT) == (4, 5, 0)
    assert arith.nodes_of(TT + 3) == (4, 5, 3)
    assert arith.nodes_of(arith.POSITION_MAX) == (7, 7, 0)
    for position in range(arith.POSITION_MAX, 32):
        assert arith.nodes_of(position) == (7, 7, 0)
    assert arith.rounded_coordinate(8) == 0
    assert arith.rounded_coordinate(9) == 0
    assert arith.rounded_coordinate(10) == 1
    assert arith.rounded_coordinate(15) == 2
    assert arith.rounded_coordinate(0) == -2


# ----------------------------------------------------------------------------
# Calibration search
# ----------------------------------------------------------------------------

def test_node_segment_finds_the_bin_in_four_probes():
    tables = curve_tables()
    assert arith.node_segment(tables, 3, R1_TWO) == 7
    assert arith.node_segment(tables, 3, R1_TWO - 1) == 6
    assert arith.node_segment(tables, 3, R1_TWO + 3 * R1_STEP + 5) == 10
    assert arith.node_segment(tables, 3, 0) == 0
    assert arith.node_segment(tables, 3, R1_TWO + 40 * R1_STEP) == arith.TEMP_BINS - 2


def test_node_gap_follows_the_segment():
    # R2 rises by half of R1 along the curves (512 in 2^-10): a point 100
    # above node 4's curve and 2 bins plus 300 along it has a gap of 100.
    tables = curve_tables(slope_r2=512)
    r1 = R1_TWO + 2 * R1_STEP + 300
    r2 = R2_BASE + (2 * R1_STEP + 300) // 2 + 100
    assert arith.node_gap(tables, 4, r1, r2) == 100
    assert arith.node_gap(tables, 5, r1, r2) == 100 - SPACING
    assert arith.node_gap(tables, 3, r1, r2) == 100 + SPACING


def test_node_gap_product_rounds_toward_minus_infinity():
    # 3/1024 of 300 along is 0.88: the curve rises by 0, or falls by 1 when its slope is -3.
    for slope, gap in ((3, 0), (-3, 1)):
        tables = make_tables(r1_ref=lambda n, t: R1_TWO + (t - 7) * R1_STEP, r2_per_r1=lambda n, t: slope)
        assert arith.node_gap(tables, 4, R1_TWO + 2 * R1_STEP + 300, R2_BASE) == gap


def test_node_gap_holds_the_distance_along_the_curve():
    tables = make_tables(r1_ref=lambda n, t: t, r2_ref=lambda n, t: 1000, r2_per_r1=lambda n, t: 1024)
    far = (1 << arith.RATIO_BITS) - 1
    assert arith.node_gap(tables, 0, far, 200000) == 200000 - 1000 - LARGEST
    assert arith.node_gap(tables, 0, 14 + 5000, 200000) == 200000 - 1000 - 5000


def test_calibration_position_between_nodes():
    tables = curve_tables()
    for offset, position in ((0, TT), (31, TT + 1), (-31, TT - 1), (62, TT + 2), (-125, TT - 4),
                             (109, TT + 3), (110, TT + 4)):
        assert arith.calibration_position(tables, R1_TWO, R2_BASE + offset) == (position, False), offset


def test_calibration_position_past_the_end_nodes():
    tables = curve_tables()
    assert arith.calibration_position(tables, R1_TWO, R2_BASE - 4 * SPACING) == (0, False)
    assert arith.calibration_position(tables, R1_TWO, R2_BASE - 4 * SPACING - 1) == (0, True)
    assert arith.calibration_position(tables, R1_TWO, R2_BASE + 3 * SPACING) == (arith.POSITION_MAX, False)
    assert arith.calibration_position(tables, R1_TWO, R2_BASE + 3 * SPACING + 1) == (arith.POSITION_MAX, True)


def test_small_shift_of_the_point_moves_the_position_one_quarter_at_most():
    tables = curve_tables()
    found = [arith.calibration_position(tables, R1_TWO, R2_BASE + offset)[0] for offset in range(-500, 500, 7)]
    assert all(0 <= b - a <= 1 for a, b in zip(found, found[1:]))
    assert found[0] == 0 and found[-1] == arith.POSITION_MAX


# ----------------------------------------------------------------------------
# Conversion
# ----------------------------------------------------------------------------

def test_linear_calculation_known_code():
    tables = make_tables()
    assert arith.convert(tables, 2048, 2560, 1024, 0, TT, 0) == 19661
    assert arith.convert(tables, 256, 320, 128, 0, TT, 0) == 19661
    assert arith.convert(tables, 2048, 2560, 1024, 0, TT, 10) == 19661 + 160
    assert arith.convert(tables, 2048, 2560, 1024, 0, TT, -512) == 19661 - 8192


def test_linear_calculation_sign_of_slope():
    # V = 4 * -8192 + (32768 * -16384 >> 14) = -65536, a quarter volt low
    tables = make_tables(slope=lambda n, t: -SLOPE_HALF)
    assert arith.evaluate(tables, 2048, 2560, 1024, 0, TT, 0).volt == -65536
    assert arith.convert(tables, 2048, 2560, 1024, 0, TT, 0) == 15565


def test_known_voltage_with_slope_curve_and_intercept():
    # M = -17664, M^2 = 4761: V = 4 * -8000 + 43125 + (5000 * 4761 >> 14 = 1452) = 12577,
    # raw 19661 + (12585 >> 4) = 20447
    tables = make_tables(slope=lambda n, t: -40000, intercept=lambda n, t: -8000, curve=lambda n, t: 5000)
    result = arith.evaluate(tables, 2048, 2600, 1024, 0, TT, 0)
    assert (result.m, result.volt, result.raw, result.code) == (-17664, 12577, 20447, 20447)
    flat = make_tables(slope=lambda n, t: -40000, intercept=lambda n, t: -8000)
    assert arith.evaluate(flat, 2048, 2600, 1024, 0, TT, 0).volt == 11125


def test_probe_known_residual_in_both_signs_of_v():
    # r1_per_volt 3000 (2^-12 / V) at V = +-11125 (2^-18 V): +254 and -255 (floor of 254.6)
    tables = make_tables(slope=lambda n, t: -40000, intercept=lambda n, t: -8000, r1_ref=lambda n, t: 16000,
                         r1_per_volt=lambda n, t: 3000)
    m = arith.m_value(2048, 2600)
    assert arith.probe(tables, TT, 5, 16384, m, arith.m_square(m)) == (11125, 16384 - 16254)
    mirrored = make_tables(slope=lambda n, t: 40000, intercept=lambda n, t: 8000, r1_ref=lambda n, t: 16000,
                           r1_per_volt=lambda n, t: 3000)
    assert arith.probe(mirrored, TT, 5, 16384, m, arith.m_square(m)) == (-11125, 16384 - 15745)


def test_conversion_blends_the_two_nodes():
    # Nodes 401 apart in intercept: a quarter is 100 (floor), three quarters 300, in V four times that.
    tables = make_tables(intercept=lambda n, t: INTERCEPT_1075 + n * 401)
    plain = arith.evaluate(tables, 2048, 2560, 1024, 0, TT, 0).volt
    assert arith.evaluate(tables, 2048, 2560, 1024, 0, TT + 1, 0).volt == plain + 400
    assert arith.evaluate(tables, 2048, 2560, 1024, 0, TT + 3, 0).volt == plain + 1200
    assert arith.evaluate(tables, 2048, 2560, 1024, 0, TT - 1, 0).volt == plain - 1604 + 1200
    falling = make_tables(intercept=lambda n, t: INTERCEPT_1075 - n * 401)
    assert (arith.evaluate(falling, 2048, 2560, 1024, 0, TT + 1, 0).volt
            == arith.evaluate(falling, 2048, 2560, 1024, 0, TT, 0).volt - 404)


def test_bins_are_interpolated_at_the_zero_of_the_residual():
    # Residuals of +K at bin 3 and -K at bin 4 put the part halfway; -3K puts
    # it a quarter of the way. Bin voltages are 4096 apart, bin 3 at 12288.
    step = 1 << (arith.RATIO_FRAC - 7)
    for below, share in ((1, 2048), (3, 1024)):
        tables = bin_tables(lambda n, t: R1_TWO + (-5 * step if t <= 3 else 5 * below * step))
        result = arith.evaluate(tables, 2048, 2560, 1024, 0, TT, 0)
        assert result.temperature == 3
        assert result.volt == 3 * 4096 + share


def test_search_ends_at_bin_zero_alone():
    tables = bin_tables(lambda n, t: R1_TWO + 100)
    assert arith.temperature_bin(tables, TT, R1_TWO, -16384) == (0, 0)
    level = bin_tables(lambda n, t: R1_TWO)
    assert arith.temperature_bin(level, TT, R1_TWO, -16384) == (0, 0)


def test_search_ends_at_bin_zero_shared_with_bin_one():
    tables = bin_tables(lambda n, t: R1_TWO - 100 if t == 0 else R1_TWO + 100)
    assert arith.temperature_bin(tables, TT, R1_TWO, -16384) == (0, 2048)
    level = bin_tables(lambda n, t: R1_TWO - 100 if t == 0 else R1_TWO)
    assert arith.temperature_bin(level, TT, R1_TWO, -16384) == (0, 4096)


def test_search_ends_at_the_last_bin_alone():
    tables = bin_tables(lambda n, t: R1_TWO - 100)
    assert arith.temperature_bin(tables, TT, R1_TWO, -16384) == (15, 15 * 4096)
    shared = bin_tables(lambda n, t: R1_TWO - 100 if t <= 14 else R1_TWO + 300)
    assert arith.temperature_bin(shared, TT, R1_TWO, -16384) == (14, 14 * 4096 + 1024)


def test_search_finds_every_sign_change_of_a_falling_residual():
    for last in range(arith.TEMP_BINS - 1):
        tables = bin_tables(lambda n, t: R1_TWO - 100 if t <= last else R1_TWO + 100)
        assert arith.temperature_bin(tables, TT, R1_TWO, -16384) == (last, last * 4096 + 2048), last


def test_binary_search_agrees_with_a_linear_scan_on_falling_residuals():
    generator = random.Random(5)
    checked = 0
    for _ in range(40):
        rise = [generator.randrange(50, 400) for _ in range(arith.TEMP_BINS)]
        start = generator.randrange(12000, 16000)
        r1_ref = {t: start + sum(rise[:t + 1]) for t in range(arith.TEMP_BINS)}
        tables = make_tables(
            slope=lambda n, t: -40000 - 300 * t + 100 * n,
            curve=lambda n, t: 4000 + 20 * t,
            intercept=lambda n, t: -2000 + 150 * t - 40 * n,
            r1_ref=lambda n, t: r1_ref[t] + 30 * n,
            r1_per_volt=lambda n, t: -1200 - 10 * t)
        for _ in range(25):
            c1 = generator.randrange(1600, 2600)
            c2 = c1 + generator.randrange(200, 700)
            position = generator.randrange(0, 32)
            r1, m = arith.ratio(c1, 1024), arith.m_value(c1, c2)
            errors = [arith.probe(tables, position, t, r1, m, arith.m_square(m))[1]
                      for t in range(arith.TEMP_BINS)]
            assert all(b < a for a, b in zip(errors, errors[1:]))
            assert arith.temperature_bin(tables, position, r1, m) == linear_bin(tables, position, r1, m)
            checked += 1
    assert checked == 1000


def test_non_monotone_residual_ends_at_the_sign_change_the_search_reaches():
    # Residual + at bins 0 to 2, - at 3 to 5, + at 6 to 9, - from 10: a
    # linear scan stops at bin 2, the search at bin 9 (8, 12 fails, 10 fails, 9).
    def r1_ref(n, t):
        return R1_TWO - 100 if t <= 2 or 6 <= t <= 9 else R1_TWO + 100
    tables = bin_tables(r1_ref)
    assert arith.temperature_bin(tables, TT, R1_TWO, -16384) == (9, 9 * 4096 + 2048)
    assert linear_bin(tables, TT, R1_TWO, -16384) == (2, 2 * 4096 + 2048)


def test_interpolation_step_is_held_to_an_operand():
    # Bins 3 and 4 lie 2^18 apart in V; the step is held to 131071, half of it is 65535.
    tables = make_tables(r1_ref=lambda n, t: R1_TWO - 100 if t <= 3 else R1_TWO + 100,
                         intercept=lambda n, t: INTERCEPT_1075 + (1 << 16 if t >= 4 else 0))
    assert arith.temperature_bin(tables, TT, R1_TWO, -16384) == (3, 65535)


def test_r1_line_holds_v_to_an_operand():
    entry = {"r1_ref": 1000, "r1_per_volt": 4096}
    assert arith.entry_r1(entry, 1 << 18) == 1000 + 4095
    assert arith.entry_r1(entry, -(1 << 18)) == 1000 - 4096
    assert arith.entry_r1(entry, 1 << 16) == 1000 + 2048


def test_divide_matches_the_divider():
    assert arith.divide(5, 10, 12, 13) == 2048
    assert arith.divide(1, 3, 12, 13) == 1365
    assert arith.divide(10, 10, 12, 13) == 4096
    assert arith.divide(19, 10, 12, 13) == 7782
    assert arith.divide(20, 10, 12, 13) == (1 << 13) - 1


def test_curvature_adds_with_m_squared():
    # M = -0.25, so M squared is 1/16; a curvature of 1 V per unit M squared adds 62.5 mV.
    flat = arith.evaluate(make_tables(), 2048, 2560, 1024, 0, TT, 0)
    bent = arith.evaluate(make_tables(curve=lambda n, t: 1 << 16), 2048, 2560, 1024, 0, TT, 0)
    assert arith.m_square(flat.m) == 1 << (arith.M_FRAC - 4)
    assert bent.volt - flat.volt == 1 << 14
    negative = arith.evaluate(make_tables(curve=lambda n, t: -(1 << 16)), 2048, 2560, 1024, 0, TT, 0)
    assert negative.volt - flat.volt == -(1 << 14)


# ----------------------------------------------------------------------------
# Calibration word and status
# ----------------------------------------------------------------------------

def test_calibration_word_holds_position_and_rounded_offset():
    # The part sits a quarter past node 4 (R2 32 above it) and reads 84 LSB low:
    # M = -16512, V = 4 * -8592 + 33024 = -1344, raw 19661 + (-1336 >> 4) = 19577,
    # 5 steps of 16 LSB with 4 LSB left over.
    tables = curve_tables()
    low = make_tables(r1_ref=lambda n, t: R1_TWO + (t - 7) * R1_STEP,
                      r2_ref=lambda n, t: R2_BASE + (n - 4) * SPACING,
                      intercept=lambda n, t: INTERCEPT_1075 - 400)
    c2 = 2560 + 4
    code = arith.convert(low, 2048, c2, 1024, 1, 0, 0)
    position, offset = arith.split_calibration(code)
    assert position == arith.calibration_position(tables, R1_TWO, c2 << 3)[0] == TT + 1
    assert offset == 5
    result = arith.evaluate(low, 2048, c2, 1024, 0, position, offset)
    assert (result.m, result.volt, result.raw) == (-16512, -1344, 19577)
    assert result.code == 19661 - 4
    assert arith.offset_steps(19661 - 100) == (6, False)
    assert arith.offset_steps(19661 + 100) == (-6, False)
    assert arith.offset_steps(19661 - 104) == (7, False)


def test_calibration_ignores_proc_code_and_offset():
    tables = curve_tables()
    first = arith.convert(tables, 2048, 2560, 1024, 1, 0, 0)
    assert arith.convert(tables, 2048, 2560, 1024, 1, 31, -300) == first


def test_calibration_offset_saturates_with_its_status():
    # 12000 LSB off, 48000 in the intercept
    for shift, steps in ((48000, -512), (-48000, 511)):
        tables = make_tables(intercept=lambda n, t: INTERCEPT_1075 + shift,
                             r2_ref=lambda n, t: R2_BASE + (n - 4) * SPACING)
        result = arith.evaluate(tables, 2048, 2560, 1024, 1, 0, 0)
        assert arith.split_calibration(result.code) == (TT, steps)
        assert result.status == arith.STATUS_CALIBRATION
    inside = arith.evaluate(curve_tables(), 2048, 2560, 1024, 1, 0, 0)
    assert inside.status == 0


def test_calibration_past_an_end_node_has_its_status():
    tables = curve_tables(spacing=2)
    result = arith.evaluate(tables, 2048, 2660, 1024, 1, 0, 0)
    assert arith.split_calibration(result.code)[0] == arith.POSITION_MAX
    assert result.status == arith.STATUS_CALIBRATION
    result = arith.evaluate(tables, 2048, 2460, 1024, 1, 0, 0)
    assert arith.split_calibration(result.code)[0] == 0
    assert result.status == arith.STATUS_CALIBRATION


def test_code_saturates_to_one_and_full_scale_with_its_status():
    # Largest intercepts: V = 4 * 131071 + 32768 reads 54477, V = 4 * -131072 + 32768 reads -11059.
    low = make_tables(intercept=lambda n, t: -(1 << 17))
    high = make_tables(intercept=lambda n, t: LARGEST)
    assert arith.evaluate(low, 2048, 2560, 1024, 0, TT, 0).raw == -11059
    assert arith.evaluate(high, 2048, 2560, 1024, 0, TT, 0).raw == 54477
    assert (arith.evaluate(low, 2048, 2560, 1024, 0, TT, 0).code,
            arith.evaluate(low, 2048, 2560, 1024, 0, TT, 0).status) == (arith.CODE_MIN, arith.STATUS_CODE)
    assert (arith.evaluate(high, 2048, 2560, 1024, 0, TT, 0).code,
            arith.evaluate(high, 2048, 2560, 1024, 0, TT, 0).status) == (arith.CODE_MAX, arith.STATUS_CODE)
    assert arith.evaluate(make_tables(), 2048, 2560, 1024, 0, TT, 0).status == 0
    assert arith.evaluate(make_tables(), 2048, 2560, 1024, 0, TT, 511).status == 0


def test_largest_sums_fit_the_accumulators():
    # Largest operands everywhere: V stays within VOLT_BITS and the residual within RESIDUAL_BITS.
    volt_low, volt_high = arith.field_range(arith.VOLT_BITS, True)
    residual_low, residual_high = arith.field_range(arith.RESIDUAL_BITS, True)
    for sign in (1, -1):
        entry = {"intercept": sign * LARGEST, "slope": sign * LARGEST, "curve": sign * LARGEST,
                 "r1_ref": -sign * LARGEST, "r1_per_volt": sign * LARGEST}
        volt = arith.entry_voltage(entry, LARGEST, LARGEST)
        assert volt_low <= volt <= volt_high
        for r1 in (0, (1 << arith.RATIO_BITS) - 1):
            assert residual_low <= r1 - arith.entry_r1(entry, volt) <= residual_high


def test_timeout_result():
    result = arith.timeout_result()
    assert (result.code, result.status) == (arith.TIMEOUT_CODE, arith.STATUS_TIMEOUT)


def test_position_past_the_last_node_is_the_last():
    tables = make_tables(intercept=lambda n, t: INTERCEPT_1075 + n * 160)
    last = arith.convert(tables, 2048, 2560, 1024, 0, arith.POSITION_MAX, 0)
    assert last == 19661 + 7 * 40
    assert last != arith.convert(tables, 2048, 2560, 1024, 0, arith.POSITION_MAX - 1, 0)
    for position in range(arith.POSITION_MAX + 1, 32):
        assert arith.convert(tables, 2048, 2560, 1024, 0, position, 0) == last


def test_inputs_out_of_range_fail():
    tables = make_tables()
    with pytest.raises(arith.ArithError):
        arith.convert(tables, 8192, 2560, 1024, 0, TT, 0)
    with pytest.raises(arith.ArithError):
        arith.convert(tables, 2048, 2560, 1024, 0, TT, 512)
    with pytest.raises(arith.ArithError):
        arith.convert(tables, 2048, 2560, 1024, 0, TT, -513)
    with pytest.raises(arith.ArithError):
        arith.convert(tables, 2048, 2560, 1024, 0, 32, 0)


def test_trim_reads_the_reference_within_its_rounding_on_the_package():
    tables = arith.load_package(PACKAGE)
    checked = 0
    for window in (128, 1024):
        for c1 in range(int(1.7 * window), int(2.3 * window), max(1, window // 64)):
            for c2 in range(int(1.8 * window), int(3.4 * window), max(1, window // 16)):
                trim = arith.evaluate(tables, c1, c2, window, 1, 0, 0)
                if trim.status:
                    continue
                position, offset = arith.split_calibration(trim.code)
                assert abs(arith.convert(tables, c1, c2, window, 0, position, offset) - arith.CODE_REF) <= 8
                assert arith.convert(tables, c1, c2, window, 1, position, offset) == trim.code
                checked += 1
    assert checked > 500


# ----------------------------------------------------------------------------
# Package reader
# ----------------------------------------------------------------------------

def garbled_package(tmp_path, old, new, count=1):
    text = PACKAGE.read_text()
    assert old in text
    path = tmp_path / "pkg.sv"
    path.write_text(text.replace(old, new, count))
    return path


def entry_line(field, index):
    return next(line for line in PACKAGE.read_text().splitlines()
                if re.match(rf"\s*7'd{index}:\s+rm_{field} =", line))


def storage_line(name):
    return next(line for line in PACKAGE.read_text().splitlines()
                if re.match(rf"\s*localparam int {name}\s*=", line))


def test_package_loads_every_entry():
    tables = arith.load_package(PACKAGE)
    assert len(tables.slope) == ENTRIES
    assert all(value > 0 for value in tables.r2_ref)


def test_package_bases_and_widths_are_the_smallest_value_and_the_span():
    tables = arith.load_package(PACKAGE)
    for name in arith.FIELDS:
        bits_name, base_name = arith.storage_names(name)
        base, bits = arith.field_storage(getattr(tables, name))
        assert storage_line(base_name).split("=")[1].strip() == f"{base};"
        assert storage_line(bits_name).split("=")[1].strip() == f"{bits};"
        assert f"rm_{name} = {bits}'d0;" in PACKAGE.read_text()


def test_package_with_a_missing_entry_fails(tmp_path):
    line = entry_line("r2_per_r1", 39)
    with pytest.raises(arith.ArithError, match="lacks entries"):
        arith.load_package(garbled_package(tmp_path, line, "      // rm_r2_per_r1"))


def test_package_with_an_entry_too_wide_fails(tmp_path):
    line = entry_line("slope", 5)
    bits = int(storage_line("SLOPE_BITS").split("=")[1].strip(" ;"))
    wide = re.sub(r"\d+'d\d+;", f"{bits}'d{1 << bits};", line)
    with pytest.raises(arith.ArithError, match="does not fit"):
        arith.load_package(garbled_package(tmp_path, line, wide))


def test_package_with_a_wrong_literal_width_fails(tmp_path):
    line = entry_line("curve", 5)
    bits = int(storage_line("CURVE_BITS").split("=")[1].strip(" ;"))
    with pytest.raises(arith.ArithError, match="bits"):
        arith.load_package(garbled_package(tmp_path, line, line.replace(f"{bits}'d", f"{bits + 1}'d")))


def test_package_with_a_missing_base_or_width_fails(tmp_path):
    for name in ("INTERCEPT_BASE", "R1_REF_BITS"):
        with pytest.raises(arith.ArithError, match=name):
            arith.load_package(garbled_package(tmp_path, storage_line(name) + "\n", ""))


def test_package_whose_base_puts_values_out_of_range_fails(tmp_path):
    line = storage_line("SLOPE_BASE")
    with pytest.raises(arith.ArithError):
        arith.load_package(garbled_package(tmp_path, line, "  localparam int SLOPE_BASE = 131071;"))


def test_package_with_a_repeated_entry_fails(tmp_path):
    line = entry_line("intercept", 7)
    with pytest.raises(arith.ArithError, match="twice"):
        arith.load_package(garbled_package(tmp_path, line, line + "\n" + line))


def test_package_with_a_missing_or_other_format_fails(tmp_path):
    for name in ("NODE_BIAS", "R1_SHIFT", "OPERAND_BITS"):
        line = storage_line(name)
        with pytest.raises(arith.ArithError, match=name):
            arith.load_package(garbled_package(tmp_path, line, ""))
        value = int(line.split("=")[1].strip(" ;"))
        with pytest.raises(arith.ArithError, match=name):
            arith.load_package(garbled_package(tmp_path, line, line.replace(f"= {value};", f"= {value + 1};")))


def test_package_corners_calibrate_on_their_nodes():
    tables = arith.load_package(PACKAGE)
    for node in range(arith.NODES):
        r1 = [tables.r1_ref[arith.table_index(node, t)] for t in range(arith.TEMP_BINS)]
        assert all(b > a for a, b in zip(r1, r1[1:]))
        for t in (4, 8, 12):
            index = arith.table_index(node, t)
            position, _ = arith.calibration_position(tables, tables.r1_ref[index], tables.r2_ref[index])
            assert position == node << arith.FRACTION_BITS


def test_tables_out_of_range_fail():
    make_tables(r1_ref=lambda n, t: LARGEST, r2_per_r1=lambda n, t: -(1 << 17))
    with pytest.raises(arith.ArithError):
        make_tables(r1_ref=lambda n, t: 1 << 17)
    with pytest.raises(arith.ArithError):
        make_tables(r2_per_r1=lambda n, t: -(1 << 17) - 1)
    with pytest.raises(arith.ArithError):
        make_tables(intercept=lambda n, t: 1 << 17)
    with pytest.raises(arith.ArithError):
        arith.Tables(**{name: [0] * (ENTRIES - 1) for name in arith.FIELDS})
