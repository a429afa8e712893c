#!/usr/bin/env python3
# ============================================================================
# check_rules.py    latch-up tie distance and wide-line spacing on a GDS
# ============================================================================
# Run with a Python that has the klayout module ($PYTHON_EXE), or inside
# klayout -zz -r. Exit status 1 on a violation, 2 when a check cannot run.

import argparse
import os
import re
import sys
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    import pya as db

LAYER_FILE = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# ----------------------------------------------------------------------------
# Rules in um: (metal, width above, run above, space)
# ----------------------------------------------------------------------------

TIE_REACH = 20.0
WIDE_RULES = [
    ("Metal1",    0.30,  1.0, 0.22),
    ("Metal2",    0.39,  1.0, 0.24),
    ("Metal3",    0.39,  1.0, 0.24),
    ("Metal4",    0.39,  1.0, 0.24),
    ("Metal5",    0.39,  1.0, 0.24),
    ("Metal2",   10.00, 10.0, 0.60),
    ("Metal3",   10.00, 10.0, 0.60),
    ("Metal4",   10.00, 10.0, 0.60),
    ("Metal5",   10.00, 10.0, 0.60),
    ("TopMetal2", 5.00, 50.0, 5.00),
]
NEEDED = ["Activ", "pSD", "NWell"] + sorted({rule[0] for rule in WIDE_RULES})


class CheckError(Exception):
    pass


def read_layer_map(path):
    """Drawing layers by name from a KLayout .lyp file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CheckError(f"layer map {path}: {error.strerror}")
    layers = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name = re.search(r"<name>([^<.]+)\.drawing</name>", block)
        source = re.search(r"<source>(\d+)/(\d+)", block)
        if name and source:
            layers[name.group(1)] = (int(source.group(1)), int(source.group(2)))
    missing = [name for name in NEEDED if name not in layers]
    if missing:
        raise CheckError(f"layer map {path} lacks {', '.join(missing)}")
    return layers


def read_gds(path):
    if not Path(path).is_file():
        raise CheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:           # KLayout raises RuntimeError or its own
        raise CheckError(f"{path}: unreadable ({str(error).splitlines()[0]})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def um(layout, value):
    return int(round(value / layout.dbu))


# ----------------------------------------------------------------------------
# LU.b: N+ Activ outside NWell within reach of a substrate tie
# ----------------------------------------------------------------------------

def tie_distance(layout, top, layers):
    """Return (worst distance in um or None without N+, N+ area left out of reach)."""
    activ = region(layout, top, layers["Activ"])
    psd = region(layout, top, layers["pSD"])
    nwell = region(layout, top, layers["NWell"])
    n_plus = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    if n_plus.is_empty():
        return None, db.Region()
    far = n_plus - ties.sized(um(layout, TIE_REACH))
    if ties.is_empty():
        return float("inf"), far

    # bisection on the reach that covers every N+ area, to one database unit
    low, high = 0, um(layout, TIE_REACH)
    while not (n_plus - ties.sized(high)).is_empty():
        low, high = high, high * 2
        if high > um(layout, 10000.0):
            return float("inf"), far
    while high - low > 1:
        middle = (low + high) // 2
        if (n_plus - ties.sized(middle)).is_empty():
            high = middle
        else:
            low = middle
    return high * layout.dbu, far


# ----------------------------------------------------------------------------
# Wide-line spacing
# ----------------------------------------------------------------------------

def wide_spacing(layout, top, layer, width, run, space):
    """Return edge pairs closer than space beside a line wider than width."""
    metal = region(layout, top, layer)
    half = um(layout, width) // 2 + 1
    violations = db.EdgePairs()
    for polygon in metal.each():
        line = db.Region(polygon)
        wide = line.sized(-half).sized(half) & line
        if wide.is_empty():
            continue
        near = metal.interacting(line.sized(um(layout, space))) - line
        violations += wide.separation_check(
            near, um(layout, space), False, db.Metrics.Projection, None,
            um(layout, run) + 1, None)
    return violations


def check(path, layers):
    layout, top = read_gds(path)
    failures = 0

    worst, far = tie_distance(layout, top, layers)
    if worst is None:
        print(f"{path}: LU.b no N+ Activ outside NWell")
    else:
        verdict = "ok" if far.is_empty() else "VIOLATION"
        print(f"{path}: LU.b worst N+ to substrate tie = {worst:.2f} um "
              f"(limit {TIE_REACH:.0f}) {verdict}")
        failures += 0 if far.is_empty() else 1

    for metal, width, run, space in WIDE_RULES:
        pairs = wide_spacing(layout, top, layers[metal], width, run, space)
        closest = min((pair.distance() * layout.dbu for pair in pairs.each()), default=None)
        figure = f", closest {closest:.3f} um" if closest is not None else ""
        print(f"{path}: {metal} space beside width > {width} over run > {run}: "
              f"{pairs.count()} below {space} um{figure}")
        failures += 1 if pairs.count() else 0
    return failures


def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-line spacing")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--layers", help="KLayout .lyp layer file of the kit")
    args = parser.parse_args()

    layer_file = args.layers
    if not layer_file:
        root = os.environ.get("PDK_ROOT")
        if not root:
            print("check_rules: PDK_ROOT is not set and no --layers given", file=sys.stderr)
            return 2
        layer_file = os.path.join(root, LAYER_FILE)
    try:
        layers = read_layer_map(layer_file)
        failures = sum(check(path, layers) for path in args.gds)
    except CheckError as error:
        print(f"check_rules: {error}", file=sys.stderr)
        return 2
    print(f"rule violations = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
