# Compact delay and slew models

import dataclasses
import math

import numpy as np
from scipy.interpolate import RBFInterpolator
from scipy.optimize import least_squares

from .errors import FitError

EVALUATIONS = 3000
STARTS = ((1.0, 1.0), (0.5, 2.0), (2.0, 0.5), (1.0, 0.2), (1.0, 5.0))


def allowed(values):
    """The specification's bound B: 5% of the value or 2 ps, whichever is larger."""
    return np.maximum(0.05 * np.abs(values), 2.0)


@dataclasses.dataclass(frozen=True)
class Domain:
    slew_min: float
    slew_max: float
    load_min: float
    load_max: float

    def corners(self):
        return [(s, c) for s in (self.slew_min, self.slew_max) for c in (self.load_min, self.load_max)]

    def knee_bounds(self):
        return self.slew_min / self.load_max, self.slew_max / self.load_min

    def unit(self, slews, loads, shift=0.0):
        """Log slew and log(load + shift) scaled to the unit square, for the residual correction."""
        u = np.log(np.asarray(slews, float) / self.slew_min) / math.log(self.slew_max / self.slew_min)
        low, high = self.load_min + shift, self.load_max + shift
        v = np.log((np.asarray(loads, float) + shift) / low) / math.log(high / low)
        return u, v


# Forms

def _trial(p, s, c):
    d0, r, k, m, c0, n = p
    return d0 + r * c + k * s + m * s * (c + c0) / (s + n * (c + c0))


def _quadrature(p, s, c):
    t0, r, k, m, n = p
    step = t0 + r * c + m * s * c / (s + n * c)
    return np.sqrt(step ** 2 + (k * s) ** 2)


def _log(p, s, c):
    d0, r, k, a, c0, n = p
    tau = n * (c + c0)
    return d0 + r * c + k * s + a * tau * np.log1p(s / tau)


def _stage(p, s, c):
    d0, r, k, a, t = p
    return d0 + r * c + k * s + a * t * np.log1p(s / t)


def _ramp(p, s, c):
    d0, r, k, a, c0, n, b = p
    tau = n * (c + c0)
    return d0 + r * c + k * s + a * tau * ((1 + s / tau) ** b - 1)


def _power(p, s, c):
    t0, r, a, b, c0, q = p
    ramp = a * s ** b * (c + c0) ** (1 - b)
    return ((t0 + r * c) ** q + ramp ** q) ** (1 / q)


@dataclasses.dataclass(frozen=True)
class Form:
    name: str
    parameters: tuple
    function: object
    slew_only: bool = False
    shift: str = ""         # the parameter that shifts the load axis of the residual correction

    def bounds(self, domain, kind):
        low_n, high_n = domain.knee_bounds()
        k_low = 0.0 if kind == "transition" else -2.0
        table = {
            "d0": (-200.0, 2000.0), "t0": (0.0, 2000.0), "r": (0.0, 200.0), "k": (k_low, 5.0),
            "m": (0.0, 500.0), "c0": (0.0, 4 * domain.load_max), "n": (low_n, high_n),
            "a": (0.0, 1000.0), "b": (0.05, 0.95), "q": (1.0, 10.0),
            "t": (domain.slew_min / 10, 10 * domain.slew_max),
        }
        low, high = zip(*(table[name] for name in self.parameters))
        return np.array(low), np.array(high)

    def guess(self, domain, corner_values, scale_r, scale_n):
        (a, b), (c, d) = np.reshape(corner_values, (2, 2))
        r = max((b - a) / (domain.load_max - domain.load_min), 1e-3) * scale_r
        k = (c - a) / (domain.slew_max - domain.slew_min)
        m = max((d - c) / (domain.load_max - domain.load_min) - r, 1e-3)
        low_n, high_n = domain.knee_bounds()
        n = math.sqrt(low_n * high_n) * scale_n
        values = {"d0": a - r * domain.load_min, "t0": max(a - r * domain.load_min, 0.1), "r": r, "k": k, "m": m,
                  "c0": 0.5 * domain.load_min + 0.1, "n": n, "a": 1.0 * scale_r, "b": 0.6, "q": 3.0 * scale_n ** 0.3}
        values["t"] = math.sqrt(domain.slew_min * domain.slew_max) * scale_n
        if self.name in ("log", "ramp", "stage"):
            values["k"], values["a"], values["n"] = 0.02, 0.5 * scale_r, 2.0 * scale_n
            values["c0"] = 1.0
        if "t0" in self.parameters:
            values["k"] = max(c / domain.slew_max, 1e-3)
        return np.array([values[name] for name in self.parameters])


