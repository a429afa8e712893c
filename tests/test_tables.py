# ============================================================================
# test_tables.py    table generator of railmeter_ctrl
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tables"))
sys.path.insert(0, str(ROOT / "model"))
import rm_tables as gen  # noqa: E402
import rm_arith as arith  # noqa: E402

CASES      = ROOT / "tests" / "cases"
POPULATION = CASES / "population_synthetic.csv"
VDDS       = [1.08, 1.14, 1.20, 1.26, 1.32]
TEMPS      = [0, 28, 57, 85]
HEADER     = "part,vdd,temp,t_ref_ns,t_r1_ns,t_r2_ns"

# Anchor shifts of R1 and R2; ss lowest and ff highest in R2.
SHIFTS = {"ss": (-0.10, -0.40), "mid_ss": (-0.05, -0.20), "tt": (0.0, 0.0), "mid_ff": (0.05, 0.20),
          "ff": (0.10, 0.40), "tt_res_wcs": (-0.30, 0.0), "tt_res_bcs": (0.30, 0.0)}


def ratios(shift1, shift2):
    """Parts whose M is exactly linear in V: M = -0.25 - 2 (V - 1.2)."""
    def r1(vdd, temp):
        return 2.0 + shift1 - 0.002 * temp

    def r2(vdd, temp):
        return r1(vdd, temp) * (1.0 - (-0.25 - 2.0 * (vdd - 1.2))) + shift2
    return r1, r2


def write_population(path, parts, skip=None, t_ref=12.0, header=HEADER):
    """Population CSV with R1 and R2 of each part given as functions of (vdd, temp)."""
    lines = [header]
    for name, (r1, r2) in parts.items():
        for vdd in VDDS:
            for temp in TEMPS:
                if (name, vdd, temp) == skip:
                    continue
                lines.append(f"{name},{vdd},{temp},{t_ref},{t_ref / r1(vdd, temp)},{t_ref / r2(vdd, temp)}")
    path.write_text("\n".join(lines) + "\n")
    return path


def linear_parts(extra=None):
    parts = {name: ratios(*shift) for name, shift in SHIFTS.items()}
    parts.update(extra or {})
    return parts


# ----------------------------------------------------------------------------
# Numerics
# ----------------------------------------------------------------------------

def test_interpolate_known_points():
    assert gen.interpolate([0.0, 10.0, 20.0], [1.0, 2.0, 4.0], 15.0) == pytest.approx(3.0)
    assert gen.interpolate([0.0, 10.0, 20.0], [1.0, 2.0, 4.0], 10.0) == pytest.approx(2.0)


def test_interpolate_refuses_extrapolation():
    with pytest.raises(gen.TableError):
        gen.interpolate([0.0, 10.0], [1.0, 2.0], 11.0)


def test_extend_continues_the_end_segments():
    xs, ys = [0.0, 10.0, 20.0], [1.0, 2.0, 4.0]
    assert gen.extend(xs, ys, -10.0) == pytest.approx(0.0)
    assert gen.extend(xs, ys, 30.0) == pytest.approx(6.0)
    assert gen.extend(xs, ys, 5.0) == pytest.approx(1.5)


def test_fit_line_known_line():
    slope, intercept = gen.fit_line([1.0, 2.0, 3.0], [-1.0, -3.0, -5.0])
    assert slope == pytest.approx(-2.0)
    assert intercept == pytest.approx(1.0)


def test_fit_parabola_known_curve_and_sign():
    xs = [-0.3, -0.2, -0.1, 0.0, 0.1]
    curve, slope, intercept = gen.fit_parabola(xs, [1.1 - 0.5 * x + 0.2 * x * x for x in xs])
    assert (curve, slope, intercept) == pytest.approx((0.2, -0.5, 1.1))
    curve, _, _ = gen.fit_parabola(xs, [1.1 - 0.5 * x - 0.2 * x * x for x in xs])
    assert curve == pytest.approx(-0.2)
    assert gen.fit_parabola(xs[:3], [1.0, 2.0, 3.0])[0] == 0.0


def test_fit_line_degenerate_fails():
    with pytest.raises(gen.TableError):
        gen.fit_line([1.0, 1.0], [2.0, 3.0])


def test_worst_residual_in_both_orders():
    assert gen.worst_residual({"b": -0.003, "a": 0.001}) == ("b", -0.003)
    assert gen.worst_residual({"a": 0.004, "b": -0.003}) == ("a", 0.004)


def test_worst_residual_of_nothing_fails():
    with pytest.raises(gen.TableError):
        gen.worst_residual({})


