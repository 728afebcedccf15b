# Verilog cell models

import itertools
import shutil
import subprocess

import pytest

from ugrafit import catalogue, liberty, logic
from ugrafit.errors import ConfigError
from ugrafit.verilog import flip_flop_text, model_text, write_model

KINDS = {cell.kind: cell.function for cell in catalogue.load_catalogue().values() if cell.state is None}


def delays_for(function, base=10.0):
    pins = logic.inputs_of(logic.parse_function(function)[1])
    return pins, {pin: (base + number, base + 0.5 + number) for number, pin in enumerate(pins)}


def simulate(tmp_path, name, text, pins, output):
    """Every input vector through the model in Icarus, as {vector: output level}."""
    iverilog = shutil.which("iverilog")
    if iverilog is None:
        pytest.fail("iverilog is not on PATH, and this test needs it")
    vectors = list(itertools.product((0, 1), repeat=len(pins)))
    steps = "\n".join(f"    {{{', '.join(pins)}}} = {len(pins)}'b{''.join(map(str, vector))}; #1000; "
                      f"$display(\"%b {''.join(map(str, vector))}\", {output});" for vector in vectors)
    bench = f"""`timescale 1ps/1fs
module bench;
  reg {', '.join(pins)};
  wire {output};
  {name} dut ({', '.join(f'.{pin}({pin})' for pin in pins)}, .{output}({output}));
  initial begin
{steps}
    $finish;
  end
endmodule
"""
    (tmp_path / "model.v").write_text(text)
    (tmp_path / "bench.v").write_text(bench)
    compiled = subprocess.run([iverilog, "-gspecify", "-o", str(tmp_path / "sim"), str(tmp_path / "model.v"), str(tmp_path / "bench.v")],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "sim")], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    found = {}
    for line in run.stdout.splitlines():
        if line.startswith(("0 ", "1 ", "x ", "z ")):
            level, vector = line.split()
            found[tuple(int(bit) for bit in vector)] = level
    assert len(found) == len(vectors), run.stdout
    return found


@pytest.mark.parametrize("kind", sorted(KINDS))
def test_model_follows_the_function(tmp_path, kind):
    function = KINDS[kind]
    output, expr = logic.parse_function(function)
    pins, delays = delays_for(function)
    text = model_text(f"{kind}_ASAP7_75t_R", function, pins, delays)
    found = simulate(tmp_path, f"{kind}_ASAP7_75t_R", text, pins, output)
    for vector, level in found.items():
        wanted = logic.value_of(expr, dict(zip(pins, vector)))
        assert level == str(wanted), (kind, vector, level)
    print(f"{kind}: {len(found)} vectors agree with {function}")


def test_text_holds_timescale_and_one_path_per_input():
    pins, delays = delays_for(KINDS["AOI22xp33"])
    text = model_text("AOI22xp33_ASAP7_75t_R", KINDS["AOI22xp33"], pins, delays)
    print(text)
    assert text.startswith("`timescale 1ps/1fs\n")
    for pin, (rise, fall) in delays.items():
        assert f"    ({pin} => Y) = ({rise:.4f}, {fall:.4f});" in text
    assert text.count("=>") == 4


@pytest.mark.parametrize("name, function, pins, delays, message", [
    ("9cell", "Y = !A", ["A"], {"A": (1.0, 1.0)}, "not a Verilog identifier"),
    ("INVx1", "Y = !A", ["A", "B"], {"A": (1.0, 1.0)}, "are not those of its function"),
    ("INVx1", "Y = !A", ["A"], {}, "no specify delay for input A"),
    ("INVx1", "Y = !A", ["A"], {"A": (1.0, float("nan"))}, "not two finite non-negative"),
    ("INVx1", "Y = !A", ["A"], {"A": (-1.0, 1.0)}, "not two finite non-negative"),
    ("INVx1", "Y = !(A", ["A"], {"A": (1.0, 1.0)}, "ends too early"),
])
def test_garbled_inputs_fail(name, function, pins, delays, message):
    with pytest.raises(ConfigError, match=message):
        model_text(name, function, pins, delays)


