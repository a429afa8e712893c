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
ENTRIES = arith.NODES * arith.TEMP_BINS
TT      = 16                  # position of tt, node 4 with no fraction

# Slope -0.5 V per unit M and intercept 1.075 V put M = -0.25 at 1.20 V.
SLOPE_HALF     = -(1 << 17)
INTERCEPT_1075 = 4508877
R1_TWO         = 2 << arith.RATIO_FRAC
R2_BASE        = int(2.5 * (1 << arith.RATIO_FRAC))
R1_STEP        = 1 << 12      # R1 rise from bin to bin of the test curves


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


def curve_tables(spacing=1000, slope_r2=0):
    """Node curves with R1 rising by R1_STEP a bin, bin 7 at R1 = 2, and R2 a fixed spacing apart."""
    return make_tables(r1_ref=lambda n, t: R1_TWO + (t - 7) * R1_STEP,
                       r2_ref=lambda n, t: R2_BASE + (n - 4) * spacing + (t - 7) * slope_r2 * R1_STEP // 65536,
                       r2_per_r1=lambda n, t: slope_r2)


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


def test_blend_by_quarters_in_both_orders():
    assert [arith.blend(100, 200, q) for q in range(4)] == [100, 125, 150, 175]
    assert [arith.blend(200, 100, q) for q in range(4)] == [200, 175, 150, 125]
    assert arith.blend(0, 3, 1) == 0
    assert arith.blend(0, -3, 1) == -1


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
    # R2 rises by half of R1 along the curves: a point 100 above node 4's
    # curve and 2 bins plus 300 along it has a gap of 100.
    tables = curve_tables(slope_r2=1 << 15)
    r1 = R1_TWO + 2 * R1_STEP + 300
    r2 = R2_BASE + (2 * R1_STEP + 300) // 2 + 100
    assert arith.node_gap(tables, 4, r1, r2) == 100
    assert arith.node_gap(tables, 5, r1, r2) == 100 - 1000
    assert arith.node_gap(tables, 3, r1, r2) == 100 + 1000


def test_calibration_position_between_nodes():
    tables = curve_tables()
    for offset, position in ((0, TT), (250, TT + 1), (-250, TT - 1), (499, TT + 2), (-1000, TT - 4),
                             (874, TT + 3), (876, TT + 4)):
        assert arith.calibration_position(tables, R1_TWO, R2_BASE + offset) == (position, False), offset


def test_calibration_position_past_the_end_nodes():
    tables = curve_tables()
    assert arith.calibration_position(tables, R1_TWO, R2_BASE - 4000) == (0, False)
    assert arith.calibration_position(tables, R1_TWO, R2_BASE - 4001) == (0, True)
    assert arith.calibration_position(tables, R1_TWO, R2_BASE + 3000) == (arith.POSITION_MAX, False)
    assert arith.calibration_position(tables, R1_TWO, R2_BASE + 3001) == (arith.POSITION_MAX, True)


def test_small_shift_of_the_point_moves_the_position_one_quarter_at_most():
    tables = curve_tables()
    found = [arith.calibration_position(tables, R1_TWO, R2_BASE + offset)[0] for offset in range(-3000, 3000, 50)]
    assert all(0 <= b - a <= 1 for a, b in zip(found, found[1:]))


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
    tables = make_tables(slope=lambda n, t: -SLOPE_HALF)
    assert arith.convert(tables, 2048, 2560, 1024, 0, TT, 0) == 15565


def test_conversion_blends_the_two_nodes():
    # Nodes 40000 (about 10 LSB) apart in intercept: a quarter of the way
    # reads a quarter of the step, in both directions.
    tables = make_tables(intercept=lambda n, t: INTERCEPT_1075 + n * 40000)
    plain = arith.evaluate(tables, 2048, 2560, 1024, 0, TT, 0).volt
    assert arith.evaluate(tables, 2048, 2560, 1024, 0, TT + 1, 0).volt == plain + 10000
    assert arith.evaluate(tables, 2048, 2560, 1024, 0, TT + 3, 0).volt == plain + 30000
    assert arith.evaluate(tables, 2048, 2560, 1024, 0, TT - 1, 0).volt == plain - 10000
    falling = make_tables(intercept=lambda n, t: INTERCEPT_1075 - n * 40000)
    assert (arith.evaluate(falling, 2048, 2560, 1024, 0, TT + 1, 0).volt
            == arith.evaluate(falling, 2048, 2560, 1024, 0, TT, 0).volt - 10000)


