#!/usr/bin/env python3
# ============================================================================
# population.py    calibration error over process spread
# ============================================================================

import argparse
import csv
import math
import os
import random
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "sizing"))
import rm_arith as arith       # noqa: E402
import process_points as points    # noqa: E402
import spice_run               # noqa: E402
from measure import MeasureError   # noqa: E402

PACKAGE    = ROOT / "rtl" / "rm_tables_pkg.sv"
CASES      = ROOT / "tests" / "cases"
FAST       = 128
FINE       = 1024
VOLT_REF   = arith.CODE_REF / (1 << arith.CODE_FRAC)
PHASE_SEED = 1
VDDS       = [1.08, 1.20, 1.32]
TEMPS      = [0, 85]
CAL_TEMPS  = [0, 85]
COLUMNS    = ("part", "vdd", "temp", "t_ref_ns", "t_r1_ns", "t_r2_ns")

# Test parts and their groups. The draws are stored vectors, disjoint from
# the training draws; the others are built from the kit's corner sections.
# The corner crossings pair a MOS corner with the opposite rppd corner, the
# farthest parts from the ss-tt-ff line that the specification's corners
# allow; they are kept out of the tables' fit.
PARTS = [
    ("draw_101",   "draws",            CASES / "population_draw_101.txt"),
    ("draw_102",   "draws",            CASES / "population_draw_102.txt"),
    ("tt_res_wcs", "crossings",        None),
    ("tt_res_bcs", "crossings",        None),
    ("ss_res_bcs", "corner_crossings", None),
    ("ff_res_wcs", "corner_crossings", None),
    ("mid_ss",     "midway",           None),
    ("mid_ff",     "midway",           None),
]
GROUPS = ("draws", "crossings", "corner_crossings", "midway")


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Counts
# ----------------------------------------------------------------------------
# The window is exactly N reference periods, so a ring with ratio R gives
# floor(N R + phase) edges for a start phase in [0, 1).

def ring_count(ratio, window, phase):
    if not 0.0 <= phase < 1.0:
        raise BenchError(f"start phase {phase} lies outside [0, 1)")
    if not ratio > 0.0:
        raise BenchError(f"ratio {ratio} is not positive")
    return math.floor(window * ratio + phase)


def point_counts(row, window, phases):
    r1 = row["t_ref_ns"] / row["t_r1_ns"]
    r2 = row["t_ref_ns"] / row["t_r2_ns"]
    return ring_count(r1, window, next(phases)), ring_count(r2, window, next(phases))


def phase_stream(seed):
    generator = random.Random(seed)
    while True:
        yield generator.random()


def code_error_mv(code, vdd):
    return (code / (1 << arith.CODE_FRAC) - vdd) * 1000.0


# ----------------------------------------------------------------------------
# One part
# ----------------------------------------------------------------------------

def part_grid(rows):
    """Rows of one part keyed by (vdd, temp); a repeated point fails."""
    grid = {}
    for row in rows:
        key = (round(row["vdd"], 6), round(row["temp"], 6))
        if key in grid:
            raise BenchError(f"part {row['part']} repeats {key[0]} V, {key[1]} C")
        for name in COLUMNS[3:]:
            if not (math.isfinite(row[name]) and row[name] > 0.0):
                raise BenchError(f"part {row['part']} has {name} = {row[name]} at {key[0]} V, {key[1]} C")
        grid[key] = row
    return grid


# Cases: (figure, trim window, conversion window). The first two trim in the
# fine window, as the model rows do; fast_trim trims in the fast window, as
# the whole-circuit row does.
CASES_OF_TRIM = (("fine", FINE, FINE), ("fast", FINE, FAST), ("fast_trim", FAST, FAST))
WINDOWS = tuple(name for name, _, _ in CASES_OF_TRIM)


def evaluate_part(convert, rows, cal_temps, phases):
    """Worst error of one part in each case after a trim at 1.20 V at each calibration temperature.

    convert(c1, c2, window, cal, proc_code, offset) is the controller's
    arithmetic. Every error is taken with its sign and the largest magnitude
    is kept with it.
    """
    grid = part_grid(rows)
    result = {name: 0.0 for name in WINDOWS}
    result.update({"codes": [], "fast_codes": [], "worst": {}, "m_change": m_change(grid)})
    for cal_temp in cal_temps:
        near = [k for k in grid if abs(k[0] - VOLT_REF) < 0.001 and abs(k[1] - cal_temp) < 1e-6]
        if not near:
            raise BenchError(f"part {rows[0]['part']} has no point at 1.20 V, {cal_temp} C")
        trims = {}
        for window in (FINE, FAST):
            c1, c2 = point_counts(grid[near[0]], window, phases)
            trims[window] = arith.split_calibration(convert(c1, c2, window, 1, 0, 0))
        result["codes"].append(trims[FINE][0])
        result["fast_codes"].append(trims[FAST][0])
        for (vdd, temp), row in sorted(grid.items()):
            for name, trim_window, window in CASES_OF_TRIM:
                proc, offset = trims[trim_window]
                c1, c2 = point_counts(row, window, phases)
                error = code_error_mv(convert(c1, c2, window, 0, proc, offset), vdd)
                if abs(error) > abs(result[name]):
                    result[name] = error
                    result["worst"][name] = (vdd, temp, cal_temp, proc)
    return result


def m_change(grid):
    """Change of M = 1 - T_r1/T_r2 at 1.20 V from the coldest to the hottest point of a part."""
    at_trim = sorted((temp, row) for (vdd, temp), row in grid.items() if abs(vdd - VOLT_REF) < 0.001)
    if len(at_trim) < 2:
        raise BenchError("a part needs two temperatures at 1.20 V for M's change")
    (_, cold), (_, hot) = at_trim[0], at_trim[-1]
    return (1.0 - hot["t_r1_ns"] / hot["t_r2_ns"]) - (1.0 - cold["t_r1_ns"] / cold["t_r2_ns"])


