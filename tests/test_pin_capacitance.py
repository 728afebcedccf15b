# Pin capacitance against a second driver

import dataclasses
import os
import re
import statistics
from pathlib import Path

import pytest

from test_build_outputs import bilinear, numbers, one, read_liberty
from ugrafit import catalogue, corners, kit, logic, pending, pincap
from ugrafit.setup import prepare
from ugrafit.spice import arcrun

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("UGRAFIT_BUILD", ROOT / "build"))
EDGES = ["rise", "fall"]
# The written value matches INVx1 and NOR2xp33; the second opinion drives the same pins with INVxp33, the drive of the
# library's logic cells, which lies between the two
SECOND = "INVxp33_ASAP7_75t"
# The first case of the second opinion, the largest input, the pin of the net with the most negative load part in the
# input edge study on the library of the gate edge, and the XOR2xp5 pin of the net whose path missed the path bound
PINS = [("NAND3xp33_ASAP7_75t_R", "A", "tt"), ("INVx8_ASAP7_75t_R", "A", "tt"), ("MAJIxp5_ASAP7_75t_SL", "B", "ss"),
        ("XOR2xp5_ASAP7_75t_SL", "B", "ss")]
BARE = 1e-6
LIMIT = 0.1
PENDING = ROOT / "signoff" / "pending"
ROW = "ugrafit:unmet:pin-capacitance-driver"

# A swapped edge can only show on a pin whose rise and fall capacitances lie well apart. The widest apart in the
# library of make characterize at this commit is NOR2xp33_ASAP7_75t_L pin B at ff, 20% apart.
DIFFERING = [("NOR2xp33_ASAP7_75t_L", "B", "ff")]
SPREAD = 0.15


def liberty_capacitance(path, pin):
    if not path.exists():
        raise AssertionError(f"{path} is missing; run 'make' before the tests")
    text = path.read_text()
    match = re.search(r"pin \(" + pin + r"\) \{(.*?)\n    \}", text, re.S)
    if not match:
        raise AssertionError(f"{path} has no pin {pin}")
    found = {name: float(value) for name, value in re.findall(r"(rise_capacitance|fall_capacitance) : ([0-9.eE+-]+);", match.group(1))}
    if set(found) != {"rise_capacitance", "fall_capacitance"}:
        raise AssertionError(f"pin {pin} of {path} lacks rise or fall capacitance: {found}")
    return found["rise_capacitance"], found["fall_capacitance"]


def state_delay(path, cell, pin, output, levels, figure):
    """(index_1, index_2, values) of figure from pin to output in the timing group of the side state, the `when` group
    where the pin has several and the unconditional one where it has one."""
    library = one(read_liberty(path).find("library"), f"{path}: library")
    cell_group = one(library.find("cell", cell), f"{path}: cell {cell}")
    pin_group = one(cell_group.find("pin", output), f"{path}: cell {cell} pin {output}")
    timings = [group for group in pin_group.find("timing") if group.simple.get("related_pin") == pin]
    conditional = [group for group in timings if "when" in group.simple]
    wanted = logic.when_text(levels) if conditional else "-"
    chosen = [group for group in conditional if group.simple["when"] == wanted] if conditional else timings
    table = one(one(chosen, f"{path}: timing from {pin} when {wanted}").find(figure), f"{path}: {figure} from {pin}")
    return numbers(table.complex["index_1"][0]), numbers(table.complex["index_2"][0]), [numbers(row) for row in table.complex["values"]]


def second_runs(setup, pin, loads):
    """The second driver into each side state of the pin, then into each capacitor of loads."""
    flavour = setup.cell.name.rsplit("_", 1)[1]
    driver = kit.extract_cell(kit.netlist_path(setup.cell), f"{SECOND}_{flavour}")
    swap = {"driver": (driver.name, tuple(driver.ports), driver.text), "driven": "A", "held": ()}
    first = pincap.pin_runs(setup)[0].driver[0]
    runs = [dataclasses.replace(run, key=f"{run.key}/{SECOND}", **swap) for run in pincap.pin_runs(setup)
            if run.pin == pin and run.driver[0] == first]
    template = pincap.curve_runs(setup)[0]
    runs += [dataclasses.replace(template, key=f"{driver.name}/{setup.corner.name}/capacitor/{load:g}", capacitor=load, **swap)
             for load in loads]
    return runs


