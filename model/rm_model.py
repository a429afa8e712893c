# ============================================================================
# rm_model.py    behavioural model of the rail monitor
# ============================================================================

import csv
import hashlib
import math
import random
from dataclasses import dataclass
from pathlib import Path

import rm_arith as arith

FINE        = 1024
FAST        = 128
LSB_PER_V   = 1 << arith.CODE_FRAC
VOLT_REF    = arith.CODE_REF / LSB_PER_V
TRIM_VDD    = 1.20
COLUMNS     = ("vdd", "temp", "t_ref_ns", "t_r1_ns", "t_r2_ns")
RINGS       = ("ref", "r1", "r2")


class ModelError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Ring table
# ----------------------------------------------------------------------------
# Divided periods on a full supply-by-temperature grid. Between grid points
# the frequency of each ring is interpolated, quadratic in supply through
# every grid supply and then in temperature through every grid temperature.

def lagrange(xs, ys, x):
    total = 0.0
    for i, (xi, yi) in enumerate(zip(xs, ys)):
        weight = 1.0
        for j, xj in enumerate(xs):
            if j != i:
                weight *= (x - xj) / (xi - xj)
        total += weight * yi
    return total


def full_grid(points, what):
    """Supplies and temperatures of points keyed (vdd, temp), which must fill a grid of 2 by 2 or more."""
    vdds = sorted({key[0] for key in points})
    temps = sorted({key[1] for key in points})
    if len(vdds) < 2 or len(temps) < 2:
        raise ModelError(f"{what} needs at least two supplies and two temperatures")
    missing = [(v, t) for v in vdds for t in temps if (v, t) not in points]
    if missing:
        raise ModelError(f"{what} lacks {missing[0][0]} V, {missing[0][1]} C")
    return vdds, temps


class RingTable:
    def __init__(self, rows):
        self.points = {}
        for row in rows:
            key = (round(float(row["vdd"]), 6), round(float(row["temp"]), 6))
            if key in self.points:
                raise ModelError(f"ring table repeats {key[0]} V, {key[1]} C")
            periods = tuple(float(row[f"t_{ring}_ns"]) for ring in RINGS)
            if not all(math.isfinite(value) and value > 0.0 for value in periods):
                raise ModelError(f"ring table has a period that is not positive at {key[0]} V, {key[1]} C")
            self.points[key] = periods
        self.vdds, self.temps = full_grid(self.points, "ring table")

    def periods(self, vdd, temp):
        """Divided periods (reference, R1, R2) in ns."""
        if not self.vdds[0] - 1e-9 <= vdd <= self.vdds[-1] + 1e-9:
            raise ModelError(f"{vdd} V lies outside the table's {self.vdds[0]} to {self.vdds[-1]} V")
        if not self.temps[0] - 1e-9 <= temp <= self.temps[-1] + 1e-9:
            raise ModelError(f"{temp} C lies outside the table's {self.temps[0]} to {self.temps[-1]} C")
        result = []
        for ring in range(len(RINGS)):
            along = [lagrange(self.vdds, [1.0 / self.points[(v, t)][ring] for v in self.vdds], vdd)
                     for t in self.temps]
            result.append(1.0 / lagrange(self.temps, along, temp))
        return tuple(result)

    def shortest(self):
        """Shortest divided period of the grid and where it lies."""
        return min((min(periods), key) for key, periods in self.points.items())


