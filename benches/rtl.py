#!/usr/bin/env python3
# ============================================================================
# rtl.py    Icarus bench and reset test of railmeter_ctrl
# ============================================================================

import argparse
import math
import os
import random
import re
import resource
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tables"))
import rm_arith as arith    # noqa: E402
import rm_tables as generator  # noqa: E402

RTL_SOURCES = [
    "rtl/rm_tables_pkg.sv",
    "rtl/rm_sync2.sv",
    "rtl/rm_ref_window.sv",
    "rtl/rm_ring_counter.sv",
    "rtl/rm_multiplier.sv",
    "rtl/rm_divider.sv",
    "rtl/railmeter_ctrl.sv",
]
KIT_FOLDER    = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
KIT_CELLS     = ("sg13g2_udp.v", "sg13g2_stdcell.v")
COSIM_SOURCE  = "rtl/railmeter_cosim.sv"
RING_CLOCK    = "tests/rtl/tb_ring_clock.sv"
CTRL_BENCH    = "tests/rtl/tb_railmeter_ctrl.sv"
COSIM_BENCH   = "tests/rtl/tb_railmeter_cosim.sv"
UNIT_BENCH    = "tests/rtl/tb_rm_units.sv"
UNIT_SEED     = 20
PACKAGE       = ROOT / "rtl/rm_tables_pkg.sv"
VECTORS       = ROOT / "tests/cases/model_vectors.csv"
GATED_STEPS   = {"fast": "gate_fast", "fine": "gate_fine", "calibration_fast": "gate_calibration_fast"}

FAST          = 128
FINE          = 1024
REF_LOW_FS    = 10_000_000
REF_HIGH_FS   = 16_000_000
REF_AIM_FS    = 12_500_000
REF_DELAY_FS  = 2_500_000
RING_DELAY_FS = 3_000_000
GAP_LONG_PS   = 300_000
GAP_SHORT_PS  = 7_000
FS_PER_NS     = 1_000_000
VOLT_REF      = arith.CODE_REF / (1 << arith.CODE_FRAC)
STORE_START   = (2 + arith.NODE_BIAS) << (arith.FRACTION_BITS + arith.OFFSET_BITS)
TRIM_ROUNDING = 1 << (arith.OFFSET_SHIFT - 1)
# Ring clocks 1 to 5 times faster than the reference: the low end of the
# code is reached only near a count ratio of 5 (M near 0.8).
RATIO_LOW     = 1.0
RATIO_HIGH    = 5.0

PRE_NONE, PRE_ABORT, PRE_COMPLETE, PRE_ABORT_STOPPED = range(4)

_SUMMARY = re.compile(r"^summary steps (\d+) failures (\d+) x_outputs (\d+)\s*$")
_STEP    = re.compile(r"^step (\S+)( \S+)?: (pass|FAIL)\b")
_GATED   = re.compile(r"^gated_clk (\S+) (\d+)\s*$")
_NAME    = re.compile(r"^\w+$")


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Ring clocks with exact counts
# ----------------------------------------------------------------------------
# A window lasts exactly N reference periods. When that is a whole number of
# ring periods and no ring edge meets a reference edge, the count of a ring
# is that number whatever the phase, so every expected code is known before
# the run.

def table_point(tables, node, temperature, volt):
    """R1 and R2 that bin (node, temperature) predicts at a supply."""
    index = arith.table_index(node, temperature)
    r1 = (tables.r1_ref[index] / (1 << arith.RATIO_FRAC)
          + tables.r1_per_volt[index] / (1 << arith.R1_SLOPE_FRAC) * (volt - VOLT_REF))
    slope = tables.slope[index] / (1 << (arith.CODE_FRAC + arith.SLOPE_FRAC))
    curve = tables.curve[index] / (1 << (arith.CODE_FRAC + arith.CURVE_FRAC))
    intercept = tables.intercept[index] / (1 << (arith.CODE_FRAC + arith.VOLT_FRAC))
    m = (volt - intercept) / slope
    for _ in range(6):
        m -= (intercept + slope * m + curve * m * m - volt) / (slope + 2.0 * curve * m)
    return r1, r1 * (1.0 - m)


def target_counts(point, window):
    return round(point[0] * window), round(point[1] * window)


