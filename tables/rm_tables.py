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
# The kit's corners pinned at coordinates 0, 2 and 4; every other part is a
# training member, placed along the coordinate by the calibration's search
# taken in real numbers on the unquantised fits (real_position).
ANCHORS        = {"ss": 0, "tt": 2, "ff": 4}
TEMP_LOW       = -30.0
TEMP_HIGH      = 115.0
TEMP_STEP      = (TEMP_HIGH - TEMP_LOW) / arith.TEMP_BINS
RANGE_LOW      = 0.0
RANGE_HIGH     = 85.0
VOLT_REF       = arith.CODE_REF / (1 << arith.CODE_FRAC)
GRID_TOLERANCE = 1e-6
PLACE_ROUNDS   = 4
PLACE_STEP     = 5.0          # C between the temperatures that place a member
GUARD_STEP     = 1.0          # C between the steps of the anchor and order checks
GUARD_WINDOWS  = (128, 1024)

# Weight of the second difference between neighbouring nodes against one
# member's misfit. It keeps a node that members reach only sparsely along
# the line of its neighbours. Members now reach past both end nodes (the
# flavour and rppd crossings of the training sweep), so the weight is low
# enough to let nodes 0, 1 and 7 follow them: at 1.0 the end nodes stayed
# near the straight line and ss_res_bcs read -12.6 mV, tt_res_bcs +32.6 mV;
# at 0.1 they read -6.6 and +28.0 mV (population arithmetic, extracted
# training sweep). Without those members, 0.1 let the two nodes past ss
# cross at high temperature.
SMOOTHING      = 0.1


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


def read_sweeps(paths, required=tuple(ANCHORS), folder_names=False):
    """Parts by name from CSV files; lines starting with # are comments.

    The part column may also be called corner, as in the corner sweeps. With
    folder_names, a file without either column is one part named after its
    folder, as the model bench writes a mismatch sample's ring table
    (vdd,temp,t_ref_ns,t_r1_ns,t_r2_ns in .../tt_sample_3/ring_table.csv).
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
        folder_part = folder_names and key_column not in names
        if any(name not in names for name in ((() if folder_part else (key_column,)) + COLUMNS[1:])):
            raise TableError(f"{path} lacks columns {', '.join(COLUMNS)}"
                             + (" (or the ring table's, without part)" if folder_names else ""))
        for number, row in enumerate(reader, start=2):
            try:
                part = path.resolve().parent.name if folder_part else row[key_column].strip()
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
    missing = [name for name in required if name not in points]
    if missing:
        raise TableError("no sweep for anchor part " + ", ".join(missing))
    return {name: grid_part(name, points[name], synthetic[name]) for name in sorted(points)}


def read_population(paths, member_paths=()):
    """Parts of the sweeps and of the extra member files; a name given twice fails."""
    parts = read_sweeps(paths)
    if member_paths:
        extra = read_members(member_paths)
        repeated = sorted(set(extra) & set(parts))
        if repeated:
            raise TableError(f"member {repeated[0]} is also in the sweeps")
        parts.update(extra)
    return parts


SAMPLE_TABLES = "**/*_sample_*/ring_table.csv"


def member_files(paths):
    """Files of the extra members: a folder stands for every mismatch sample's ring table under it."""
    files = []
    for path in map(Path, paths):
        if path.is_dir():
            found = sorted(path.glob(SAMPLE_TABLES))
            if not found:
                raise TableError(f"no mismatch sample ring table ({SAMPLE_TABLES}) under {path}")
            files += found
        else:
            files.append(path)
    return files


def read_members(paths):
    """Extra training members, such as mismatch samples of the corners.

    Each path is a file in the sweeps' columns, a model bench ring table
    (the part named after its folder, such as tt_sample_3), or a folder whose
    sample ring tables are all read. A name given twice fails.
    """
    return read_sweeps(member_files(paths), required=(), folder_names=True)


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
# Part columns
# ----------------------------------------------------------------------------
# A part's column is its R1 and R2 at each temperature-bin centre and at each
# supply of the anchors' grid, as one flat list: bin outer, supply inner, R1
# then R2. Temperatures outside a part's grid continue its end segments, and
# a member on another supply grid is interpolated onto the anchors'.