def csv_reader(path, what, columns):
    """Rows of a CSV file without its comment lines, which must hold the columns."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{what} {path} not found")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames is None or any(name not in reader.fieldnames for name in columns):
        raise ModelError(f"{path} lacks columns {', '.join(columns)}")
    return path, reader


def read_table(path):
    path, reader = csv_reader(path, "ring table", COLUMNS)
    rows = []
    for number, row in enumerate(reader, start=2):
        try:
            rows.append({name: float(row[name]) for name in COLUMNS})
        except (TypeError, ValueError):
            raise ModelError(f"{path} row {number} is not readable") from None
    return RingTable(rows)


def write_table(rows, path, comment):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as out:
        for line in comment.splitlines():
            out.write(f"# {line}\n")
        writer = csv.DictWriter(out, fieldnames=COLUMNS, extrasaction="ignore")
        writer.writeheader()
        for row in rows:
            writer.writerow({"vdd": f"{row['vdd']:.4f}", "temp": f"{row['temp']:g}",
                             **{name: f"{row[name]:.6f}" for name in COLUMNS[2:]}})


# ----------------------------------------------------------------------------
# Counts
# ----------------------------------------------------------------------------
# The window is exactly N reference periods, so a ring of ratio R gives
# floor(N R + phase) counted edges for a start phase in [0, 1). Jitter adds
# a normal draw in counts.

def ring_count(ratio, window, phase, jitter=0.0):
    if not 0.0 <= phase < 1.0:
        raise ModelError(f"start phase {phase} lies outside [0, 1)")
    if not ratio > 0.0:
        raise ModelError(f"ratio {ratio} is not positive")
    return max(0, math.floor(window * ratio + phase + jitter))


@dataclass
class Jitter:
    """Rms divided-period jitter of each ring as a share of its period (an estimate from .noise)."""
    ref: float = 0.0
    r1: float = 0.0
    r2: float = 0.0

    def counts_sigma(self, periods, window):
        """Rms count error of R1 and R2 from the window's length and each ring's own phase walk."""
        t_ref, t_r1, t_r2 = periods
        window_ns = math.sqrt(window) * self.ref * t_ref
        sigmas = []
        for share, period in ((self.r1, t_r1), (self.r2, t_r2)):
            edges = window * t_ref / period
            own_ns = math.sqrt(edges) * share * period
            sigmas.append(math.hypot(window_ns, own_ns) / period)
        return tuple(sigmas)


def window_counts(periods, window, generator, jitter=None):
    """C1 and C2 of one window with random start phases from the generator."""
    t_ref, t_r1, t_r2 = periods
    sigmas = jitter.counts_sigma(periods, window) if jitter else (0.0, 0.0)
    counts = []
    for period, sigma in zip((t_r1, t_r2), sigmas):
        phase = generator.random()
        noise = generator.gauss(0.0, sigma) if sigma > 0.0 else 0.0
        counts.append(ring_count(t_ref / period, window, phase, noise))
    return tuple(counts)


def edge_count(first_edge, period, gate_fall):
    """Edges counted by a ring-domain counter from its first counted edge and the gate's fall.

    Edges fall at first_edge + k period. The gate copy's first flop sees the
    gate low at the first edge after the fall, the copy itself falls one edge
    later, and that edge still counts, since it samples the copy high.
    """
    if not period > 0.0:
        raise ModelError(f"ring period {period} is not positive")
    if not gate_fall > first_edge:
        raise ModelError(f"gate falls at {gate_fall} ns, before the first counted edge at {first_edge} ns")
    seen_low = math.floor((gate_fall - first_edge) / period) + 1
    return seen_low + 2


# ----------------------------------------------------------------------------
# Conversion without quantisation
# ----------------------------------------------------------------------------
# The controller's equations in real numbers on the same tables, for exact
# ratios. The difference to the bit-exact run is the term of counts and
# rounding.

def ideal_tables(tables):
    def real(name, frac, origin=0.0):
        return [origin + value / (1 << frac) for value in getattr(tables, name)]
    return {
        "slope":     real("slope", arith.SLOPE_FRAC + arith.CODE_FRAC),
        "curve":     real("curve", arith.CURVE_FRAC + arith.CODE_FRAC),
        "intercept": real("intercept", arith.INTERCEPT_FRAC + arith.CODE_FRAC, VOLT_REF),
        "r1_ref":    real("r1_ref", arith.RATIO_FRAC),
        "r1_volt":   real("r1_per_volt", arith.R1_SLOPE_FRAC),
        "r2_ref":    real("r2_ref", arith.RATIO_FRAC),
    }


def ideal_entry(ideal, position, temperature):
    """Fields of one bin blended between two nodes by a position in nodes, not rounded."""
    position = min(max(position, 0.0), arith.NODES - 1.0)
    low = min(int(position), arith.NODES - 2)
    share = position - low
    return {name: (1.0 - share) * ideal[name][arith.table_index(low, temperature)]
            + share * ideal[name][arith.table_index(low + 1, temperature)]
            for name in ("slope", "curve", "intercept", "r1_ref", "r1_volt")}


def ideal_volts(ideal, position, r1, r2):
    """Rail in volts from exact ratios, with the bin search and interpolation of the controller."""
    m = (r1 - r2) / r1

    def probe(temperature):
        entry = ideal_entry(ideal, position, temperature)
        volt = entry["intercept"] + entry["slope"] * m + entry["curve"] * m * m
        return volt, r1 - (entry["r1_ref"] + entry["r1_volt"] * (volt - VOLT_REF))

    lower = 0
    for step in (8, 4, 2, 1):
        if lower + step <= arith.TEMP_BINS - 1 and probe(lower + step)[1] > 0.0:
            lower += step
    low_volt, low_error = probe(lower)
    if low_error <= 0.0 or lower == arith.TEMP_BINS - 1:
        return low_volt
    volt, error = probe(lower + 1)
    return low_volt + (volt - low_volt) * low_error / (low_error - error)


def ideal_process(ideal, r1, r2):
    """Position in nodes, not rounded: the share of R2's gap between the node curves that bracket it."""
    gaps = []
    for node in range(arith.NODES):
        xs = [ideal["r1_ref"][arith.table_index(node, t)] for t in range(arith.TEMP_BINS)]
        ys = [ideal["r2_ref"][arith.table_index(node, t)] for t in range(arith.TEMP_BINS)]
        low = 0
        while low < arith.TEMP_BINS - 2 and xs[low + 1] <= r1:
            low += 1
        gaps.append(r2 - ys[low] - (ys[low + 1] - ys[low]) / (xs[low + 1] - xs[low]) * (r1 - xs[low]))
        if gaps[-1] <= 0.0:
            if node == 0:
                return 0.0
            return node - 1 + gaps[-2] / (gaps[-2] - gaps[-1])
    return arith.NODES - 1.0


