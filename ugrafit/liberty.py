# NLDM Liberty writer

import hashlib
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

TIMING_SENSES = ("positive_unate", "negative_unate", "non_unate")
TIMING_TYPES = ("combinational", "rising_edge")
TABLE_NAMES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
# Constraints on an input pin, against a rising clock edge: setup and hold of a data pin in two dimensions (the pin's
# own slew, then the clock's), and the pulse width of a clock pin in one (its own slew)
CONSTRAINT_TYPES = ("setup_rising", "hold_rising", "min_pulse_width")
CONSTRAINT_NAMES = ("rise_constraint", "fall_constraint")
THRESHOLD_KEYS = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)
SIGNIFICANT_DIGITS = 6
IDENTIFIER = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
VERILOG_CONSTANT = re.compile(r"\d+'[bB][01]+")
LIBERTY_EXPRESSION = re.compile(r"[A-Za-z0-9_ ()!*+^&|']+\Z")
SDF_EXPRESSION = re.compile(r"[A-Za-z0-9_ ()=&|']+\Z")


@dataclass
class TimingGroup:
    related_pin: str
    timing_sense: str
    tables: dict  # name -> [slew][load] array in ps
    when: str | None = None
    sdf_cond: str | None = None
    index_1: list | None = None  # own indices, where the group needs more points than its cell
    index_2: list | None = None
    timing_type: str = "combinational"


@dataclass
class ConstraintGroup:
    related_pin: str
    timing_type: str
    tables: dict  # rise_constraint, fall_constraint -> [pin slew][clock slew] in ps, or [pin slew] for min_pulse_width
    index_1: list  # ps, the constrained pin's slew
    index_2: list | None = None  # ps, the related pin's slew; None for min_pulse_width


@dataclass
class InputPin:
    name: str
    rise_capacitance: float  # fF
    fall_capacitance: float  # fF
    clock: bool = False
    constraints: list = field(default_factory=list)


@dataclass
class FlipFlop:
    """A cell's ff group: its two variables (the state, then its complement), next_state and clocked_on."""
    variables: tuple
    next_state: str
    clocked_on: str


@dataclass
class OutputPin:
    name: str
    function: str
    max_capacitance: float  # fF
    timing: list[TimingGroup]


@dataclass
class CellView:
    name: str
    area: float  # um^2
    inputs: list[InputPin]
    outputs: list[OutputPin]
    index_1: list[float]  # slew, ps
    index_2: list[float]  # load, fF
    ff: FlipFlop | None = None


@dataclass
class LibraryHeader:
    name: str
    corner: str
    vdd: float
    temperature: float
    process: float
    thresholds: dict
    slew_derate: float
    comment: str
    driver_waveform: object = None  # the input edge of the runs, an edge.Edge; None for a straight ramp
    driver_slews: tuple = ()  # ps, the input transitions of the normalized_driver_waveform


def format_number(value):
    # Keep six significant digits in positional form
    return np.format_float_positional(
        float(value), precision=SIGNIFICANT_DIGITS, unique=False, fractional=False, trim="-"
    )


def format_list(values):
    return ", ".join(format_number(v) for v in values)


def template_name(index_1, index_2):
    """A template's name from its indices, so that equal indices share a name in any library."""
    digest = hashlib.sha256(f"{format_list(index_1)};{format_list(index_2)}".encode()).hexdigest()[:8]
    return f"delay_template_{len(index_1)}x{len(index_2)}_{digest}"


def constraint_template_name(index_1, index_2=None):
    """A constraint template's name from its indices, as template_name does for delays."""
    if index_2 is None:
        digest = hashlib.sha256(f"{format_list(index_1)}".encode()).hexdigest()[:8]
        return f"mpw_constraint_template_{len(index_1)}_{digest}"
    digest = hashlib.sha256(f"{format_list(index_1)};{format_list(index_2)}".encode()).hexdigest()[:8]
    return f"constraint_template_{len(index_1)}x{len(index_2)}_{digest}"


def operating_conditions_name(vdd, temperature):
    voltage = format_number(vdd).replace(".", "P")
    degrees = format_number(temperature).replace("-", "M").replace(".", "P")
    return f"PVT_{voltage}V_{degrees}C"