def common_vdds(parts):
    vdds = parts["tt"].vdds
    for name in ANCHORS:
        part = parts[name]
        if len(part.vdds) != len(vdds) or any(abs(a - b) > GRID_TOLERANCE for a, b in zip(part.vdds, vdds)):
            raise TableError(f"anchor {name} supply grid differs from tt's")
    return vdds


def supply_value(xs, ys, x):
    """A grid value, or else the parabola through the three grid supplies nearest x.

    A ratio bends with the supply, so a member on a coarser supply grid (the
    model bench's 1.08, 1.20 and 1.32 V) is not taken straight between its
    points. The extracted training sweep's tt, ss and ff, cut to that grid
    and to 0, 28 and 85 C, read at most 1.52 mV off their own bin fits
    taken straight and 1.18 mV along the parabola.
    """
    if x < xs[0] - GRID_TOLERANCE or x > xs[-1] + GRID_TOLERANCE:
        raise TableError(f"{x} lies outside the grid {xs[0]} to {xs[-1]}")
    for grid, value in zip(xs, ys):
        if abs(grid - x) <= GRID_TOLERANCE:
            return value
    nearest = sorted(sorted(range(len(xs)), key=lambda index: abs(xs[index] - x))[:3])
    total = 0.0
    for i in nearest:
        weight = 1.0
        for j in nearest:
            if j != i:
                weight *= (x - xs[j]) / (xs[i] - xs[j])
        total += weight * ys[i]
    return total


def part_column(part, vdds):
    column = []
    for centre in temperature_centres():
        for vdd in vdds:
            for values in (part.r1, part.r2):
                at_temps = [supply_value(part.vdds, [values[(v, t)] for v in part.vdds], vdd) for t in part.temps]
                column.append(extend(part.temps, at_temps, centre))
    return column


def combine(columns, weights):
    """Sum of columns, each times its weight."""
    total = [0.0] * len(next(iter(columns.values())))
    for name, weight in weights.items():
        if weight:
            total = [a + weight * b for a, b in zip(total, columns[name])]
    return total


def bin_columns(column, vdds, temperature):
    width = 2 * len(vdds)
    chunk = column[temperature * width:(temperature + 1) * width]
    return chunk[0::2], chunk[1::2]


def point_at(part, temp):
    """R1 and R2 of a part at 1.20 V and a temperature, interpolated in supply and temperature."""
    return tuple(interpolate(part.temps, [interpolate(part.vdds, [values[(vdd, t)] for vdd in part.vdds],
                                                      VOLT_REF) for t in part.temps], temp)
                 for values in (part.r1, part.r2))


def range_steps(step):
    count = int(round((RANGE_HIGH - RANGE_LOW) / step))
    return [RANGE_LOW + index * step for index in range(count + 1)]


# ----------------------------------------------------------------------------
# Bin fits
# ----------------------------------------------------------------------------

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
    a0, a1, a2 = solve(matrix, [[value] for value in moments])
    a0, a1, a2 = a0[0], a1[0], a2[0]
    # Back from u = x - mean to x.
    return a2, a1 - 2.0 * a2 * mean, a0 - a1 * mean + a2 * mean * mean


def solve(matrix, right):
    """Solution X of matrix X = right, by Gaussian elimination with partial pivoting.

    right is a list of rows, one for each row of the matrix, each holding
    one value for each right-hand side.
    """
    size = len(matrix)
    rows = [list(matrix[index]) + list(right[index]) for index in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        scale = max(abs(value) for row in rows for value in row[:size])
        if abs(rows[pivot][column]) <= 1e-12 * scale:
            raise TableError("a fit's normal equations are singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(size):
            if row != column and rows[row][column]:
                factor = rows[row][column] / rows[column][column]
                rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column])]
    return [[value / rows[index][index] for value in rows[index][size:]] for index in range(size)]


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