# ----------------------------------------------------------------------------
# Trim and conversions
# ----------------------------------------------------------------------------

def code_error_mv(code, vdd):
    return (code / LSB_PER_V - vdd) * 1000.0


@dataclass
class Worst:
    """Error of largest magnitude, kept with its sign and where it was found."""
    error_mv: float = 0.0
    where: tuple = ()

    def take(self, error_mv, where):
        if abs(error_mv) > abs(self.error_mv) or not self.where:
            self.error_mv, self.where = error_mv, where


@dataclass
class Errors:
    fine: Worst
    fast: Worst
    ideal: Worst
    trims: list


def evaluate(tables, table, vdds, temps, cal_temps, seed, jitter=None):
    """Worst errors after one fine trim at 1.20 V at each calibration temperature.

    Every conversion after a trim, at each supply and temperature, in each
    window, draws its own start phases. The quantisation-free run converts
    exact ratios through the equations in real numbers.
    """
    generator = random.Random(seed)
    ideal = ideal_tables(tables)
    result = Errors(Worst(), Worst(), Worst(), [])
    for cal_temp in cal_temps:
        periods = table.periods(TRIM_VDD, cal_temp)
        c1, c2 = window_counts(periods, FINE, generator, jitter)
        process, offset = arith.split_calibration(arith.convert(tables, c1, c2, FINE, 1, 0, 0))
        r1, r2 = periods[0] / periods[1], periods[0] / periods[2]
        ideal_process_code = ideal_process(ideal, r1, r2)
        ideal_offset = VOLT_REF - ideal_volts(ideal, ideal_process_code, r1, r2)
        result.trims.append((cal_temp, process, offset, ideal_process_code))
        for temp in temps:
            for vdd in vdds:
                periods = table.periods(vdd, temp)
                where = (vdd, temp, cal_temp, process)
                for window, worst in ((FINE, result.fine), (FAST, result.fast)):
                    c1, c2 = window_counts(periods, window, generator, jitter)
                    code = arith.convert(tables, c1, c2, window, 0, process, offset)
                    worst.take(code_error_mv(code, vdd), where)
                r1, r2 = periods[0] / periods[1], periods[0] / periods[2]
                volts = ideal_volts(ideal, ideal_process_code, r1, r2) + ideal_offset
                result.ideal.take((volts - vdd) * 1000.0, where)
    return result


