#!/usr/bin/env python3
# ============================================================================
# convert.py    whole-circuit calibration and conversions, fast window
# ============================================================================

import math
import os
import re
import resource
import select
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import wholecircuit as wc      # noqa: E402
import ring_runs               # noqa: E402
import rm_arith as arith       # noqa: E402
import rm_model as model       # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# ----------------------------------------------------------------------------
# Sequence
# ----------------------------------------------------------------------------
# One calibration at 1.20 V, then conversions at 1.32, 1.20 and 1.08 V, each
# in a slot and a deck of its own. A conversion's deck starts with the trim
# store holding the calibration's code (+railmeter_store), so the three
# conversions can run side by side once the calibration has ended; the
# rings are powered down between slots, so a slot starts from the same
# state either way. CONVERT_JOBS sets how many decks run at once (1 unless
# set, as signoff counts a bench run as one core; `make convert` sets 4).

# Each slot holds the controller's worst-case cycle count of its kind from
# benches/ctrl_cycles.inc (`make cycles`), counted from the clk edge after
# enable rises, and a margin, and the code is read at its end. Enable falls
# READ_NS or a little more after the read, and the rail moves in the middle
# of the release after it. A slot is a whole number of clk periods, so that
# every enable edge falls midway between two clk edges, as the first does.

SEQUENCE = [
    # volts  cal  cycle count of the slot
    (1.20,   1,   "cycles_fast_calibration"),
    (1.32,   0,   "cycles_fast_conversion"),
    (1.20,   0,   "cycles_fast_conversion"),
    (1.08,   0,   "cycles_fast_conversion"),
]
CYCLES        = ROOT / "benches" / "ctrl_cycles.inc"
CLK_NS        = 20
MARGIN_CYCLES = 20
ENABLE_NS     = 400
READ_NS       = 50
RELEASE_NS    = 600
EDGE_NS       = 100
SOURCE_OHM    = 5


def sequence_steps(cycles):
    """(volts, cal, slot_ns, read_ns) of each slot from the cycle counts by name, read_ns from the slot's start."""
    steps = []
    for volts, cal, name in SEQUENCE:
        if name not in cycles:
            raise wc.MeasureError(f"no cycle count {name} for the slot at {volts:.2f} V")
        read = ENABLE_NS + (cycles[name] + MARGIN_CYCLES) * CLK_NS
        slot = math.ceil((read + READ_NS + RELEASE_NS) / CLK_NS) * CLK_NS
        steps.append((volts, cal, slot, read))
    return steps


def slot_starts(steps):
    starts, time = [], 0.0
    for _, _, slot, _ in steps:
        starts.append(time)
        time += slot
    return starts, time


def code_time(steps, index):
    starts, _ = slot_starts(steps)
    return starts[index] + steps[index][3]


def vmon_pwl(steps):
    starts, _ = slot_starts(steps)
    points = [(0.0, steps[0][0])]
    for index in range(1, len(steps)):
        start = starts[index] - RELEASE_NS / 2
        points += [(start, steps[index - 1][0]), (start + EDGE_NS, steps[index][0])]
    _, stop = slot_starts(steps)
    points.append((stop, steps[-1][0]))
    return " ".join(f"{t}n {v}" for t, v in points)


def enable_pwl(steps):
    starts, _ = slot_starts(steps)
    points = [(0.0, 0.0)]
    for index, (_, _, slot, _) in enumerate(steps):
        rise = starts[index] + ENABLE_NS
        fall = starts[index] + slot - RELEASE_NS
        points += [(rise, 0.0), (rise + 0.2, 1.2), (fall, 1.2), (fall + 0.2, 0.0)]
    return " ".join(f"{t}n {v}" for t, v in points)


def cal_pwl(steps):
    starts, _ = slot_starts(steps)
    points = []
    for index, (_, cal, _, _) in enumerate(steps):
        level = 1.2 if cal else 0.0
        begin = starts[index] - RELEASE_NS / 2 if index else 0.0
        points += [(begin + 1, level), (starts[index] + steps[index][2] - RELEASE_NS / 2, level)]
    return " ".join(f"{t}n {v}" for t, v in points)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def measures(steps):
    lines, names = [], []
    for index in range(len(steps)):
        slot = index + 1
        at = code_time(steps, index)
        lines.append(f"meas tran ten{slot} when v(xh.ring_en)=0.6 rise={slot}")
        lines.append(f"meas tran tdis{slot} when v(xh.ring_en)=0.6 fall={slot}")
        lines.append(f"meas tran vavg{slot} avg v(vmon) from=ten{slot} to=tdis{slot}")
        lines.append(f"meas tran done{slot} find v(done_a) at={at}n")
        names += [f"ten{slot}", f"tdis{slot}", f"vavg{slot}", f"done{slot}"]
        for bit in range(wc.CODE_BITS):
            lines.append(f"meas tran c{slot}_{bit} find v(c{bit}) at={at}n")
            names.append(f"c{slot}_{bit}")
    return lines, names


