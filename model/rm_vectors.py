#!/usr/bin/env python3
# ============================================================================
# rm_vectors.py    model vectors for the controller bench
# ============================================================================

import argparse
import hashlib
import random
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import rm_arith as arith    # noqa: E402
import rm_model as model    # noqa: E402
import rtl as bench         # noqa: E402

PACKAGE    = ROOT / "rtl" / "rm_tables_pkg.sv"
OUT        = ROOT / "tests" / "cases" / "model_vectors.csv"
CORNERS    = ("tt", "ss_cold", "ff_hot")
TABLES     = tuple(ROOT / "tests" / "cases" / f"model_ring_table_{corner}.csv" for corner in CORNERS)
SEED       = 1
CAL_TEMPS  = (0.0, 27.0, 85.0)
VDDS       = (1.08, 1.20, 1.32)
WINDOWS    = (bench.FINE, bench.FAST)
REDRAWS    = 16
EDGE_TEMPS = {bench.FINE: 20.0, bench.FAST: 65.0}
EDGE_STEP  = 0.5
EDGE_REACH = 4


class VectorError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Counts
# ----------------------------------------------------------------------------
# The bench's ring clocks sit on a femtosecond grid, which cannot give every
# count pair of a fine window. Such a pair is drawn again from the same
# generator, so the start phases stay random and the run stays repeatable.

def drawn_counts(table, vdd, temp, window, generator):
    periods = table.periods(vdd, temp)
    for _ in range(REDRAWS):
        counts = model.window_counts(periods, window, generator)
        if bench.ring_periods(*counts, window):
            return counts
    raise VectorError(f"no drawn counts at {vdd} V, {temp:g} C in a window of {window} have exact ring periods")


def window_name(window):
    return "fine" if window == bench.FINE else "fast"


def vdd_name(vdd):
    return f"{vdd:.2f}".replace(".", "v")


def vector(name, corner, window, cal, use_store, store, vdd, temp, counts, result, dead=""):
    proc, offset = store
    return {"name": name, "corner": corner, "window": window, "cal": cal, "use_store": use_store,
            "proc": proc, "offset": offset, "vdd": f"{vdd:.2f}", "temp": f"{temp:g}",
            "c1": counts[0], "c2": counts[1], "dead": dead, "code": result.code, "status": result.status}


# ----------------------------------------------------------------------------
# Calibrations and conversions
# ----------------------------------------------------------------------------
# Each calibration at 1.20 V is followed by a conversion at every supply, the
# temperatures rotated so that three calibrations of a window meet every
# supply and temperature once. The conversion at 1.20 V uses the other window.

def trim_vectors(tables, table, corner, generator):
    vectors = []
    number = 0
    for cal_window in WINDOWS:
        other = bench.FAST if cal_window == bench.FINE else bench.FINE
        for index, cal_temp in enumerate(CAL_TEMPS):
            trim = f"{corner}_cal{number}"
            counts = drawn_counts(table, model.TRIM_VDD, cal_temp, cal_window, generator)
            result = arith.evaluate(tables, *counts, cal_window, 1, 0, 0)
            vectors.append(vector(f"{trim}_{window_name(cal_window)}_{vdd_name(model.TRIM_VDD)}_{cal_temp:g}c",
                                  corner, cal_window, 1, 0, (0, 0), model.TRIM_VDD, cal_temp, counts, result))
            store = arith.split_calibration(result.code)

            for step, vdd in enumerate(VDDS):
                temp = CAL_TEMPS[(index + step) % len(CAL_TEMPS)]
                window = other if step == 1 else cal_window
                counts = drawn_counts(table, vdd, temp, window, generator)
                result = arith.evaluate(tables, *counts, window, 0, *store)
                vectors.append(vector(f"{trim}_{window_name(window)}_{vdd_name(vdd)}_{temp:g}c",
                                      corner, window, 0, 1, store, vdd, temp, counts, result))
            number += 1
    return vectors


# ----------------------------------------------------------------------------
# Bin edges
# ----------------------------------------------------------------------------
# Exact ratios along a temperature sweep at 1.20 V show where the lower bin
# of the controller's interpolation changes. Near the change nearest the
# window's aim, two count pairs one count apart in C1 or C2 are found whose
# bins are neighbours, both with exact ring periods.

def temperature_of(tables, counts, window, store):
    return arith.evaluate(tables, *counts, window, 0, *store).temperature


def bin_changes(tables, table, window, store):
    changes = []
    previous = None
    temp = table.temps[0]
    while temp <= table.temps[-1] + 1e-9:
        periods = table.periods(model.TRIM_VDD, temp)
        counts = (round(window * periods[0] / periods[1]), round(window * periods[0] / periods[2]))
        found = temperature_of(tables, counts, window, store)
        if previous is not None and found != previous[1]:
            changes.append((temp, counts))
        previous = (counts, found)
        temp += EDGE_STEP
    return changes


