# Cell and corner set-up from the kit

import dataclasses

from . import clocked, kit, logic
from .model import Domain
from .spice.arcrun import ArcSpec

# Index floors below the kit grid: the kit's own NAND2xp33 pin takes 0.33 fF, and an INVx8
# driving 1 fF at ff gives an output slew near 3 ps
LIGHTEST_LOAD = 0.2
FASTEST_SLEW = 1.0
THRESHOLDS = tuple(f"{name}_{edge}" for name in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct",
                                                   "slew_upper_threshold_pct") for edge in ("rise", "fall"))


@dataclasses.dataclass
class CellSetup:
    cell: object
    corner: object
    header: object
    area: float
    subckt: object
    arcs: list
    specs: list
    index_1: list
    index_2: list

    @property
    def domain(self):
        return Domain(self.index_1[0], self.index_1[-1], self.index_2[0], self.index_2[-1])


def base_indices(header):
    """The kit grid of the cell, both indices reaching down to the floors of the release."""
    index_1 = sorted(set(header.index_1) | {FASTEST_SLEW})
    index_2 = sorted(set(header.index_2) | {LIGHTEST_LOAD})
    return index_1, index_2


def prepare(cell, corner):
    header = kit.read_header(kit.liberty_path(cell, corner), cell.name)
    area = kit.cell_area(kit.lef_path(cell), cell.name)
    subckt = kit.extract_cell(kit.netlist_path(cell), cell.name)

    # Take a flip-flop's clock-to-output arc, with the clock slew as the input slew
    if cell.state is not None:
        spec = clocked.prepare(cell, corner, header, subckt)
        arcs = [clocked.ClockArc(spec.clock, spec.output)]
        return CellSetup(cell, corner, header, area, subckt, arcs, [spec], *base_indices(header))
    arcs = logic.arcs(cell.function)
    thresholds = tuple((name, float(header.thresholds[name])) for name in THRESHOLDS)
    specs = []
    for arc in arcs:
        for state in arc.states:
            specs.append(ArcSpec(cell.name, corner.name, str(corner.models), str(corner.osdi), corner.vdd, corner.temperature,
                                 subckt.name, subckt.text, tuple(subckt.ports), arc.input, arc.output, tuple(state.levels),
                                 state.sense, thresholds, float(header.slew_derate)))
    index_1, index_2 = base_indices(header)
    return CellSetup(cell, corner, header, area, subckt, arcs, specs, index_1, index_2)