def test_every_written_cell_has_a_model():
    import os
    from pathlib import Path
    build = Path(os.environ.get("UGRAFIT_BUILD", Path(__file__).resolve().parents[1] / "build"))
    written = sorted({path.stem for path in build.glob("lib/*/*.lib")})
    if not written:
        pytest.fail(f"{build}/lib holds no Liberty file; run 'make' before the tests", pytrace=False)
    missing = [name for name in written if not (build / "verilog" / f"{name}.v").exists()]
    print(f"{len(written)} written cells, {len(written) - len(missing)} with a model")
    assert not missing


# Flip-flop models

def flip_flop_view(next_state="!D", clocked_on="CLK", timing_type="rising_edge", middle=None, variables=("IQN", "IQNN")):
    """A made-up DFFHQNx1 view whose cell_rise and cell_fall differ at every point."""
    rise = [[11.11111 + 7 * i + 3 * j for j in range(3)] for i in range(3)]
    fall = [[17.77777 + 5 * i + 2 * j for j in range(3)] for i in range(3)]
    if middle is not None:
        rise[1][1], fall[1][1] = middle
    slews = [[4.0 + i + j for j in range(3)] for i in range(3)]
    tables = {"cell_rise": rise, "rise_transition": slews, "cell_fall": fall, "fall_transition": slews}
    group = liberty.TimingGroup("CLK", "non_unate", tables, timing_type=timing_type)
    inputs = [liberty.InputPin("CLK", 0.6, 0.6, clock=True), liberty.InputPin("D", 0.5, 0.5)]
    outputs = [liberty.OutputPin("QN", "IQN", 46.08, [group])]
    return liberty.CellView("DFFHQNx1_ASAP7_75t_R", 0.29, inputs, outputs, [5.0, 20.0, 80.0], [0.5, 2.0, 8.0],
                            ff=liberty.FlipFlop(variables, next_state, clocked_on))


def run_bench(tmp_path, text):
    """QN of the model through three rising clock edges in Icarus, as (level at 500 ps, [(level, ps)])."""
    iverilog = shutil.which("iverilog")
    if iverilog is None:
        pytest.fail("iverilog is not on PATH, and this test needs it")

    # Change D while the clock is high, so that a model which follows D or the falling edge shows it
    bench = """`timescale 1ps/1fs
module bench;
  reg CLK = 0, D = 1;
  wire QN;
  DFFHQNx1_ASAP7_75t_R dut (.CLK(CLK), .D(D), .QN(QN));
  always @(QN) $display("QN %b %.4f", QN, $realtime);
  initial begin
    #500 $display("start %b", QN);
    #500 CLK = 1; #250 D = 0; #250 CLK = 0;
    #500 CLK = 1; #250 D = 1; #250 CLK = 0;
    #500 CLK = 1; #250 D = 0; #250 CLK = 0;
    #500 $finish;
  end
endmodule
"""
    (tmp_path / "model.v").write_text(text)
    (tmp_path / "bench.v").write_text(bench)
    compiled = subprocess.run([iverilog, "-g2012", "-gspecify", "-o", str(tmp_path / "sim"), str(tmp_path / "model.v"), str(tmp_path / "bench.v")],
                              capture_output=True, text=True)
    assert compiled.returncode == 0 and not compiled.stdout + compiled.stderr, compiled.stdout + compiled.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "sim")], capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr

    # Read every line, so that an unknown one fails
    start, events = None, []
    for line in run.stdout.splitlines():
        words = line.split()
        if words[0] == "start" and len(words) == 2:
            start = words[1]
        elif words[0] == "QN" and len(words) == 3:
            events.append((words[1], float(words[2])))
        elif "$finish called" not in line:
            pytest.fail(f"unparsed simulator line {line!r}")
    assert start is not None, run.stdout
    return start, events


def test_flip_flop_text_holds_the_edge_path(tmp_path):
    path = write_model(tmp_path / "DFFHQNx1_ASAP7_75t_R.v", "DFFHQNx1_ASAP7_75t_R", "QN = IQN", flip_flop_view())
    text = path.read_text()
    print(text)
    assert text.startswith("`timescale 1ps/1fs\n")
    assert "module DFFHQNx1_ASAP7_75t_R (CLK, D, QN);" in text
    assert "    (posedge CLK => (QN -: D)) = (21.1111, 24.7778);" in text
    assert text.count("=>") == 1
    for line in ("  reg IQN;", "  reg notifier;", "  always @(posedge CLK)", "    IQN <= ~D;", "  buf (QN, IQN);"):
        assert line in text.splitlines(), line
    assert "initial" not in text and "$setuphold" not in text


