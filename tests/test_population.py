# ============================================================================
# test_population.py    process-spread bench and its process points
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sizing"))
sys.path.insert(0, str(ROOT / "benches"))
import population as bench          # noqa: E402  (benches/population.py)

points = bench.points                # sizing/process_points.py
arith  = bench.arith

CASES = ROOT / "tests" / "cases"
LSB   = 1 << arith.CODE_FRAC


# ----------------------------------------------------------------------------
# A stand-in arithmetic with a known error
# ----------------------------------------------------------------------------
# R1 = 2 V and R2 = 3 + T/100, so the counts carry the supply and the
# temperature. The stand-in reads 100 LSB (6.1 mV) high above 50 C.

def fake_convert(c1, c2, window, cal, proc, offset):
    volt = c1 / (2.0 * window)
    temp = (c2 / window - 3.0) * 100.0
    raw = round(volt * LSB) + (100 if temp > 50.0 else 0)
    if cal:
        steps = (arith.CODE_REF - raw + 8) >> arith.OFFSET_SHIFT
        return (16 << arith.OFFSET_BITS) | (steps & ((1 << arith.OFFSET_BITS) - 1))
    return raw + (offset << arith.OFFSET_SHIFT)


def fake_rows(name="part", scale=1.0):
    rows = []
    for temp in (0, 85):
        for vdd in (1.08, 1.20, 1.32):
            rows.append({"part": name, "vdd": vdd, "temp": temp, "t_ref_ns": 12.0,
                         "t_r1_ns": 12.0 / (2.0 * vdd * scale), "t_r2_ns": 12.0 / (3.0 + temp / 100.0)})
    return rows


# ----------------------------------------------------------------------------
# Counts and errors
# ----------------------------------------------------------------------------

def test_ring_count_known_answers():
    assert bench.ring_count(2.0, 128, 0.0) == 256
    assert bench.ring_count(2.0, 128, 0.999) == 256
    assert bench.ring_count(2.004, 128, 0.5) == 257
    assert bench.ring_count(2.0, 1024, 0.25) == 2048


def test_ring_count_refuses_bad_inputs():
    with pytest.raises(bench.BenchError):
        bench.ring_count(2.0, 128, 1.0)
    with pytest.raises(bench.BenchError):
        bench.ring_count(-2.0, 128, 0.5)


def test_code_error_sign_and_scale():
    assert bench.code_error_mv(19661 + 164, 1.20) == pytest.approx(10.022, abs=0.01)
    assert bench.code_error_mv(19661 - 164, 1.20) == pytest.approx(-9.998, abs=0.01)
    assert bench.code_error_mv(LSB, 1.0) == 0.0


def test_phases_repeat_for_a_seed():
    first, second = bench.phase_stream(5), bench.phase_stream(5)
    assert [next(first) for _ in range(4)] == [next(second) for _ in range(4)]


# ----------------------------------------------------------------------------
# Evaluation
# ----------------------------------------------------------------------------

def test_cold_trim_reads_the_hot_error():
    result = bench.evaluate_part(fake_convert, fake_rows(), [0], bench.phase_stream(1))
    assert result["codes"] == [16]
    assert result["fine"] == pytest.approx(6.1, abs=1.0)
    assert result["worst"]["fine"][1] == 85


def test_hot_trim_reads_the_cold_error_with_its_sign():
    result = bench.evaluate_part(fake_convert, fake_rows(), [85], bench.phase_stream(1))
    assert result["fine"] == pytest.approx(-6.1, abs=1.0)
    assert result["worst"]["fine"][1] == 0


def test_both_trims_keep_the_larger():
    result = bench.evaluate_part(fake_convert, fake_rows(), [0, 85], bench.phase_stream(1))
    assert abs(result["fine"]) == pytest.approx(6.1, abs=1.0)
    assert abs(result["fast"]) < 6.1 + 8.0


def test_factor_of_two_in_the_slope_is_seen():
    # A part whose R1 reads 10% high is off by 10% of the supply step.
    result = bench.evaluate_part(fake_convert, fake_rows(scale=1.1), [0], bench.phase_stream(1))
    assert abs(result["fine"]) > 10.0


def test_worst_in_both_orders():
    results = {"a": {"fine": -12.0, "fast": 3.0}, "b": {"fine": 11.0, "fast": -30.0}}
    assert bench.worst_of(results, "fine") == ("a", -12.0)
    assert bench.worst_of(results, "fast") == ("b", -30.0)
    swapped = {"b": results["b"], "a": results["a"]}
    assert bench.worst_of(swapped, "fine") == ("a", -12.0)
    assert bench.worst_of(swapped, "fast") == ("b", -30.0)
    with pytest.raises(bench.BenchError):
        bench.worst_of(results, "fine", names=["c"])


def test_report_prints_each_figure():
    results = bench.evaluate(fake_convert, {"one": fake_rows("one"), "two": fake_rows("two", 1.1)}, [0])
    lines = bench.report(results, {"one": "draws", "two": "midway"})
    figures = dict(line.split(" = ") for line in lines if " = " in line)
    assert float(figures["fine_err_max_mv"]) > 10.0
    assert float(figures["fine_err_draws_mv"]) == pytest.approx(6.1, abs=1.0)
    assert "fast_err_midway_mv" in figures
    assert float(figures["fast_trim_err_draws_mv"]) == pytest.approx(6.1, abs=8.0)


