#!/usr/bin/env python3
# ============================================================================
# rm_tables.py    conversion tables of railmeter_ctrl from channel sweeps
# ============================================================================

import argparse
import csv
import hashlib
import math
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import rm_arith as arith  # noqa: E402

COLUMNS        = ("part", "vdd", "temp", "t_ref_ns", "t_r1_ns", "t_r2_ns")
# Anchor parts and their codes; every other part is a draw, placed by the
# calibration's own search.
ANCHORS        = {"ss": 0, "mid_ss": 1, "tt": 2, "mid_ff": 3, "ff": 4, "tt_res_wcs": 5, "tt_res_bcs": 6}
LOCKED         = {"ss": 0, "tt": 2, "ff": 4}
TEMP_LOW       = -30.0
TEMP_HIGH      = 115.0
TEMP_STEP      = (TEMP_HIGH - TEMP_LOW) / arith.TEMP_BINS
RANGE_LOW      = 0.0
RANGE_HIGH     = 85.0
VOLT_REF       = arith.CODE_REF / (1 << arith.CODE_FRAC)
GRID_TOLERANCE = 1e-6
PLACE_ROUNDS   = 4

# The search weighs the distances along and across the code curves alike.
# Weighing the cross term eight times sent mismatch samples of the fast
# corner, trimmed at 60 to 85 C, to code 3 and a fine error of 43 mV
# (design note on the fine error under mismatch).
R1_WEIGHT      = 0
CROSS_WEIGHT   = 0


class TableError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Sweep input
# ----------------------------------------------------------------------------

@dataclass
class Part:
    """Ratios R1 and R2 of one process point on a full supply by temperature grid."""
    name: str
    vdds: list
    temps: list
    r1: dict
    r2: dict
    synthetic: bool


def read_sweeps(paths):
    """Parts by name from CSV files; lines starting with # are comments.

    The part column may also be called corner, as in the corner sweeps.
    """
    points = {}
    synthetic = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise TableError(f"sweep file {path} not found")
        lines = path.read_text().splitlines()
        comments = [line for line in lines if line.lstrip().startswith("#")]
        rows = [line for line in lines if line.strip() and not line.lstrip().startswith("#")]
        reader = csv.DictReader(rows)
        names = list(reader.fieldnames or [])
        key_column = "part" if "part" in names else "corner"
        if any(name not in names for name in (key_column,) + COLUMNS[1:]):
            raise TableError(f"{path} lacks columns {', '.join(COLUMNS)}")
        for number, row in enumerate(reader, start=2):
            try:
                part = row[key_column].strip()
                vdd, temp, t_ref, t_r1, t_r2 = (float(row[name]) for name in COLUMNS[1:])
            except (TypeError, ValueError, AttributeError) as error:
                raise TableError(f"{path} row {number} is not readable: {row}") from error
            if not part:
                raise TableError(f"{path} row {number} names no part")
            if not all(math.isfinite(value) for value in (vdd, temp, t_ref, t_r1, t_r2)):
                raise TableError(f"{path} row {number} holds a value that is not finite")
            if min(t_ref, t_r1, t_r2) <= 0.0:
                raise TableError(f"{path} row {number} holds a period that is not positive")
            key = (round(vdd, 6), round(temp, 6))
            part_points = points.setdefault(part, {})
            if key in part_points:
                raise TableError(f"{path} repeats part {part} at {vdd} V, {temp} C")
            part_points[key] = (t_ref / t_r1, t_ref / t_r2)
            synthetic[part] = synthetic.get(part, False) or any(
                "synthetic" in line.lower() for line in comments)
    missing = [name for name in ANCHORS if name not in points]
    if missing:
        raise TableError("no sweep for anchor part " + ", ".join(missing))
    return {name: grid_part(name, points[name], synthetic[name]) for name in sorted(points)}