def test_temperature_centres_reach_past_the_range():
    centres = gen.temperature_centres()
    assert len(centres) == arith.TEMP_BINS
    assert centres[0] == pytest.approx(-30.0 + 145.0 / 32)
    assert centres[-1] == pytest.approx(115.0 - 145.0 / 32)
    assert centres[0] < 0.0 and centres[-1] > 85.0


# ----------------------------------------------------------------------------
# Fits and codes
# ----------------------------------------------------------------------------

def test_linear_parts_fit_exactly(tmp_path):
    fits, _ = gen.fit_all(gen.read_sweeps([write_population(tmp_path / "p.csv", linear_parts())]))
    fit = fits[(2, 0)]
    centre = gen.temperature_centres()[0]
    assert fit.slope == pytest.approx(-0.5)
    assert fit.intercept == pytest.approx(1.075)
    assert abs(fit.volt_residual) < 1e-9
    assert fit.r1_ref == pytest.approx(2.0 - 0.002 * centre)
    assert fits[(0, 0)].r2_ref < fits[(2, 0)].r2_ref < fits[(4, 0)].r2_ref


def test_anchors_keep_their_codes_and_draws_join_the_nearest(tmp_path):
    parts = linear_parts({"draw_1": ratios(0.0, 0.01), "draw_2": ratios(0.1, 0.39)})
    fits, codes_of = gen.fit_all(gen.read_sweeps([write_population(tmp_path / "p.csv", parts)]))
    assert {name: codes_of[name] for name in gen.ANCHORS} == gen.ANCHORS
    assert codes_of["draw_1"] == 2
    assert codes_of["draw_2"] == 4
    # Code 2 is the mean of tt and draw_1.
    assert fits[(2, 3)].r2_ref == pytest.approx(
        (ratios(0.0, 0.0)[1](gen.VOLT_REF, gen.temperature_centres()[3])
         + ratios(0.0, 0.01)[1](gen.VOLT_REF, gen.temperature_centres()[3])) / 2.0, abs=1e-9)


def test_outer_bins_follow_the_end_segments(tmp_path):
    fits, _ = gen.fit_all(gen.read_sweeps([write_population(tmp_path / "p.csv", linear_parts())]))
    for temperature in (0, arith.TEMP_BINS - 1):
        centre = gen.temperature_centres()[temperature]
        assert fits[(2, temperature)].r1_ref == pytest.approx(2.0 - 0.002 * centre)


def test_locked_codes_reported_when_corners_swap(tmp_path):
    shifts = dict(SHIFTS, ss=SHIFTS["ff"], ff=SHIFTS["ss"])
    parts = {name: ratios(*shift) for name, shift in shifts.items()}
    path = write_population(tmp_path / "p.csv", parts)
    population = gen.read_sweeps([path])
    fits, _ = gen.fit_all(population)
    tables = gen.quantise_all(fits)
    assert gen.locked_codes(population, tables) == []
    # The generator itself keeps ss at code 0, so a swap is seen only against other tables.
    good = gen.quantise_all(gen.fit_all(gen.read_sweeps([write_population(tmp_path / "q.csv",
                                                                          linear_parts())]))[0])
    problems = gen.locked_codes(population, good)
    assert any(problem.startswith("ss calibrates to code 4") for problem in problems)
    assert any(problem.startswith("ff calibrates to code 0") for problem in problems)


def test_synthetic_population_residual_is_small():
    fits, _ = gen.fit_all(gen.read_sweeps([POPULATION]))
    worst = max(abs(fit.volt_residual) for fit in fits.values())
    assert 0.0001 < worst < 0.010


def test_quantise_rounds_and_refuses_overflow():
    assert gen.quantise("r1_ref", 2.0) == 2 << arith.RATIO_FRAC
    assert gen.quantise("slope", -0.5) == -(1 << 17)
    with pytest.raises(gen.TableError):
        gen.quantise("r2_ref", 16.0)
    with pytest.raises(gen.TableError):
        gen.quantise("slope", -40.0)


def test_unused_codes_repeat_the_last_code(tmp_path):
    fits, _ = gen.fit_all(gen.read_sweeps([write_population(tmp_path / "p.csv", linear_parts())]))
    tables = gen.quantise_all(fits)
    assert tables.codes == len(gen.ANCHORS)
    last = tables.codes - 1
    for temperature in range(arith.TEMP_BINS):
        assert (tables.r1_ref[arith.table_index(7, temperature)]
                == tables.r1_ref[arith.table_index(last, temperature)])