def edge_neighbour(tables, counts, window, store):
    """A count pair one count away whose bin is the next one, or None."""
    here = temperature_of(tables, counts, window, store)
    c1, c2 = counts
    for other in ((c1, c2 + 1), (c1, c2 - 1), (c1 + 1, c2), (c1 - 1, c2)):
        if bench.ring_periods(*other, window) is None:
            continue
        if abs(temperature_of(tables, other, window, store) - here) == 1:
            return other
    return None


def edge_vectors(tables, table, corner, window, store):
    changes = bin_changes(tables, table, window, store)
    changes.sort(key=lambda change: abs(change[0] - EDGE_TEMPS[window]))
    for temp, counts in changes:
        def score(c1, c2):
            return int(edge_neighbour(tables, (c1, c2), window, store) is None)
        try:
            pair = bench.near_counts(*counts, window, reach=EDGE_REACH, score=score)
        except bench.BenchError:
            continue
        other = edge_neighbour(tables, pair, window, store)
        if other is None:
            continue
        vectors = []
        for counts_here in sorted((pair, other)):
            found = temperature_of(tables, counts_here, window, store)
            result = arith.evaluate(tables, *counts_here, window, 0, *store)
            vectors.append(vector(f"{corner}_edge_{window_name(window)}_bin{found}", corner, window, 0, 1,
                                  store, model.TRIM_VDD, temp, counts_here, result))
        return vectors
    raise VectorError(f"no bin edge of {corner} in a window of {window} has exact ring periods on both sides")


# ----------------------------------------------------------------------------
# File
# ----------------------------------------------------------------------------

def corner_vectors(tables, table, corner, seed=SEED):
    generator = random.Random(seed)
    vectors = trim_vectors(tables, table, corner, generator)

    # Edges follow the last calibration, whose store they use.
    store = (vectors[-1]["proc"], vectors[-1]["offset"])
    for window in WINDOWS:
        vectors += edge_vectors(tables, table, corner, window, store)
    return vectors


# ----------------------------------------------------------------------------
# Bin search
# ----------------------------------------------------------------------------
# Conversions of the fast window at tt's position whose binary bin search
# ends each of its four ways: at bin 0 with the residual of bin 0 at or below
# zero (bin 0 alone) or above it (bins 0 and 1 interpolated), between two
# inner bins, and at bin 15 (bin 15 alone). Each is the count pair nearest
# tt's counts at 1.20 V, 27 C that ends so, with exact ring periods. Then
# conversions of those counts at both ends of the coordinate, position 0 and
# 28, and 31, which is held to 28.

SEARCH_ENDS     = ("bin0_alone", "bin0_shared", "inside", "bin15_alone")
SEARCH_POSITION = (2 + arith.NODE_BIAS) << arith.FRACTION_BITS
COORDINATE_ENDS = (0, arith.POSITION_MAX, (1 << arith.POSITION_BITS) - 1)


def search_end(tables, counts, window, position):
    """How the bin search of a conversion ends, one of SEARCH_ENDS."""
    result = arith.evaluate(tables, *counts, window, 0, position, 0)
    if result.temperature == arith.TEMP_BINS - 1:
        return "bin15_alone"
    if result.temperature:
        return "inside"
    _, error = arith.probe(tables, position, 0, arith.ratio(counts[0], window), result.m,
                           arith.m_square(result.m))
    return "bin0_alone" if error <= 0 else "bin0_shared"


