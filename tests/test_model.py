# ============================================================================
# test_model.py    behavioural model and its benches
# ============================================================================

import hashlib
import random
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import rm_arith as arith       # noqa: E402
import rm_model as model       # noqa: E402
import ring_runs               # noqa: E402
import wholecircuit as wc      # noqa: E402
import model as bench          # noqa: E402
from measure import MeasureError   # noqa: E402

PACKAGE = ROOT / "rtl" / "rm_tables_pkg.sv"


def grid(periods_of):
    return [{"vdd": vdd, "temp": temp, **dict(zip(("t_ref_ns", "t_r1_ns", "t_r2_ns"), periods_of(vdd, temp)))}
            for vdd in (1.08, 1.20, 1.32) for temp in (0, 27, 85)]


# ----------------------------------------------------------------------------
# Ring table
# ----------------------------------------------------------------------------

def test_table_gives_grid_points_and_interpolates_a_quadratic_frequency():
    def periods(vdd, temp):
        return (1.0 / (0.1 + 0.02 * vdd ** 2 + 1e-4 * temp), 5.0 / (1.0 + vdd), 4.0 - temp / 100.0)
    table = model.RingTable(grid(periods))
    assert table.periods(1.20, 27) == pytest.approx(periods(1.20, 27))
    assert table.periods(1.14, 27)[0] == pytest.approx(periods(1.14, 27)[0], rel=1e-9)
    assert table.periods(1.26, 50)[0] == pytest.approx(periods(1.26, 50)[0], rel=1e-9)


def test_table_refuses_points_outside_and_gaps():
    table = model.RingTable(grid(lambda vdd, temp: (10.0, 5.0, 4.0)))
    with pytest.raises(model.ModelError):
        table.periods(1.35, 27)
    with pytest.raises(model.ModelError):
        table.periods(1.20, -5)
    rows = grid(lambda vdd, temp: (10.0, 5.0, 4.0))[:-1]
    with pytest.raises(model.ModelError):
        model.RingTable(rows)


def test_shortest_period_is_found_in_either_order():
    rows = grid(lambda vdd, temp: (10.0, 5.0, 4.0))
    rows[2]["t_r2_ns"] = 2.4
    rows[6]["t_r1_ns"] = 2.6
    assert model.RingTable(rows).shortest()[0] == pytest.approx(2.4)
    rows[2]["t_r2_ns"], rows[6]["t_r1_ns"] = 2.6, 2.4
    assert model.RingTable(rows).shortest()[0] == pytest.approx(2.4)


def test_ring_ratios_of_known_periods_in_either_order():
    rows = [{"vdd": 1.20, "temp": 27.0, "t_ref_ns": 10.0, "t_r1_ns": 5.0, "t_r2_ns": 4.0},
            {"vdd": 1.08, "temp": 27.0, "t_ref_ns": 12.0, "t_r1_ns": 4.0, "t_r2_ns": 6.0}]
    assert bench.ring_ratios(rows, 1.20, 27) == (pytest.approx(2.0), pytest.approx(4.0))
    assert bench.ring_ratios(rows, 1.08, 27) == (pytest.approx(2.0), pytest.approx(4.0))
    rows[1]["t_r1_ns"], rows[1]["t_r2_ns"] = 6.0, 4.0
    assert bench.ring_ratios(rows, 1.08, 27) == (pytest.approx(2.0), pytest.approx(4.0))


def test_ring_ratios_refuse_a_missing_point_or_period():
    rows = [{"vdd": 1.20, "temp": 27.0, "t_ref_ns": 10.0, "t_r1_ns": 0.0, "t_r2_ns": 4.0}]
    with pytest.raises(model.ModelError):
        bench.ring_ratios(rows, 1.08, 27)
    with pytest.raises(model.ModelError):
        bench.ring_ratios(rows, 1.20, 0)
    with pytest.raises(model.ModelError):
        bench.ring_ratios(rows, 1.20, 27)


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.read_table(tmp_path / "none.csv")
    path = tmp_path / "table.csv"
    path.write_text("vdd,temp,t_ref_ns,t_r1_ns,t_r2_ns\n1.2,27,ten,5,4\n")
    with pytest.raises(model.ModelError):
        model.read_table(path)
    path.write_text("vdd,temp,t_ref_ns\n1.2,27,10\n")
    with pytest.raises(model.ModelError):
        model.read_table(path)


