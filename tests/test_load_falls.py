# Load fall check tests

import csv
import json
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from ugrafit import liberty, load_falls, model
from ugrafit.characterize import CANDIDATE, SHARES
from ugrafit.errors import FitError, TableError

CASES = Path(__file__).parent / "cases" / "load_falls"

SLEWS = [1.0, 20.0, 160.0, 320.0]
LOADS = [0.2, 0.895, 5.76, 23.04]
RISING = np.add.outer(np.array(SLEWS) * 0.2, np.array(LOADS) * 1.5) + 5.0
CELL = "INVx8_ASAP7_75t_SL"


def spec(pin="A", levels=()):
    state = "".join(f"{name}{level}" for name, level in levels) or "-"
    return SimpleNamespace(key=f"{CELL}/ss/{pin}/{state}", state=state, levels=levels)


def setup_of():
    return SimpleNamespace(cell=SimpleNamespace(name=CELL), corner=SimpleNamespace(name="ss"))


def group_of(specs, pin="A"):
    return SimpleNamespace(arc=SimpleNamespace(input=pin, output="Y"), specs=specs)


def view_of(timing):
    return liberty.CellView(CELL, 1.0, [], [liberty.OutputPin("Y", "!A", LOADS[-1], timing)], SLEWS, LOADS)


def tables_with(**changed):
    found = {name: RISING.copy() for name in load_falls.FIGURE_OF}
    for name, entries in changed.items():
        for (i, j), value in entries.items():
            found[name][i, j] = value
    return found


def rows_of(values, slew=320.0, loads=(0.2, 0.895), figure=("transition", "rise")):
    """Direct runs at one slew and two loads, the figure given its values and every other figure rising."""
    rows = []
    for load, value in zip(loads, values):
        row = {kind: {"rise": 10.0 + load, "fall": 10.0 + load} for kind in ("delay", "transition")}
        row[figure[0]][figure[1]] = value
        rows.append({"slew": slew, "load": load, **row})
    return rows


def checked(view, groups, direct):
    """Run the check with a stand-in for the worker pool that answers from the given direct runs."""
    asked = []

    def run(jobs):
        for one, points, _ in jobs:
            asked.append((one.key, points))
            entry = direct.get(one.key, {"key": one.key, "rows": [], "failure": "no runs in this test"})
            yield {"key": one.key, "rows": [row for row in entry["rows"] if (row["slew"], row["load"]) in points],
                   "failure": entry["failure"], "runs": len(points)}

    outcome, transients = load_falls.check([(setup_of(), groups, view)], run, {}, log=print)
    assert transients == {key: len(points) for key, points in asked}
    return outcome[CELL, "ss"], asked


def single(tables):
    one = spec()
    return view_of([liberty.TimingGroup("A", "negative_unate", tables)]), [group_of([one])], one


# Falls in a table

def test_rising_table_has_no_fall():
    assert load_falls.table_falls(SLEWS, LOADS, RISING) == []


def test_fall_in_the_first_interval():
    values = RISING.copy()
    values[3, 1] = values[3, 0] - 1.41
    assert load_falls.table_falls(SLEWS, LOADS, values) == [(3, 0)]


def test_fall_in_the_last_interval():
    values = RISING.copy()
    values[0, 3] = values[0, 2] - 0.5
    assert load_falls.table_falls(SLEWS, LOADS, values) == [(0, 2)]


def test_fall_in_the_sixth_digit_is_found():
    values = RISING.copy()
    values[2, 2] = 61.0338
    values[2, 3] = 61.0337
    assert load_falls.table_falls(SLEWS, LOADS, values) == [(2, 2)]


def test_values_equal_as_written_are_no_fall():
    values = RISING.copy()
    values[2, 2] = 61.03380
    values[2, 3] = 61.033798
    assert liberty.format_number(values[2, 3]) == liberty.format_number(values[2, 2])
    assert load_falls.table_falls(SLEWS, LOADS, values) == []


def test_fall_along_the_slew_axis_is_not_a_load_fall():
    values = RISING.copy()
    values[1, :] = values[0, :] - 1.0
    assert load_falls.table_falls(SLEWS, LOADS, values) == []


