#!/usr/bin/env python3
# ============================================================================
# figures.py    datasheet curves from the model and the benches
# ============================================================================

import argparse
import random
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import rm_arith as arith       # noqa: E402
import rm_model as model       # noqa: E402
import population              # noqa: E402

CASES      = ROOT / "tests" / "cases"
PACKAGE    = ROOT / "rtl" / "rm_tables_pkg.sv"
POPULATION = ROOT / "build" / "figures" / "population.csv"
OUT        = ROOT / "doc" / "figures"
CORNERS    = ("tt", "ss", "ff")
TABLES     = {"tt": CASES / "model_ring_table_tt.csv",
              "ss": CASES / "model_ring_table_ss_cold.csv",
              "ff": CASES / "model_ring_table_ff_hot.csv"}

VMON       = tuple(round(1.08 + 0.005 * step, 3) for step in range(49))
TEMPS      = (0, 27, 85)
TRIM_TEMP  = 27
CAL_TEMPS  = (0, 85)
SEED       = 1
LIMIT_FINE = 30.0
LIMIT_FAST = 50.0

TEMP_COLOURS = {0: "#1f5fa8", 27: "#2e8b3a", 85: "#c8372d"}
RING_STYLES  = {"ref": "-", "r1": "--", "r2": "-."}
RING_NAMES   = {"ref": "reference", "r1": "R1", "r2": "R2"}
PART_NAMES   = {"draw_101":   "draw 101",
                "draw_102":   "draw 102",
                "tt_res_wcs": "tt MOS, res_wcs",
                "tt_res_bcs": "tt MOS, res_bcs",
                "mid_ss":     "midway tt to ss",
                "mid_ff":     "midway tt to ff"}
WIDTH_IN   = 9.0
HEIGHT_IN  = 4.4
DPI        = 100


class FigureError(ValueError):
    pass


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def worst_of(points):
    """(error, where) of largest magnitude; the first wins a tie."""
    if not points:
        raise FigureError("no error to judge")
    return max(points, key=lambda point: abs(point[0]))


# ----------------------------------------------------------------------------
# Error against VMON at the corners
# ----------------------------------------------------------------------------
# One fine trim at 1.20 V and 27 C, then every conversion draws its own
# start phases from one seeded generator. The quantisation-free curve runs
# the controller's equations in real numbers on the exact ratios.

def trim(tables, table, temp, generator):
    c1, c2 = model.window_counts(table.periods(model.TRIM_VDD, temp), model.FINE, generator)
    return arith.split_calibration(arith.convert(tables, c1, c2, model.FINE, 1, 0, 0))


def corner_errors(tables, table, seed=SEED, temps=TEMPS, vmon=VMON):
    generator = random.Random(seed)
    ideal = model.ideal_tables(tables)
    process, offset = trim(tables, table, TRIM_TEMP, generator)

    t_ref, t_r1, t_r2 = table.periods(model.TRIM_VDD, TRIM_TEMP)
    ideal_code = model.ideal_process(ideal, t_ref / t_r1, t_ref / t_r2)
    ideal_offset = model.VOLT_REF - model.ideal_volts(ideal, ideal_code, t_ref / t_r1, t_ref / t_r2)

    curves = {}
    for temp in temps:
        curve = {"fine": [], "fast": [], "ideal": []}
        for vdd in vmon:
            periods = table.periods(vdd, temp)
            for name, window in (("fine", model.FINE), ("fast", model.FAST)):
                c1, c2 = model.window_counts(periods, window, generator)
                code = arith.convert(tables, c1, c2, window, 0, process, offset)
                curve[name].append(model.code_error_mv(code, vdd))
            t_ref, t_r1, t_r2 = periods
            volts = model.ideal_volts(ideal, ideal_code, t_ref / t_r1, t_ref / t_r2) + ideal_offset
            curve["ideal"].append((volts - vdd) * 1000.0)
        curves[temp] = curve
    return {"trim": (process, offset), "ideal_trim": ideal_code, "curves": curves, "vmon": vmon}


