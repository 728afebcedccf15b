# Fit designs and shared fits

import dataclasses
import itertools
import math

from . import model
from .errors import FitError

FIGURES = [(kind, edge) for kind in ("delay", "transition") for edge in ("rise", "fall")]

# The slew index reaches down to 1 ps, where delay hardly depends on the input slew, so the shifted designs
# spread their slews in log(S + 10 ps) and keep more of them where the input ramp outlasts the output
SHIFT = 10.0


# Fit designs

def levels(index, count, shift=0.0):
    """count grid points of an index, ends included, whose largest step in log(x + shift) is the least.

    Ties go to the set with the least sum of squared steps, then to the lower points. The index floors sit
    far below the kit grid (0.2 fF against INVx8's first 5.76 fF), so a rule that took the grid point
    nearest each log-even position would crowd the points at the light end and leave a gap at the heavy one.
    """
    index = sorted(index)
    if count >= len(index):
        return list(index)
    logs = [math.log(x + shift) for x in index]
    best = None
    for inner in itertools.combinations(range(1, len(index) - 1), count - 2):
        chosen = (0,) + inner + (len(index) - 1,)
        steps = [logs[b] - logs[a] for a, b in zip(chosen, chosen[1:])]
        score = (round(max(steps), 9), round(sum(step * step for step in steps), 9), chosen)
        if best is None or score < best:
            best = score
    return [index[at] for at in best[2]]


def between(index, low, high):
    """The grid point nearest the log centre of (low, high), strictly inside it, or None."""
    inside = [x for x in index if low < x < high]
    if not inside:
        return None
    centre = math.sqrt(low * high)
    return min(inside, key=lambda x: (abs(math.log(x / centre)), x))


@dataclasses.dataclass(frozen=True)
class Design:
    name: str
    slews: int
    loads: int
    checks: int
    slew_shift: float = 0.0  # ps; the slews are spread in log(S + slew_shift)

    def points(self, index_1, index_2):
        return [(s, c) for s in levels(index_1, self.slews, self.slew_shift) for c in levels(index_2, self.loads)]

    def check_points(self, index_1, index_2):
        """Interior points for refinement: the centres of the design's cells, inner diagonal first."""
        slews, loads = levels(index_1, self.slews, self.slew_shift), levels(index_2, self.loads)
        cells = [(i, j) for i in range(len(slews) - 1) for j in range(len(loads) - 1)]
        cells.sort(key=lambda ij: (ij[0] != ij[1], abs(ij[0] - ij[1]), -ij[0]))
        found = []
        for i, j in cells:
            s, c = between(index_1, slews[i], slews[i + 1]), between(index_2, loads[j], loads[j + 1])
            if s is not None and c is not None:
                found.append((s, c))
        return found


# Own design

HALF = 0.5
CAP = 25


@dataclasses.dataclass(frozen=True)
class Candidate:
    delay_form: str
    transition_form: str
    corrected: bool
    design: Design

    @property
    def name(self):
        extra = " + residual" if self.corrected else ""
        return f"delay {self.delay_form}, slew {self.transition_form}{extra}, {self.design.name}"

    def form(self, kind):
        return self.delay_form if kind == "delay" else self.transition_form


def fit_figures(candidate, domain, results):
    """Fit the four models (delay and slew, rise and fall) of one arc and side state."""
    slews = [r["slew"] for r in results]
    loads = [r["load"] for r in results]
    fits = {}
    for kind, edge in FIGURES:
        values = [r[kind][edge] for r in results]
        fits[kind, edge] = model.fit(candidate.form(kind), kind, domain, slews, loads, values, candidate.corrected)
    return fits


def worst_error(fits, result):
    """Worst error of the four models at one direct run, in units of the bound."""
    return max(abs(float(fits[kind, edge](result["slew"], result["load"])) - result[kind][edge]) / float(model.allowed(result[kind][edge]))
               for kind, edge in FIGURES)


def missed(interior):
    """Whether refinement ended with its last interior check above half the bound, at the cap or out of check points."""
    return interior is not None and interior > HALF


