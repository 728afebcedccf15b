# Crease points in the unconditional tables of XOR2xp5

import json
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from ugrafit import characterize, model, tables

CASE = Path(__file__).parent / "cases" / "xor" / "XOR2xp5_ASAP7_75t_R_tt.json"
MISSED_AT = (320.0, 1.98)


@pytest.fixture(scope="module")
def case():
    data = json.loads(CASE.read_text())
    groups = []
    for pin in ("A", "B"):
        records = [record for record in data["records"] if record["key"].split("/")[2] == pin]
        fits = [characterize.load_fits(record) for record in records]
        groups.append(characterize.ArcGroup(SimpleNamespace(input=pin, output="Y", timing_sense="non_unate"), records, fits))
    return data, groups


def plain_worst(fits, kind, edge):
    return lambda slews, loads: np.max([state[kind, edge](slews, loads) for state in fits], axis=0)


def test_midpoints_alone_miss_with_15_points(case):
    data, groups = case
    surfaces = characterize.state_surfaces(groups)
    for group in groups:
        surfaces += [plain_worst(group.fits, kind, edge) for kind, edge in characterize.FIGURES]
    index_1, index_2, found = tables.choose_indices(data["index_1"], data["index_2"], surfaces, most=15)
    print(f"midpoints only: {len(index_1)} by {len(index_2)}, worst {found['worst_share']:.4f} B at {found['where']}")
    assert found["full"]
    assert found["worst_share"] == pytest.approx(0.2026, abs=5e-4)
    assert found["where"][2:] == pytest.approx(MISSED_AT)


def test_crease_points_meet_the_share(case):
    data, groups = case
    index_1, index_2, own, found = characterize.choose_cell_indices(data["index_1"], data["index_2"], groups)
    print(f"cell {len(index_1)} by {len(index_2)}, own {found['own']}, {found['creases']} on a crease, "
          f"worst {found['worst_share']:.4f} B at {found['where']}")
    assert not found["full"]
    assert found["worst_share"] <= characterize.SHARES["interpolation"]
    assert found["creases"] > 0
    assert set(own) == {"A", "B"}

    # Check the point that missed, in the unconditional tables of A, which now hold their own indices
    arc_1, arc_2 = own["A"]
    group = groups[0]
    for kind, edge in characterize.FIGURES:
        surface = characterize.worst_surface(group.fits, kind, edge)
        table = characterize.table_of(surface, arc_1, arc_2)
        value = float(surface(*MISSED_AT))
        interpolated = tables.interpolate(arc_1, arc_2, table, *MISSED_AT)
        error = abs(interpolated - value) / float(model.allowed(value))
        print(f"A {kind} {edge} at {MISSED_AT}: model {value:.3f} ps, table {interpolated:.3f} ps, {error:.3f} B")
        assert error <= characterize.SHARES["interpolation"]


def test_side_state_tables_keep_the_cell_indices(case):
    data, groups = case
    index_1, index_2, own, _ = characterize.choose_cell_indices(data["index_1"], data["index_2"], groups)
    alone_1, alone_2, _ = tables.choose_indices(data["index_1"], data["index_2"], characterize.state_surfaces(groups),
                                                share=characterize.SHARES["interpolation"], most=characterize.MOST)
    assert (index_1, index_2) == (alone_1, alone_2)
    for arc_1, arc_2 in own.values():
        assert set(index_1) <= set(arc_1) and set(index_2) <= set(arc_2)