def corner_worst(result, name):
    return worst_of([(error, (vdd, temp))
                     for temp, curve in result["curves"].items()
                     for vdd, error in zip(result["vmon"], curve[name])])


# ----------------------------------------------------------------------------
# Error over the test population
# ----------------------------------------------------------------------------
# Each part's ring table holds the population bench's simulated periods
# (1.08, 1.20 and 1.32 V at 0 and 85 C), so curves between supplies are
# interpolated and the simulated supplies are marked. A fine trim at each
# calibration temperature is followed by fine conversions at every table
# temperature, and the largest magnitude of their errors is drawn.

def population_errors(tables, parts, seed=SEED, cal_temps=CAL_TEMPS, vmon=VMON):
    generator = random.Random(seed)
    results = {}
    for name, rows in parts.items():
        table = model.RingTable(rows)
        temps = table.temps
        results[name] = {}
        for cal_temp in cal_temps:
            process, offset = trim(tables, table, cal_temp, generator)
            worst = []
            for vdd in vmon:
                errors = []
                for temp in temps:
                    c1, c2 = model.window_counts(table.periods(vdd, temp), model.FINE, generator)
                    code = arith.convert(tables, c1, c2, model.FINE, 0, process, offset)
                    errors.append((model.code_error_mv(code, vdd), (vdd, temp)))
                worst.append(worst_of(errors))
            results[name][cal_temp] = {"trim": (process, offset), "worst": worst,
                                       "simulated": table.vdds, "temps": temps}
    return results


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------
# matplotlib is imported here alone, so the curves can be computed without it.

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7.5,
                         "axes.grid": True, "grid.color": "#dddddd", "grid.linewidth": 0.6})
    return plt


def save(figure, path, sources):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI, metadata={
        "Description": "generated by doc/figures.py",
        "Source":      "; ".join(shown(source) for source in sources),
    })
    print(f"wrote {shown(path)}")


def plot_errors(plt, results, path, sources):
    from matplotlib.lines import Line2D
    figure, axes = plt.subplots(1, len(results), figsize=(WIDTH_IN, HEIGHT_IN), sharey=True,
                                layout="constrained")
    largest = max(abs(corner_worst(result, name)[0]) for result in results.values() for name in ("fine", "fast"))
    for axis, (corner, result) in zip(axes, results.items()):
        volts = [1000.0 * vdd for vdd in result["vmon"]]
        for limit, style in ((LIMIT_FINE, "-"), (LIMIT_FAST, "--")):
            for sign in (1, -1):
                axis.axhline(sign * limit, color="#888888", linewidth=0.9, linestyle=style)
        for temp, curve in result["curves"].items():
            colour = TEMP_COLOURS[temp]
            axis.plot(volts, curve["fast"], color=colour, linewidth=0.9, linestyle="--")
            axis.plot(volts, curve["fine"], color=colour, linewidth=1.6)
            axis.plot(volts, curve["ideal"], color="black", linewidth=0.6, linestyle=":")
        process, offset = result["trim"]
        axis.set_title(f"{corner}, trim code {process}, offset {offset:+d} LSB")
        axis.set_xlabel("VMON (mV)")
        axis.set_xlim(1080, 1320)
        axis.set_ylim(-1.15 * max(LIMIT_FAST, largest), 1.15 * max(LIMIT_FAST, largest))
    axes[0].set_ylabel("conversion error (mV)")
    handles = ([Line2D([], [], color=TEMP_COLOURS[temp], linewidth=1.4, label=f"{temp} C") for temp in TEMPS]
               + [Line2D([], [], color="black", linewidth=1.6, label="fine window, 1024 periods"),
                  Line2D([], [], color="black", linewidth=0.9, linestyle="--", label="fast window, 128 periods"),
                  Line2D([], [], color="black", linewidth=0.6, linestyle=":", label="without quantisation"),
                  Line2D([], [], color="#888888", linewidth=0.9, label="limit, fine 30 mV"),
                  Line2D([], [], color="#888888", linewidth=0.9, linestyle="--", label="limit, fast 50 mV")])
    figure.legend(handles=handles, loc="outside lower center", ncol=4, frameon=False,
                  title="Model error after one fine trim at 1.20 V and 27 C, extracted rings")
    save(figure, path, sources)
    plt.close(figure)


