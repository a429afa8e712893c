# ============================================================================
# test_vectors.py    model vector generator and the bench's vector reader
# ============================================================================

import random
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import rm_arith as arith      # noqa: E402
import rm_model as model      # noqa: E402
import rm_vectors as vectors  # noqa: E402
import rtl                    # noqa: E402

TABLES    = arith.load_package(ROOT / "rtl" / "rm_tables_pkg.sv")
COMMITTED = ROOT / "tests" / "cases" / "model_vectors.csv"
TT_TABLE  = ROOT / "tests" / "cases" / "model_ring_table_tt.csv"


# ----------------------------------------------------------------------------
# Small ring table
# ----------------------------------------------------------------------------
# Every supply and temperature of the vectors is a grid point, so each count
# lies within one of N times the period ratio, whatever the start phase.

def known_periods(vdd, temp):
    return (10.0 + temp / 50.0,
            5.0 - (vdd - 1.2) * 2.0 + temp / 200.0,
            4.2 - (vdd - 1.2) * 8.0 + temp / 300.0)


def small_rows(swap=False):
    rows = []
    for vdd in vectors.VDDS:
        for temp in vectors.CAL_TEMPS:
            t_ref, t_r1, t_r2 = known_periods(vdd, temp)
            if swap:
                t_r1, t_r2 = t_r2, t_r1
            rows.append({"vdd": vdd, "temp": temp, "t_ref_ns": t_ref, "t_r1_ns": t_r1, "t_r2_ns": t_r2})
    return rows


def write_table(path, rows):
    model.write_table(rows, path, "test ring table")
    return path


def small_vectors(swap=False):
    table = model.RingTable(small_rows(swap))
    return vectors.trim_vectors(TABLES, table, "small", random.Random(vectors.SEED))


def test_counts_follow_the_period_ratios():
    rows = small_vectors()
    assert len(rows) == 24
    for row in rows:
        t_ref, t_r1, t_r2 = known_periods(float(row["vdd"]), float(row["temp"]))
        assert abs(row["c1"] - row["window"] * t_ref / t_r1) < 1.0, row["name"]
        assert abs(row["c2"] - row["window"] * t_ref / t_r2) < 1.0, row["name"]
    first = rows[0]
    assert (first["window"], first["cal"], first["vdd"], first["temp"]) == (1024, 1, "1.20", "0")
    assert (first["c1"], first["c2"]) == (2048, 2438)


def test_codes_and_store_follow_the_arithmetic():
    store = None
    for row in small_vectors():
        if row["cal"]:
            store = arith.split_calibration(row["code"])
        else:
            assert (row["proc"], row["offset"]) == store and row["use_store"] == 1
        expected = arith.evaluate(TABLES, row["c1"], row["c2"], row["window"], row["cal"],
                                  row["proc"], row["offset"])
        assert (row["code"], row["status"]) == (expected.code, expected.status)


def test_swapped_rings_give_other_codes():
    plain = small_vectors()
    swapped = small_vectors(swap=True)
    assert [row["code"] for row in plain] != [row["code"] for row in swapped]
    assert sum(row["code"] != other["code"] for row, other in zip(plain, swapped)) >= 20
    assert abs(swapped[0]["c1"] - 1024 * 10.0 / 4.2) < 1.0


def test_every_count_pair_has_exact_ring_periods():
    for row in small_vectors():
        assert rtl.ring_periods(row["c1"], row["c2"], row["window"]), row["name"]


# ----------------------------------------------------------------------------
# Bin edges
# ----------------------------------------------------------------------------

def test_edge_pairs_straddle_neighbouring_bins():
    table = model.read_table(TT_TABLE)
    rows = vectors.corner_vectors(TABLES, table, "tt")
    store = arith.split_calibration([row for row in rows if row["cal"]][-1]["code"])
    edges = [row for row in rows if "_edge_" in row["name"]]
    assert len(edges) == 4
    for low, high in (edges[0:2], edges[2:4]):
        assert low["window"] == high["window"]
        assert abs(low["c1"] - high["c1"]) + abs(low["c2"] - high["c2"]) == 1
        bins = [arith.evaluate(TABLES, row["c1"], row["c2"], row["window"], 0, *store).temperature
                for row in (low, high)]
        assert abs(bins[0] - bins[1]) == 1
        assert (low["proc"], low["offset"]) == store


def test_flat_table_has_no_edge():
    rows = [dict(row, t_ref_ns=10.0, t_r1_ns=5.0, t_r2_ns=4.0) for row in small_rows()]
    with pytest.raises(vectors.VectorError):
        vectors.edge_vectors(TABLES, model.RingTable(rows), "flat", 1024, (16, 0))


# ----------------------------------------------------------------------------
# Generator command
# ----------------------------------------------------------------------------