def test_table_round_trip(tmp_path):
    rows = grid(lambda vdd, temp: (10.0 + vdd, 5.0 + temp / 100, 4.0))
    model.write_table(rows, tmp_path / "table.csv", "test table")
    table = model.read_table(tmp_path / "table.csv")
    assert table.periods(1.32, 85) == pytest.approx((11.32, 5.85, 4.0))


# ----------------------------------------------------------------------------
# Counts
# ----------------------------------------------------------------------------

def test_counts_of_a_known_period_set():
    # 128 reference periods of 10 ns; R1 at 5 ns gives 256 edges, R2 at 4 ns 320
    assert model.ring_count(10.0 / 5.0, 128, 0.0) == 256
    assert model.ring_count(10.0 / 4.0, 128, 0.999) == 320
    assert model.ring_count(10.0 / 4.0, 1024, 0.5) == 2560
    assert model.ring_count(10.0 / 3.0, 128, 0.5) == 427


def test_start_phase_outside_one_period_fails():
    with pytest.raises(model.ModelError):
        model.ring_count(2.0, 128, 1.0)
    with pytest.raises(model.ModelError):
        model.ring_count(-2.0, 128, 0.5)


def test_window_counts_follow_the_periods():
    generator = random.Random(3)
    c1, c2 = model.window_counts((10.0, 5.0, 4.0), 128, generator)
    assert c1 in (256, 257) and c2 in (320, 321)
    c1, c2 = model.window_counts((10.0, 4.0, 5.0), 128, generator)
    assert c1 in (320, 321) and c2 in (256, 257)


def test_edge_count_of_known_edges():
    # edges at 1, 3, 5, ...; gate falls at 9.5: edge 11 sees it low, 13 still counts
    assert model.edge_count(1.0, 2.0, 9.5) == 7
    assert model.edge_count(1.0, 4.0, 9.5) == 5
    # an edge at the very time of the fall still sees the gate high
    assert model.edge_count(1.0, 2.0, 9.0) == 7


def test_edge_count_refuses_a_swapped_edge():
    with pytest.raises(model.ModelError):
        model.edge_count(9.5, 2.0, 1.0)
    with pytest.raises(model.ModelError):
        model.edge_count(1.0, 0.0, 9.5)


def test_logged_counts_match_a_window_of_the_whole_circuit():
    # conversion 2 of a tt run: 128 reference periods from 12132.562 ns;
    # R1 edges from 12142.024 ns, 260 counted up to 13372.750 ns
    record = {"ref": {"rise": 12132.562}, "r1": {"first": 12142.024}, "r2": {"first": 12137.286}}
    t_r1 = (13372.750 - 12142.024) / 259
    t_r2 = (13369.138 - 12137.286) / 364
    assert model.logged_counts(record, (1231.454 / 128, t_r1, t_r2), 128) == (260, 365)


def test_jitter_spreads_counts_without_moving_their_mean():
    generator = random.Random(1)
    jitter = model.Jitter(ref=0.01, r1=0.01, r2=0.01)
    counts = [model.window_counts((10.0, 5.0, 4.0), 1024, generator, jitter)[0] for _ in range(400)]
    # floor(x + U) with U uniform in [0, 1) has the mean x
    assert sum(counts) / len(counts) == pytest.approx(2048.0, abs=0.2)
    assert max(counts) - min(counts) > 2


# ----------------------------------------------------------------------------
# Worst errors and agreement
# ----------------------------------------------------------------------------

def test_worst_is_kept_in_either_order():
    first = model.Worst()
    first.take(-4.0, "a")
    first.take(3.0, "b")
    second = model.Worst()
    second.take(3.0, "b")
    second.take(-4.0, "a")
    assert (first.error_mv, first.where) == (second.error_mv, second.where) == (-4.0, "a")


def test_agreement_picks_the_largest_difference_in_either_order():
    records = [{"cal": 1, "code": 5, "number": 1}, {"cal": 0, "code": 19661, "number": 2},
               {"cal": 0, "code": 19661, "number": 3}]
    codes = [(5, 0, 0, ()), (19661 + 33, 0, 0, ()), (19661 - 82, 0, 0, ())]
    assert model.agreement_mv(records, codes) == (pytest.approx(-82 * 1000 / 16384), 3)
    codes = [(5, 0, 0, ()), (19661 - 82, 0, 0, ()), (19661 + 33, 0, 0, ())]
    assert model.agreement_mv(records, codes) == (pytest.approx(-82 * 1000 / 16384), 2)


