# Held-out points, verdict and comparison tests

import math
from types import SimpleNamespace

import numpy as np
import pytest

from ugrafit import characterize, logic
from ugrafit.characterize import HELDOUT, LIMIT_B, compare, heldout_points, heldout_verdict
from ugrafit.errors import TableError
from ugrafit.liberty import TimingGroup

# Known misses, gaps in ugrafit/characterize.py that these tests expose
KNOWN_MISSES = (
    "test_points_refuse_an_index_not_increasing",
    "test_compare_refuses_states_at_different_points",
)

KIT_SLEWS = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
KIT_LOADS = [0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04]
REFINED_LOADS = [0.36, 0.72, 1.08, 1.44, 2.88, 5.76, 11.52, 17.28, 23.04]
WIDE_LOADS = [0.36, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64]
TABLES = [(KIT_SLEWS, KIT_LOADS), (KIT_SLEWS, REFINED_LOADS), (KIT_SLEWS, WIDE_LOADS), ([5.0, 20.0, 80.0], [0.36, 1.44, 5.76])]
SEEDS = range(1, 21)
KEYS = ("NAND3xp33_ASAP7_75t_R/ss/A", "INVx8_ASAP7_75t_R/ff/A")
ROUNDING = 1e-4


def centres(index):
    return [(a + b) / 2 for a, b in zip(index, index[1:])]


def near(value, values, tolerance=ROUNDING):
    return any(abs(value - x) <= tolerance for x in values)


def on_grid(value, index):
    return any(abs(value / x - 1) <= 1e-3 for x in index)


def all_points():
    for index_1, index_2 in TABLES:
        for seed in SEEDS:
            for key in KEYS:
                yield index_1, index_2, seed, key, heldout_points(index_1, index_2, seed, key)


# Held-out points

def test_six_points():
    assert HELDOUT == 6
    for _, _, seed, key, points in all_points():
        assert len(points) == 6, (seed, key, points)


def test_exactly_two_at_cell_centres():
    for index_1, index_2, seed, key, points in all_points():
        found = [p for p in points if near(p[0], centres(index_1)) and near(p[1], centres(index_2))]
        assert len(found) == 2, (seed, key, points)
        assert found[0] != found[1]
    print(f"\nfirst table, seed 1: {heldout_points(KIT_SLEWS, KIT_LOADS, 1, KEYS[0])}")


def test_one_in_the_last_interval_of_each_axis():
    for index_1, index_2, seed, key, points in all_points():
        rest = [p for p in points if not (near(p[0], centres(index_1)) and near(p[1], centres(index_2)))]
        slew_last = [n for n, p in enumerate(rest) if index_1[-2] < p[0] < index_1[-1]]
        load_last = [n for n, p in enumerate(rest) if index_2[-2] < p[1] < index_2[-1]]
        assert any(a != b for a in slew_last for b in load_last), (seed, key, points)


def test_one_in_the_first_interval_of_both_axes():
    for index_1, index_2, seed, key, points in all_points():
        first = [p for p in points if index_1[0] < p[0] < index_1[1] and index_2[0] < p[1] < index_2[1]
                 and not (near(p[0], centres(index_1)) and near(p[1], centres(index_2)))]
        assert first, (seed, key, points)


def test_no_point_on_a_grid_line():
    for index_1, index_2, seed, key, points in all_points():
        for slew, load in points:
            assert not on_grid(slew, index_1), (seed, key, slew)
            assert not on_grid(load, index_2), (seed, key, load)


def test_every_point_inside_the_domain():
    for index_1, index_2, seed, key, points in all_points():
        for slew, load in points:
            assert index_1[0] < slew < index_1[-1], (seed, key, slew)
            assert index_2[0] < load < index_2[-1], (seed, key, load)


def test_same_seed_and_key_repeat():
    for index_1, index_2, seed, key, points in all_points():
        assert heldout_points(index_1, index_2, seed, key) == points


