# ============================================================================
# ring_runs.py    ring channels alone over supply and temperature
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sizing"))
from measure import MeasureError, average_period, edge_wait_lines, parse_rows   # noqa: E402

CLOCKS   = {"ref": "ref_clk", "r1": "r1_clk", "r2": "r2_clk"}
RINGS    = {"ref": "rm_ring_ref", "r1": "rm_ring_r1", "r2": "rm_ring_r2"}
SETTLE_NS = 12
PERIODS  = {"ref": 2, "r1": 4, "r2": 4}
STANDBY_NS = (50, 200)

# Slowest divided reference period at 1.08 V over the corners (ss, 85 C),
# with a margin; the stop time scales it with supply. It is the run's
# longest length, since each run halts once its last measured edge has come
# (measure.edge_wait_lines).
REF_SLOW_NS = 17.5


_NOISE = re.compile(r"^\s*onoise_total_n\.(\S+?)\.(\w+)_body thermal noise\s*=\s*([-+0-9.eE]+)\s*$")


class RunError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def testbench_lines(source_ohm=0.5):
    """railmeter_analog, enable through a kit buffer, kit-cell loads on every output."""
    return [
        ".param enable_on = 1",
        "vsource  vsrc    0 {vdd}",
        f"rsource  vsrc    vmon {source_ohm:g}",
        "vbench   vbench  0 {vdd}",
        "venable  en_src  0 pwl(0 0 2n 0 2.1n {enable_on * vdd})",
        "renable  en_src  en_in 100",
        "xenable  enable  en_in vbench 0 sg13g2_buf_1",
        "xtie     window_done   vbench 0 sg13g2_tielo",
        "xdut     vmon 0 enable window_done ring_en ref_clk r1_clk r2_clk railmeter_analog",
        "xload_en  load_en  ring_en vbench 0 sg13g2_buf_1",
        "xload_ref load_ref ref_clk vbench 0 sg13g2_buf_1",
        "xload_r1  load_r1  r1_clk  vbench 0 sg13g2_buf_1",
        "xload_r2  load_r2  r2_clk  vbench 0 sg13g2_buf_1",
    ]


def stop_ns(vdd):
    return SETTLE_NS + (PERIODS["ref"] + 1.2) * REF_SLOW_NS * (1.08 / vdd) ** 1.5


def stage_devices(ring, circuits=ROOT / "circuits"):
    """Device lines of a ring's first stage and its stage count, from the ring's netlist.

    A stage may hold parallel gates (xn1, xn1b, ... and xp1, xp1b, ...).
    Returns (nmos lines, pmos lines, resistor line or None, output net,
    input net, stages).
    """
    path = Path(circuits) / f"{RINGS[ring]}.spice"
    if not path.is_file():
        raise RunError(f"ring netlist {path} not found")
    nmos, pmos, resistor = [], [], None
    stages = 0
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if re.fullmatch(r"xn\d+", words[0]):
            stages += 1
        if re.fullmatch(r"xn1[a-z]?", words[0]):
            nmos.append(words)
        elif re.fullmatch(r"xp1[a-z]?", words[0]):
            pmos.append(words)
        elif words[0] == "xr1":
            resistor = words
    if not nmos or not pmos or stages < 3:
        raise RunError(f"{path} has no first stage xn1, xp1 of a ring")
    output, gate = nmos[0][1], nmos[0][2]
    if any(words[1:3] != [output, gate] for words in nmos + pmos):
        raise RunError(f"{path}: the first stage's gates do not share their output and input")
    if resistor and resistor[1] != output:
        raise RunError(f"{path}: xr1 does not start at the first stage's output")
    return nmos, pmos, resistor, output, gate, stages


def noise_stage_lines(ring, circuits=ROOT / "circuits"):
    """First stage of a ring biased at its switching point and loaded by a copy of itself.

    The stage's input is tied to the node that drives the next gate (through
    the series resistor in R1), so .noise sees the stage at the middle of an
    edge. The copy's gate is that node.
    """
    nmos, pmos, resistor, output, gate, _ = stage_devices(ring, circuits)
    node = f"{ring}_node"
    drain = f"{ring}_out" if resistor else node
    nets = {"vdd": "vstage", "vss": "0", gate: node, output: drain}
    if resistor:
        nets[resistor[2]] = node

    def placed(words, name, renamed):
        return " ".join([name] + [renamed.get(word, word) for word in words[1:5]] + words[5:])

    def stage(prefix, renamed):
        return [placed(words, f"{prefix}_{ring}_{words[0][1:]}", renamed) for words in nmos + pmos]

    lines = stage("xnoise", nets)
    if resistor:
        lines.append(" ".join([f"xnoise_{ring}_r", drain, node] + ["0"] + resistor[4:]))
    load = {"vdd": "vstage", "vss": "0", gate: node, output: f"{ring}_load"}
    lines += stage("xload", load) + [f"inoise_{ring} 0 {node} dc 0 ac 1"]
    return lines