def test_committed_file_is_current(tmp_path):
    out = tmp_path / "vectors.csv"
    assert vectors.main(["--out", str(out)]) == 0
    fresh = [line for line in out.read_text().splitlines() if not line.startswith("# Command")]
    committed = [line for line in COMMITTED.read_text().splitlines() if not line.startswith("# Command")]
    assert fresh == committed


def test_missing_ring_table_fails(tmp_path):
    out = tmp_path / "vectors.csv"
    assert vectors.main(["--out", str(out), str(TT_TABLE), str(tmp_path / "none.csv"), str(TT_TABLE)]) != 0
    assert not out.exists()


def test_garbled_ring_table_fails(tmp_path):
    garbled = tmp_path / "garbled.csv"
    garbled.write_text(TT_TABLE.read_text().replace("1.2000,27,", "1.2000,x,"))
    out = tmp_path / "vectors.csv"
    assert vectors.main(["--out", str(out), str(TT_TABLE), str(garbled), str(TT_TABLE)]) != 0
    short = write_table(tmp_path / "short.csv", [row for row in small_rows() if row["temp"] != 85.0])
    assert vectors.main(["--out", str(out), str(TT_TABLE), str(short), str(TT_TABLE)]) != 0
    assert vectors.main(["--out", str(out), str(TT_TABLE)]) != 0
    assert not out.exists()


# ----------------------------------------------------------------------------
# Bench reader
# ----------------------------------------------------------------------------

HEADER = "name,corner,window,cal,use_store,proc,offset,vdd,temp,c1,c2,dead,code,status\n"
CAL    = "a_cal,tt,128,1,0,0,0,1.20,27,265,319,,{code},{status}\n"
CONV   = "a_conv,tt,128,0,1,{proc},{offset},1.08,27,268,265,,{code},{status}\n"
DEAD   = "a_dead,tt,128,0,0,16,0,1.20,27,265,319,r2,0,4\n"


def small_file(tmp_path, text):
    path = tmp_path / "vectors.csv"
    path.write_text("# test vectors\n" + text)
    return path


def good_text():
    cal = arith.evaluate(TABLES, 265, 319, 128, 1, 0, 0)
    proc, offset = arith.split_calibration(cal.code)
    conv = arith.evaluate(TABLES, 268, 265, 128, 0, proc, offset)
    return (HEADER + CAL.format(code=cal.code, status=cal.status)
            + CONV.format(proc=proc, offset=offset, code=conv.code, status=conv.status) + DEAD)


def test_small_file_read_and_checked(tmp_path):
    rows = rtl.read_vectors(small_file(tmp_path, good_text()))
    assert [row.name for row in rows] == ["a_cal", "a_conv", "a_dead"]
    assert (rows[1].window, rows[1].c1, rows[1].c2, rows[1].use_store) == (128, 268, 265, 1)
    assert rtl.check_vectors(rows, TABLES) == []
    steps = rtl.vector_steps(rows)
    assert [step.name for step in steps] == ["vector_a_cal", "vector_a_conv", "vector_a_dead"]
    assert steps[1].counts == (268, 265) and steps[0].cal == 1
    assert (steps[2].dead, steps[2].timeout) == ("r2", 1)


def test_committed_file_agrees_with_the_arithmetic():
    rows = rtl.read_vectors(COMMITTED)
    assert 40 <= len(rows) <= 100
    assert rtl.check_vectors(rows, TABLES) == []
    assert {row.corner for row in rows} == set(vectors.CORNERS)
    assert {row.window for row in rows} == {128, 1024}


def test_committed_file_holds_every_end_with_its_status():
    ends = {row.name: row for row in rtl.read_vectors(COMMITTED) if row.name.startswith("end_")}
    assert (ends["end_offset_high"].status, ends["end_offset_high"].code & 0x3FF) == (1, 511)
    assert (ends["end_offset_low"].status, ends["end_offset_low"].code & 0x3FF) == (1, 512)
    assert (ends["end_below_node_0"].status, ends["end_below_node_0"].code >> arith.OFFSET_BITS) == (1, 0)
    assert (ends["end_past_node_7"].status,
            ends["end_past_node_7"].code >> arith.OFFSET_BITS) == (1, arith.POSITION_MAX)
    for name in ("end_below_node_0", "end_past_node_7"):
        row = ends[name]
        # the point itself lies past the end node, with an offset in range
        raw = arith.evaluate(TABLES, row.c1, row.c2, row.window, 1, 0, 0).raw
        assert arith.calibration_position(TABLES, arith.ratio(row.c1, row.window),
                                          arith.ratio(row.c2, row.window))[1]
        assert not arith.offset_steps(raw)[1]
    assert (ends["end_code_low"].status, ends["end_code_low"].code) == (2, 1)
    assert (ends["end_code_high"].status, ends["end_code_high"].code) == (2, arith.CODE_MAX)
    assert (ends["end_timeout"].status, ends["end_timeout"].code, ends["end_timeout"].dead) == (4, 0, "r2")