def test_m_change_and_drift_of_known_parts():
    # M = 1 - (3 + T/100) / (2 V scale): -0.3542 from 0 to 85 C at scale 1, -0.3220 at 1.1
    results = bench.evaluate(fake_convert, {"one": fake_rows("one"), "two": fake_rows("two", 1.1)}, [0, 85])
    assert results["one"]["m_change"] == pytest.approx(-0.85 / 2.4, rel=1e-9)
    assert results["two"]["m_change"] == pytest.approx(-0.85 / 2.64, rel=1e-9)
    figures = dict(line.split(" = ") for line in bench.report(results, {}) if " = " in line)
    assert float(figures["m_change_spread"]) == pytest.approx(0.85 / 2.4 - 0.85 / 2.64, abs=1e-4)
    assert float(figures["drift_max_nodes"]) == 0.0


def hot_moving_convert(c1, c2, window, cal, proc, offset):
    """The stand-in, with a hot trim one node (four quarters) above the cold one."""
    code = fake_convert(c1, c2, window, cal, proc, offset)
    hot = (c2 / window - 3.0) * 100.0 > 50.0
    return code + ((4 << arith.OFFSET_BITS) if cal and hot else 0)


def test_largest_drift_in_either_order():
    parts = {"still": fake_rows("still"), "moving": fake_rows("moving")}
    for order in (("still", "moving"), ("moving", "still")):
        convert = {"still": fake_convert, "moving": hot_moving_convert}
        results = {name: bench.evaluate(convert[name], {name: parts[name]}, [0, 85])[name] for name in order}
        assert bench.drift(results["moving"]) == pytest.approx(1.0)
        figures = dict(line.split(" = ") for line in bench.report(results, {}) if " = " in line)
        assert float(figures["drift_max_nodes"]) == pytest.approx(1.0)


def test_m_change_needs_two_temperatures_at_the_trim_supply():
    rows = [row for row in fake_rows() if row["temp"] == 0]
    with pytest.raises(bench.BenchError):
        bench.evaluate_part(fake_convert, rows, [0], bench.phase_stream(1))


def test_point_without_the_trim_supply_fails():
    rows = [row for row in fake_rows() if row["vdd"] != 1.20]
    with pytest.raises(bench.BenchError):
        bench.evaluate_part(fake_convert, rows, [0], bench.phase_stream(1))


def test_repeated_or_bad_point_fails():
    rows = fake_rows()
    with pytest.raises(bench.BenchError):
        bench.part_grid(rows + [rows[0]])
    rows[2] = dict(rows[2], t_r2_ns=float("nan"))
    with pytest.raises(bench.BenchError):
        bench.part_grid(rows)


# ----------------------------------------------------------------------------
# Sweep files
# ----------------------------------------------------------------------------