FORMS = {
    "trial": Form("trial", ("d0", "r", "k", "m", "c0", "n"), _trial),
    "quadrature": Form("quadrature", ("t0", "r", "k", "m", "n"), _quadrature),
    "log": Form("log", ("d0", "r", "k", "a", "c0", "n"), _log),
    "power": Form("power", ("t0", "r", "a", "b", "c0", "q"), _power, shift="c0"),
    "ramp": Form("ramp", ("d0", "r", "k", "a", "c0", "n", "b"), _ramp),
    "stage": Form("stage", ("d0", "r", "k", "a", "t"), _stage),
}


@dataclasses.dataclass
class Fit:
    form: str
    kind: str
    domain: Domain
    parameters: dict
    points: list            # [(slew, load, value)] the fit used
    corrected: bool
    cost: float
    fixed: tuple = ()       # parameters held at a bound
    load_shift: float = 0.0  # fF added to the load on the correction's axis

    def physical(self, slews, loads):
        p = np.array([self.parameters[name] for name in FORMS[self.form].parameters])
        return FORMS[self.form].function(p, np.asarray(slews, float), np.asarray(loads, float))

    def __call__(self, slews, loads):
        slews, loads = np.broadcast_arrays(np.asarray(slews, float), np.asarray(loads, float))
        values = self.physical(slews, loads)
        if self.corrected:
            found = self._correction()(np.column_stack(self.domain.unit(slews.ravel(), loads.ravel(), self.load_shift)))
            values = values + found.reshape(slews.shape)
        return values

    def _correction(self):
        if not hasattr(self, "_rbf"):
            s, c, y = np.array(self.points, float).T
            residual = y - self.physical(s, c)
            self._rbf = RBFInterpolator(np.column_stack(self.domain.unit(s, c, self.load_shift)), residual, kernel="thin_plate_spline",
                                        degree=1)
        return self._rbf

    def intrinsic(self):
        """Intrinsic delay d0, drive resistance R and slew sensitivity k of the physical form."""
        p = self.parameters
        return {"d0": p.get("d0", p.get("t0")), "R": p["r"], "k": p["k"]}

    def to_json(self):
        return {"form": self.form, "kind": self.kind, "domain": dataclasses.asdict(self.domain), "parameters": self.parameters,
                "points": [list(point) for point in self.points], "corrected": self.corrected, "cost": self.cost,
                "fixed": list(self.fixed), "load_shift": self.load_shift}

    @classmethod
    def from_json(cls, data):
        return cls(data["form"], data["kind"], Domain(**data["domain"]), data["parameters"], [tuple(p) for p in data["points"]],
                   data["corrected"], data["cost"], tuple(data.get("fixed", ())), data.get("load_shift", 0.0))


def _solve(form, kind, domain, slews, loads, values, corner_values, fixed):
    """(the best fit inside every bound, the best fit of all with the names it left on a bound, failures)."""
    low, high = form.bounds(domain, kind)
    names = form.parameters
    free = [at for at, name in enumerate(names) if name not in fixed]
    weight = allowed(values)

    def full(x):
        p = np.array([fixed.get(name, 0.0) for name in names], float)
        p[free] = x
        return p

    def residual(x):
        return (form.function(full(x), slews, loads) - values) / weight

    clean, anything, failures = None, None, []
    for scale_r, scale_n in STARTS:
        guess = form.guess(domain, corner_values, scale_r, scale_n)[free]
        start = np.clip(guess, low[free] + 1e-9 * (high[free] - low[free]), high[free] - 1e-9 * (high[free] - low[free]))
        result = least_squares(residual, start, bounds=(low[free], high[free]), max_nfev=EVALUATIONS, x_scale="jac")
        if result.status == 0:
            failures.append("evaluation limit")
            continue
        at_bound = {names[at]: (lo if math.isclose(x, lo, rel_tol=1e-6, abs_tol=1e-9) else hi)
                    for at, x, lo, hi in zip(free, result.x, low[free], high[free])
                    if math.isclose(x, lo, rel_tol=1e-6, abs_tol=1e-9) or math.isclose(x, hi, rel_tol=1e-6, abs_tol=1e-9)}
        if anything is None or result.cost < anything[0].cost - 1e-12:
            anything = (result, at_bound)
        if at_bound:
            failures.append("on a bound: " + ", ".join(sorted(at_bound)))
            continue
        if clean is None or result.cost < clean.cost - 1e-12:
            clean = result
    return (None if clean is None else full(clean.x), clean), anything, failures


