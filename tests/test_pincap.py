# Pin capacitance by delay matching

import dataclasses

import numpy as np
import pytest

from ugrafit import catalogue, corners, pincap
from ugrafit.errors import MeasureError, TableError
from ugrafit.setup import prepare
from ugrafit.spice import arcrun
from ugrafit.spice.arcrun import RunError

CATALOGUE = catalogue.load_catalogue()
TABLE = corners.load_corners()

# A made-up curve whose rise and fall delays differ at every capacitor
CURVE = [(0.1, {"rise": 5.0, "fall": 4.0}), (0.2, {"rise": 6.0, "fall": 4.5}), (0.4, {"rise": 8.0, "fall": 6.5}),
         (0.8, {"rise": 11.0, "fall": 9.5})]


def setup_of(name, corner="tt"):
    return prepare(CATALOGUE[name], TABLE[corner])


# Matching on the driver's curve

@pytest.mark.parametrize("edge, delay, wanted", [("rise", 5.5, 0.15), ("rise", 7.0, 0.3), ("rise", 10.25, 0.7),
                                                 ("fall", 4.25, 0.15), ("fall", 5.5, 0.3), ("fall", 8.75, 0.7)])
def test_match_between_capacitors_in_every_interval(edge, delay, wanted):
    assert pincap.matched(CURVE, delay, edge, "case") == pytest.approx(wanted)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_match_at_the_curve_points_and_its_ends(edge):
    for load, delays in CURVE:
        assert pincap.matched(CURVE, delays[edge], edge, "case") == pytest.approx(load)


@pytest.mark.parametrize("edge, delay", [("rise", 4.99), ("rise", 11.01), ("fall", 3.99), ("fall", 9.51)])
def test_delay_just_off_the_curve_fails(edge, delay):
    with pytest.raises(TableError, match="outside its curve"):
        pincap.matched(CURVE, delay, edge, "case")


@pytest.mark.parametrize("curve", [CURVE[:1], [CURVE[1], CURVE[0]] + CURVE[2:],
                                   CURVE[:2] + [(0.4, {"rise": 6.0, "fall": 6.5})] + CURVE[3:]])
def test_short_unordered_or_flat_curve_fails(curve):
    with pytest.raises(TableError):
        pincap.matched(curve, 5.5, "rise", "case")


# Side states and medians

def test_held_states_of_a_gate_are_its_sensitising_states():
    found = pincap.held_states(setup_of("OAI21xp5_ASAP7_75t_R"))
    print(found)
    assert found == {"A1": [(("A2", 0), ("B", 1))], "A2": [(("A1", 0), ("B", 1))],
                     "B": [(("A1", 0), ("A2", 1)), (("A1", 1), ("A2", 0)), (("A1", 1), ("A2", 1))]}


def test_held_states_of_a_flip_flop_hold_the_other_input_at_either_level():
    found = pincap.held_states(setup_of("DFFHQNx1_ASAP7_75t_R"))
    assert found == {"CLK": [(("D", 0),), (("D", 1),)], "D": [(("CLK", 0),), (("CLK", 1),)]}
    runs = pincap.pin_runs(setup_of("DFFHQNx1_ASAP7_75t_R"))
    assert {run.cycles for run in runs} == {2} and {run.output for run in runs} == {"QN"}


def records_of(setup, delays_of):
    records = {}
    for run in pincap.curve_runs(setup):
        delays = 5.0 + 10.0 * run.capacitor
        records[run.key] = {"key": run.key, "delays": {"rise": delays, "fall": delays - 1.0}, "runs": 1, "failure": ""}
    for run in pincap.pin_runs(setup):
        rise, fall = delays_of[run.key.rsplit("/", 2)[1], run.key.rsplit("/", 1)[1]]
        records[run.key] = {"key": run.key, "delays": {"rise": 5.0 + 10.0 * rise, "fall": 4.0 + 10.0 * fall}, "runs": 1, "failure": ""}
    return records


@pytest.mark.parametrize("order", [1, -1])
def test_written_value_is_the_median_over_unequal_states_in_both_orders(order):
    setup = setup_of("OAI21xp5_ASAP7_75t_R")
    states = [("A10A21", (0.40, 0.30)), ("A11A20", (0.50, 0.36)), ("A11A21", (0.44, 0.34))][::order]
    delays = {("A1", "A20B1"): (0.3, 0.31), ("A2", "A10B1"): (0.32, 0.33), **{("B", state): pair for state, pair in states}}
    found, rows = pincap.capacitances(setup, records_of(setup, delays))
    print(found)
    assert found["B"] == (pytest.approx(0.44), pytest.approx(0.34))
    assert found["A1"] == (pytest.approx(0.3), pytest.approx(0.31))
    assert len(rows) == 5 and {row["pin"] for row in rows} == {"A1", "A2", "B"}


@pytest.mark.parametrize("which", ["pin", "curve", "missing"])
def test_failed_or_missing_run_fails_the_cell(which):
    setup = setup_of("NAND2xp33_ASAP7_75t_R")
    records = records_of(setup, {("A", "B1"): (0.3, 0.3), ("B", "A1"): (0.3, 0.3)})
    key = pincap.pin_runs(setup)[0].key if which == "pin" else pincap.curve_runs(setup)[3].key
    if which == "missing":
        del records[key]
    else:
        records[key] = {**records[key], "delays": None, "failure": "made-up failure"}
    with pytest.raises(TableError, match="made-up failure|not run"):
        pincap.capacitances(setup, records)


