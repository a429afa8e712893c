#!/usr/bin/env python3
# ============================================================================
# process_points.py    ring channel periods at stored process points
# ============================================================================

import argparse
import csv
import random
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spice_run                                  # noqa: E402
from measure import MeasureError, average_period, edge_wait_lines, parse_rows   # noqa: E402
from sweep_channels import testbench_lines                    # noqa: E402

ROOT     = spice_run.ROOT
MODELS   = spice_run.MODELS
VDD_GRID = [1.08, 1.14, 1.20, 1.26, 1.32]
TEMP_GRID = [0, 28, 57, 85]
COLUMNS  = ["part", "vdd", "temp", "t_ref_ns", "t_r1_ns", "t_r2_ns"]
RINGS    = ["rm_ring_ref", "rm_ring_r1", "rm_ring_r2"]
PARENTS  = ["rm_header", "rm_buffer", "rm_div2", "rm_rings", "railmeter_analog"]


class PopulationError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Kit sections
# ----------------------------------------------------------------------------
# Each device group is written as its own .param lines followed by the kit's
# model file, so a stored vector replaces the kit's gauss() draws.

GROUPS = {
    "lv":  {"library": "cornerMOSlv.lib", "stat": "sg13g2_moslv_stat.lib",
            "models": ["sg13g2_moslv_mod.lib"],
            "typical": "mos_tt", "slow": "mos_ss", "fast": "mos_ff", "section": "mos_tt_stat"},
    "hv":  {"library": "cornerMOShv.lib", "stat": "sg13g2_moshv_stat.lib",
            "models": ["sg13g2_moshv_mod.lib", "sg13g2_svaricaphv_mod.lib"],
            "typical": "mos_tt", "slow": "mos_ss", "fast": "mos_ff", "section": "mos_tt_stat"},
    "res": {"library": "cornerRES.lib", "stat": "resistors_stat.lib",
            "models": ["resistors_mod.lib"],
            "typical": "res_typ", "slow": "res_wcs", "fast": "res_bcs", "section": "res_typ_stat"},
}
OTHER_LIBRARIES = [("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt")]

_PARAM = re.compile(r"^\s*\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.I)
# The kit writes one of its gauss() calls without a comma before num_sigmas.
_GAUSS = re.compile(r"^\s*\.param\s+mc_(\w+)\s*=\s*'gauss\(\s*(\w+)\s*,\s*([-+0-9.eE]+)\s*,?\s*num_sigmas\s*\)'",
                    re.I)


def section_params(library, section, models=MODELS):
    """Numeric .param values of one .LIB section of a kit corner file."""
    text = Path(models, library).read_text()
    inside = False
    params = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].upper() == ".LIB" and words[1] == section:
            inside = True
            continue
        if inside and words[:1] and words[0].upper() == ".ENDL":
            break
        if inside:
            match = _PARAM.match(line)
            if match:
                params[match[1]] = float(match[2])
    if not params:
        raise PopulationError(f"no section {section} with parameters in {library}")
    return params


def stat_spread(stat_file, models=MODELS):
    """(parameter, nominal name, relative sigma) of every gauss() draw of a stat file."""
    spread = []
    for line in Path(models, stat_file).read_text().splitlines():
        match = _GAUSS.match(line)
        if match:
            spread.append((match[1], match[2], float(match[3])))
    if not spread:
        raise PopulationError(f"no gauss() draws in {stat_file}")
    return spread


# ----------------------------------------------------------------------------
# Process points
# ----------------------------------------------------------------------------
# A point is a vector of final parameter values per group. ngspice's
# gauss(nominal, relative, sigmas) has a standard deviation of nominal times
# relative over sigmas, and the kit sets num_sigmas to 1.

def corner_point(lv_mos, hv_mos, res):
    return {"lv": section_params(GROUPS["lv"]["library"], lv_mos),
            "hv": section_params(GROUPS["hv"]["library"], hv_mos),
            "res": section_params(GROUPS["res"]["library"], res)}


