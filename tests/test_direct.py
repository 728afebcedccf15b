# Direct mode on the kit grid and on a compact build's indices

import json
import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from ugrafit import bench, catalogue, corners, direct, logic
from ugrafit.direct import IndicesError
from ugrafit.setup import prepare

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "direct"
CELL, OTHER = "XOR2xp5_ASAP7_75t_R", "INVx8_ASAP7_75t_R"
INDEX_1 = [1.0, 10.0, 80.0, 320.0]
INDEX_2 = [0.2, 1.44, 23.04]
OWN_1 = [1.0, 10.0, 40.0, 80.0, 320.0]
OWN_2 = [0.2, 1.44, 5.76, 23.04]
FIGURES = (("delay", "rise", "cell_rise"), ("delay", "fall", "cell_fall"), ("transition", "rise", "rise_transition"),
           ("transition", "fall", "fall_transition"))


@pytest.fixture(scope="module")
def setups():
    cells = catalogue.load_catalogue(ROOT / "cells.toml")
    corner = corners.load_corners(ROOT / "corners.toml", names=["tt"])["tt"]
    return {name: prepare(cells[name], corner) for name in (CELL, OTHER)}


def made_up_setup(inputs=("A", "B")):
    return SimpleNamespace(cell=SimpleNamespace(name=CELL), corner=SimpleNamespace(name="tt"),
                           arcs=[SimpleNamespace(input=pin) for pin in inputs])


def write_models(folder, **changes):
    models = {"cell": CELL, "corner": "tt", "index_1": INDEX_1, "index_2": INDEX_2,
              "own_indices": {"A": {"index_1": OWN_1, "index_2": OWN_2}}}
    models.update(changes)
    path = Path(folder) / "models" / "tt" / f"{CELL}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(models))
    return path


def value(spec, kind, edge, slew, load):
    """A made-up figure; the side state at level 0 is the slower at small slews and the one at level 1 at large slews.

    The square root of the load keeps the figure off a plane, so that an entry interpolated between points would
    differ from the run at its point.
    """
    level = spec.levels[0][1] if spec.levels else 0
    base = (10.0 if kind == "delay" else 6.0) + (1.0 if edge == "fall" else 0.0) + 0.2 * slew + 5.0 * load + math.sqrt(load)
    return base + (4.0 if level == 0 else 0.04 * slew)


class FakeRuns:
    """Stands in for the ngspice pool: each job is answered from value(), one transient a point and one rerun a pair."""

    def __init__(self, failing=()):
        self.jobs = []
        self.failing = set(failing)

    def __call__(self, workers, root):
        return self

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        return False

    def imap_unordered(self, function, jobs):
        return map(function, jobs)

    def direct_one(self, job):
        spec, points = job
        self.jobs.append((spec.key, list(points)))
        if spec.key in self.failing:
            return {"key": spec.key, "rows": [], "failure": "made-up failure", "runs": 1}
        rows = [{"slew": slew, "load": load, "least_slew": 2.0, "settle": 20.0,
                 "delay": {edge: value(spec, "delay", edge, slew, load) for edge in ("rise", "fall")},
                 "transition": {edge: value(spec, "transition", edge, slew, load) for edge in ("rise", "fall")},
                 "capacitance": {"rise": 0.5 + 0.001 * slew, "fall": 0.48 + 0.001 * slew}} for slew, load in points]
        return {"key": spec.key, "rows": rows, "failure": "", "runs": len(points) + 1}


@pytest.fixture
def fake(monkeypatch):
    runs = FakeRuns()
    monkeypatch.setattr(direct.arcrun, "pool", runs)
    monkeypatch.setattr(direct, "direct_one", runs.direct_one)
    return runs


# Index checks

def test_index_needs_two_points():
    print("two points pass, one point fails")
    assert direct.checked_index([1, 2], "index") == [1.0, 2.0]
    with pytest.raises(IndicesError, match="at least two points"):
        direct.checked_index([1.0], "index")
    with pytest.raises(IndicesError, match="at least two points"):
        direct.checked_index("1, 2", "index")


def test_index_must_increase_strictly():
    print("a step just above zero passes, equal and falling neighbours fail")
    assert direct.checked_index([1.0, 1.0 + 1e-9], "index") == [1.0, 1.0 + 1e-9]
    with pytest.raises(IndicesError, match="not strictly increasing"):
        direct.checked_index([1.0, 1.0], "index")
    with pytest.raises(IndicesError, match="not strictly increasing"):
        direct.checked_index([2.0, 1.0], "index")