def fit_nodes(node_columns, vdds):
    return {(node, temperature): fit_bin(vdds, *bin_columns(column, vdds, temperature))
            for node, column in enumerate(node_columns) for temperature in range(arith.TEMP_BINS)}


# ----------------------------------------------------------------------------
# Coordinate of a member
# ----------------------------------------------------------------------------
# The calibration's cross distance in real numbers: R2 less a node curve's R2
# at the same R1, the node curve straight between bin centres and continued
# along its end segments. A member's coordinate is the mean over 0 to 85 C
# of the position that the gaps to the nodes give, continued linearly past
# the end nodes.

def node_curve(fits, node):
    r1 = [fits[(node, t)].r1_ref for t in range(arith.TEMP_BINS)]
    r2 = [fits[(node, t)].r2_ref for t in range(arith.TEMP_BINS)]
    if any(b <= a for a, b in zip(r1, r1[1:])):
        raise TableError(f"node {node}: R1 at 1.20 V does not rise from bin to bin")
    return r1, r2


def real_position(curves, r1, r2):
    """Position in nodes (not quarters) of a point, continued past the end nodes."""
    gaps = [r2 - extend(xs, ys, r1) for xs, ys in curves]
    for node in range(1, len(gaps)):
        if gaps[node] <= 0.0 or node == len(gaps) - 1:
            low = 0 if gaps[0] <= 0.0 else node - 1
            span = gaps[low] - gaps[low + 1]
            if span <= 0.0:
                raise TableError(f"node order changes: nodes {low} and {low + 1} are not in order "
                                 f"along the coordinate")
            return low + gaps[low] / span
    raise TableError("no node to place a part by")


def member_positions(parts, fits, members):
    """Positions of each member, in nodes, when trimmed at 0 to 85 C in steps of PLACE_STEP."""
    curves = [node_curve(fits, node) for node in range(arith.NODES)]
    return {name: [real_position(curves, *point_at(parts[name], temp)) for temp in range_steps(PLACE_STEP)]
            for name in members}


# ----------------------------------------------------------------------------
# Node fit
# ----------------------------------------------------------------------------
# Every node's column is a weighted sum of the parts' columns. The anchors
# fix their nodes. The other nodes are the least-squares solution in which
# each member, at its position between two nodes, is the blend of those
# nodes by its hat weights, and the second difference of the columns from
# node to node is kept small with the weight SMOOTHING.

def pinned_nodes():
    return {coordinate + arith.NODE_BIAS: name for name, coordinate in ANCHORS.items()}


def hat(position, node):
    return max(0.0, 1.0 - abs(position - node))


def node_weights(positions):
    """Weights of the parts in each node's column."""
    pinned = pinned_nodes()
    free = [node for node in range(arith.NODES) if node not in pinned]
    names = sorted(set(pinned.values()) | set(positions))
    rows = []
    for name, found in sorted(positions.items()):
        for position in found:
            place = min(max(position, 0.0), arith.NODES - 1.0)
            rows.append(({node: hat(place, node) for node in range(arith.NODES)}, {name: 1.0}, 1.0 / len(found)))
    for node in range(1, arith.NODES - 1):
        rows.append(({node - 1: 1.0, node: -2.0, node + 1: 1.0}, {}, SMOOTHING))
    matrix = [[0.0] * len(free) for _ in free]
    right = [[0.0] * len(names) for _ in free]
    for factors, target, weight in rows:
        known = dict(target)
        for node, factor in factors.items():
            if node in pinned:
                known[pinned[node]] = known.get(pinned[node], 0.0) - factor
        for row, node in enumerate(free):
            factor_row = factors.get(node, 0.0)
            if not factor_row:
                continue
            for column, other in enumerate(free):
                matrix[row][column] += weight * factor_row * factors.get(other, 0.0)
            for column, name in enumerate(names):
                right[row][column] += weight * factor_row * known.get(name, 0.0)
    solution = solve(matrix, right)
    weights = [{} for _ in range(arith.NODES)]
    for node, name in pinned.items():
        weights[node] = {name: 1.0}
    for row, node in enumerate(free):
        weights[node] = {name: value for name, value in zip(names, solution[row]) if value}
    return weights


