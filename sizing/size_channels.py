#!/usr/bin/env python3
# ============================================================================
# size_channels.py    sizes of the ring channels from kit tables
# ============================================================================

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spice_run                                          # noqa: E402
import sweep_channels                                     # noqa: E402
from measure import (MeasureError, average_period, parse_rows,   # noqa: E402
                     readout_linearity)

REPORT = Path(__file__).resolve().parent / "sizing_report.txt"
WORK = spice_run.ROOT / "build" / "channels" / "sizing"

# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------

PERIOD_MAX_NS = 8.0            # every ring, slowest condition
PERIOD_MIN_NS = 1.25           # every ring, fastest condition
RATIO_MIN = 1.5                # R1, R2 frequency against the reference
RATIO_MAX = 8.0                # fine-window counts below 8192
DROP_MAX_MV = 20.0             # header, at the ring's peak current
POWER_DESIGN_UW = 120.0
POWER_LIMIT_UW = 400.0

# The reference slows by about a quarter from 0 to 85 C at 1.08 V, so its
# cold slow-corner period is aimed at 8 ns less that rise.
REF_SLOW_NS = 6.4
# R2 spans about 3x from slow to fast; a ratio of 1.6 at the slow corner
# leaves it above 1.25 ns at the fast one.
R2_SLOW_RATIO = 1.6
# R1 aimed near R2 at the slow corner: counts stay high, and its edge rate is
# half that of a ring near the 1.25 ns bound, which sets the CPU time of the
# whole-circuit run.
R1_SLOW_RATIO = 1.9

# ----------------------------------------------------------------------------
# Conditions of the characterisation runs
# ----------------------------------------------------------------------------

CONDITIONS = {
    "typical": ("tt", 1.20, 27),
    "slow":    ("ss", 1.08, 0),
    "slow_hot": ("ss", 1.08, 85),
    "fast":    ("ff", 1.32, 0),
    "ss_1v2":  ("ss", 1.20, 27),
    "ff_1v2":  ("ff", 1.20, 27),
}

# Candidate rings: kind, stages, nmos W/L, pmos W/L (um), series rppd (kOhm)
CANDIDATES = {
    "lv_l0.6":   ("lv", 5, 0.5, 0.60, 1.0, 0.60, None),
    "lv_l0.8":   ("lv", 5, 0.5, 0.80, 1.0, 0.80, None),
    "lv_l1.0":   ("lv", 5, 0.5, 1.00, 1.0, 1.00, None),
    "lv_l1.2":   ("lv", 5, 0.5, 1.20, 1.0, 1.20, None),
    "lv_l1.0w2": ("lv", 5, 1.0, 1.00, 2.0, 1.00, None),
    "hv_l0.45":  ("hv", 3, 1.0, 0.45, 2.0, 0.40, None),
    "hv_l0.52":  ("hv", 3, 1.0, 0.52, 2.0, 0.47, None),
    "hv_l0.60":  ("hv", 3, 1.0, 0.60, 2.0, 0.55, None),
    "hv_l0.52w": ("hv", 3, 0.6, 0.52, 1.2, 0.47, None),
    "rc_30k":    ("lv", 3, 0.3, 0.13, 0.6, 0.13, 30.0),
    "rc_45k":    ("lv", 3, 0.3, 0.13, 0.6, 0.13, 45.0),
    "rc_60k":    ("lv", 3, 0.3, 0.13, 0.6, 0.13, 60.0),
}
ROUNDING = {"ref_l_um": 0.05, "r2_ln_um": 0.01, "r1_kohm": 1.0}
RPPD_SHEET_OHM = 260.0
RPPD_WIDTH_UM = 0.5


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def mos_line(name, drain, gate, source, bulk, device, width_um, length_um):
    area = width_um * 0.34
    perimeter = 2 * (width_um + 0.34)
    return (f"{name} {drain} {gate} {source} {bulk} {device} w={width_um:g}u l={length_um:g}u ng=1 "
            f"as={area:.4g}p ad={area:.4g}p ps={perimeter:.4g}u pd={perimeter:.4g}u")


