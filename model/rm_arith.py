# ============================================================================
# rm_arith.py    bit-exact integer arithmetic of railmeter_ctrl
# ============================================================================

import re
from dataclasses import dataclass
from pathlib import Path

# ----------------------------------------------------------------------------
# Number formats
# ----------------------------------------------------------------------------
# Every value is a plain integer. The scale of each is given as the number of
# fraction bits below its unit.

CODE_BITS       = 15
CODE_FRAC       = 14          # code LSB is 2^-14 V
CODE_REF        = 19661       # 1.20 V, the trim target
CODE_MIN        = 1
CODE_MAX        = (1 << CODE_BITS) - 1
TIMEOUT_CODE    = 0
OFFSET_BITS     = 12
PROC_BITS       = 3
PROC_BINS       = 1 << PROC_BITS
TEMP_BITS       = 4
TEMP_BINS       = 1 << TEMP_BITS
INDEX_BITS      = PROC_BITS + TEMP_BITS
COUNT_BITS      = 13
WINDOWS         = {1024: 10, 128: 7}

RATIO_FRAC      = 16          # R1, R2 and their table values
M_FRAC          = 20          # M = (C1 - C2) / C1
QUOTIENT_BITS   = 23          # magnitude of M, so |M| < 8
VOLT_FRAC       = 8           # V in code LSBs, so 2^-22 V
SLOPE_FRAC      = 4           # slope in code LSBs per unit M
CURVE_FRAC      = 4           # curvature in code LSBs per unit M squared
R1_SLOPE_FRAC   = 20          # R1 line slope per volt
OPERAND_BITS    = 24          # signed multiplier operands

SLOPE_BITS      = 24
CURVE_BITS      = 24
INTERCEPT_BITS  = 28
RATIO_REF_BITS  = 20          # unsigned, R below 16
R1_SLOPE_BITS   = 24
DISTANCE_BITS   = 28          # L1 distance of the calibration search
TILT_FRAC       = 4           # slope of the code curves, R2 per R1
SHARE_FRAC      = 12          # share of the upper bin in the interpolation
SHARE_BITS      = SHARE_FRAC + 2

VOLT_SHIFT      = SLOPE_FRAC + M_FRAC - VOLT_FRAC
CURVE_SHIFT     = CURVE_FRAC + M_FRAC - VOLT_FRAC
R1_SHIFT        = R1_SLOPE_FRAC + CODE_FRAC + VOLT_FRAC - RATIO_FRAC
VOLT_REF        = CODE_REF << VOLT_FRAC

FIELDS = ("slope", "curve", "intercept", "r1_ref", "r1_per_volt", "r2_ref")
FIELD_BITS = {
    "slope":       (SLOPE_BITS, True),
    "curve":       (CURVE_BITS, True),
    "intercept":   (INTERCEPT_BITS, True),
    "r1_ref":      (RATIO_REF_BITS, False),
    "r1_per_volt": (R1_SLOPE_BITS, True),
    "r2_ref":      (RATIO_REF_BITS, False),
}


class ArithError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

@dataclass
class Tables:
    """Integer table fields, each a list indexed by 16 * process + temperature.

    Codes 0 to codes - 1 are in use. The calibration's L1 distance has an
    along-curve term |R1 - R1ref| << r1_weight and a cross-curve term
    |Q - Qref| << cross_weight, with Q = R2 - (R1 * tilt >> TILT_FRAC).
    """
    slope: list
    curve: list
    intercept: list
    r1_ref: list
    r1_per_volt: list
    r2_ref: list
    codes: int = PROC_BINS
    r1_weight: int = 0
    cross_weight: int = 0
    tilt: int = 0

    def __post_init__(self):
        if not isinstance(self.codes, int) or not 3 <= self.codes <= PROC_BINS:
            raise ArithError(f"{self.codes} codes in use, 3 to {PROC_BINS} allowed")
        for name in ("r1_weight", "cross_weight"):
            weight = getattr(self, name)
            if not isinstance(weight, int) or not 0 <= weight <= 3:
                raise ArithError(f"{name} {weight} is not a shift of 0 to 3")
        if not isinstance(self.tilt, int) or not 0 <= self.tilt < 1 << TILT_FRAC:
            raise ArithError(f"tilt {self.tilt} does not fit {TILT_FRAC} bits")
        for name in FIELDS:
            values = getattr(self, name)
            if len(values) != PROC_BINS * TEMP_BINS:
                raise ArithError(f"table {name} has {len(values)} entries, "
                                 f"{PROC_BINS * TEMP_BINS} expected")
            bits, signed = FIELD_BITS[name]
            low, high = field_range(bits, signed)
            for index, value in enumerate(values):
                if not isinstance(value, int) or not low <= value <= high:
                    raise ArithError(f"table {name}[{index}] = {value} does not fit {bits} bits")


