# ============================================================================
# test_rtl_bench_cosim.py    d_cosim bit order of the wrapper in ngspice
# ============================================================================

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import rm_arith as arith  # noqa: E402

DECK   = ROOT / "tests" / "rtl" / "cosim_order.cir"
LOG    = ROOT / "build" / "cosim" / "cosim_order.log"
RESULT = re.compile(r"^result code (\d+) done (\d+) window_done (\d+)\s*$")


def reversed_code(code):
    return int(format(code, "015b")[::-1], 2)


def test_vector_bit_order():
    for tool in ("ngspice", "iverilog", "make"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    subprocess.run(["make", "-s", "cosim"], cwd=ROOT, check=True, timeout=120)
    if LOG.exists():
        LOG.unlink()
    result = subprocess.run(["ngspice", "-b", str(DECK.relative_to(ROOT))], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    found = [match.groups() for match in map(RESULT.match, result.stdout.splitlines()) if match]
    assert len(found) == 1, result.stdout
    code, done, window_done = (int(value) for value in found[0])

    # The wrapper's store starts at tt's node with no offset.
    tt_position = (2 + arith.NODE_BIAS) << arith.FRACTION_BITS
    expected = arith.convert(arith.load_package(ROOT / "rtl" / "rm_tables_pkg.sv"),
                             320, 384, 128, 0, tt_position, 0)
    assert reversed_code(expected) != expected
    assert (code, done, window_done) == (expected, 1, 1)
    assert LOG.read_text().rstrip().endswith(f"c1 320 c2 384 code {expected}")
