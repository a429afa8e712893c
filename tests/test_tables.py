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
import rm_model as model  # noqa: E402

CASES      = ROOT / "tests" / "cases"
POPULATION = CASES / "population_synthetic.csv"
CROSSING   = CASES / "population_order_changes.csv"
CROWDED    = CASES / "population_anchor_off_node.csv"
VDDS       = [1.08, 1.14, 1.20, 1.26, 1.32]
TEMPS      = [0, 28, 57, 85]
HEADER     = "part,vdd,temp,t_ref_ns,t_r1_ns,t_r2_ns"

# R1 and R2 shifts of the parts; R2 rises from ss to ff, and a member's
# shift sets its place along the coordinate.
SHIFTS = {"ss": (-0.10, -0.40), "mid_ss": (-0.05, -0.20), "tt": (0.0, 0.0), "mid_ff": (0.05, 0.20),
          "ff": (0.10, 0.40), "tt_res_wcs": (-0.30, 0.0), "tt_res_bcs": (0.30, 0.0)}


def ratios(shift1, shift2, drift2=0.0):
    """Parts whose M is exactly linear in V: M = -0.25 - 2 (V - 1.2); R1 rises with temperature.

    drift2 moves R2 by that much per 85 C, so a part can cross another.
    """
    def r1(vdd, temp):
        return 2.0 + shift1 + 0.002 * temp

    def r2(vdd, temp):
        return r1(vdd, temp) * (1.0 - (-0.25 - 2.0 * (vdd - 1.2))) + shift2 + drift2 * temp / 85.0
    return r1, r2


def write_population(path, parts, skip=None, t_ref=12.0, header=HEADER, vdds=VDDS, comment=None):
    """Population CSV with R1 and R2 of each part given as functions of (vdd, temp)."""
    lines = ([f"# {comment}"] if comment else []) + [header]
    for name, (r1, r2) in parts.items():
        for vdd in vdds:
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


# Refusal cases: ss rising past tt near 42 C, and tt 0.001 above ss in R2,
# less than one count of the fast window.
REFUSALS = {
    CROSSING: ({"ss": (-0.10, -0.40, 0.80)}, "ss crosses tt near 42 C"),
    CROWDED:  ({"tt": (-0.10, -0.399, 0.0)}, "tt lies 0.001 above ss in R2"),
}


def refusal_case(path, folder):
    changes, what = REFUSALS[path]
    parts = linear_parts({name: ratios(*shift) for name, shift in changes.items()})
    return write_population(folder / path.name, parts,
                            comment=f"synthetic development input, not a channel simulation: {what}, a refusal "
                                    f"case of the table generator, written by tests/test_tables.py refusal_case")


def node_of(name):
    return gen.ANCHORS[name] + arith.NODE_BIAS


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
# Fits and nodes
# ----------------------------------------------------------------------------

def test_linear_parts_fit_exactly(tmp_path):
    fits, _ = gen.fit_all(gen.read_sweeps([write_population(tmp_path / "p.csv", linear_parts())]))
    fit = fits[(node_of("tt"), 0)]
    centre = gen.temperature_centres()[0]
    assert fit.slope == pytest.approx(-0.5)
    assert fit.intercept == pytest.approx(1.075)
    assert abs(fit.volt_residual) < 1e-9
    assert fit.r1_ref == pytest.approx(2.0 + 0.002 * centre)
    assert fits[(node_of("ss"), 0)].r2_ref < fits[(node_of("tt"), 0)].r2_ref < fits[(node_of("ff"), 0)].r2_ref


def test_anchors_pin_their_nodes_and_members_lie_between():
    parts = gen.read_sweeps([POPULATION])
    fits, positions = gen.fit_all(parts)
    for name in gen.ANCHORS:
        own = gen.fit_bin(parts["tt"].vdds, *gen.bin_columns(gen.part_column(parts[name], parts["tt"].vdds),
                                                             parts["tt"].vdds, 5))
        assert fits[(node_of(name), 5)].r2_ref == pytest.approx(own.r2_ref, abs=1e-12)
    mean = {name: sum(found) / len(found) - arith.NODE_BIAS for name, found in positions.items()}
    assert 0.0 < mean["mid_ss"] < 2.0 < mean["mid_ff"] < 4.0