# Input checks

def check_identifier(text, what):
    if not isinstance(text, str) or not IDENTIFIER.match(text):
        raise ValueError(f"{what} {text!r} is not a Liberty identifier")


def check_quoted(text, what):
    if not isinstance(text, str) or not text.strip():
        raise ValueError(f"{what} is empty")
    if any(c in text for c in '"\\\n\r'):
        raise ValueError(f"{what} {text!r} holds a quote, backslash or line break")


def check_expression(text, pattern, names, what):
    check_quoted(text, what)
    if not pattern.match(text):
        raise ValueError(f"{what} {text!r} holds a character outside {pattern.pattern}")
    unknown = sorted(set(NAME.findall(VERILOG_CONSTANT.sub(" ", text))) - set(names))
    if unknown:
        raise ValueError(f"{what} {text!r} names {unknown}, which are not inputs of the cell")


def check_number(value, what, least=None, above=None):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{what} {value!r} is not a number") from None
    if not math.isfinite(number):
        raise ValueError(f"{what} is {number}")
    if least is not None and number < least:
        raise ValueError(f"{what} {number} is below {least}")
    if above is not None and number <= above:
        raise ValueError(f"{what} {number} is not above {above}")
    return number


def as_array(values, what):
    try:
        return np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{what} is not a numeric array ({error})") from None


def check_index(values, what):
    index = as_array(values, what)
    if index.ndim != 1 or index.size < 2:
        raise ValueError(f"{what} needs at least two points, got {list(np.ravel(values))}")
    if not np.all(np.isfinite(index)):
        raise ValueError(f"{what} holds a NaN or infinite entry: {index.tolist()}")
    if np.any(index < 0):
        raise ValueError(f"{what} holds a negative entry: {index.tolist()}")
    if np.any(np.diff(index) <= 0):
        raise ValueError(f"{what} is not strictly increasing: {index.tolist()}")
    return index


def check_table(values, shape, what):
    table = as_array(values, what)
    if table.shape != shape:
        raise ValueError(f"{what} has shape {table.shape}, the indices need {shape}")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{what} holds a NaN or infinite entry")
    # A delay may be negative (a slow input into a light load switches the output before the input's
    # threshold), but a transition never is
    if what.endswith("transition") and np.any(table < 0):
        raise ValueError(f"{what} holds a negative entry, least {table.min()}")
    return table


def check_header(header):
    check_identifier(header.name, "library name")
    check_identifier(header.corner, f"library {header.name} corner")
    check_number(header.vdd, f"library {header.name} vdd", above=0)
    check_number(header.temperature, f"library {header.name} temperature")
    check_number(header.process, f"library {header.name} process", above=0)
    check_number(header.slew_derate, f"library {header.name} slew_derate", above=0)
    check_quoted(header.comment, f"library {header.name} comment")

    keys = set(header.thresholds)
    if keys != set(THRESHOLD_KEYS):
        missing = sorted(set(THRESHOLD_KEYS) - keys)
        extra = sorted(keys - set(THRESHOLD_KEYS))
        raise ValueError(f"library {header.name} thresholds: missing {missing}, unknown {extra}")
    for key in THRESHOLD_KEYS:
        value = check_number(header.thresholds[key], f"library {header.name} {key}", least=0)
        if value > 100:
            raise ValueError(f"library {header.name} {key} {value} is above 100")
    if header.driver_waveform is not None and not (hasattr(header.driver_waveform, "times") and hasattr(header.driver_waveform, "scale")):
        raise ValueError(f"library {header.name} driver waveform {header.driver_waveform!r} is not an edge")
    if header.driver_waveform is not None and any(
            header.thresholds[f"slew_{end}_threshold_pct_rise"] != header.thresholds[f"slew_{end}_threshold_pct_fall"]
            for end in ("lower", "upper")):
        raise ValueError(f"library {header.name}: one driver waveform serves both edges, so its rise and fall slew thresholds must agree")