# Output levels after the edges with D = 1, 0, 1, worked out by hand
@pytest.mark.parametrize("next_state, function, polarity, levels", [
    ("!D", "QN = IQN", "-:", "010"),
    ("D", "QN = IQN", "+:", "101"),
    ("!D", "QN = IQNN", "+:", "101"),
    ("D", "QN = IQNN", "-:", "010"),
])
def test_flip_flop_follows_data_on_the_rising_edge(tmp_path, next_state, function, polarity, levels):
    view = flip_flop_view(next_state=next_state)
    text = flip_flop_text("DFFHQNx1_ASAP7_75t_R", function, view)
    assert f"(posedge CLK => (QN {polarity} D))" in text
    start, events = run_bench(tmp_path, text)
    print(f"next_state {next_state}, {function}: QN {start} at 500 ps, then {events}")
    assert start == "x"

    # Compare each change with the middle table entry, written to 4 decimals, to 1 fs
    written = {"1": 21.1111, "0": 24.7778}
    assert abs(written["1"] - view.outputs[0].timing[0].tables["cell_rise"][1][1]) < 5e-5
    assert abs(written["0"] - view.outputs[0].timing[0].tables["cell_fall"][1][1]) < 5e-5
    assert [level for level, _ in events] == list(levels)
    for edge, (level, time) in zip((1000.0, 2000.0, 3000.0), events):
        assert abs(time - (edge + written[level])) <= 0.001, (level, time)


@pytest.mark.parametrize("changes, message", [
    ({"clocked_on": "!CLK"}, "clocked_on '!CLK' is not a single pin"),
    ({"clocked_on": "CLK * D"}, "clocked_on 'CLK \\* D' is not a single pin"),
    ({"next_state": "D * CLK"}, "next_state 'D \\* CLK' reads 2 pins, not one"),
    ({"next_state": "D'"}, "next_state \"D'\" does not parse"),
    ({"timing_type": "combinational"}, "has no rising_edge timing group"),
    ({"middle": (21.1111, float("nan"))}, "not two finite non-negative"),
    ({"middle": (float("inf"), 24.7778)}, "not two finite non-negative"),
    ({"middle": (-0.001, 24.7778)}, "not two finite non-negative"),
    ({"middle": (21.1111, -0.001)}, "not two finite non-negative"),
    ({"next_state": "D ^ D"}, "QN does not follow data pin D"),
    ({"variables": ("IQN", "D")}, "repeat a pin name"),
    ({"function": "QN = IQN & D"}, "reads D, not only the ff variables"),
    ({"function": "Q = IQN"}, "outputs \\['QN'\\] are not Q"),
    ({"edit": "scan input"}, "are not the clock CLK and the data pin D"),
    ({"edit": "data arc"}, "needs exactly one timing group"),
])
def test_flip_flop_garbled_views_fail(tmp_path, changes, message):
    changes = dict(changes)
    function, edit = changes.pop("function", "QN = IQN"), changes.pop("edit", None)
    view = flip_flop_view(**changes)
    if edit == "scan input":
        view.inputs.append(liberty.InputPin("SE", 0.5, 0.5))
    if edit == "data arc":
        view.outputs[0].timing.append(liberty.TimingGroup("D", "negative_unate", view.outputs[0].timing[0].tables))
    with pytest.raises(ConfigError, match=message) as refused:
        write_model(tmp_path / "model.v", "DFFHQNx1_ASAP7_75t_R", function, view)
    print(f"{changes or edit or function}: {refused.value}")
    assert not (tmp_path / "model.v").exists()


def test_flip_flop_zero_delay_is_written():
    text = flip_flop_text("DFFHQNx1_ASAP7_75t_R", "QN = IQN", flip_flop_view(middle=(0.0, 0.0)))
    path = [line.strip() for line in text.splitlines() if "=>" in line]
    print("zero middle delays written as", path)
    assert path == ["(posedge CLK => (QN -: D)) = (0.0000, 0.0000);"]