def test_member_position_follows_its_shift(tmp_path):
    # A member three quarters of the way from tt to ff in R2 lies near 3.5,
    # one a quarter of the way below ss near -0.5; swapped, they swap.
    for low, high in (("draw_1", "draw_2"), ("draw_2", "draw_1")):
        parts = linear_parts({high: ratios(0.075, 0.30), low: ratios(-0.125, -0.50)})
        _, positions = gen.fit_all(gen.read_sweeps([write_population(tmp_path / "p.csv", parts)]))
        mean = {name: sum(found) / len(found) - arith.NODE_BIAS for name, found in positions.items()}
        assert mean[high] == pytest.approx(3.5, abs=0.2)
        assert mean[low] == pytest.approx(-0.5, abs=0.2)


def test_nodes_past_the_ends_continue_the_line(tmp_path):
    fits, _ = gen.fit_all(gen.read_sweeps([write_population(tmp_path / "p.csv", linear_parts())]))
    step = fits[(node_of("tt"), 5)].r2_ref - fits[(node_of("ss"), 5)].r2_ref
    assert fits[(0, 5)].r2_ref == pytest.approx(fits[(node_of("ss"), 5)].r2_ref - step, abs=0.02)
    assert fits[(7, 5)].r2_ref > fits[(node_of("ff"), 5)].r2_ref


def test_outer_bins_follow_the_end_segments(tmp_path):
    fits, _ = gen.fit_all(gen.read_sweeps([write_population(tmp_path / "p.csv", linear_parts())]))
    for temperature in (0, arith.TEMP_BINS - 1):
        centre = gen.temperature_centres()[temperature]
        assert fits[(node_of("tt"), temperature)].r1_ref == pytest.approx(2.0 + 0.002 * centre)


def test_synthetic_population_residual_is_small():
    fits, _ = gen.fit_all(gen.read_sweeps([POPULATION]))
    worst = max(abs(fit.volt_residual) for fit in fits.values())
    assert 0.0001 < worst < 0.010


def test_quantise_rounds_and_refuses_overflow():
    # Ratios in 2^-13, slope 2^-16 V per unit M, intercept 2^-16 V above 1.20 V
    assert gen.quantise("r1_ref", 2.0) == 16384
    assert gen.quantise("slope", -0.5) == -32768
    assert gen.quantise("curve", 0.25) == 16384
    assert gen.quantise("intercept", gen.VOLT_REF - 0.125) == -8192
    assert gen.quantise("intercept", gen.VOLT_REF + 0.001) == 66
    assert gen.quantise("r1_per_volt", -0.5) == -2048
    assert gen.quantise("r2_per_r1", 0.75) == 768
    assert gen.quantise("r2_ref", 16.0 - 2.0 ** -13) == (1 << 17) - 1
    with pytest.raises(gen.TableError):
        gen.quantise("r2_ref", 16.0)
    with pytest.raises(gen.TableError):
        gen.quantise("slope", -2.0001)
    with pytest.raises(gen.TableError):
        gen.quantise("intercept", gen.VOLT_REF + 2.0)
    with pytest.raises(gen.TableError):
        gen.quantise("r1_per_volt", 32.0)
    with pytest.raises(gen.TableError):
        gen.quantise("r2_per_r1", 128.0)


