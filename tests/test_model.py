# Compact model fits

import json
from pathlib import Path

import numpy as np
import pytest

from ugrafit import model
from ugrafit.errors import FitError

DOMAIN = model.Domain(5.0, 320.0, 0.36, 23.04)
SLEWS = [5.0, 20.0, 80.0, 320.0]
LOADS = [0.36, 1.44, 5.76, 23.04]


def grid(function):
    s, c = np.meshgrid(SLEWS, LOADS, indexing="ij")
    return s.ravel(), c.ravel(), function(s.ravel(), c.ravel())


def test_log_form_recovers_its_own_parameters():
    truth = np.array([6.0, 9.0, 0.02, 0.35, 0.4, 80.0])
    s, c, y = grid(lambda s, c: model._log(truth, s, c))
    found = model.fit("log", "delay", DOMAIN, s, c, y, corrected=False)
    print("fitted", found.parameters, "held", found.fixed)
    assert found.fixed == ()
    assert found.intrinsic()["R"] == pytest.approx(9.0, rel=0.02)
    assert found.intrinsic()["d0"] == pytest.approx(6.0, rel=0.05)
    assert np.max(np.abs(found(s, c) - y)) < 0.05


def test_knee_that_ignores_the_load_holds_c0_at_its_bound():
    # an inner stage takes the input slew, so the knee is the same at every load
    def truth(s, c):
        return 15.0 + 8.0 * c + 0.3 * 80.0 * np.log1p(s / 80.0)

    s, c, y = grid(truth)
    found = model.fit("log", "delay", DOMAIN, s, c, y)
    print("fitted", found.parameters, "held", found.fixed)
    assert found.fixed == ("c0",)
    assert found.parameters["c0"] == pytest.approx(4 * DOMAIN.load_max)
    between_s, between_c = np.meshgrid([10.0, 40.0, 160.0], [0.72, 2.88, 11.52], indexing="ij")
    error = np.abs(found(between_s, between_c) - truth(between_s, between_c)) / model.allowed(truth(between_s, between_c))
    print("worst error between the fit points:", float(error.max()), "B")
    assert error.max() < 0.2


def test_residual_correction_passes_through_the_fit_points():
    s, c, y = grid(lambda s, c: 5.0 + 7.0 * c + 0.05 * s + 0.3 * np.sin(c))
    found = model.fit("log", "delay", DOMAIN, s, c, y, corrected=True)
    assert np.max(np.abs(found(s, c) - y)) < 1e-6


def test_json_round_trip_keeps_the_values():
    s, c, y = grid(lambda s, c: ((3.0 + 10.0 * c) ** 3 + (1.2 * s ** 0.6 * (c + 0.3) ** 0.4) ** 3) ** (1 / 3))
    found = model.fit("power", "transition", DOMAIN, s, c, y)
    again = model.Fit.from_json(found.to_json())
    assert again(37.0, 3.3) == pytest.approx(found(37.0, 3.3))


def test_evaluation_limit_fails(monkeypatch):
    monkeypatch.setattr(model, "EVALUATIONS", 2)
    s, c, y = grid(lambda s, c: 5.0 + 7.0 * c + 0.05 * s)
    with pytest.raises(FitError, match="evaluation limit"):
        model.fit("log", "delay", DOMAIN, s, c, y)


def test_missing_domain_corner_fails():
    s, c, y = grid(lambda s, c: 5.0 + 7.0 * c)
    keep = ~((s == 320.0) & (c == 23.04))
    with pytest.raises(FitError, match="domain corner"):
        model.fit("log", "delay", DOMAIN, s[keep], c[keep], y[keep])


def test_garbled_values_fail():
    s, c, y = grid(lambda s, c: 5.0 + 7.0 * c)
    y[3] = np.nan
    with pytest.raises(FitError):
        model.fit("log", "delay", DOMAIN, s, c, y)
    with pytest.raises(FitError):
        model.fit("log", "delay", DOMAIN, s[:4], c[:4], y[:4])


@pytest.mark.parametrize("value, expected", [(40.0, 2.0), (40.2, 2.01), (100.0, 5.0), (-50.0, 2.5)])
def test_bound_is_five_percent_or_two_ps(value, expected):
    assert float(model.allowed(value)) == pytest.approx(expected)


def test_slew_that_hardly_follows_the_input_slew_fixes_each_bound_in_turn():
    # The QN rise slew of DFFHQNx1_ASAP7_75t_SL at ff rises by 0.1 to 0.2 ps over 1 to 320 ps of clock slew: the
    # power form puts b on its bound, and with b fixed c0 and q on theirs, so it fits once all three are fixed
    case = json.loads((Path(__file__).parent / "cases" / "model" / "flip_flop_slew.json").read_text())
    s = np.array([point["slew"] for point in case["points"]])
    c = np.array([point["load"] for point in case["points"]])
    y = np.array([point["rise_transition"] for point in case["points"]])
    domain = model.Domain(s.min(), s.max(), c.min(), c.max())
    found = model.fit("power", "transition", domain, s, c, y)
    print("fixed", found.fixed, {name: round(value, 4) for name, value in found.parameters.items()})
    assert found.fixed == ("b", "c0", "q")
    assert np.max(np.abs(found(s, c) - y)) < 1e-6