def midway_point(first, second):
    point = {}
    for group in GROUPS:
        names = set(first[group]) | set(second[group])
        missing = [name for name in names if name not in first[group] or name not in second[group]]
        if missing:
            raise PopulationError(f"midway point lacks {missing[0]} in one end")
        point[group] = {name: (first[group][name] + second[group][name]) / 2.0 for name in sorted(names)}
    return point


def draw_point(seed):
    """One global-process draw; lv, hv and rppd from streams of their own."""
    point = {}
    for group, kit in GROUPS.items():
        nominal = section_params(kit["library"], kit["section"])
        generator = random.Random(f"railmeter-{seed}-{group}")
        values = {}
        for name, norm, relative in stat_spread(kit["stat"]):
            if norm not in nominal:
                raise PopulationError(f"{norm} is not set in {kit['section']} of {kit['library']}")
            values[name] = nominal[norm] * (1.0 + relative * generator.gauss(0.0, 1.0))
        point[group] = values
    return point


def named_point(name):
    """Corners, crossings, midway points, lv_X_hv_Y_res_Z and draw_SEED.

    mid_ss and mid_ff lie midway between tt and the corner, rppd included;
    mid_ss_res_bcs and mid_ff_res_wcs midway in MOS alone, at the opposite
    rppd corner. lv_X_hv_Y_res_Z takes the lv and hv MOS corners apart, as
    the global draws take their parameters from streams of their own.
    """
    tt = ("mos_tt", "mos_tt", "res_typ")
    fixed = {
        "tt": tt,
        "ss": ("mos_ss", "mos_ss", "res_wcs"),
        "ff": ("mos_ff", "mos_ff", "res_bcs"),
        "tt_res_wcs": ("mos_tt", "mos_tt", "res_wcs"),
        "tt_res_bcs": ("mos_tt", "mos_tt", "res_bcs"),
        "ss_res_bcs": ("mos_ss", "mos_ss", "res_bcs"),
        "ff_res_wcs": ("mos_ff", "mos_ff", "res_wcs"),
        "ss_res_typ": ("mos_ss", "mos_ss", "res_typ"),
        "ff_res_typ": ("mos_ff", "mos_ff", "res_typ"),
    }
    if name in fixed:
        return corner_point(*fixed[name])
    if name in ("mid_ss", "mid_ff"):
        return midway_point(corner_point(*tt), named_point(name[4:]))
    if name in ("mid_ss_res_bcs", "mid_ff_res_wcs"):
        return midway_point(named_point("tt" + name[6:]), named_point(name[4:]))
    match = re.fullmatch(r"lv_(ss|tt|ff)_hv_(ss|tt|ff)_(res_typ|res_wcs|res_bcs)", name)
    if match:
        return corner_point(f"mos_{match[1]}", f"mos_{match[2]}", match[3])
    match = re.fullmatch(r"draw_(\d+)", name)
    if match:
        return draw_point(int(match[1]))
    raise PopulationError(f"unknown process point {name!r}")


def write_vector(point, path, comment=""):
    lines = [f"# {comment}"] if comment else []
    for group in GROUPS:
        for name, value in point[group].items():
            lines.append(f"{group} {name} {value:.9g}")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def read_vector(path):
    """Stored vector: lines 'group name value'; every group must be present."""
    path = Path(path)
    if not path.is_file():
        raise PopulationError(f"vector file {path} not found")
    point = {group: {} for group in GROUPS}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split()
        if len(words) != 3 or words[0] not in GROUPS:
            raise PopulationError(f"{path} line {number} is not 'group name value'")
        try:
            value = float(words[2])
        except ValueError:
            raise PopulationError(f"{path} line {number} holds no number") from None
        if words[1] in point[words[0]]:
            raise PopulationError(f"{path} line {number} repeats {words[1]}")
        point[words[0]][words[1]] = value
    empty = [group for group, values in point.items() if not values]
    if empty:
        raise PopulationError(f"{path} has no {', '.join(empty)} parameters")
    return point