def test_replay_needs_a_calibration_first():
    tables = arith.load_package(PACKAGE)
    record = {"cal": 0, "ref": {"rise": 0.0}, "r1": {"first": 1.0}, "r2": {"first": 1.0}}
    with pytest.raises(model.ModelError):
        model.replay(tables, [record], [(10.0, 5.0, 4.0)], 128)


def test_replay_feeds_the_stored_trim_forward():
    tables = arith.load_package(PACKAGE)
    cal = {"cal": 1, "ref": {"rise": 0.0}, "r1": {"first": 5.0}, "r2": {"first": 4.0}}
    conversion = dict(cal, cal=0)
    periods = (10.8, 5.2, 4.3)
    codes = model.replay(tables, [cal, conversion], [periods, periods], 128)
    assert codes[1][3] == arith.split_calibration(codes[0][0])
    # The same counts read 1.20 V less the trim's rounding to a 16-LSB step:
    # the raw reading plus the stored steps, within half a step of CODE_REF.
    position, steps = codes[1][3]
    raw = arith.evaluate(tables, codes[1][1], codes[1][2], 128, 0, position, 0).raw
    assert codes[1][0] == raw + (steps << arith.OFFSET_SHIFT)
    assert abs(codes[1][0] - arith.CODE_REF) <= 1 << (arith.OFFSET_SHIFT - 1)


# ----------------------------------------------------------------------------
# Conversion without quantisation
# ----------------------------------------------------------------------------

def test_ideal_conversion_follows_the_bit_exact_one():
    tables = arith.load_package(PACKAGE)
    ideal = model.ideal_tables(tables)
    c1, c2 = 2131, 2560
    # tt's node, and a quarter of the way from it to the next node
    for quarters in (0, 1):
        position = ((2 + arith.NODE_BIAS) << arith.FRACTION_BITS) + quarters
        exact = arith.evaluate(tables, c1, c2, 1024, 0, position, 0)
        volts = model.ideal_volts(ideal, position / (1 << arith.FRACTION_BITS), c1 / 1024, c2 / 1024)
        assert volts * model.LSB_PER_V == pytest.approx(exact.raw, abs=2)
    swapped = model.ideal_volts(ideal, 2 + arith.NODE_BIAS, c2 / 1024, c1 / 1024)
    assert abs(swapped - volts) > 0.05


def test_evaluate_on_a_table_of_the_typical_corner():
    rows = [dict(zip(model.COLUMNS, values)) for values in (
        (1.08, 0, 11.590000, 6.030025, 5.919625), (1.20, 0, 10.010200, 5.255500, 4.191675),
        (1.32, 0, 8.880000, 4.729650, 3.212950), (1.08, 27, 12.465350, 5.952575, 6.005900),
        (1.20, 27, 10.806650, 5.217250, 4.337200), (1.32, 27, 9.609250, 4.717825, 3.365400),
        (1.08, 85, 14.367300, 5.796925, 6.108225), (1.20, 85, 12.571850, 5.149800, 4.591525),
        (1.32, 85, 11.246750, 4.708200, 3.655275))]
    tables = arith.load_package(PACKAGE)
    errors = model.evaluate(tables, model.RingTable(rows), (1.08, 1.20, 1.32), (0, 27, 85), (27,), 1)
    # the trim's position in quarters of a node, rounded to tt's coordinate
    assert arith.rounded_coordinate(errors.trims[0][1]) == 2
    assert errors.trims[0][3] == pytest.approx(errors.trims[0][1] / (1 << arith.FRACTION_BITS), abs=0.25)
    assert 0.5 < abs(errors.fine.error_mv) < 30
    assert abs(errors.fast.error_mv) < 50
    # a table with R1 and R2 swapped is no rail monitor
    swapped = [dict(row, t_r1_ns=row["t_r2_ns"], t_r2_ns=row["t_r1_ns"]) for row in rows]
    errors = model.evaluate(tables, model.RingTable(swapped), (1.08, 1.20, 1.32), (0, 27, 85), (27,), 1)
    assert abs(errors.fine.error_mv) > 50


# ----------------------------------------------------------------------------
# Mismatch spread and model-level Monte Carlo
# ----------------------------------------------------------------------------