def search_vectors(tables, table, corner):
    window = bench.FAST
    periods = table.periods(model.TRIM_VDD, CAL_TEMPS[1])
    aim = (round(window * periods[0] / periods[1]), round(window * periods[0] / periods[2]))

    # Nearest pair of each end on the bench's count grid, then one with exact periods
    step = max(1, window // 64)
    grid = range(int(bench.RATIO_LOW * window) + 2, int(bench.RATIO_HIGH * window) - 1, step)
    nearest = {}
    for c1 in grid:
        for c2 in grid:
            end = search_end(tables, (c1, c2), window, SEARCH_POSITION)
            distance = abs(c1 - aim[0]) + abs(c2 - aim[1])
            if end not in nearest or distance < nearest[end][0]:
                nearest[end] = (distance, (c1, c2))
    vectors = []
    for end in SEARCH_ENDS:
        if end not in nearest:
            raise VectorError(f"no counts of the fast window end the bin search as {end.replace('_', ' ')}")

        def score(c1, c2, end=end):
            return int(search_end(tables, (c1, c2), window, SEARCH_POSITION) != end)
        counts = bench.near_counts(*nearest[end][1], window, reach=2, score=score)
        if score(*counts):
            raise VectorError(f"no counts with exact ring periods end the bin search as {end.replace('_', ' ')}")
        store = (SEARCH_POSITION, 0)
        result = arith.evaluate(tables, *counts, window, 0, *store)
        vectors.append(vector(f"search_{end}", corner, window, 0, 0, store, 0.0, 0.0, counts, result))

    counts = bench.near_counts(*aim, window)
    for position in COORDINATE_ENDS:
        store = (position, 0)
        result = arith.evaluate(tables, *counts, window, 0, *store)
        vectors.append(vector(f"coordinate_end_{position}", corner, window, 0, 0, store, model.TRIM_VDD,
                              CAL_TEMPS[1], counts, result))
    return vectors


# ----------------------------------------------------------------------------
# Ends
# ----------------------------------------------------------------------------
# Counts at the ends of the fast window's range, where the offset of a
# calibration and the code of a conversion saturate, calibrations whose
# point lies below node 0 or past node 7 with an offset in range, and a ring
# that never runs. They follow the last corner's vectors and use no store.
# Each must reach the end that the controller bench's step of the same end
# reaches (benches/rtl.py, END_STEPS).

def end_vectors(tables, table, corner):
    window = bench.FAST

    def raw(result):
        return result.raw

    def lowest(result):
        return -result.raw

    # the end node first, then a held calibration, then an offset in range
    def lowest_position(result):
        return result.position, not bench.flagged(result), abs(result.raw - arith.CODE_REF)

    def highest_position(result):
        return -result.position, not bench.flagged(result), abs(result.raw - arith.CODE_REF)

    # name, end step, cal, position, offset, rank; the lowest reading needs
    # the last node's tables
    cases = (
        ("offset_high", "sat_calibrate_offset_high", 1, 0, 0, raw),
        ("offset_low", "sat_calibrate_offset_low", 1, 0, 0, lowest),
        ("below_node_0", "sat_calibrate_below_node_0", 1, 0, 0, lowest_position),
        ("past_node_7", "sat_calibrate_past_node_7", 1, 0, 0, highest_position),
        ("code_low", "sat_code_low", 0, arith.POSITION_MAX, -512, raw),
        ("code_high", "sat_code_high", 0, 0, 511, lowest),
    )
    vectors = []
    for name, end, cal, position, offset, rank in cases:
        counts = bench.extreme_counts(tables, window, rank, cal=cal, position=position, end=end)
        store = (0, 0) if cal else (position, offset)
        result = arith.evaluate(tables, *counts, window, cal, *store)
        problem = bench.end_problem(tables, end, counts, window, cal, result.status, result.code)
        if problem:
            raise VectorError(f"no counts of the fast window reach the end {name.replace('_', ' ')}: {problem}")
        vectors.append(vector(f"end_{name}", corner, window, cal, 0, store, 0.0, 0.0, counts, result))
    counts = drawn_counts(table, model.TRIM_VDD, CAL_TEMPS[1], window, random.Random(SEED))
    vectors.append(vector("end_timeout", corner, window, 0, 0, (0, 0), model.TRIM_VDD, CAL_TEMPS[1],
                          counts, arith.timeout_result(), dead="r2"))
    return vectors


def file_digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:16]


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def file_text(vectors, command, inputs):
    lines = ["# Generated file, do not edit. Rebuild with `make vectors`.",
             f"# Command  {command}"]
    lines += [f"# Input    {shown(path)}  sha256 {file_digest(path)}" for path in inputs]
    lines.append(f"# Seed     {SEED}, start phases of rm_model.window_counts, no jitter")
    lines.append(",".join(bench.VECTOR_COLUMNS))
    for row in vectors:
        lines.append(",".join(str(row[name]) for name in bench.VECTOR_COLUMNS))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model vectors of the controller bench")
    parser.add_argument("--out", default=str(OUT), help="vector file to write")
    parser.add_argument("--package", default=str(PACKAGE), help="generated tables")
    parser.add_argument("tables", nargs="*", default=[str(path) for path in TABLES],
                        help="ring tables, one for each of tt, ss_cold and ff_hot in that order")
    args = parser.parse_args(argv)
    if len(args.tables) != len(CORNERS):
        print(f"rm_vectors: {len(args.tables)} ring tables, {len(CORNERS)} expected", file=sys.stderr)
        return 2
    command = " ".join(["python3", "model/rm_vectors.py", "--out", str(shown(args.out))]
                       + [str(shown(path)) for path in args.tables])
    try:
        if not Path(args.package).is_file():
            raise VectorError(f"tables {args.package} not found")
        tables = arith.load_package(args.package)
        vectors = []
        for corner, path in zip(CORNERS, args.tables):
            table = model.read_table(path)
            vectors += corner_vectors(tables, table, corner)
        vectors += search_vectors(tables, model.read_table(args.tables[0]), CORNERS[0])
        vectors += end_vectors(tables, table, corner)
        text = file_text(vectors, command, list(args.tables) + [args.package])
    except (VectorError, model.ModelError, arith.ArithError, bench.BenchError) as error:
        print(f"rm_vectors: {error}", file=sys.stderr)
        return 2
    Path(args.out).write_text(text)
    print(f"{len(vectors)} vectors written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
