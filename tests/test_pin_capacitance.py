# Pin capacitance against a driving inverter

import multiprocessing
import os
import re
from pathlib import Path

import pytest

from ugrafit import catalogue, corners, pending, pincap
from ugrafit.setup import prepare

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("UGRAFIT_BUILD", ROOT / "build"))
EDGES = ["rise", "fall"]
# The first case of the second opinion, the largest input, and the pin of the net with the most negative load part in
# the input edge study on the library of the gate edge (INVx1_ASAP7_75t_SL at ss driving NOR2xp33 B, MAJIxp5 B and AOI22xp33 A2)
PINS = [("NAND3xp33_ASAP7_75t_R", "A", "tt"), ("INVx8_ASAP7_75t_R", "A", "tt"), ("MAJIxp5_ASAP7_75t_SL", "B", "ss")]

# The output of INVx8, and of MAJIxp5 at ss, switches while its input is still between its thresholds, and part of
# that Miller charge reaches the INVx1 driver only after its 50% point, so the capacitor loads the driver more than
# the pin does on both edges. These edges are listed misses (ugrafit:unmet:pin-capacitance-driver on signoff/pending),
# strict so that a pass shows, each held to the excess in % that the row gives so that a grosser fault still fails.
LISTED = {("INVx8_ASAP7_75t_R", "A", "tt", "rise"): 25.2, ("INVx8_ASAP7_75t_R", "A", "tt", "fall"): 19.6,
          ("MAJIxp5_ASAP7_75t_SL", "B", "ss", "rise"): 13.7, ("MAJIxp5_ASAP7_75t_SL", "B", "ss", "fall"): 11.3}
PENDING = ROOT / "signoff" / "pending"
ROW = "ugrafit:unmet:pin-capacitance-driver"

# A swapped edge can only show on a pin whose rise and fall capacitances differ by more than 20%. A search of the
# 207 input pins in build/lib, on the build behind ugrafit:unmet:pin-capacitance-driver, found none. The widest apart
# is NAND3xp33_ASAP7_75t_R pin A at ff (15.7%).
DIFFERING = []
SPREAD = 0.2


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


def delays_in_worker(name, pin, corner_name, loads, folder):
    cell = catalogue.load_catalogue()[name]
    corner = corners.load_corners(names=[corner_name])[corner_name]
    setup = prepare(cell, corner)
    levels = [spec.levels for spec in setup.specs if spec.input == pin][0]
    from ugrafit.spice.engine import Engine
    engine = Engine()
    return [pincap.driver_delays(setup, pin, levels, load, folder, engine) for load in loads]


def measure(case, tmp_path_factory):
    name, pin_name, corner = case
    rise_cap, fall_cap = liberty_capacitance(BUILD / "lib" / corner / f"{name}.lib", pin_name)
    folder = tmp_path_factory.mktemp("pincap")
    loads = [1e-6, None, rise_cap, fall_cap, 2 * rise_cap, 2 * fall_cap]
    context = multiprocessing.get_context("fork")
    with context.Pool(1) as pool:
        bare, pin, rise_load, fall_load, double_rise, double_fall = pool.apply(delays_in_worker,
                                                                               (name, pin_name, corner, loads, str(folder)))
    print(f"\nLiberty {name} pin {pin_name} at {corner}: rise {rise_cap} fF, fall {fall_cap} fF")
    for label, found in (("bare", bare), ("pin", pin), ("rise C", rise_load), ("fall C", fall_load)):
        print(f"driver delay with {label}: rise {found.rise:.3f} ps, fall {found.fall:.3f} ps")
    return {"case": case, "caps": (rise_cap, fall_cap), "bare": bare, "pin": pin, "rise": rise_load, "fall": fall_load,
            "double_rise": double_rise, "double_fall": double_fall}


@pytest.fixture(scope="module", params=PINS, ids=["/".join(case) for case in PINS])
def measured(request, tmp_path_factory):
    return measure(request.param, tmp_path_factory)


def change(loaded, bare, edge):
    return getattr(loaded, edge) - getattr(bare, edge)


def agrees(capacitor, pin, bare, edge):
    wanted = change(pin, bare, edge)
    return abs(change(capacitor, bare, edge) - wanted) <= 0.1 * abs(wanted)


def report(label, capacitor, pin, bare, edge):
    wanted, found = change(pin, bare, edge), change(capacitor, bare, edge)
    print(f"{label} on the {edge} edge: the pin adds {wanted:.3f} ps, the capacitor {found:.3f} ps ({100 * (found / wanted - 1):+.1f}%)")


# Limits of the comparison

@pytest.mark.parametrize("edge", EDGES)
def test_agreement_ends_just_past_ten_percent_either_way(edge):
    bare, pin = pincap.DriverDelays(5.0, 5.0), pincap.DriverDelays(15.0, 15.0)
    for added, expected in ((10.99, True), (11.01, False), (9.01, True), (8.99, False)):
        capacitor = pincap.DriverDelays(5.0 + added, 5.0 + added)
        print(f"{edge}: the pin adds 10 ps, the capacitor {added} ps, agrees {agrees(capacitor, pin, bare, edge)}")
        assert agrees(capacitor, pin, bare, edge) is expected