def model_lines(point):
    """The deck's own model sections for one process point."""
    lines = []
    for group, kit in GROUPS.items():
        values = dict(section_params(kit["library"], kit["typical"]))
        unknown = [name for name in point[group] if name not in values]
        if unknown:
            raise PopulationError(f"{group} parameter {unknown[0]} is not one of {kit['typical']}")
        values.update(point[group])
        lines.append(f"* {group} models")
        lines += [f".param {name} = {value:.9g}" for name, value in values.items()]
        lines += [f".include {MODELS / model}" for model in kit["models"]]
    lines += [f".lib {MODELS / library} {section}" for library, section in OTHER_LIBRARIES]
    return lines


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
# Edges are taken from SETTLE_NS on, past start-up. Each divided clock is
# averaged over a whole number of its own periods; the stop time covers the
# slowest reference divided period (ss, 1.08 V) with a period to spare.

SETTLE_NS   = 20
PERIODS     = {"ref": 4, "r1": 6, "r2": 6}
SHORT       = (15, {"ref": 3, "r1": 4, "r2": 4})
REF_SLOW_NS = 16.5
STEP_PS     = 20
CLOCKS      = {"ref": "ref_clk", "r1": "r1_clk", "r2": "r2_clk"}


def stop_ns(vdd, settle_ns=SETTLE_NS, periods=PERIODS):
    slowest = REF_SLOW_NS * (1.08 / vdd) ** 1.5
    return settle_ns + (periods["ref"] + 1.5) * slowest


def circuit_lines(rings=None, circuits=None):
    """Subcircuit includes; rings, or every block, from other folders when given."""
    circuits = Path(circuits) if circuits else ROOT / "circuits"
    lines = []
    for name in RINGS + PARENTS:
        folder = Path(rings) if rings and name in RINGS else circuits
        path = folder / f"{name}.spice"
        if not path.is_file():
            raise PopulationError(f"netlist {path} not found")
        lines.append(f".include {path.resolve()}")
    return lines


def deck_text(name, point, grid, rings=None, settle_ns=SETTLE_NS, periods=PERIODS, circuits=None, halt=False):
    """One ngspice session over a list of (vdd, temp) points of one part.

    halt ends each run once its last measured edge has come, with the stop
    time as its longest length.
    """
    lines = [f"* ring channels of railmeter_analog at process point {name}", *model_lines(point),
             *circuit_lines(rings, circuits), spice_run.SPICE_OPTIONS, ".param vdd=1.20",
             *testbench_lines(), ".control", "set num_threads=1",
             "save " + " ".join(f"v({net})" for net in CLOCKS.values())]
    for vdd, temp in grid:
        stop = stop_ns(vdd, settle_ns, periods)
        lines += [f"alterparam vdd={vdd}", "reset", f"option temp={temp}"]
        if halt:
            lines += [f"stop when time > {settle_ns}n", f"tran {STEP_PS}p {stop:.1f}n",
                      *edge_wait_lines(CLOCKS, {clock: 1 + count for clock, count in periods.items()},
                                       settle_ns, f"{vdd / 2:.4f}", stop)]
        else:
            lines.append(f"tran {STEP_PS}p {stop:.1f}n")
        fields = [f"vdd={vdd}", f"temp={temp}"]
        for clock, net in CLOCKS.items():
            for edge, rise in (("a", 1), ("b", 1 + periods[clock])):
                lines.append(f"meas tran {clock}_{edge} when v({net})={vdd / 2:.4f} "
                             f"rise={rise} td={settle_ns}n > /dev/null")
                fields.append(f"{clock}_{edge}=$&{clock}_{edge}")
        # A failed measurement keeps its old value, so each is destroyed after use.
        lines.append("echo ROW " + " ".join(fields))
        lines.append("destroy all")
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def periods_from_log(part, text, grid, periods=PERIODS):
    """Rows of average divided periods in ns; one row per grid point, in order."""
    fields = ["vdd", "temp"] + [f"{clock}_{edge}" for clock in CLOCKS for edge in "ab"]
    rows = []
    for row in parse_rows(text, "ROW", fields):
        found = {}
        for clock in CLOCKS:
            first, last = row[f"{clock}_a"], row[f"{clock}_b"]
            if first <= 0.0:
                raise MeasureError(f"{part}: no {clock} edge at {row['vdd']} V, {row['temp']} C")
            found[clock] = average_period(first, last, periods[clock]) * 1e9
        rows.append({"part": part, "vdd": row["vdd"], "temp": row["temp"],
                     "t_ref_ns": found["ref"], "t_r1_ns": found["r1"], "t_r2_ns": found["r2"]})
    if len(rows) != len(grid):
        raise MeasureError(f"{part}: {len(rows)} rows, {len(grid)} expected")
    for row, (vdd, temp) in zip(rows, grid):
        if abs(row["vdd"] - vdd) > 1e-9 or abs(row["temp"] - temp) > 1e-9:
            raise MeasureError(f"{part}: row at {row['vdd']} V, {row['temp']} C out of order")
    return rows