def grid_part(name, points, synthetic):
    vdds = sorted({vdd for vdd, _ in points})
    temps = sorted({temp for _, temp in points})
    for vdd in vdds:
        for temp in temps:
            if (vdd, temp) not in points:
                raise TableError(f"part {name} lacks the point {vdd} V, {temp} C")
    if len(vdds) < 3:
        raise TableError(f"part {name} has {len(vdds)} supply points, 3 at least needed")
    if len(temps) < 2:
        raise TableError(f"part {name} has {len(temps)} temperature points, 2 at least needed")
    if not vdds[0] <= VOLT_REF <= vdds[-1]:
        raise TableError(f"part {name} supply grid does not span {VOLT_REF:.4f} V")
    if temps[0] > RANGE_LOW + GRID_TOLERANCE or temps[-1] < RANGE_HIGH - GRID_TOLERANCE:
        raise TableError(f"part {name} temperature grid does not span 0 to 85 C")
    r1 = {key: value[0] for key, value in points.items()}
    r2 = {key: value[1] for key, value in points.items()}
    return Part(name, vdds, temps, r1, r2, synthetic)


# ----------------------------------------------------------------------------
# Numerics
# ----------------------------------------------------------------------------

def interpolate(xs, ys, x):
    """Straight-line interpolation on a sorted grid; no extrapolation."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise TableError("interpolation needs two points at least")
    if x < xs[0] - GRID_TOLERANCE or x > xs[-1] + GRID_TOLERANCE:
        raise TableError(f"{x} lies outside the grid {xs[0]} to {xs[-1]}")
    return extend(xs, ys, x)


def extend(xs, ys, x):
    """Straight-line interpolation, continued past each end by its last segment."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise TableError("interpolation needs two points at least")
    low = 0
    while low < len(xs) - 2 and x > xs[low + 1] + GRID_TOLERANCE:
        low += 1
    x0, x1 = xs[low], xs[low + 1]
    share = (x - x0) / (x1 - x0)
    return ys[low] + share * (ys[low + 1] - ys[low])


def fit_line(xs, ys):
    """Least-squares slope and intercept of y against x."""
    count = len(xs)
    if count != len(ys) or count < 2:
        raise TableError("a line fit needs two points at least")
    mean_x = sum(xs) / count
    mean_y = sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread <= 0.0:
        raise TableError("a line fit needs two distinct abscissae")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return slope, mean_y - slope * mean_x


def worst_residual(residuals):
    """Key and value of the residual largest in magnitude."""
    if not residuals:
        raise TableError("no fit residual to judge")
    key = max(residuals, key=lambda item: abs(residuals[item]))
    return key, residuals[key]


def temperature_centres():
    return [TEMP_LOW + (index + 0.5) * TEMP_STEP for index in range(arith.TEMP_BINS)]


# ----------------------------------------------------------------------------
# Codes
# ----------------------------------------------------------------------------
# A code's column at one temperature is the mean R1 and R2 of its member
# parts against supply. Temperatures outside a part's grid continue its end
# segments, so the bins past 0 and 85 C are a regression over the members.

def part_column(part, vdds, temp):
    r1 = [extend(part.temps, [part.r1[(vdd, t)] for t in part.temps], temp) for vdd in vdds]
    r2 = [extend(part.temps, [part.r2[(vdd, t)] for t in part.temps], temp) for vdd in vdds]
    return r1, r2


def code_columns(parts, members, vdds):
    """Mean R1 and R2 against supply at each temperature-bin centre."""
    columns = []
    for centre in temperature_centres():
        sums_r1 = [0.0] * len(vdds)
        sums_r2 = [0.0] * len(vdds)
        for name in members:
            r1, r2 = part_column(parts[name], vdds, centre)
            sums_r1 = [a + b for a, b in zip(sums_r1, r1)]
            sums_r2 = [a + b for a, b in zip(sums_r2, r2)]
        columns.append(([value / len(members) for value in sums_r1],
                        [value / len(members) for value in sums_r2]))
    return columns


