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
NODE_BITS       = 3           # integer part of the process coordinate
NODES           = 1 << NODE_BITS
NODE_BIAS       = 2           # node index less the coordinate: ss 2, tt 4, ff 6
FRACTION_BITS   = 2           # fraction of the coordinate, quarters of a node
POSITION_BITS   = NODE_BITS + FRACTION_BITS
POSITION_MAX    = (NODES - 1) << FRACTION_BITS
OFFSET_BITS     = 10          # stored offset, two's complement
OFFSET_SHIFT    = 4           # one offset step is 16 code LSBs
TEMP_BITS       = 4
TEMP_BINS       = 1 << TEMP_BITS
INDEX_BITS      = NODE_BITS + TEMP_BITS
COUNT_BITS      = 13
WINDOWS         = {1024: 10, 128: 7}

RATIO_FRAC      = 13          # R1, R2 and their table values
RATIO_BITS      = 19          # unsigned, the fast window's C << 6
M_FRAC          = 16          # M = (C1 - C2) / C1
QUOTIENT_BITS   = 17          # magnitude of M, so |M| < 2
OPERAND_BITS    = 18          # signed multiplier operands
VOLT_FRAC       = 4           # V in code LSBs, so 2^-18 V
VOLT_BITS       = 24          # signed V accumulator, V less 1.20 V
INTERCEPT_FRAC  = 2           # intercept less 1.20 V in code LSBs, so 2^-16 V
SLOPE_FRAC      = 2           # slope in code LSBs per unit M
CURVE_FRAC      = 2           # curvature in code LSBs per unit M squared
R1_SLOPE_FRAC   = 12          # R1 line slope per volt
R2_SLOPE_FRAC   = 10          # slope of R2 against R1 along a node curve
RESIDUAL_BITS   = 21          # R1 less the R1 line, signed
GAP_BITS        = 26          # R2 less a node curve, signed
SHARE_FRAC      = 12          # share of the upper bin in the interpolation
SHARE_BITS      = SHARE_FRAC + 1

INTERCEPT_SHIFT = VOLT_FRAC - INTERCEPT_FRAC
VOLT_SHIFT      = SLOPE_FRAC + M_FRAC - VOLT_FRAC
CURVE_SHIFT     = CURVE_FRAC + M_FRAC - VOLT_FRAC
R1_SHIFT        = R1_SLOPE_FRAC + CODE_FRAC + VOLT_FRAC - RATIO_FRAC
R2_SHIFT        = R2_SLOPE_FRAC

# Status bits, valid with done
STATUS_CALIBRATION = 1        # offset or coordinate held at a limit
STATUS_CODE        = 2        # conversion code held to 1 or 32767
STATUS_TIMEOUT     = 4        # a ring never started or stopped

FIELDS = ("slope", "curve", "intercept", "r1_ref", "r1_per_volt", "r2_ref", "r2_per_r1")
# Every actual value is a multiplier operand or is added to one, so each
# field must fit the operand width, signed.
FIELD_BITS = {name: (OPERAND_BITS, True) for name in FIELDS}
# Fields blended between two nodes in a conversion
BLENDED = ("slope", "curve", "intercept", "r1_ref", "r1_per_volt")


class ArithError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

@dataclass
class Tables:
    """Actual table values, each field a list indexed by 16 * node + temperature.

    Nodes 0 to 7 lie in order along the cross coordinate of the calibration;
    node index less NODE_BIAS is the coordinate, with ss, tt and ff at 0, 2
    and 4. r2_per_r1 is the slope of R2 against R1 from a bin to the next.
    The package stores each field as unsigned words above a base
    (field_storage).
    """
    slope: list
    curve: list
    intercept: list
    r1_ref: list
    r1_per_volt: list
    r2_ref: list
    r2_per_r1: list

    def __post_init__(self):
        for name in FIELDS:
            values = getattr(self, name)
            if len(values) != NODES * TEMP_BINS:
                raise ArithError(f"table {name} has {len(values)} entries, {NODES * TEMP_BINS} expected")
            bits, signed = FIELD_BITS[name]
            low, high = field_range(bits, signed)
            for index, value in enumerate(values):
                if not isinstance(value, int) or not low <= value <= high:
                    raise ArithError(f"table {name}[{index}] = {value} does not fit {bits} bits")