@pytest.mark.parametrize("edge", EDGES)
def test_a_doubled_capacitance_fails_its_own_edge_only(edge):
    bare, pin = pincap.DriverDelays(5.0, 4.0), pincap.DriverDelays(15.0, 12.0)
    doubled = {"rise": pincap.DriverDelays(25.0, 12.0), "fall": pincap.DriverDelays(15.0, 20.0)}[edge]
    other = {"rise": "fall", "fall": "rise"}[edge]
    print(f"{edge} capacitance doubled: agrees on the {edge} edge {agrees(doubled, pin, bare, edge)}, "
          f"on the {other} edge {agrees(doubled, pin, bare, other)}")
    assert not agrees(doubled, pin, bare, edge)
    assert agrees(doubled, pin, bare, other)


# Liberty against the pin

@pytest.mark.parametrize("edge", EDGES)
def test_liberty_capacitance_loads_the_driver_as_the_pin_does(measured, edge, request):
    name, pin_name, corner = measured["case"]
    # Count only a failed comparison as the listed miss, so that a crash in the run still fails
    if (name, pin_name, corner, edge) in LISTED:
        request.applymarker(pytest.mark.xfail(strict=True, raises=AssertionError,
                                              reason=f"listed miss: {edge} capacitance against an INVx1 driver"))
    report(f"{name} pin {pin_name} at {corner}", measured[edge], measured["pin"], measured["bare"], edge)
    assert agrees(measured[edge], measured["pin"], measured["bare"], edge)


def excess(capacitor, pin, bare, edge):
    """How much more the capacitor adds to the driver's delay than the pin, in %."""
    return 100 * (change(capacitor, bare, edge) / change(pin, bare, edge) - 1)


def within_listed(capacitor, pin, bare, edge, listed):
    return excess(capacitor, pin, bare, edge) <= listed + 0.05


@pytest.mark.parametrize("edge", EDGES)
def test_listed_miss_is_no_larger_than_its_listed_figure(measured, edge):
    name, pin_name, corner = measured["case"]
    if (name, pin_name, corner, edge) not in LISTED:
        pytest.skip(f"{name} pin {pin_name} at {corner} {edge} is not a listed miss")
    listed = LISTED[name, pin_name, corner, edge]
    found = excess(measured[edge], measured["pin"], measured["bare"], edge)
    print(f"{name} pin {pin_name} at {corner} {edge}: {found:+.2f}% against the listed {listed:+.1f}%")
    assert within_listed(measured[edge], measured["pin"], measured["bare"], edge, listed)
    assert not within_listed(measured[f"double_{edge}"], measured["pin"], measured["bare"], edge, listed)


def test_listed_figures_stand_on_the_pending_row():
    reason = dict(pending.read_pending(PENDING)).get(ROW)
    assert reason is not None, f"{ROW} is not on {PENDING}"
    for (name, pin_name, corner, edge), figure in LISTED.items():
        print(f"{name} pin {pin_name} at {corner} {edge}: +{figure:.1f}%")
        assert name in reason and f"+{figure:.1f}%" in reason


@pytest.mark.parametrize("listed, added, expected", [(25.2, 12.52, True), (25.2, 12.53, False), (11.3, 11.13, True), (11.3, 11.14, False)])
def test_listed_figure_ends_just_past_it(listed, added, expected):
    # The pin adds 10 ps; 12.52 ps is +25.2% and 12.53 ps +25.3%
    bare, pin = pincap.DriverDelays(5.0, 5.0), pincap.DriverDelays(15.0, 15.0)
    capacitor = pincap.DriverDelays(5.0 + added, 5.0 + added)
    assert within_listed(capacitor, pin, bare, "rise", listed) is expected


@pytest.mark.parametrize("edge", EDGES)
def test_check_catches_a_factor_of_two(measured, edge):
    report("twice the Liberty value", measured[f"double_{edge}"], measured["pin"], measured["bare"], edge)
    assert not agrees(measured[f"double_{edge}"], measured["pin"], measured["bare"], edge)


@pytest.mark.parametrize("case", DIFFERING or [None], ids=lambda case: "/".join(case) if case else "none")
def test_check_catches_a_swapped_edge_where_the_edges_differ(case, tmp_path_factory):
    if case is None:
        pytest.skip(f"no input pin in {BUILD / 'lib'} has rise and fall capacitances more than {100 * SPREAD:.0f}% apart, "
                    "so a swapped edge cannot show")
    found = measure(case, tmp_path_factory)
    rise_cap, fall_cap = found["caps"]
    assert abs(rise_cap - fall_cap) > SPREAD * max(rise_cap, fall_cap), f"rise {rise_cap} fF and fall {fall_cap} fF are too close"
    bare, pin = found["bare"], found["pin"]
    report("the fall capacitance", found["fall"], pin, bare, "rise")
    report("the rise capacitance", found["rise"], pin, bare, "fall")
    assert not agrees(found["fall"], pin, bare, "rise")
    assert not agrees(found["rise"], pin, bare, "fall")
