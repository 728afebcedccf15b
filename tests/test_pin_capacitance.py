# Pin capacitance against a second driver

import dataclasses
import os
import re
import statistics
from pathlib import Path

import pytest

from ugrafit import catalogue, corners, kit, pending, pincap
from ugrafit.setup import prepare
from ugrafit.spice import arcrun

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("UGRAFIT_BUILD", ROOT / "build"))
EDGES = ["rise", "fall"]
# The written value matches an INVx1 driver; the second opinion drives the same pins with INVxp33, the drive of the
# library's logic cells, whose slower edge overlaps more of the receiver's switching
SECOND = "INVxp33_ASAP7_75t"
# The first case of the second opinion, the largest input, the pin of the net with the most negative load part in the
# input edge study on the library of the gate edge, and the XOR2xp5 pin of the net whose path missed the path bound
PINS = [("NAND3xp33_ASAP7_75t_R", "A", "tt"), ("INVx8_ASAP7_75t_R", "A", "tt"), ("MAJIxp5_ASAP7_75t_SL", "B", "ss"),
        ("XOR2xp5_ASAP7_75t_SL", "B", "ss")]
BARE = 1e-6
PENDING = ROOT / "signoff" / "pending"
ROW = "ugrafit:unmet:pin-capacitance-driver"

# A swapped edge can only show on a pin whose rise and fall capacitances differ by more than the 10% of the comparison.
# The widest apart in the library of .ci/run is NOR2xp33_ASAP7_75t_R pin A at ff.
DIFFERING = [("NOR2xp33_ASAP7_75t_R", "A", "ff")]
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


def second_runs(name, pin, corner_name, loads):
    """The second driver into each side state of the pin, then into each capacitor of loads."""
    setup = prepare(catalogue.load_catalogue()[name], corners.load_corners(names=[corner_name])[corner_name])
    driver = kit.extract_cell(kit.netlist_path(setup.cell), f"{SECOND}_{name.rsplit('_', 1)[1]}")
    swap = {"driver": (driver.name, tuple(driver.ports), driver.text)}
    runs = [dataclasses.replace(run, **swap) for run in pincap.pin_runs(setup) if run.pin == pin]
    template = pincap.curve_runs(setup)[0]
    runs += [dataclasses.replace(template, key=f"{driver.name}/{corner_name}/capacitor/{load:g}", capacitor=load, **swap) for load in loads]
    return runs


def measure(case, tmp_path_factory):
    name, pin, corner = case
    rise_cap, fall_cap = liberty_capacitance(BUILD / "lib" / corner / f"{name}.lib", pin)
    loads = [BARE, rise_cap, fall_cap, 2 * rise_cap, 2 * fall_cap]
    runs = second_runs(name, pin, corner, loads)
    with arcrun.pool(1, tmp_path_factory.mktemp("pincap")) as pool:
        records = pool.map(pincap.simulate, runs)
    failed = [record for record in records if record["failure"]]
    assert not failed, f"{failed[0]['key']}: {failed[0]['failure']}"
    states = len(runs) - len(loads)
    delays = [pincap.DriverDelays(**record["delays"]) for record in records]
    pins, (bare, rise, fall, double_rise, double_fall) = delays[:states], delays[states:]
    print(f"\nLiberty {name} pin {pin} at {corner}: rise {rise_cap} fF, fall {fall_cap} fF; {SECOND} driver")
    for label, found in [(f"pin, state {record['key'].rsplit('/', 1)[1]}", delays[number]) for number, record in enumerate(records[:states])] \
            + [("bare", bare), ("rise C", rise), ("fall C", fall)]:
        print(f"driver delay with {label}: rise {found.rise:.3f} ps, fall {found.fall:.3f} ps")
    return {"case": case, "caps": (rise_cap, fall_cap), "bare": bare, "pins": pins, "rise": rise, "fall": fall,
            "double_rise": double_rise, "double_fall": double_fall}


@pytest.fixture(scope="module", params=PINS, ids=["/".join(case) for case in PINS])
def measured(request, tmp_path_factory):
    return measure(request.param, tmp_path_factory)