def refine(candidate, domain, index_1, index_2, simulate):
    """Fit points of the design, then interior checks; returns (fits, results used, runs, interior error)."""
    design = candidate.design
    results = simulate(design.points(index_1, index_2))
    fits = fit_figures(candidate, domain, results)
    interior = None
    checks = [point for point in design.check_points(index_1, index_2) if point not in design.points(index_1, index_2)]
    for number, point in enumerate(checks):
        if len(results) >= CAP:
            break
        if number >= design.checks and (interior is None or interior <= HALF):
            break
        (result,) = simulate([point])
        interior = worst_error(fits, result)
        results.append(result)
        fits = fit_figures(candidate, domain, results)
    return fits, results, len(results), interior


# Shared fits: pairs that take their shape from a prior pair

def pick(values, count):
    """count of the values, ends included, evenly by position."""
    if count >= len(values):
        return list(values)
    return [values[round(at * (len(values) - 1) / (count - 1))] for at in range(count)]


# Kinds whose first states at tt map an arc of another kind: (kind, prior kind, ((pin, prior pin), ...))
KIN = (
    ("INVx1", "INVx8", (("A", "A"),)),
    ("BUFx3", "BUFx2", (("A", "A"),)),
    ("NAND2xp33", "NAND3xp33", (("A", "A"), ("B", "B"))),
    ("NOR2xp33", "OAI21xp5", (("A", "A1"), ("B", "A2"))),
    ("DFFHQNx2", "DFFHQNx1", (("CLK", "CLK"),)),
)


# Flavours that map another flavour of the same cell: each the next slower one
CHAIN = (("L", "R"), ("SL", "L"))
FROM_R = (("L", "R"), ("SL", "R"))
L_FROM_R = (("L", "R"),)


def kind_and_flavour(cell):
    """('INVx1', 'L') of 'INVx1_ASAP7_75t_L'."""
    kind, _, flavour = cell.rpartition("_")
    return kind.split("_")[0], flavour


@dataclasses.dataclass(frozen=True)
class Sharing:
    """Which pairs take a prior, and the design of the mapped fit.

    With states, every side state of an arc after its first maps the first state at the same corner; with corners,
    every pair at ss and ff maps the same pair at tt. A pair left without a prior by these maps the same pair of the
    flavour that flavours gives for its own (as (("L", "R"), ("SL", "L"))), else the first state of its kin's arc
    in its own flavour (the kin table), else the
    first state of its cell's first arc (with pins). The mapped design takes slews by loads of the base design's
    levels, so that a mapped fit that misses its interior checks goes on to the base design and keeps its runs.
    """
    name: str
    states: bool
    corners: bool
    slews: int
    loads: int
    checks: int
    base: Candidate
    flavours: tuple = ()
    kin: tuple = ()
    pins: bool = False
    across: tuple = ()      # (slews, loads, checks) of a wide map (from another cell, or of a clocked arc), where it differs
    guides: tuple = ()      # (flavour, flavour) whose pairs left without a prior guess their runs from the other's pair

    def size(self, wide=False):
        """(slews, loads, checks) of the mapped design, wide or not."""
        return self.across if wide and self.across else (self.slews, self.loads, self.checks)

    def points(self, index_1, index_2, wide=False):
        design = self.base.design
        count_1, count_2, _ = self.size(wide)
        slews = pick(levels(index_1, design.slews, design.slew_shift), count_1)
        loads = pick(levels(index_2, design.loads), count_2)
        return [(s, c) for s in slews for c in loads]

    def check_points(self, index_1, index_2, wide=False):
        """Base design points between the mapped design's levels, on the diagonal first."""
        mapped = set(self.points(index_1, index_2, wide))
        design = self.base.design
        slews, loads = levels(index_1, design.slews, design.slew_shift), levels(index_2, design.loads)
        inner = [(i, j) for i in range(1, len(slews) - 1) for j in range(1, len(loads) - 1) if (slews[i], loads[j]) not in mapped]
        inner.sort(key=lambda ij: (abs(ij[0] - ij[1]), ij))
        return [(slews[i], loads[j]) for i, j in inner]

    def prior_of(self, key, keys):
        """The key of the pair that this pair maps, or None. Keys read CELL/CORNER/PIN/STATE."""
        cell, corner, pin, state = key.split("/")
        if self.corners and corner != "tt" and f"{cell}/tt/{pin}/{state}" in keys:
            return f"{cell}/tt/{pin}/{state}"
        if self.states:
            first = first_state(keys, cell, corner, pin)
            if first != key:
                return first
        kind, flavour = kind_and_flavour(cell)
        if flavour in dict(self.flavours):
            same = f"{cell[:-len(flavour)]}{dict(self.flavours)[flavour]}/{corner}/{pin}/{state}"
            if same in keys:
                return same
        for mine, other, pairs in self.kin:
            if mine == kind and pin in dict(pairs):
                found = first_state(keys, other + cell[len(kind):], corner, dict(pairs)[pin])
                if found:
                    return found
        if self.pins:
            first = next((other for other in keys if other.split("/")[:2] == [cell, corner]), None)
            if first is not None and first.split("/")[2] != pin:
                return first
        return None

    def guide_of(self, key, keys):
        """The key of the pair whose runs guess this pair's windows and time steps: its prior, else the same pair of the
        flavour that guides gives for its own, which it does not map. None where neither exists."""
        prior = self.prior_of(key, keys)
        if prior is not None:
            return prior
        cell, rest = key.split("/", 1)
        _, flavour = kind_and_flavour(cell)
        if flavour in dict(self.guides):
            same = f"{cell[:-len(flavour)]}{dict(self.guides)[flavour]}/{rest}"
            if same in keys:
                return same
        return None


