#!/usr/bin/env python3
# ============================================================================
# model.py    behavioural model over supply and temperature
# ============================================================================

import argparse
import math
import os
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import rm_arith as arith       # noqa: E402
import rm_model as model       # noqa: E402
import ring_runs               # noqa: E402
from measure import MeasureError   # noqa: E402

PACKAGE = ROOT / "rtl" / "rm_tables_pkg.sv"
SDC     = ROOT / "flow" / "railmeter_ctrl.sdc"

# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------
# The rings are simulated at nine points. Conversions are evaluated on a
# 10 mV by 5 C grid between them, from interpolated ring frequencies, and a
# fine trim at 1.20 V is taken at every one of those temperatures.

SIM_VDDS   = (1.08, 1.20, 1.32)
SIM_TEMPS  = (0, 27, 85)
EVAL_VDDS  = tuple(round(1.08 + 0.01 * step, 2) for step in range(25))
EVAL_TEMPS = tuple(sorted(set(range(0, 86, 5)) | {27}))
PHASE_SEED = 1

# ----------------------------------------------------------------------------
# Model-level Monte Carlo
# ----------------------------------------------------------------------------
# Drawn on the run without mismatch, from the spreads that `make ring-spread`
# writes. The grid is coarser than the one above, to keep 1000 draws short.

SPREAD       = ROOT / "model" / "ring_spread.csv"
MC_DRAWS     = 1000
MC_SEED      = 7
MC_VDDS      = tuple(round(1.08 + 0.04 * step, 2) for step in range(7))
MC_TEMPS     = tuple(10.625 * step for step in range(9))
MC_CAL_TEMPS = (0.0, 21.25, 42.5, 63.75, 85.0)

# ----------------------------------------------------------------------------
# Controller energy (an estimate)
# ----------------------------------------------------------------------------
# Kit typical Liberty (1.20 V, 25 C), sg13g2_dfrbpq_1: internal energy of
# the clock pin over a rising and a falling edge with the data held, 21.5 fJ,
# plus its 2.8 fF pin charged once, 4 fJ; a data toggle costs the output's
# internal energy, 26 fJ, and about 5 fF of net, 7 fJ. A Yosys synthesis of
# railmeter_ctrl on the same Liberty gave 753 flip-flops (16 in the
# reference domain and 17 in each ring domain, the rest on the gated clk)
# and 1.34 uW of summed cell leakage. The RTL bench counts 336 gated clk
# cycles in a fast conversion with a 12.5 ns reference, 80 of them in the
# window, which leaves 256 around it.

CONTROLLER = model.Controller(
    flops_ref      = 16,
    flops_ring     = 17,
    flops_clk      = 753 - 16 - 2 * 17,
    energy_clock_j = 25.5e-15,
    energy_data_j  = 33e-15,
    leakage_w      = 1.34e-6,
    fixed_cycles   = 256,
)
CLK_NS       = 20.0
START_CYCLES = 8
SYNC_CYCLES  = 6
RATE_HZ      = 1000.0    # one fine conversion per millisecond


def ring_clock_period_ns(path=SDC):
    """Shortest period of the ring clocks in the controller's constraints."""
    path = Path(path)
    if not path.is_file():
        raise model.ModelError(f"constraints {path} not found")
    periods = {}
    for line in path.read_text().splitlines():
        if not line.strip().startswith("create_clock"):
            continue
        name = re.search(r"-name\s+(\S+)", line)
        period = re.search(r"-period\s+([0-9.]+)", line)
        if name and period and name[1] in ("ref_clk", "r1_clk", "r2_clk"):
            periods[name[1]] = float(period[1])
    if len(periods) != 3:
        raise model.ModelError(f"{path} does not set a period for every ring clock")
    return min(periods.values())


# ----------------------------------------------------------------------------
# Jitter (an estimate)
# ----------------------------------------------------------------------------
# The rms noise of a stage held at its switching point, over the edge's
# slope taken as the full swing over two stage delays, gives the rms time
# error of one edge. A divided period holds 4 n independent edges.

def jitter_shares(noise_v, periods, stages, vdd):
    shares = {}
    for ring, period in zip(model.RINGS, periods):
        stage_ns = period / (4.0 * stages[ring])
        edge_ns = noise_v[ring] / (vdd / (2.0 * stage_ns))
        shares[ring] = math.sqrt(4.0 * stages[ring]) * edge_ns / period
    return model.Jitter(**shares)