# ----------------------------------------------------------------------------
# Mismatch spread of the ring periods
# ----------------------------------------------------------------------------
# Each ring's relative period spread at each supply and temperature, from
# seeded mismatch samples of the ring channels. A model-level draw moves
# each ring by one normal variate scaled by its spread at every point, so a
# ring keeps the sign of its shift over supply and temperature while the
# size follows the simulated spread.

SPREAD_COLUMNS = ("corner", "vdd", "temp", "samples") + tuple(f"s_{ring}" for ring in RINGS)
YIELD_QUANTILE = 0.99865      # one-sided 3 sigma of a normal


def spread_rows(corner, tables):
    """Relative standard deviation of every ring's period at every point of sample ring tables."""
    if len(tables) < 3:
        raise ModelError(f"{len(tables)} mismatch samples at {corner}, at least 3 needed for a spread")
    keys = sorted(tables[0].points)
    for table in tables[1:]:
        if sorted(table.points) != keys:
            raise ModelError(f"mismatch samples at {corner} do not share their supply and temperature grid")
    rows = []
    for vdd, temp in keys:
        row = {"corner": corner, "vdd": vdd, "temp": temp, "samples": len(tables)}
        for ring, name in enumerate(RINGS):
            values = [table.points[(vdd, temp)][ring] for table in tables]
            mean = sum(values) / len(values)
            variance = sum((value - mean) ** 2 for value in values) / (len(values) - 1)
            row[f"s_{name}"] = math.sqrt(variance) / mean
        rows.append(row)
    return rows


# The spreads belong to the rings they were simulated on: each ring's
# subcircuit in the netlist of a run is digested (comment and blank lines
# dropped, white space folded), the model bench writes the digests above its
# ring table, the spread file records them, and the model bench refuses a
# spread file whose rings differ from the ones it simulates.

RING_CELLS  = tuple(f"rm_ring_{ring}" for ring in RINGS)
RINGS_LABEL = "rings:"


def ring_digests(netlist):
    """SHA-256 of each ring's subcircuit text in a netlist file."""
    path = Path(netlist)
    if not path.is_file():
        raise ModelError(f"netlist {path} not found")
    bodies, current = {}, None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] in RING_CELLS:
            if words[1] in bodies:
                raise ModelError(f"{path} defines {words[1]} twice")
            current = words[1]
            bodies[current] = []
        if current:
            bodies[current].append(" ".join(words))
            if head == ".ends":
                current = None
    if current:
        raise ModelError(f"{path}: {current} has no .ends")
    missing = [cell for cell in RING_CELLS if cell not in bodies]
    if missing:
        raise ModelError(f"{path} lacks {', '.join(missing)}")
    return {cell: hashlib.sha256("\n".join(bodies[cell]).encode()).hexdigest() for cell in RING_CELLS}


def digest_line(digests):
    return " ".join([RINGS_LABEL] + [f"{cell}={digests[cell]}" for cell in RING_CELLS])