def measure(case, tmp_path_factory):
    name, pin, corner = case
    setup = prepare(catalogue.load_catalogue()[name], corners.load_corners(names=[corner])[corner])
    library = BUILD / "lib" / corner / f"{name}.lib"
    rise_cap, fall_cap = liberty_capacitance(library, pin)
    loads = [BARE, rise_cap, fall_cap, 2 * rise_cap, 2 * fall_cap]
    runs = second_runs(setup, pin, loads)
    with arcrun.pool(1, tmp_path_factory.mktemp("pincap")) as pool:
        records = pool.map(pincap.simulate, runs)
    failed = [record for record in records if record["failure"]]
    assert not failed, f"{failed[0]['key']}: {failed[0]['failure']}"
    states = len(runs) - len(loads)
    senses = {tuple(spec.levels): spec.sense for spec in setup.specs if spec.input == pin}

    # The cell's own table of each side state, on the output edge that each pin edge gives
    tables = []
    for run in runs[:states]:
        tables.append({edge: state_delay(library, name, pin, run.output, run.levels,
                                         f"cell_{edge if senses[run.levels] == 'positive_unate' else {'rise': 'fall', 'fall': 'rise'}[edge]}")
                       for edge in EDGES})
    delays = [record["delays"] for record in records]
    pins, capacitors = delays[:states], dict(zip(("bare", "rise", "fall", "double_rise", "double_fall"), delays[states:]))
    print(f"\nLiberty {name} pin {pin} at {corner}: rise {rise_cap} fF, fall {fall_cap} fF; {SECOND} driver")
    for run, found in zip(runs[:states], pins):
        print(f"pair with the pin, state {pincap.state_name(run.levels)}: rise {found['pair_rise']:.3f} ps, fall {found['pair_fall']:.3f} ps")
    return {"case": case, "caps": (rise_cap, fall_cap), "pins": pins, "tables": tables, **capacitors}


@pytest.fixture(scope="module", params=PINS, ids=["/".join(case) for case in PINS])
def measured(request, tmp_path_factory):
    return measure(request.param, tmp_path_factory)


def unloaded(table, bare, edge, load=pincap.LOAD):
    """The pair delay with no load on the driver: its bare delay and the cell's table at its bare slew."""
    return bare[edge] + bilinear(*table[edge], bare[f"{edge}_slew"], load)


def pin_added(pins, tables, bare, edge):
    """The median over the side states of the delay that the pin adds to the pair of the driver and the cell."""
    return statistics.median(found[f"pair_{edge}"] - unloaded(table, bare, edge) for found, table in zip(pins, tables))


def library_added(capacitor, tables, bare, edge, load=pincap.LOAD):
    """The same from the library: the driver's delay into the capacitor and each state's table at its slew."""
    return statistics.median(capacitor[edge] + bilinear(*table[edge], capacitor[f"{edge}_slew"], load) - unloaded(table, bare, edge)
                             for table in tables)


def excess(capacitor, found, edge):
    """How much more delay the library's pair gains with the capacitor than the pin's pair with the pin, in %."""
    wanted = pin_added(found["pins"], found["tables"], found["bare"], edge)
    return 100 * (library_added(capacitor, found["tables"], found["bare"], edge) / wanted - 1)


def agrees(capacitor, found, edge):
    return abs(excess(capacitor, found, edge)) <= 100 * LIMIT


# Limits of the comparison, on made-up delays: the bare driver 5 ps and 4 ps, a flat cell table of 10 ps, so that
# the pin's pair of 25 ps and 24 ps adds 10 ps on each edge

FLAT = ([1.0, 100.0], [0.1, 10.0], [[10.0, 10.0], [10.0, 10.0]])


