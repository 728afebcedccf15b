# Pin capacitance by matching a driver and the pin's cell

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

# A made-up curve whose rise and fall delays and slews differ at every capacitor
CURVE = [(0.1, {"rise": 5.0, "fall": 4.0, "rise_slew": 8.0, "fall_slew": 6.0}),
         (0.2, {"rise": 6.0, "fall": 4.5, "rise_slew": 10.0, "fall_slew": 7.0}),
         (0.4, {"rise": 8.0, "fall": 6.5, "rise_slew": 14.0, "fall_slew": 11.0}),
         (0.8, {"rise": 11.0, "fall": 9.5, "rise_slew": 22.0, "fall_slew": 17.0})]


def cell(slew):
    """A made-up cell delay at the driver's output slew: 3 ps and half the slew."""
    return 3.0 + 0.5 * slew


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


# Matching the pair of the driver and the cell: the pair delay at each curve point is the driver's delay and the
# cell's at the driver's slew, rise 12, 14, 18, 25 ps and fall 10, 11, 15, 21 ps

@pytest.mark.parametrize("edge, pair, wanted", [("rise", 13.0, 0.15), ("rise", 16.0, 0.3), ("rise", 21.5, 0.6),
                                                ("fall", 10.5, 0.15), ("fall", 13.0, 0.3), ("fall", 18.0, 0.6)])
def test_pair_match_between_capacitors_in_every_interval(edge, pair, wanted):
    assert pincap.pair_matched(CURVE, pair, edge, cell, "case") == pytest.approx(wanted)


@pytest.mark.parametrize("edge, pair", [("rise", 11.99), ("rise", 25.01), ("fall", 9.99), ("fall", 21.01)])
def test_pair_just_off_the_curve_fails(edge, pair):
    with pytest.raises(TableError, match="outside its curve"):
        pincap.pair_matched(CURVE, pair, edge, cell, "case")


def test_pair_that_does_not_rise_with_the_capacitor_fails():
    with pytest.raises(TableError, match="does not rise"):
        pincap.pair_matched(CURVE, 14.0, "rise", lambda slew: 30.0 - slew, "case")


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


class Linear:
    """A made-up delay model of the cell: base and 0.5 of the slew, whatever the load."""

    def __init__(self, base):
        self.base = base

    def __call__(self, slew, load):
        return self.base + 0.5 * slew


def models_of(setup, base=None):
    """cell_delays of made-up models whose output rise and fall differ: 3 ps and 2 ps, or base[output edge]."""
    base = base or {"rise": 3.0, "fall": 2.0}
    return {(spec.input, tuple(spec.levels)): (spec.sense, {("delay", edge): Linear(base[edge]) for edge in ("rise", "fall")})
            for spec in setup.specs}


def records_of(setup, loads_of, base=None, pair_loads=None):
    """Records of every run, each pin run delaying the driver and timing the pair as a capacitor of
    loads_of[pin, state, driver] would, or the pair as one of pair_loads[pin, state, driver] where that is given.

    A driver's curve is 5 ps and 10 ps/fF on the rising edge, 4 ps and 10 ps/fF on the falling one (6 and 12 on
    NOR2xp33), with a slew of 8 ps and 20 ps/fF.
    """
    base = base or {"rise": 3.0, "fall": 2.0}
    senses = {(spec.input, tuple(spec.levels)): spec.sense for spec in setup.specs}

    def curve(run, rise, fall):
        weak = run.kind == "NOR2xp33"
        return {"rise": 5.0 + (12.0 if weak else 10.0) * rise, "fall": 4.0 + (12.0 if weak else 10.0) * fall,
                "rise_slew": 8.0 + 20.0 * rise, "fall_slew": 8.0 + 20.0 * fall}

    def delays(run, rise, fall, pair=None):
        found = curve(run, rise, fall)
        if run.paired:
            at = curve(run, *pair) if pair else found
            for edge in ("rise", "fall"):
                out = edge if senses[run.pin, run.levels] == "positive_unate" else {"rise": "fall", "fall": "rise"}[edge]
                found[f"pair_{edge}"] = at[edge] + base[out] + 0.5 * at[f"{edge}_slew"]
        return found
    records = {}
    for run in pincap.curve_runs(setup):
        records[run.key] = {"key": run.key, "delays": delays(run, run.capacitor, run.capacitor), "runs": 1, "failure": ""}
    for run in pincap.pin_runs(setup):
        key = (run.pin, pincap.state_name(run.levels), run.kind)
        records[run.key] = {"key": run.key, "delays": delays(run, *loads_of[key], (pair_loads or {}).get(key)), "runs": 1, "failure": ""}
    return records


def same_on_both(loads):
    return {(pin, state, kind): pair for (pin, state), pair in loads.items() for kind in ("INVx1", "NOR2xp33")}


