# Sensitising vectors of a small netlist

from pathlib import Path

import pytest

from ugrafit import catalogue
from ugrafit.flow import paths, sensitise

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "paths"
CATALOGUE = catalogue.load_catalogue(ROOT / "cells.toml")


def tiny():
    return sensitise.Design(CASES / "tiny.v", "tiny", CATALOGUE)


def tiny_path():
    found = paths.read_paths(CASES / "tiny_setup.rpt")
    return next(timed for timed in found if timed.end == "y")


def tiny_vector(levels=(("b", 1), ("c", 1))):
    design, timed = tiny(), tiny_path()
    return sensitise.Vector("a", tuple(levels), sensitise.sensitisation(design, timed, levels))


def test_one_vector_sensitises_the_tiny_path():
    design, timed = tiny(), tiny_path()
    found = sensitise.sensitising_vectors(design, timed)
    print([(vector.text, vector.states) for vector in found])
    assert [vector.text for vector in found] == ["b=1 c=1"]
    assert found[0].states == ((), (("B", 1),), (("B", 1),))


@pytest.mark.parametrize("levels, reason", [((("b", 0), ("c", 1)), "not rise"), ((("b", 1), ("c", 0)), "goes 1 to 1")])
def test_vector_that_does_not_sensitise_fails(levels, reason):
    with pytest.raises(sensitise.PathError, match=reason):
        sensitise.sensitisation(tiny(), tiny_path(), levels)


def test_side_input_that_follows_the_toggled_input_fails():
    design = tiny()
    timed = next(timed for timed in paths.read_paths(CASES / "tiny_setup.rpt") if timed.end == "z")
    assert sensitise.sensitising_vectors(design, timed) == []
    with pytest.raises(sensitise.PathError, match="follows the toggled input"):
        sensitise.sensitisation(design, timed, (("b", 1), ("c", 1)))


@pytest.mark.parametrize("order", [1, -1])
def test_vector_with_more_worst_states_comes_first(order):
    states = [((), (("B", 0),), ()), ((), (("B", 1),), ())]
    vectors = [sensitise.Vector("a", (("b", index),), state, worst) for index, (state, worst) in enumerate(zip(states, (0, 1)))][::order]
    picked = sensitise.choose_vectors(vectors + [sensitise.Vector("a", (("b", 5),), states[1], 1)], 4)
    print([(vector.text, vector.worst) for vector in picked])
    assert [vector.worst for vector in picked] == [1, 0]
    assert picked[0].text == "b=1"


def test_unknown_cell_or_missing_netlist_fails(tmp_path):
    text = (CASES / "tiny.v").read_text().replace("INVx1_ASAP7_75t_R", "INVx9_ASAP7_75t_R")
    (tmp_path / "bad.v").write_text(text)
    with pytest.raises(sensitise.PathError, match="not in the cell catalogue"):
        sensitise.Design(tmp_path / "bad.v", "tiny", CATALOGUE)
    with pytest.raises(sensitise.PathError, match="does not exist"):
        sensitise.Design(tmp_path / "none.v", "tiny", CATALOGUE)