@pytest.mark.parametrize("values, index_2", [
    (np.where(np.eye(4, dtype=bool), np.nan, RISING), LOADS),
    (RISING[:, :3], LOADS),
    ([["a"] * 4] * 4, LOADS),
    (RISING, [0.2, 5.76, 0.895, 23.04]),
    (RISING, [0.2]),
    (None, LOADS),
], ids=["nan", "short row", "text", "index not increasing", "one load", "missing"])
def test_garbled_table_fails(values, index_2):
    with pytest.raises(TableError):
        load_falls.table_falls(SLEWS, index_2, values)


# Falls judged on direct runs

def test_fall_that_direct_runs_confirm_is_allowed():
    view, groups, one = single(tables_with(rise_transition={(3, 0): 62.4426, (3, 1): 61.0338}))
    (rows, failure), asked = checked(view, groups, {one.key: {"rows": rows_of([62.051, 61.029]), "failure": ""}})
    assert failure == ""
    assert asked == [(one.key, [(320.0, 0.2), (320.0, 0.895)])]
    assert len(rows) == 1
    assert rows[0]["verdict"] == "allowed"
    assert (rows[0]["table_low_ps"], rows[0]["table_high_ps"]) == (62.4426, 61.0338)
    assert (rows[0]["direct_low_ps"], rows[0]["direct_high_ps"]) == (62.051, 61.029)


@pytest.mark.parametrize("direct, verdict", [([59.50, 59.40], "allowed"), ([59.40, 59.30], "failed"),
                                             ([62.40, 58.15], "allowed"), ([62.40, 58.05], "failed")])
def test_confirmed_fall_must_lie_within_the_bound_of_its_runs(direct, verdict):
    # The bound is 5% of the direct value: 62.4426 ps is 2.9426 ps above 59.50 (bound 2.975) and 3.0426 above 59.40
    # (bound 2.97), and 61.0338 ps is 2.8838 above 58.15 (bound 2.9075) and 2.9838 above 58.05 (bound 2.9025)
    view, groups, one = single(tables_with(rise_transition={(3, 0): 62.4426, (3, 1): 61.0338}))
    (rows, failure), _ = checked(view, groups, {one.key: {"rows": rows_of(direct), "failure": ""}})
    print(f"direct {direct}: {rows[0]['verdict']} {failure}")
    assert rows[0]["verdict"] == verdict
    assert bool(failure) == (verdict == "failed")


def test_fall_that_direct_runs_contradict_fails():
    view, groups, one = single(tables_with(rise_transition={(3, 0): 62.4426, (3, 1): 61.0338}))
    (rows, failure), _ = checked(view, groups, {one.key: {"rows": rows_of([62.438, 62.722]), "failure": ""}})
    print(failure)
    assert rows[0]["verdict"] == "failed"
    assert failure.startswith("load fall: rise_transition of A->Y, state -, falls from 62.4426 to 61.0338 ps between 0.2 and 0.895 fF at 320 ps")
    assert "62.44 and 62.72" in failure


def test_equal_direct_values_fail():
    view, groups, one = single(tables_with(rise_transition={(3, 0): 62.4426, (3, 1): 61.0338}))
    (rows, failure), _ = checked(view, groups, {one.key: {"rows": rows_of([62.438, 62.438]), "failure": ""}})
    assert rows[0]["verdict"] == "failed" and failure


def test_fall_in_the_last_interval_is_run_at_its_loads():
    view, groups, one = single(tables_with(cell_fall={(0, 3): RISING[0, 2] - 0.3}))
    direct = {one.key: {"rows": rows_of([13.9, 13.6], slew=1.0, loads=(5.76, 23.04), figure=("delay", "fall")), "failure": ""}}
    (rows, failure), asked = checked(view, groups, direct)
    assert asked == [(one.key, [(1.0, 5.76), (1.0, 23.04)])]
    assert failure == "" and rows[0]["verdict"] == "allowed" and rows[0]["table"] == "cell_fall"


def test_table_without_a_fall_runs_nothing():
    view, groups, _ = single(tables_with())
    (rows, failure), asked = checked(view, groups, {})
    assert (rows, failure, asked) == ([], "", [])