def fit_all(parts):
    """Bin fits of every node and the positions of every member, in nodes, at its trim temperatures.

    A member enters the fit once for each trim temperature, at the position
    that a trim there gives, so a member whose position moves with
    temperature shapes every node that its trims reach.
    """
    vdds = common_vdds(parts)
    columns = {name: part_column(part, vdds) for name, part in parts.items()}
    members = [name for name in sorted(parts) if name not in ANCHORS]
    positions = {}
    fits = fit_nodes([combine(columns, weights) for weights in node_weights({})], vdds)
    for _ in range(PLACE_ROUNDS):
        if not members:
            break
        positions = member_positions(parts, fits, members)
        fits = fit_nodes([combine(columns, weights) for weights in node_weights(positions)], vdds)
    if members:
        positions = member_positions(parts, fits, members)
    return fits, positions


# ----------------------------------------------------------------------------
# Quantisation
# ----------------------------------------------------------------------------

SCALES = {
    "slope":       (1 << (arith.CODE_FRAC + arith.SLOPE_FRAC)),
    "curve":       (1 << (arith.CODE_FRAC + arith.CURVE_FRAC)),
    "intercept":   (1 << (arith.CODE_FRAC + arith.INTERCEPT_FRAC)),
    "r1_ref":      (1 << arith.RATIO_FRAC),
    "r1_per_volt": (1 << arith.R1_SLOPE_FRAC),
    "r2_ref":      (1 << arith.RATIO_FRAC),
    "r2_per_r1":   (1 << arith.R2_SLOPE_FRAC),
}
# The intercept is stored less 1.20 V, taken as CODE_REF code LSBs.
ORIGINS = {"intercept": VOLT_REF}


def quantise(name, value):
    """Actual table value of a real one, rounded to the field's scale; it must fit an operand."""
    bits, signed = arith.FIELD_BITS[name]
    scaled = math.floor((value - ORIGINS.get(name, 0.0)) * SCALES[name] + 0.5)
    low, high = arith.field_range(bits, signed)
    if not low <= scaled <= high:
        raise TableError(f"{name} {value:.6g} does not fit {bits} bits at this scale")
    return scaled


def quantise_all(fits):
    """Integer tables; the slope of R2 against R1 comes from the rounded R1 and R2 of neighbouring bins."""
    fields = {name: [] for name in arith.FIELDS}
    for node in range(arith.NODES):
        for temperature in range(arith.TEMP_BINS):
            fit = fits[(node, temperature)]
            for name in arith.FIELDS:
                if name != "r2_per_r1":
                    fields[name].append(quantise(name, getattr(fit, name)))
    for node in range(arith.NODES):
        for temperature in range(arith.TEMP_BINS):
            low = arith.table_index(node, min(temperature, arith.TEMP_BINS - 2))
            step_r1 = fields["r1_ref"][low + 1] - fields["r1_ref"][low]
            if step_r1 <= 0:
                raise TableError(f"node {node}: R1 at 1.20 V does not rise from bin {temperature} to the next")
            step_r2 = fields["r2_ref"][low + 1] - fields["r2_ref"][low]
            fields["r2_per_r1"].append(quantise("r2_per_r1", step_r2 / step_r1))
    return arith.Tables(**fields)


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
# Both checks run at every 1 C step from 0 to 85 C.

def table_point(tables, node, temp):
    """R1 and R2 of a node at 1.20 V, straight between bin centres, in table units."""
    centres = temperature_centres()
    values = []
    for name in ("r1_ref", "r2_ref"):
        column = [getattr(tables, name)[arith.table_index(node, t)] for t in range(arith.TEMP_BINS)]
        values.append(round(interpolate(centres, column, temp)))
    return values


def order_problems(tables):
    """Messages for every step at which a node's point does not lie below the next node's curve."""
    problems = []
    for node in range(arith.NODES - 1):
        for temp in range_steps(GUARD_STEP):
            r1, r2 = table_point(tables, node, temp)
            if arith.node_gap(tables, node + 1, r1, r2) >= 0:
                problems.append(f"node order changes: node {node} lies at or past node {node + 1} "
                                f"at {temp:g} C")
    return problems