def test_r2_slope_joins_neighbouring_bins(tmp_path):
    tables = gen.quantise_all(gen.fit_all(gen.read_sweeps([write_population(tmp_path / "p.csv",
                                                                             linear_parts())]))[0])
    for node in range(arith.NODES):
        for temperature in range(arith.TEMP_BINS - 1):
            index = arith.table_index(node, temperature)
            step = tables.r1_ref[index + 1] - tables.r1_ref[index]
            joined = tables.r2_ref[index] + ((tables.r2_per_r1[index] * step) >> arith.R2_SLOPE_FRAC)
            assert abs(joined - tables.r2_ref[index + 1]) <= 1


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

def test_crossing_anchors_are_refused(capsys, tmp_path):
    out = tmp_path / "pkg.sv"
    assert gen.main(["--out", str(out), str(CROSSING)]) == 1
    assert not out.exists()
    assert "node order changes" in capsys.readouterr().err


def test_order_check_finds_a_swap_at_one_temperature_only(tmp_path):
    tables = gen.quantise_all(gen.fit_all(gen.read_sweeps([write_population(tmp_path / "p.csv",
                                                                             linear_parts())]))[0])
    assert gen.order_problems(tables) == []
    # Node 5's R2 moved below node 4's from bin 8 (47 C) on only
    lowered = list(tables.r2_ref)
    for temperature in range(8, arith.TEMP_BINS):
        lowered[arith.table_index(5, temperature)] -= 2500
    swapped = arith.Tables(**{**{name: getattr(tables, name) for name in arith.FIELDS}, "r2_ref": lowered})
    problems = gen.order_problems(swapped)
    assert problems and all("node 4 lies at or past node 5" in problem for problem in problems)
    assert not any(" at 0 C" in problem for problem in problems)


def test_anchor_off_its_node_is_refused(capsys, tmp_path):
    out = tmp_path / "pkg.sv"
    assert gen.main(["--out", str(out), str(CROWDED)]) == 1
    assert not out.exists()
    assert "calibrates to coordinate" in capsys.readouterr().err


def test_anchor_check_reads_both_windows_and_both_roundings(tmp_path):
    parts = gen.read_sweeps([write_population(tmp_path / "p.csv", linear_parts())])
    tables = gen.quantise_all(gen.fit_all(parts)[0])
    found = gen.anchor_positions(parts, tables)
    assert {window for _, _, window, _ in found} == set(gen.GUARD_WINDOWS)
    assert len({temp for _, temp, _, _ in found}) == 86
    assert gen.anchor_problems(parts, tables) == []
    # The same ratios judged against tables whose ss and ff nodes are swapped
    swapped = dict(parts, ss=parts["ff"], ff=parts["ss"])
    problems = gen.anchor_problems(swapped, tables)
    assert any(problem.startswith("ss calibrates to coordinate 4") for problem in problems)
    assert any(problem.startswith("ff calibrates to coordinate 0") for problem in problems)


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
    assert set(gen.read_sweeps([path])) == set(SHIFTS)


def test_missing_file_fails(tmp_path):
    with pytest.raises(gen.TableError):
        gen.read_sweeps([tmp_path / "none.csv"])


def test_missing_anchor_fails(tmp_path):
    parts = linear_parts()
    del parts["tt"]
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
    assert "ss calibrates to coordinate 0 C +0.00, 42 C +0.00, 85 C +0.00" in printed
    fits, _ = gen.fit_all(gen.read_sweeps([POPULATION]))
    assert arith.load_package(out) == gen.quantise_all(fits)
    banner = out.read_text().split("package rm_tables_pkg;")[0]
    assert "Generated file" in banner
    assert "python3 tables/rm_tables.py --out" in banner
    assert POPULATION.name in banner
    assert "synthetic" in banner
    assert "// Node 4   coordinate +2, tt" in banner
    assert "// Member mid_ff at coordinate" in banner


def test_generator_fails_without_input(tmp_path, capsys):
    out = tmp_path / "pkg.sv"
    assert gen.main(["--out", str(out), str(tmp_path / "none.csv")]) == 1
    assert not out.exists()
    assert "not found" in capsys.readouterr().err