def simulate(name, point, grid, folder, rings=None, short=False, circuits=None, halt=False):
    """Periods of one part; short takes fewer periods after a shorter settle, halt ends runs early."""
    settle_ns, periods = SHORT if short else (SETTLE_NS, PERIODS)
    text = spice_run.run_deck(deck_text(name, point, grid, rings, settle_ns, periods, circuits, halt),
                              folder, name)
    return periods_from_log(name, text, grid, periods)


def write_csv(rows, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as out:
        writer = csv.DictWriter(out, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({"part": row["part"], "vdd": f"{row['vdd']:.2f}", "temp": f"{row['temp']:g}",
                             **{name: f"{row[name]:.5f}" for name in COLUMNS[3:]}})


def grid_points(vdds, temps):
    return [(vdd, temp) for temp in temps for vdd in vdds]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Ring channel periods at one process point.")
    parser.add_argument("--part", required=True,
                        help="tt, ss, ff, tt_res_wcs, tt_res_bcs, ss_res_bcs, ff_res_wcs, ss_res_typ, ff_res_typ, "
                             "mid_ss, mid_ff, mid_ss_res_bcs, mid_ff_res_wcs, lv_X_hv_Y_res_Z or draw_SEED")
    parser.add_argument("--vector", help="stored parameter vector (replaces the named point)")
    parser.add_argument("--out", required=True, help="CSV file to write")
    parser.add_argument("--vdd", type=float, nargs="+", default=VDD_GRID)
    parser.add_argument("--temp", type=float, nargs="+", default=TEMP_GRID)
    parser.add_argument("--rings", help="folder of ring netlists (default that of --circuits)")
    parser.add_argument("--circuits", help="folder of every block's netlist (default circuits/)")
    parser.add_argument("--folder", help="run folder")
    parser.add_argument("--save-vector", help="write the point's parameter vector here")
    parser.add_argument("--short", action="store_true", help="fewer periods after a shorter settle")
    args = parser.parse_args(argv)
    try:
        point = read_vector(args.vector) if args.vector else named_point(args.part)
        if args.save_vector:
            write_vector(point, args.save_vector, f"process point {args.part}")
        temps = [int(t) if t == int(t) else t for t in args.temp]
        folder = args.folder or Path(args.out).with_suffix("")
        rows = simulate(args.part, point, grid_points(args.vdd, temps), folder, args.rings,
                        short=args.short, circuits=args.circuits)
    except (PopulationError, MeasureError, spice_run.SimulationError) as error:
        print(f"population: {error}", file=sys.stderr)
        return 1
    write_csv(rows, args.out)
    print(f"{len(rows)} points of {args.part} written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
