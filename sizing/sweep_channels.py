#!/usr/bin/env python3
# ============================================================================
# sweep_channels.py    divided ring periods over supply and temperature
# ============================================================================

import argparse
import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spice_run                         # noqa: E402
from measure import average_period, parse_rows   # noqa: E402

VDD_GRID = [1.08, 1.14, 1.20, 1.26, 1.32]
TEMP_GRID = [0, 17, 34, 51, 68, 85]
COLUMNS = ["corner", "vdd", "temp", "t_ref_ns", "t_r1_ns", "t_r2_ns"]

# ----------------------------------------------------------------------------
# Window of the measurement
# ----------------------------------------------------------------------------
# Edges are counted from SETTLE_NS on, well past start-up. Each clock is
# averaged over a whole number of its own periods; the run lasts long enough
# for the slowest reference of that corner.

SETTLE_NS = 40
PERIODS = {"ref": 12, "r1": 24, "r2": 24}
STOP_NS = {"tt": 260, "ss": 330, "ff": 240}
CLOCKS = {"ref": "ref_clk", "r1": "r1_clk", "r2": "r2_clk"}


def testbench_lines():
    """railmeter_analog with enable driven high through a kit buffer, kit-cell loads on every output."""
    return [
        "vsource  vsrc    0 {vdd}",
        "rsource  vsrc    vmon 0.5",
        "vbench   vbench  0 {vdd}",
        "venable  en_src  0 pwl(0 0 2n 0 2.1n {vdd})",
        "renable  en_src  en_in 100",
        "xenable  enable  en_in vbench 0 sg13g2_buf_1",
        "xtie     window_done   vbench 0 sg13g2_tielo",
        "xdut     vmon 0 enable window_done ring_en ref_clk r1_clk r2_clk railmeter_analog",
        "xload_en  load_en  ring_en vbench 0 sg13g2_buf_1",
        "xload_ref load_ref ref_clk vbench 0 sg13g2_buf_1",
        "xload_r1  load_r1  r1_clk  vbench 0 sg13g2_buf_1",
        "xload_r2  load_r2  r2_clk  vbench 0 sg13g2_buf_1",
    ]


def sweep_deck(corner, vdds, temps):
    lines = [f"* sweep of railmeter_analog at {corner}", *spice_run.model_lines(corner),
             *spice_run.circuit_lines(), spice_run.SPICE_OPTIONS, ".param vdd=1.20",
             *testbench_lines(), ".control", "set num_threads=1",
             "save " + " ".join(f"v({net})" for net in CLOCKS.values())]
    for temp in temps:
        for vdd in vdds:
            lines += [f"alterparam vdd={vdd}", "reset", f"option temp={temp}",
                      f"tran 10p {STOP_NS[corner]}n"]
            fields = [f"vdd={vdd}", f"temp={temp}"]
            for name, net in CLOCKS.items():
                for edge, rise in (("a", 1), ("b", 1 + PERIODS[name])):
                    lines.append(f"meas tran {name}_{edge} when v({net})={vdd / 2:.4f} "
                                 f"rise={rise} td={SETTLE_NS}n > /dev/null")
                    fields.append(f"{name}_{edge}=$&{name}_{edge}")
            # A failed measurement keeps its old value, so each is destroyed after use.
            lines.append("echo ROW " + " ".join(fields))
            lines.append("destroy all")
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def periods_from_log(corner, text):
    """CSV rows of average divided periods, in ns, from the sweep's log."""
    names = list(CLOCKS)
    fields = ["vdd", "temp"] + [f"{name}_{edge}" for name in names for edge in "ab"]
    rows = []
    for row in parse_rows(text, "ROW", fields):
        periods = {name: average_period(row[f"{name}_a"], row[f"{name}_b"], PERIODS[name]) * 1e9
                   for name in names}
        rows.append({"corner": corner, "vdd": row["vdd"], "temp": row["temp"],
                     "t_ref_ns": periods["ref"], "t_r1_ns": periods["r1"], "t_r2_ns": periods["r2"]})
    return rows


def sweep(corner, vdds=VDD_GRID, temps=TEMP_GRID, folder=None):
    folder = Path(folder or spice_run.ROOT / "build" / "channels" / f"sweep_{corner}")
    text = spice_run.run_deck(sweep_deck(corner, vdds, temps), folder, "sweep")
    rows = periods_from_log(corner, text)
    if len(rows) != len(vdds) * len(temps):
        raise spice_run.SimulationError(f"{len(rows)} sweep rows, expected {len(vdds) * len(temps)}")
    return rows


def write_csv(rows, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as out:
        writer = csv.DictWriter(out, fieldnames=COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({"corner": row["corner"], "vdd": f"{row['vdd']:.2f}", "temp": f"{row['temp']:g}",
                             **{name: f"{row[name]:.5f}" for name in COLUMNS[3:]}})


def main(argv=None):
    parser = argparse.ArgumentParser(description="Divided ring periods of railmeter_analog over VMON and temperature.")
    parser.add_argument("--corner", required=True, choices=sorted(spice_run.CORNERS))
    parser.add_argument("--out", required=True, help="CSV file to write")
    parser.add_argument("--vdd", type=float, nargs="+", default=VDD_GRID)
    parser.add_argument("--temp", type=float, nargs="+", default=TEMP_GRID)
    parser.add_argument("--folder", help="run folder (default build/channels/sweep_CORNER)")
    args = parser.parse_args(argv)
    rows = sweep(args.corner, args.vdd, [int(t) if t == int(t) else t for t in args.temp], args.folder)
    write_csv(rows, args.out)
    print(f"{len(rows)} points at {args.corner} written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
