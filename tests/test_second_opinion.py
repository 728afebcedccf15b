# Second opinions on the reported model figures

import dataclasses
import json
from pathlib import Path

import pytest

from ugrafit import characterize, model, sharing

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "study"
NAMES = ("NAND3xp33_ASAP7_75t_R_ss", "INVx8_ASAP7_75t_R_ff")
EDGES = ("rise", "fall")
R_TOLERANCE = 0.15


def lookup(points):
    table = {(round(p["slew"], 6), round(p["load"], 6)): p for p in points}

    def simulate(wanted):
        return [table[round(s, 6), round(c, 6)] for s, c in wanted]

    return simulate


@dataclasses.dataclass
class Case:
    name: str
    index_1: list
    index_2: list
    fits: dict
    simulate: object

    def direct(self, slew, load):
        return self.simulate([(slew, load)])[0]


def fitted(name):
    data = json.loads((CASES / f"{name}.json").read_text())
    (key, arc), = data["arcs"].items()
    index_1, index_2 = data["index_1"], data["index_2"]
    domain = model.Domain(index_1[0], index_1[-1], index_2[0], index_2[-1])
    simulate = lookup(arc["points"])
    fits, used, runs, interior = sharing.refine(characterize.CANDIDATE, domain, index_1, index_2, simulate)
    print(f"\n{key}: {characterize.CANDIDATE.name}, {runs} fit points")
    return Case(name, index_1, index_2, fits, simulate)


@pytest.fixture(scope="module")
def cases():
    return {name: fitted(name) for name in NAMES}


def bound(value):
    return float(model.allowed(value))


def scaled(fit, name, factor):
    return dataclasses.replace(fit, parameters={**fit.parameters, name: fit.parameters[name] * factor})


# Drive resistance

def slope(case, edge):
    """Delay slope of two direct runs at the smallest slew and the two largest loads."""
    slew = case.index_1[0]
    light, heavy = case.index_2[-2], case.index_2[-1]
    return (case.direct(slew, heavy)["delay"][edge] - case.direct(slew, light)["delay"][edge]) / (heavy - light)


def r_error(r, reference):
    return abs(r - reference) / abs(reference)


def test_drive_resistance_against_the_slope(cases):
    for case in cases.values():
        for edge in EDGES:
            r = case.fits["delay", edge].intrinsic()["R"]
            reference = slope(case, edge)
            print(f"{case.name} {edge}: R {r:.4f} kOhm, slope {reference:.4f} ps/fF, off {100 * r_error(r, reference):.1f}%")
            assert r_error(r, reference) <= R_TOLERANCE


def test_drive_resistance_check_catches_a_factor_of_two(cases):
    for case in cases.values():
        for edge in EDGES:
            r = case.fits["delay", edge].intrinsic()["R"]
            reference = slope(case, edge)
            for factor in (2.0, 0.5):
                print(f"{case.name} {edge}: R times {factor:g} is off by {100 * r_error(factor * r, reference):.0f}%")
                assert r_error(factor * r, reference) > R_TOLERANCE


def test_drive_resistance_check_catches_a_swapped_edge(cases):
    caught = []
    for case in cases.values():
        slopes = {edge: slope(case, edge) for edge in EDGES}
        apart = r_error(slopes["rise"], slopes["fall"])
        if apart <= R_TOLERANCE:
            print(f"{case.name}: rise and fall slopes differ by {100 * apart:.1f}%, within {100 * R_TOLERANCE:.0f}%, "
                  f"so a swapped edge cannot show here")
            continue
        for edge, other in (("rise", "fall"), ("fall", "rise")):
            r = case.fits["delay", edge].intrinsic()["R"]
            print(f"{case.name}: {edge} R {r:.4f} against the {other} slope {slopes[other]:.4f} is off by "
                  f"{100 * r_error(r, slopes[other]):.0f}%")
            assert r_error(r, slopes[other]) > R_TOLERANCE
        caught.append(case.name)
    assert "NAND3xp33_ASAP7_75t_R_ss" in caught


# Intrinsic delay and slew sensitivity

def corner_errors(case, fit, edge):
    """Error in B of the physical form at the four domain corners, against the direct runs of edge."""
    found = []
    for slew in (case.index_1[0], case.index_1[-1]):
        for load in (case.index_2[0], case.index_2[-1]):
            direct = case.direct(slew, load)["delay"][edge]
            found.append((slew, load, direct, float(fit.physical(slew, load)), abs(float(fit.physical(slew, load)) - direct) / bound(direct)))
    return found