def test_every_fall_is_counted_in_the_reason():
    view, groups, one = single(tables_with(rise_transition={(3, 1): RISING[3, 0] - 1.0}, fall_transition={(3, 1): RISING[3, 0] - 1.0}))
    direct = {one.key: {"rows": rows_of([1.0, 2.0]), "failure": ""}}
    (rows, failure), _ = checked(view, groups, direct)
    assert [row["verdict"] for row in rows] == ["failed", "failed"]
    assert failure.endswith("(and 1 more)")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)], ids=["falling state first", "falling state last"])
def test_unconditional_table_takes_the_worst_state(order):
    states = [spec(levels=(("B", 0),)), spec(levels=(("B", 1),))]
    falling = {"rows": rows_of([30.0, 29.0]), "failure": ""}
    rising = {"rows": rows_of([40.0, 41.0]), "failure": ""}
    answers = [falling, rising]
    direct = {states[at].key: answers[number] for number, at in enumerate(order)}
    view = view_of([liberty.TimingGroup("A", "negative_unate", tables_with(rise_transition={(3, 1): RISING[3, 0] - 1.0}))])
    (rows, failure), _ = checked(view, [group_of(states)], direct)
    assert rows[0]["state"] == "worst"
    assert (rows[0]["direct_low_ps"], rows[0]["direct_high_ps"]) == (40.0, 41.0)
    assert rows[0]["verdict"] == "failed" and failure


def test_conditional_table_takes_its_own_state():
    states = [spec(levels=(("B", 0),)), spec(levels=(("B", 1),))]
    direct = {states[0].key: {"rows": rows_of([69.0, 68.5]), "failure": ""}, states[1].key: {"rows": rows_of([40.0, 41.0]), "failure": ""}}
    falling = tables_with(rise_transition={(3, 1): RISING[3, 0] - 1.0})
    view = view_of([liberty.TimingGroup("A", "negative_unate", tables_with()),
                    liberty.TimingGroup("A", "negative_unate", falling, "(!B)", "B == 1'b0"),
                    liberty.TimingGroup("A", "negative_unate", tables_with(), "(B)", "B == 1'b1")])
    (rows, failure), asked = checked(view, [group_of(states)], direct)
    assert asked == [(states[0].key, [(320.0, 0.2), (320.0, 0.895)])]
    assert rows[0]["state"] == "B0" and rows[0]["verdict"] == "allowed" and failure == ""


# Falls that cannot be judged

def test_failed_direct_run_fails():
    view, groups, one = single(tables_with(rise_transition={(3, 1): RISING[3, 0] - 1.0}))
    (rows, failure), _ = checked(view, groups, {one.key: {"rows": [], "failure": "no crossing"}})
    assert rows == [] and failure.startswith("load fall check failed") and "no crossing" in failure


def test_missing_direct_point_fails():
    view, groups, one = single(tables_with(rise_transition={(3, 1): RISING[3, 0] - 1.0}))
    (rows, failure), _ = checked(view, groups, {one.key: {"rows": rows_of([30.0, 29.0])[:1], "failure": ""}})
    assert rows == [] and failure.startswith("load fall check failed")


def test_direct_run_without_the_figure_fails():
    view, groups, one = single(tables_with(rise_transition={(3, 1): RISING[3, 0] - 1.0}))
    broken = rows_of([30.0, 29.0])
    broken[1]["transition"]["rise"] = float("nan")
    (rows, failure), _ = checked(view, groups, {one.key: {"rows": broken, "failure": ""}})
    assert rows == [] and failure.startswith("load fall check failed")


def test_garbled_view_fails():
    tables = tables_with()
    tables["rise_transition"] = RISING[:, :2]
    view, groups, _ = single(tables)
    (rows, failure), asked = checked(view, groups, {})
    assert failure.startswith("load fall check failed") and asked == []


def test_view_missing_a_table_fails():
    tables = tables_with()
    del tables["cell_rise"]
    view, groups, _ = single(tables)
    (_, failure), _ = checked(view, groups, {})
    assert failure.startswith("load fall check failed") and "cell_rise" in failure


def test_timing_group_of_no_arc_fails():
    view, _, one = single(tables_with())
    (_, failure), _ = checked(view, [group_of([one], pin="B")], {})
    assert failure.startswith("load fall check failed")


# Report