@pytest.mark.parametrize("bad", [0.0, -1.0, math.nan, math.inf, "5", True, None])
def test_index_refuses_a_value_that_is_not_a_positive_number(bad):
    with pytest.raises(IndicesError, match="not a positive number"):
        direct.checked_index([bad, 400.0], "index")


def test_smallest_positive_value_passes():
    assert direct.checked_index([1e-12, 1.0], "index") == [1e-12, 1.0]


# Models files

def test_read_indices(tmp_path):
    write_models(tmp_path)
    index_1, index_2, own = direct.read_indices(tmp_path, made_up_setup())
    print(f"cell {len(index_1)} by {len(index_2)}, own {[(pin, len(a), len(b)) for pin, (a, b) in own.items()]}")
    assert (index_1, index_2) == (INDEX_1, INDEX_2)
    assert own == {"A": (OWN_1, OWN_2)}


def test_missing_models_file_fails(tmp_path):
    with pytest.raises(IndicesError, match=f"no models file .*{CELL}.json"):
        direct.read_indices(tmp_path, made_up_setup())


def test_garbled_models_file_fails(tmp_path):
    path = write_models(tmp_path)
    path.write_text(path.read_text()[:40])
    with pytest.raises(IndicesError, match="is unreadable"):
        direct.read_indices(tmp_path, made_up_setup())


@pytest.mark.parametrize("changes, message", [
    ({"cell": OTHER}, f"is of {OTHER} at tt"),
    ({"corner": "ss"}, f"is of {CELL} at ss"),
    ({"index_2": [0.2, "1.44", 23.04]}, "index_2 holds '1.44'"),
    ({"index_1": None}, "index_1 is not a list"),
    ({"own_indices": None}, "no own_indices object"),
    ({"own_indices": {"C": {"index_1": OWN_1, "index_2": OWN_2}}}, "gives own indices to C, which drives no arc"),
    ({"own_indices": {"A": [OWN_1, OWN_2]}}, "own indices of A are not an object"),
    ({"own_indices": {"A": {"index_1": OWN_1}}}, "own index_2 of A is not a list"),
])
def test_models_file_with_a_wrong_field_fails(tmp_path, changes, message):
    write_models(tmp_path, **changes)
    with pytest.raises(IndicesError, match=message):
        direct.read_indices(tmp_path, made_up_setup())


def test_models_file_that_is_not_an_object_fails(tmp_path):
    path = write_models(tmp_path)
    path.write_text("[1, 2]")
    with pytest.raises(IndicesError, match="does not hold an object"):
        direct.read_indices(tmp_path, made_up_setup())


# Grid points

@pytest.mark.parametrize("order", ["cell first", "own first"])
def test_grid_points_join_the_indices_in_both_orders(order):
    pairs = [(INDEX_1, INDEX_2), (OWN_1, OWN_2)]
    if order == "own first":
        pairs = pairs[::-1]
    points = direct.grid_points(*pairs)
    expected = {(slew, load) for index_1, index_2 in pairs for slew in index_1 for load in index_2}
    print(f"{order}: {len(points)} points, {len(expected)} distinct")
    assert len(points) == len(expected) == len(OWN_1) * len(OWN_2)
    assert set(points) == expected
    assert points == sorted(points, key=lambda point: (point[1], point[0]))


# Whole runs with made-up figures

def test_kit_grid_runs_one_job_per_pair(tmp_path, setups, fake):
    setup = setups[CELL]
    outcome = direct.characterize([setup], 3, tmp_path, log=lambda text: None)
    points = len(setup.index_1) * len(setup.index_2)
    print(f"kit grid: {len(fake.jobs)} jobs of {[len(job[1]) for job in fake.jobs]} points")
    assert sorted(key for key, _ in fake.jobs) == sorted(spec.key for spec in setup.specs)
    assert all(len(job) == points for _, job in fake.jobs)
    assert [(row["fit_points"], row["fit_transients"], row["mapped_from"], row["heldout_points"]) for row in outcome["runs"]] == \
        [(points, points + 1, "", 0)] * len(setup.specs)
    assert list(outcome["runs"][0]) == ["cell", "corner", "key", "fit_points", "fit_transients", "prior", "mapped_from", "guessed_from", "heldout_points",
                                        "heldout_transients"]
    library = bench.read_liberty(tmp_path / "lib" / "tt" / f"{CELL}.lib")
    assert {(tuple(a), tuple(b)) for group in library.values() for a, b, _ in group.values()} == \
        {(tuple(setup.index_1), tuple(setup.index_2))}