# ----------------------------------------------------------------------------
# Ring ratios under mismatch
# ----------------------------------------------------------------------------
# Every run simulates 1.20 and 1.08 V at the corner's temperature, the points
# of the rings bench's mismatch rows, so those rows read their figures here
# and the rings bench keeps the range points alone.

RATIO_VDDS = (1.20, 1.08)


def ring_ratios(rows, vdd, temp):
    """(smaller of the reference's period over R1's and over R2's, shortest period) at one point."""
    found = [row for row in rows if abs(row["vdd"] - vdd) < 1e-6 and abs(row["temp"] - temp) < 1e-6]
    if len(found) != 1:
        raise model.ModelError(f"no single ring point at {vdd:.2f} V, {temp:g} C")
    periods = [found[0][f"t_{ring}_ns"] for ring in model.RINGS]
    if not all(period > 0.0 for period in periods):
        raise model.ModelError(f"a period at {vdd:.2f} V, {temp:g} C is not positive")
    return min(periods[0] / periods[1], periods[0] / periods[2]), min(periods)


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def simulate(folder, corner_temp):
    points = [(vdd, temp) for temp in SIM_TEMPS for vdd in SIM_VDDS]
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise model.ModelError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and cells")
    text = ring_runs.deck_text(points, header, netlist, noise_temp=corner_temp, standby=True)
    log = ring_runs.run(text, folder, "model")
    rows = ring_runs.rows_from_log(log, points)
    return rows, ring_runs.standby_from_log(log), ring_runs.noise_from_log(log)


def draw_lines(spread, digests, draws):
    """Figure lines of the model-level draws, or none and the reason.

    A spread file of other rings gives no figure, so its row reads nothing
    and fails, while the bench's other figures stand: a ring fault aimed at
    another row of this bench still reads that row. A missing or garbled
    spread file stops the bench.
    """
    try:
        model.same_rings(spread, digests)
    except model.StaleSpreadError as error:
        return [], str(error)
    worst = draws(spread)
    return [
        f"mc_draws = {len(worst)}",
        f"mc_fine_mean_mv = {sum(worst) / len(worst):.3f}",
        f"mc_fine_max_mv = {max(worst):.3f}",
        f"fine_err_3sigma_mv = {model.upper_quantile(worst):.3f}",
    ], ""


def mismatch_run(header):
    """True when the corner's header loads the kit's mismatch sections."""
    path = Path(header)
    if not path.is_file():
        raise model.ModelError(f"header {path} not found")
    return any(line.split()[:1] == [".lib"] and line.split()[-1].endswith("_mismatch")
               for line in path.read_text().splitlines())