def anchor_positions(parts, tables, windows=GUARD_WINDOWS):
    """(part, temperature, window, rounded coordinate) of every calibration of ss, tt and ff at 1.20 V.

    Each count is taken both rounded down and rounded up, so a count that a
    phase could move either way is judged both ways.
    """
    found = []
    for name in ANCHORS:
        for temp in range_steps(GUARD_STEP):
            r1, r2 = point_at(parts[name], temp)
            for window in windows:
                for c1 in {math.floor(r1 * window), math.ceil(r1 * window)}:
                    for c2 in {math.floor(r2 * window), math.ceil(r2 * window)}:
                        position, _ = arith.calibration_position(
                            tables, arith.ratio(c1, window), arith.ratio(c2, window))
                        found.append((name, temp, window, arith.rounded_coordinate(position)))
    return found


def anchor_problems(parts, tables):
    """Messages for ss, tt or ff calibrating off its node, one for each part and window."""
    problems = {}
    for name, temp, window, coordinate in anchor_positions(parts, tables):
        if coordinate != ANCHORS[name] and (name, window) not in problems:
            problems[(name, window)] = (f"{name} calibrates to coordinate {coordinate} at {temp:g} C "
                                        f"in the window of {window}, {ANCHORS[name]} expected")
    return list(problems.values())


# ----------------------------------------------------------------------------
# Package
# ----------------------------------------------------------------------------

RULE = "// " + "=" * 76
SECTION = "  // " + "-" * 73

FUNCTIONS = (
    ("slope",       "slope of V against M"),
    ("curve",       "curvature of V against M"),
    ("intercept",   "V at M equal to zero, less 1.20 V"),
    ("r1_ref",      "R1 line at 1.20 V"),
    ("r1_per_volt", "R1 line slope per volt"),
    ("r2_ref",      "R2 at 1.20 V"),
    ("r2_per_r1",   "slope of R2 against R1 to the next bin"),
)


def stored_words(tables, name):
    """Base, width and unsigned stored words of one field."""
    values = getattr(tables, name)
    base, bits = arith.field_storage(values)
    return base, bits, [value - base for value in values]


def placement(found):
    """Mean and range of a member's coordinate over its trim temperatures."""
    low, high = min(found) - arith.NODE_BIAS, max(found) - arith.NODE_BIAS
    return f"{sum(found) / len(found) - arith.NODE_BIAS:+.2f} ({low:+.2f} to {high:+.2f})"


def file_digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:16]