@pytest.mark.parametrize("order", [1, -1])
def test_written_value_is_the_median_over_unequal_states_in_both_orders(order):
    setup = setup_of("OAI21xp5_ASAP7_75t_R")
    states = [("A10A21", (0.40, 0.30)), ("A11A20", (0.50, 0.36)), ("A11A21", (0.44, 0.34))][::order]
    loads = same_on_both({("A1", "A20B1"): (0.3, 0.31), ("A2", "A10B1"): (0.32, 0.33), **{("B", state): pair for state, pair in states}})
    found, rows = pincap.capacitances(setup, records_of(setup, loads), models_of(setup))
    print(found)
    assert found["B"] == (pytest.approx(0.44), pytest.approx(0.34))
    assert found["A1"] == (pytest.approx(0.3), pytest.approx(0.31))
    assert len(rows) == 10 and {row["pin"] for row in rows} == {"A1", "A2", "B"} and all(row["pair_rise_ff"] != "" for row in rows)


@pytest.mark.parametrize("weak_first", [True, False])
def test_written_value_is_the_larger_over_unequal_drivers_in_both_orders(weak_first):
    setup = setup_of("NAND2xp33_ASAP7_75t_R")
    larger, smaller = (0.45, 0.42), (0.38, 0.35)
    loads = {("A", "B1", "NOR2xp33"): larger if weak_first else smaller, ("A", "B1", "INVx1"): smaller if weak_first else larger,
             ("B", "A1", "NOR2xp33"): (0.40, 0.30), ("B", "A1", "INVx1"): (0.36, 0.33)}
    found, _ = pincap.capacitances(setup, records_of(setup, loads), models_of(setup))
    print(found)
    assert found["A"] == (pytest.approx(0.45), pytest.approx(0.42))
    assert found["B"] == (pytest.approx(0.40), pytest.approx(0.33))


@pytest.mark.parametrize("pair_first", [True, False])
def test_each_run_takes_the_larger_of_its_driver_and_pair_matches_in_both_orders(pair_first):
    setup = setup_of("NAND2xp33_ASAP7_75t_R")
    loads = same_on_both({("A", "B1"): (0.3, 0.3), ("B", "A1"): (0.3, 0.3)})
    larger = {("A", "B1", kind): (0.36, 0.34) for kind in ("INVx1", "NOR2xp33")}
    smaller = {("A", "B1", kind): (0.26, 0.24) for kind in ("INVx1", "NOR2xp33")}
    pair_loads = larger if pair_first else smaller
    found, rows = pincap.capacitances(setup, records_of(setup, loads, pair_loads=pair_loads), models_of(setup))
    print(found)
    assert found["A"] == ((pytest.approx(0.36), pytest.approx(0.34)) if pair_first else (pytest.approx(0.3), pytest.approx(0.3)))
    assert found["B"] == (pytest.approx(0.3), pytest.approx(0.3))
    row = next(row for row in rows if row["pin"] == "A")
    assert (row["driver_rise_ff"], row["pair_rise_ff"]) == (pytest.approx(0.3), pytest.approx(0.36 if pair_first else 0.26))


def test_pair_takes_the_cell_delay_of_its_output_edge():
    # NAND2xp33 inverts, so the pin's rise is timed with the cell's fall delay. The made-up cell is 4 ps slower on its
    # rising output, and the pair gains 20 ps/fF on INVx1 and 22 ps/fF on NOR2xp33, so swapped edges move the rising
    # pin's pair match down to below its driver match and the falling pin's up by 4/20 fF.
    setup = setup_of("NAND2xp33_ASAP7_75t_R")
    loads = same_on_both({("A", "B1"): (0.3, 0.3), ("B", "A1"): (0.3, 0.3)})
    records = records_of(setup, loads, {"rise": 6.0, "fall": 2.0})
    found, _ = pincap.capacitances(setup, records, models_of(setup, {"rise": 6.0, "fall": 2.0}))
    assert found["A"] == (pytest.approx(0.3), pytest.approx(0.3))
    swapped, _ = pincap.capacitances(setup, records, models_of(setup, {"rise": 2.0, "fall": 6.0}))
    print(found, swapped)
    assert swapped["A"][0] == pytest.approx(0.3) and swapped["A"][1] == pytest.approx(0.3 + 4.0 / 20.0)


def test_flip_flop_pins_match_the_driver_delay():
    setup = setup_of("DFFHQNx1_ASAP7_75t_R")
    loads = same_on_both({("CLK", "D0"): (0.40, 0.41), ("CLK", "D1"): (0.42, 0.43), ("D", "CLK0"): (0.50, 0.52), ("D", "CLK1"): (0.54, 0.56)})
    found, rows = pincap.capacitances(setup, records_of(setup, loads))
    print(found)
    assert found == {"CLK": (pytest.approx(0.41), pytest.approx(0.42)), "D": (pytest.approx(0.52), pytest.approx(0.54))}
    assert {row["pair_rise_ff"] for row in rows} == {""}