def check_group(group, cell, output, input_names, indices):
    where = f"cell {cell.name} pin {output.name} arc from {group.related_pin!r}"
    if group.related_pin not in input_names:
        raise ValueError(f"{where}: related_pin is not an input of the cell")
    if group.timing_sense not in TIMING_SENSES:
        raise ValueError(f"{where}: timing_sense {group.timing_sense!r} is not one of {TIMING_SENSES}")
    if group.timing_type not in TIMING_TYPES:
        raise ValueError(f"{where}: timing_type {group.timing_type!r} is not one of {TIMING_TYPES}")
    clocks = {pin.name for pin in cell.inputs if pin.clock}
    if (group.timing_type == "rising_edge") != (group.related_pin in clocks):
        raise ValueError(f"{where}: a {group.timing_type} arc from a {'clock' if group.related_pin in clocks else 'data'} pin")
    if group.timing_type == "rising_edge" and group.when is not None:
        raise ValueError(f"{where}: a rising_edge arc takes no when")
    if (group.when is None) != (group.sdf_cond is None):
        raise ValueError(f"{where}: when {group.when!r} and sdf_cond {group.sdf_cond!r} must come together")
    if group.when is not None:
        check_expression(group.when, LIBERTY_EXPRESSION, input_names, f"{where} when")

        # Refuse ! and ~ in sdf_cond, since Icarus rejects such a COND as malformed
        check_expression(group.sdf_cond, SDF_EXPRESSION, input_names, f"{where} sdf_cond")
        where = f"{where} when {group.when}"

    # Take the group's own indices where it has them
    if (group.index_1 is None) != (group.index_2 is None):
        raise ValueError(f"{where}: own index_1 and index_2 must come together")
    if group.index_1 is not None:
        indices = (check_index(group.index_1, f"{where} index_1"), check_index(group.index_2, f"{where} index_2"))
    shape = (indices[0].size, indices[1].size)

    names = set(group.tables)
    if names != set(TABLE_NAMES):
        missing = sorted(set(TABLE_NAMES) - names)
        extra = sorted(names - set(TABLE_NAMES))
        raise ValueError(f"{where}: tables missing {missing}, unknown {extra}")
    tables = {name: check_table(group.tables[name], shape, f"{where} {name}") for name in TABLE_NAMES}
    return indices, tables


def check_constraint(group, cell, pin, clocks):
    where = f"cell {cell.name} pin {pin.name} {group.timing_type} from {group.related_pin!r}"
    if group.timing_type not in CONSTRAINT_TYPES:
        raise ValueError(f"{where}: timing_type is not one of {CONSTRAINT_TYPES}")
    if group.related_pin not in clocks:
        raise ValueError(f"{where}: related_pin is not a clock pin of the cell")
    if group.timing_type == "min_pulse_width":
        if group.related_pin != pin.name:
            raise ValueError(f"{where}: a pulse width stands on its own clock pin")
        if group.index_2 is not None:
            raise ValueError(f"{where}: a pulse width takes one index")
    else:
        if pin.clock:
            raise ValueError(f"{where}: setup and hold stand on a data pin")
        if group.index_2 is None:
            raise ValueError(f"{where}: setup and hold take two indices")
    indices = (check_index(group.index_1, f"{where} index_1"),) + ((check_index(group.index_2, f"{where} index_2"),) if group.index_2 is not None else ())
    names = set(group.tables)
    if names != set(CONSTRAINT_NAMES):
        raise ValueError(f"{where}: tables missing {sorted(set(CONSTRAINT_NAMES) - names)}, unknown {sorted(names - set(CONSTRAINT_NAMES))}")
    shape = tuple(index.size for index in indices)
    tables = {}
    for name in CONSTRAINT_NAMES:
        table = as_array(group.tables[name], f"{where} {name}")
        if table.shape != shape:
            raise ValueError(f"{where} {name}: shape {table.shape}, not {shape}")
        if not np.all(np.isfinite(table)):
            raise ValueError(f"{where} {name}: values are not all finite numbers")
        tables[name] = table
    return indices, tables