@pytest.mark.parametrize("order", ["kit order", "reversed specs"])
def test_own_indices_hold_the_worst_of_the_states(tmp_path, setups, fake, order):
    setup = setups[CELL]
    if order == "reversed specs":
        setup = SimpleNamespace(**{**vars(setup), "specs": setup.specs[::-1]})
    write_models(tmp_path / "compact")
    outcome = direct.characterize([setup], 3, tmp_path / "direct", indices=tmp_path / "compact", log=lambda text: None)
    assert not outcome["absent"]
    counts = {row["key"].split("/", 2)[2]: row["fit_points"] for row in outcome["runs"]}
    print(f"{order}: points per pair {counts}")
    assert counts == {"A/B0": len(OWN_1) * len(OWN_2), "A/B1": len(OWN_1) * len(OWN_2),
                      "B/A0": len(INDEX_1) * len(INDEX_2), "B/A1": len(INDEX_1) * len(INDEX_2)}

    library = bench.read_liberty(tmp_path / "direct" / "lib" / "tt" / f"{CELL}.lib")
    specs = {spec.key.split("/", 2)[2]: spec for spec in setup.specs}
    for (_, pin, _, when), tables in sorted(library.items(), key=str):
        index_1, index_2, values = tables["cell_rise"]
        print(f"{pin} when {when}: {len(index_1)} by {len(index_2)}")
        if pin == "A":
            assert (index_1, index_2) == (OWN_1, OWN_2)
        else:
            assert (index_1, index_2) == (INDEX_1, INDEX_2)

    # Check the unconditional table of A takes B0 at the smallest slew and B1 at the largest
    for kind, edge, name in FIGURES:
        index_1, index_2, values = library[CELL, "A", "Y", None][name]
        for i, slew in enumerate(index_1):
            for j, load in enumerate(index_2):
                states = [value(specs[state], kind, edge, slew, load) for state in ("A/B0", "A/B1")]
                assert values[i][j] == pytest.approx(max(states), rel=1e-5)
    low = [value(specs[state], "delay", "rise", OWN_1[0], OWN_2[0]) for state in ("A/B0", "A/B1")]
    high = [value(specs[state], "delay", "rise", OWN_1[-1], OWN_2[0]) for state in ("A/B0", "A/B1")]
    assert low[0] > low[1] and high[1] > high[0]


def test_state_tables_take_their_arc_indices_and_every_entry_is_a_run(tmp_path, setups, fake):
    setup = setups[CELL]
    write_models(tmp_path / "compact")
    outcome = direct.characterize([setup], 3, tmp_path / "direct", indices=tmp_path / "compact", log=lambda text: None)
    assert not outcome["absent"]
    library = bench.read_liberty(tmp_path / "direct" / "lib" / "tt" / f"{CELL}.lib")
    run_points = {key: set(points) for key, points in fake.jobs}

    # Check the points that only the own indices hold were run for both states of A
    extra = {(slew, load) for slew in OWN_1 for load in OWN_2} - {(slew, load) for slew in INDEX_1 for load in INDEX_2}
    print(f"{len(extra)} points of A's own indices lie off the cell's indices")
    for spec in setup.specs:
        if spec.input == "A":
            assert extra <= run_points[spec.key]

    # Check each state's tables, on the indices of its arc, against the run at every entry
    for spec in setup.specs:
        when = logic.when_text(spec.levels)
        expected_1, expected_2 = (OWN_1, OWN_2) if spec.input == "A" else (INDEX_1, INDEX_2)
        for kind, edge, name in FIGURES:
            index_1, index_2, values = library[CELL, spec.input, "Y", when][name]
            assert (index_1, index_2) == (expected_1, expected_2)
            for i, slew in enumerate(index_1):
                for j, load in enumerate(index_2):
                    assert (slew, load) in run_points[spec.key]
                    assert values[i][j] == pytest.approx(value(spec, kind, edge, slew, load), rel=1e-5)
        print(f"{spec.input} when {when}: {len(expected_1)} by {len(expected_2)}, every entry a run")

    # Check an entry between the cell's points is the run there, not the bilinear value of its neighbours
    spec = next(spec for spec in setup.specs if spec.input == "A")
    index_1, index_2, values = library[CELL, "A", "Y", logic.when_text(spec.levels)]["cell_rise"]
    i, j = index_1.index(40.0), index_2.index(5.76)
    between = [value(spec, "delay", "rise", 40.0, load) for load in (1.44, 23.04)]
    share = (5.76 - 1.44) / (23.04 - 1.44)
    bilinear = between[0] + share * (between[1] - between[0])
    print(f"A when {logic.when_text(spec.levels)} at (40 ps, 5.76 fF): {values[i][j]:.4f} ps, bilinear {bilinear:.4f} ps")
    assert values[i][j] == pytest.approx(value(spec, "delay", "rise", 40.0, 5.76), rel=1e-5)
    assert abs(values[i][j] - bilinear) > 0.1