def main(argv=None):
    parser = argparse.ArgumentParser(description="Behavioural model of the rail monitor.")
    parser.add_argument("--package", default=str(PACKAGE), help="generated tables")
    parser.add_argument("--sdc", default=str(SDC), help="controller constraints")
    parser.add_argument("--spread", default=str(SPREAD), help="ring period spreads under mismatch")
    parser.add_argument("--draws", type=int, default=MC_DRAWS, help="model-level mismatch draws")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "model").resolve()
    corner_temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    seed = int(os.environ.get("SIGNOFF_SEED") or PHASE_SEED)
    lines = []
    try:
        tables = arith.load_package(args.package)
        clock_ns = ring_clock_period_ns(args.sdc)
        rows, standby_a, (noise_v, resistor_v) = simulate(folder, corner_temp)
        digests = model.ring_digests(os.environ["SIGNOFF_NETLIST"])
        model.write_table(rows, folder / "ring_table.csv",
                          f"divided ring periods of the model bench, ns\n{model.digest_line(digests)}")
        table = model.RingTable(rows)

        # jitter at 1.20 V
        at = [row for row in rows if abs(row["vdd"] - model.TRIM_VDD) < 1e-6 and abs(row["temp"] - corner_temp) < 1e-6]
        if len(at) != 1:
            raise model.ModelError(f"no ring point at 1.20 V, {corner_temp:g} C")
        periods = tuple(at[0][f"t_{ring}_ns"] for ring in model.RINGS)
        stages = {ring: ring_runs.stage_devices(ring)[-1] for ring in model.RINGS}
        jitter = jitter_shares(noise_v, periods, stages, model.TRIM_VDD)
        resistor = resistor_v.get("xnoise_r1_r", 0.0)
        if not resistor > 0.0:
            raise model.ModelError("the rppd resistor of R1's stage makes no thermal noise in .noise")

        errors = model.evaluate(tables, table, EVAL_VDDS, EVAL_TEMPS, EVAL_TEMPS, seed, jitter)
        without_jitter = model.evaluate(tables, table, EVAL_VDDS, EVAL_TEMPS, EVAL_TEMPS, seed)

        # average power at 1.20 V and the corner's temperature
        channel_w = at[0]["current"] * model.TRIM_VDD
        on_ns = model.on_time_ns(model.FINE, periods[0], CLK_NS, START_CYCLES, SYNC_CYCLES)
        controller_j = CONTROLLER.conversion_energy(model.FINE, periods, CLK_NS)
        standby_w = standby_a * model.TRIM_VDD
        p_avg = model.average_power_w(RATE_HZ, channel_w, on_ns, controller_j,
                                      standby_w + CONTROLLER.leakage_w)

        shortest, where = table.shortest()
        ratio_lines = []
        for vdd in RATIO_VDDS:
            ratio, period = ring_ratios(rows, vdd, corner_temp)
            tag = f"{vdd:.2f}".replace(".", "v")
            ratio_lines += [f"ratio_min_{tag} = {ratio:.5f}", f"t_div_min_{tag}_ns = {period:.4f}"]

        # model-level mismatch draws, on the run without mismatch alone
        yield_lines = []
        if not mismatch_run(os.environ["SIGNOFF_HEADER"]):
            corner = os.environ.get("SIGNOFF_CORNER")
            if not corner:
                raise model.ModelError("SIGNOFF_CORNER must name the corner of the spreads")
            yield_lines, refusal = draw_lines(args.spread, digests, lambda spread: model.monte_carlo(
                tables, table, model.read_spread(spread, corner), args.draws, MC_SEED, MC_VDDS, MC_TEMPS,
                MC_CAL_TEMPS, jitter))
            if refusal:
                print(f"model bench: {refusal}; no three-sigma figure", file=sys.stderr)
    except (model.ModelError, arith.ArithError, MeasureError, ring_runs.RunError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 2

    codes = " ".join(f"{temp:g}:{process}" for temp, process, _, _ in errors.trims)
    lines += [
        f"trim process codes by calibration temperature {codes}",
        f"worst fine: {errors.fine.where}",
        f"worst fast: {errors.fast.where}",
        f"fine_err_max_mv = {abs(errors.fine.error_mv):.3f}",
        f"fast_err_max_mv = {abs(errors.fast.error_mv):.3f}",
        f"ideal_err_max_mv = {abs(errors.ideal.error_mv):.3f}",
        f"fine_err_no_jitter_mv = {abs(without_jitter.fine.error_mv):.3f}",
        f"fast_err_no_jitter_mv = {abs(without_jitter.fast.error_mv):.3f}",
        f"jitter_ref_ps = {jitter.ref * periods[0] * 1000:.3f}",
        f"jitter_r1_ps = {jitter.r1 * periods[1] * 1000:.3f}",
        f"jitter_r2_ps = {jitter.r2 * periods[2] * 1000:.3f}",
        f"rppd_noise_uv = {resistor * 1e6:.1f}",
        f"p_channels_uw = {channel_w * 1e6:.3f}",
        f"e_controller_nj = {controller_j * 1e9:.4f}",
        f"p_controller_uw = {(controller_j * RATE_HZ + CONTROLLER.leakage_w) * 1e6:.3f}",
        f"p_standby_nw = {standby_w * 1e9:.2f}",
        f"p_avg_uw = {p_avg * 1e6:.4f}",
        f"shortest divided period at {where[0]} V, {where[1]:g} C",
        f"t_div_min_ns = {shortest:.4f}",
        *ratio_lines,
        *yield_lines,
    ]
    for line in lines:
        print(line)
    print(f"cpu_s = {cpu_seconds():.1f}")
    if shortest < clock_ns:
        print(f"model bench: divided period {shortest:.3f} ns is shorter than the ring clocks' "
              f"{clock_ns} ns", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
