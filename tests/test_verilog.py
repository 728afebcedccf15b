# Verilog cell models

import itertools
import shutil
import subprocess

import pytest

from ugrafit import catalogue, logic
from ugrafit.errors import ConfigError
from ugrafit.verilog import model_text

KINDS = {cell.kind: cell.function for cell in catalogue.load_catalogue().values()}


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