def package_text(tables, command, inputs, synthetic, positions=None, notes=()):
    lines = [
        RULE,
        "// rm_tables_pkg.sv    generated tables of the conversion controller",
        "//",
        "// Generated file, do not edit. Rebuild with `make -j3 population`, `make ring-spread`",
        "// (the mismatch members) and `make tables`, population and tables with",
        "// RING_NETLISTS=build/extracted when the tables are to follow the drawn rings.",
        f"// Command  {command}",
    ]
    for path in inputs:
        lines.append(f"// Input    {path}  sha256 {file_digest(path)}")
    lines += [f"// {note}" for note in notes]
    pinned = pinned_nodes()
    for node in range(arith.NODES):
        lines.append(f"// Node {node}   coordinate {node - arith.NODE_BIAS:+d}"
                     + (f", {pinned[node]}" if node in pinned else ""))
    for name, found in sorted((positions or {}).items(), key=lambda item: sum(item[1])):
        lines.append(f"// Member {name} at coordinate {placement(found)}")
    if synthetic:
        lines.append("// The inputs are synthetic development data, not channel simulations.")
    lines += [RULE, "", "`timescale 1ns/1ps", "", "package rm_tables_pkg;", "", SECTION, "  // Formats and sizes", SECTION]
    width = max(len(name) for name, _ in arith.PACKAGE_CONSTANTS)
    for name, value in arith.PACKAGE_CONSTANTS:
        lines.append(f"  localparam int {name.ljust(width)} = {value};")

    # Each field as unsigned words above its base
    entries = arith.NODES * arith.TEMP_BINS
    for name, label in FUNCTIONS:
        base, bits, words = stored_words(tables, name)
        bits_name, base_name = arith.storage_names(name)
        lines += ["", SECTION,
                  f"  // {label[0].upper() + label[1:]}, index {arith.TEMP_BINS} * node + temperature,",
                  f"  // actual value {base_name} + word",
                  SECTION,
                  f"  localparam int {bits_name} = {bits};",
                  f"  localparam int {base_name} = {base};",
                  "",
                  f"  function automatic logic [{bits_name}-1:0] rm_{name}(input logic [INDEX_W-1:0] index);",
                  "    case (index)"]
        for index in range(entries):
            label_index = f"{arith.INDEX_BITS}'d{index}:".ljust(9)
            lines.append(f"      {label_index} rm_{name} = {bits}'d{words[index]};")
        lines += [f"      default:  rm_{name} = '0;", "    endcase", "  endfunction"]
    lines += ["", "endpackage", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def summary(fits, tables, positions, parts):
    volt_key, volt_worst = worst_residual({key: fit.volt_residual for key, fit in fits.items()})
    r1_key, r1_worst = worst_residual({key: fit.r1_residual for key, fit in fits.items()})
    slopes = [fit.slope for fit in fits.values()]
    lines = [
        f"worst V(M) fit residual: {volt_worst * 1000.0:+.3f} mV at node {volt_key[0]}, "
        f"temperature bin {volt_key[1]}",
        f"worst R1(V) fit residual: {r1_worst:+.5f} at node {r1_key[0]}, temperature bin {r1_key[1]}",
        f"slope range: {min(slopes):.4f} to {max(slopes):.4f} V per unit M",
        "R2 at 1.20 V by node, temperature bin 5: "
        + " ".join(f"{tables.r2_ref[arith.table_index(node, 5)] / SCALES['r2_ref']:.4f}"
                   for node in range(arith.NODES)),
        "member coordinates, trimmed at 0 to 85 C: "
        + ", ".join(f"{name} {placement(found)}" for name, found in sorted(positions.items(),
                                                                          key=lambda item: sum(item[1]))),
    ]
    for name in ANCHORS:
        shown = []
        for temp in (0.0, 42.0, 85.0):
            r1, r2 = point_at(parts[name], temp)
            position, _ = arith.calibration_position(tables, round(r1 * SCALES["r1_ref"]),
                                                     round(r2 * SCALES["r2_ref"]))
            shown.append(f"{temp:g} C {position / 4 - arith.NODE_BIAS:+.2f}")
        lines.append(f"{name} calibrates to coordinate " + ", ".join(shown))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Generate rtl/rm_tables_pkg.sv")
    parser.add_argument("--out", required=True, help="package to write")
    parser.add_argument("--members", nargs="*", default=[],
                        help="extra training members: files in the sweeps' columns, model bench ring tables "
                             "(part named after the folder), or folders of mismatch samples "
                             f"({SAMPLE_TABLES})")
    parser.add_argument("sweeps", nargs="+", help="population sweep CSV files")
    args = parser.parse_args(argv)
    command = " ".join(["python3", "tables/rm_tables.py", "--out", args.out] + args.sweeps
                       + (["--members"] + args.members if args.members else []))
    try:
        parts = read_population(args.sweeps, args.members)
        fits, positions = fit_all(parts)
        tables = quantise_all(fits)
        problems = anchor_problems(parts, tables) + order_problems(tables)
        if problems:
            raise TableError("; ".join(problems[:6]) + (f"; {len(problems) - 6} more" if len(problems) > 6 else ""))
    except TableError as error:
        print(f"rm_tables: {error}", file=sys.stderr)
        return 1
    synthetic = any(part.synthetic for part in parts.values())
    inputs = args.sweeps + [str(path) for path in member_files(args.members)]
    Path(args.out).write_text(package_text(tables, command, inputs, synthetic, positions))
    for line in summary(fits, tables, positions, parts):
        print(line)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