def pin_change(pins, bare, edge):
    """The median over the side states of the delay that the pin adds to the driver."""
    return statistics.median(getattr(found, edge) - getattr(bare, edge) for found in pins)


def change(loaded, bare, edge):
    return getattr(loaded, edge) - getattr(bare, edge)


def agrees(capacitor, pins, bare, edge):
    wanted = pin_change(pins, bare, edge)
    return abs(change(capacitor, bare, edge) - wanted) <= 0.1 * abs(wanted)


def excess(capacitor, pins, bare, edge):
    """How much more the capacitor adds to the driver's delay than the pin, in %."""
    return 100 * (change(capacitor, bare, edge) / pin_change(pins, bare, edge) - 1)


# Limits of the comparison

@pytest.mark.parametrize("edge", EDGES)
def test_agreement_ends_just_past_ten_percent_either_way(edge):
    bare, pins = pincap.DriverDelays(5.0, 5.0), [pincap.DriverDelays(15.0, 15.0)]
    for added, expected in ((10.99, True), (11.01, False), (9.01, True), (8.99, False)):
        capacitor = pincap.DriverDelays(5.0 + added, 5.0 + added)
        print(f"{edge}: the pin adds 10 ps, the capacitor {added} ps, agrees {agrees(capacitor, pins, bare, edge)}")
        assert agrees(capacitor, pins, bare, edge) is expected


@pytest.mark.parametrize("edge", EDGES)
def test_pin_change_is_the_median_over_unequal_states_in_both_orders(edge):
    bare = pincap.DriverDelays(5.0, 4.0)
    pins = [pincap.DriverDelays(15.0, 12.0), pincap.DriverDelays(13.0, 10.0), pincap.DriverDelays(19.0, 16.0)]
    wanted = {"rise": 10.0, "fall": 8.0}[edge]
    for ordered in (pins, pins[::-1]):
        assert pin_change(ordered, bare, edge) == pytest.approx(wanted)


@pytest.mark.parametrize("edge", EDGES)
def test_a_doubled_capacitance_fails_its_own_edge_only(edge):
    bare, pins = pincap.DriverDelays(5.0, 4.0), [pincap.DriverDelays(15.0, 12.0)]
    doubled = {"rise": pincap.DriverDelays(25.0, 12.0), "fall": pincap.DriverDelays(15.0, 20.0)}[edge]
    other = {"rise": "fall", "fall": "rise"}[edge]
    print(f"{edge} capacitance doubled: agrees on the {edge} edge {agrees(doubled, pins, bare, edge)}, "
          f"on the {other} edge {agrees(doubled, pins, bare, other)}")
    assert not agrees(doubled, pins, bare, edge)
    assert agrees(doubled, pins, bare, other)


# Liberty against the pin

@pytest.mark.parametrize("edge", EDGES)
def test_liberty_capacitance_loads_a_second_driver_as_the_pin_does(measured, edge):
    name, pin, corner = measured["case"]
    found = excess(measured[edge], measured["pins"], measured["bare"], edge)
    print(f"{name} pin {pin} at {corner} {edge}: the capacitor adds {found:+.1f}% against the pin's median over its side states")
    assert agrees(measured[edge], measured["pins"], measured["bare"], edge)


@pytest.mark.parametrize("edge", EDGES)
def test_check_catches_a_factor_of_two(measured, edge):
    found = excess(measured[f"double_{edge}"], measured["pins"], measured["bare"], edge)
    print(f"twice the Liberty value on the {edge} edge: {found:+.1f}%")
    assert not agrees(measured[f"double_{edge}"], measured["pins"], measured["bare"], edge)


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
        assert agrees(found[edge], found["pins"], found["bare"], edge)
    for used, edge in (("fall", "rise"), ("rise", "fall")):
        print(f"the {used} capacitance on the {edge} edge: {excess(found[used], found['pins'], found['bare'], edge):+.1f}%")
        assert not agrees(found[used], found["pins"], found["bare"], edge)