def candidate_ring(tag, kind, stages, wn, ln, wp, lp, kilohm):
    """One candidate ring on the node vdd, loaded as the drawn cells are: wire estimates,
    the start-up hold and the project's buffer on the tap (the last inverter's output)."""
    lines = []
    tap = f"{tag}_tap"
    for stage in range(stages):
        gate = f"{tag}_g{stage}"
        drive = tap if stage == stages - 1 else (f"{tag}_d{stage}" if kilohm else f"{tag}_g{stage + 1}")
        lines.append(mos_line(f"xn_{tag}_{stage}", drive, gate, "0", "0", f"sg13_{kind}_nmos", wn, ln))
        lines.append(mos_line(f"xp_{tag}_{stage}", drive, gate, "vdd", "vdd", f"sg13_{kind}_pmos", wp, lp))
        if kilohm:
            length = kilohm * 1e3 * RPPD_WIDTH_UM / RPPD_SHEET_OHM
            following = f"{tag}_g{(stage + 1) % stages}"
            lines.append(f"xr_{tag}_{stage} {drive} {following} 0 rppd w={RPPD_WIDTH_UM}u l={length:.4g}u")
            lines.append(f"cw_{tag}_g{stage} {gate} 0 0.5f")
            if drive != tap:
                lines.append(f"cw_{tag}_d{stage} {drive} 0 0.5f")
        elif drive != tap:
            lines.append(f"cw_{tag}_{stage} {drive} 0 1f")
    if not kilohm:
        lines[0] = lines[0].replace(f" {tag}_g0 ", f" {tap} ")
        lines[1] = lines[1].replace(f" {tag}_g0 ", f" {tap} ")
    lines.append(f"cw_{tag}_tap {tap} 0 {'1.0f' if kilohm else '1.5f'}")
    lines.append(mos_line(f"xhold_{tag}", tap, "stop", "0", "0", "sg13_lv_nmos", 0.15, 0.13))
    lines.append(f"xbuf_{tag} vdd 0 {tap} 0 {tag}_buf rm_buffer")
    return lines


def ring_table_deck(corner, vdd, temp):
    lines = [f"* candidate rings at {corner} {vdd} V {temp} C", *spice_run.model_lines(corner),
             *spice_run.circuit_lines(["rm_buffer"]), spice_run.SPICE_OPTIONS,
             f"vdd vdd 0 {vdd}", f"vstop stop 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)"]
    for tag, spec in CANDIDATES.items():
        lines += candidate_ring(f"c{list(CANDIDATES).index(tag)}", *spec)
    lines += [".control", "set num_threads=1", f"option temp={temp}",
              "save " + " ".join(f"v(c{index}_buf)" for index in range(len(CANDIDATES))), "tran 10p 90n"]
    fields = []
    for index in range(len(CANDIDATES)):
        for edge, rise in (("a", 2), ("b", 8)):
            lines.append(f"meas tran c{index}_{edge} when v(c{index}_buf)={vdd / 2:.4f} rise={rise} td=5n > /dev/null")
            fields.append(f"c{index}_{edge}=$&c{index}_{edge}")
    lines += ["echo RING " + " ".join(fields), ".endc", ".end"]
    return "\n".join(lines) + "\n"


DEVICE_LENGTHS = {"lv_nmos": 0.13, "lv_pmos": 0.13, "hv_nmos": 0.52, "hv_pmos": 0.47}
GMID_VGS = (0.4, 0.6, 0.8, 1.0, 1.2)