def test_another_seed_or_key_gives_other_points():
    first = heldout_points(KIT_SLEWS, KIT_LOADS, 1, KEYS[0])
    assert heldout_points(KIT_SLEWS, KIT_LOADS, 2, KEYS[0]) != first
    assert heldout_points(KIT_SLEWS, KIT_LOADS, 1, KEYS[1]) != first
    drawn = {tuple(heldout_points(KIT_SLEWS, KIT_LOADS, seed, KEYS[0])[2:]) for seed in SEEDS}
    assert len(drawn) == len(SEEDS)


def test_points_refuse_a_table_of_one_cell():
    with pytest.raises(ValueError):
        heldout_points([5.0, 320.0], [0.36, 23.04], 1, KEYS[0])


def test_points_refuse_an_index_of_one_point():
    with pytest.raises((TableError, ValueError)):
        heldout_points([5.0], KIT_LOADS, 1, KEYS[0])


@pytest.mark.parametrize("index_1", [[10.0, 5.0, 20.0], [5.0, 10.0, 10.0, 20.0]], ids=["descending", "repeated"])
def test_points_refuse_an_index_not_increasing(index_1):
    with pytest.raises((TableError, ValueError)):
        print(f"\n{index_1}: {heldout_points(index_1, KIT_LOADS, 1, KEYS[0])}")


# Verdict

def row(model_error, table_error, name="A->Y"):
    return {"cell": "INVx8_ASAP7_75t_R", "arc": name, "figure": "cell_rise", "model_error_b": model_error, "table_error_b": table_error}


def misses(rows):
    error, _ = heldout_verdict(rows)
    return error > LIMIT_B


def test_limit_is_the_bound():
    assert LIMIT_B == 1.0


def test_just_past_the_limit_misses():
    assert misses([row(0.2, 1.001)])
    assert misses([row(1.001, 0.2)])


def test_just_inside_the_limit_passes():
    assert not misses([row(0.2, 0.999)])
    assert not misses([row(0.999, 0.2)])
    assert not misses([row(1.0, 1.0)])


def test_worst_first_or_last_in_the_model_column():
    rows = [row(0.9, 0.1, "first"), row(0.2, 0.3, "middle"), row(0.1, 0.4, "last")]
    assert heldout_verdict(rows) == (0.9, rows[0])
    rows = [row(0.1, 0.4, "first"), row(0.2, 0.3, "middle"), row(0.9, 0.1, "last")]
    assert heldout_verdict(rows) == (0.9, rows[2])


def test_worst_first_or_last_in_the_table_column():
    rows = [row(0.1, 0.8, "first"), row(0.5, 0.2, "middle"), row(0.3, 0.6, "last")]
    assert heldout_verdict(rows) == (0.8, rows[0])
    rows = [row(0.3, 0.6, "first"), row(0.5, 0.2, "middle"), row(0.1, 0.8, "last")]
    assert heldout_verdict(rows) == (0.8, rows[2])


def test_worst_of_the_two_columns_in_one_row():
    assert heldout_verdict([row(0.3, 0.7)])[0] == 0.7
    assert heldout_verdict([row(0.7, 0.3)])[0] == 0.7


def test_no_rows_raise():
    with pytest.raises(TableError, match="no held-out rows"):
        heldout_verdict([])


@pytest.mark.parametrize("name", ["model_error_b", "table_error_b"])
@pytest.mark.parametrize("value", [None, math.nan, math.inf, "0.5"])
def test_garbled_error_raises(name, value):
    rows = [row(0.1, 0.1), {**row(0.2, 0.2), name: value}]
    with pytest.raises(TableError, match=name):
        heldout_verdict(rows)


@pytest.mark.parametrize("name", ["model_error_b", "table_error_b"])
def test_missing_error_raises(name):
    broken = row(0.2, 0.2)
    del broken[name]
    with pytest.raises(TableError, match=name):
        heldout_verdict([row(0.1, 0.1), broken])


# Comparison with fake fits and a fake view