# The whole circuit runs at reltol=5e-4 to fit its CPU budget: load time of
# the PSP devices dominates, and 1e-4 doubled the run. 1e-3 took about 10%
# less (clean-clone CI runs of commits 18eac65 and 25b3e9c), but under the
# seed 1 mismatch draw at ss_cold it stopped with
# "Timestep too small" inside a window, once on an earlier design and once
# on the present one, where 5e-4 ran through (design note on the
# whole-circuit run stopped under one mismatch draw); the calibrate deck had
# met the same at tt, 85 C.
# The largest step is 1 ns: inside the windows the ring edges hold the step
# near 33 ps on average, and outside them only the controller's digital
# clock switches, which puts no time point into the analog solution (the
# harness). A 200 ps cap, as before, only added time points between the
# windows. CONVERT_SOLVER=sweep selects the channel sweeps' settings instead,
# for the run that bounds the numerical error of the bench's figure.

SOLVERS = {
    # name     reltol  step cap
    "bench":  ("5e-4", "1n"),
    "sweep":  ("1e-4", "20p"),
}


def solver_settings():
    name = os.environ.get("CONVERT_SOLVER", "bench")
    if name not in SOLVERS:
        sys.exit(f"unknown CONVERT_SOLVER {name!r}; expected one of {', '.join(SOLVERS)}")
    return SOLVERS[name]


def write_deck(folder, model, steps, store=None):
    """Deck of the slots in steps, in folder; store is the trim store's code at the start, or the wrapper's own."""
    reltol, step = solver_settings()
    _, stop = slot_starts(steps)
    lines, names = measures(steps)
    code_nodes = " ".join(f"c{bit}" for bit in range(wc.CODE_BITS))
    args = [str(model), f"+railmeter_log:{folder / 'windows.log'}"]
    if store is not None:
        args.append(f"+railmeter_store:{store}")
    sim_args = " ".join(f'"{arg}"' for arg in args)
    deck = f"""* convert: whole circuit, fast calibration or conversion
.include {os.environ['SIGNOFF_HEADER']}
.option reltol={reltol}
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT}/circuits/railmeter_analog.spice
.include {ROOT}/circuits/rm_rings.spice
.include {ROOT}/benches/harness.spice

.model railmeter_cosim d_cosim simulation="ivlng" sim_args=[{sim_args}]

vsource vsrc 0 pwl({vmon_pwl(steps)})
rsource vsrc vmon {SOURCE_OHM}
venable en_src 0 pwl({enable_pwl(steps)})
renable en_src enable_pin 50
vrange range_pin 0 1.2
vcal cal_pin 0 pwl({cal_pwl(steps)})

xh vmon 0 enable_pin range_pin cal_pin done_a {code_nodes} rm_harness

.control
set num_threads=1
save v(vmon) v(xh.ring_en) v(done_a) {' '.join(f'v(c{bit})' for bit in range(wc.CODE_BITS))}
tran {step} {stop}n
{chr(10).join(lines)}
quit
.endc
.end
"""
    path = folder / "convert.cir"
    path.write_text(deck)
    return path, names


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Model agreement
# ----------------------------------------------------------------------------
# The rings alone, with the same netlists, source, supply steps and
# tolerance, then the model replays the logged windows. Their largest step
# is 50 ps: with 1 ns they stopped with "Timestep too small" in start-up at
# tt, 1.20 V, and inside the whole circuit's windows the ring edges hold the
# step well below either cap.

RINGS_ALONE_STEP_PS = 50


def rings_alone_periods(folder, steps):
    """Divided periods of the rings alone at each slot's rail level, in slot order."""
    reltol, _ = solver_settings()
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    # A rail level that comes twice is simulated once: each point starts
    # from its own operating point, so a second run repeats the first.
    points = list(dict.fromkeys((volts, temp) for volts, _, _, _ in steps))
    text = ring_runs.deck_text(points, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                               options=f"reltol={reltol}", step_ps=RINGS_ALONE_STEP_PS, uic=False,
                               source_ohm=SOURCE_OHM)
    log = ring_runs.run(text, folder / "rings_alone", "rings")
    rows = dict(zip(points, ring_runs.rows_from_log(log, points)))
    return [tuple(rows[(volts, temp)][f"t_{ring}_ns"] for ring in model.RINGS) for volts, _, _, _ in steps]