def test_extra_members_join_on_their_own_supply_grid(tmp_path):
    sweep = write_population(tmp_path / "p.csv", linear_parts())
    extra = write_population(tmp_path / "m.csv", {"ff_sample_1": ratios(0.09, 0.36)},
                             vdds=[1.08, 1.20, 1.32])
    out = tmp_path / "pkg.sv"
    assert gen.main(["--out", str(out), str(sweep), "--members", str(extra)]) == 0
    assert "// Member ff_sample_1 at coordinate +3.8" in out.read_text()
    assert f"--members {extra}" in out.read_text()
    again = write_population(tmp_path / "n.csv", {"mid_ff": ratios(0.09, 0.36)})
    assert gen.main(["--out", str(out), str(sweep), "--members", str(again)]) == 1


def write_sample_table(folder, r1, r2, t_ref=12.0):
    """A mismatch sample's ring table as the model bench writes it: 3 supplies, 0, 27 and 85 C."""
    rows = [{"vdd": vdd, "temp": temp, "t_ref_ns": t_ref, "t_r1_ns": t_ref / r1(vdd, temp),
             "t_r2_ns": t_ref / r2(vdd, temp)} for temp in (0, 27, 85) for vdd in (1.08, 1.20, 1.32)]
    model.write_table(rows, folder / "ring_table.csv", "divided ring periods of the model bench, ns")
    return folder / "ring_table.csv"


def test_model_bench_samples_join_by_folder(tmp_path):
    sweep = write_population(tmp_path / "p.csv", linear_parts())
    runs = tmp_path / "spread" / "ff_hot" / "spec" / "model"
    write_sample_table(runs / "ff_hot_sample_1", *ratios(0.09, 0.36))
    single = write_sample_table(runs / "ff_hot_sample_2", *ratios(-0.09, -0.36))
    out = tmp_path / "pkg.sv"
    assert gen.main(["--out", str(out), str(sweep), "--members", str(tmp_path / "spread")]) == 0
    text = out.read_text()
    # the first near ff, the second near ss, each named after its folder
    assert "// Member ff_hot_sample_1 at coordinate +3.8" in text
    assert "// Member ff_hot_sample_2 at coordinate +0.2" in text
    assert f"// Input    {single}  sha256" in text
    parts = gen.read_members([single])
    assert list(parts) == ["ff_hot_sample_2"] and parts["ff_hot_sample_2"].vdds == [1.08, 1.20, 1.32]
    # the same sample twice, a folder without samples and a table without periods fail
    assert gen.main(["--out", str(out), str(sweep), "--members", str(tmp_path / "spread"), str(single)]) == 1
    (tmp_path / "empty").mkdir()
    with pytest.raises(gen.TableError):
        gen.read_members([tmp_path / "empty"])
    garbled = tmp_path / "bad" / "tt_sample_1" / "ring_table.csv"
    garbled.parent.mkdir(parents=True)
    garbled.write_text(single.read_text().replace("t_r2_ns", "t_r3_ns"))
    with pytest.raises(gen.TableError):
        gen.read_members([garbled])
    # a population file without a part column is not read by folder
    with pytest.raises(gen.TableError):
        gen.read_sweeps([single], required=())


def test_supply_value_bends_through_three_supplies():
    xs = [1.08, 1.20, 1.32]
    ys = [(x - 1.2) ** 2 for x in xs]
    assert gen.supply_value(xs, ys, 1.14) == pytest.approx(0.0036)
    assert gen.supply_value(xs, [1.0, 2.0, 3.0], 1.26) == pytest.approx(2.5)
    assert gen.supply_value(xs, ys, 1.32) == ys[2]
    with pytest.raises(gen.TableError):
        gen.supply_value(xs, ys, 1.35)


def test_committed_refusal_cases_are_current(tmp_path):
    for path in REFUSALS:
        assert refusal_case(path, tmp_path).read_text() == path.read_text()
        assert gen.read_sweeps([path])["tt"].synthetic