def test_report_holds_one_row_per_fall(tmp_path):
    view, groups, one = single(tables_with(rise_transition={(3, 1): RISING[3, 0] - 1.0}))
    (rows, _), _ = checked(view, groups, {one.key: {"rows": rows_of([69.0, 68.5]), "failure": ""}})
    path = tmp_path / "reports" / "load_falls.csv"
    load_falls.write_report(path, rows)
    with path.open() as handle:
        written = list(csv.DictReader(handle))
    assert [row["verdict"] for row in written] == ["allowed"]
    assert written[0]["cell"] == CELL and written[0]["slew_ps"] == "320.0"


def test_report_without_falls_keeps_its_header(tmp_path):
    path = tmp_path / "load_falls.csv"
    load_falls.write_report(path, [])
    assert path.read_text().strip() == ",".join(load_falls.COLUMNS)


# Slew surfaces at slow inputs into light loads

def load_case(name):
    path = CASES / f"{name}.json"
    if not path.is_file():
        raise AssertionError(f"{path} is missing; run tests/cases/load_falls/make_case.py")
    return json.loads(path.read_text())


def refit(case, shifted=True):
    """Fit every corner of a case as characterisation does, a mapped corner on its prior's fits."""
    fitted = {}
    for name, corner in case["corners"].items():
        points = corner["fit_points"]
        slews, loads = [point["slew"] for point in points], [point["load"] for point in points]
        domain = model.Domain(corner["index_1"][0], corner["index_1"][-1], corner["index_2"][0], corner["index_2"][-1])
        fits = {}
        for kind in ("delay", "transition"):
            for edge in ("rise", "fall"):
                values = [point[kind][edge] for point in points]
                if corner["mapped_from"]:
                    prior = fitted[corner["mapped_from"].split("/")[1]][kind, edge]
                    fits[kind, edge] = model.fit_mapped(prior, kind, domain, slews, loads, values)
                else:
                    fits[kind, edge] = model.fit(CANDIDATE.form(kind), kind, domain, slews, loads, values)
                    if not shifted:
                        fits[kind, edge].load_shift = 0.0
        fitted[name] = fits
    return fitted


def lines(corner):
    """{slew: [(load, direct row)]} of a corner's direct runs, lightest load first."""
    found = {}
    for row in corner["direct"]:
        found.setdefault(row["slew"], []).append((row["load"], row))
    return {slew: sorted(rows, key=lambda pair: pair[0]) for slew, rows in found.items()}


def test_invx8_sl_slew_rises_where_direct_runs_rise():
    case = load_case("INVx8_ASAP7_75t_SL")
    fitted = refit(case)
    for name, corner in case["corners"].items():
        for slew, rows in lines(corner).items():
            loads = np.array([load for load, _ in rows])
            for edge in ("rise", "fall"):
                fit = fitted[name]["transition", edge]
                values = fit(np.full_like(loads, slew), loads)
                direct = np.array([row["transition"][edge] for _, row in rows])
                error = np.abs(values - direct) / model.allowed(direct)
                print(f"{name} {edge} at {slew:g} ps: model {np.round(values, 3).tolist()}, direct {direct.tolist()}, "
                      f"worst {error.max():.3f} B")
                assert error.max() <= SHARES["model"]
                for k in range(len(loads) - 1):
                    if direct[k + 1] >= direct[k]:
                        assert values[k + 1] >= values[k], (name, edge, slew, loads[k], loads[k + 1])


def test_invx8_sl_ss_at_320_ps_between_the_first_loads():
    case = load_case("INVx8_ASAP7_75t_SL")
    fit = refit(case)["ss"]["transition", "rise"]
    rows = dict(lines(case["corners"]["ss"])[320.0])
    low, high = float(fit(320.0, 0.2)), float(fit(320.0, 0.895))
    direct = rows[0.895]["transition"]["rise"]
    print(f"ss rise transition at 320 ps: {low:.3f} ps at 0.2 fF, {high:.3f} ps at 0.895 fF, direct {direct} ps")
    assert high >= low
    assert abs(high - direct) <= SHARES["model"] * float(model.allowed(direct))


def test_case_holds_the_fall_of_the_correction_in_log_load():
    case = load_case("INVx8_ASAP7_75t_SL")
    fit = refit({"corners": {"tt": case["corners"]["tt"]}}, shifted=False)["tt"]["transition", "rise"]
    low, high = float(fit(320.0, 0.2)), float(fit(320.0, 0.895))
    print(f"tt rise transition in log load at 320 ps: {low:.3f} ps at 0.2 fF, {high:.3f} ps at 0.895 fF")
    assert high < low