SLEWS = [5.0, 20.0, 80.0]
LOADS = [0.36, 1.44, 5.76]
HELD = [(11.0, 0.9), (61.0, 4.1), (70.0, 1.0)]
FIGURES = characterize.FIGURES
NAMES = characterize.TABLE_NAMES


def bilinear(index_1, index_2, values, x, y):
    """OpenSTA's bilinear formula, written out here."""
    i = max(k for k in range(len(index_1) - 1) if index_1[k] <= x)
    j = max(k for k in range(len(index_2) - 1) if index_2[k] <= y)
    tx = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    ty = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - tx) * (1 - ty) * values[i][j] + tx * (1 - ty) * values[i + 1][j]
            + (1 - tx) * ty * values[i][j + 1] + tx * ty * values[i + 1][j + 1])


def table(offset):
    """A 3 by 3 table whose corners all differ."""
    return np.array([[10.0, 14.0, 31.0], [12.5, 17.0, 36.0], [19.0, 25.5, 47.0]]) + offset


def linear(base, slope_slew, slope_load):
    return lambda slew, load: base + slope_slew * np.asarray(slew, float) + slope_load * np.asarray(load, float)


def state(name, level, direct_offset, model_slope):
    """One side state with its spec, its fits and its direct runs at the held-out points."""
    levels = (("B", level),)
    spec = SimpleNamespace(key=f"XOR2xp5_ASAP7_75t_R/tt/A/{name}", levels=levels, state=name)
    fits = {figure: linear(20.0 + 3 * number, 0.1, model_slope + number) for number, figure in enumerate(FIGURES)}
    rows = []
    for slew, load in HELD:
        values = {figure: 25.0 + 3 * number + direct_offset + 0.1 * slew + 2 * load for number, figure in enumerate(FIGURES)}
        rows.append({"slew": slew, "load": load, "delay": {edge: values["delay", edge] for edge in ("rise", "fall")},
                     "transition": {edge: values["transition", edge] for edge in ("rise", "fall")}})
    return spec, fits, rows


# Side state B0 has the larger direct value and B1 the larger model
STATES = [state("B0", 0, 4.0, 1.0), state("B1", 1, 0.0, 3.0)]


def timing_groups(states):
    groups = [TimingGroup("A", "non_unate", {NAMES[figure]: table(number) for number, figure in enumerate(FIGURES)})]
    for count, (spec, _, _) in enumerate(states):
        tables = {NAMES[figure]: table(10.0 * (count + 1) + number) for number, figure in enumerate(FIGURES)}
        groups.append(TimingGroup("A", "non_unate", tables, logic.when_text(spec.levels), logic.sdf_cond_text(spec.levels)))
    return groups


def run_compare(states):
    setup = SimpleNamespace(cell=SimpleNamespace(name="XOR2xp5_ASAP7_75t_R"), corner=SimpleNamespace(name="tt"))
    arc = SimpleNamespace(input="A", output="Y")
    group = characterize.ArcGroup(arc, [spec for spec, _, _ in states], [fits for _, fits, _ in states])
    view = SimpleNamespace(outputs=[SimpleNamespace(timing=timing_groups(states))])
    heldout = {spec.key: rows for spec, _, rows in states}
    return compare(setup, [group], heldout, SLEWS, LOADS, view), view


def check_unconditional(rows, view):
    unconditional = view.outputs[0].timing[0].tables
    worst = [r for r in rows if r["state"] == "worst"]
    assert len(worst) == len(HELD) * len(FIGURES)
    for r in worst:
        slew, load = r["slew_ps"], r["load_ff"]
        number = [NAMES[figure] for figure in FIGURES].index(r["figure"])
        figure = FIGURES[number]
        direct = 25.0 + 3 * number + 4.0 + 0.1 * slew + 2 * load
        predicted = 20.0 + 3 * number + 0.1 * slew + (3.0 + number) * load
        table_value = bilinear(SLEWS, LOADS, unconditional[r["figure"]], slew, load)
        assert r["direct_ps"] == pytest.approx(direct, abs=1e-4), figure
        assert r["model_ps"] == pytest.approx(predicted, abs=1e-4), figure
        assert r["table_ps"] == pytest.approx(table_value, abs=1e-4), figure
        bound = max(0.05 * abs(direct), 2.0)
        assert r["model_error_b"] == pytest.approx(abs(predicted - direct) / bound, abs=1e-4)
        assert r["table_error_b"] == pytest.approx(abs(table_value - direct) / bound, abs=1e-4)