def device_table_deck():
    """gm/ID and current density at tt, 27 C, |Vds| = 0.6 V; header on-resistance and off current."""
    lines = ["* device tables at tt 27 C", *spice_run.model_lines("tt"), spice_run.SPICE_OPTIONS,
             "vgn gn 0 0", "vgp gp 0 0"]
    for name, length in DEVICE_LENGTHS.items():
        polarity = -1 if name.endswith("pmos") else 1
        lines.append(f"vd_{name} d_{name} 0 {0.6 * polarity}")
        lines.append(mos_line(f"x_{name}", f"d_{name}", "gp" if polarity < 0 else "gn", "0", "0",
                              f"sg13_{name}", 1.0, length))
    for length in ("13", "20", "30"):
        lines += [f"vh{length} h{length} 0 -0.02",
                  mos_line(f"xh{length}", f"h{length}", "hg", "0", "0", "sg13_lv_pmos", 1.0, int(length) / 100)]
    lines += ["vhg hg 0 -1.08", ".control", "set num_threads=1"]
    # Each sweep makes a plot of its own, so each echoes its own row.
    for sweep, gate, kinds in (("gn", "vgn", ("lv_nmos", "hv_nmos")), ("gp", "vgp", ("lv_pmos", "hv_pmos"))):
        step = 0.01 if sweep == "gn" else -0.01
        lines.append(f"dc {gate} 0 {1.32 * (1 if step > 0 else -1)} {step}")
        fields = []
        for name in kinds:
            lines += [f"let id_{name} = abs(i(vd_{name}))", f"let gmid_{name} = deriv(id_{name}) / id_{name}"]
            for vgs in GMID_VGS:
                index = int(round(vgs * 100))
                label = f"{name}_{int(round(vgs * 10))}"
                lines += [f"let gmid_{label} = abs(gmid_{name}[{index}])", f"let id_{label} = id_{name}[{index}]"]
                fields += [f"gmid_{label}=$&gmid_{label}", f"id_{label}=$&id_{label}"]
        lines.append("echo DEVICE " + " ".join(fields))
    lines += ["op",
              "let on13 = abs(i(vh13))", "let on20 = abs(i(vh20))", "let on30 = abs(i(vh30))",
              "echo HEADER on13=$&on13 on20=$&on20 on30=$&on30",
              "alter vhg dc = 0", "alter vh13 dc = -1.32", "alter vh20 dc = -1.32", "alter vh30 dc = -1.32", "op",
              "let off13 = abs(i(vh13))", "let off20 = abs(i(vh20))", "let off30 = abs(i(vh30))",
              "echo HEADER off13=$&off13 off20=$&off20 off30=$&off30",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def capacitance_deck():
    """Switching input charge of the buffer and of one stage of each ring, from a 0 to 1.2 V ramp."""
    probes = {
        "buffer": ["xdut_buffer vdd 0 in_buffer 0 out_buffer rm_buffer"],
        "ref":    [mos_line("xn_ref", "o_ref", "in_ref", "0", "0", "sg13_lv_nmos", 0.5, 1.0),
                   mos_line("xp_ref", "o_ref", "in_ref", "vdd", "vdd", "sg13_lv_pmos", 1.0, 1.0)],
        "r1":     [mos_line("xn_r1", "o_r1", "in_r1", "0", "0", "sg13_lv_nmos", 0.3, 0.13),
                   mos_line("xp_r1", "o_r1", "in_r1", "vdd", "vdd", "sg13_lv_pmos", 0.6, 0.13)],
        "r2":     [mos_line("xn_r2", "o_r2", "in_r2", "0", "0", "sg13_hv_nmos", 1.0, 0.52),
                   mos_line("xp_r2", "o_r2", "in_r2", "vdd", "vdd", "sg13_hv_pmos", 2.0, 0.47)],
    }
    lines = ["* input charge at tt 27 C", *spice_run.model_lines("tt"), *spice_run.circuit_lines(["rm_buffer"]),
             spice_run.SPICE_OPTIONS, "vdd vdd 0 1.2"]
    for name, devices in probes.items():
        lines += [f"vin_{name} in_{name} 0 pwl(0 0 1n 0 2n 1.2)", *devices]
    lines += [".control", "set num_threads=1", "tran 5p 3n"]
    fields = []
    for name in probes:
        lines.append(f"meas tran q_{name} integ i(vin_{name}) from=0.5n to=3n > /dev/null")
        lines.append(f"let c_{name} = -q_{name} / 1.2")
        fields.append(f"c_{name}=$&c_{name}")
    lines += ["echo CAP " + " ".join(fields), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def channel_deck(vdd=1.20, temp=27, corner="tt"):
    """The sized railmeter_analog: header drops, peak and average VMON current, power."""
    lines = [f"* sized channels at {corner} {vdd} V {temp} C", *spice_run.model_lines(corner),
             *spice_run.circuit_lines(), spice_run.SPICE_OPTIONS, f".param vdd={vdd}",
             *sweep_channels.testbench_lines(), ".control", "set num_threads=1", f"option temp={temp}",
             "save v(vmon) v(ref_clk) i(vsource) v(xdut.vref) v(xdut.vr1) v(xdut.vr2)", "tran 10p 130n",
             f"meas tran window_a when v(ref_clk)={vdd / 2:.4f} rise=1 td=30n > /dev/null",
             f"meas tran window_b when v(ref_clk)={vdd / 2:.4f} rise=8 td=30n > /dev/null",
             "let supply_power = -v(vmon) * i(vsource)",
             "meas tran power avg supply_power from=$&window_a to=$&window_b > /dev/null",
             "meas tran peak min i(vsource) from=$&window_a to=$&window_b > /dev/null"]
    fields = ["power=$&power", "peak=$&peak"]
    for rail in ("vref", "vr1", "vr2"):
        lines += [f"let drop_{rail} = v(vmon) - v(xdut.{rail})",
                  f"meas tran max_{rail} max drop_{rail} from=$&window_a to=$&window_b > /dev/null"]
        fields.append(f"drop_{rail}=$&max_{rail}")
    lines += ["echo CHANNEL " + " ".join(fields), ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Choices
# ----------------------------------------------------------------------------

def interpolate_log(points, target):
    """x at which y reaches target, by straight lines through (x, ln y); points sorted by x."""
    if len(points) < 2:
        raise MeasureError("interpolation needs at least two points")
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if y0 <= 0 or y1 <= 0:
            raise MeasureError("values must be positive")
        low, high = sorted((math.log(y0), math.log(y1)))
        if low <= math.log(target) <= high:
            if y1 == y0:
                return x0
            return x0 + (x1 - x0) * (math.log(target) - math.log(y0)) / (math.log(y1) - math.log(y0))
    raise MeasureError(f"target {target} lies outside the table {points}")


def round_to(value, step):
    return round(round(value / step) * step, 6)


def choose_sizes(rings):
    """Lengths and resistance from the slow-corner periods of the candidate rings."""
    def series(prefix, key):
        return sorted((key(tag), rings["slow"][tag]) for tag in CANDIDATES if tag.startswith(prefix)
                      and not tag.endswith(("w", "w2")))

    ref_length = interpolate_log(series("lv_l", lambda tag: CANDIDATES[tag][3]), REF_SLOW_NS)
    r2_length = interpolate_log(series("hv_l", lambda tag: CANDIDATES[tag][3]), REF_SLOW_NS / R2_SLOW_RATIO)
    r1_kilohm = interpolate_log(series("rc_", lambda tag: CANDIDATES[tag][6]), REF_SLOW_NS / R1_SLOW_RATIO)
    return {"ref_l_um": round_to(ref_length, ROUNDING["ref_l_um"]),
            "r2_ln_um": round_to(r2_length, ROUNDING["r2_ln_um"]),
            "r1_kohm": round_to(r1_kilohm, ROUNDING["r1_kohm"])}


def interpolate_value(points, x):
    """y at x, by straight lines through (x, ln y); points sorted by x, x inside their range."""
    if len(points) < 2:
        raise MeasureError("interpolation needs at least two points")
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if y0 <= 0 or y1 <= 0:
            raise MeasureError("values must be positive")
        if x0 <= x <= x1:
            share = (x - x0) / (x1 - x0)
            return math.exp(math.log(y0) + share * (math.log(y1) - math.log(y0)))
    raise MeasureError(f"{x} lies outside the table {points}")


def period_at(periods, prefix, column, value):
    """Period of a chosen size, from the candidate rings of one family at one condition."""
    points = sorted((CANDIDATES[tag][column], periods[tag]) for tag in CANDIDATES
                    if tag.startswith(prefix) and not tag.endswith(("w", "w2")))
    return interpolate_value(points, value)


def drawn_sizes():
    """The same three sizes as the circuit files hold them."""
    def first(cell, pattern):
        text = (spice_run.ROOT / "circuits" / f"{cell}.spice").read_text()
        found = re.search(pattern, text, re.M)
        if not found:
            raise MeasureError(f"circuits/{cell}.spice has no line matching {pattern!r}")
        return float(found[1])

    length = first("rm_ring_r1", r"^x\w+\s.*\brppd\b.*\bl=([\d.]+)u")
    width = first("rm_ring_r1", r"^x\w+\s.*\brppd\b.*\bw=([\d.]+)u")
    return {"header_w_um": first("rm_header", r"^x\w+\s.*sg13_lv_pmos.*\bw=([\d.]+)u"),
            "ref_l_um": first("rm_ring_ref", r"^x\w+\s.*sg13_lv_nmos.*\bl=([\d.]+)u"),
            "r2_ln_um": first("rm_ring_r2", r"^x\w+\s.*sg13_hv_nmos.*\bl=([\d.]+)u"),
            "r1_kohm": round(length / width * RPPD_SHEET_OHM / 1e3, 1)}


def header_width(on_current_per_um, test_drop_v, peak_current, drop_max_v=DROP_MAX_MV * 1e-3):
    """Width (um) that keeps a peak current under the drop limit on the on-resistance alone.

    on_current_per_um is the current of a 1 um header at test_drop_v across it."""
    if on_current_per_um <= 0 or peak_current <= 0 or test_drop_v <= 0 or drop_max_v <= 0:
        raise MeasureError("currents and drops must be positive")
    return peak_current * (test_drop_v / on_current_per_um) / drop_max_v


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def verdict(holds):
    return "holds" if holds else "MISSES"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Size the ring channels and check them at tt.")
    parser.add_argument("--report", default=str(REPORT))
    args = parser.parse_args(argv)
    WORK.mkdir(parents=True, exist_ok=True)
    out = []

    def say(text=""):
        print(text)
        out.append(text)

    # Candidate ring periods
    rings = {}
    for label, (corner, vdd, temp) in CONDITIONS.items():
        text = spice_run.run_deck(ring_table_deck(corner, vdd, temp), WORK / f"rings_{label}", "rings")
        row = parse_rows(text, "RING", [f"c{i}_{e}" for i in range(len(CANDIDATES)) for e in "ab"])[0]
        rings[label] = {tag: average_period(row[f"c{i}_a"], row[f"c{i}_b"], 6) * 1e9
                        for i, tag in enumerate(CANDIDATES)}

    device_log = spice_run.run_deck(device_table_deck(), WORK / "devices", "devices")
    devices = {}
    for row in parse_rows(device_log, "DEVICE", []):
        devices.update(row)
    if missing := [name for name in DEVICE_LENGTHS if f"gmid_{name}_4" not in devices]:
        raise MeasureError(f"device tables lack {', '.join(missing)}")
    header = {}
    for row in parse_rows(device_log, "HEADER", []):
        header.update(row)
    if missing := [name for name in ("on13", "on20", "on30", "off13", "off20", "off30") if name not in header]:
        raise MeasureError(f"header table lacks {', '.join(missing)}")
    caps = parse_rows(spice_run.run_deck(capacitance_deck(), WORK / "caps", "caps"), "CAP",
                      ["c_buffer", "c_ref", "c_r1", "c_r2"])[0]

    say("=" * 78)
    say("sizing_report.txt    generated by sizing/size_channels.py; do not edit")
    say("=" * 78)
    say()
    say("Ring period against size (ns; rings with the project's buffer on the tap)")
    say(f"{'ring':<11}" + "".join(f"{label:>10}" for label in CONDITIONS))
    for tag in CANDIDATES:
        say(f"{tag:<11}" + "".join(f"{rings[label][tag]:>10.3f}" for label in CONDITIONS))
    say("conditions: " + ", ".join(f"{label} = {c} {v:.2f} V {t} C" for label, (c, v, t) in CONDITIONS.items()))
    say()
    say("gm/ID (1/V) and ID/W (uA/um) at tt, 27 C, |Vds| = 0.6 V, W = 1 um")
    say(f"{'|Vgs| (V)':<22}" + "".join(f"{v:>8.1f}" for v in GMID_VGS))
    for name, length in DEVICE_LENGTHS.items():
        keys = [f"{name}_{int(round(v * 10))}" for v in GMID_VGS]
        say(f"{name + ' L ' + format(length, 'g') + ' gm/ID':<22}" + "".join(f"{devices['gmid_' + k]:>8.2f}" for k in keys))
        say(f"{name + ' L ' + format(length, 'g') + ' ID/W':<22}" + "".join(f"{devices['id_' + k] * 1e6:>8.2f}" for k in keys))
    say()
    say("Header pmos per um at tt, 27 C: on at |Vgs| = 1.08 V, |Vds| = 20 mV; off at |Vds| = 1.32 V")
    for length in ("13", "20", "30"):
        say(f"  L = 0.{length} um   on {header['on' + length] * 1e6:7.2f} uA/um   "
            f"off {header['off' + length] * 1e12:8.2f} pA/um")
    say()

    sizes = choose_sizes(rings)
    say("Chosen from the slow-corner column")
    say(f"  reference: 5 lv stages, L = {sizes['ref_l_um']} um (slow period {REF_SLOW_NS} ns)")
    say(f"  R2: 3 hv stages, nmos L = {sizes['r2_ln_um']} um (slow period {REF_SLOW_NS / R2_SLOW_RATIO:.2f} ns)")
    say(f"  R1: 3 lv stages, rppd {sizes['r1_kohm']:g} kOhm (slow period {REF_SLOW_NS / R1_SLOW_RATIO:.2f} ns)")
    drawn = drawn_sizes()
    say("  circuits/ hold " + ", ".join(f"{key} {drawn[key]:g}" for key in sizes) + ": "
        + ("the same, within one rounding step" if all(abs(drawn[key] - sizes[key]) <= ROUNDING[key] * 1.001
                                                      for key in sizes) else "NOT the chosen sizes"))

    channel = parse_rows(spice_run.run_deck(channel_deck(), WORK / "channel", "channel"), "CHANNEL",
                         ["power", "peak", "drop_vref", "drop_vr1", "drop_vr2"])[0]
    width = header_width(header["on20"], 0.02, abs(channel["peak"]) / 3)
    say(f"  header: L = 0.20 um, at least {width:.1f} um for a third of the peak VMON current "
        f"({abs(channel['peak']) * 1e6:.0f} uA) on its on-resistance; {drawn['header_w_um']:g} um drawn")
    say(f"  buffer input {caps['c_buffer'] * 1e15:.2f} fF against ring stages: reference "
        f"{caps['c_ref'] * 1e15:.2f}, R1 {caps['c_r1'] * 1e15:.2f}, R2 {caps['c_r2'] * 1e15:.2f} fF")
    say()

    # Sized circuits at tt
    temps = [0, 27, 85]
    sweep = sweep_channels.sweep("tt", sweep_channels.VDD_GRID, temps, WORK / "sweep_tt")
    say("Sized circuits at tt (divided periods, ns)")
    say(f"{'vdd':>6}{'temp':>6}{'t_ref':>9}{'t_r1':>9}{'t_r2':>9}{'R1':>8}{'R2':>8}{'M':>9}")
    for row in sweep:
        r1 = row["t_ref_ns"] / row["t_r1_ns"]
        r2 = row["t_ref_ns"] / row["t_r2_ns"]
        say(f"{row['vdd']:>6.2f}{row['temp']:>6g}{row['t_ref_ns']:>9.3f}{row['t_r1_ns']:>9.3f}"
            f"{row['t_r2_ns']:>9.3f}{r1:>8.3f}{r2:>8.3f}{1 - r2 / r1:>9.4f}")
    say()

    say("Targets at tt, from the runs above")
    ratios = [(row["t_ref_ns"] / row["t_r1_ns"], row["t_ref_ns"] / row["t_r2_ns"]) for row in sweep]
    low = min(min(pair) for pair in ratios)
    high = max(max(pair) for pair in ratios)
    say(f"  ratios R1, R2 from {low:.3f} to {high:.3f}: {verdict(low >= RATIO_MIN and high < RATIO_MAX)}")
    for temp in temps:
        rows = [row for row in sweep if row["temp"] == temp]
        readout = [1 - row["t_r1_ns"] / row["t_r2_ns"] for row in rows]
        slope, deviation = readout_linearity([row["vdd"] for row in rows], readout)
        say(f"  M at {temp:>2} C: dM/dV = {slope:.3f} /V, worst deviation of V from a line in M "
            f"{deviation * 1e3:.2f} mV")
    r1_cold = [row["t_ref_ns"] / row["t_r1_ns"] for row in sweep if row["temp"] == 0 and row["vdd"] == 1.20][0]
    r1_hot = [row["t_ref_ns"] / row["t_r1_ns"] for row in sweep if row["temp"] == 85 and row["vdd"] == 1.20][0]
    say(f"  R1 at 1.20 V from 0 to 85 C: {r1_cold:.3f} to {r1_hot:.3f} ({(r1_hot / r1_cold - 1) * 100:+.1f}%)")
    drops = [channel[f"drop_{rail}"] * 1e3 for rail in ("vref", "vr1", "vr2")]
    say(f"  header drop, worst channel {max(drops):.1f} mV: {verdict(max(drops) <= DROP_MAX_MV)}")
    loads = caps["c_buffer"] < min(caps["c_ref"], caps["c_r1"], caps["c_r2"])
    say(f"  buffer loads each tap less than one stage: {verdict(loads)}")
    power = channel["power"] * 1e6
    say(f"  active power {power:.1f} uW (design {POWER_DESIGN_UW:g}, limit {POWER_LIMIT_UW:g}): "
        f"{verdict(power <= POWER_DESIGN_UW)}")
    say("  divider toggles at every tt point: holds (each divided period above was measured)")
    say()

    say("Targets at the other corners, estimated from the candidate rings of the chosen sizes")
    def at_sizes(label):
        return {"ref": period_at(rings[label], "lv_l", 3, sizes["ref_l_um"]),
                "r1": period_at(rings[label], "rc_", 6, sizes["r1_kohm"]),
                "r2": period_at(rings[label], "hv_l", 3, sizes["r2_ln_um"])}

    slow, slow_hot, fast = at_sizes("slow"), at_sizes("slow_hot"), at_sizes("fast")
    slowest = max(max(slow.values()), max(slow_hot.values()))
    say(f"  slowest ring period {slowest:.2f} ns over ss 1.08 V at 0 and 85 C (at most {PERIOD_MAX_NS:g}): "
        f"{verdict(slowest <= PERIOD_MAX_NS)}")
    say(f"  fastest ring period {min(fast.values()):.2f} ns (at least {PERIOD_MIN_NS:g}): "
        f"{verdict(min(fast.values()) >= PERIOD_MIN_NS)}")
    corner_ratios = [slow["ref"] / slow["r1"], slow["ref"] / slow["r2"], fast["ref"] / fast["r1"], fast["ref"] / fast["r2"]]
    say(f"  ratios R1, R2: slow corner {corner_ratios[0]:.2f}, {corner_ratios[1]:.2f}; fast corner "
        f"{corner_ratios[2]:.2f}, {corner_ratios[3]:.2f}: {verdict(min(corner_ratios) >= RATIO_MIN and max(corner_ratios) < RATIO_MAX)}")
    r2_process = [at_sizes(label)["ref"] / at_sizes(label)["r2"] for label in ("ss_1v2", "typical", "ff_1v2")]
    say("  R2 at 1.20 V, 27 C: ss {:.3f}, tt {:.3f}, ff {:.3f}: {}".format(
        *r2_process, verdict(r2_process[0] < r2_process[1] < r2_process[2])))
    say("  standby current and start-up are not estimated here: their benches measure them")

    Path(args.report).write_text("\n".join(out) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
