# ============================================================================
# test_split_leg.py    tests of the split-leg bench's netlist surgery
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import split_leg   # noqa: E402

HEAD = {"rzspec": 35e-6, "lhead": 0.86e-6}

# Two legs of one resistor (a to m, m to b), one dummy, three floating bodies
NETLIST = """* known answer
.subckt rm_ring_r1 vdd vss stop tap
X0 a m vss rppd l=10u w=0.5u b=0
X1 m b vss rppd l=10u w=0.5u b=0
X2 vss vss vss rppd l=10u w=0.5u b=0
X3 b a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
+ as=0.2p ad=0.2p
Cw0 a body_0 2e-17
Cw1 m body_0 3e-17
Cw2 m body_1 3e-17
Cw3 b body_1 2e-17
Cw4 body_0 body_1 5e-16
Cw5 body_1 body_2 4e-16
Cw6 body_0 vss 4e-15
Cw7 body_1 vss 4e-15
Cw8 body_2 vss 5e-15
Cw9 a b 1e-16
Rfloat0 body_0 0 1e15
Rfloat1 body_1 0 1e15
Rfloat2 body_2 0 1e15
.ends rm_ring_r1
"""


def lines_of(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines()
            if line and not line.startswith(".")}


# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------

def test_split_known_answer():
    text, summary = split_leg.split(NETLIST, HEAD)
    lines = lines_of(text)
    assert text.startswith(".subckt rm_ring_r1_split vdd vss stop tap")

    # halves meet at their own body net and share the leg's head
    assert lines["X0_a"][:4] == ["a", "body_0", "vss", "rppd"]
    assert lines["X0_b"][:4] == ["body_0", "m", "vss", "rppd"]
    assert lines["X1_a"][:2] == ["m", "body_1"]
    assert "l=5e-06" in lines["X0_a"] and "rzspec=1.75e-05" in lines["X0_a"]
    assert "lhead=4.3e-07" in lines["X1_b"]
    assert "X0" not in lines and lines["X2"][:3] == ["vss", "vss", "vss"]

    # body to ground dropped, body to body kept, a dummy's body is ground
    assert lines["Cw4"] == ["body_0", "body_1", "5e-16"]
    assert lines["Cw5"] == ["body_1", "vss", "4e-16"]
    assert "Cw6" not in lines and "Cw8" not in lines
    assert lines["Cw9"] == ["a", "b", "1e-16"]
    assert not any(name.startswith("Rfloat") for name in lines)
    assert summary["legs"] == 2 and summary["dummies"] == 1
    assert summary["body_coupling_ff"] == pytest.approx(1.0 + 0.02 + 0.03 + 0.03 + 0.02 - 0.1, abs=1e-9)
    assert summary["body_ground_ff"] == pytest.approx(13.0)


@pytest.mark.parametrize("first, second", [("3e-17", "1e-17"), ("1e-17", "3e-17")])
def test_body_is_the_one_coupled_most(first, second):
    """Two bodies touch both ends of leg X0; the stronger one is its own."""
    text = NETLIST.replace("Cw0 a body_0 2e-17", f"Cw0 a body_0 {first}\nCw10 a body_1 {second}")
    text = text.replace("Cw2 m body_1 3e-17", "Cw2 m body_1 3e-17\nCw11 b body_0 1e-18")
    legs, _, caps, floating = split_leg.parse(split_leg.subckt_lines(text, "rm_ring_r1")[1])
    owner, _ = split_leg.assign_bodies(legs, caps, floating)
    expected = "body_0" if float(first) > float(second) else "body_1"
    assert owner["X0"] == expected
    assert owner["X1"] != owner["X0"]


@pytest.mark.parametrize("used, split, shift", [(5.0, 5.1, 2.0), (5.1, 5.0, -1.9608), (4.0, 4.0, 0.0)])
def test_shift_sign_and_size(used, split, shift):
    assert split_leg.shift_percent(used, split) == pytest.approx(shift, abs=1e-4)


def test_values_with_suffixes():
    assert split_leg.value("43.25u") == pytest.approx(43.25e-6)
    assert split_leg.value("1.5meg") == pytest.approx(1.5e6)
    assert split_leg.value("2.507e-17") == pytest.approx(2.507e-17)


def test_kit_head_of_the_kit(tmp_path):
    root = tmp_path / "pdk"
    path = root / split_leg.KIT_RES
    path.parent.mkdir(parents=True)
    path.write_text(".subckt rppd 1 2 bn\n.param w=0.5e-6\n+lhead=0.86e-6\n+rzspec=35e-6\n.ends\n")
    assert split_leg.kit_head(root) == pytest.approx(HEAD)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("change", [
    lambda t: t.replace("rm_ring_r1 vdd", "rm_ring_r2 vdd"),              # no such cell
    lambda t: t.replace(".ends rm_ring_r1", ""),                          # no .ends
    lambda t: t + NETLIST,                                                # two definitions
    lambda t: t.replace("Cw9 a b 1e-16", "Cw9 a b"),                      # garbled capacitor
    lambda t: t.replace("Cw9 a b 1e-16", "L9 a b 1n"),                    # unknown element
    lambda t: t.replace("X0 a m vss rppd l=10u", "X0 a m vss rppd"),     # rppd without l
    lambda t: t.replace("Cw0 a body_0 2e-17\n", ""),                      # body not at both ends
    lambda t: t.replace("Rfloat2 body_2 0 1e15", "Rfloat2 body_2 0 1e15\nRfloat3 body_3 0 1e15"),
    lambda t: t.replace("l=10u w=0.5u b=0\nX1", "l=10u w=0.5u b=2\nX1"),  # bent leg
    lambda t: t.replace("rppd", "rhigh"),                                 # no leg at all
])
def test_garbled_netlist_fails(change):
    with pytest.raises(split_leg.SplitError):
        split_leg.split(change(NETLIST), HEAD)


def test_missing_kit_file_fails(tmp_path):
    with pytest.raises(split_leg.SplitError):
        split_leg.kit_head(tmp_path)


def test_missing_period_fails():
    with pytest.raises(split_leg.SplitError):
        split_leg.figure("t_used_ns = 5.1\n", "t_split_ns")
    with pytest.raises(split_leg.SplitError):
        split_leg.figure("t_used_ns = -0.2\n", "t_used_ns")


@pytest.mark.parametrize("netlist", ["absent", "garbled"])
def test_bench_prints_no_figure(tmp_path, netlist):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    path = tmp_path / "cells.spice"
    if netlist == "garbled":
        path.write_text(NETLIST.replace("Cw9 a b 1e-16", "Cw9 a b one"))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "split_leg.py"), "--netlist", str(path),
                           "--header", str(header), "--out", str(tmp_path / "run")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "shift" not in done.stdout
