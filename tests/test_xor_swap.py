# XOR2xp5 across the load where its slowest side state swaps

import json
import os
import re
from pathlib import Path

import numpy as np
import pytest

from ugrafit import model, tables

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("UGRAFIT_BUILD", ROOT / "build"))
CELL, CORNER, SLEW = "XOR2xp5_ASAP7_75t_R", "tt", 320.0


def numbers(text):
    return [float(x) for x in text.split(",")]


def tables_of(text, pin):
    """{when or None: {table name: (index_1, index_2, array)}} of the timing groups of one related pin."""
    found = {}
    for group in re.finditer(r"timing \(\) \{(.*?)\n      \}", text, re.S):
        body = group.group(1)
        if f'related_pin : "{pin}";' not in body:
            continue
        when = re.search(r'when : "([^"]*)";', body)
        tables = {}
        for table in re.finditer(r"(cell_rise|cell_fall|rise_transition|fall_transition) \(\w+\) \{(.*?)\}", body, re.S):
            index_1 = numbers(re.search(r'index_1 \("([^"]*)"\)', table.group(2)).group(1))
            index_2 = numbers(re.search(r'index_2 \("([^"]*)"\)', table.group(2)).group(1))
            rows = re.findall(r'"([^"]*)"', table.group(2).split("values")[1])
            tables[table.group(1)] = (index_1, index_2, np.array([numbers(row) for row in rows]))
        found[when.group(1) if when else None] = tables
    return found


def state_fits(models, pin):
    arcs = [arc for arc in models["arcs"] if arc["key"].split("/")[2] == pin]
    return [{name: model.from_json(data) for name, data in arc["fits"].items()} for arc in arcs]


FIT_NAMES = {"cell_rise": "delay_rise", "cell_fall": "delay_fall", "rise_transition": "transition_rise", "fall_transition": "transition_fall"}


@pytest.fixture(scope="module")
def built():
    lib = BUILD / "lib" / CORNER / f"{CELL}.lib"
    models = BUILD / "models" / CORNER / f"{CELL}.json"
    for path in (lib, models):
        if not path.exists():
            raise AssertionError(f"{path} is missing; run 'make' before the tests")
    return lib.read_text(), json.loads(models.read_text())


def test_unconditional_tables_are_the_pointwise_worst_of_the_states(built):
    text, models = built
    groups = tables_of(text, "A")
    conditional = [group for when, group in groups.items() if when]
    print(f"\n{CELL} A: {len(conditional)} conditional groups beside the unconditional one")
    assert len(conditional) == 2 and None in groups
    fits = state_fits(models, "A")
    for name, (index_1, index_2, table) in groups[None].items():
        slews, loads = np.meshgrid(index_1, index_2, indexing="ij")
        worst = np.max([fit[FIT_NAMES[name]](slews, loads) for fit in fits], axis=0)
        print(f"{name}: {table.shape[0]} by {table.shape[1]} unconditional, conditional {conditional[0][name][2].shape}")
        assert np.allclose(table, worst, rtol=1e-5, atol=1e-4), name

        # Check the conditional tables hold the same worst on their own grid points
        index_1c, index_2c, _ = conditional[0][name]
        both = np.max([group[name][2] for group in conditional], axis=0)
        for i, slew in enumerate(index_1c):
            for j, load in enumerate(index_2c):
                assert tables.interpolate(index_1, index_2, table, slew, load) == pytest.approx(both[i, j], rel=1e-5, abs=1e-4)


def test_slew_follows_the_worst_slew_where_the_slowest_state_swaps(built):
    text, models = built
    fits = state_fits(models, "A")
    loads = np.geomspace(models["index_2"][0], models["index_2"][-1], 400)
    swaps = []
    for edge in ("rise", "fall"):
        delays = np.array([fit[f"delay_{edge}"](SLEW, loads) for fit in fits])
        slowest = np.argmax(delays, axis=0)
        for at in np.flatnonzero(np.diff(slowest)):
            swaps.append((edge, float(loads[at]), float(loads[at + 1])))
    print(f"slowest side state of A at {SLEW:g} ps swaps at: {swaps}")
    assert swaps, f"no swap of the slowest side state at {SLEW:g} ps; the case cannot show here"
    unconditional = tables_of(text, "A")[None]
    for edge, below, above in swaps:
        for load in (below * 0.8, above * 1.25):
            slews = [float(fit[f"transition_{edge}"](SLEW, load)) for fit in fits]
            delays = [float(fit[f"delay_{edge}"](SLEW, load)) for fit in fits]
            of_slowest = slews[int(np.argmax(delays))]
            index_1, index_2, table = unconditional[f"{edge}_transition"]
            written = tables.interpolate(index_1, index_2, table, SLEW, load)
            print(f"{edge} at {load:.3g} fF: state slews {np.round(slews, 2)}, the slowest state's {of_slowest:.2f} ps, "
                  f"the worst {max(slews):.2f} ps, the table {written:.2f} ps")
            assert abs(written - max(slews)) <= 0.2 * float(model.allowed(max(slews)))