def read_digests(path):
    """Ring digests from the comment lines of a ring table or a spread file."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} not found")
    found = [line[1:].split() for line in path.read_text().splitlines()
             if line.startswith("#") and line[1:].split()[:1] == [RINGS_LABEL]]
    if len(found) != 1:
        raise ModelError(f"{path} holds {len(found)} lines of ring digests, one expected")
    digests = dict(item.partition("=")[::2] for item in found[0][1:])
    if sorted(digests) != sorted(RING_CELLS) or not all(len(value) == 64 for value in digests.values()):
        raise ModelError(f"{path}: ring digests not readable")
    return digests


class StaleSpreadError(ModelError):
    """A readable spread file whose rings differ from the ones simulated now."""


def same_rings(spread_path, digests):
    """Refuse a spread file whose rings are not the ones simulated now."""
    recorded = read_digests(spread_path)
    changed = [cell for cell in RING_CELLS if recorded[cell] != digests[cell]]
    if changed:
        raise StaleSpreadError(f"{spread_path} came from other rings ({', '.join(changed)} changed); "
                               f"run make ring-spread")


def write_spread(rows, path, comment):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as out:
        for line in comment.splitlines():
            out.write(f"# {line}\n")
        writer = csv.DictWriter(out, fieldnames=SPREAD_COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({"corner": row["corner"], "vdd": f"{row['vdd']:.4f}", "temp": f"{row['temp']:g}",
                             "samples": row["samples"],
                             **{f"s_{ring}": f"{row[f's_{ring}']:.6e}" for ring in RINGS}})


class Spread:
    """Relative period spreads of one corner, bilinear between grid points and held at the grid's edge."""

    def __init__(self, rows):
        self.points = {}
        for row in rows:
            key = (round(float(row["vdd"]), 6), round(float(row["temp"]), 6))
            sigmas = tuple(float(row[f"s_{ring}"]) for ring in RINGS)
            if not all(math.isfinite(value) and value >= 0.0 for value in sigmas):
                raise ModelError(f"spread at {key[0]} V, {key[1]} C is not a finite non-negative share")
            if key in self.points:
                raise ModelError(f"spread repeats {key[0]} V, {key[1]} C")
            self.points[key] = sigmas
        self.vdds, self.temps = full_grid(self.points, "spread")

    @staticmethod
    def _bracket(grid, x):
        x = min(max(x, grid[0]), grid[-1])
        for low, high in zip(grid, grid[1:]):
            if x <= high:
                return low, high, (x - low) / (high - low)
        return grid[-2], grid[-1], 1.0

    def sigmas(self, vdd, temp):
        v0, v1, fv = self._bracket(self.vdds, vdd)
        t0, t1, ft = self._bracket(self.temps, temp)
        result = []
        for ring in range(len(RINGS)):
            low = self.points[(v0, t0)][ring] * (1 - fv) + self.points[(v1, t0)][ring] * fv
            high = self.points[(v0, t1)][ring] * (1 - fv) + self.points[(v1, t1)][ring] * fv
            result.append(low * (1 - ft) + high * ft)
        return tuple(result)


def read_spread(path, corner):
    path, reader = csv_reader(path, "ring spread", SPREAD_COLUMNS)
    rows = []
    for number, row in enumerate(reader, start=2):
        if row["corner"] != corner:
            continue
        try:
            rows.append({"vdd": float(row["vdd"]), "temp": float(row["temp"]),
                         **{f"s_{ring}": float(row[f"s_{ring}"]) for ring in RINGS}})
        except (TypeError, ValueError):
            raise ModelError(f"{path} row {number} is not readable") from None
    if not rows:
        raise ModelError(f"{path} holds no spread of corner {corner}")
    return Spread(rows)


# ----------------------------------------------------------------------------
# Model-level Monte Carlo
# ----------------------------------------------------------------------------

class GridTable:
    """Ring periods given at fixed points, as RingTable.periods gives them."""

    def __init__(self, points):
        self.points = points

    def periods(self, vdd, temp):
        try:
            return self.points[(round(vdd, 6), round(temp, 6))]
        except KeyError:
            raise ModelError(f"no drawn periods at {vdd} V, {temp} C") from None


def monte_carlo(tables, table, spread, draws, seed, vdds, temps, cal_temps, jitter=None):
    """Worst fine-window error magnitude of every draw, in mV.

    The nominal periods and the spreads are evaluated once at every point of
    the grid; a draw scales them and runs the model's own trims and
    conversions with its own start phases.
    """
    if draws < 1:
        raise ModelError(f"{draws} draws")
    points = {(round(vdd, 6), round(temp, 6)) for vdd in vdds for temp in temps}
    points |= {(round(TRIM_VDD, 6), round(temp, 6)) for temp in cal_temps}
    nominal = {key: (table.periods(*key), spread.sigmas(*key)) for key in sorted(points)}
    generator = random.Random(seed)
    worst = []
    for draw in range(draws):
        shifts = [generator.gauss(0.0, 1.0) for _ in RINGS]
        drawn = {key: tuple(period * (1.0 + sigma * shift)
                            for period, sigma, shift in zip(periods, sigmas, shifts))
                 for key, (periods, sigmas) in nominal.items()}
        errors = evaluate(tables, GridTable(drawn), vdds, temps, cal_temps, seed * 100003 + draw, jitter)
        worst.append(abs(errors.fine.error_mv))
    return worst


