# Shared fits: mapped pairs, their priors and the fallback to the own design

import json
import math
from pathlib import Path

import numpy as np
import pytest

from ugrafit import characterize, model, sharing, study
from ugrafit.errors import FitError

CASES = Path(__file__).parent / "cases" / "study"
INDEX_1 = [1.0, 5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
INDEX_2 = [0.2, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04]
DOMAIN = model.Domain(1.0, 320.0, 0.2, 23.04)


def prior_surface(slews, loads):
    slews, loads = np.asarray(slews, float), np.asarray(loads, float)
    return 4.0 + 6.0 * loads + 0.05 * slews + 0.3 * slews * loads / (slews + 8.0 * loads)


class Prior:
    """A stand-in for a fitted prior pair, with its own intrinsic figures."""

    def __call__(self, slews, loads):
        return prior_surface(slews, loads)

    def intrinsic(self):
        return {"d0": 4.0, "R": 6.0, "k": 0.05}

    def to_json(self):
        return {"form": "stand-in"}


def mapped_truth(slews, loads, a=3.0, kappa=1.6, tau=1.4, r=0.5, q=0.02):
    slews, loads = np.asarray(slews, float), np.asarray(loads, float)
    return a + kappa * prior_surface(slews / tau, loads) + r * loads + q * slews


# Keys and designs

def test_prior_of_each_pair():
    keys = ["X/tt/A/B0", "X/tt/A/B1", "X/ss/A/B0", "X/ss/A/B1", "X/tt/B/A0"]
    both = sharing.Sharing("both", True, True, 3, 3, 1, characterize.CANDIDATE)
    assert [both.prior_of(key, keys) for key in keys] == [None, "X/tt/A/B0", "X/tt/A/B0", "X/tt/A/B1", None]
    states = sharing.Sharing("states", True, False, 3, 3, 1, characterize.CANDIDATE)
    assert [states.prior_of(key, keys) for key in keys] == [None, "X/tt/A/B0", None, "X/ss/A/B0", None]
    corners = sharing.Sharing("corners", False, True, 3, 3, 1, characterize.CANDIDATE)
    assert [corners.prior_of(key, keys) for key in keys] == [None, None, "X/tt/A/B0", "X/tt/A/B1", None]

    # Without tt in the run, an ss pair takes the first state of its own corner
    alone = ["X/ss/A/B0", "X/ss/A/B1"]
    assert [both.prior_of(key, alone) for key in alone] == [None, "X/ss/A/B0"]


def test_prior_across_cells():
    keys = ["INVx8_ASAP7_75t_R/tt/A/-", "INVx1_ASAP7_75t_R/tt/A/-", "INVx1_ASAP7_75t_L/tt/A/-", "INVx1_ASAP7_75t_L/ss/A/-",
            "OAI21xp5_ASAP7_75t_L/tt/A1/A20B1", "NOR2xp33_ASAP7_75t_L/tt/A/B0", "NOR2xp33_ASAP7_75t_L/tt/B/A0",
            "NAND3xp33_ASAP7_75t_R/tt/A/B1C1", "NAND3xp33_ASAP7_75t_R/tt/B/A1C1", "NAND3xp33_ASAP7_75t_R/tt/C/A1B1"]
    mapped = sharing.Sharing("across", True, True, 3, 3, 1, characterize.CANDIDATE, sharing.FROM_R, sharing.KIN, False)
    found = {key: mapped.prior_of(key, keys) for key in keys}
    print("\n".join(f"{key} <- {prior}" for key, prior in found.items()))
    assert found == {
        "INVx8_ASAP7_75t_R/tt/A/-": None,
        "INVx1_ASAP7_75t_R/tt/A/-": "INVx8_ASAP7_75t_R/tt/A/-",
        "INVx1_ASAP7_75t_L/tt/A/-": "INVx1_ASAP7_75t_R/tt/A/-",
        "INVx1_ASAP7_75t_L/ss/A/-": "INVx1_ASAP7_75t_L/tt/A/-",
        "OAI21xp5_ASAP7_75t_L/tt/A1/A20B1": None,
        # NOR2xp33 maps OAI21xp5 in its own flavour where its R flavour is not in the run
        "NOR2xp33_ASAP7_75t_L/tt/A/B0": "OAI21xp5_ASAP7_75t_L/tt/A1/A20B1",
        # OAI21xp5 A2 is not in the run, so NOR2xp33 B has no prior
        "NOR2xp33_ASAP7_75t_L/tt/B/A0": None,
        "NAND3xp33_ASAP7_75t_R/tt/A/B1C1": None,
        "NAND3xp33_ASAP7_75t_R/tt/B/A1C1": None,
        "NAND3xp33_ASAP7_75t_R/tt/C/A1B1": None,
    }

    # With pins, every arc after the first maps the cell's first arc
    pins = sharing.Sharing("pins", True, True, 3, 3, 1, characterize.CANDIDATE, sharing.FROM_R, sharing.KIN, True)
    assert [pins.prior_of(key, keys) for key in keys[-3:]] == [None, "NAND3xp33_ASAP7_75t_R/tt/A/B1C1", "NAND3xp33_ASAP7_75t_R/tt/A/B1C1"]
    assert pins.prior_of("NOR2xp33_ASAP7_75t_L/tt/B/A0", keys) == "NOR2xp33_ASAP7_75t_L/tt/A/B0"

    # Without the flavour map an L pair looks for its kin in its own flavour, which is not in the run here
    kin_only = sharing.Sharing("kin", True, True, 3, 3, 1, characterize.CANDIDATE, (), sharing.KIN, False)
    assert kin_only.prior_of("INVx1_ASAP7_75t_L/tt/A/-", keys) is None
    plain = sharing.Sharing("plain", True, True, 3, 3, 1, characterize.CANDIDATE)
    assert [plain.prior_of(key, keys) for key in keys[:3]] == [None, None, None]


def test_guide_of_each_pair():
    keys = ["INVx8_ASAP7_75t_R/tt/A/-", "INVx8_ASAP7_75t_SL/tt/A/-", "INVx8_ASAP7_75t_SL/ss/A/-", "INVx8_ASAP7_75t_L/tt/A/-",
            "NAND3xp33_ASAP7_75t_SL/tt/A/B1C1", "XOR2xp5_ASAP7_75t_R/tt/A/B0", "XOR2xp5_ASAP7_75t_SL/tt/A/B1"]
    found = {key: (sharing.SHARING.prior_of(key, keys), sharing.SHARING.guide_of(key, keys)) for key in keys}
    print("\n".join(f"{key} <- {prior} (map), {guide} (guess)" for key, (prior, guide) in found.items()))
    assert found == {
        "INVx8_ASAP7_75t_R/tt/A/-": (None, None),
        # SL guesses from R without mapping it
        "INVx8_ASAP7_75t_SL/tt/A/-": (None, "INVx8_ASAP7_75t_R/tt/A/-"),
        # a pair with a prior guesses from its prior
        "INVx8_ASAP7_75t_SL/ss/A/-": ("INVx8_ASAP7_75t_SL/tt/A/-", "INVx8_ASAP7_75t_SL/tt/A/-"),
        "INVx8_ASAP7_75t_L/tt/A/-": ("INVx8_ASAP7_75t_R/tt/A/-", "INVx8_ASAP7_75t_R/tt/A/-"),
        # the R pair is not in the run
        "NAND3xp33_ASAP7_75t_SL/tt/A/B1C1": (None, None),
        # the same side state of R only, not the first state of the arc
        "XOR2xp5_ASAP7_75t_R/tt/A/B0": (None, None),
        "XOR2xp5_ASAP7_75t_SL/tt/A/B1": (None, None),
    }
    plain = sharing.Sharing("plain", True, True, 3, 3, 1, characterize.CANDIDATE)
    assert plain.guide_of("INVx8_ASAP7_75t_SL/tt/A/-", keys) is None


def test_kind_and_flavour():
    assert sharing.kind_and_flavour("NAND3xp33_ASAP7_75t_SL") == ("NAND3xp33", "SL")
    assert sharing.kind_and_flavour("INVx1_ASAP7_75t_R") == ("INVx1", "R")


def test_pick_keeps_the_ends_and_spreads_by_position():
    assert sharing.pick([1, 2, 3, 4, 5], 3) == [1, 3, 5]
    assert sharing.pick([1, 2, 3, 4, 5], 2) == [1, 5]
    assert sharing.pick([1, 2, 3], 5) == [1, 2, 3]


def test_mapped_design_and_checks_lie_on_the_base_design():
    sharing = characterize.SHARING
    base = set(sharing.base.design.points(INDEX_1, INDEX_2))
    mapped = sharing.points(INDEX_1, INDEX_2)
    checks = sharing.check_points(INDEX_1, INDEX_2)
    print("mapped design:", mapped)
    print("checks:", checks)
    assert len(mapped) == 6 and set(mapped) <= base
    assert {(1.0, 0.2), (1.0, 23.04), (320.0, 0.2), (320.0, 23.04)} <= set(mapped)
    assert checks and set(checks) <= base and not set(checks) & set(mapped)

    # A map from another cell takes 3 slews by 3 loads and its own checks
    across = sharing.points(INDEX_1, INDEX_2, wide=True)
    across_checks = sharing.check_points(INDEX_1, INDEX_2, wide=True)
    print("across cells:", across, across_checks)
    assert len(across) == 9 and set(mapped) <= set(across) <= base
    assert across_checks and not set(across_checks) & set(across)
    assert sharing.size() == (2, 3, 2) and sharing.size(wide=True) == (3, 3, 1)


# Mapped fit

def test_mapped_fit_recovers_a_known_map_and_its_figures_by_hand():
    points = characterize.SHARING.points(INDEX_1, INDEX_2)
    slews, loads = np.array(points).T
    fit = model.fit_mapped(Prior(), "delay", DOMAIN, slews, loads, mapped_truth(slews, loads))
    print("parameters:", fit.parameters)
    for name, value in {"a": 3.0, "kappa": 1.6, "tau": 1.4, "r": 0.5, "q": 0.02}.items():
        assert fit.parameters[name] == pytest.approx(value, rel=1e-3, abs=1e-4)

    # Off the design in both axes and in the last interval
    for slew, load in ((30.0, 2.0), (250.0, 18.0)):
        assert float(fit(slew, load)) == pytest.approx(float(mapped_truth(slew, load)), rel=1e-4)

    # d0 = 3 + 1.6 * 4, R = 1.6 * 6 + 0.5, k = 1.6 * 0.05 / 1.4 + 0.02
    found = fit.intrinsic()
    print("intrinsic:", found)
    assert found["d0"] == pytest.approx(9.4, rel=1e-3)
    assert found["R"] == pytest.approx(10.1, rel=1e-3)
    assert found["k"] == pytest.approx(0.0771429, rel=1e-3)


def test_mapped_fit_round_trips_through_its_record():
    points = characterize.SHARING.points(INDEX_1, INDEX_2)
    slews, loads = np.array(points).T
    base = model.fit("log", "delay", DOMAIN, slews, loads, prior_surface(slews, loads))
    fit = model.fit_mapped(base, "delay", DOMAIN, slews, loads, mapped_truth(slews, loads))
    again = model.from_json(json.loads(json.dumps(fit.to_json())))
    assert isinstance(again, model.Mapped) and isinstance(again.prior, model.Fit)
    assert float(again(30.0, 2.0)) == pytest.approx(float(fit(30.0, 2.0)), rel=1e-12)


def test_mapped_fit_that_needs_a_bound_fails():
    # Twenty times the prior needs kappa far past its bound of 10
    points = characterize.SHARING.points(INDEX_1, INDEX_2)
    slews, loads = np.array(points).T
    with pytest.raises(FitError, match="on a bound"):
        model.fit_mapped(Prior(), "delay", DOMAIN, slews, loads, 20.0 * prior_surface(slews, loads) + 0.5 * loads ** 2)


@pytest.mark.parametrize("values", [[1.0, 2.0, 3.0], [1.0, math.nan, 3.0, 4.0, 5.0, 6.0]])
def test_mapped_fit_refuses_too_few_or_garbled_points(values):
    slews = np.linspace(1, 320, len(values))
    loads = np.linspace(0.2, 23, len(values))
    with pytest.raises(FitError):
        model.fit_mapped(Prior(), "delay", DOMAIN, slews, loads, values)


# Refinement with a prior

def rows_of(surface, points, log):
    log.extend(points)
    return [{"slew": s, "load": c, "delay": {"rise": float(surface(s, c)), "fall": 1.1 * float(surface(s, c))},
             "transition": {"rise": 1.5 * float(surface(s, c)), "fall": 1.7 * float(surface(s, c))}} for s, c in points]


def prior_fits():
    return {(kind, edge): (lambda scale: (lambda slews, loads: scale * prior_surface(slews, loads)))(scale)
            for (kind, edge), scale in zip(sharing.FIGURES, (1.0, 1.1, 1.5, 1.7))}


def bumped(size):
    # A bump at the first check point of the mapped design, size in units of the bound there
    check = characterize.SHARING.check_points(INDEX_1, INDEX_2)[0]
    centre = float(mapped_truth(*check))

    def surface(slews, loads):
        near = np.isclose(slews, check[0]) & np.isclose(loads, check[1])
        return mapped_truth(slews, loads) + np.where(near, size * max(0.05 * centre * 1.7, 2.0) / 1.7, 0.0)
    return surface


@pytest.mark.parametrize("size, mapped", [(0.0, True), (0.45, True), (0.55, False)])
def test_a_map_that_misses_its_check_goes_on_to_the_own_design(size, mapped):
    asked = []
    fits, used, runs, interior, was_mapped = sharing.refine_shared(characterize.SHARING, prior_fits(), DOMAIN, INDEX_1, INDEX_2,
                                                                  lambda points: rows_of(bumped(size), points, asked))
    print(f"bump {size} B: {runs} runs, mapped {was_mapped}, interior {interior}")
    assert was_mapped == mapped
    assert len(asked) == len(set(asked)) == runs
    slews, loads, checks = characterize.SHARING.size()
    assert runs == (slews * loads + checks if mapped else 25)
    if not mapped:
        assert set(characterize.SHARING.base.design.points(INDEX_1, INDEX_2)) <= set(asked)


def test_no_prior_takes_the_own_design():
    asked = []
    *_, runs, _, was_mapped = sharing.refine_shared(characterize.SHARING, None, DOMAIN, INDEX_1, INDEX_2,
                                                   lambda points: rows_of(mapped_truth, points, asked))
    assert (runs, was_mapped) == (25, False)


# Study case

def test_chosen_sharing_meets_its_share_on_the_study_case():
    data = json.loads((CASES / "XOR2xp5_ASAP7_75t_R_A.json").read_text())
    rows = study.judge_shared(characterize.SHARING, list(data["corners"].values()))
    for key, runs, worst, interior, failure, mapped in rows:
        print(f"{key}: {runs} fit points, {'mapped' if mapped else 'own design'}, worst {worst:.3f} B over the points it did not use")
        assert not failure
        assert worst <= study.ACCEPT
    # XOR2xp5 A at ff with B at 0 misses its second check on these older runs and takes its own design
    assert sum(mapped for *_, mapped in rows) >= 3
    assert sum(runs for _, runs, *_ in rows) / len(rows) < 25


def test_study_names_the_commits_that_collected_its_data():
    datasets = [{"cell": "X", "corner": "tt", "commit": "abc1234"}, {"cell": "X", "corner": "ss", "commit": "abc1234"},
                {"cell": "Y", "corner": "tt", "commit": "def5678"}]
    assert study.collected_at(datasets) == "abc1234, def5678"
    with pytest.raises(FitError, match="Y at tt name no commit"):
        study.collected_at(datasets[:2] + [{"cell": "Y", "corner": "tt"}])


# Waves of characterisation

class FakePool:
    """Runs each wave in order and notes it."""

    def __init__(self):
        self.waves = []

    def imap(self, function, jobs):
        self.waves.append([job[0].key for job in jobs])
        return [function(job) for job in jobs]


def fake_fit(job):
    spec, _, _, _, prior, guide = job
    return {"key": spec.key, "failure": "", "prior": prior["key"] if prior else "", "mapped": prior is not None, "points": [],
            "runs": 0, "guide": guide["key"] if guide else ""}


def fake_setups(keys):
    from types import SimpleNamespace
    by_cell = {}
    for key in keys:
        cell, corner = key.split("/")[:2]
        by_cell.setdefault((cell, corner), []).append(SimpleNamespace(key=key))
    return [SimpleNamespace(specs=specs, index_1=[1.0, 320.0], index_2=[0.2, 23.04]) for specs in by_cell.values()]


def test_waves_follow_the_prior_table(monkeypatch):
    keys = ["INVx8_ASAP7_75t_R/tt/A/-", "INVx1_ASAP7_75t_R/tt/A/-", "INVx1_ASAP7_75t_L/tt/A/-", "INVx1_ASAP7_75t_L/ss/A/-"]
    monkeypatch.setattr(characterize, "fit_one", fake_fit)
    pool = FakePool()
    across = sharing.Sharing("across", True, True, 3, 3, 1, characterize.CANDIDATE, sharing.FROM_R, sharing.KIN, False)
    records = characterize.fit_waves(pool, fake_setups(keys), across, log=print)
    print("waves:", pool.waves)
    assert pool.waves == [[keys[0]], [keys[1]], [keys[2]], [keys[3]]]
    assert [record["planned"] for record in records] == ["", keys[0], keys[1], keys[2]]


def test_waves_wait_for_the_guide_and_pass_its_record(monkeypatch):
    keys = ["INVx8_ASAP7_75t_SL/tt/A/-", "INVx8_ASAP7_75t_R/tt/A/-"]
    monkeypatch.setattr(characterize, "fit_one", fake_fit)
    pool = FakePool()
    records = characterize.fit_waves(pool, fake_setups(keys), sharing.SHARING, log=print)
    print("waves:", pool.waves)
    assert pool.waves == [[keys[1]], [keys[0]]]
    assert [(record["planned"], record["prior"], record["guide"]) for record in records] == [("", "", keys[1]), ("", "", "")]


def test_waves_that_cannot_start_fail(monkeypatch):
    class Circular:
        def prior_of(self, key, keys):
            return keys[1] if key == keys[0] else keys[0]

        def guide_of(self, key, keys):
            return self.prior_of(key, keys)

    keys = ["X_ASAP7_75t_R/tt/A/-", "X_ASAP7_75t_R/tt/B/-"]
    monkeypatch.setattr(characterize, "fit_one", fake_fit)
    with pytest.raises(FitError, match="can start"):
        characterize.fit_waves(FakePool(), fake_setups(keys), Circular(), log=print)


@pytest.mark.parametrize("order", [1, -1])
def test_clocked_pairs_and_whole_designs_start_first_in_either_order(order):
    jobs = [("gate", "map"), ("flip-flop", "map"), ("gate", "own"), ("flip-flop", "own"), ("gate", "map 2")][::order]
    found = characterize.longest_first(jobs, lambda job: job[0] == "flip-flop", lambda job: job[1] == "own")
    print(found)
    assert found[:3] == [("flip-flop", "own"), ("flip-flop", "map"), ("gate", "own")]
    assert set(found[3:]) == {("gate", "map"), ("gate", "map 2")} and found[3:] == [job for job in jobs if job[1].startswith("map") and job[0] == "gate"]