def check_cell(cell):
    check_identifier(cell.name, "cell name")
    check_number(cell.area, f"cell {cell.name} area", above=0)
    index_1 = check_index(cell.index_1, f"cell {cell.name} index_1")
    index_2 = check_index(cell.index_2, f"cell {cell.name} index_2")

    if not cell.inputs:
        raise ValueError(f"cell {cell.name} has no input pin")
    if not cell.outputs:
        raise ValueError(f"cell {cell.name} has no output pin")
    names = [pin.name for pin in cell.inputs] + [pin.name for pin in cell.outputs]
    for name in names:
        check_identifier(name, f"cell {cell.name} pin")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ValueError(f"cell {cell.name} repeats pin names {repeated}")
    input_names = {pin.name for pin in cell.inputs}
    state_names = set()
    if cell.ff is not None:
        variables = tuple(cell.ff.variables)
        if len(variables) != 2 or variables[0] == variables[1]:
            raise ValueError(f"cell {cell.name} ff variables {variables!r} are not two names")
        for name in variables:
            check_identifier(name, f"cell {cell.name} ff variable")
        if set(variables) & set(names):
            raise ValueError(f"cell {cell.name} ff variables {variables!r} repeat a pin name")
        check_expression(cell.ff.next_state, LIBERTY_EXPRESSION, input_names, f"cell {cell.name} ff next_state")
        check_expression(cell.ff.clocked_on, LIBERTY_EXPRESSION, input_names, f"cell {cell.name} ff clocked_on")
        state_names = set(variables)
    if any(pin.clock for pin in cell.inputs) and cell.ff is None:
        raise ValueError(f"cell {cell.name} has a clock pin and no ff group")

    clocks = {pin.name for pin in cell.inputs if pin.clock}
    for pin in cell.inputs:
        check_number(pin.rise_capacitance, f"cell {cell.name} pin {pin.name} rise_capacitance", above=0)
        check_number(pin.fall_capacitance, f"cell {cell.name} pin {pin.name} fall_capacitance", above=0)
        kinds = [group.timing_type for group in pin.constraints]
        if len(set(kinds)) != len(kinds):
            raise ValueError(f"cell {cell.name} pin {pin.name} repeats a constraint of {kinds}")
        for group in pin.constraints:
            check_constraint(group, cell, pin, clocks)

    tables = []
    for output in cell.outputs:
        where = f"cell {cell.name} pin {output.name}"
        check_expression(output.function, LIBERTY_EXPRESSION, input_names | state_names, f"{where} function")
        limit = check_number(output.max_capacitance, f"{where} max_capacitance", above=0)
        largest = min([index_2[-1]] + [float(group.index_2[-1]) for group in output.timing if group.index_2 is not None])
        if limit > largest:
            raise ValueError(f"{where} max_capacitance {limit} is above the largest load index {largest}")
        if not output.timing:
            raise ValueError(f"{where} has no timing group")

        # Refuse a repeated condition or a condition without its unconditional group
        seen = set()
        output_tables = []
        for group in output.timing:
            output_tables.append(check_group(group, cell, output, input_names, (index_1, index_2)))
            key = (group.related_pin, group.when)
            if key in seen:
                raise ValueError(f"{where} repeats the arc from {group.related_pin} when {group.when}")
            seen.add(key)
        for group in output.timing:
            if group.when is not None and (group.related_pin, None) not in seen:
                raise ValueError(f"{where} arc from {group.related_pin} has no unconditional group")
        tables.append(output_tables)
    return tables


def slew_limit(tables):
    """The last slew index point that every table of a checked cell reaches, in ps."""
    return min(float(index_1[-1]) for output_tables in tables for (index_1, _), _ in output_tables)


# Text

def write_header(lines, header, max_transition):
    conditions = operating_conditions_name(header.vdd, header.temperature)
    lines += [
        f"library ({header.name}) {{",
        f'  comment : "{header.comment}";',
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,ff);",
        '  current_unit : "1mA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ps";',
        '  voltage_unit : "1V";',
        f"  voltage_map (VDD, {format_number(header.vdd)});",
        "  voltage_map (VSS, 0);",
        f"  default_max_transition : {format_number(max_transition)};",
    ]
    for key in THRESHOLD_KEYS:
        lines.append(f"  {key} : {format_number(header.thresholds[key])};")
    lines += [
        f"  slew_derate_from_library : {format_number(header.slew_derate)};",
        f"  nom_process : {format_number(header.process)};",
        f"  nom_temperature : {format_number(header.temperature)};",
        f"  nom_voltage : {format_number(header.vdd)};",
        f"  operating_conditions ({conditions}) {{",
        f"    process : {format_number(header.process)};",
        f"    temperature : {format_number(header.temperature)};",
        f"    voltage : {format_number(header.vdd)};",
        "  }",
        f"  default_operating_conditions : {conditions};",
    ]