def test_bins_are_interpolated_at_the_zero_of_the_residual():
    # Residuals of +K at bin 3 and -K at bin 4 put the part halfway; -3K puts
    # it a quarter of the way. Bin voltages are 4096 (1/16 LSB) apart.
    step = 1 << (arith.RATIO_FRAC - 7)
    base = INTERCEPT_1075 + (1 << 19)
    for below, share in ((1, 2048), (3, 1024)):
        tables = make_tables(r1_ref=lambda n, t: R1_TWO + (-5 * step if t <= 3 else 5 * below * step),
                             intercept=lambda n, t: INTERCEPT_1075 + t * 4096)
        result = arith.evaluate(tables, 2048, 2560, 1024, 0, TT, 0)
        assert result.temperature == 3
        assert result.volt == base + 3 * 4096 + share


def test_bin_zero_and_the_last_bin_stand_alone():
    low = make_tables(r1_ref=lambda n, t: R1_TWO + 100, intercept=lambda n, t: INTERCEPT_1075 + t * 4096)
    result = arith.evaluate(low, 2048, 2560, 1024, 0, TT, 0)
    assert (result.temperature, result.volt) == (0, INTERCEPT_1075 + (1 << 19))
    high = make_tables(r1_ref=lambda n, t: R1_TWO - 100, intercept=lambda n, t: INTERCEPT_1075 + t * 4096)
    result = arith.evaluate(high, 2048, 2560, 1024, 0, TT, 0)
    assert result.temperature == arith.TEMP_BINS - 1
    assert result.volt == INTERCEPT_1075 + (1 << 19) + (arith.TEMP_BINS - 1) * 4096


def test_divide_matches_the_divider():
    assert arith.divide(5, 10, 12, 14) == 2048
    assert arith.divide(1, 3, 12, 14) == 1365
    assert arith.divide(10, 10, 12, 14) == 4096
    assert arith.divide(40, 10, 12, 14) == (1 << 14) - 1


