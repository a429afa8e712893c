# ============================================================================
# wholecircuit.py    figures of the whole-circuit decks
# ============================================================================

import re
from pathlib import Path

CODE_BITS     = 15
LSB_PER_V     = 1 << 14
OFFSET_BITS   = 10
OFFSET_SHIFT  = 4             # one offset step is 16 code LSBs
FRACTION_BITS = 2
NODE_BIAS     = 2             # node index less the coordinate

_MEASURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)")
_PARAM   = re.compile(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.I)

CYCLE_NAMES = ("cycles_fast_conversion", "cycles_fine_conversion",
               "cycles_fast_calibration", "cycles_fine_calibration")


class MeasureError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# ngspice log
# ----------------------------------------------------------------------------

def parse_measures(text, names):
    """Values of the named .meas results in an ngspice log."""
    found = {}
    for line in text.splitlines():
        match = _MEASURE.match(line)
        if match and match.group(1).lower() in names:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError as error:
                raise MeasureError(f"unreadable value in '{line.strip()}'") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError("measures missing from the log: " + ", ".join(missing))
    return found


# ----------------------------------------------------------------------------
# Controller cycle counts
# ----------------------------------------------------------------------------
# benches/ctrl_cycles.inc holds the worst-case clk cycles from the clk edge
# after enable rises to the edge that raises done, as ngspice .param lines.

def read_cycles(path, names=CYCLE_NAMES):
    """Cycle counts by name from the .param lines of a cycle file; each named count must be there."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"cycle counts {path} not found; `make cycles` writes them")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = _PARAM.match(line)
        if not match:
            continue
        name, value = match[1].lower(), match[2]
        if not value.isdigit() or int(value) < 1:
            raise MeasureError(f"{path} line {number}: {name} = {value} is not a positive whole number of cycles")
        if name in found:
            raise MeasureError(f"{path} line {number} sets {name} a second time")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")
    return found


# ----------------------------------------------------------------------------
# Output bus
# ----------------------------------------------------------------------------

def bits_to_code(volts, supply):
    """Code from bit voltages given least significant bit first."""
    if len(volts) != CODE_BITS:
        raise MeasureError(f"{len(volts)} code bits, {CODE_BITS} expected")
    code = 0
    for index, volt in enumerate(volts):
        # A bit between 30 and 70 % of the rail is no logic level, so the
        # read is refused rather than rounded.
        if 0.3 * supply < volt < 0.7 * supply:
            raise MeasureError(f"code bit {index} at {volt:.3f} V is no logic level")
        if volt >= 0.7 * supply:
            code |= 1 << index
    return code


def split_calibration(code):
    """Process position (coordinate in quarters, offset-binary) and offset steps returned by a calibration."""
    position = code >> OFFSET_BITS
    offset = code & ((1 << OFFSET_BITS) - 1)
    if offset >= 1 << (OFFSET_BITS - 1):
        offset -= 1 << OFFSET_BITS
    return position, offset


def coordinate(position):
    """Process coordinate of a position: ss 0, tt 2, ff 4."""
    return position / (1 << FRACTION_BITS) - NODE_BIAS


def offset_lsb(offset):
    """Offset steps in code LSBs."""
    return offset << OFFSET_SHIFT


# ----------------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------------

def error_mv(code, volts):
    """Error of a voltage code against the rail it measured."""
    if not 1 <= code < 1 << CODE_BITS:
        raise MeasureError(f"code {code} is a time-out or out of range")
    return (code / LSB_PER_V - volts) * 1000.0


def worst(errors):
    """Index and value of the error largest in magnitude."""
    if not errors:
        raise MeasureError("no conversion to judge")
    index = max(range(len(errors)), key=lambda k: abs(errors[k]))
    return index, errors[index]


# ----------------------------------------------------------------------------
# Window log
# ----------------------------------------------------------------------------
# One line per conversion from the d_cosim wrapper: times in ns, -1 for an
# edge that never came.

_WINDOW = re.compile(
    r"^conversion (?P<number>\d+) start (?P<start>\S+) end (?P<end>\S+) cal (?P<cal>[01]) "
    r"range (?P<range>[01]) proc (?P<proc>\d+) offset (?P<offset>-?\d+)"
    r" ref (?P<ref>(?:\S+ ){3}\S+) r1 (?P<r1>(?:\S+ ){3}\S+) r2 (?P<r2>(?:\S+ ){3}\S+)"
    r" c1 (?P<c1>\d+) c2 (?P<c2>\d+) code (?P<code>\d+)$")
EDGES = ("rise", "fall", "first", "last")


def parse_windows(text, expected):
    """Records of the window log, in order; each edge must have come."""
    records = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = _WINDOW.match(line.strip())
        if not match:
            raise MeasureError(f"window log line {number} is garbled")
        record = {name: int(match[name]) for name in ("number", "cal", "range", "proc", "offset",
                                                      "c1", "c2", "code")}
        record["start"], record["end"] = float(match["start"]), float(match["end"])
        for ring in ("ref", "r1", "r2"):
            try:
                times = [float(word) for word in match[ring].split()]
            except ValueError:
                raise MeasureError(f"window log line {number} has an unreadable {ring} time") from None
            if any(value < 0.0 for value in times):
                raise MeasureError(f"conversion {record['number']}: an edge of {ring} never came")
            record[ring] = dict(zip(EDGES, times))
        records.append(record)
    if len(records) != expected:
        raise MeasureError(f"{len(records)} conversions in the window log, {expected} expected")
    return records