def curve_tilt(fits, codes):
    """Median slope of R2 against R1 along the code curves within 0 to 85 C, in TILT_FRAC steps."""
    centres = temperature_centres()
    inside = [t for t in range(arith.TEMP_BINS - 1) if RANGE_LOW <= centres[t] and centres[t + 1] <= RANGE_HIGH]
    slopes = sorted((fits[(code, t + 1)].r2_ref - fits[(code, t)].r2_ref)
                    / (fits[(code, t + 1)].r1_ref - fits[(code, t)].r1_ref)
                    for code in codes for t in inside)
    if not slopes:
        raise TableError("no curve segment to take the tilt from")
    tilt = round(slopes[len(slopes) // 2] * (1 << arith.TILT_FRAC))
    return max(0, min((1 << arith.TILT_FRAC) - 1, tilt))


def calibration_code(fits, codes, r1, r2, tilt):
    """Code and distance that the calibration's L1 search picks for float ratios at 1.20 V."""
    best = None
    share = tilt / (1 << arith.TILT_FRAC)
    for process in codes:
        for temperature in range(arith.TEMP_BINS):
            fit = fits[(process, temperature)]
            across = (r2 - share * r1) - (fit.r2_ref - share * fit.r1_ref)
            distance = (abs(r1 - fit.r1_ref) * (1 << R1_WEIGHT)
                        + abs(across) * (1 << CROSS_WEIGHT))
            if best is None or distance < best[0]:
                best = (distance, process)
    return best[1], best[0]


def place_draws(parts, fits, codes, tilt):
    """Code of each draw, the one of the given codes that its calibrations at 1.20 V
    pick most often, and its summed search distance."""
    placed = {}
    distances = {}
    for name, part in parts.items():
        if name in ANCHORS:
            continue
        votes = {code: 0 for code in codes}
        distances[name] = 0.0
        for temp in part.temps:
            r1 = interpolate(part.vdds, [part.r1[(vdd, temp)] for vdd in part.vdds], VOLT_REF)
            r2 = interpolate(part.vdds, [part.r2[(vdd, temp)] for vdd in part.vdds], VOLT_REF)
            code, distance = calibration_code(fits, codes, r1, r2, tilt)
            votes[code] += 1
            distances[name] += distance
        placed[name] = max(codes, key=lambda code: (votes[code], -abs(code - ANCHORS["tt"])))
    return placed, distances


def common_vdds(parts):
    vdds = parts[next(iter(ANCHORS))].vdds
    for name, part in parts.items():
        if len(part.vdds) != len(vdds) or any(abs(a - b) > GRID_TOLERANCE for a, b in zip(part.vdds, vdds)):
            raise TableError(f"part {name} supply grid differs from the anchors'")
    return vdds


@dataclass
class BinFit:
    slope: float          # V per unit M
    curve: float          # V per unit M squared
    intercept: float      # V
    r1_ref: float
    r1_per_volt: float
    r2_ref: float
    volt_residual: float  # V, largest in magnitude
    r1_residual: float


def fit_parabola(xs, ys):
    """Least-squares curvature, slope and intercept of y against x; a line for fewer than four points."""
    if len(xs) < 4:
        slope, intercept = fit_line(xs, ys)
        return 0.0, slope, intercept
    mean = sum(xs) / len(xs)
    us = [x - mean for x in xs]
    sums = [sum(u ** power for u in us) for power in range(5)]
    moments = [sum(y * u ** power for u, y in zip(us, ys)) for power in range(3)]
    matrix = [[sums[0], sums[1], sums[2]], [sums[1], sums[2], sums[3]], [sums[2], sums[3], sums[4]]]
    a0, a1, a2 = solve3(matrix, moments)
    # Back from u = x - mean to x.
    return a2, a1 - 2.0 * a2 * mean, a0 - a1 * mean + a2 * mean * mean


def solve3(matrix, vector):
    """Solution of a 3 by 3 linear system by Cramer's rule."""
    def det(m):
        return (m[0][0] * (m[1][1] * m[2][2] - m[1][2] * m[2][1])
                - m[0][1] * (m[1][0] * m[2][2] - m[1][2] * m[2][0])
                + m[0][2] * (m[1][0] * m[2][1] - m[1][1] * m[2][0]))
    whole = det(matrix)
    if abs(whole) < 1e-30:
        raise TableError("a parabola fit needs three distinct abscissae")
    answer = []
    for column in range(3):
        replaced = [[vector[row] if col == column else matrix[row][col] for col in range(3)] for row in range(3)]
        answer.append(det(replaced) / whole)
    return answer


def fit_bin(vdds, r1, r2):
    m = [(a - b) / a for a, b in zip(r1, r2)]
    curve, slope, intercept = fit_parabola(m, vdds)
    volt_residuals = {index: vdd - (curve * value * value + slope * value + intercept)
                      for index, (value, vdd) in enumerate(zip(m, vdds))}
    r1_per_volt, r1_zero = fit_line(vdds, r1)
    r1_residuals = {index: value - (r1_per_volt * vdd + r1_zero)
                    for index, (value, vdd) in enumerate(zip(r1, vdds))}
    return BinFit(
        slope=slope,
        curve=curve,
        intercept=intercept,
        r1_ref=r1_per_volt * VOLT_REF + r1_zero,
        r1_per_volt=r1_per_volt,
        r2_ref=interpolate(vdds, r2, VOLT_REF),
        volt_residual=worst_residual(volt_residuals)[1],
        r1_residual=worst_residual(r1_residuals)[1])


def fit_codes(parts, membership, vdds):
    fits = {}
    for code, members in membership.items():
        for temperature, (r1, r2) in enumerate(code_columns(parts, members, vdds)):
            fits[(code, temperature)] = fit_bin(vdds, r1, r2)
    return fits


def fit_all(parts, alone=(), free_code=False):
    """Bin fits of every code in use and the code of every part.

    Anchors named in alone keep codes of their own that no draw joins. With
    free_code, code 7 starts from the draw farthest from its code after the
    first placement, and takes the draws nearer to it from then on.
    """
    vdds = common_vdds(parts)
    codes = [code for name, code in ANCHORS.items() if name not in alone]
    membership = {code: [name] for name, code in ANCHORS.items()}
    fits = fit_codes(parts, membership, vdds)
    placed = {}
    seed = None
    for _ in range(PLACE_ROUNDS):
        placed, distances = place_draws(parts, fits, codes, curve_tilt(fits, codes))
        if free_code and seed is None and distances:
            seed = max(sorted(distances), key=lambda name: distances[name])
            codes.append(len(ANCHORS))
        if seed is not None:
            placed[seed] = len(ANCHORS)
        membership = {code: [name] for name, code in ANCHORS.items()}
        if seed is not None:
            membership[len(ANCHORS)] = []
        for name, code in sorted(placed.items()):
            membership[code].append(name)
        fits = fit_codes(parts, membership, vdds)
    codes_of = dict(ANCHORS, **placed)
    return fits, codes_of


# ----------------------------------------------------------------------------
# Quantisation
# ----------------------------------------------------------------------------

SCALES = {
    "slope":       (1 << (arith.CODE_FRAC + arith.SLOPE_FRAC)),
    "curve":       (1 << (arith.CODE_FRAC + arith.CURVE_FRAC)),
    "intercept":   (1 << (arith.CODE_FRAC + arith.VOLT_FRAC)),
    "r1_ref":      (1 << arith.RATIO_FRAC),
    "r1_per_volt": (1 << arith.R1_SLOPE_FRAC),
    "r2_ref":      (1 << arith.RATIO_FRAC),
}


def quantise(name, value):
    bits, signed = arith.FIELD_BITS[name]
    scaled = math.floor(value * SCALES[name] + 0.5)
    # The most negative value is kept out so that every entry is written as a
    # plain negated literal.
    low, high = arith.field_range(bits, signed)
    low = low + 1 if signed else low
    if not low <= scaled <= high:
        raise TableError(f"{name} {value:.6g} does not fit {bits} bits at this scale")
    return scaled


def quantise_all(fits, codes=len(ANCHORS)):
    """Integer tables; codes past those in use repeat the last code in use."""
    tilt = curve_tilt(fits, range(codes))
    fields = {name: [] for name in arith.FIELDS}
    for process in range(arith.PROC_BINS):
        for temperature in range(arith.TEMP_BINS):
            fit = fits[(min(process, codes - 1), temperature)]
            for name in arith.FIELDS:
                fields[name].append(quantise(name, getattr(fit, name)))
    return arith.Tables(**fields, codes=codes, r1_weight=R1_WEIGHT, cross_weight=CROSS_WEIGHT, tilt=tilt)


GUARD_STEP = 1.0


def misplaced(parts, tables, names):
    """(part, temperature, code) of every 1 C step from 0 to 85 C at which an
    anchor's 1.20 V calibration, on ratios interpolated in temperature,
    misses its code."""
    found = []
    for name in names:
        part = parts[name]
        for step in range(int((RANGE_HIGH - RANGE_LOW) / GUARD_STEP) + 1):
            temp = RANGE_LOW + step * GUARD_STEP
            r1, r2 = (interpolate(part.temps, [interpolate(part.vdds, [values[(vdd, t)] for vdd in part.vdds],
                                                           VOLT_REF) for t in part.temps], temp)
                      for values in (part.r1, part.r2))
            code = arith.process_bin(tables, round(r1 * SCALES["r1_ref"]), round(r2 * SCALES["r2_ref"]))
            if code != ANCHORS[name]:
                found.append((name, temp, code))
    return found


def locked_codes(parts, tables):
    """Messages for ss, tt or ff calibrating to a code other than its own at 0 or 85 C."""
    return [f"{name} calibrates to code {code} at {temp:g} C, {ANCHORS[name]} expected"
            for name, temp, code in misplaced(parts, tables, LOCKED) if temp in (RANGE_LOW, RANGE_HIGH)]


# ----------------------------------------------------------------------------
# Package
# ----------------------------------------------------------------------------

RULE = "// " + "=" * 76
SECTION = "  // " + "-" * 73

FUNCTIONS = (
    ("slope",       "logic signed [SLOPE_W-1:0]",     "slope of V against M"),
    ("curve",       "logic signed [CURVE_W-1:0]",     "curvature of V against M"),
    ("intercept",   "logic signed [INTERCEPT_W-1:0]", "V at M equal to zero"),
    ("r1_ref",      "logic [RATIO_REF_W-1:0]",        "R1 line at 1.20 V"),
    ("r1_per_volt", "logic signed [R1_SLOPE_W-1:0]",  "R1 line slope per volt"),
    ("r2_ref",      "logic [RATIO_REF_W-1:0]",        "R2 at 1.20 V"),
)


def parameters(tables):
    return (
        ("PROC_BINS",     arith.PROC_BINS),
        ("TEMP_BINS",     arith.TEMP_BINS),
        ("INDEX_W",       arith.INDEX_BITS),
        ("PROC_USED",     tables.codes),
        ("R1_WEIGHT",     tables.r1_weight),
        ("CROSS_WEIGHT",  tables.cross_weight),
        ("TILT",          tables.tilt),
        ("TILT_FRAC",     arith.TILT_FRAC),
        ("CODE_REF",      arith.CODE_REF),
        ("RATIO_FRAC",    arith.RATIO_FRAC),
        ("M_FRAC",        arith.M_FRAC),
        ("QUOTIENT_W",    arith.QUOTIENT_BITS),
        ("VOLT_FRAC",     arith.VOLT_FRAC),
        ("VOLT_SHIFT",    arith.VOLT_SHIFT),
        ("CURVE_SHIFT",   arith.CURVE_SHIFT),
        ("R1_SHIFT",      arith.R1_SHIFT),
        ("OPERAND_W",     arith.OPERAND_BITS),
        ("SLOPE_W",       arith.SLOPE_BITS),
        ("CURVE_W",       arith.CURVE_BITS),
        ("INTERCEPT_W",   arith.INTERCEPT_BITS),
        ("RATIO_REF_W",   arith.RATIO_REF_BITS),
        ("R1_SLOPE_W",    arith.R1_SLOPE_BITS),
        ("DISTANCE_W",    arith.DISTANCE_BITS),
        ("SHARE_FRAC",    arith.SHARE_FRAC),
        ("SHARE_W",       arith.SHARE_BITS),
    )


def literal(name, value):
    bits, signed = arith.FIELD_BITS[name]
    if signed:
        return f"{'-' if value < 0 else ''}{bits}'sd{abs(value)}"
    return f"{bits}'d{value}"


def file_digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:16]


def package_text(tables, command, inputs, synthetic, codes_of=None):
    lines = [
        RULE,
        "// rm_tables_pkg.sv    generated tables of the conversion controller",
        "//",
        "// Generated file, do not edit. Rebuild with `make -j3 population` and `make tables`,",
        "// both with RING_NETLISTS=build/extracted when the tables are to follow the drawn rings.",
        f"// Command  {command}",
    ]
    for path in inputs:
        lines.append(f"// Input    {path}  sha256 {file_digest(path)}")
    if codes_of:
        for code in range(tables.codes):
            members = [name for name, placed in sorted(codes_of.items()) if placed == code]
            lines.append(f"// Code {code}   " + " ".join(members))
    if synthetic:
        lines.append("// The inputs are synthetic development data, not channel simulations.")
    lines += [RULE, "", "`timescale 1ns/1ps", "", "package rm_tables_pkg;", "", SECTION, "  // Formats and sizes", SECTION]
    settings = parameters(tables)
    width = max(len(name) for name, _ in settings)
    for name, value in settings:
        lines.append(f"  localparam int {name.ljust(width)} = {value};")
    entries = arith.PROC_BINS * arith.TEMP_BINS
    for name, kind, label in FUNCTIONS:
        values = getattr(tables, name)
        lines += ["", SECTION,
                  f"  // {label[0].upper() + label[1:]}, index {arith.TEMP_BINS} * process + temperature",
                  SECTION, f"  function automatic {kind} rm_{name}(input logic [INDEX_W-1:0] index);",
                  "    case (index)"]
        for index in range(entries):
            label_index = f"{arith.INDEX_BITS}'d{index}:".ljust(9)
            lines.append(f"      {label_index} rm_{name} = {literal(name, values[index])};")
        lines += [f"      default:  rm_{name} = '0;", "    endcase", "  endfunction"]
    lines += ["", "endpackage", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def summary(fits, tables, codes_of):
    volt_key, volt_worst = worst_residual({key: fit.volt_residual for key, fit in fits.items()})
    r1_key, r1_worst = worst_residual({key: fit.r1_residual for key, fit in fits.items()})
    slopes = [fit.slope for fit in fits.values()]
    counts = [sum(1 for code in codes_of.values() if code == p) for p in range(tables.codes)]
    return [
        f"worst V(M) fit residual: {volt_worst * 1000.0:+.3f} mV at code {volt_key[0]}, "
        f"temperature bin {volt_key[1]}",
        f"worst R1(V) fit residual: {r1_worst:+.5f} at code {r1_key[0]}, "
        f"temperature bin {r1_key[1]}",
        f"slope range: {min(slopes):.4f} to {max(slopes):.4f} V per unit M",
        "parts per code: " + " ".join(str(count) for count in counts),
        "R2 at 1.20 V by code, temperature bin 5: "
        + " ".join(f"{tables.r2_ref[arith.table_index(p, 5)] / SCALES['r2_ref']:.4f}"
                   for p in range(tables.codes)),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Generate rtl/rm_tables_pkg.sv")
    parser.add_argument("--out", required=True, help="package to write")
    parser.add_argument("--alone", default="", help="anchors, comma-separated, whose codes take no draw")
    parser.add_argument("--free-code", action="store_true", help="code 7 as a cluster of draws")
    parser.add_argument("sweeps", nargs="+", help="population sweep CSV files")
    args = parser.parse_args(argv)
    alone = [name for name in args.alone.split(",") if name]
    command = " ".join(["python3", "tables/rm_tables.py", "--out", args.out]
                       + ([f"--alone {args.alone}"] if alone else [])
                       + (["--free-code"] if args.free_code else []) + args.sweeps)
    try:
        parts = read_sweeps(args.sweeps)
        unknown = [name for name in alone if name not in ANCHORS]
        if unknown:
            raise TableError(f"{unknown[0]} is not an anchor part")
        # A free code 7 that takes ss, tt or ff off its locked code at 0 or
        # 85 C is dropped, and the tables are fitted again with seven codes.
        notes = []
        for free_code in ([True, False] if args.free_code else [False]):
            fits, codes_of = fit_all(parts, alone, free_code)
            tables = quantise_all(fits, max(codes_of.values()) + 1)
            problems = locked_codes(parts, tables)
            if not problems:
                break
            notes.append(f"code 7 not used: {problems[0]}")
        if problems:
            raise TableError("; ".join(problems))
    except TableError as error:
        print(f"rm_tables: {error}", file=sys.stderr)
        return 1
    synthetic = any(part.synthetic for part in parts.values())
    Path(args.out).write_text(package_text(tables, command, args.sweeps, synthetic, codes_of))
    for line in notes + summary(fits, tables, codes_of):
        print(line)
    for name in ANCHORS:
        steps = [temp for part, temp, _ in misplaced(parts, tables, [name]) if part == name]
        print(f"{name}: {len(steps)} of 86 one-degree steps calibrate to another code")
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