def test_curvature_adds_with_m_squared():
    # M = -0.25, so M squared is 1/16; a curvature of 1 V per unit M squared adds 62.5 mV.
    flat = arith.evaluate(make_tables(), 2048, 2560, 1024, 0, TT, 0)
    bent = arith.evaluate(make_tables(curve=lambda n, t: 1 << (arith.CODE_FRAC + arith.CURVE_FRAC)),
                          2048, 2560, 1024, 0, TT, 0)
    assert arith.m_square(flat.m) == 1 << (arith.M_FRAC - 4)
    assert bent.volt - flat.volt == (1 << (arith.CODE_FRAC + arith.VOLT_FRAC)) // 16
    negative = arith.evaluate(make_tables(curve=lambda n, t: -(1 << (arith.CODE_FRAC + arith.CURVE_FRAC))),
                              2048, 2560, 1024, 0, TT, 0)
    assert negative.volt - flat.volt == -((1 << (arith.CODE_FRAC + arith.VOLT_FRAC)) // 16)


# ----------------------------------------------------------------------------
# Calibration word and status
# ----------------------------------------------------------------------------

def test_calibration_word_holds_position_and_rounded_offset():
    # The part sits a quarter past node 4 and reads 100 LSB low: 6 steps of 16 LSB, 4 LSB left over.
    tables = curve_tables()
    low = make_tables(r1_ref=lambda n, t: R1_TWO + (t - 7) * R1_STEP,
                      r2_ref=lambda n, t: R2_BASE + (n - 4) * 1000,
                      intercept=lambda n, t: INTERCEPT_1075 - (100 << 8))
    c2 = 2560 + 4
    code = arith.convert(low, 2048, c2, 1024, 1, 0, 0)
    position, offset = arith.split_calibration(code)
    assert position == arith.calibration_position(tables, R1_TWO, c2 << 6)[0] == TT + 1
    result = arith.evaluate(low, 2048, c2, 1024, 0, position, offset)
    assert offset == (19661 - result.raw + 8) >> 4
    assert abs(result.code - 19661) <= 8
    assert arith.offset_steps(19661 - 100) == (6, False)
    assert arith.offset_steps(19661 + 100) == (-6, False)
    assert arith.offset_steps(19661 - 104) == (7, False)


def test_calibration_ignores_proc_code_and_offset():
    tables = curve_tables()
    first = arith.convert(tables, 2048, 2560, 1024, 1, 0, 0)
    assert arith.convert(tables, 2048, 2560, 1024, 1, 31, -300) == first


def test_calibration_offset_saturates_with_its_status():
    for shift, steps in ((6000, -512), (-6000, 511)):
        tables = make_tables(intercept=lambda n, t: INTERCEPT_1075 + (shift << 8) * 2,
                             r2_ref=lambda n, t: R2_BASE + (n - 4) * 1000)
        result = arith.evaluate(tables, 2048, 2560, 1024, 1, 0, 0)
        assert arith.split_calibration(result.code) == (TT, steps)
        assert result.status == arith.STATUS_CALIBRATION
    inside = arith.evaluate(curve_tables(), 2048, 2560, 1024, 1, 0, 0)
    assert inside.status == 0


def test_calibration_past_an_end_node_has_its_status():
    tables = curve_tables(spacing=10)
    result = arith.evaluate(tables, 2048, 2660, 1024, 1, 0, 0)
    assert arith.split_calibration(result.code)[0] == arith.POSITION_MAX
    assert result.status == arith.STATUS_CALIBRATION
    result = arith.evaluate(tables, 2048, 2460, 1024, 1, 0, 0)
    assert arith.split_calibration(result.code)[0] == 0
    assert result.status == arith.STATUS_CALIBRATION


def test_code_saturates_to_one_and_full_scale_with_its_status():
    low = make_tables(intercept=lambda n, t: -(1 << 26))
    high = make_tables(intercept=lambda n, t: (1 << 27) - 1)
    assert (arith.evaluate(low, 2048, 2560, 1024, 0, TT, 0).code,
            arith.evaluate(low, 2048, 2560, 1024, 0, TT, 0).status) == (arith.CODE_MIN, arith.STATUS_CODE)
    assert (arith.evaluate(high, 2048, 2560, 1024, 0, TT, 0).code,
            arith.evaluate(high, 2048, 2560, 1024, 0, TT, 0).status) == (arith.CODE_MAX, arith.STATUS_CODE)
    assert arith.evaluate(make_tables(), 2048, 2560, 1024, 0, TT, 0).status == 0
    assert arith.evaluate(make_tables(), 2048, 2560, 1024, 0, TT, 511).status == 0


def test_timeout_result():
    result = arith.timeout_result()
    assert (result.code, result.status) == (arith.TIMEOUT_CODE, arith.STATUS_TIMEOUT)


def test_position_past_the_last_node_is_the_last():
    tables = make_tables(intercept=lambda n, t: INTERCEPT_1075 + n * 40000)
    last = arith.convert(tables, 2048, 2560, 1024, 0, arith.POSITION_MAX, 0)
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

def test_package_loads_every_entry():
    tables = arith.load_package(PACKAGE)
    assert len(tables.slope) == ENTRIES
    assert all(value > 0 for value in tables.r2_ref)


def test_package_with_a_missing_entry_fails(tmp_path):
    text = PACKAGE.read_text()
    line = next(line for line in text.splitlines() if "7'd39:" in line and "rm_r2_per_r1" in line)
    text = text.replace(line, "      // rm_r2_per_r1", 1)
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


def test_package_with_a_missing_or_other_format_fails(tmp_path):
    text = PACKAGE.read_text()
    line = next(line for line in text.splitlines() if "NODE_BIAS" in line)
    garbled = tmp_path / "pkg.sv"
    garbled.write_text(text.replace(line, ""))
    with pytest.raises(arith.ArithError):
        arith.load_package(garbled)
    garbled.write_text(text.replace(line, line.replace("= 2;", "= 1;")))
    with pytest.raises(arith.ArithError):
        arith.load_package(garbled)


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
    with pytest.raises(arith.ArithError):
        make_tables(r1_ref=lambda n, t: 1 << arith.RATIO_REF_BITS)
    with pytest.raises(arith.ArithError):
        make_tables(r2_per_r1=lambda n, t: 1 << 23)