def plot_periods(plt, tables, path, sources):
    from matplotlib.lines import Line2D
    figure, axes = plt.subplots(1, len(tables), figsize=(WIDTH_IN, HEIGHT_IN), sharey=True,
                                layout="constrained")
    for axis, (corner, table) in zip(axes, tables.items()):
        volts = [1000.0 * vdd for vdd in VMON]
        for temp in TEMPS:
            colour = TEMP_COLOURS[temp]
            curves = list(zip(*(table.periods(vdd, temp) for vdd in VMON)))
            for ring, curve in zip(model.RINGS, curves):
                axis.plot(volts, curve, color=colour, linewidth=1.1, linestyle=RING_STYLES[ring])
            for vdd in table.vdds:
                axis.plot([1000.0 * vdd] * 3, table.periods(vdd, temp), "o", color=colour, markersize=3)
        axis.set_title(corner)
        axis.set_xlabel("VMON (mV)")
        axis.set_xlim(1070, 1330)
    axes[0].set_ylabel("divided ring period (ns)")
    axes[0].set_ylim(bottom=0)
    handles = ([Line2D([], [], color=TEMP_COLOURS[temp], linewidth=1.1, label=f"{temp} C") for temp in TEMPS]
               + [Line2D([], [], color="black", linewidth=1.1, linestyle=RING_STYLES[ring],
                         label=RING_NAMES[ring]) for ring in model.RINGS]
               + [Line2D([], [], color="black", marker="o", markersize=3, linestyle="",
                         label="simulated point")])
    figure.legend(handles=handles, loc="outside lower center", ncol=7, frameon=False,
                  title="Divided periods of the extracted rings, interpolated between simulated points")
    save(figure, path, sources)
    plt.close(figure)


def plot_population(plt, results, path, sources):
    from matplotlib.lines import Line2D
    figure, axes = plt.subplots(1, len(CAL_TEMPS), figsize=(WIDTH_IN, HEIGHT_IN), sharey=True,
                                layout="constrained")
    colours = plt.get_cmap("tab10").colors
    largest = max(abs(error) for result in results.values() for curve in result.values()
                  for error, _ in curve["worst"])
    temps = sorted({temp for result in results.values() for curve in result.values() for temp in curve["temps"]})
    for axis, cal_temp in zip(axes, CAL_TEMPS):
        axis.axhline(LIMIT_FINE, color="#888888", linewidth=0.9)
        for colour, (name, result) in zip(colours, results.items()):
            worst = result[cal_temp]["worst"]
            volts = [1000.0 * where[0] for _, where in worst]
            errors = [abs(error) for error, _ in worst]
            axis.plot(volts, errors, color=colour, linewidth=1.2)
            marked = [(volt, error) for volt, error in zip(volts, errors)
                      if any(abs(volt - 1000.0 * vdd) < 1e-6 for vdd in result[cal_temp]["simulated"])]
            axis.plot(*zip(*marked), "o", color=colour, markersize=3.5)
        axis.set_title(f"fine trim at 1.20 V and {cal_temp} C")
        axis.set_xlabel("VMON (mV)")
        axis.set_xlim(1070, 1330)
        axis.set_ylim(0, 1.15 * max(LIMIT_FINE, largest))
    axes[0].set_ylabel("largest error magnitude (mV)")
    handles = ([Line2D([], [], color=colour, linewidth=1.2, label=PART_NAMES.get(name, name))
                for colour, name in zip(colours, results)]
               + [Line2D([], [], color="black", marker="o", markersize=3.5, linestyle="",
                         label="simulated supply"),
                  Line2D([], [], color="#888888", linewidth=0.9, label="limit, fine 30 mV")])
    figure.legend(handles=handles, loc="outside lower center", ncol=4, frameon=False,
                  title="Fine-window error over the test population at "
                        + " and ".join(f"{temp:g}" for temp in temps)
                        + " C, model arithmetic on extracted ring runs")
    save(figure, path, sources)
    plt.close(figure)


