#!/usr/bin/env python3
# ============================================================================
# split_leg.py    R1 with its resistor bodies restored, period shift
# ============================================================================
# The capacitance-only extraction leaves each rppd body of R1 on a floating
# net of its own, so every coupling that ends on a body loads nothing. Here
# each leg is split into two halves of the kit's rppd, the floating body
# net becomes the joint between them, and the extraction's body couplings
# are kept. R1 as extracted and R1 so split run side by side in one deck.

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

RING    = "rm_ring_r1"
SPLIT   = "rm_ring_r1_split"
GROUNDS = ("vss", "0", "gnd")
KIT_RES = "ihp-sg13g2/libs.tech/ngspice/models/resistors_mod.lib"

# Edges are counted past start-up at every corner; six divided periods of
# R1 at the slowest corner (about 7.5 ns each) end before the stop time.
SETTLE_NS = 12
PERIODS   = 6
STOP_NS   = 70

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)


class SplitError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise SplitError(f"not a number: {text!r}")
    scale = SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------

def subckt_lines(text, name):
    """Lines of one subcircuit, continuations joined; (ports, body lines)."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    starts = [i for i, line in enumerate(joined)
              if line.lower().split()[:2] == [".subckt", name.lower()]]
    if len(starts) != 1:
        raise SplitError(f"{len(starts)} definitions of {name}, expected one")
    start = starts[0]
    for end in range(start + 1, len(joined)):
        words = joined[end].lower().split()
        if words and words[0] == ".ends":
            ports = joined[start].split()[2:]
            return ports, [line for line in joined[start + 1:end] if line and not line.startswith("*")]
        if words and words[0] == ".subckt":
            break
    raise SplitError(f"{name} has no .ends")


def parse(lines):
    """Resistor legs, other devices, capacitors and floating nets of an extraction."""
    legs, others, caps, floating = [], [], [], []
    for line in lines:
        words = line.split()
        kind = words[0][0].lower()
        if kind == "x":
            params = [w for w in words[1:] if "=" in w]
            nodes = [w for w in words[1:] if "=" not in w]
            if len(nodes) < 2:
                raise SplitError(f"device without model: {line}")
            if nodes[-1].lower() != "rppd":
                others.append(line)
                continue
            if len(nodes) != 4:
                raise SplitError(f"rppd needs three nodes: {line}")
            values = dict(p.split("=", 1) for p in params)
            for key in ("l", "w"):
                if key not in values:
                    raise SplitError(f"rppd without {key}: {line}")
            if value(values.get("b", "0")) != 0 or value(values.get("m", "1")) != 1:
                raise SplitError(f"bent or multiplied rppd is not split: {line}")
            legs.append({"name": words[0], "ends": nodes[:2], "bulk": nodes[2], "params": values})
        elif kind == "c":
            if len(words) != 4:
                raise SplitError(f"capacitor line not understood: {line}")
            caps.append((words[0], words[1], words[2], value(words[3])))
        elif kind == "r":
            if len(words) != 4 or words[2] != "0" or value(words[3]) < 1e12:
                raise SplitError(f"resistor line not understood: {line}")
            floating.append(words[1])
        else:
            raise SplitError(f"line not understood: {line}")
    if not legs:
        raise SplitError("no rppd leg found")
    return legs, others, caps, floating


# ----------------------------------------------------------------------------
# Bodies and legs
# ----------------------------------------------------------------------------

def coupling(caps, first, second):
    return sum(c for _, a, b, c in caps if {a, b} == {first, second})


def assign_bodies(legs, caps, floating):
    """Each signal leg's floating body net: the one coupled most to both of its ends.

    A leg with both ends on ground is a dummy; its body takes a leftover
    floating net. Any leg without a body, or body left over, fails.
    """
    signal = [leg for leg in legs if not all(end in GROUNDS for end in leg["ends"])]
    dummies = [leg for leg in legs if leg not in signal]
    scores = []
    for leg in signal:
        for body in floating:
            own = [coupling(caps, body, end) for end in leg["ends"] if end not in GROUNDS]
            if own and min(own) > 0:
                scores.append((sum(own), leg["name"], body))
    owner, taken = {}, set()
    for _, name, body in sorted(scores, reverse=True):
        if name not in owner and body not in taken:
            owner[name] = body
            taken.add(body)
    missing = [leg["name"] for leg in signal if leg["name"] not in owner]
    if missing:
        raise SplitError(f"no body net coupled to both ends of {', '.join(missing)}")
    left = [body for body in floating if body not in taken]
    if len(left) != len(dummies):
        raise SplitError(f"{len(left)} floating nets left for {len(dummies)} dummy legs")
    return owner, left


def kit_head(pdk_root):
    """rzspec and lhead of the kit's rppd, which a split must share between halves."""
    path = Path(pdk_root) / KIT_RES
    if not path.is_file():
        raise SplitError(f"{path} not found")
    text = path.read_text()
    start = text.lower().find(".subckt rppd ")
    block = text[start:text.lower().find(".ends", start)] if start >= 0 else ""
    found = {key: re.search(rf"\b{key}\s*=\s*(\S+)", block) for key in ("rzspec", "lhead")}
    if not all(found.values()):
        raise SplitError(f"{path}: rppd lacks rzspec or lhead")
    return {key: value(match.group(1)) for key, match in found.items()}