def write_driver_waveform(lines, header, slews):
    """The input edge of every run, as the library's default normalized_driver_waveform at the header's driver slews.

    The time axis follows the rise thresholds, which check_header holds equal to the fall ones.
    """
    shape = header.driver_waveform
    lower, upper = header.thresholds["slew_lower_threshold_pct_rise"], header.thresholds["slew_upper_threshold_pct_rise"]
    rows = [[time * shape.scale(slew, lower, upper, header.slew_derate) for time in shape.times] for slew in slews]
    lines += [
        "  lu_table_template (driver_waveform_template) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : normalized_voltage;",
        f'    index_1 ("{format_list(slews)}");',
        f'    index_2 ("{format_list(shape.shares)}");',
        "  }",
        "  normalized_driver_waveform (driver_waveform_template) {",
        f'    index_1 ("{format_list(slews)}");',
        f'    index_2 ("{format_list(shape.shares)}");',
        "    values ( \\",
    ]
    for number, row in enumerate(rows):
        lines.append(f'      "{format_list(row)}"' + (", \\" if number < len(rows) - 1 else " \\"))
    lines += ["    );", "  }"]


def write_template(lines, index_1, index_2):
    lines += [
        f"  lu_table_template ({template_name(index_1, index_2)}) {{",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f'    index_1 ("{format_list(index_1)}");',
        f'    index_2 ("{format_list(index_2)}");',
        "  }",
    ]


def write_constraint_template(lines, index_1, index_2=None):
    lines += [f"  lu_table_template ({constraint_template_name(index_1, index_2)}) {{", "    variable_1 : constrained_pin_transition;"]
    if index_2 is not None:
        lines.append("    variable_2 : related_pin_transition;")
    lines.append(f'    index_1 ("{format_list(index_1)}");')
    if index_2 is not None:
        lines.append(f'    index_2 ("{format_list(index_2)}");')
    lines.append("  }")


def write_constraint(lines, group):
    lines += ["      timing () {", f'        related_pin : "{group.related_pin}";', f"        timing_type : {group.timing_type};"]
    for name in CONSTRAINT_NAMES:
        table = np.asarray(group.tables[name], float)
        lines += [f"        {name} ({constraint_template_name(group.index_1, group.index_2)}) {{",
                  f'          index_1 ("{format_list(group.index_1)}");']
        if group.index_2 is not None:
            lines.append(f'          index_2 ("{format_list(group.index_2)}");')
        rows = [f'"{format_list(row)}"' for row in (table if table.ndim == 2 else [table])]
        lines.append("          values ( \\")
        for i, row in enumerate(rows):
            lines.append(f"            {row}{', ' if i < len(rows) - 1 else ' '}\\")
        lines += ["          );", "        }"]
    lines.append("      }")


def write_table(lines, name, table, index_1, index_2):
    rows = [f'"{format_list(row)}"' for row in table]
    lines += [
        f"        {name} ({template_name(index_1, index_2)}) {{",
        f'          index_1 ("{format_list(index_1)}");',
        f'          index_2 ("{format_list(index_2)}");',
        "          values ( \\",
    ]
    for i, row in enumerate(rows):
        tail = ", \\" if i < len(rows) - 1 else " \\"
        lines.append(f"            {row}{tail}")
    lines += ["          );", "        }"]