# Measurement of one run

def synthetic(run, delays, settle=True, points=20001):
    """Driver input and output of one run with the given output delays (ps) after each input edge's 50% crossing."""
    points_in, starts, stop = pincap.driver_wave(run, pincap.WINDOW)
    time = np.linspace(0.0, stop, points)
    drive = np.interp(time, *zip(*points_in))
    out = np.zeros_like(time)
    middles = []
    for start in starts:
        window = (time >= start) & (time <= start + 60)
        middles.append(time[window][np.argmin(np.abs(drive[window] - run.vdd / 2))])
    for number, start in enumerate(starts):
        rising = number % 2 == 0
        edge = middles[number] + (delays["rise"] if rising else delays["fall"])
        level = np.clip((time - edge) / 10.0 + 0.5, 0.0, 1.0) * run.vdd
        after = time >= start
        out[after] = level[after] if rising else run.vdd - level[after]
    if not settle:
        out[time >= starts[-1] - 1.0] = 0.9 * run.vdd
    return time * 1e-12, drive, out, starts, stop


def test_delays_of_a_made_up_run():
    run = pincap.pin_runs(setup_of("NAND2xp33_ASAP7_75t_R"))[0]
    time, drive, out, starts, stop = synthetic(run, {"rise": 7.0, "fall": 5.5})
    found, needed = pincap.measure_run(run, time, drive, out, starts, stop)
    print(found, needed)
    assert (found.rise, found.fall) == (pytest.approx(7.0, abs=0.02), pytest.approx(5.5, abs=0.02))
    assert needed == np.inf


def test_run_whose_driver_has_not_settled_fails():
    run = pincap.pin_runs(setup_of("NAND2xp33_ASAP7_75t_R"))[0]
    time, drive, out, starts, stop = synthetic(run, {"rise": 7.0, "fall": 5.5}, settle=False)
    with pytest.raises(MeasureError, match="not settled"):
        pincap.measure_run(run, time, drive, out, starts, stop)


def test_coarse_run_asks_for_a_finer_step():
    run = pincap.pin_runs(setup_of("NAND2xp33_ASAP7_75t_R"))[0]
    # Time points 1.4 ps apart on an output edge whose 10 to 90% time is 8 ps, where 0.8 ps is allowed
    time, drive, out, starts, stop = synthetic(run, {"rise": 7.0, "fall": 5.5}, points=200)
    _, needed = pincap.measure_run(run, time, drive, out, starts, stop)
    print(f"needed step {needed} ps")
    assert needed == pytest.approx(0.8, rel=0.02)


def test_runs_made_again_are_bounded():
    tries = []

    def never(window, step):
        tries.append((window, step))
        raise MeasureError("driver output not settled")
    with pytest.raises(RunError, match="not settled"):
        pincap.settled("case", never)
    print(tries)
    assert len(tries) == arcrun.RETRIES + 1 and tries[1][0] == 3 * pincap.WINDOW + 40.0

    tries.clear()

    def coarse(window, step):
        tries.append((window, step))
        return pincap.DriverDelays(7.0, 5.0), 0.5 * step
    with pytest.raises(RunError, match="too far apart"):
        pincap.settled("case", coarse)
    assert len(tries) == arcrun.STEP_REFINEMENTS + 1 and tries[1][1] == pytest.approx(0.4 * pincap.STEP)


# Decks

def test_deck_places_the_load_ahead_of_the_driver(tmp_path):
    setup = setup_of("INVx1_ASAP7_75t_R")
    text, starts, stop = pincap.deck_text(pincap.pin_runs(setup)[0], tmp_path / "subckts.sp", pincap.WINDOW)
    print(text)
    lines = text.splitlines()
    load = next(number for number, line in enumerate(lines) if line.startswith("xload "))
    driver = next(number for number, line in enumerate(lines) if line.startswith("xdriver "))
    assert load < driver
    assert lines[load] == "xload vss vdd driven out INVx1_ASAP7_75t_R" and "cout out 0 2f" in lines
    assert lines[driver] == "xdriver vss vdd drive driven INVx1_ASAP7_75t_R"
    assert len(starts) == 2 and stop > starts[-1] + pincap.WINDOW
    text, _, _ = pincap.deck_text(pincap.curve_runs(setup)[0], tmp_path / "subckts.sp", pincap.WINDOW)
    assert "cpin driven 0 0.05f" in text and "xload" not in text


# Second simulation: a capacitor in place of the pin

def test_capacitor_between_curve_points_matches_itself(tmp_path):
    setup = setup_of("NAND2xp33_ASAP7_75t_SL", "ss")
    curve = pincap.curve_runs(setup)
    probe = dataclasses.replace(curve[0], key="probe", capacitor=0.37)
    with arcrun.pool(2, tmp_path) as pool:
        records = {record["key"]: record for record in pool.map(pincap.simulate, curve + [probe])}
    assert not any(record["failure"] for record in records.values())
    points = [(run.capacitor, records[run.key]["delays"]) for run in curve]
    for edge in ("rise", "fall"):
        found = pincap.matched(points, records["probe"]["delays"][edge], edge, "probe")
        print(f"0.37 fF on the {edge} edge matches {found:.5f} fF")
        assert found == pytest.approx(0.37, rel=0.005)