def made_up(pairs):
    bare = {"rise": 5.0, "fall": 4.0, "rise_slew": 1.0, "fall_slew": 1.0}
    return {"pins": [{"pair_rise": rise_pair, "pair_fall": fall_pair} for rise_pair, fall_pair in pairs], "bare": bare,
            "tables": [{"rise": FLAT, "fall": FLAT}] * len(pairs)}


def capacitor(rise, fall):
    return {"rise": rise, "fall": fall, "rise_slew": 20.0, "fall_slew": 20.0}


@pytest.mark.parametrize("edge", EDGES)
def test_agreement_ends_just_past_ten_percent_either_way(edge):
    found = made_up([(25.0, 24.0)])
    bare = found["bare"][edge]
    for added, expected in ((10.99, True), (11.01, False), (9.01, True), (8.99, False)):
        loaded = capacitor(bare + added, bare + added)
        print(f"{edge}: the pin's pair gains 10 ps, the library's {added} ps, agrees {agrees(loaded, found, edge)}")
        assert agrees(loaded, found, edge) is expected


@pytest.mark.parametrize("edge", EDGES)
def test_pin_added_is_the_median_over_unequal_states_in_both_orders(edge):
    found = made_up([(25.0, 24.0), (23.0, 20.0), (29.0, 30.0)])
    for ordered in (found["pins"], found["pins"][::-1]):
        assert pin_added(ordered, found["tables"], found["bare"], edge) == pytest.approx(10.0)


@pytest.mark.parametrize("edge", EDGES)
def test_a_doubled_load_fails_its_own_edge_only(edge):
    found = made_up([(25.0, 24.0)])
    other = {"rise": "fall", "fall": "rise"}[edge]
    right = {"rise": 15.0, "fall": 14.0}
    doubled = capacitor(*[right[name] + (10.0 if name == edge else 0.0) for name in EDGES])
    print(f"{edge} load doubled: agrees on the {edge} edge {agrees(doubled, found, edge)}, on the {other} edge "
          f"{agrees(doubled, found, other)}")
    assert not agrees(doubled, found, edge)
    assert agrees(doubled, found, other)


# Liberty against the pin

@pytest.mark.parametrize("edge", EDGES)
def test_liberty_capacitance_times_a_second_driver_and_the_cell_as_the_pin_does(measured, edge):
    name, pin, corner = measured["case"]
    found = excess(measured[edge], measured, edge)
    print(f"{name} pin {pin} at {corner} {edge}: the library's pair adds {found:+.1f}% against the pin's, median over its side states")
    assert agrees(measured[edge], measured, edge)


@pytest.mark.parametrize("edge", EDGES)
def test_check_catches_a_factor_of_two(measured, edge):
    found = excess(measured[f"double_{edge}"], measured, edge)
    print(f"twice the Liberty value on the {edge} edge: {found:+.1f}%")
    assert not agrees(measured[f"double_{edge}"], measured, edge)


def test_no_pin_capacitance_row_stands_on_the_pending_list():
    rows = dict(pending.read_pending(PENDING))
    assert ROW not in rows, f"{ROW} stands on {PENDING}: {rows[ROW]}"


@pytest.mark.parametrize("case", DIFFERING or [None], ids=lambda case: "/".join(case) if case else "none")
def test_check_catches_a_swapped_edge_where_the_edges_differ(case, tmp_path_factory):
    if case is None:
        pytest.skip(f"no input pin in {BUILD / 'lib'} has rise and fall capacitances more than {100 * SPREAD:.0f}% apart, "
                    "so a swapped edge cannot show")
    found = measure(case, tmp_path_factory)
    rise_cap, fall_cap = found["caps"]
    assert abs(rise_cap - fall_cap) > SPREAD * max(rise_cap, fall_cap), f"rise {rise_cap} fF and fall {fall_cap} fF are too close"
    for edge in EDGES:
        assert agrees(found[edge], found, edge)
    for used, edge in (("fall", "rise"), ("rise", "fall")):
        print(f"the {used} capacitance on the {edge} edge: {excess(found[used], found, edge):+.1f}%")
        assert not agrees(found[used], found, edge)