def field_range(bits, signed):
    if signed:
        return -(1 << (bits - 1)), (1 << (bits - 1)) - 1
    return 0, (1 << bits) - 1


def table_index(process, temperature):
    return process * TEMP_BINS + temperature


_ENTRY = re.compile(r"^\s*7'd(\d+)\s*:\s*rm_(\w+)\s*=\s*(-?)(\d+)'s?d(\d+)\s*;\s*$")
_LOCAL = re.compile(r"^\s*localparam\s+int\s+(\w+)\s*=\s*(-?\d+)\s*;\s*$")
PACKAGE_SETTINGS = {"PROC_USED": "codes", "R1_WEIGHT": "r1_weight", "CROSS_WEIGHT": "cross_weight",
                    "TILT": "tilt"}


def load_package(path):
    """Tables read back from the generated rtl/rm_tables_pkg.sv."""
    text = Path(path).read_text()
    found = {name: {} for name in FIELDS}
    settings = {}
    for line in text.splitlines():
        local = _LOCAL.match(line)
        if local and local.group(1) in PACKAGE_SETTINGS:
            settings[PACKAGE_SETTINGS[local.group(1)]] = int(local.group(2))
            continue
        match = _ENTRY.match(line)
        if not match:
            continue
        index, name, sign, width, magnitude = match.groups()
        if name not in found:
            raise ArithError(f"unknown table field rm_{name} in {path}")
        bits, _ = FIELD_BITS[name]
        if int(width) != bits:
            raise ArithError(f"rm_{name} entry {index} is {width} bits, {bits} expected")
        value = -int(magnitude) if sign else int(magnitude)
        if int(index) in found[name]:
            raise ArithError(f"rm_{name} entry {index} given twice in {path}")
        found[name][int(index)] = value
    entries = PROC_BINS * TEMP_BINS
    fields = {}
    for name in FIELDS:
        missing = [index for index in range(entries) if index not in found[name]]
        if missing:
            raise ArithError(f"rm_{name} lacks entries {missing[:4]} in {path}")
        fields[name] = [found[name][index] for index in range(entries)]
    missing = [name for name, key in PACKAGE_SETTINGS.items() if key not in settings]
    if missing:
        raise ArithError(f"{path} does not set {', '.join(missing)}")
    return Tables(**fields, **settings)


# ----------------------------------------------------------------------------
# Operations
# ----------------------------------------------------------------------------

def saturate(value, low, high):
    return max(low, min(high, value))


def clamp_operand(value):
    low, high = field_range(OPERAND_BITS, True)
    return saturate(value, low, high)


def ratio(count, window):
    """Count over window length, RATIO_FRAC fraction bits, by shift only."""
    if window not in WINDOWS:
        raise ArithError(f"window {window} is neither 128 nor 1024")
    return count << (RATIO_FRAC - WINDOWS[window])


def m_value(c1, c2):
    """(C1 - C2) / C1 with M_FRAC fraction bits, magnitude truncated.

    A magnitude of 8 or more, or C1 = 0, saturates to the largest quotient.
    """
    difference = c1 - c2
    magnitude = abs(difference)
    if magnitude >= c1 << (QUOTIENT_BITS - M_FRAC):
        quotient = (1 << QUOTIENT_BITS) - 1
    else:
        quotient = (magnitude << M_FRAC) // c1
    return -quotient if difference < 0 else quotient


def m_square(m):
    """M squared with M_FRAC fraction bits, held to the multiplier's operand range."""
    return clamp_operand((m * m) >> M_FRAC)


def bin_voltage(tables, index, m, square):
    """V of one bin: intercept, slope times M and curvature times M squared."""
    return (tables.intercept[index] + ((tables.slope[index] * m) >> VOLT_SHIFT)
            + ((tables.curve[index] * square) >> CURVE_SHIFT))


def bin_r1(tables, index, volt):
    delta = clamp_operand(volt - VOLT_REF)
    return tables.r1_ref[index] + ((tables.r1_per_volt[index] * delta) >> R1_SHIFT)


def divide(dividend, divisor, frac, bits):
    """Unsigned quotient of rm_divider: frac fraction bits, all ones when it would not fit."""
    if dividend >> (bits - frac) >= divisor:
        return (1 << bits) - 1
    return (dividend << frac) // divisor