def deck_text(points, header, netlist, options="", step_ps=20, noise_temp=None, standby=False, uic=True,
              source_ohm=0.5):
    """One ngspice session: standby, then the rings at every (vdd, temp), then .noise at 1.20 V.

    uic starts each run from 0 V, since the operating point with the
    channels off failed to converge for some mismatch samples at ss, 1.08 V.
    """
    lines = [f"* ring channels alone at {len(points)} points", f".include {header}"]
    if options:
        lines.append(f".option {options}")
    lines += [f".include {netlist}", f".include {ROOT / 'circuits' / 'railmeter_analog.spice'}",
              f".include {ROOT / 'circuits' / 'rm_rings.spice'}", *testbench_lines(source_ohm)]
    if noise_temp is not None:
        lines.append("vstage vstage 0 {vdd}")
        for ring in CLOCKS:
            lines += noise_stage_lines(ring)
    lines += [".control", "set num_threads=1",
              "save i(vsource) " + " ".join(f"v({net})" for net in CLOCKS.values())]

    if standby:
        low, high = STANDBY_NS
        lines += ["alterparam vdd=1.20", "alterparam enable_on=0", "reset", f"tran 1n {high}n",
                  f"meas tran standby_a avg i(vsource) from={low}n to={high}n > /dev/null",
                  "echo STANDBY vdd=1.20 current=$&standby_a", "destroy all",
                  "alterparam enable_on=1"]

    for vdd, temp in points:
        stop = stop_ns(vdd)
        lines += [f"alterparam vdd={vdd}", "reset", f"option temp={temp}",
                  f"stop when time > {SETTLE_NS}n",
                  f"tran {step_ps:g}p {stop:.1f}n" + (" uic" if uic else ""),
                  *edge_wait_lines(CLOCKS, {clock: 1 + count for clock, count in PERIODS.items()},
                                   SETTLE_NS, f"{vdd / 2:.4f}", stop)]
        fields = [f"vdd={vdd}", f"temp={temp}"]
        for clock, net in CLOCKS.items():
            for edge, rise in (("a", 1), ("b", 1 + PERIODS[clock])):
                lines.append(f"meas tran {clock}_{edge} when v({net})={vdd / 2:.4f} "
                             f"rise={rise} td={SETTLE_NS}n > /dev/null")
                fields.append(f"{clock}_{edge}=$&{clock}_{edge}")
        # supply current over the two whole reference periods
        lines.append("meas tran supply avg i(vsource) from=ref_a to=ref_b > /dev/null")
        fields.append("current=$&supply")
        # A failed measurement keeps its old value, so each is destroyed after use.
        lines += ["echo ROW " + " ".join(fields), "destroy all"]

    if noise_temp is not None:
        lines += ["alterparam vdd=1.20", "reset", f"option temp={noise_temp}"]
        for ring in CLOCKS:
            lines += [f"noise v({ring}_node) inoise_{ring} dec 10 1k 100g 1",
                      f"echo NOISE ring={ring} total=$&onoise_total", "print all", "destroy all"]
    return "\n".join(lines + ["quit", ".endc", ".end"]) + "\n"


# ----------------------------------------------------------------------------
# Log
# ----------------------------------------------------------------------------

def rows_from_log(text, points):
    """Divided periods in ns and supply current in A, one row per point, in order."""
    fields = ["vdd", "temp", "current"] + [f"{clock}_{edge}" for clock in CLOCKS for edge in "ab"]
    rows = []
    for row in parse_rows(text, "ROW", fields):
        found = {"vdd": row["vdd"], "temp": row["temp"], "current": -row["current"]}
        for clock in CLOCKS:
            first, last = row[f"{clock}_a"], row[f"{clock}_b"]
            if first <= 0.0:
                raise MeasureError(f"no {clock} edge at {row['vdd']} V, {row['temp']} C")
            found[f"t_{clock}_ns"] = average_period(first, last, PERIODS[clock]) * 1e9
        rows.append(found)
    if len(rows) != len(points):
        raise MeasureError(f"{len(rows)} ring rows, {len(points)} expected")
    for row, (vdd, temp) in zip(rows, points):
        if abs(row["vdd"] - vdd) > 1e-9 or abs(row["temp"] - temp) > 1e-9:
            raise MeasureError(f"ring row at {row['vdd']} V, {row['temp']} C out of order")
    return rows


def standby_from_log(text):
    row = parse_rows(text, "STANDBY", ["vdd", "current"])
    if len(row) != 1:
        raise MeasureError(f"{len(row)} standby rows, 1 expected")
    return -row[0]["current"]


def noise_from_log(text):
    """Rms node noise in V of each ring's stage, and the thermal noise of each resistor in it.

    The summary that ngspice prints after a NOISE row belongs to that ring's
    run, up to the next NOISE row.
    """
    totals, resistors, ring = {}, {}, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["NOISE"]:
            row = noise_row(line)
            ring = row["ring"]
            totals[ring] = row["total"]
            continue
        match = _NOISE.match(line)
        if match and ring and match[1].startswith(f"xnoise_{ring}_"):
            resistors[match[1]] = float(match[3])
    missing = [name for name in CLOCKS if name not in totals]
    if missing:
        raise MeasureError(f"no noise total of {', '.join(missing)}")
    return totals, resistors


def noise_row(line):
    fields = dict(word.split("=", 1) for word in line.split()[1:] if "=" in word)
    if set(fields) != {"ring", "total"} or fields["ring"] not in CLOCKS:
        raise MeasureError(f"garbled noise row {line.strip()!r}")
    try:
        total = float(fields["total"])
    except ValueError:
        raise MeasureError(f"noise total is not a number in {line.strip()!r}") from None
    if not total > 0.0:
        raise MeasureError(f"noise total {total} of {fields['ring']} is not positive")
    return {"ring": fields["ring"], "total": total}


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|"
                    r"interrupted due to error|Timestep too small|no such command", re.M)


def run(text, folder, name="rings"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.cir"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ))
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    found = _ERROR.search(log)
    if done.returncode != 0 or found:
        where = found.group(0) if found else f"exit code {done.returncode}"
        raise RunError(f"ngspice failed in {deck}: {where}")
    return log
