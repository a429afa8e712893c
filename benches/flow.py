#!/usr/bin/env python3
# ============================================================================
# flow.py    kit's OpenROAD flow of railmeter_ctrl, violations and slack
# ============================================================================

import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
REPORTS = Path("reports/ihp-sg13g2/railmeter_ctrl/base")
CORNERS = ("slow", "fast")

_SECTION   = re.compile(r"^== (\w+)$")
_VIOLATION = re.compile(r"^violation type: \S.*$")
_SOURCES   = re.compile(r"^\s+srcs: .*$")
_BOX       = re.compile(r"^\s+bbox = \(-?\d+\.\d+, -?\d+\.\d+\) - \(-?\d+\.\d+, -?\d+\.\d+\) on Layer \S+$")
_ANTENNA   = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$")
_AREA      = re.compile(r"^cell_area_um2 (\d+\.\d+)$")
_CELLS     = re.compile(r"^cells (\d+)$")
_SLACK     = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)$")
_WORST     = re.compile(r"^worst slack (max|min) (-?\d+\.\d+)$")
_NO_PATHS  = re.compile(r"^No paths found\.$")

SECTIONS   = ("layout", "setup", "hold", "end")
AGREEMENT  = 0.0005


class FlowError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Report parsers
# ----------------------------------------------------------------------------

def count_drc(text):
    """Markers in the detailed router's violation report; any other line fails."""
    count = 0
    boxes = 0
    for line in text.splitlines():
        if _VIOLATION.match(line):
            if boxes != count:
                raise FlowError(f"violation {count} of the routing report has no box")
            count += 1
        elif _BOX.match(line) and boxes == count - 1:
            boxes += 1
        elif not (_SOURCES.match(line) and count > boxes):
            raise FlowError(f"unreadable line in the routing violation report: {line!r}")
    if boxes != count:
        raise FlowError("the last violation of the routing report has no box")
    return count


def split_sections(text):
    """Timing log cut at its '== name' markers, which must all appear once, in order."""
    sections = {}
    current = None
    for line in text.splitlines():
        match = _SECTION.match(line)
        if match:
            current = match.group(1)
            if current in sections:
                raise FlowError(f"section {current} appears twice in the timing log")
            sections[current] = []
        elif current is not None:
            sections[current].append(line)
    found = [name for name in SECTIONS if name in sections]
    if found != list(SECTIONS) or list(sections) != list(SECTIONS):
        raise FlowError(f"timing log holds sections {list(sections)}, expected {list(SECTIONS)}")
    return sections


def read_layout(lines):
    """Antenna net violations, cell area and cell count of the layout section."""
    antenna = [int(match.group(1)) for match in map(_ANTENNA.match, lines) if match]
    area = [float(match.group(1)) for match in map(_AREA.match, lines) if match]
    cells = [int(match.group(1)) for match in map(_CELLS.match, lines) if match]
    if len(antenna) != 1 or len(area) != 1 or len(cells) != 1:
        raise FlowError(f"layout section holds {len(antenna)} antenna, {len(area)} area and "
                        f"{len(cells)} cell lines, one of each expected")
    if area[0] <= 0.0 or cells[0] <= 0:
        raise FlowError("layout section gives no cells")
    return antenna[0], area[0], cells[0]


def worst_slack(lines, side):
    """Worst of the path slacks in a section, checked against the timer's own worst."""
    if any(_NO_PATHS.match(line) for line in lines):
        raise FlowError(f"the {side} report found no paths")
    slacks = []
    for line in lines:
        if "slack" in line and not line.startswith("worst slack"):
            match = _SLACK.match(line)
            if not match:
                raise FlowError(f"unreadable slack line: {line!r}")
            slacks.append(float(match.group(1)))
    totals = [match.groups() for match in map(_WORST.match, lines) if match]
    if not slacks:
        raise FlowError(f"the {side} report holds no path")
    if len(totals) != 1 or totals[0][0] != side:
        raise FlowError(f"the {side} report holds {len(totals)} worst slack lines, one for {side} expected")
    worst = min(slacks)
    if abs(worst - float(totals[0][1])) > AGREEMENT:
        raise FlowError(f"worst {side} path slack {worst} differs from the timer's {totals[0][1]}")
    return worst


def read_timing(text):
    """Antenna violations, area, cells and worst setup and hold slack of one corner."""
    sections = split_sections(text)
    antenna, area, cells = read_layout(sections["layout"])
    return {
        "antenna": antenna,
        "area": area,
        "cells": cells,
        "setup": worst_slack(sections["setup"], "max"),
        "hold": worst_slack(sections["hold"], "min"),
    }


def figures(drc_text, timing_texts):
    """Bench figures from the violation report and the timing log of each corner."""
    corners = {corner: read_timing(text) for corner, text in timing_texts.items()}
    if set(corners) != set(CORNERS):
        raise FlowError(f"timing logs for {sorted(corners)}, expected {sorted(CORNERS)}")
    layouts = {(values["antenna"], values["area"], values["cells"]) for values in corners.values()}
    if len(layouts) != 1:
        raise FlowError("the corners' timing runs read different layouts")
    slow = corners["slow"]
    result = {
        "routing_violations": count_drc(drc_text),
        "antenna_violations": slow["antenna"],
        "area_um2": slow["area"],
        "cells": slow["cells"],
    }
    result["violations"] = result["routing_violations"] + result["antenna_violations"]
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = corners[corner]["setup"]
        result[f"hold_slack_{corner}_ns"] = corners[corner]["hold"]
    return result


# ----------------------------------------------------------------------------
# Flow run
# ----------------------------------------------------------------------------

def read_text(path, what):
    if not path.is_file():
        raise FlowError(f"{what} is missing: {path}")
    return path.read_text()


def run_flow(work):
    """The make target of the flow, into a work folder of this run's own."""
    log = work.parent / "flow.log"
    with log.open("w") as stream:
        result = subprocess.run(["make", "--no-print-directory", "flow", f"FLOW_WORK={work}"],
                                cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text().splitlines()[-30:]
        raise FlowError(f"make flow failed with exit {result.returncode}:\n" + "\n".join(tail))


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    base = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build").resolve()
    work = base / "flow"
    base.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    try:
        run_flow(work)
        drc_text = read_text(work / REPORTS / "5_route_drc.rpt", "routing violation report")
        timing_texts = {corner: read_text(work / f"timing_{corner}.log", f"{corner} timing log")
                        for corner in CORNERS}
        result = figures(drc_text, timing_texts)
    except FlowError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 2

    print(f"flow run in {work}, {time.monotonic() - started:.0f} s of wall time")
    print(f"routing violations {result['routing_violations']}, antenna violations "
          f"{result['antenna_violations']}, {result['cells']} cells without fill")
    for name in ("violations", "setup_slack_slow_ns", "hold_slack_slow_ns",
                 "setup_slack_fast_ns", "hold_slack_fast_ns"):
        print(f"{name} = {result[name]:g}")
    print(f"cells = {result['cells']}")
    print(f"area_um2 = {result['area_um2']:.1f}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