def write_rows(path, rows, header="part,vdd,temp,t_ref_ns,t_r1_ns,t_r2_ns"):
    lines = [header] + [f"{r['part']},{r['vdd']},{r['temp']},{r['t_ref_ns']},{r['t_r1_ns']},{r['t_r2_ns']}"
                        for r in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_sweep_file_read(tmp_path):
    parts = bench.read_rows(write_rows(tmp_path / "s.csv", fake_rows("a") + fake_rows("b")))
    assert sorted(parts) == ["a", "b"]
    assert len(parts["a"]) == 6


def test_sweep_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_rows(tmp_path / "none.csv")
    with pytest.raises(bench.BenchError):
        bench.read_rows(write_rows(tmp_path / "c.csv", fake_rows(), header="part,vdd,temp,t_ref_ns,t_r1_ns,t_rx_ns"))
    path = write_rows(tmp_path / "g.csv", fake_rows())
    path.write_text(path.read_text().replace("1.08", "1.o8", 1))
    with pytest.raises(bench.BenchError):
        bench.read_rows(path)


def test_bench_fails_on_a_missing_package(tmp_path, capsys):
    sweep = write_rows(tmp_path / "s.csv", fake_rows())
    assert bench.main(["--sweep", str(sweep), "--package", str(tmp_path / "none.sv")]) == 2
    assert "population bench" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Process points
# ----------------------------------------------------------------------------

def test_stored_draws_round_trip(tmp_path):
    stored = points.read_vector(CASES / "population_draw_101.txt")
    again = tmp_path / "draw.txt"
    points.write_vector(stored, again)
    read = points.read_vector(again)
    for group in points.GROUPS:
        assert read[group] == pytest.approx(stored[group], rel=1e-8)


def test_stored_draw_equals_its_seed():
    stored = points.read_vector(CASES / "population_draw_102.txt")
    drawn = points.draw_point(102)
    for group in points.GROUPS:
        assert stored[group].keys() == drawn[group].keys()
        for name, value in drawn[group].items():
            assert stored[group][name] == pytest.approx(value, rel=1e-8)


def test_draws_differ_by_seed_and_group():
    first, second = points.draw_point(1), points.draw_point(2)
    assert first["lv"] != second["lv"]
    assert first["res"]["rsh_rppd"] != second["res"]["rsh_rppd"]


def test_midway_point_is_the_mean():
    tt, ss, middle = points.named_point("tt"), points.named_point("ss"), points.named_point("mid_ss")
    assert middle["res"]["rsh_rppd"] == pytest.approx((260.0 + 286.0) / 2.0)
    # a parameter that the two ends set apart, so the mean is neither end
    name = "sg13g2_lv_nmos_ctl"
    assert abs(tt["lv"][name] - ss["lv"][name]) > 0.1
    assert middle["lv"][name] == pytest.approx((tt["lv"][name] + ss["lv"][name]) / 2.0)


def test_crossing_takes_the_resistor_corner_alone():
    crossing, tt = points.named_point("tt_res_wcs"), points.named_point("tt")
    assert crossing["lv"] == tt["lv"] and crossing["hv"] == tt["hv"]
    assert crossing["res"]["rsh_rppd"] == pytest.approx(286.0)


def test_corner_crossings_take_the_opposite_resistor_corner():
    crossing, ss = points.named_point("ss_res_bcs"), points.named_point("ss")
    assert crossing["lv"] == ss["lv"] and crossing["hv"] == ss["hv"]
    assert crossing["res"]["rsh_rppd"] == pytest.approx(234.0)
    crossing, ff = points.named_point("ff_res_wcs"), points.named_point("ff")
    assert crossing["lv"] == ff["lv"] and crossing["hv"] == ff["hv"]
    assert crossing["res"]["rsh_rppd"] == pytest.approx(286.0)


def test_midway_in_mos_keeps_the_resistor_corner():
    middle, ss, tt = (points.named_point(name) for name in ("mid_ss_res_bcs", "ss_res_bcs", "tt_res_bcs"))
    assert middle["res"]["rsh_rppd"] == pytest.approx(234.0)
    name = "sg13g2_hv_nmos_dphibo"
    assert abs(tt["hv"][name] - ss["hv"][name]) > 0.1
    assert middle["hv"][name] == pytest.approx((tt["hv"][name] + ss["hv"][name]) / 2.0)


def test_flavours_take_their_corners_apart():
    mixed, ss, tt = (points.named_point(name) for name in ("lv_ss_hv_tt_res_bcs", "ss", "tt"))
    assert mixed["lv"] == ss["lv"] and mixed["hv"] == tt["hv"]
    assert mixed["lv"] != tt["lv"] and mixed["hv"] != ss["hv"]
    assert mixed["res"]["rsh_rppd"] == pytest.approx(234.0)
    with pytest.raises(points.PopulationError):
        points.named_point("lv_ss_hv_nokit_res_bcs")


def test_model_lines_write_the_vector():
    lines = points.model_lines(points.named_point("tt_res_bcs"))
    assert ".param rsh_rppd = 234" in lines
    assert any(line.endswith("sg13g2_moslv_mod.lib") for line in lines)
    assert not any("gauss" in line for line in lines)


def test_garbled_vector_fails(tmp_path):
    path = tmp_path / "v.txt"
    path.write_text("lv sg13g2_lv_nmos_vfbo 1.0\nhv x\n")
    with pytest.raises(points.PopulationError):
        points.read_vector(path)
    path.write_text("lv sg13g2_lv_nmos_vfbo 1.0\n")
    with pytest.raises(points.PopulationError):
        points.read_vector(path)
    with pytest.raises(points.PopulationError):
        points.read_vector(tmp_path / "none.txt")
    with pytest.raises(points.PopulationError):
        points.named_point("nokit")


def test_unknown_parameter_in_a_vector_fails():
    point = points.named_point("tt")
    point["lv"]["sg13g2_lv_nmos_nothing"] = 1.0
    with pytest.raises(points.PopulationError):
        points.model_lines(point)


def test_period_rows_read_in_order():
    grid = [(1.08, 0), (1.20, 0)]
    text = "\n".join(f"ROW vdd={vdd} temp={temp} ref_a=2e-08 ref_b={2e-08 + 4 * 12e-9} "
                     f"r1_a=2e-08 r1_b={2e-08 + 6 * 5e-9} r2_a=2e-08 r2_b={2e-08 + 6 * 4e-9}"
                     for vdd, temp in grid)
    rows = points.periods_from_log("tt", text, grid)
    assert rows[0]["t_ref_ns"] == pytest.approx(12.0)
    assert rows[1]["t_r1_ns"] == pytest.approx(5.0)
    assert rows[1]["t_r2_ns"] == pytest.approx(4.0)
    with pytest.raises(points.MeasureError):
        points.periods_from_log("tt", text, list(reversed(grid)))
    with pytest.raises(points.MeasureError):
        points.periods_from_log("tt", text.replace("r2_b=", "r2_b=x"), grid)
    with pytest.raises(points.MeasureError):
        points.periods_from_log("tt", text, grid + [(1.32, 0)])