def ring_periods(c1, c2, window):
    """Reference, R1 and R2 periods in fs, even, giving exactly c1 and c2."""
    for count in (c1, c2):
        if not RATIO_LOW * window <= count <= RATIO_HIGH * window:
            return None
    step = 2
    for count in (c1, c2):
        need = 2 * count // math.gcd(2 * count, window)
        step = step * need // math.gcd(step, need)
    low = -(-REF_LOW_FS // step) * step
    if low > REF_HIGH_FS:
        return None
    candidates = range(low, REF_HIGH_FS + 1, step)
    reference = min(candidates, key=lambda value: abs(value - REF_AIM_FS))
    return reference, reference * window // c1, reference * window // c2


def near_counts(c1, c2, window, reach=6, score=None):
    """Feasible count pair near (c1, c2), by score or else by distance."""
    best = None
    for d1 in range(-reach, reach + 1):
        for d2 in range(-reach, reach + 1):
            pair = (c1 + d1, c2 + d2)
            if ring_periods(*pair, window) is None:
                continue
            rank = (score(*pair) if score else 0, abs(d1) + abs(d2))
            if best is None or rank < best[0]:
                best = (rank, pair)
    if best is None:
        raise BenchError(f"no ring periods give counts near {c1}, {c2} in a window of {window}")
    return best[1]


def bin_margin(tables, c1, c2, window, position):
    """Gap between the best and second R1 residual of the bin choice."""
    r1 = arith.ratio(c1, window)
    m = arith.m_value(c1, c2)
    residuals = []
    for temperature in range(arith.TEMP_BINS):
        entry = arith.blended_entry(tables, position, temperature)
        volt = arith.entry_voltage(entry, m, arith.m_square(m))
        residuals.append(abs(r1 - arith.entry_r1(entry, volt)))
    residuals.sort()
    return residuals[1] - residuals[0]


def edge_clearance(reference, ring, delay):
    """Closest approach in fs of a ring edge to a reference edge."""
    if reference == 0 or ring == 0:
        return None
    spacing = math.gcd(reference, ring)
    residue = (delay - REF_DELAY_FS) % spacing
    return min(residue, spacing - residue)


def ring_delays(period_sets):
    """Start delays of R1 and R2 that keep their edges off reference edges."""
    delays = []
    for ring in (1, 2):
        best = None
        for trial in range(64):
            delay = RING_DELAY_FS + ring * 411_000 + trial * 137_731
            clearances = [edge_clearance(periods[0], periods[ring], delay) for periods in period_sets]
            clearances = [value for value in clearances if value is not None]
            worst = min(clearances) if clearances else 1
            if best is None or worst > best[0]:
                best = (worst, delay)
        if best[0] < 1:
            raise BenchError("no ring start delay keeps R edges off reference edges")
        delays.append(best[1])
    return delays


# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------

@dataclass
class Step:
    name: str
    group: str
    window: int = FAST
    cal: int = 0
    proc: int = (2 + arith.NODE_BIAS) << arith.FRACTION_BITS
    offset: int = 0
    use_store: int = 0
    counts: tuple = (0, 0)
    dead: str = ""
    pre: int = PRE_NONE
    pre_counts: tuple = (0, 0)
    gap_ps: int = GAP_LONG_PS
    change: tuple = ()
    exact: int = -1
    status: int = 0
    same_as_store: int = 0
    timeout: int = 0
    periods: tuple = field(default=(0, 0, 0))
    pre_periods: tuple = field(default=(0, 0, 0))
    delays: tuple = field(default=(0, 0, 0))
    code: int = 0
    pre_code: int = 0
    store: int = 0


def bin_of(temp):
    """Temperature bin whose centre lies nearest a temperature in C."""
    centres = generator.temperature_centres()
    return min(range(arith.TEMP_BINS), key=lambda index: abs(centres[index] - temp))


def edge_pair(tables, node, low_bin, window):
    """Calibration counts between two bins of one node, closest to a bin-choice tie.

    The calibration must place the counts within half a node of the node.
    """
    low = table_point(tables, node, low_bin, VOLT_REF)
    high = table_point(tables, node, low_bin + 1, VOLT_REF)
    middle = ((low[0] + high[0]) / 2.0, (low[1] + high[1]) / 2.0)

    def off_node(position):
        return arith.rounded_coordinate(position) + arith.NODE_BIAS != node

    def closeness(c1, c2):
        found, _ = arith.split_calibration(arith.convert(tables, c1, c2, window, 1, 0, 0))
        return (off_node(found), bin_margin(tables, c1, c2, window, found))

    try:
        pair = near_counts(*target_counts(middle, window), window, reach=4, score=closeness)
    except BenchError:
        return None
    found, _ = arith.split_calibration(arith.convert(tables, *pair, window, 1, 0, 0))
    return None if off_node(found) else pair


def extreme_counts(tables, window, rank, cal=0, position=0):
    """Count pair with exact ring periods that ranks first by rank(result), over the bench's count range."""
    def ranked(c1, c2):
        return rank(arith.evaluate(tables, c1, c2, window, cal, position, 0))

    step = max(1, window // 16)
    grid = range(int(RATIO_LOW * window) + 2, int(RATIO_HIGH * window) - 1, step)
    best = min(((c1, c2) for c1 in grid for c2 in grid), key=lambda pair: ranked(*pair))
    return near_counts(*best, window, reach=2, score=ranked)


def plan_ctrl_steps(tables):
    """Directed steps of the controller bench, before expected values."""
    steps = []
    tt, cold, warm, hot = 2 + arith.NODE_BIAS, bin_of(0.0), bin_of(42.5), bin_of(85.0)
    last = arith.NODES - 1
    tt_position = tt << arith.FRACTION_BITS

    def counts(process, temperature, volt, window=FAST):
        return near_counts(*target_counts(table_point(tables, process, temperature, volt), window), window)

    steps += [
        Step("dr1_first", "DR1", counts=counts(tt, warm, 1.20)),
        Step("dr1_back_to_back", "DR1", counts=counts(tt, warm, 1.32)),
        Step("dr1_abort_window", "DR1", counts=counts(tt, warm + 2, 1.14),
             pre=PRE_ABORT, pre_counts=counts(tt, warm + 2, 1.08)),
        Step("dr1_dead_r2", "DR1", counts=counts(tt, warm, 1.20), dead="r2", timeout=1),
        Step("dr1_dead_ref", "DR1", counts=counts(tt, warm, 1.20), dead="ref", timeout=1),
        Step("dr1_dead_r1", "DR1", counts=counts(tt, warm, 1.20), dead="r1", timeout=1),
        Step("dr1_after_timeout", "DR1", counts=counts(tt - 1, cold + 2, 1.26)),
    ]

    # For every node, calibration counts between two neighbouring
    # temperature bins of that node, moved by a count or two to where the bin
    # choice is closest to a tie, then a conversion of the same counts, which
    # reads 1.20 V to within the offset's rounding.
    plan = [(node, FAST) for node in range(arith.NODES)] + [(tt, FINE)]
    for number, (node, window) in enumerate(plan):
        start = cold + (3 * number) % (hot - cold)
        candidates = [start + step for step in range(hot - cold)]
        pair = None
        for low_bin in candidates:
            low_bin = cold + (low_bin - cold) % (hot - cold)
            pair = edge_pair(tables, node, low_bin, window)
            if pair:
                break
        if pair is None:
            raise BenchError(f"no calibration counts of node {node} lie near a bin edge")
        steps += [
            Step(f"dr5_calibrate_{number}", "DR5", window=window, cal=1, counts=pair),
            Step(f"dr5_convert_{number}", "DR5", window=window, use_store=1, counts=pair,
                 exact=arith.CODE_REF),
        ]
    steps.append(Step("calibrate_again", "CAL", window=FINE, cal=1, use_store=1,
                      counts=steps[-1].counts, same_as_store=1))

    steps += [
        Step("dr9_fine_to_fast", "DR9", window=FINE, proc=tt_position + 1, offset=-25,
             counts=counts(tt, warm + 1, 1.20, FINE), change=(1, 1, 26, 300)),
        Step("dr9_fast_to_fine", "DR9", window=FAST, proc=tt_position - 6, offset=40,
             counts=counts(tt - 1, warm + 1, 1.24), change=(0, 0, 13, -300)),
    ]
    for position in range(arith.POSITION_MAX - 1, 1 << arith.POSITION_BITS):
        steps.append(Step(f"dr9_position_{position}", "DR9", proc=position, offset=-37,
                          counts=counts(last, hot - 1, 1.30)))
    for node in range(arith.NODES):
        for fraction in ((0, 1, 2, 3) if node < last else (0,)):
            position = (node << arith.FRACTION_BITS) + fraction
            steps.append(Step(f"code_{position}", "CODE", proc=position, offset=3 * position - 50,
                              counts=counts(node, warm, 1.14)))

    # Ends of the offset, the coordinate and the code, each with its status
    def raw_of(result):
        return result.raw

    steps += [
        Step("sat_calibrate_offset_high", "SAT", cal=1,
             counts=extreme_counts(tables, FAST, raw_of, cal=1)),
        Step("sat_calibrate_offset_low", "SAT", cal=1,
             counts=extreme_counts(tables, FAST, lambda result: -result.raw, cal=1)),
        Step("sat_calibrate_below_node_0", "SAT", cal=1,
             counts=extreme_counts(tables, FAST, lambda result: (result.position, abs(result.raw - 19661)), cal=1)),
        Step("sat_calibrate_past_node_7", "SAT", cal=1,
             counts=extreme_counts(tables, FAST, lambda result: (-result.position, abs(result.raw - 19661)), cal=1)),
        Step("sat_code_low", "SAT", proc=arith.POSITION_MAX, offset=-512,
             counts=extreme_counts(tables, FAST, raw_of, position=arith.POSITION_MAX)),
        Step("sat_code_high", "SAT", proc=0, offset=511,
             counts=extreme_counts(tables, FAST, lambda result: -result.raw, position=0)),
    ]

    steps += [
        Step("pulse_after_done", "PULSE", counts=counts(tt, hot - 1, 1.28),
             pre=PRE_COMPLETE, pre_counts=counts(tt, cold + 1, 1.10), gap_ps=GAP_SHORT_PS),
        Step("pulse_in_window", "PULSE", counts=counts(tt + 1, cold, 1.18), proc=tt_position + 4,
             pre=PRE_ABORT, pre_counts=counts(tt + 1, hot - 1, 1.30), gap_ps=GAP_SHORT_PS),
        Step("reset_clock_stopped_window", "RESET", counts=counts(tt - 2, warm, 1.22), proc=tt_position - 8,
             pre=PRE_ABORT_STOPPED, pre_counts=counts(tt - 2, hot - 2, 1.12)),
        Step("model_fine_ss_low", "MODEL", window=FINE, proc=tt_position - 7, offset=13,
             counts=counts(tt - 2, cold, 1.08, FINE)),
        Step("model_fine_ff_high", "MODEL", window=FINE, proc=tt_position + 9, offset=-512,
             counts=counts(tt + 2, hot, 1.32, FINE)),
        Step("model_fast_offset_max", "MODEL", proc=tt_position + 5, offset=511,
             counts=counts(tt + 1, hot - 2, 1.16)),
    ]

    # Gated clk edges are counted at a reference period close to 12.5 ns.
    for name, window, cal in ((GATED_STEPS["fast"], FAST, 0), (GATED_STEPS["fine"], FINE, 0),
                              (GATED_STEPS["calibration_fast"], FAST, 1)):
        def period_miss(c1, c2, window=window):
            return abs(ring_periods(c1, c2, window)[0] - REF_AIM_FS)
        target = target_counts(table_point(tables, tt, warm, 1.20), window)
        steps.append(Step(name, "GATE", window=window, cal=cal,
                          counts=near_counts(*target, window, score=period_miss)))
    return steps


def plan_cosim_steps(tables):
    warm = bin_of(42.5)
    tt = 2 + arith.NODE_BIAS

    def counts(process, temperature, volt, window=FAST):
        return near_counts(*target_counts(table_point(tables, process, temperature, volt), window), window)

    return [
        Step("cosim_calibrate", "STORE", cal=1, counts=counts(tt, warm, 1.20)),
        Step("cosim_convert_same", "STORE", use_store=1, counts=counts(tt, warm, 1.20), exact=arith.CODE_REF),
        Step("cosim_convert_low", "STORE", use_store=1, counts=counts(tt, warm, 1.08)),
        Step("cosim_calibrate_fine", "STORE", window=FINE, cal=1, counts=counts(tt + 2, warm - 2, 1.20, FINE)),
    ]


def resolve(steps, tables):
    """Ring periods, delays and expected codes, with the trim store followed."""
    store = STORE_START
    for step in steps:
        step.periods = ring_periods(*step.counts, step.window)
        if step.periods is None:
            raise BenchError(f"step {step.name} has no exact ring periods")
        if step.dead:
            dead = ("ref", "r1", "r2").index(step.dead)
            step.periods = tuple(0 if index == dead else value for index, value in enumerate(step.periods))
        sets = [step.periods]
        if step.pre != PRE_NONE:
            step.pre_periods = ring_periods(*step.pre_counts, step.window)
            if step.pre_periods is None:
                raise BenchError(f"step {step.name} has no exact ring periods before its pulse")
            sets.append(step.pre_periods)
            step.pre_code = arith.convert(tables, *step.pre_counts, step.window, 0, step.proc, step.offset)
        step.delays = (REF_DELAY_FS, *ring_delays(sets))
        if step.use_store:
            proc, offset = arith.split_calibration(store)
        else:
            proc, offset = step.proc, step.offset
        if step.timeout:
            result = arith.timeout_result()
        else:
            result = arith.evaluate(tables, *step.counts, step.window, step.cal, proc, offset)
        step.code, step.status = result.code, result.status
        if step.cal and not step.timeout:
            store = step.code
        step.store = store
    return steps


def check_plan(steps):
    """Steps that could pass on stale counts are refused before the run."""
    codes = {step.name: step for step in steps}
    pairs = [(codes["dr1_first"], codes["dr1_back_to_back"].code)]
    pairs += [(step, step.pre_code) for step in steps if step.pre != PRE_NONE]
    for step, other in pairs:
        if step.code == other or (step.pre != PRE_NONE and step.counts == step.pre_counts):
            raise BenchError(f"step {step.name} cannot tell a fresh conversion from a stale one")


# What each end step must reach, so that a change of the tables cannot leave
# it short of its end unseen: status, then the calibration's position and
# offset steps (None where any will do), whether the measured point lies
# past an end node, and whether the offset was held.
END_STEPS = {
    "sat_calibrate_offset_high":  (arith.STATUS_CALIBRATION, None, (1 << (arith.OFFSET_BITS - 1)) - 1, None, True),
    "sat_calibrate_offset_low":   (arith.STATUS_CALIBRATION, None, -(1 << (arith.OFFSET_BITS - 1)), None, True),
    "sat_calibrate_below_node_0": (arith.STATUS_CALIBRATION, 0, None, True, False),
    "sat_calibrate_past_node_7":  (arith.STATUS_CALIBRATION, arith.POSITION_MAX, None, True, False),
    "sat_code_low":               (arith.STATUS_CODE, None, None, None, None),
    "sat_code_high":              (arith.STATUS_CODE, None, None, None, None),
}


def end_problem(tables, name, counts, window, cal, status, code):
    """Why a step or vector meant for an end of the offset, coordinate or code misses it, or None."""
    want_status, want_position, want_steps, want_outside, want_held = END_STEPS[name]
    if status != want_status:
        return f"status {status}, {want_status} expected"
    if not cal:
        end = arith.CODE_MIN if name.endswith("low") else arith.CODE_MAX
        return None if code == end else f"code {code}, {end} expected"
    position, steps = arith.split_calibration(code)
    _, outside = arith.calibration_position(tables, arith.ratio(counts[0], window), arith.ratio(counts[1], window))
    raw = arith.evaluate(tables, *counts, window, cal, 0, 0).raw
    _, held = arith.offset_steps(raw)
    for what, found, wanted in (("position", position, want_position), ("offset steps", steps, want_steps),
                                ("past an end node", outside, want_outside), ("offset held", held, want_held)):
        if wanted is not None and found != wanted:
            return f"{what} {found}, {wanted} expected"
    return None


def check_ends(steps, tables):
    """Every end step reaches its end; a missing one fails."""
    found = {step.name: step for step in steps if step.name in END_STEPS}
    missing = sorted(set(END_STEPS) - set(found))
    if missing:
        raise BenchError(f"no end step {', '.join(missing)}")
    for name, step in found.items():
        problem = end_problem(tables, name, step.counts, step.window, step.cal, step.status, step.code)
        if problem:
            raise BenchError(f"step {name} misses its end: {problem}")


# ----------------------------------------------------------------------------
# Model vectors
# ----------------------------------------------------------------------------
# Counts and codes that the behavioural model wrote for every corner. A row
# that uses the store carries the process code and offset that the last
# calibration row before it returned.

VECTOR_COLUMNS = ("name", "corner", "window", "cal", "use_store", "proc", "offset",
                  "vdd", "temp", "c1", "c2", "dead", "code", "status")
VECTOR_KINDS   = (str, str, int, int, int, int, int, float, float, int, int, str, int, int)
DEAD_RINGS     = ("", "ref", "r1", "r2")


@dataclass
class Vector:
    name: str
    corner: str
    window: int
    cal: int
    use_store: int
    proc: int
    offset: int
    vdd: float
    temp: float
    c1: int
    c2: int
    dead: str
    code: int
    status: int


def vector_problem(vector, names, calibrated):
    offset_low, offset_high = arith.field_range(arith.OFFSET_BITS, True)
    if not _NAME.match(vector.name) or vector.name in names:
        return f"name {vector.name!r} is not a unique plain name"
    if vector.window not in (FAST, FINE):
        return f"window {vector.window} is neither {FAST} nor {FINE}"
    if vector.cal not in (0, 1) or vector.use_store not in (0, 1):
        return "cal and use_store must be 0 or 1"
    if not 0 <= vector.proc < 1 << arith.POSITION_BITS or not offset_low <= vector.offset <= offset_high:
        return f"process position {vector.proc} or offset {vector.offset} out of range"
    if vector.dead not in DEAD_RINGS:
        return f"dead ring {vector.dead!r} is none of ref, r1 and r2"
    if not 0 <= vector.status < 8:
        return f"status {vector.status} does not fit 3 bits"
    if not all(0 <= count < 1 << arith.COUNT_BITS for count in (vector.c1, vector.c2)):
        return f"counts {vector.c1}, {vector.c2} do not fit {arith.COUNT_BITS} bits"
    if not 0 <= vector.code <= arith.CODE_MAX:
        return f"code {vector.code} does not fit {arith.CODE_BITS} bits"
    if vector.use_store and not calibrated:
        return "uses the store before any calibration row"
    return None


def read_vectors(path):
    """Rows of the model vector file; a missing, empty or unreadable file fails."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"model vector file {path} not found")
    lines = [(number, line.strip()) for number, line in enumerate(path.read_text().splitlines(), start=1)
             if line.strip() and not line.startswith("#")]
    if not lines or tuple(lines[0][1].split(",")) != VECTOR_COLUMNS:
        raise BenchError(f"{path} does not begin with the columns {','.join(VECTOR_COLUMNS)}")
    vectors, names, calibrated = [], set(), False
    for number, line in lines[1:]:
        fields = [text.strip() for text in line.split(",")]
        if len(fields) != len(VECTOR_COLUMNS):
            raise BenchError(f"{path} line {number} has {len(fields)} fields, {len(VECTOR_COLUMNS)} expected")
        try:
            vector = Vector(*(kind(text) for kind, text in zip(VECTOR_KINDS, fields)))
        except ValueError:
            raise BenchError(f"{path} line {number} is not readable") from None
        problem = vector_problem(vector, names, calibrated)
        if problem:
            raise BenchError(f"{path} line {number}: {problem}")
        names.add(vector.name)
        calibrated = calibrated or bool(vector.cal)
        vectors.append(vector)
    if not vectors:
        raise BenchError(f"{path} holds no vectors")
    return vectors


def check_vectors(vectors, tables):
    """Messages for every code or stored trim of the file that the arithmetic does not give."""
    problems = []
    store = None
    for vector in vectors:
        if vector.use_store and (vector.proc, vector.offset) != store:
            problems.append((vector.name, f"stored process position {vector.proc} and offset {vector.offset} "
                                          f"in the file, the calibration before gives {store}"))
        if vector.dead:
            result = arith.timeout_result()
        else:
            result = arith.evaluate(tables, vector.c1, vector.c2, vector.window, vector.cal,
                                    vector.proc, vector.offset)
        if (result.code, result.status) != (vector.code, vector.status):
            problems.append((vector.name, f"code {vector.code} status {vector.status} in the file, "
                                          f"the arithmetic gives {result.code} status {result.status}"))
        if vector.cal and not vector.dead:
            store = arith.split_calibration(vector.code)
    return problems


def vector_steps(vectors):
    """Controller steps of the vectors; every one must have exact ring periods."""
    missing = [f"{vector.name} ({vector.c1}, {vector.c2} in {vector.window})" for vector in vectors
               if ring_periods(vector.c1, vector.c2, vector.window) is None]
    if missing:
        raise BenchError(f"no exact ring periods for model vectors {', '.join(missing)}")
    return [Step(f"vector_{vector.name}", "VECTOR", window=vector.window, cal=vector.cal,
                 proc=vector.proc, offset=vector.offset, use_store=vector.use_store,
                 counts=(vector.c1, vector.c2), dead=vector.dead, timeout=int(bool(vector.dead)))
            for vector in vectors]


# ----------------------------------------------------------------------------
# Include files
# ----------------------------------------------------------------------------

CTRL_COLUMNS = [
    ("step_name",          "string", lambda s: f'"{s.name}"'),
    ("step_group",         "string", lambda s: f'"{s.group}"'),
    ("step_pre",           "int",    lambda s: s.pre),
    ("step_gap_ps",        "int",    lambda s: s.gap_ps),
    ("step_pre_ref",       "int",    lambda s: s.pre_periods[0]),
    ("step_pre_r1",        "int",    lambda s: s.pre_periods[1]),
    ("step_pre_r2",        "int",    lambda s: s.pre_periods[2]),
    ("step_pre_code",      "int",    lambda s: s.pre_code),
    ("step_ref",           "int",    lambda s: s.periods[0]),
    ("step_r1",            "int",    lambda s: s.periods[1]),
    ("step_r2",            "int",    lambda s: s.periods[2]),
    ("step_ref_delay",     "int",    lambda s: s.delays[0]),
    ("step_r1_delay",      "int",    lambda s: s.delays[1]),
    ("step_r2_delay",      "int",    lambda s: s.delays[2]),
    ("step_fast",          "int",    lambda s: int(s.window == FAST)),
    ("step_cal",           "int",    lambda s: s.cal),
    ("step_proc",          "int",    lambda s: s.proc),
    ("step_offset",        "int",    lambda s: s.offset),
    ("step_use_store",     "int",    lambda s: s.use_store),
    ("step_change",        "int",    lambda s: int(bool(s.change))),
    ("step_change_fast",   "int",    lambda s: s.change[0] if s.change else 0),
    ("step_change_cal",    "int",    lambda s: s.change[1] if s.change else 0),
    ("step_change_proc",   "int",    lambda s: s.change[2] if s.change else 0),
    ("step_change_offset", "int",    lambda s: s.change[3] if s.change else 0),
    ("step_c1",            "int",    lambda s: s.counts[0]),
    ("step_c2",            "int",    lambda s: s.counts[1]),
    ("step_code",          "int",    lambda s: s.code),
    ("step_exact",         "int",    lambda s: s.exact),
    ("step_same_as_store", "int",    lambda s: s.same_as_store),
    ("step_timeout",       "int",    lambda s: s.timeout),
    ("step_status",        "int",    lambda s: s.status),
]

COSIM_COLUMNS = [
    ("cosim_name",      "string", lambda s: f'"{s.name}"'),
    ("cosim_group",     "string", lambda s: f'"{s.group}"'),
    ("cosim_fast",      "int",    lambda s: int(s.window == FAST)),
    ("cosim_cal",       "int",    lambda s: s.cal),
    ("cosim_ref",       "int",    lambda s: s.periods[0]),
    ("cosim_r1",        "int",    lambda s: s.periods[1]),
    ("cosim_r2",        "int",    lambda s: s.periods[2]),
    ("cosim_ref_delay", "int",    lambda s: s.delays[0]),
    ("cosim_r1_delay",  "int",    lambda s: s.delays[1]),
    ("cosim_r2_delay",  "int",    lambda s: s.delays[2]),
    ("cosim_code",      "int",    lambda s: s.code),
    ("cosim_store",     "int",    lambda s: s.store),
]


def include_text(steps, columns, count_name, loader):
    lines = [f"// Generated by benches/rtl.py from {PACKAGE.relative_to(ROOT)}; not committed.",
             f"localparam int {count_name} = {len(steps)};"]
    for name, kind, _ in columns:
        lines.append(f"{kind} {name} [{count_name}];")
    lines.append(f"task automatic {loader}();")
    for index, step in enumerate(steps):
        for name, _, value in columns:
            lines.append(f"  {name}[{index}] = {value(step)};")
    lines.append("endtask")
    return "\n".join(lines) + "\n"


def unit_text():
    """Divider and multiplier vectors, edges first, then fixed-seed draws."""
    generator = random.Random(UNIT_SEED)
    limit = 1 << (arith.OPERAND_BITS - 1)
    pairs = [(0, 1), (1, 1), (7, 1), (8, 1), (799, 100), (800, 100), (5, 0), (0, 0),
             (8191, 8191), (8191, 1024), (8191, 1023), (1, 8191), (4095, 512)]
    pairs += [(generator.randrange(8192), generator.randrange(1, 8192)) for _ in range(40)]
    products = [(0, 0), (-limit, -limit), (-limit, limit - 1), (limit - 1, limit - 1),
                (-1, 1), (-1, -1), (1, -limit), (12345, -678)]
    products += [(generator.randrange(-limit, limit), generator.randrange(-limit, limit))
                 for _ in range(40)]
    lines = ["// Generated by benches/rtl.py; not committed.",
             f"localparam int DIVIDE_COUNT = {len(pairs)};",
             f"localparam int MULTIPLY_COUNT = {len(products)};",
             "int divide_dividend [DIVIDE_COUNT];",
             "int divide_divisor [DIVIDE_COUNT];",
             "int divide_quotient [DIVIDE_COUNT];",
             "int multiply_a [MULTIPLY_COUNT];",
             "int multiply_b [MULTIPLY_COUNT];",
             "longint multiply_product [MULTIPLY_COUNT];",
             "task automatic load_unit_steps();"]
    for index, (dividend, divisor) in enumerate(pairs):
        quotient = abs(arith.m_value(divisor, divisor - dividend))
        lines += [f"  divide_dividend[{index}] = {dividend};",
                  f"  divide_divisor[{index}] = {divisor};",
                  f"  divide_quotient[{index}] = {quotient};"]
    for index, (a, b) in enumerate(products):
        lines += [f"  multiply_a[{index}] = {a};",
                  f"  multiply_b[{index}] = {b};",
                  f"  multiply_product[{index}] = {a * b};"]
    lines.append("endtask")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def run_tool(command, cwd, what):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{what} could not run: {error}") from error
    if result.returncode != 0:
        raise BenchError(f"{what} failed with exit {result.returncode}:\n{result.stderr}{result.stdout}")
    return result


def kit_cells():
    """Verilog model and primitives of the kit's standard cells."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set, so the kit's cell model cannot be read")
    paths = [Path(pdk_root) / KIT_FOLDER / name for name in KIT_CELLS]
    for path in paths:
        if not path.is_file():
            raise BenchError(f"the kit's cell model {path} is missing")
    return paths


def split_warnings(lines, kit_paths):
    """Own compiler lines, and the kit model's lines counted by message."""
    prefixes = tuple(f"{path}:" for path in kit_paths)
    own, kit = [], {}
    for line in lines:
        if not line.strip():
            continue
        if line.startswith(prefixes):
            message = line.split(": ", 1)[1] if ": " in line else line
            kit[message] = kit.get(message, 0) + 1
        else:
            own.append(line)
    return own, kit


def simulate(workdir, bench, top, extra_sources, plusargs=()):
    binary = workdir / f"{top}.vvp"
    kit = kit_cells()
    sources = [str(path) for path in kit]
    sources += [str(ROOT / path) for path in RTL_SOURCES + extra_sources + [RING_CLOCK, bench]]
    compiled = run_tool(["iverilog", "-g2012", "-Wall", "-I", str(workdir), "-s", top,
                         "-o", str(binary)] + sources, workdir, f"iverilog of {top}")
    warnings, kit_messages = split_warnings(compiled.stderr.splitlines(), kit)
    ran = run_tool(["vvp", "-n", str(binary)] + list(plusargs), workdir, f"vvp of {top}")
    return ran.stdout, warnings, kit_messages


def parse_summary(text, expected_steps):
    """Failures and unknown output bits from a testbench transcript."""
    summaries = [match for match in map(_SUMMARY.match, text.splitlines()) if match]
    if len(summaries) != 1:
        raise BenchError(f"{len(summaries)} summary lines in the transcript, 1 expected")
    steps, failures, unknown = (int(value) for value in summaries[0].groups())
    if steps != expected_steps:
        raise BenchError(f"{steps} steps ran, {expected_steps} expected")
    reported = sum(1 for line in text.splitlines()
                   if (match := _STEP.match(line)) and match.group(3) == "FAIL")
    if (failures == 0) != (reported == 0):
        raise BenchError(f"summary gives {failures} failures but {reported} FAIL lines appear")
    return failures, unknown


_LOG = re.compile(
    r"^conversion (\d+) start (-?[\d.]+) end (-?[\d.]+) cal ([01]) range ([01]) "
    r"proc (\d+) offset (-?\d+)"
    r" ref (-?[\d.]+) (-?[\d.]+) (-?[\d.]+) (-?[\d.]+)"
    r" r1 (-?[\d.]+) (-?[\d.]+) (-?[\d.]+) (-?[\d.]+)"
    r" r2 (-?[\d.]+) (-?[\d.]+) (-?[\d.]+) (-?[\d.]+)"
    r" c1 (\d+) c2 (\d+) code (\d+)$")


def parse_log(text):
    """Records of the wrapper's conversion log; any other line fails."""
    records = []
    for line in text.splitlines():
        match = _LOG.match(line)
        if not match:
            raise BenchError(f"unreadable conversion log line: {line!r}")
        values = match.groups()
        records.append({
            "number": int(values[0]), "start": float(values[1]), "end": float(values[2]),
            "cal": int(values[3]), "fast": int(values[4]), "proc": int(values[5]),
            "offset": int(values[6]),
            "ref": tuple(float(value) for value in values[7:11]),
            "r1": tuple(float(value) for value in values[11:15]),
            "r2": tuple(float(value) for value in values[15:19]),
            "c1": int(values[19]), "c2": int(values[20]), "code": int(values[21]),
        })
    return records


def check_log(records, steps):
    """Messages for every way the log disagrees with the cosim steps."""
    problems = []
    if len(records) != len(steps):
        return [f"{len(records)} log lines, {len(steps)} conversions run"]
    for number, (record, step) in enumerate(zip(records, steps), start=1):
        window = FAST if record["fast"] else FINE
        if record["number"] != number:
            problems.append(f"log line {number} is numbered {record['number']}")
        if (record["c1"], record["c2"], record["code"]) != (*step.counts, step.code):
            problems.append(f"log line {number} holds counts {record['c1']} {record['c2']} and code "
                            f"{record['code']}, expected {step.counts[0]} {step.counts[1]} {step.code}")
        if record["cal"] != step.cal or window != step.window:
            problems.append(f"log line {number} holds the wrong cal or range")
        rise, fall, first, last = record["ref"]
        width_ns = window * step.periods[0] / FS_PER_NS
        if abs(fall - rise - width_ns) > 0.002:
            problems.append(f"log line {number} gate width {fall - rise:.3f} ns, expected {width_ns:.3f}")
        for ring in ("r1", "r2"):
            rise, fall, first, last = record[ring]
            if not 0.0 < rise < first <= last <= fall:
                problems.append(f"log line {number} {ring} edges out of order")
    return problems


def parse_gated(text, names):
    """Gated clk edges of the named steps, from enable to done."""
    found = {}
    for line in text.splitlines():
        match = _GATED.match(line)
        if match:
            if match.group(1) in found:
                raise BenchError(f"two gated_clk lines for step {match.group(1)}")
            found[match.group(1)] = int(match.group(2))
        elif line.startswith("gated_clk"):
            raise BenchError(f"unreadable gated_clk line: {line!r}")
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no gated_clk line for step {', '.join(missing)}")
    return {name: found[name] for name in names}


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description="Icarus bench and reset test of railmeter_ctrl")
    parser.add_argument("--vectors", default=str(VECTORS), help="model vector file")
    args = parser.parse_args(argv)
    workdir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "rtl").resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    try:
        tables = arith.load_package(PACKAGE)
        vectors = read_vectors(args.vectors)
        vector_problems = check_vectors(vectors, tables)
        model_steps = vector_steps(vectors)
        ctrl_steps = resolve(plan_ctrl_steps(tables) + model_steps, tables)
        check_plan(ctrl_steps)
        check_ends(ctrl_steps, tables)

        # The controller is held to the file's codes, and the file to the
        # arithmetic above, so a wrong file fails even where the RTL agrees.
        for step, vector in zip(model_steps, vectors):
            step.code, step.status = vector.code, vector.status

        cosim_steps = resolve(plan_cosim_steps(tables), tables)
        (workdir / "rtl_cases.svh").write_text(
            include_text(ctrl_steps, CTRL_COLUMNS, "STEP_COUNT", "load_steps"))
        (workdir / "rtl_cosim_cases.svh").write_text(
            include_text(cosim_steps, COSIM_COLUMNS, "COSIM_COUNT", "load_cosim_steps"))

        (workdir / "rtl_unit_cases.svh").write_text(unit_text())

        unit_text_out, unit_warnings, unit_kit = simulate(workdir, UNIT_BENCH, "tb_rm_units", [])
        ctrl_text, ctrl_warnings, ctrl_kit = simulate(workdir, CTRL_BENCH, "tb_railmeter_ctrl", [])
        log_path = workdir / "railmeter_cosim.log"
        if log_path.exists():
            log_path.unlink()
        cosim_text, cosim_warnings, cosim_kit = simulate(workdir, COSIM_BENCH, "tb_railmeter_cosim",
                                                         [COSIM_SOURCE], [f"+railmeter_log:{log_path}"])
        ctrl_failures, ctrl_unknown = parse_summary(ctrl_text, len(ctrl_steps))
        cosim_failures, cosim_unknown = parse_summary(cosim_text, len(cosim_steps))
        unit_failures, unit_unknown = parse_summary(unit_text_out, 2)
        gated = parse_gated(ctrl_text, GATED_STEPS.values())
        if not log_path.is_file():
            raise BenchError(f"the wrapper wrote no log at {log_path}")
        log_problems = check_log(parse_log(log_path.read_text()), cosim_steps)
    except (BenchError, arith.ArithError) as error:
        print(f"rtl bench: {error}", file=sys.stderr)
        return 2

    for line in unit_text_out.splitlines() + ctrl_text.splitlines() + cosim_text.splitlines():
        if _STEP.match(line):
            print(line)
    for problem in log_problems:
        print(f"step cosim_log: FAIL {problem}")
    for name, problem in vector_problems:
        print(f"step vector_{name}: FAIL {problem}")
    for warning in unit_warnings + ctrl_warnings + cosim_warnings:
        print(f"iverilog warning: {warning.replace('=', ' ')}")

    # The kit's cell model draws Icarus messages on specify paths that Icarus
    # skips. They are counted apart from the project's own warnings.
    for message in sorted(set(unit_kit) | set(ctrl_kit) | set(cosim_kit)):
        times = [kit.get(message, 0) for kit in (unit_kit, ctrl_kit, cosim_kit)]
        print(f"iverilog kit cell model, {max(times)} times a compile: {message.replace('=', ' ')}")
    print(f"steps run: 2 unit, {len(ctrl_steps)} controller ({len(model_steps)} model vectors), "
          f"{len(cosim_steps)} wrapper, in {time.monotonic() - started:.1f} s")
    failures = unit_failures + ctrl_failures + cosim_failures + len(log_problems) + len(vector_problems)
    print(f"failures = {failures}")
    print(f"x_outputs = {unit_unknown + ctrl_unknown + cosim_unknown}")
    print(f"model_vectors = {len(model_steps)}")
    for window, name in GATED_STEPS.items():
        print(f"gated_clk_cycles_{window} = {gated[name]}")
    print(f"cpu_s = {cpu_seconds():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
