# ============================================================================
# measure.py    figures from ngspice logs and ring sweeps
# ============================================================================

import math
import re

_ROW_FIELD = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")


class MeasureError(ValueError):
    """A log or table that does not hold the figure asked for."""


# ----------------------------------------------------------------------------
# Log rows
# ----------------------------------------------------------------------------

def parse_rows(text, tag, fields):
    """Rows 'TAG name=value ...' of a log, as dicts of floats; every field must be there."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        row = {}
        for word in words[1:]:
            match = _ROW_FIELD.match(word)
            if not match:
                raise MeasureError(f"garbled field {word!r} in row {line.strip()!r}")
            try:
                value = float(match[2])
            except ValueError:
                raise MeasureError(f"field {match[1]} is not a number in row {line.strip()!r}") from None
            if not math.isfinite(value):
                raise MeasureError(f"field {match[1]} is not finite in row {line.strip()!r}")
            row[match[1]] = value
        missing = [name for name in fields if name not in row]
        if missing:
            raise MeasureError(f"row {line.strip()!r} lacks {', '.join(missing)}")
        rows.append(row)
    if not rows:
        raise MeasureError(f"no {tag} rows in the log")
    return rows


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def average_period(first_edge, last_edge, periods):
    """Average period between two like edges that lie a whole number of periods apart."""
    if int(periods) != periods or periods < 1:
        raise MeasureError(f"periods must be a whole number of at least 1, not {periods}")
    span = last_edge - first_edge
    if not span > 0:
        raise MeasureError(f"last edge {last_edge} does not follow first edge {first_edge}")
    return span / periods


# ----------------------------------------------------------------------------
# Halted runs
# ----------------------------------------------------------------------------
# A ring run halts once its last measured edge has come rather than at a
# stop time long enough for the slowest corner. A halt and resume moved the
# ring edges of a ring-alone run by up to about 1e-5 of their time (design
# note on the CPU time of the benches).

def edge_wait_lines(clocks, rises, settle_ns, half, stop_ns, waits_max=40):
    """ngspice control lines that resume a halted transient until each clock has its rises.

    The transient must have been started with a halt at settle_ns. clocks
    maps a name to its net and rises a name to the rises needed past
    settle_ns. Rises are counted in the saved vectors, and the run halts
    again at the next rise of the first clock still short. A run that
    reaches stop_ns ends the loop, and its missing edge then fails the
    measurement that asks for it.
    """
    lines = ["let waits = 0", "let short = 1", "while short gt 0",
             "  let last = length(time) - 1",
             f"  let late = time[0,last-1] gt {settle_ns:g}e-9"]
    for name, net in clocks.items():
        lines += [f"  let high = v({net}) gt {half}",
                  f"  let {name}_rises = mean((high[1,last] gt high[0,last-1]) * late) * last"]
    lines.append("  let short = " + " + ".join(f"({name}_rises lt {rises[name]})" for name in clocks))
    lines += [f"  let ended = time[last] ge {stop_ns * 0.999:.4f}e-9",
              f"  if (ended gt 0) or (waits ge {waits_max})", "    break", "  end"]
    # the first clock short of rises, by nested branches
    for depth, (name, net) in enumerate(clocks.items()):
        indent = "  " * (depth + 1)
        if depth:
            lines.append("  " * depth + "else")
        lines += [f"{indent}if {name}_rises lt {rises[name]}",
                  f"{indent}  delete all", f"{indent}  stop when v({net}) < {half}", f"{indent}  resume",
                  f"{indent}  delete all", f"{indent}  stop when v({net}) > {half}", f"{indent}  resume"]
    lines += ["  " * (level + 1) + "end" for level in reversed(range(len(clocks)))]
    lines += ["  let waits = waits + 1", "end", "delete all"]
    return lines


# ----------------------------------------------------------------------------
# Straight-line fits
# ----------------------------------------------------------------------------

def line_fit(xs, ys):
    """Least-squares straight line y = slope * x + intercept."""
    if len(xs) != len(ys):
        raise MeasureError(f"{len(xs)} x values against {len(ys)} y values")
    if len(xs) < 2:
        raise MeasureError("a line needs at least two points")
    count = len(xs)
    mean_x = sum(xs) / count
    mean_y = sum(ys) / count
    sxx = sum((x - mean_x) ** 2 for x in xs)
    if sxx == 0:
        raise MeasureError("all x values are equal")
    sxy = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys))
    slope = sxy / sxx
    return slope, mean_y - slope * mean_x


def worst_deviation(xs, ys):
    """Largest distance in y of a point from the least-squares line through all of them."""
    slope, intercept = line_fit(xs, ys)
    return max(abs(y - (slope * x + intercept)) for x, y in zip(xs, ys))


def readout_linearity(vdds, readouts):
    """Slope dM/dV of a readout M against supply, and the worst fit error of V against M, in volts."""
    slope, _ = line_fit(vdds, readouts)
    return slope, worst_deviation(readouts, vdds)