def field_range(bits, signed):
    if signed:
        return -(1 << (bits - 1)), (1 << (bits - 1)) - 1
    return 0, (1 << bits) - 1


def table_index(node, temperature):
    return node * TEMP_BINS + temperature


def field_storage(values):
    """Base and width of a field's stored words: the smallest value, and the bits of the span, 1 at least."""
    base = min(values)
    return base, max(1, (max(values) - base).bit_length())


# Constants that the package declares and the arithmetic shares, in the
# package's order
PACKAGE_CONSTANTS = (
    ("CODE_BITS",      CODE_BITS),
    ("CODE_REF",       CODE_REF),
    ("COUNT_BITS",     COUNT_BITS),
    ("NODE_BITS",      NODE_BITS),
    ("NODES",          NODES),
    ("NODE_BIAS",      NODE_BIAS),
    ("FRACTION_BITS",  FRACTION_BITS),
    ("POSITION_W",     POSITION_BITS),
    ("POSITION_MAX",   POSITION_MAX),
    ("OFFSET_BITS",    OFFSET_BITS),
    ("OFFSET_SHIFT",   OFFSET_SHIFT),
    ("TEMP_BINS",      TEMP_BINS),
    ("INDEX_W",        INDEX_BITS),
    ("RATIO_FRAC",     RATIO_FRAC),
    ("RATIO_BITS",     RATIO_BITS),
    ("M_FRAC",         M_FRAC),
    ("QUOTIENT_BITS",  QUOTIENT_BITS),
    ("OPERAND_BITS",   OPERAND_BITS),
    ("VOLT_FRAC",      VOLT_FRAC),
    ("VOLT_BITS",      VOLT_BITS),
    ("INTERCEPT_FRAC", INTERCEPT_FRAC),
    ("SLOPE_FRAC",     SLOPE_FRAC),
    ("CURVE_FRAC",     CURVE_FRAC),
    ("R1_SLOPE_FRAC",  R1_SLOPE_FRAC),
    ("R2_SLOPE_FRAC",  R2_SLOPE_FRAC),
    ("RESIDUAL_BITS",  RESIDUAL_BITS),
    ("GAP_BITS",       GAP_BITS),
    ("SHARE_FRAC",     SHARE_FRAC),
    ("SHARE_BITS",     SHARE_BITS),
    ("VOLT_SHIFT",     VOLT_SHIFT),
    ("CURVE_SHIFT",    CURVE_SHIFT),
    ("R1_SHIFT",       R1_SHIFT),
    ("R2_SHIFT",       R2_SHIFT),
)


def storage_names(name):
    """Package names of a field's width and base, such as SLOPE_BITS and SLOPE_BASE."""
    return f"{name.upper()}_BITS", f"{name.upper()}_BASE"


_ENTRY = re.compile(r"^\s*7'd(\d+)\s*:\s*rm_(\w+)\s*=\s*(\d+)'d(\d+)\s*;\s*$")
_LOCAL = re.compile(r"^\s*localparam\s+int\s+(\w+)\s*=\s*(-?\d+)\s*;\s*$")