def agreement(records, periods):
    tables = arith.load_package(ROOT / "rtl" / "rm_tables_pkg.sv")
    codes = model.replay(tables, records, periods, model.FAST)
    for record, (code, c1, c2, store) in zip(records, codes):
        print(f"model conversion {record['number']}: c1 {c1} (circuit {record['c1']}), "
              f"c2 {c2} (circuit {record['c2']}), code {code} (circuit {record['code']}), store {store}")
    return model.agreement_mv(records, codes)


def compile_model(folder):
    model = folder / "railmeter_cosim.vvp"
    sources = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    package = [s for s in sources if s.endswith("_pkg.sv")]
    others = [s for s in sources if not s.endswith("_pkg.sv")]
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    cells = [str(kit / "sg13g2_udp.v"), str(kit / "sg13g2_stdcell.v")]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(model), "-s", "railmeter_cosim"]
                              + cells + package + others, capture_output=True, text=True)
    # Icarus draws a "sorry" on every edge-sensitive specify path of the kit's
    # cell model, which it then ignores; those are counted, the rest shown.
    kit_lines = [line for line in compiled.stderr.splitlines() if line.startswith(tuple(cells))]
    for line in compiled.stderr.splitlines():
        if line not in kit_lines:
            print(line, file=sys.stderr)
    if kit_lines:
        print(f"iverilog: {len(kit_lines)} messages on the kit's cell model", file=sys.stderr)
    if compiled.returncode != 0:
        sys.exit(f"iverilog failed with {compiled.returncode}")
    return model


# ----------------------------------------------------------------------------
# Progress
# ----------------------------------------------------------------------------
# ngspice prints "Reference value : T" and a carriage return on stdout about
# every 0.25 s of a transient, unless norefvalue is set, as signoff's
# .spiceinit does. The run therefore takes a copy of that file without the
# line and an unbuffered stdout (stdbuf -o0), so the marks arrive as they
# are printed. A line of progress is printed every PROGRESS_S of wall time
# from the latest mark. The marks stay out of the log. A transient halted
# and resumed every 20 ns for its marks instead moved one count of the
# 1.32 V conversion at tt (design note on the CPU time of the benches).

PROGRESS_S = 20
_MARK = re.compile(rb" *Reference value\s*:\s*([-+0-9.eE]+)\r")


def progress_init(folder, environ=os.environ):
    """Folder of a copy of signoff's .spiceinit without norefvalue, or None when there is none."""
    source = Path(environ.get("SPICE_USERINIT_DIR", "")) / ".spiceinit"
    if not environ.get("SPICE_USERINIT_DIR") or not source.is_file():
        return None
    target = Path(folder) / "spiceinit"
    target.mkdir(parents=True, exist_ok=True)
    lines = [line for line in source.read_text().splitlines() if line.split() != ["set", "norefvalue"]]
    (target / ".spiceinit").write_text("\n".join(lines) + "\n")
    return target


def progress_line(steps, index, time_ns, elapsed_s):
    """Progress of slot index's deck, which runs from 0 to the slot's length."""
    volts, cal, slot, _ = steps[index]
    kind = "calibration" if cal else "conversion"
    head = f"convert progress: slot {index + 1} of {len(steps)} ({kind} at {volts:.2f} V), "
    if time_ns is None:
        return head + f"transient not started, {elapsed_s:.0f} s"
    return head + f"{time_ns / 1000:.2f} of {slot / 1000:.2f} us simulated, {elapsed_s:.0f} s"


def run_ngspice(deck, folder, steps, index):
    """ngspice on slot index's deck with progress lines; returns its exit code and log.

    The log is stdout without the marks, followed by stderr.
    """
    env = dict(os.environ)
    init = progress_init(folder)
    if init:
        env["SPICE_USERINIT_DIR"] = str(init)
    else:
        print("convert progress: no .spiceinit of signoff's to copy, so no simulated time", flush=True)
    command = ["ngspice", "-b", str(deck)]
    if shutil.which("stdbuf"):
        command = ["stdbuf", "-o0"] + command
    begin = time.monotonic()
    printed = begin
    latest = None
    texts = {"out": b"", "err": b""}
    print(progress_line(steps, index, latest, 0.0), flush=True)
    with subprocess.Popen(command, cwd=folder, env=env, stdout=subprocess.PIPE, stderr=subprocess.PIPE) as run:
        streams = {run.stdout.fileno(): "out", run.stderr.fileno(): "err"}
        while streams:
            ready, _, _ = select.select(list(streams), [], [], 1.0)
            for stream in ready:
                chunk = os.read(stream, 65536)
                if not chunk:
                    del streams[stream]
                    continue
                name = streams[stream]
                texts[name] += chunk
                if name == "out":
                    # a mark is whole once its carriage return has come
                    marks = _MARK.findall(texts["out"][-len(chunk) - 64:])
                    if marks:
                        latest = max(latest or 0.0, float(marks[-1]) * 1e9)
            now = time.monotonic()
            if now - printed >= PROGRESS_S:
                print(progress_line(steps, index, latest, now - begin), flush=True)
                printed = now
        status = run.wait()
    log = _MARK.sub(b"", texts["out"]) + texts["err"]
    return status, log.decode(errors="replace")