def first_state(keys, cell, corner, pin):
    """The first key of an arc at a corner, or None."""
    return next((other for other in keys if other.split("/")[:3] == [cell, corner, pin]), None)


def fit_mapped_figures(prior_fits, domain, results, corrected=True):
    slews = [r["slew"] for r in results]
    loads = [r["load"] for r in results]
    return {(kind, edge): model.fit_mapped(prior_fits[kind, edge], kind, domain, slews, loads, [r[kind][edge] for r in results], corrected)
            for kind, edge in FIGURES}


def across_cells(key, prior):
    """Whether a pair's prior is a pair of another cell. Keys read CELL/CORNER/PIN/STATE."""
    return prior is not None and key.split("/")[0] != prior.split("/")[0]


def refine_shared(sharing, prior_fits, domain, index_1, index_2, simulate, wide=False):
    """A mapped fit where a prior is given and it passes its interior checks, else the base design's own fit. A wide
    map takes the design of a map across cells.

    Returns (fits, results used, runs, interior error, whether the fit is mapped).
    """
    if prior_fits is None:
        return (*refine(sharing.base, domain, index_1, index_2, simulate), False)
    results = simulate(sharing.points(index_1, index_2, wide))
    interior = None
    try:
        fits = fit_mapped_figures(prior_fits, domain, results)
        for point in sharing.check_points(index_1, index_2, wide)[:sharing.size(wide)[2]]:
            (result,) = simulate([point])
            interior = worst_error(fits, result)
            results.append(result)
            if interior > HALF:
                break
            fits = fit_mapped_figures(prior_fits, domain, results)
        else:
            return fits, results, len(results), interior, True
    except FitError:
        pass

    # The map misses: run the rest of the base design and fit it on its own
    known = {(r["slew"], r["load"]) for r in results}
    results += simulate([point for point in sharing.base.design.points(index_1, index_2) if point not in known])
    fits = fit_figures(sharing.base, domain, results)
    return fits, results, len(results), None, False


# Chosen by the form study and the shared-fit study
CANDIDATE = Candidate("log", "power", True, Design("5x5, shifted slews", 5, 5, 0, SHIFT))
# The SL flavour does not map R (INVx8_ASAP7_75t_SL at 1.36 B in the shared-fit study), but its output slew and
# settling time follow R's shape closely enough to guess its runs from them
SHARING = Sharing("states, corners, L from R, kin, 2x3 + 2 checks, across cells 3x3 + 1 check", True, True, 2, 3, 2, CANDIDATE, L_FROM_R,
                  KIN, False, (3, 3, 1), (("SL", "R"),))
SHARING_REASON = ("a map within a cell that takes one check missed by 0.652 B on XOR2xp5_ASAP7_75t_R A at ff (B at 0) in the study case "
                  "of earlier runs (tests/cases/study), and with two checks it falls back to its own design there")