def test_committed_file_holds_every_end_of_the_bin_search():
    rows = {row.name: row for row in rtl.read_vectors(COMMITTED)}
    for end in vectors.SEARCH_ENDS:
        row = rows[f"search_{end}"]
        assert (row.cal, row.use_store, row.proc, row.window) == (0, 0, vectors.SEARCH_POSITION, rtl.FAST)
        assert vectors.search_end(TABLES, (row.c1, row.c2), row.window, row.proc) == end
    ends = [rows[f"coordinate_end_{position}"] for position in vectors.COORDINATE_ENDS]
    assert [row.proc for row in ends] == [0, arith.POSITION_MAX, 31]
    assert ends[0].code != ends[1].code == ends[2].code


def test_search_ends_are_told_apart():
    table = model.read_table(TT_TABLE)
    rows = vectors.search_vectors(TABLES, table, "tt")
    assert [row["name"] for row in rows[:4]] == [f"search_{end}" for end in vectors.SEARCH_ENDS]
    bins = [arith.evaluate(TABLES, row["c1"], row["c2"], row["window"], 0, row["proc"], 0).temperature
            for row in rows[:4]]
    assert bins[0] == bins[1] == 0 and 0 < bins[2] < arith.TEMP_BINS - 1 and bins[3] == arith.TEMP_BINS - 1


def test_wrong_code_or_store_is_reported(tmp_path):
    lines = good_text().splitlines(keepends=True)
    fields = lines[2].split(",")
    wrong_code = lines[:2] + [",".join(fields[:-2] + [str(int(fields[-2]) + 1), fields[-1]])]
    problems = rtl.check_vectors(rtl.read_vectors(small_file(tmp_path, "".join(wrong_code))), TABLES)
    assert [name for name, _ in problems] == ["a_conv"]
    wrong_status = lines[:2] + [",".join(fields[:-1] + ["2\n"])]
    problems = rtl.check_vectors(rtl.read_vectors(small_file(tmp_path, "".join(wrong_status))), TABLES)
    assert [name for name, _ in problems] == ["a_conv"]
    wrong_store = lines[:2] + [",".join(fields[:6] + [str(int(fields[6]) + 1)] + fields[7:])]
    problems = rtl.check_vectors(rtl.read_vectors(small_file(tmp_path, "".join(wrong_store))), TABLES)
    assert any("stored" in problem for _, problem in problems)


@pytest.mark.parametrize("text", [
    "",
    HEADER,
    HEADER.replace("c1,c2", "c2,c1") + "a_cal,tt,128,1,0,0,0,1.20,27,265,319,,4,0\n",
    HEADER + "a_cal,tt,128,1,0,0,0,1.20,27,265,x,,4,0\n",
    HEADER + "a_cal,tt,128,1,0,0,0,1.20,27,265,319,,4\n",
    HEADER + "a_cal,tt,128,1,0,0,0,1.20,27,265,319,r3,4,0\n",
    HEADER + "a_cal,tt,128,1,0,0,0,1.20,27,265,319,,4,8\n",
    HEADER + "a_conv,tt,128,0,0,32,0,1.20,27,265,319,,4,0\n",
    HEADER + "a_conv,tt,128,0,0,16,512,1.20,27,265,319,,4,0\n",
    HEADER + "a_cal,tt,256,1,0,0,0,1.20,27,265,319,,4,0\n",
    HEADER + "a_cal,tt,128,1,0,0,0,1.20,27,265,9000,,4,0\n",
    HEADER + "a_conv,tt,128,0,1,2,0,1.20,27,265,319,,4,0\n",
    HEADER + "a_cal,tt,128,1,0,0,0,1.20,27,265,319,,4,0\n" * 2,
    HEADER + "a cal,tt,128,1,0,0,0,1.20,27,265,319,,4,0\n",
])
def test_garbled_vector_file_fails(tmp_path, text):
    with pytest.raises(rtl.BenchError):
        rtl.read_vectors(small_file(tmp_path, text))


def test_counts_without_exact_periods_fail(tmp_path):
    text = HEADER + "a_cal,tt,128,1,0,0,0,1.20,27,30,319,,4,0\n"
    with pytest.raises(rtl.BenchError):
        rtl.vector_steps(rtl.read_vectors(small_file(tmp_path, text)))


def test_bench_exits_non_zero_without_a_vector_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert rtl.main(["--vectors", str(tmp_path / "none.csv")]) != 0
    garbled = small_file(tmp_path, HEADER + "a_cal,tt,128,1,0,0,0,1.20,27,265,x,,4,0\n")
    assert rtl.main(["--vectors", str(garbled)]) != 0
