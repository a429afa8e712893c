#!/usr/bin/env python3
# ============================================================================
# convert.py    whole-circuit calibration and conversions, fast window
# ============================================================================

import os
import resource
import subprocess
import sys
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
# in a slot of its own. The rail moves with 100 ns edges while enable is low.

# Slots follow the controller's cycle counts at 50 MHz: a fast calibration
# ends about 300 cycles and a fast conversion about 250 cycles after enable
# (RTL bench, 12.5 ns reference), up to about 60 more for a part past the
# last node or bin and 16 more at the slowest reference.

STEPS = [
    # volts  cal  slot_ns
    (1.20,   1,   11500),
    (1.32,   0,    8500),
    (1.20,   0,    8500),
    (1.08,   0,    8500),
]
ENABLE_NS   = 400
RELEASE_NS  = 600
EDGE_NS     = 100
SOURCE_OHM  = 5


def slot_starts():
    starts, time = [], 0.0
    for _, _, slot in STEPS:
        starts.append(time)
        time += slot
    return starts, time


def code_time(index):
    starts, _ = slot_starts()
    return starts[index] + STEPS[index][2] - RELEASE_NS - 50


def vmon_pwl():
    starts, _ = slot_starts()
    points = [(0.0, STEPS[0][0])]
    for index in range(1, len(STEPS)):
        start = starts[index] - RELEASE_NS / 2
        points += [(start, STEPS[index - 1][0]), (start + EDGE_NS, STEPS[index][0])]
    return " ".join(f"{t}n {v}" for t, v in points)


def enable_pwl():
    starts, _ = slot_starts()
    points = [(0.0, 0.0)]
    for index, (_, _, slot) in enumerate(STEPS):
        rise = starts[index] + ENABLE_NS
        fall = starts[index] + slot - RELEASE_NS
        points += [(rise, 0.0), (rise + 0.2, 1.2), (fall, 1.2), (fall + 0.2, 0.0)]
    return " ".join(f"{t}n {v}" for t, v in points)


def cal_pwl():
    starts, _ = slot_starts()
    points = []
    for index, (_, cal, _) in enumerate(STEPS):
        level = 1.2 if cal else 0.0
        begin = starts[index] - RELEASE_NS / 2 if index else 0.0
        points += [(begin + 1, level), (starts[index] + STEPS[index][2] - RELEASE_NS / 2, level)]
    return " ".join(f"{t}n {v}" for t, v in points)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def measures():
    lines, names = [], []
    for index in range(len(STEPS)):
        slot = index + 1
        at = code_time(index)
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


def write_deck(folder, model):
    reltol, step = solver_settings()
    _, stop = slot_starts()
    lines, names = measures()
    code_nodes = " ".join(f"c{bit}" for bit in range(wc.CODE_BITS))
    deck = f"""* convert: whole circuit, fast calibration and three conversions
.include {os.environ['SIGNOFF_HEADER']}
.option reltol={reltol}
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT}/circuits/railmeter_analog.spice
.include {ROOT}/circuits/rm_rings.spice
.include {ROOT}/benches/harness.spice

.model railmeter_cosim d_cosim simulation="ivlng" sim_args=["{model}" "+railmeter_log:{folder / 'windows.log'}"]

vsource vsrc 0 pwl({vmon_pwl()})
rsource vsrc vmon {SOURCE_OHM}
venable en_src 0 pwl({enable_pwl()})
renable en_src enable_pin 50
vrange range_pin 0 1.2
vcal cal_pin 0 pwl({cal_pwl()})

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


def agreement(folder, found):
    records = wc.parse_windows((folder / "windows.log").read_text(), len(STEPS))
    reltol, _ = solver_settings()
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    points = [(volts, temp) for volts, _, _ in STEPS]
    text = ring_runs.deck_text(points, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                               options=f"reltol={reltol}", step_ps=RINGS_ALONE_STEP_PS, uic=False,
                               source_ohm=SOURCE_OHM)
    log = ring_runs.run(text, folder / "rings_alone", "rings")
    rows = ring_runs.rows_from_log(log, points)
    periods = [tuple(row[f"t_{ring}_ns"] for ring in model.RINGS) for row in rows]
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


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "convert"))
    folder.mkdir(parents=True, exist_ok=True)
    model = compile_model(folder)
    deck, names = write_deck(folder, model)

    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                         capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "convert.log").write_text(log)
    if run.returncode != 0:
        sys.exit(f"ngspice failed with {run.returncode}; see {folder / 'convert.log'}")

    found = wc.parse_measures(log, names)
    supply = 1.2
    errors = []
    for index, (volts, cal, _) in enumerate(STEPS):
        slot = index + 1
        if found[f"done{slot}"] < 0.7 * supply:
            sys.exit(f"conversion {slot} gave no done")
        code = wc.bits_to_code([found[f"c{slot}_{bit}"] for bit in range(wc.CODE_BITS)], supply)
        if cal:
            position, offset = wc.split_calibration(code)
            print(f"stored_position = {position}")
            print(f"stored_coordinate = {wc.coordinate(position):.2f}")
            print(f"stored_offset_lsb = {wc.offset_lsb(offset)}")
            continue
        error = wc.error_mv(code, found[f"vavg{slot}"])
        errors.append(error)
        label = f"{slot}_{volts:.2f}".replace(".", "p")
        print(f"code_{label} = {code}")
        print(f"err_{label}_mv = {error:.2f}")
    print(f"window times of every conversion in {folder / 'windows.log'}")
    _, largest = wc.worst(errors)
    print(f"err_max_mv = {abs(largest):.2f}")

    try:
        agree, where = agreement(folder, found)
    except (wc.MeasureError, model.ModelError, ring_runs.RunError) as error:
        sys.exit(f"model agreement: {error}")
    print(f"agree_worst_conversion = {where}")
    print(f"agree_max_mv = {abs(agree):.2f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
