# Form study and refinement rule

import json
import math
from pathlib import Path

import pytest

from ugrafit import characterize, model, sharing, study

CASES = Path(__file__).parent / "cases" / "study"


@pytest.mark.parametrize("name", ["NAND3xp33_ASAP7_75t_R_ss", "INVx8_ASAP7_75t_R_ff"])
def test_chosen_candidate_meets_its_share_on_the_study_case(name):
    data = json.loads((CASES / f"{name}.json").read_text())
    rows = study.judge(characterize.CANDIDATE, data)
    for key, runs, worst, interior, failure in rows:
        print(f"{key}: {runs} runs, worst {worst:.3f} B over the points the fit did not use")
        assert not failure
        assert runs <= sharing.CAP
        assert worst <= study.ACCEPT


def test_levels_take_the_ends_and_log_even_grid_points():
    index = [5, 10, 20, 40, 80, 160, 320]
    assert sharing.levels(index, 3) == [5, 40, 320]
    assert sharing.levels(index, 4) == [5, 20, 80, 320]
    loads = [0.36, 5.76, 11.52, 23.04, 46.08, 92.16, 184.32, 368.64]
    chosen = sharing.levels(loads, 4)
    print("INVx8 load levels:", chosen)
    assert chosen[0] == 0.36 and chosen[-1] == 368.64 and len(chosen) == 4


def test_check_points_are_interior():
    index_1 = [5, 10, 20, 40, 80, 160, 320]
    index_2 = [0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04]
    design = sharing.Design("3x3 + 2 checks", 3, 3, 2)
    for s, c in design.check_points(index_1, index_2):
        print("check point", s, c)
        assert index_1[0] < s < index_1[-1] and index_2[0] < c < index_2[-1]
        assert (s, c) not in design.points(index_1, index_2)


def synthetic(index_1, index_2, bump):
    """A delay-like surface with narrow bumps at the design's interior checks, which the fit points cannot see."""
    check_points = sharing.Design("3x3 + 2 checks", 3, 3, 2).check_points(index_1, index_2)
    centres = [(math.log(s / index_1[0]) / math.log(index_1[-1] / index_1[0]), math.log(c / index_2[0]) / math.log(index_2[-1] / index_2[0]))
               for s, c in check_points]

    def value(s, c):
        u = math.log(s / index_1[0]) / math.log(index_1[-1] / index_1[0])
        v = math.log(c / index_2[0]) / math.log(index_2[-1] / index_2[0])
        base = 3.0 + 6.0 * c + 0.1 * s + 0.3 * 5.0 * (c + 0.3) * math.log1p(s / (5.0 * (c + 0.3)))
        slew = ((2.0 + 10.0 * c) ** 3 + (1.0 * s ** 0.6 * (c + 0.3) ** 0.4) ** 3) ** (1 / 3)
        shape = 1 + bump * sum(math.exp(-((u - a) ** 2 + (v - b) ** 2) / 0.002) for a, b in centres)
        return base * shape, slew * shape
    return value


def fake_simulate(index_1, index_2, bump, log):
    surface = synthetic(index_1, index_2, bump)

    def simulate(points):
        log.extend(points)
        rows = []
        for s, c in points:
            delay, slew = surface(s, c)
            rows.append({"slew": s, "load": c, "delay": {"rise": delay, "fall": 1.2 * delay},
                         "transition": {"rise": slew, "fall": 1.3 * slew}, "capacitance": {"rise": 0.5, "fall": 0.5}})
        return rows
    return simulate


@pytest.mark.parametrize("bump, expect_miss", [(0.0, False), (0.15, True)])
def test_refinement_judges_interior_points_only(bump, expect_miss):
    index_1 = [5, 10, 20, 40, 80, 160, 320]
    index_2 = [0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04]
    domain = model.Domain(5, 320, 0.36, 23.04)
    candidate = sharing.Candidate("log", "power", True, sharing.Design("3x3 + 2 checks", 3, 3, 2))
    asked = []
    fits, used, runs, interior = sharing.refine(candidate, domain, index_1, index_2, fake_simulate(index_1, index_2, bump, asked))
    checks = asked[9:]
    print(f"bump {bump}: {runs} runs, checks at {checks}, interior error {interior}")
    corners = {(s, c) for s in (5, 320) for c in (0.36, 23.04)}
    assert not corners & set(checks)
    assert runs <= sharing.CAP
    assert sharing.missed(interior) == expect_miss