def upper_quantile(values, share=YIELD_QUANTILE):
    """Value below which the given share of the values lies, linear between order statistics."""
    if not values:
        raise ModelError("no values for a quantile")
    if not 0.0 < share < 1.0:
        raise ModelError(f"share {share} lies outside (0, 1)")
    ordered = sorted(values)
    position = share * (len(ordered) - 1)
    low = math.floor(position)
    high = min(low + 1, len(ordered) - 1)
    return ordered[low] + (ordered[high] - ordered[low]) * (position - low)


# ----------------------------------------------------------------------------
# Average power
# ----------------------------------------------------------------------------
# Channels from their transistor run; the controller from Liberty energies
# per clock edge and the edges that the model counts.

@dataclass
class Controller:
    """Flip-flops of each clock domain, energies per clocked edge and leakage (an estimate)."""
    flops_ref: int
    flops_ring: int
    flops_clk: int
    energy_clock_j: float
    energy_data_j: float
    leakage_w: float
    fixed_cycles: int

    def clk_cycles(self, window, t_ref, clk_ns):
        """Gated clk cycles of a conversion: the window and a fixed number around it."""
        return self.fixed_cycles + window * t_ref / clk_ns

    def conversion_energy(self, window, periods, clk_ns):
        t_ref, t_r1, t_r2 = periods
        ring_edges = window * (1.0 + t_ref / t_r1 + t_ref / t_r2)
        clocked = (self.flops_ref * window + self.flops_ring * (ring_edges - window)
                   + self.flops_clk * self.clk_cycles(window, t_ref, clk_ns))
        # A binary counter toggles two bits per count on average.
        toggles = 2.0 * ring_edges
        return clocked * self.energy_clock_j + toggles * self.energy_data_j


def on_time_ns(window, t_ref, clk_ns, start_cycles, sync_cycles):
    """ring_en high: the start wait, the window, and the flags' way back to clk."""
    return (start_cycles + sync_cycles) * clk_ns + (window + 3) * t_ref


def average_power_w(rate_hz, channel_w, on_ns, controller_j, standby_w):
    duty = rate_hz * on_ns * 1e-9
    if not 0.0 <= duty < 1.0:
        raise ModelError(f"conversions of {on_ns} ns at {rate_hz} Hz leave no idle time")
    return channel_w * duty + controller_j * rate_hz + standby_w * (1.0 - duty)


# ----------------------------------------------------------------------------
# Agreement with the whole circuit
# ----------------------------------------------------------------------------
# The whole circuit logs when each window's gate rose and when each ring's
# first counted edge came. From there the model counts with ring-alone
# periods, so the start phases are common and only the periods and the
# arithmetic can differ.

def logged_counts(record, periods, window):
    t_ref, t_r1, t_r2 = periods
    gate_fall = record["ref"]["rise"] + window * t_ref
    return (edge_count(record["r1"]["first"], t_r1, gate_fall),
            edge_count(record["r2"]["first"], t_r2, gate_fall))


def replay(tables, records, periods, window):
    """Model codes of a logged sequence; a calibration's result is stored for those after it.

    records and periods are in the same order; the first record must be a
    calibration.
    """
    if not records or not records[0]["cal"]:
        raise ModelError("the logged sequence does not start with a calibration")
    if len(records) != len(periods):
        raise ModelError(f"{len(records)} conversions against {len(periods)} period sets")
    store = (0, 0)
    codes = []
    for record, ring_periods in zip(records, periods):
        c1, c2 = logged_counts(record, ring_periods, window)
        code = arith.convert(tables, c1, c2, window, record["cal"], *store)
        if record["cal"]:
            store = arith.split_calibration(code)
        codes.append((code, c1, c2, store))
    return codes


def agreement_mv(records, codes):
    """Largest difference of a conversion code, model against circuit, in mV, and its conversion."""
    worst = None
    for record, (code, _, _, _) in zip(records, codes):
        if record["cal"]:
            continue
        difference = (code - record["code"]) * 1000.0 / LSB_PER_V
        if worst is None or abs(difference) > abs(worst[0]):
            worst = (difference, record["number"])
    if worst is None:
        raise ModelError("no conversion to compare")
    return worst
