#!/usr/bin/env python3
# ============================================================================
# ring_process.py    process coordinate from the rings alone
# ============================================================================

import math
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import rm_arith as arith       # noqa: E402
import ring_runs               # noqa: E402
from measure import MeasureError   # noqa: E402

PACKAGE = ROOT / "rtl" / "rm_tables_pkg.sv"

# ----------------------------------------------------------------------------
# Calibration
# ----------------------------------------------------------------------------
# One fast calibration at the corner's supply and temperature, with the
# controller's inputs at their values after reset. The window is exactly
# WINDOW reference periods, so a ring of ratio R counts floor(WINDOW R +
# phase), as in the model; the start phase is fixed in the middle.

WINDOW     = 128
PHASE      = 0.5
PROC_RESET = 16
RINGS      = ("ref", "r1", "r2")


class BenchError(RuntimeError):
    pass


def window_counts(periods, window=WINDOW, phase=PHASE):
    """C1 and C2 of one window from divided periods (reference, R1, R2) in ns."""
    if len(periods) != 3 or not all(math.isfinite(value) and value > 0.0 for value in periods):
        raise BenchError(f"ring periods {periods} are not three positive numbers")
    t_ref, t_r1, t_r2 = periods
    return tuple(math.floor(window * t_ref / period + phase) for period in (t_r1, t_r2))


def calibrated_coordinate(tables, periods, evaluate=arith.evaluate, rounded=arith.rounded_coordinate):
    """Rounded process coordinate of one fast calibration, with its counts."""
    c1, c2 = window_counts(periods)
    result = evaluate(tables, c1, c2, window=WINDOW, cal=1, proc_code=PROC_RESET, offset=0)
    return rounded(result.position), c1, c2


def expected_coordinate(environ=os.environ):
    """The corner's proc_expected, a whole number."""
    text = environ.get("SIGNOFF_PROC_EXPECTED")
    if text is None:
        raise BenchError("SIGNOFF_PROC_EXPECTED is not set; the corner must give proc_expected")
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"proc_expected {text!r} is not a number") from None
    if not value == int(value):
        raise BenchError(f"proc_expected {text} is not a whole coordinate")
    return int(value)


def corner_point(environ=os.environ):
    """Supply and temperature of the run."""
    try:
        return float(environ["SIGNOFF_VDD"]), float(environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set") from None
    except ValueError:
        raise BenchError("SIGNOFF_VDD or SIGNOFF_TEMP is not a number") from None


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def simulate(folder, vdd, temp, environ=os.environ):
    header = environ.get("SIGNOFF_HEADER")
    netlist = environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and cells")
    points = [(vdd, temp)]
    log = ring_runs.run(ring_runs.deck_text(points, header, netlist), folder, "rings")
    row = ring_runs.rows_from_log(log, points)[0]
    return tuple(row[f"t_{ring}_ns"] for ring in RINGS)


def load_tables(path=PACKAGE):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"table package {path} not found")
    return arith.load_package(path)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "ring_process").resolve()
    try:
        expected = expected_coordinate()
        vdd, temp = corner_point()
        tables = load_tables()
        periods = simulate(folder, vdd, temp)
        coordinate, c1, c2 = calibrated_coordinate(tables, periods)
    except (BenchError, arith.ArithError, MeasureError, ring_runs.RunError) as error:
        print(f"ring process bench: {error}", file=sys.stderr)
        return 2
    print(f"divided periods at {vdd:g} V, {temp:g} C: " + ", ".join(
        f"{ring} {period:.4f} ns" for ring, period in zip(RINGS, periods)))
    print(f"fast calibration counts c1 {c1}, c2 {c2}, start phase {PHASE}")
    print(f"coordinate = {coordinate}")
    # The row's lone max of 0 takes the distance, as the calibrate deck does.
    print(f"proc_err = {abs(coordinate - expected)}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