def split(text, head, name=RING, new_name=SPLIT):
    """The subcircuit with each signal leg halved at its body net; (netlist, summary)."""
    ports, lines = subckt_lines(text, name)
    legs, others, caps, floating = parse(lines)
    owner, dummy_bodies = assign_bodies(legs, caps, floating)
    bodies = set(owner.values()) | set(dummy_bodies)

    out = [f".subckt {new_name} {' '.join(ports)}"]
    out += others
    for leg in legs:
        params = dict(leg["params"])
        if leg["name"] not in owner:
            out.append(f"{leg['name']} {' '.join(leg['ends'])} {leg['bulk']} rppd "
                       + " ".join(f"{k}={v}" for k, v in params.items()))
            continue
        # halves share the head resistance and area, so the sum is the leg
        params["l"] = f"{value(params['l']) / 2:.6g}"
        params["rzspec"] = f"{head['rzspec'] / 2:.6g}"
        params["lhead"] = f"{head['lhead'] / 2:.6g}"
        words = " ".join(f"{k}={v}" for k, v in params.items())
        body = owner[leg["name"]]
        first, second = leg["ends"]
        out.append(f"{leg['name']}_a {first} {body} {leg['bulk']} rppd {words}")
        out.append(f"{leg['name']}_b {body} {second} {leg['bulk']} rppd {words}")

    # body to ground is in the kit's rppd already; a dummy's body is ground
    kept = dropped = 0.0
    ground = legs[0]["bulk"]
    rename = {body: ground for body in dummy_bodies}
    for cap_name, a, b, farad in caps:
        if (a in bodies and b in GROUNDS) or (b in bodies and a in GROUNDS):
            dropped += farad
            continue
        a, b = rename.get(a, a), rename.get(b, b)
        if a == b:
            continue
        if a in bodies or b in bodies:
            kept += farad
        out.append(f"{cap_name} {a} {b} {farad:.6g}")
    out.append(f".ends {new_name}")
    summary = {"legs": len(owner), "dummies": len(dummy_bodies),
               "body_coupling_ff": kept * 1e15, "body_ground_ff": dropped * 1e15}
    return "\n".join(out) + "\n", summary


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------
# R1 runs from the supply as in the core bench, its tap loaded by the
# channel's buffer, once as extracted and once split. The divider halves
# the ring's edges, so a divided period is timed as two ring periods at the
# buffer, which keeps the bench apart from the divider's own design.