def load_package(path):
    """Actual table values read back from the generated rtl/rm_tables_pkg.sv.

    Each entry is an unsigned word of its field's width, and the actual
    value is the field's base plus the word.
    """
    text = Path(path).read_text()
    found = {name: {} for name in FIELDS}
    settings = {}
    for line in text.splitlines():
        local = _LOCAL.match(line)
        if local:
            if local.group(1) in settings:
                raise ArithError(f"{path} sets {local.group(1)} twice")
            settings[local.group(1)] = int(local.group(2))
            continue
        match = _ENTRY.match(line)
        if not match:
            continue
        index, name, width, word = (match.group(1), match.group(2), int(match.group(3)), int(match.group(4)))
        if name not in found:
            raise ArithError(f"unknown table field rm_{name} in {path}")
        if int(index) in found[name]:
            raise ArithError(f"rm_{name} entry {index} given twice in {path}")
        found[name][int(index)] = (width, word)

    for name, value in PACKAGE_CONSTANTS:
        if name not in settings:
            raise ArithError(f"{path} does not set {name}")
        if settings[name] != value:
            raise ArithError(f"{path} sets {name} = {settings[name]}, the arithmetic has {value}")

    entries = NODES * TEMP_BINS
    fields = {}
    for name in FIELDS:
        bits_name, base_name = storage_names(name)
        for setting in (bits_name, base_name):
            if setting not in settings:
                raise ArithError(f"{path} does not set {setting}")
        bits, base = settings[bits_name], settings[base_name]
        if not 1 <= bits <= OPERAND_BITS:
            raise ArithError(f"{path} sets {bits_name} = {bits}, 1 to {OPERAND_BITS} expected")
        missing = [index for index in range(entries) if index not in found[name]]
        if missing:
            raise ArithError(f"rm_{name} lacks entries {missing[:4]} in {path}")
        values = []
        for index in range(entries):
            width, word = found[name][index]
            if width != bits:
                raise ArithError(f"rm_{name} entry {index} is {width} bits, {bits_name} = {bits}")
            if word >> bits:
                raise ArithError(f"rm_{name} entry {index} = {word} does not fit {bits} bits")
            values.append(base + word)
        fields[name] = values
    return Tables(**fields)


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

    A magnitude of 2 or more, or C1 = 0, saturates to the largest quotient.
    """
    difference = c1 - c2
    magnitude = abs(difference)
    if magnitude >= c1 << (QUOTIENT_BITS - M_FRAC):
        quotient = (1 << QUOTIENT_BITS) - 1
    else:
        quotient = (magnitude << M_FRAC) // c1
    return -quotient if difference < 0 else quotient


def m_square(m):
    """M squared with M_FRAC fraction bits, held to the largest quotient."""
    return min((m * m) >> M_FRAC, (1 << QUOTIENT_BITS) - 1)


def divide(dividend, divisor, frac, bits):
    """Unsigned quotient of rm_divider: frac fraction bits, all ones when it would not fit."""
    if dividend >> (bits - frac) >= divisor:
        return (1 << bits) - 1
    return (dividend << frac) // divisor


def round_code(volt):
    """Raw code of V less 1.20 V, rounded to the nearest code LSB, a half rounding up."""
    return CODE_REF + ((volt + (1 << (VOLT_FRAC - 1))) >> VOLT_FRAC)


def to_unsigned(value, bits):
    return value & ((1 << bits) - 1)


def from_unsigned(value, bits):
    return value - (1 << bits) if value >= 1 << (bits - 1) else value


# ----------------------------------------------------------------------------
# Process coordinate
# ----------------------------------------------------------------------------
# A position is the coordinate in quarters of a node, offset-binary:
# position >> 2 is the lower node and position & 3 the fraction towards the
# next. Positions past node 7 are held to node 7.

def limit_position(position):
    """The registered position, held to node 7 with no fraction."""
    return min(position, POSITION_MAX)


def nodes_of(position):
    """Lower node, upper node and fraction in quarters."""
    position = limit_position(position)
    node = position >> FRACTION_BITS
    return node, min(node + 1, NODES - 1), position & ((1 << FRACTION_BITS) - 1)


def blend(low, high, fraction):
    """low plus fraction quarters of the step to high, by shifts and adds.

    The same on stored words as on actual values, since a common base
    cancels in the step.
    """
    return low + (((high - low) * fraction) >> FRACTION_BITS)


def blended_entry(tables, position, temperature):
    """Conversion fields of one temperature bin, blended between the two nodes."""
    low, high, fraction = nodes_of(position)
    index_low = table_index(low, temperature)
    index_high = table_index(high, temperature)
    return {name: blend(getattr(tables, name)[index_low], getattr(tables, name)[index_high], fraction)
            for name in BLENDED}


def node_segment(tables, node, r1):
    """Bin k of the node curve's segment k to k + 1 that holds R1, by a 4-step search.

    The node's R1 rises with the bin. Below bin 0 the first segment is taken
    and past bin 15 the last.
    """
    segment = 0
    for step in (8, 4, 2, 1):
        trial = segment + step
        if trial <= TEMP_BINS - 2 and tables.r1_ref[table_index(node, trial)] <= r1:
            segment = trial
    return segment


def node_gap(tables, node, r1, r2):
    """R2 less the node curve's R2 at the same R1 (the cross distance), RATIO_FRAC fraction bits."""
    index = table_index(node, node_segment(tables, node, r1))
    along = clamp_operand(r1 - tables.r1_ref[index])
    return r2 - tables.r2_ref[index] - ((tables.r2_per_r1[index] * along) >> R2_SHIFT)