def fit(form_name, kind, domain, slews, loads, values, corrected=True):
    """Weighted least-squares fit of one form, residuals scaled by the bound at each point.

    A parameter that ends on its bound means that the data hold the form's limit there. That parameter is
    then fixed at the bound and the others are fitted again, and so on while the best fit leaves another one
    on a bound, at most once for each parameter; the fit fails where every fit ends at the evaluation limit,
    or where no parameter is left to fix. A flip-flop's output slew hardly follows its clock slew, so the
    slew term of the power form of DFFHQNx1_ASAP7_75t_SL at ff reached its bound of b, and then c0 and q theirs.
    """
    form = FORMS[form_name]
    slews, loads, values = (np.asarray(x, float) for x in (slews, loads, values))
    if len(values) < len(form.parameters) or not np.all(np.isfinite(values)):
        raise FitError(f"{form_name} needs {len(form.parameters)} finite points, got {len(values)}")
    corner_values = []
    for s, c in domain.corners():
        match = np.flatnonzero(np.isclose(slews, s) & np.isclose(loads, c))
        if not len(match):
            raise FitError(f"the fit points lack the domain corner ({s:g} ps, {c:g} fF)")
        corner_values.append(values[match[0]])

    fixed = {}
    (best, result), anything, failures = _solve(form, kind, domain, slews, loads, values, corner_values, fixed)
    while best is None and anything is not None and anything[1]:
        fixed.update(anything[1])
        (best, result), anything, more = _solve(form, kind, domain, slews, loads, values, corner_values, fixed)
        failures += [f"{text} with {', '.join(sorted(fixed))} fixed" for text in more]
    if best is None:
        raise FitError(f"{form_name} fit of {kind} failed from every start: {'; '.join(sorted(set(failures)))}")
    parameters = {name: float(x) for name, x in zip(form.parameters, best)}
    points = list(zip(slews.tolist(), loads.tolist(), values.tolist()))

    # Spread the correction evenly in log(C + c0), the form's whole load, rather than in log C. In log C a residual that
    # changes sign across the wide first load interval (0.2 to 5.76 fF on INVx8) turns most of the way within the first
    # fF, where the slew at a slow input hardly rises, and the slew table fell there.
    shift = parameters[form.shift] if form.shift else 0.0
    return Fit(form_name, kind, domain, parameters, points, corrected, float(result.cost), tuple(sorted(fixed)), shift)


# Fits that take their shape from a prior pair

# d(S, C) = a + kappa * prior(S / tau, C) + r * C + q * S: the prior pair's surface, its time axis stretched by tau along
# the input slew and by kappa in value, with its own intrinsic delay, drive and slew slope on top
MAPPED = ("a", "kappa", "tau", "r", "q")
MAPPED_BOUNDS = {"a": (-500.0, 500.0), "kappa": (0.1, 10.0), "tau": (0.2, 5.0), "r": (-100.0, 100.0), "q": (-5.0, 5.0)}
TAU_STARTS = (1.0, 0.67, 1.5)
SCAN_SLEWS = 33
SCAN_LOADS = 65


@dataclasses.dataclass
class Mapped:
    kind: str
    domain: Domain
    prior: object           # Fit or Mapped
    parameters: dict
    points: list            # [(slew, load, value)] the fit used
    corrected: bool
    cost: float
    form: str = "mapped"
    load_shift: float = 0.0  # fF added to the load on the correction's axis, the prior's own

    def physical(self, slews, loads):
        p = self.parameters
        slews, loads = np.asarray(slews, float), np.asarray(loads, float)
        return p["a"] + p["kappa"] * self.prior(slews / p["tau"], loads) + p["r"] * loads + p["q"] * slews

    __call__ = Fit.__call__
    _correction = Fit._correction

    def intrinsic(self):
        """Intrinsic delay, drive resistance and slew sensitivity of the mapped physical form."""
        p, prior = self.parameters, self.prior.intrinsic()
        return {"d0": p["a"] + p["kappa"] * prior["d0"], "R": p["kappa"] * prior["R"] + p["r"],
                "k": p["kappa"] * prior["k"] / p["tau"] + p["q"]}

    def to_json(self):
        return {"form": "mapped", "kind": self.kind, "domain": dataclasses.asdict(self.domain), "prior": self.prior.to_json(),
                "parameters": self.parameters, "points": [list(point) for point in self.points], "corrected": self.corrected,
                "cost": self.cost, "load_shift": self.load_shift}