def deck(header, netlist, split_file):
    channel = []
    for tag, ring in (("used", RING), ("split", SPLIT)):
        channel += [
            f"vsupply_{tag} vdd_{tag} 0 {{vdd}}",
            f"xring_{tag} vdd_{tag} 0 stop tap_{tag} {ring}",
            f"xbuf_{tag}  vdd_{tag} 0 tap_{tag} 0 buf_{tag} rm_buffer",
        ]
    measures = []
    for tag in ("used", "split"):
        measures += [
            f"meas tran {tag}_a when v(buf_{tag})=$&half rise=1 td={SETTLE_NS}n > /dev/null",
            f"meas tran {tag}_b when v(buf_{tag})=$&half rise={2 * PERIODS + 1} td={SETTLE_NS}n > /dev/null",
            f"let t_{tag}_ns = ({tag}_b - {tag}_a) / {PERIODS} * 1e9",
            f'echo "t_{tag}_ns = $&t_{tag}_ns"',
        ]
    return "\n".join([
        "* split_leg: R1 as extracted and with its leg bodies restored",
        f".include {header}",
        f".include {netlist}",
        f".include {split_file}",
        "vstop stop_src 0 pulse({vdd} 0 2n 100p 100p 1u 2u)",
        "rstop stop_src stop 100",
        *channel,
        ".csparam half = {vdd / 2}",
        ".control",
        "set num_threads=1",
        "save v(buf_used) v(buf_split)",
        f"tran 10p {STOP_NS}n",
        *measures,
        ".endc",
        ".end",
        ""])


def figure(log, name):
    found = re.findall(rf"^{name} = ([-+0-9.eE]+)\s*$", log, re.M)
    if len(found) != 1:
        raise SplitError(f"{name} missing from the run")
    number = float(found[0])
    if not number > 0:
        raise SplitError(f"{name} = {found[0]} is no period")
    return number


def shift_percent(used, with_bodies):
    """Period change from the extraction as used to the split ring, in %."""
    return (with_bodies - used) / used * 100


def main():
    parser = argparse.ArgumentParser(description="R1 period shift with restored leg bodies")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "split_leg")
    args = parser.parse_args()
    try:
        if not args.netlist or not Path(args.netlist).is_file():
            raise SplitError(f"cells netlist {args.netlist!r} not found")
        if not args.header or not Path(args.header).is_file():
            raise SplitError(f"corner header {args.header!r} not found")
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise SplitError("PDK_ROOT is not set")
        text, summary = split(Path(args.netlist).read_text(), kit_head(pdk_root))
    except SplitError as error:
        print(f"split_leg: {error}", file=sys.stderr)
        return 2

    folder = Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    split_file = folder / "rm_ring_r1_split.spice"
    split_file.write_text(text)
    deck_file = folder / "split_leg.sp"
    deck_file.write_text(deck(Path(args.header).resolve(), Path(args.netlist).resolve(), split_file))
    done = subprocess.run(["ngspice", "-b", deck_file.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "split_leg.log").write_text(log)
    try:
        if done.returncode != 0 or re.search(r"^\s*(Error|ERROR)\b|Timestep too small|aborted", log, re.M):
            raise SplitError(f"ngspice failed, see {folder / 'split_leg.log'}")
        used, with_bodies = figure(log, "t_used_ns"), figure(log, "t_split_ns")
    except SplitError as error:
        print(f"split_leg: {error}", file=sys.stderr)
        return 1

    shift = shift_percent(used, with_bodies)
    print(f"legs_split = {summary['legs']}")
    print(f"body_coupling_ff = {summary['body_coupling_ff']:.4f}")
    print(f"t_used_ns = {used:.5f}")
    print(f"t_split_ns = {with_bodies:.5f}")
    print(f"shift_pct = {shift:.4f}")
    print(f"shift_abs_pct = {abs(shift):.4f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