def test_delay_model_of_another_sense_fails():
    setup = setup_of("NAND2xp33_ASAP7_75t_R")
    records = records_of(setup, same_on_both({("A", "B1"): (0.3, 0.3), ("B", "A1"): (0.3, 0.3)}))
    models = {key: ("positive_unate", fits) for key, (_, fits) in models_of(setup).items()}
    with pytest.raises(TableError, match="the delay model is positive_unate"):
        pincap.capacitances(setup, records, models)


def test_paired_run_without_the_cell_model_fails():
    setup = setup_of("NAND2xp33_ASAP7_75t_R")
    records = records_of(setup, same_on_both({("A", "B1"): (0.3, 0.3), ("B", "A1"): (0.3, 0.3)}))
    with pytest.raises(TableError, match="no delay model"):
        pincap.capacitances(setup, records, {})


@pytest.mark.parametrize("which", ["pin", "curve", "missing"])
def test_failed_or_missing_run_fails_the_cell(which):
    setup = setup_of("NAND2xp33_ASAP7_75t_R")
    records = records_of(setup, same_on_both({("A", "B1"): (0.3, 0.3), ("B", "A1"): (0.3, 0.3)}))
    key = pincap.pin_runs(setup)[-1].key if which == "pin" else pincap.curve_runs(setup)[-3].key
    if which == "missing":
        del records[key]
    else:
        records[key] = {**records[key], "delays": None, "failure": "made-up failure"}
    with pytest.raises(TableError, match="made-up failure|not run"):
        pincap.capacitances(setup, records, models_of(setup))


# Measurement of one run

def edges_after(time, drive, starts, delays, vdd, first, width):
    """A waveform that starts at first and switches width ps wide, delays[rise or fall] after each input edge's 50%."""
    wave = np.full_like(time, first)
    for number, start in enumerate(starts):
        window = (time >= start) & (time <= start + 60)
        middle = time[window][np.argmin(np.abs(drive[window] - vdd / 2))]
        rising = (number % 2 == 0) == (first == 0.0)
        edge = middle + delays["rise" if number % 2 == 0 else "fall"]
        level = np.clip((time - edge) / width + 0.5, 0.0, 1.0) * vdd
        after = time >= start
        wave[after] = level[after] if rising else vdd - level[after]
    return wave


def synthetic(run, delays, settle=True, points=20001, pairs=None):
    """Driver input, driver output and cell output of one run: the driver's output delays (ps) after each input
    edge's 50% crossing, 10 ps wide, and the inverting cell's output 20 ps wide, pairs (ps) after it."""
    points_in, starts, stop = pincap.driver_wave(run, pincap.WINDOW)
    time = np.linspace(0.0, stop, points)
    drive = np.interp(time, *zip(*points_in))
    out = edges_after(time, drive, starts, delays, run.vdd, 0.0, 10.0)
    if not settle:
        out[time >= starts[-1] - 1.0] = 0.9 * run.vdd
    cell_out = edges_after(time, drive, starts, pairs or {"rise": 20.0, "fall": 16.0}, run.vdd, run.vdd, 20.0)
    return time * 1e-12, drive, out, starts, stop, cell_out


def test_delays_of_a_made_up_run():
    run = pincap.pin_runs(setup_of("NAND2xp33_ASAP7_75t_R"))[0]
    time, drive, out, starts, stop, cell_out = synthetic(run, {"rise": 7.0, "fall": 5.5}, pairs={"rise": 21.0, "fall": 17.5})
    found, needed = pincap.measure_run(run, time, drive, out, starts, stop, cell_out)
    print(found, needed)
    assert (found.rise, found.fall) == (pytest.approx(7.0, abs=0.02), pytest.approx(5.5, abs=0.02))
    assert (found.rise_slew, found.fall_slew) == (pytest.approx(8.0, abs=0.02), pytest.approx(8.0, abs=0.02))
    assert (found.pair_rise, found.pair_fall) == (pytest.approx(21.0, abs=0.02), pytest.approx(17.5, abs=0.02))
    assert needed == np.inf


def test_run_whose_driver_has_not_settled_fails():
    run = pincap.pin_runs(setup_of("NAND2xp33_ASAP7_75t_R"))[0]
    time, drive, out, starts, stop, cell_out = synthetic(run, {"rise": 7.0, "fall": 5.5}, settle=False)
    with pytest.raises(MeasureError, match="not settled"):
        pincap.measure_run(run, time, drive, out, starts, stop, cell_out)