def drift(result):
    """Coordinate of the hottest fine trim less that of the coldest, in nodes."""
    return coordinate(result["codes"][-1]) - coordinate(result["codes"][0])


def coordinate(position):
    """Process coordinate of a trim's position: ss 0, tt 2, ff 4."""
    return position / (1 << arith.FRACTION_BITS) - arith.NODE_BIAS


def worst_of(results, window, names=None):
    """Name and error of the part with the largest error magnitude."""
    chosen = [name for name in results if names is None or name in names]
    if not chosen:
        raise BenchError("no part to judge")
    name = max(chosen, key=lambda item: abs(results[item][window]))
    return name, results[name][window]


# ----------------------------------------------------------------------------
# Sweep files
# ----------------------------------------------------------------------------

def read_rows(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"sweep file {path} not found")
    lines = [line for line in path.read_text().splitlines()
             if line.strip() and not line.lstrip().startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames is None or any(name not in reader.fieldnames for name in COLUMNS):
        raise BenchError(f"{path} lacks columns {', '.join(COLUMNS)}")
    parts = {}
    for number, row in enumerate(reader, start=2):
        try:
            values = {"part": row["part"].strip()}
            values.update({name: float(row[name]) for name in COLUMNS[1:]})
        except (TypeError, ValueError, AttributeError):
            raise BenchError(f"{path} row {number} is not readable") from None
        if not values["part"]:
            raise BenchError(f"{path} row {number} names no part")
        parts.setdefault(values["part"], []).append(values)
    if not parts:
        raise BenchError(f"{path} holds no rows")
    return parts


def evaluate(convert, parts, cal_temps=CAL_TEMPS, seed=PHASE_SEED):
    phases = phase_stream(seed)
    return {name: evaluate_part(convert, rows, cal_temps, phases) for name, rows in parts.items()}


def package_convert(path):
    if not Path(path).is_file():
        raise BenchError(f"table package {path} not found")
    tables = arith.load_package(path)
    return lambda c1, c2, window, cal, proc, offset: arith.convert(tables, c1, c2, window, cal, proc, offset)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def report(results, groups):
    lines = []
    for name, result in results.items():
        codes = " ".join(f"{coordinate(position):+.2f}" for position in result["codes"])
        fast_codes = " ".join(f"{coordinate(position):+.2f}" for position in result["fast_codes"])
        lines.append(f"part {name} ({groups.get(name, 'sweep')}): coordinates {codes} (fast trim {fast_codes}), "
                     f"fine {result['fine']:+.2f} mV, fast {result['fast']:+.2f} mV, "
                     f"fast trim {result['fast_trim']:+.2f} mV, M change {result['m_change']:+.4f}, "
                     f"drift {drift(result):+.2f} node")
    changes = {name: result["m_change"] for name, result in results.items()}
    low, high = min(changes, key=changes.get), max(changes, key=changes.get)
    moved = max(results, key=lambda name: abs(drift(results[name])))
    lines += [f"M change from {changes[low]:+.4f} ({low}) to {changes[high]:+.4f} ({high}), "
              f"largest drift {drift(results[moved]):+.2f} node ({moved})",
              f"m_change_spread = {changes[high] - changes[low]:.4f}",
              f"drift_max_nodes = {abs(drift(results[moved])):.2f}"]
    for window in WINDOWS:
        name, error = worst_of(results, window)
        vdd, temp, cal_temp, proc = results[name]["worst"][window]
        lines.append(f"worst {window}: {name} at {vdd:.2f} V, {temp:g} C after trim at {cal_temp:g} C, "
                     f"coordinate {coordinate(proc):+.2f}")
        lines.append(f"{window}_err_max_mv = {abs(error):.3f}")
        for group in sorted(set(groups.values())):
            members = [part for part, owner in groups.items() if owner == group and part in results]
            if members:
                lines.append(f"{window}_err_{group}_mv = {abs(worst_of(results, window, members)[1]):.3f}")
    return lines


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def simulate_parts(folder, rings=None):
    parts = {}
    grid = points.grid_points(VDDS, TEMPS)
    for name, _, vector in PARTS:
        point = points.read_vector(vector) if vector else points.named_point(name)
        parts[name] = points.simulate(name, point, grid, folder / name, rings, short=True, halt=True)
    return parts


def main(argv=None):
    parser = argparse.ArgumentParser(description="Calibration error over process spread.")
    parser.add_argument("--sweep", help="evaluate a population sweep CSV instead of simulating the test parts")
    parser.add_argument("--package", default=str(PACKAGE), help="generated tables")
    parser.add_argument("--rings", help="folder of ring netlists (default circuits/)")
    parser.add_argument("--save", help="write the simulated periods of the test parts to this CSV")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "population" / "bench").resolve()
    try:
        convert = package_convert(args.package)
        if args.sweep:
            parts = read_rows(args.sweep)
            groups = {name: "sweep" for name in parts}
        else:
            parts = simulate_parts(folder, args.rings)
            groups = {name: group for name, group, _ in PARTS}
            if args.save:
                points.write_csv([row for rows in parts.values() for row in rows], args.save)
        # A sweep is trimmed at every temperature of its grid.
        cal_temps = sorted({row["temp"] for rows in parts.values() for row in rows}) if args.sweep else CAL_TEMPS
        results = evaluate(convert, parts, cal_temps)
        lines = report(results, groups)
    except (BenchError, arith.ArithError, points.PopulationError, MeasureError,
            spice_run.SimulationError) as error:
        print(f"population bench: {error}", file=sys.stderr)
        return 2
    for line in lines:
        print(line)
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