def test_map_that_falls_along_the_load_is_refused():
    case = load_case("OAI21xp5_ASAP7_75t_SL")
    rows = dict(lines(case["corners"]["ff"])[320.0])
    print(f"ff fall transition at 320 ps, direct: {rows[0.2]['transition']['fall']} ps at 0.2 fF, "
          f"{rows[0.36]['transition']['fall']} ps at 0.36 fF")
    assert rows[0.36]["transition"]["fall"] > rows[0.2]["transition"]["fall"]
    with pytest.raises(FitError, match="falls by"):
        refit(case)


def surface(*dips):
    """A slew rising with load, less narrow dips of (depth in ps, load in fF)."""
    def values(slews, loads):
        slews, loads = np.broadcast_arrays(np.asarray(slews, float), np.asarray(loads, float))
        found = 0.18 * slews + 0.5 * loads
        for depth, at in dips:
            found = found - depth * np.exp(-(np.log(loads / at) / 0.3) ** 2)
        return found
    return values


DOMAIN = model.Domain(1.0, 320.0, 0.2, 23.04)


def test_rising_surface_has_no_load_fall():
    fall, _, _ = model.load_fall(surface(), DOMAIN)
    assert fall < 0


def test_flat_surface_has_no_load_fall():
    fall, _, _ = model.load_fall(lambda slews, loads: np.full(np.broadcast(slews, loads).shape, 40.0), DOMAIN)
    assert fall == 0.0


@pytest.mark.parametrize("dip, found", [(0.05, False), (0.2, True), (2.0, True)])
def test_dip_is_a_load_fall_once_it_outruns_the_rise(dip, found):
    fall, slew, load = model.load_fall(surface((dip, 1.0)), DOMAIN)
    print(f"dip {dip} ps: largest fall {fall:.4f} ps at {slew:.4g} ps, {load:.4g} fF")
    assert (fall > 0) == found
    if found:
        assert 0.5 < load < 1.0


@pytest.mark.parametrize("dips, near", [(((3.0, 0.5), (8.0, 5.0)), 5.0), (((8.0, 0.5), (3.0, 5.0)), 0.5)],
                         ids=["deeper at the heavier load", "deeper at the lighter load"])
def test_load_fall_takes_the_largest_of_two(dips, near):
    fall, _, load = model.load_fall(surface(*dips), DOMAIN)
    print(f"dips {dips}: largest fall {fall:.4f} ps at {load:.4g} fF")
    assert near / 2 < load < near


def test_garbled_surface_fails():
    with pytest.raises(FitError):
        model.load_fall(lambda slews, loads: np.full(np.broadcast(slews, loads).shape, np.nan), DOMAIN)
    with pytest.raises(FitError):
        model.load_fall(lambda slews, loads: np.zeros(3), DOMAIN)


def test_correction_axis_ends_on_the_unit_square_for_any_shift():
    for shift in (0.0, 2.9, 11.0):
        u, v = DOMAIN.unit([1.0, 320.0], [0.2, 23.04], shift)
        assert np.allclose(u, [0.0, 1.0]) and np.allclose(v, [0.0, 1.0])
    _, unshifted = DOMAIN.unit([20.0], [0.895])
    _, shifted = DOMAIN.unit([20.0], [0.895], 2.9)
    assert shifted[0] < unshifted[0]


def test_record_keeps_its_load_shift():
    slews, loads = np.meshgrid([1.0, 20.0, 80.0, 320.0], [0.2, 1.44, 5.76, 23.04], indexing="ij")
    values = ((3.0 + 10.0 * loads) ** 1.5 + (0.2 * slews ** 0.9 * (loads + 0.5) ** 0.1) ** 1.5) ** (1 / 1.5)
    found = model.fit("power", "transition", DOMAIN, slews.ravel(), loads.ravel(), values.ravel())
    assert found.load_shift == found.parameters["c0"]
    again = model.from_json(json.loads(json.dumps(found.to_json())))
    assert again.load_shift == found.load_shift and again(37.0, 3.3) == pytest.approx(found(37.0, 3.3))

    # Read a record written before the shift as a correction in log load
    record = found.to_json()
    del record["load_shift"]
    assert model.from_json(record).load_shift == 0.0