def test_paired_run_without_a_switching_cell_output_fails():
    run = pincap.pin_runs(setup_of("NAND2xp33_ASAP7_75t_R"))[0]
    time, drive, out, starts, stop, cell_out = synthetic(run, {"rise": 7.0, "fall": 5.5})
    with pytest.raises(MeasureError, match="no waveform"):
        pincap.measure_run(run, time, drive, out, starts, stop)
    with pytest.raises(MeasureError, match="from one rail to the other"):
        pincap.measure_run(run, time, drive, out, starts, stop, np.full_like(time, run.vdd))


def test_paired_run_whose_output_switches_against_its_sense_fails():
    # NAND2xp33 inverts, so a cell output that follows the pin is not its arc
    run = pincap.pin_runs(setup_of("NAND2xp33_ASAP7_75t_R"))[0]
    assert run.sense == "negative_unate"
    time, drive, out, starts, stop, cell_out = synthetic(run, {"rise": 7.0, "fall": 5.5})
    with pytest.raises(MeasureError, match="not a whole fall"):
        pincap.measure_run(run, time, drive, out, starts, stop, run.vdd - cell_out)


def test_coarse_run_asks_for_a_finer_step():
    run = pincap.pin_runs(setup_of("NAND2xp33_ASAP7_75t_R"))[0]
    # Time points 1.4 ps apart on an output edge whose 10 to 90% time is 8 ps, where 0.8 ps is allowed
    time, drive, out, starts, stop, cell_out = synthetic(run, {"rise": 7.0, "fall": 5.5}, points=200)
    _, needed = pincap.measure_run(run, time, drive, out, starts, stop, cell_out)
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
    runs = pincap.pin_runs(setup)
    assert [run.kind for run in runs] == ["INVx1", "NOR2xp33"] and len({run.key for run in runs}) == 2
    for run, driver in zip(runs, ["xdriver vss vdd drive driven INVx1_ASAP7_75t_R", "xdriver vss vdd drive vss driven NOR2xp33_ASAP7_75t_R"]):
        text, starts, stop = pincap.deck_text(run, tmp_path / "subckts.sp", pincap.WINDOW)
        print(text)
        lines = text.splitlines()
        load = next(number for number, line in enumerate(lines) if line.startswith("xload "))
        at = next(number for number, line in enumerate(lines) if line.startswith("xdriver "))
        assert load < at
        assert lines[load] == "xload vss vdd driven out INVx1_ASAP7_75t_R" and "cout out 0 2f" in lines
        assert lines[at] == driver and lines[at + 2] == ".optran 1 1 1 1p 1n 0"
        started, _, _ = pincap.deck_text(run, tmp_path / "subckts.sp", pincap.WINDOW, pincap.STARTS[1])
        assert started.splitlines()[at + 1] == ".ic v(driven)=0"
        assert len(starts) == 2 and stop > starts[-1] + pincap.WINDOW
    text, _, _ = pincap.deck_text(pincap.curve_runs(setup)[0], tmp_path / "subckts.sp", pincap.WINDOW)
    assert "cpin driven 0 0.05f" in text and "xload" not in text


# Second simulation: a capacitor in place of the pin

@pytest.mark.parametrize("kind", [kind for kind, _, _ in pincap.DRIVERS])
def test_capacitor_between_curve_points_matches_itself(tmp_path, kind):
    setup = setup_of("NAND2xp33_ASAP7_75t_SL", "ss")
    curve = [run for run in pincap.curve_runs(setup) if run.kind == kind]
    probe = dataclasses.replace(curve[0], key="probe", capacitor=0.37)
    with arcrun.pool(2, tmp_path) as pool:
        records = {record["key"]: record for record in pool.map(pincap.simulate, curve + [probe])}
    assert not any(record["failure"] for record in records.values())
    points = [(run.capacitor, records[run.key]["delays"]) for run in curve]
    for edge in ("rise", "fall"):
        found = pincap.matched(points, records["probe"]["delays"][edge], edge, "probe")
        print(f"{kind}: 0.37 fF on the {edge} edge matches {found:.5f} fF")
        assert found == pytest.approx(0.37, rel=0.005)


# Operating points that fail

@pytest.mark.parametrize("name, corner, pin, start", [("BUFx2_ASAP7_75t_R", "tt", "A", ".ic v(driven)=0"),
                                                      ("NOR2xp33_ASAP7_75t_R", "tt", "B", "operating point")])
def test_run_whose_operating_point_fails_starts_from_the_initial_condition(tmp_path, name, corner, pin, start):
    setup = setup_of(name, corner)
    (run,) = [run for run in pincap.pin_runs(setup) if run.pin == pin and run.kind == "NOR2xp33"]
    with arcrun.pool(1, tmp_path) as pool:
        (record,) = pool.map(pincap.simulate, [run])
    print(record)
    assert record["failure"] == "" and record["start"] == start