TYPICAL_ROWS = [dict(zip(model.COLUMNS, values)) for values in (
    (1.08, 0, 11.590000, 6.030025, 5.919625), (1.20, 0, 10.010200, 5.255500, 4.191675),
    (1.32, 0, 8.880000, 4.729650, 3.212950), (1.08, 27, 12.465350, 5.952575, 6.005900),
    (1.20, 27, 10.806650, 5.217250, 4.337200), (1.32, 27, 9.609250, 4.717825, 3.365400),
    (1.08, 85, 14.367300, 5.796925, 6.108225), (1.20, 85, 12.571850, 5.149800, 4.591525),
    (1.32, 85, 11.246750, 4.708200, 3.655275))]


def scaled(rows, factors):
    return model.RingTable([{**row, **{f"t_{ring}_ns": row[f"t_{ring}_ns"] * factor
                                       for ring, factor in zip(model.RINGS, factors)}} for row in rows])


def test_spread_of_known_samples():
    # R1 at -2, 0 and +2 %, the reference fixed, R2 at -1, 0 and +1 %
    tables = [scaled(TYPICAL_ROWS, (1.0, 1.0 + step * 0.02, 1.0 + step * 0.01)) for step in (-1, 0, 1)]
    rows = model.spread_rows("tt", tables)
    assert len(rows) == 9
    for row in rows:
        assert row["s_ref"] == pytest.approx(0.0, abs=1e-12)
        assert row["s_r1"] == pytest.approx(0.02, rel=1e-9)
        assert row["s_r2"] == pytest.approx(0.01, rel=1e-9)
        assert row["samples"] == 3


def test_spread_needs_three_samples_on_one_grid():
    with pytest.raises(model.ModelError):
        model.spread_rows("tt", [model.RingTable(TYPICAL_ROWS)] * 2)
    shifted = [dict(row, temp=row["temp"] + 1) for row in TYPICAL_ROWS]
    with pytest.raises(model.ModelError):
        model.spread_rows("tt", [model.RingTable(TYPICAL_ROWS)] * 2 + [model.RingTable(shifted)])


def test_spread_is_bilinear_and_held_at_the_grid_edge():
    rows = [{"vdd": vdd, "temp": temp, "s_ref": 0.001, "s_r1": vdd / 100 + temp / 10000, "s_r2": 0.0}
            for vdd in (1.08, 1.32) for temp in (0, 85)]
    spread = model.Spread(rows)
    assert spread.sigmas(1.20, 42.5)[1] == pytest.approx(0.012 + 0.00425)
    assert spread.sigmas(1.40, 100)[1] == pytest.approx(0.0132 + 0.0085)
    assert spread.sigmas(1.20, 42.5)[0] == pytest.approx(0.001)


def test_spread_file_round_trip_and_bad_input(tmp_path):
    tables = [scaled(TYPICAL_ROWS, (1.0 + step * 0.001, 1.0 + step * 0.02, 1.0)) for step in (-1, 0, 1)]
    path = tmp_path / "spread.csv"
    model.write_spread(model.spread_rows("ss_cold", tables), path, "two lines\nof comment")
    spread = model.read_spread(path, "ss_cold")
    assert spread.sigmas(1.20, 27)[1] == pytest.approx(0.02, rel=1e-5)
    with pytest.raises(model.ModelError):
        model.read_spread(path, "ff_hot")
    with pytest.raises(model.ModelError):
        model.read_spread(tmp_path / "missing.csv", "tt")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text(path.read_text().replace("ss_cold,1.2000,27", "ss_cold,1.2000,warm"))
    with pytest.raises(model.ModelError):
        model.read_spread(garbled, "ss_cold")
    negative = tmp_path / "negative.csv"
    lines = path.read_text().splitlines()
    lines[-1] = ",".join(lines[-1].split(",")[:-1] + ["-1e-3"])
    negative.write_text("\n".join(lines) + "\n")
    with pytest.raises(model.ModelError):
        model.read_spread(negative, "ss_cold")


def test_upper_quantile_of_known_values_in_either_order():
    values = list(range(1001))
    assert model.upper_quantile(values) == pytest.approx(998.65)
    assert model.upper_quantile(values[::-1]) == pytest.approx(998.65)
    assert model.upper_quantile([4.0, 2.0], 0.5) == pytest.approx(3.0)
    with pytest.raises(model.ModelError):
        model.upper_quantile([])
    with pytest.raises(model.ModelError):
        model.upper_quantile([1.0], 1.0)