def test_intrinsic_delay_and_slew_sensitivity_at_the_corners(cases):
    for case in cases.values():
        for edge in EDGES:
            fit = case.fits["delay", edge]
            print(f"{case.name} {edge}: d0 {fit.intrinsic()['d0']:.3f} ps, k {fit.intrinsic()['k']:.4f}")
            for slew, load, direct, physical, error in corner_errors(case, fit, edge):
                print(f"  ({slew:g} ps, {load:g} fF): direct {direct:.3f} ps, physical form {physical:.3f} ps, {error:.3f} B")
                assert error <= 1.0


def test_corner_check_catches_a_factor_of_two(cases):
    """A doubled d0 or k must fail wherever it moves a corner by more than 2 B. A change under B at every corner is below what the check sees."""
    caught = {"d0": [], "k": []}
    for case in cases.values():
        for edge in EDGES:
            fit = case.fits["delay", edge]
            for name in ("d0", "k"):
                broken = scaled(fit, name, 2.0)
                moves = [abs(float(broken.physical(s, c)) - p) / bound(d) for s, c, d, p, _ in corner_errors(case, fit, edge)]
                worst = max(error for *_, error in corner_errors(case, broken, edge))
                seen = worst > 1.0
                print(f"{case.name} {edge}: {name} times 2 moves a corner by up to {max(moves):.2f} B, worst corner error "
                      f"{worst:.2f} B, {'caught' if seen else 'not caught'}")
                if max(moves) > 2.0:
                    assert seen
                if seen:
                    caught[name].append((case.name, edge))
    print(f"caught: {caught}")
    assert all(caught.values())


def test_corner_check_catches_a_swapped_edge(cases):
    for case in cases.values():
        for edge, other in (("rise", "fall"), ("fall", "rise")):
            worst = max(error for *_, error in corner_errors(case, case.fits["delay", edge], other))
            print(f"{case.name}: {edge} physical form against the {other} runs, worst corner {worst:.2f} B")
            assert worst > 1.0


# Held-out style point

def centre(case):
    middle_1, middle_2 = (len(case.index_1) - 1) // 2, (len(case.index_2) - 1) // 2
    return ((case.index_1[middle_1] + case.index_1[middle_1 + 1]) / 2, (case.index_2[middle_2] + case.index_2[middle_2 + 1]) / 2)


def centre_error(case, figure, against=None, factor=1.0):
    kind, edge = figure
    slew, load = centre(case)
    direct = case.direct(slew, load)[kind][against or edge]
    predicted = factor * float(case.fits[figure](slew, load))
    return direct, predicted, abs(predicted - direct) / bound(direct)


def test_surrogate_at_a_cell_centre(cases):
    for case in cases.values():
        slew, load = centre(case)
        used = {(p[0], p[1]) for p in case.fits["delay", "rise"].points}
        assert (slew, load) not in used
        for figure in sharing.FIGURES:
            direct, predicted, error = centre_error(case, figure)
            print(f"{case.name} {figure[0]} {figure[1]} at ({slew:g} ps, {load:g} fF): direct {direct:.3f} ps, "
                  f"surrogate {predicted:.3f} ps, {error:.3f} B")
            assert error <= 1.0


def test_centre_check_catches_a_factor_of_two_and_a_swapped_edge(cases):
    for case in cases.values():
        for figure in sharing.FIGURES:
            kind, edge = figure
            other = "fall" if edge == "rise" else "rise"
            for factor in (2.0, 0.5):
                assert centre_error(case, figure, factor=factor)[2] > 1.0
            direct, predicted, error = centre_error(case, figure, against=other)
            print(f"{case.name} {kind} {edge} surrogate against the {other} run: {predicted:.3f} ps against {direct:.3f} ps, {error:.2f} B")
            assert error > 1.0


# Missing input

def test_a_point_missing_from_the_case_raises():
    data = json.loads((CASES / f"{NAMES[1]}.json").read_text())
    (_, arc), = data["arcs"].items()
    index_1, index_2 = data["index_1"], data["index_2"]
    points = [p for p in arc["points"] if not (p["slew"] == index_1[-1] and p["load"] == index_2[-1])]
    domain = model.Domain(index_1[0], index_1[-1], index_2[0], index_2[-1])
    with pytest.raises(KeyError):
        sharing.refine(characterize.CANDIDATE, domain, index_1, index_2, lookup(points))