def temperature_bin(tables, process, r1, m):
    """Lower bin and voltage, interpolated between the two bins whose R1 residual changes sign.

    The residual R1 - R1 line falls with the bin. The first bin whose
    residual is zero or negative and the bin before it are interpolated at
    the residual's zero. Bin 0 is taken alone when its residual is already
    zero or negative, and the last bin when no residual is.
    """
    square = m_square(m)
    previous = None
    for temperature in range(TEMP_BINS):
        index = table_index(process, temperature)
        volt = bin_voltage(tables, index, m, square)
        error = r1 - bin_r1(tables, index, volt)
        if error <= 0:
            if previous is None:
                return temperature, volt
            low_volt, low_error = previous
            share = divide(low_error, low_error - error, SHARE_FRAC, SHARE_BITS)
            delta = clamp_operand(volt - low_volt)
            return temperature - 1, low_volt + ((delta * share) >> SHARE_FRAC)
        previous = (volt, error)
    return TEMP_BINS - 1, volt


def cross_value(r1, r2, tilt):
    """R2 less the code curves' slope times R1; nearly constant along a curve."""
    return r2 - ((r1 * tilt) >> TILT_FRAC)


def search_distance(tables, index, r1, r2):
    """Weighted L1 distance of (R1, R2) from a table point at 1.20 V, along and across the curves."""
    along = abs(r1 - tables.r1_ref[index])
    across = abs(cross_value(r1, r2, tables.tilt)
                 - cross_value(tables.r1_ref[index], tables.r2_ref[index], tables.tilt))
    return (along << tables.r1_weight) + (across << tables.cross_weight)


def process_bin(tables, r1, r2):
    """Code of the table point nearest (R1, R2) at 1.20 V over every code in use.

    Codes are searched in order, temperature bins inner; the first wins a tie.
    """
    best = None
    for process in range(tables.codes):
        for temperature in range(TEMP_BINS):
            distance = search_distance(tables, table_index(process, temperature), r1, r2)
            if best is None or distance < best[0]:
                best = (distance, process)
    return best[1]


def limit_code(tables, proc_code):
    """The registered process code, held to the codes in use."""
    return min(proc_code, tables.codes - 1)


def round_code(volt):
    return (volt + (1 << (VOLT_FRAC - 1))) >> VOLT_FRAC


def to_unsigned(value, bits):
    return value & ((1 << bits) - 1)


def from_unsigned(value, bits):
    return value - (1 << bits) if value >= 1 << (bits - 1) else value


# ----------------------------------------------------------------------------
# Conversion
# ----------------------------------------------------------------------------

@dataclass
class Result:
    code: int
    m: int
    process: int
    temperature: int
    volt: int
    raw: int


def evaluate(tables, c1, c2, window, cal, proc_code, offset):
    """Every intermediate of one conversion or calibration.

    proc_code is the 3-bit input and offset the signed 12-bit input value.
    """
    if not 0 <= c1 < 1 << COUNT_BITS or not 0 <= c2 < 1 << COUNT_BITS:
        raise ArithError(f"counts {c1}, {c2} do not fit {COUNT_BITS} bits")
    if not 0 <= proc_code < 1 << PROC_BITS:
        raise ArithError(f"process code {proc_code} does not fit {PROC_BITS} bits")
    offset_low, offset_high = field_range(OFFSET_BITS, True)
    if not offset_low <= offset <= offset_high:
        raise ArithError(f"offset {offset} does not fit {OFFSET_BITS} bits")
    r1 = ratio(c1, window)
    r2 = ratio(c2, window)
    m = m_value(c1, c2)
    if cal:
        process = process_bin(tables, r1, r2)
    else:
        process = limit_code(tables, proc_code)
    temperature, volt = temperature_bin(tables, process, r1, m)
    raw = round_code(volt)
    if cal:
        trim = saturate(CODE_REF - raw, offset_low, offset_high)
        code = (process << OFFSET_BITS) | to_unsigned(trim, OFFSET_BITS)
    else:
        code = saturate(raw + offset, CODE_MIN, CODE_MAX)
    return Result(code, m, process, temperature, volt, raw)


def convert(tables, c1, c2, window, cal, proc_code, offset):
    """Output code of railmeter_ctrl for captured counts C1 and C2."""
    return evaluate(tables, c1, c2, window, cal, proc_code, offset).code


def split_calibration(code):
    """Process code and signed offset held in a calibration result."""
    return code >> OFFSET_BITS, from_unsigned(code & ((1 << OFFSET_BITS) - 1), OFFSET_BITS)