# ----------------------------------------------------------------------------
# Slots
# ----------------------------------------------------------------------------

def convert_jobs(environ=os.environ):
    text = environ.get("CONVERT_JOBS", "1")
    if not text.isdigit() or int(text) < 1:
        raise wc.MeasureError(f"CONVERT_JOBS {text!r} is not a positive whole number")
    return int(text)


def run_slot(folder, compiled, steps, index, store):
    """Measures and window record of slot index, run in a deck of its own."""
    slot_folder = folder / f"slot{index + 1}"
    slot_folder.mkdir(parents=True, exist_ok=True)
    deck, names = write_deck(slot_folder, compiled, [steps[index]], store)
    status, log = run_ngspice(deck, slot_folder, steps, index)
    (slot_folder / "convert.log").write_text(log)
    if status != 0:
        raise wc.MeasureError(f"ngspice failed with {status} in slot {index + 1}; see {slot_folder / 'convert.log'}")
    found = wc.parse_measures(log, names)
    records = wc.parse_windows((slot_folder / "windows.log").read_text(), 1)
    records[0]["number"] = index + 1
    return found, records[0]


def slot_code(found, index):
    """Code that slot index read, with its deck's slot numbered 1."""
    supply = 1.2
    if found["done1"] < 0.7 * supply:
        raise wc.MeasureError(f"conversion {index + 1} gave no done")
    return wc.bits_to_code([found[f"c1_{bit}"] for bit in range(wc.CODE_BITS)], supply)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "convert"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        steps = sequence_steps(wc.read_cycles(CYCLES))
        jobs = convert_jobs()
    except wc.MeasureError as error:
        sys.exit(f"convert bench: {error}")
    if not steps[0][1] or any(cal for _, cal, _, _ in steps[1:]):
        sys.exit("convert bench: the sequence must open with its one calibration")
    compiled = compile_model(folder)

    # The calibration first, the rings alone of the model agreement beside
    # it, then the conversions with its code in the store.
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        calibration = pool.submit(run_slot, folder, compiled, steps, 0, None)
        alone = pool.submit(rings_alone_periods, folder, steps)
        try:
            found, record = calibration.result()
            store = slot_code(found, 0)
        except wc.MeasureError as error:
            sys.exit(f"convert bench: {error}")
        # A calibration that timed out reads code 0 and leaves the store as
        # it was; the bench stops there rather than convert on a default trim.
        if store == 0:
            sys.exit("convert bench: the calibration read code 0, a time-out")
        position, offset = wc.split_calibration(store)
        print(f"stored_position = {position}")
        print(f"stored_coordinate = {wc.coordinate(position):.2f}")
        print(f"stored_offset_lsb = {wc.offset_lsb(offset)}", flush=True)
        conversions = [pool.submit(run_slot, folder, compiled, steps, index, store)
                       for index in range(1, len(steps))]
        records, errors = [record], []
        for index, future in enumerate(conversions, start=1):
            try:
                found, record = future.result()
                code = slot_code(found, index)
            except wc.MeasureError as error:
                sys.exit(f"convert bench: {error}")
            records.append(record)
            error = wc.error_mv(code, found["vavg1"])
            errors.append(error)
            label = f"{index + 1}_{steps[index][0]:.2f}".replace(".", "p")
            print(f"code_{label} = {code}")
            print(f"err_{label}_mv = {error:.2f}")
        print(f"window times of every conversion in {folder}/slot*/windows.log")
        _, largest = wc.worst(errors)
        print(f"err_max_mv = {abs(largest):.2f}")

        try:
            periods = alone.result()
            agree, where = agreement(records, periods)
        except (wc.MeasureError, model.ModelError, ring_runs.RunError) as error:
            sys.exit(f"model agreement: {error}")
    print(f"agree_worst_conversion = {where}")
    print(f"agree_max_mv = {abs(agree):.2f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