def from_json(data):
    """A Fit or a Mapped fit from its record."""
    if data.get("form") == "mapped":
        return Mapped(data["kind"], Domain(**data["domain"]), from_json(data["prior"]), data["parameters"],
                      [tuple(p) for p in data["points"]], data["corrected"], data["cost"], load_shift=data.get("load_shift", 0.0))
    return Fit.from_json(data)


def fit_mapped(prior, kind, domain, slews, loads, values, corrected=True):
    """Weighted least-squares fit of the map of a prior surface; fails on a bound, at the evaluation limit or where the
    mapped surface falls along the load."""
    slews, loads, values = (np.asarray(x, float) for x in (slews, loads, values))
    if len(values) < len(MAPPED) or not np.all(np.isfinite(values)):
        raise FitError(f"a mapped fit needs {len(MAPPED)} finite points, got {len(values)}")
    weight = allowed(values)
    low = np.array([MAPPED_BOUNDS[name][0] for name in MAPPED])
    high = np.array([MAPPED_BOUNDS[name][1] for name in MAPPED])

    def residual(x):
        a, kappa, tau, r, q = x
        return (a + kappa * prior(slews / tau, loads) + r * loads + q * slews - values) / weight

    best, failures = None, []
    for tau in TAU_STARTS:
        result = least_squares(residual, [0.0, 1.0, tau, 0.0, 0.0], bounds=(low, high), max_nfev=EVALUATIONS, x_scale="jac")
        if result.status == 0:
            failures.append("evaluation limit")
            continue
        on = [name for name, x, lo, hi in zip(MAPPED, result.x, low, high)
              if math.isclose(x, lo, rel_tol=1e-6, abs_tol=1e-9) or math.isclose(x, hi, rel_tol=1e-6, abs_tol=1e-9)]
        if on:
            failures.append("on a bound: " + ", ".join(on))
            continue
        if best is None or result.cost < best.cost - 1e-12:
            best = result
    if best is None:
        raise FitError(f"mapped fit of {kind} failed from every start: {'; '.join(sorted(set(failures)))}")
    parameters = {name: float(x) for name, x in zip(MAPPED, best.x)}
    points = list(zip(slews.tolist(), loads.tolist(), values.tolist()))
    found = Mapped(kind, domain, prior, parameters, points, corrected, float(best.cost), load_shift=getattr(prior, "load_shift", 0.0))

    # Refuse a map whose surface falls along the load, so that the pair goes on to its own design. One stretch of the prior's
    # slew axis and one scale cannot follow a slew that stays flat at slow inputs into light loads while its drive changes,
    # and the correction then dips between the map's three loads (OAI21xp5_ASAP7_75t_SL B to Y at ff).
    fall, slew, load = load_fall(found, domain)
    if fall > 0:
        raise FitError(f"mapped fit of {kind} falls by {fall:.3g} ps along the load at {slew:.4g} ps, {load:.4g} fF")
    return found


def load_fall(surface, domain, slews=SCAN_SLEWS, loads=SCAN_LOADS):
    """(largest fall between neighbouring loads, its slew, its lighter load) of a surface on a log grid over the domain."""
    slew_axis = np.exp(np.linspace(math.log(domain.slew_min), math.log(domain.slew_max), slews))
    load_axis = np.exp(np.linspace(math.log(domain.load_min), math.log(domain.load_max), loads))
    grid = np.asarray(surface(*np.meshgrid(slew_axis, load_axis, indexing="ij")), float)
    if grid.shape != (slews, loads) or not np.all(np.isfinite(grid)):
        raise FitError(f"the surface gives no finite {slews} by {loads} grid to scan along the load")
    drops = grid[:, :-1] - grid[:, 1:]
    i, j = np.unravel_index(int(np.argmax(drops)), drops.shape)
    return float(drops[i, j]), float(slew_axis[i]), float(load_axis[j])