def test_cell_without_indices_is_absent_and_not_run(tmp_path, setups, fake):
    write_models(tmp_path / "compact")
    outcome = direct.characterize([setups[CELL], setups[OTHER]], 3, tmp_path / "direct", indices=tmp_path / "compact",
                                  log=lambda text: None)
    absent = [(setup.cell.name, reason) for setup, reason in outcome["absent"]]
    print(f"absent: {absent}")
    assert len(absent) == 1 and absent[0][0] == OTHER and "no models file" in absent[0][1]
    assert not any(key.startswith(OTHER) for key, _ in fake.jobs)
    assert not any(row["cell"] == OTHER for row in outcome["runs"])
    assert not (tmp_path / "direct" / "lib" / "tt" / f"{OTHER}.lib").exists()
    assert (tmp_path / "direct" / "lib" / "tt" / f"{CELL}.lib").exists()


def test_failed_pair_makes_its_cell_absent(tmp_path, setups, fake):
    fake.failing = {setups[CELL].specs[1].key}
    outcome = direct.characterize([setups[CELL]], 3, tmp_path, log=lambda text: None)
    print(f"absent: {[(setup.cell.name, reason) for setup, reason in outcome['absent']]}")
    assert [reason for _, reason in outcome["absent"]] == ["direct run failed: made-up failure"]
    assert len(outcome["runs"]) == len(setups[CELL].specs)
    assert not (tmp_path / "lib" / "tt" / f"{CELL}.lib").exists()


# A real run on small indices

def test_real_run_writes_each_state_on_its_arc_indices(tmp_path, setups):
    setup = setups[CELL]
    models = json.loads((CASES / "models" / "tt" / f"{CELL}.json").read_text())
    cell = (models["index_1"], models["index_2"])
    own = (models["own_indices"]["A"]["index_1"], models["own_indices"]["A"]["index_2"])
    outcome = direct.characterize([setup], 2, tmp_path / "direct", indices=CASES, log=print, work=tmp_path / "work")
    assert not outcome["absent"], outcome["absent"]
    library = bench.read_liberty(tmp_path / "direct" / "lib" / "tt" / f"{CELL}.lib")
    runs = json.loads((tmp_path / "direct" / "runs" / "tt" / f"{CELL}.json").read_text())

    # Check every state table against the run at each of its entries
    rows_of = {}
    for spec in setup.specs:
        when = logic.when_text(spec.levels)
        index_1, index_2 = own if spec.input == "A" else cell
        rows_of[spec.key] = {(round(row["slew"], 6), round(row["load"], 6)): row for row in runs[spec.key]}
        assert len(rows_of[spec.key]) == len(index_1) * len(index_2)
        for kind, edge, name in FIGURES:
            found_1, found_2, values = library[CELL, spec.input, "Y", when][name]
            assert (found_1, found_2) == (index_1, index_2)
            for i, slew in enumerate(index_1):
                for j, load in enumerate(index_2):
                    assert values[i][j] == pytest.approx(rows_of[spec.key][round(slew, 6), round(load, 6)][kind][edge], rel=1e-5)
        print(f"{spec.input} when {when}: {len(index_1)} by {len(index_2)}, every entry equal to its run")

    # Check each unconditional table is the worst of its states on the same indices
    for pin in ("A", "B"):
        keys = [spec.key for spec in setup.specs if spec.input == pin]
        index_1, index_2 = own if pin == "A" else cell
        for kind, edge, name in FIGURES:
            found_1, found_2, values = library[CELL, pin, "Y", None][name]
            assert (found_1, found_2) == (index_1, index_2)
            for i, slew in enumerate(index_1):
                for j, load in enumerate(index_2):
                    worst = max(rows_of[key][round(slew, 6), round(load, 6)][kind][edge] for key in keys)
                    assert values[i][j] == pytest.approx(worst, rel=1e-5)
    sizes = bench.size_text(bench.indices_of(library, CELL, "tt"))
    print(f"table sizes: {sizes}")
    assert sizes == "A 3 by 3; B 2 by 2"