def quarters(upper, span):
    """Quarters of a node from the lower node: round(4 * upper / span) for 0 < upper <= span.

    Compares 8 * upper with 1, 3, 5 and 7 times span, shifts and adds only.
    """
    eight = upper << 3
    return sum(1 for odd in (span, (span << 1) + span, (span << 2) + span, (span << 3) - span)
               if eight >= odd)


def calibration_position(tables, r1, r2):
    """Position of the measured point along the nodes, and whether it lies past an end node.

    The gap falls from node to node. The first node whose gap is zero or
    negative and the node before it bracket the point, and the fraction is
    the share of the gap, rounded to a quarter (a half rounds up).
    """
    previous = None
    for node in range(NODES):
        gap = node_gap(tables, node, r1, r2)
        if gap <= 0:
            if previous is None:
                return 0, gap < 0
            return ((node - 1) << FRACTION_BITS) + quarters(previous, previous - gap), False
        previous = gap
    return POSITION_MAX, True


def rounded_coordinate(position):
    """Nearest whole coordinate of a position, a half rounding up; ss, tt and ff are 0, 2 and 4."""
    return ((position + (1 << (FRACTION_BITS - 1))) >> FRACTION_BITS) - NODE_BIAS


# ----------------------------------------------------------------------------
# Temperature bins
# ----------------------------------------------------------------------------
# V is the voltage less 1.20 V with VOLT_FRAC fraction bits below a code LSB.

def entry_voltage(entry, m, square):
    """V of one bin: intercept, slope times M and curvature times M squared, each product shifted alone."""
    return ((entry["intercept"] << INTERCEPT_SHIFT) + ((entry["slope"] * m) >> VOLT_SHIFT)
            + ((entry["curve"] * square) >> CURVE_SHIFT))


def entry_r1(entry, volt):
    """R1 line of one bin at V."""
    return entry["r1_ref"] + ((entry["r1_per_volt"] * clamp_operand(volt)) >> R1_SHIFT)


def probe(tables, position, temperature, r1, m, square):
    """V of one bin and the R1 residual there, R1 less the bin's R1 line at V."""
    entry = blended_entry(tables, position, temperature)
    volt = entry_voltage(entry, m, square)
    return volt, r1 - entry_r1(entry, volt)