# ----------------------------------------------------------------------------
# Sweep input
# ----------------------------------------------------------------------------

def test_synthetic_population_read():
    parts = gen.read_sweeps([POPULATION])
    assert parts["tt"].vdds == VDDS
    assert parts["ss"].synthetic
    assert "draw_1" in parts


def test_corner_column_is_read_as_the_part(tmp_path):
    path = write_population(tmp_path / "p.csv", linear_parts(), header=HEADER.replace("part", "corner"))
    assert set(gen.read_sweeps([path])) == set(gen.ANCHORS)


def test_missing_file_fails(tmp_path):
    with pytest.raises(gen.TableError):
        gen.read_sweeps([tmp_path / "none.csv"])


def test_missing_anchor_fails(tmp_path):
    parts = linear_parts()
    del parts["tt_res_bcs"]
    with pytest.raises(gen.TableError):
        gen.read_sweeps([write_population(tmp_path / "p.csv", parts)])


def test_missing_column_fails(tmp_path):
    path = tmp_path / "p.csv"
    path.write_text(POPULATION.read_text().replace("t_r2_ns", "t_rx_ns"))
    with pytest.raises(gen.TableError):
        gen.read_sweeps([path])


def test_garbled_number_fails(tmp_path):
    lines = POPULATION.read_text().splitlines()
    path = tmp_path / "p.csv"
    for bad in ("nan", "abc"):
        lines[5] = lines[5].rsplit(",", 1)[0] + "," + bad
        path.write_text("\n".join(lines) + "\n")
        with pytest.raises(gen.TableError):
            gen.read_sweeps([path])


def test_missing_grid_point_fails(tmp_path):
    path = write_population(tmp_path / "p.csv", linear_parts(), skip=("mid_ff", 1.14, 28))
    with pytest.raises(gen.TableError):
        gen.read_sweeps([path])


def test_negative_period_fails(tmp_path):
    path = write_population(tmp_path / "p.csv", linear_parts(), t_ref=-12.0)
    with pytest.raises(gen.TableError):
        gen.read_sweeps([path])


def test_repeated_point_fails(tmp_path):
    lines = POPULATION.read_text().splitlines()
    path = tmp_path / "p.csv"
    path.write_text("\n".join(lines + [lines[-1]]) + "\n")
    with pytest.raises(gen.TableError):
        gen.read_sweeps([path])


# ----------------------------------------------------------------------------
# Package
# ----------------------------------------------------------------------------

def test_package_round_trip(tmp_path, capsys):
    out = tmp_path / "pkg.sv"
    assert gen.main(["--out", str(out), str(POPULATION)]) == 0
    printed = capsys.readouterr().out
    assert "worst V(M) fit residual" in printed and " mV " in printed
    fits, _ = gen.fit_all(gen.read_sweeps([POPULATION]))
    assert arith.load_package(out) == gen.quantise_all(fits)
    banner = out.read_text().split("package rm_tables_pkg;")[0]
    assert "Generated file" in banner
    assert "python3 tables/rm_tables.py --out" in banner
    assert POPULATION.name in banner
    assert "synthetic" in banner
    assert "// Code 2 " in banner and " tt" in banner


def test_generator_fails_without_input(tmp_path, capsys):
    out = tmp_path / "pkg.sv"
    assert gen.main(["--out", str(out), str(tmp_path / "none.csv")]) == 1
    assert not out.exists()
    assert "not found" in capsys.readouterr().err


def test_free_code_dropped_when_it_takes_a_corner(tmp_path, capsys, monkeypatch):
    def refuse_eight(parts, tables):
        return ["tt calibrates to code 7 at 0 C, 2 expected"] if tables.codes == 8 else []

    monkeypatch.setattr(gen, "locked_codes", refuse_eight)
    out = tmp_path / "pkg.sv"
    path = write_population(tmp_path / "p.csv", linear_parts({"draw_1": ratios(0.0, 0.3)}))
    assert gen.main(["--out", str(out), "--free-code", str(path)]) == 0
    assert "code 7 not used: tt calibrates to code 7" in capsys.readouterr().out
    assert arith.load_package(out).codes == 7


def test_free_code_kept_when_the_corners_hold(tmp_path):
    out = tmp_path / "pkg.sv"
    path = write_population(tmp_path / "p.csv", linear_parts({"draw_1": ratios(0.0, 0.3)}))
    assert gen.main(["--out", str(out), "--free-code", str(path)]) == 0
    assert arith.load_package(out).codes == 8