def write_cell(lines, cell, tables, max_transition):
    lines += [
        f"  cell ({cell.name}) {{",
        f"    area : {format_number(cell.area)};",
        "    pg_pin (VDD) {",
        "      voltage_name : VDD;",
        "      pg_type : primary_power;",
        "    }",
        "    pg_pin (VSS) {",
        "      voltage_name : VSS;",
        "      pg_type : primary_ground;",
        "    }",
    ]

    # Write input pins
    for pin in cell.inputs:
        mean = (float(pin.rise_capacitance) + float(pin.fall_capacitance)) / 2
        lines += [
            f"    pin ({pin.name}) {{",
            "      direction : input;",
            *(["      clock : true;"] if pin.clock else []),
            "      related_power_pin : VDD;",
            "      related_ground_pin : VSS;",
            f"      max_transition : {format_number(max_transition)};",
            f"      capacitance : {format_number(mean)};",
            f"      rise_capacitance : {format_number(pin.rise_capacitance)};",
            f"      fall_capacitance : {format_number(pin.fall_capacitance)};",
        ]
        for group in pin.constraints:
            write_constraint(lines, group)
        lines.append("    }")

    # Write output pins and their arcs
    for output, output_tables in zip(cell.outputs, tables):
        lines += [
            f"    pin ({output.name}) {{",
            "      direction : output;",
            f'      function : "{output.function}";',
            f"      max_capacitance : {format_number(output.max_capacitance)};",
            "      related_power_pin : VDD;",
            "      related_ground_pin : VSS;",
        ]
        for group, ((index_1, index_2), group_tables) in zip(output.timing, output_tables):
            lines += [
                "      timing () {",
                f'        related_pin : "{group.related_pin}";',
                f"        timing_sense : {group.timing_sense};",
                f"        timing_type : {group.timing_type};",
            ]
            if group.when is not None:
                lines += [
                    f'        when : "{group.when}";',
                    f'        sdf_cond : "{group.sdf_cond}";',
                ]
            for name in TABLE_NAMES:
                write_table(lines, name, group_tables[name], index_1, index_2)
            lines.append("      }")
        lines.append("    }")

    # Write the state of a flip-flop
    if cell.ff is not None:
        lines += [
            f"    ff ({', '.join(cell.ff.variables)}) {{",
            f'      clocked_on : "{cell.ff.clocked_on}";',
            f'      next_state : "{cell.ff.next_state}";',
            "    }",
        ]
    lines.append("  }")


def write_library(header: LibraryHeader, cells) -> str:
    """One library of one cell or of a list of cells, with a template for every distinct pair of indices."""
    check_header(header)
    cells = [cells] if isinstance(cells, CellView) else list(cells)
    if not cells:
        raise ValueError(f"library {header.name} has no cell")
    names = [cell.name for cell in cells]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ValueError(f"library {header.name} repeats cells {repeated}")
    checked = [check_cell(cell) for cell in cells]

    # Limit every input slew to the end of the slew index, so that OpenSTA's slew check flags a lookup past the tables
    limits = [slew_limit(tables) for tables in checked]

    # Collect one template for each distinct pair of indices, because ABC's Liberty reader stops on a
    # table whose index is longer than its template's
    templates = {}
    for tables in checked:
        for output_tables in tables:
            for (index_1, index_2), _ in output_tables:
                templates.setdefault(template_name(index_1, index_2), (index_1, index_2))

    lines = []
    write_header(lines, header, min(limits))
    if header.driver_waveform is not None:
        write_driver_waveform(lines, header, [check_number(slew, f"library {header.name} driver slew", above=0)
                                              for slew in check_index(header.driver_slews, f"library {header.name} driver slews")])
    for index_1, index_2 in templates.values():
        write_template(lines, index_1, index_2)
    constraint_templates = {}
    for cell in cells:
        for pin in cell.inputs:
            for group in pin.constraints:
                constraint_templates.setdefault(constraint_template_name(group.index_1, group.index_2), (group.index_1, group.index_2))
    for index_1, index_2 in constraint_templates.values():
        write_constraint_template(lines, index_1, index_2)
    for cell, tables, limit in zip(cells, checked, limits):
        write_cell(lines, cell, tables, limit)
    lines.append("}")
    return "\n".join(lines) + "\n"


def write_file(path, header: LibraryHeader, cell) -> None:
    text = write_library(header, cell)
    target = Path(path)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