def test_monte_carlo_grows_with_the_spread():
    tables = arith.load_package(PACKAGE)
    table = model.RingTable(TYPICAL_ROWS)
    grid = ((1.08, 1.20, 1.32), (0, 27, 85), (27,))

    def spread(share):
        return model.Spread([{"vdd": vdd, "temp": temp, "s_ref": share, "s_r1": share, "s_r2": share}
                             for vdd in (1.08, 1.32) for temp in (0, 85)])

    quiet = model.monte_carlo(tables, table, spread(0.0), 20, 3, *grid)
    loud = model.monte_carlo(tables, table, spread(0.03), 20, 3, *grid)
    assert len(quiet) == len(loud) == 20
    nominal = abs(model.evaluate(tables, table, *grid, 5).fine.error_mv)
    # without spread only the start phases differ, a few counts of the fine window
    assert max(quiet) < nominal + 5
    assert model.upper_quantile(loud) > model.upper_quantile(quiet) + 5
    with pytest.raises(model.ModelError):
        model.monte_carlo(tables, table, spread(0.01), 0, 3, *grid)


def test_mismatch_run_is_told_by_the_header(tmp_path):
    nominal = tmp_path / "nominal.spice"
    nominal.write_text(".lib /kit/cornerMOSlv.lib mos_tt\n.lib /kit/cornerRES.lib res_typ\n")
    drawn = tmp_path / "drawn.spice"
    drawn.write_text(".lib /kit/cornerMOSlv.lib mos_tt_mismatch\n.lib /kit/cornerRES.lib res_typ_mismatch\n")
    assert not bench.mismatch_run(nominal)
    assert bench.mismatch_run(drawn)
    with pytest.raises(model.ModelError):
        bench.mismatch_run(tmp_path / "missing.spice")


def write_samples(folder, digests, count=3):
    for sample in range(1, count + 1):
        model.write_table([dict(row, t_r1_ns=row["t_r1_ns"] * (1 + 0.01 * sample)) for row in TYPICAL_ROWS],
                          folder / "spec" / "model" / f"tt_sample_{sample}" / "ring_table.csv",
                          f"sample\n{model.digest_line(digests)}")


def test_spread_generator_refuses_a_short_count(tmp_path):
    import rm_spread
    write_samples(tmp_path / "runs", RING_DIGESTS)
    out = tmp_path / "spread.csv"
    assert rm_spread.main(["--out", str(out), "--samples", "4", f"tt={tmp_path / 'runs'}"]) == 2
    assert not out.exists()
    assert rm_spread.main(["--out", str(out), "--samples", "3", f"tt={tmp_path / 'runs'}"]) == 0
    assert model.read_spread(out, "tt").sigmas(1.20, 27)[1] == pytest.approx(0.01 / 1.02, rel=1e-3)


# ----------------------------------------------------------------------------
# Ring digests: a spread file belongs to the rings it was simulated on
# ----------------------------------------------------------------------------

RING_NETLIST = """* cells of a bench
* rm_ring_ref, extracted
.subckt rm_ring_ref vdd vss stop tap
X0 tap a vss vss sg13_lv_nmos w=0.5u l=1u
.ends
.subckt rm_ring_r1 vdd vss stop tap
X0 tap a vss vss sg13_lv_nmos w=1.2u l=0.13u
.ends
.subckt rm_ring_r2 vdd vss stop tap
X0 tap a vss vss sg13_hv_nmos w=1u l=0.64u
.ends
.subckt rm_header vmon vss gate vout
.ends
"""
RING_DIGESTS = {cell: format(index, "064x") for index, cell in enumerate(model.RING_CELLS)}


def test_ring_digest_of_a_known_netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(RING_NETLIST)
    digests = model.ring_digests(path)
    expected = hashlib.sha256(b".subckt rm_ring_r1 vdd vss stop tap\n"
                              b"X0 tap a vss vss sg13_lv_nmos w=1.2u l=0.13u\n.ends").hexdigest()
    assert digests["rm_ring_r1"] == expected
    # comments and spacing do not count, a device size does, and only in its ring
    path.write_text(RING_NETLIST.replace("X0 tap a vss vss sg13_lv_nmos w=1.2u", "* note\nX0  tap a vss vss "
                                         "sg13_lv_nmos   w=1.2u"))
    assert model.ring_digests(path) == digests
    path.write_text(RING_NETLIST.replace("w=1.2u", "w=0.3u"))
    changed = model.ring_digests(path)
    assert [cell for cell in model.RING_CELLS if changed[cell] != digests[cell]] == ["rm_ring_r1"]