def test_states_differ_where_compare_picks():
    (_, fits_0, rows_0), (_, fits_1, rows_1) = STATES
    for slew, load in HELD:
        for number, figure in enumerate(FIGURES):
            assert fits_1[figure](slew, load) > fits_0[figure](slew, load)
    for r0, r1 in zip(rows_0, rows_1):
        assert r0["delay"]["rise"] > r1["delay"]["rise"]


def test_unconditional_row_takes_the_larger_of_each_in_either_order():
    for order in (STATES, STATES[::-1]):
        rows, view = run_compare(order)
        print(f"\norder {[spec.state for spec, _, _ in order]}: {len(rows)} rows, first worst row "
              f"{next(r for r in rows if r['state'] == 'worst')}")
        check_unconditional(rows, view)


def test_conditional_rows_use_their_own_state_and_table():
    rows, view = run_compare(STATES)
    for count, (spec, fits, direct_rows) in enumerate(STATES):
        tables = view.outputs[0].timing[count + 1].tables
        mine = [r for r in rows if r["state"] == spec.state]
        assert len(mine) == len(HELD) * len(FIGURES)
        for r in mine:
            figure = FIGURES[[NAMES[f] for f in FIGURES].index(r["figure"])]
            at = HELD.index((r["slew_ps"], r["load_ff"]))
            kind, edge = figure
            assert r["direct_ps"] == pytest.approx(direct_rows[at][kind][edge], abs=1e-4)
            assert r["model_ps"] == pytest.approx(float(fits[figure](r["slew_ps"], r["load_ff"])), abs=1e-4)
            assert r["table_ps"] == pytest.approx(bilinear(SLEWS, LOADS, tables[r["figure"]], r["slew_ps"], r["load_ff"]), abs=1e-4)


def test_single_state_arc_has_one_row_per_point_and_figure():
    spec, fits, direct_rows = STATES[0]
    rows, view = run_compare([STATES[0]])
    assert len(rows) == len(HELD) * len(FIGURES)
    assert {r["state"] for r in rows} == {"B0"}
    unconditional = view.outputs[0].timing[0].tables
    for r in rows:
        assert r["table_ps"] == pytest.approx(bilinear(SLEWS, LOADS, unconditional[r["figure"]], r["slew_ps"], r["load_ff"]), abs=1e-4)


def test_compare_rows_feed_the_verdict():
    rows, _ = run_compare(STATES)
    error, worst = heldout_verdict(rows)
    assert error == max(max(r["model_error_b"], r["table_error_b"]) for r in rows)
    print(f"\nworst {error:.3f} B at {worst['state']} {worst['figure']} ({worst['slew_ps']} ps, {worst['load_ff']} fF)")


def test_compare_refuses_a_missing_state():
    setup = SimpleNamespace(cell=SimpleNamespace(name="XOR2xp5_ASAP7_75t_R"), corner=SimpleNamespace(name="tt"))
    group = characterize.ArcGroup(SimpleNamespace(input="A", output="Y"), [s for s, _, _ in STATES], [f for _, f, _ in STATES])
    view = SimpleNamespace(outputs=[SimpleNamespace(timing=timing_groups(STATES))])
    with pytest.raises(KeyError):
        compare(setup, [group], {STATES[0][0].key: STATES[0][2]}, SLEWS, LOADS, view)


def test_compare_refuses_states_at_different_points():
    moved = [dict(r, slew=r["slew"] * 1.5) for r in STATES[1][2]]
    states = [STATES[0], (STATES[1][0], STATES[1][1], moved)]
    with pytest.raises((TableError, ValueError)):
        run_compare(states)