# ----------------------------------------------------------------------------
# Summary
# ----------------------------------------------------------------------------

def summary(corner_results, tables, population_results, bench_fine):
    lines = []
    for corner, result in corner_results.items():
        process, offset = result["trim"]
        lines.append(f"error_vs_vmon {corner}: trim at 1.20 V and {TRIM_TEMP} C gives code {process}, "
                     f"offset {offset:+d} LSB (without quantisation code {result['ideal_trim']})")
        for name in ("fine", "fast", "ideal"):
            error, (vdd, temp) = corner_worst(result, name)
            lines.append(f"  worst {name} {error:+.2f} mV at {vdd:.3f} V, {temp:g} C")
            lines.append(f"{corner}_{name}_err_max_mv = {abs(error):.3f}")
    for corner, table in tables.items():
        shortest, (vdd, temp) = min((min(table.periods(vdd, temp)), (vdd, temp))
                                    for vdd in VMON for temp in TEMPS)
        longest, (long_vdd, long_temp) = max((max(table.periods(vdd, temp)), (vdd, temp))
                                             for vdd in VMON for temp in TEMPS)
        lines.append(f"ring_periods {corner}: shortest at {vdd:.3f} V, {temp:g} C, "
                     f"longest at {long_vdd:.3f} V, {long_temp:g} C")
        lines.append(f"{corner}_t_div_min_ns = {shortest:.4f}")
        lines.append(f"{corner}_t_div_max_ns = {longest:.4f}")
    overall = []
    for name, result in population_results.items():
        for cal_temp, curve in result.items():
            error, (vdd, temp) = worst_of(curve["worst"])
            overall.append((error, (name, vdd, temp, cal_temp, curve["trim"][0])))
            lines.append(f"population_error {name}, trim at {cal_temp} C (code {curve['trim'][0]}): "
                         f"worst {error:+.2f} mV at {vdd:.3f} V, {temp:g} C")
    error, (name, vdd, temp, cal_temp, process) = worst_of(overall)
    lines.append(f"population_error worst: {name} at {vdd:.3f} V, {temp:g} C after trim at {cal_temp} C, "
                 f"code {process}")
    lines.append(f"population_fine_err_max_mv = {abs(error):.3f}")
    lines.append("population bench figure at the simulated supplies, its own phases:")
    lines.append(f"population_bench_fine_err_max_mv = {abs(bench_fine):.3f}")
    return lines


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet curves from the model and the benches.")
    for corner in CORNERS:
        parser.add_argument(f"--{corner}", default=str(TABLES[corner]),
                            help=f"ring table of the {corner} corner")
    parser.add_argument("--package", default=str(PACKAGE), help="generated tables")
    parser.add_argument("--population", default=str(POPULATION), help="periods saved by the population bench")
    parser.add_argument("--out", default=str(OUT), help="folder of the pictures")
    args = parser.parse_args(argv)
    table_paths = {corner: Path(getattr(args, corner)) for corner in CORNERS}
    out = Path(args.out)
    try:
        tables = arith.load_package(args.package)
        rings = {corner: model.read_table(path) for corner, path in table_paths.items()}
        parts = population.read_rows(args.population)
        corner_results = {corner: corner_errors(tables, table) for corner, table in rings.items()}
        population_results = population_errors(tables, parts)
        bench = population.evaluate(population.package_convert(args.package), parts)
        _, bench_fine = population.worst_of(bench, "fine")
        lines = summary(corner_results, rings, population_results, bench_fine)
    except (FigureError, model.ModelError, arith.ArithError, population.BenchError, OSError) as error:
        print(f"figures: {error}", file=sys.stderr)
        return 2

    for name, path in [("package", args.package), *table_paths.items(), ("population", args.population)]:
        print(f"input {name}: {shown(path)}")
    plt = pyplot()
    plot_errors(plt, corner_results, out / "error_vs_vmon.png", [args.package, *table_paths.values()])
    plot_periods(plt, rings, out / "ring_periods.png", table_paths.values())
    plot_population(plt, population_results, out / "population_error.png", [args.package, args.population])
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