def test_ring_digest_refuses_a_missing_or_open_ring(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(RING_NETLIST.replace("rm_ring_r2", "rm_other"))
    with pytest.raises(model.ModelError):
        model.ring_digests(path)
    path.write_text(RING_NETLIST.rsplit(".ends", 2)[0])
    with pytest.raises(model.ModelError):
        model.ring_digests(path)
    with pytest.raises(model.ModelError):
        model.ring_digests(tmp_path / "missing.spice")


def test_spread_file_records_its_rings_and_refuses_others(tmp_path):
    import rm_spread
    write_samples(tmp_path / "runs", RING_DIGESTS)
    out = tmp_path / "spread.csv"
    assert rm_spread.main(["--out", str(out), "--samples", "3", f"tt={tmp_path / 'runs'}"]) == 0
    assert model.read_digests(out) == RING_DIGESTS
    model.same_rings(out, RING_DIGESTS)
    other = dict(RING_DIGESTS, rm_ring_r2="f" * 64)
    with pytest.raises(model.StaleSpreadError, match="rm_ring_r2"):
        model.same_rings(out, other)
    # a spread file without digests, or with a garbled one, is refused
    bare = tmp_path / "bare.csv"
    bare.write_text("\n".join(line for line in out.read_text().splitlines() if "rings:" not in line) + "\n")
    with pytest.raises(model.ModelError):
        model.same_rings(bare, RING_DIGESTS)
    garbled = tmp_path / "garbled.csv"
    garbled.write_text(out.read_text().replace("rm_ring_r1=", "rm_ring_r1:"))
    with pytest.raises(model.ModelError):
        model.same_rings(garbled, RING_DIGESTS)


def test_draws_of_other_rings_give_no_figure_and_a_bad_file_stops(tmp_path):
    import rm_spread
    write_samples(tmp_path / "runs", RING_DIGESTS)
    out = tmp_path / "spread.csv"
    assert rm_spread.main(["--out", str(out), "--samples", "3", f"tt={tmp_path / 'runs'}"]) == 0
    lines, refusal = bench.draw_lines(out, RING_DIGESTS, lambda spread: [1.0, 2.0, 3.0, 10.0])
    assert refusal == "" and "mc_fine_max_mv = 10.000" in lines and "mc_draws = 4" in lines
    assert any(line.startswith("fine_err_3sigma_mv = ") for line in lines)
    lines, refusal = bench.draw_lines(out, dict(RING_DIGESTS, rm_ring_r1="d" * 64), lambda spread: [1.0])
    assert lines == [] and "rm_ring_r1" in refusal
    bare = tmp_path / "bare.csv"
    bare.write_text("\n".join(line for line in out.read_text().splitlines() if "rings:" not in line) + "\n")
    with pytest.raises(model.ModelError):
        bench.draw_lines(bare, RING_DIGESTS, lambda spread: [1.0])
    with pytest.raises(model.ModelError):
        bench.draw_lines(tmp_path / "missing.csv", RING_DIGESTS, lambda spread: [1.0])


def test_spread_generator_refuses_samples_of_other_rings(tmp_path):
    import rm_spread
    write_samples(tmp_path / "runs", RING_DIGESTS)
    odd = tmp_path / "runs" / "spec" / "model" / "tt_sample_2" / "ring_table.csv"
    odd.write_text(odd.read_text().replace(RING_DIGESTS["rm_ring_r1"], "e" * 64))
    out = tmp_path / "spread.csv"
    assert rm_spread.main(["--out", str(out), "--samples", "3", f"tt={tmp_path / 'runs'}"]) == 2
    assert not out.exists()
    odd.write_text("\n".join(line for line in odd.read_text().splitlines() if "rings:" not in line) + "\n")
    assert rm_spread.main(["--out", str(out), "--samples", "3", f"tt={tmp_path / 'runs'}"]) == 2


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------

def test_average_power_of_known_parts():
    # 100 uW for 10 us every ms, 1 nJ of logic, 200 nW idle
    assert model.average_power_w(1000.0, 100e-6, 10000.0, 1e-9, 200e-9) == pytest.approx(
        1e-6 + 1e-6 + 0.99 * 200e-9)
    with pytest.raises(model.ModelError):
        model.average_power_w(1e6, 100e-6, 10000.0, 1e-9, 200e-9)


def test_controller_energy_counts_edges():
    logic = model.Controller(flops_ref=1, flops_ring=0, flops_clk=0, energy_clock_j=1.0,
                             energy_data_j=0.0, leakage_w=0.0, fixed_cycles=0)
    assert logic.conversion_energy(128, (10.0, 5.0, 4.0), 20.0) == pytest.approx(128)
    logic = model.Controller(flops_ref=0, flops_ring=1, flops_clk=1, energy_clock_j=1.0,
                             energy_data_j=0.0, leakage_w=0.0, fixed_cycles=10)
    assert logic.conversion_energy(128, (10.0, 5.0, 4.0), 20.0) == pytest.approx(256 + 320 + 10 + 64)


# ----------------------------------------------------------------------------
# Bench inputs
# ----------------------------------------------------------------------------

SDC = """create_clock -name clk -period 20.0 [get_ports clk]
create_clock -name ref_clk -period 2.5 [get_ports ref_clk]
create_clock -name r1_clk  -period 2.4 [get_ports r1_clk]
create_clock -name r2_clk  -period 2.6 [get_ports r2_clk]
"""


def test_ring_clock_period_from_the_constraints(tmp_path):
    path = tmp_path / "ctrl.sdc"
    path.write_text(SDC)
    assert bench.ring_clock_period_ns(path) == pytest.approx(2.4)
    path.write_text(SDC.replace("2.4", "2.7"))
    assert bench.ring_clock_period_ns(path) == pytest.approx(2.5)
    path.write_text("\n".join(SDC.splitlines()[:3]))
    with pytest.raises(model.ModelError):
        bench.ring_clock_period_ns(path)
    with pytest.raises(model.ModelError):
        bench.ring_clock_period_ns(tmp_path / "none.sdc")


def test_jitter_of_a_known_stage():
    # 1 mV against 1.2 V over two stage delays of 0.5 ns: 0.833 ps an edge,
    # 20 edges in a divided period of 10 ns
    shares = bench.jitter_shares({"ref": 1e-3, "r1": 2e-3, "r2": 1e-3}, (10.0, 6.0, 4.0),
                                 {"ref": 5, "r1": 3, "r2": 3}, 1.2)
    assert shares.ref * 10.0 == pytest.approx(1e-3 / 1.2 * 1.0 * 20 ** 0.5)
    assert shares.r1 * 6.0 == pytest.approx(2e-3 / 1.2 * 1.0 * 12 ** 0.5)


LOG = """
ROW vdd=1.2 temp=27 ref_a=1.4E-08 ref_b=3.56E-08 r1_a=1.3E-08 r1_b=3.38E-08 r2_a=1.2E-08 r2_b=2.92E-08 current=-8E-05
STANDBY vdd=1.20 current=-1.5E-09
NOISE ring=ref total=6.7E-04
NOISE ring=r1 total=7.3E-04
onoise_total_n.xnoise_r1_r.nr1_body thermal noise = 3.0e-04
NOISE ring=r2 total=9.3E-04
onoise_total_n.xnoise_r1_r.nr1_body thermal noise = 0.0e+00
"""


def test_ring_log_gives_periods_current_and_noise():
    rows = ring_runs.rows_from_log(LOG, [(1.2, 27)])
    assert rows[0]["t_ref_ns"] == pytest.approx(10.8)
    assert rows[0]["t_r1_ns"] == pytest.approx(5.2)
    assert rows[0]["t_r2_ns"] == pytest.approx(4.3)
    assert rows[0]["current"] == pytest.approx(8e-5)
    assert ring_runs.standby_from_log(LOG) == pytest.approx(1.5e-9)
    totals, resistors = ring_runs.noise_from_log(LOG)
    assert totals == {"ref": 6.7e-4, "r1": 7.3e-4, "r2": 9.3e-4}
    assert resistors == {"xnoise_r1_r": 3.0e-4}


def test_ring_log_out_of_order_or_garbled_fails():
    with pytest.raises(MeasureError):
        ring_runs.rows_from_log(LOG, [(1.08, 27)])
    with pytest.raises(MeasureError):
        ring_runs.rows_from_log(LOG.replace("r1_b=3.38E-08", "r1_b="), [(1.2, 27)])
    with pytest.raises(MeasureError):
        ring_runs.noise_from_log(LOG.replace("NOISE ring=r2 total=9.3E-04", ""))
    with pytest.raises(MeasureError):
        ring_runs.noise_from_log(LOG.replace("total=6.7E-04", "total=nan"))


def test_noise_stage_is_taken_from_the_ring_netlists():
    nmos, pmos, resistor, output, gate, stages = ring_runs.stage_devices("r1")
    assert stages == 3 and resistor is not None and resistor[1] == output
    assert len(nmos) == len(pmos) == 1
    assert ring_runs.stage_devices("ref")[-1] == 5
    lines = ring_runs.noise_stage_lines("r1")
    assert any(line.startswith("xnoise_r1_r r1_out r1_node 0 rppd") for line in lines)


PARALLEL_RING = """.subckt rm_ring_r2 vdd vss stop tap
xn1  n1  tap vss vss sg13_hv_nmos w=1.00u l=0.64u
xn1b n1  tap vss vss sg13_hv_nmos w=1.00u l=0.64u
xp1  n1  tap vdd vdd sg13_hv_pmos w=2.00u l=0.46u
xp1b n1  tap vdd vdd sg13_hv_pmos w=2.00u l=0.46u
xp1c n1  tap vdd vdd sg13_hv_pmos w=2.00u l=0.46u
xn2  n2  n1  vss vss sg13_hv_nmos w=1.00u l=0.64u
xp2  n2  n1  vdd vdd sg13_hv_pmos w=2.00u l=0.46u
xn3  tap n2  vss vss sg13_hv_nmos w=1.00u l=0.64u
xp3  tap n2  vdd vdd sg13_hv_pmos w=2.00u l=0.46u
.ends
"""


def test_noise_stage_holds_every_parallel_gate(tmp_path):
    (tmp_path / "rm_ring_r2.spice").write_text(PARALLEL_RING)
    nmos, pmos, resistor, output, gate, stages = ring_runs.stage_devices("r2", tmp_path)
    assert (len(nmos), len(pmos), resistor, output, gate, stages) == (2, 3, None, "n1", "tap", 3)
    lines = ring_runs.noise_stage_lines("r2", tmp_path)
    noise = [line for line in lines if line.startswith("xnoise_r2_")]
    load = [line for line in lines if line.startswith("xload_r2_")]
    assert len(noise) == len(load) == 5
    assert "xnoise_r2_p1c r2_node r2_node vstage vstage sg13_hv_pmos w=2.00u l=0.46u" in noise
    assert "xload_r2_n1b r2_load r2_node 0 0 sg13_hv_nmos w=1.00u l=0.64u" in load
    # a parallel gate on another output is refused
    (tmp_path / "rm_ring_r2.spice").write_text(PARALLEL_RING.replace("xp1c n1  tap", "xp1c n2  tap"))
    with pytest.raises(ring_runs.RunError):
        ring_runs.stage_devices("r2", tmp_path)


WINDOWS = ("conversion 1 start 400.189 end 9509.999 cal 1 range 1 proc 2 offset 0 "
           "ref 638.932 2023.953 649.757 2023.953 r1 646.940 2029.976 652.180 2029.976 "
           "r2 644.784 2032.018 649.130 2032.018 c1 264 c2 319 code 12229\n")


def test_window_log_is_read():
    record = wc.parse_windows(WINDOWS, 1)[0]
    assert record["cal"] == 1 and record["c1"] == 264 and record["code"] == 12229
    assert record["ref"]["rise"] == pytest.approx(638.932)
    assert record["r2"]["first"] == pytest.approx(649.130)


def test_window_log_garbled_short_or_missing_edge_fails():
    with pytest.raises(wc.MeasureError):
        wc.parse_windows(WINDOWS.replace("c2 319", "c2 x"), 1)
    with pytest.raises(wc.MeasureError):
        wc.parse_windows(WINDOWS, 4)
    with pytest.raises(wc.MeasureError):
        wc.parse_windows(WINDOWS.replace("652.180", "-1.000"), 1)