def temperature_bin(tables, position, r1, m):
    """Lower bin and voltage, interpolated between the two bins whose R1 residual changes sign.

    The residual falls with the bin, and a binary search of four probes
    (8, 4, 2 and 1 bins) finds the last bin k whose residual is positive.
    k and k + 1 are interpolated at the residual's zero. Bin 0 is taken
    alone when its residual is zero or negative, and bin 15 when its
    residual is positive. A residual that does not fall with the bin may
    stop the search at another sign change than the first.
    """
    square = m_square(m)
    lower = 0
    for step in (8, 4, 2, 1):
        trial = lower + step
        if trial <= TEMP_BINS - 1 and probe(tables, position, trial, r1, m, square)[1] > 0:
            lower = trial
    low_volt, low_error = probe(tables, position, lower, r1, m, square)
    if low_error <= 0 or lower == TEMP_BINS - 1:
        return lower, low_volt

    # k + 1 failed its trial in the search, so its residual is zero or negative.
    high_volt, high_error = probe(tables, position, lower + 1, r1, m, square)
    share = divide(low_error, low_error - high_error, SHARE_FRAC, SHARE_BITS)
    delta = clamp_operand(high_volt - low_volt)
    return lower, low_volt + ((delta * share) >> SHARE_FRAC)


# ----------------------------------------------------------------------------
# Conversion
# ----------------------------------------------------------------------------

@dataclass
class Result:
    code: int
    status: int
    m: int
    position: int
    temperature: int
    volt: int                 # V less 1.20 V, 2^-18 V
    raw: int


def offset_steps(raw):
    """Offset of a calibration in steps of 16 LSBs, rounded, and whether it was held."""
    low, high = field_range(OFFSET_BITS, True)
    steps = (CODE_REF - raw + (1 << (OFFSET_SHIFT - 1))) >> OFFSET_SHIFT
    return saturate(steps, low, high), not low <= steps <= high


def evaluate(tables, c1, c2, window, cal, proc_code, offset):
    """Every intermediate of one conversion or calibration.

    proc_code is the 5-bit position input and offset the signed 10-bit input
    value in steps of 16 LSBs.
    """
    if not 0 <= c1 < 1 << COUNT_BITS or not 0 <= c2 < 1 << COUNT_BITS:
        raise ArithError(f"counts {c1}, {c2} do not fit {COUNT_BITS} bits")
    if not 0 <= proc_code < 1 << POSITION_BITS:
        raise ArithError(f"process position {proc_code} does not fit {POSITION_BITS} bits")
    offset_low, offset_high = field_range(OFFSET_BITS, True)
    if not offset_low <= offset <= offset_high:
        raise ArithError(f"offset {offset} does not fit {OFFSET_BITS} bits")

    r1 = ratio(c1, window)
    r2 = ratio(c2, window)
    m = m_value(c1, c2)
    if cal:
        position, outside = calibration_position(tables, r1, r2)
    else:
        position, outside = limit_position(proc_code), False
    temperature, volt = temperature_bin(tables, position, r1, m)
    raw = round_code(volt)

    if cal:
        steps, held = offset_steps(raw)
        code = (position << OFFSET_BITS) | to_unsigned(steps, OFFSET_BITS)
        status = STATUS_CALIBRATION if held or outside else 0
    else:
        shifted = raw + (offset << OFFSET_SHIFT)
        code = saturate(shifted, CODE_MIN, CODE_MAX)
        status = STATUS_CODE if code != shifted else 0
    return Result(code, status, m, position, temperature, volt, raw)


def convert(tables, c1, c2, window, cal, proc_code, offset):
    """Output code of railmeter_ctrl for captured counts C1 and C2."""
    return evaluate(tables, c1, c2, window, cal, proc_code, offset).code


def timeout_result():
    """Outputs after a conversion whose rings never started or stopped."""
    return Result(TIMEOUT_CODE, STATUS_TIMEOUT, 0, 0, 0, 0, 0)


def split_calibration(code):
    """Position and signed offset steps held in a calibration result, the inputs of later conversions."""
    return code >> OFFSET_BITS, from_unsigned(code & ((1 << OFFSET_BITS) - 1), OFFSET_BITS)