# Timing checks

def with_constraints(view, setup=((9.0, 8.0, 7.0), (6.5, 5.5, 4.5), (1.0, 2.0, 3.0)), fall_setup_shift=-3.0, hold_shift=(-20.0, -7.0),
                     widths=((35.0, 36.0, 80.5), (22.0, 25.6, 80.5))):
    """Constraint groups on the made-up view: every table differs at its middle entry between rise and fall."""
    setup_rise = [list(row) for row in setup]
    setup_fall = [[value + fall_setup_shift for value in row] for row in setup]
    hold_rise = [[value + hold_shift[0] for value in row] for row in setup]
    hold_fall = [[value + hold_shift[1] for value in row] for row in setup]
    slews = [5.0, 20.0, 80.0]
    view.inputs[1].constraints = [
        liberty.ConstraintGroup("CLK", "setup_rising", {"rise_constraint": setup_rise, "fall_constraint": setup_fall}, slews, slews),
        liberty.ConstraintGroup("CLK", "hold_rising", {"rise_constraint": hold_rise, "fall_constraint": hold_fall}, slews, slews)]
    view.inputs[0].constraints = [liberty.ConstraintGroup("CLK", "min_pulse_width", {"rise_constraint": list(widths[0]),
                                                                                      "fall_constraint": list(widths[1])}, slews)]
    return view


@pytest.mark.parametrize("shift, hold_shift, setup_value, hold_value", [(-3.0, (-20.0, -7.0), 5.5, -1.5), (3.0, (-7.0, -20.0), 8.5, -1.5)])
def test_timing_checks_take_the_greater_middle_entry(tmp_path, shift, hold_shift, setup_value, hold_value):
    # Middle entries by hand: setup rise 5.5, fall 5.5 + shift; hold 5.5 - 20 and 5.5 - 7; the greater of each pair
    view = with_constraints(flip_flop_view(), fall_setup_shift=shift, hold_shift=hold_shift)
    text = flip_flop_text("DFFHQNx1_ASAP7_75t_R", "QN = IQN", view)
    print(text)
    assert f"    $setuphold(posedge CLK, D, {setup_value:.4f}, {hold_value:.4f}, notifier);" in text.splitlines()
    assert "    $width(posedge CLK, 36.0000, 0, notifier);" in text.splitlines()
    assert "    $width(negedge CLK, 25.6000, 0, notifier);" in text.splitlines()


def test_timing_checks_compile_in_icarus_with_its_one_warning(tmp_path):
    text = flip_flop_text("DFFHQNx1_ASAP7_75t_R", "QN = IQN", with_constraints(flip_flop_view()))
    (tmp_path / "model.v").write_text(text)
    iverilog = shutil.which("iverilog")
    if iverilog is None:
        pytest.fail("iverilog is not on PATH, and this test needs it")
    compiled = subprocess.run([iverilog, "-g2012", "-gspecify", "-o", str(tmp_path / "sim"), str(tmp_path / "model.v")],
                              capture_output=True, text=True)
    output = compiled.stdout + compiled.stderr
    print(output)
    assert compiled.returncode == 0, output
    lines = [line for line in output.splitlines() if line.strip()]
    assert lines and all("Timing checks are not supported" in line for line in lines), output


@pytest.mark.parametrize("edit, message", [
    ("no hold", r"has constraints but not \['hold_rising'\]"),
    ("zero width", "pulse widths 0 and 25.6 ps are not both positive"),
])
def test_garbled_timing_checks_fail(edit, message):
    view = with_constraints(flip_flop_view(), widths=((35.0, 0.0, 80.5), (22.0, 25.6, 80.5)) if edit == "zero width" else
                            ((35.0, 36.0, 80.5), (22.0, 25.6, 80.5)))
    if edit == "no hold":
        view.inputs[1].constraints = view.inputs[1].constraints[:1]
    with pytest.raises(ConfigError, match=message):
        flip_flop_text("DFFHQNx1_ASAP7_75t_R", "QN = IQN", view)
