# Flip-flop state functions in the catalogue and the kit

import re
from pathlib import Path

import pytest

from ugrafit.catalogue import State, load_catalogue
from ugrafit.corners import load_corners
from ugrafit.errors import ConfigError, KitError
from ugrafit.kit import liberty_path, read_bytes, read_header

ROOT = Path(__file__).resolve().parents[1]
SEQUENTIAL = ROOT / "tests" / "cases" / "catalogue" / "sequential.toml"
SEQ_FAMILY = ROOT / "tests" / "cases" / "kit" / "seq_family.lib"
FLOW_HOME = Path("/opt/orfs/flow")


def variant(tmp_path, old, new):
    text = SEQUENTIAL.read_text()
    assert old in text
    path = tmp_path / "cells.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def corner(name):
    return load_corners(ROOT / "corners.toml", names=[name], environ={"PDK_ROOT": "/opt/pdk"})[name]


# Parsing


def test_flip_flops_parse():
    catalogue = load_catalogue(SEQUENTIAL)
    print("cells:", ", ".join(catalogue))
    assert len(catalogue) == 6
    cell = catalogue["DFFHQNx1_ASAP7_75t_R"]
    assert cell.state == State(("IQN", "IQNN"), "!D", "CLK")
    assert (cell.function, cell.family, cell.stamp) == ("QN = IQN", "SEQ", "220123")
    assert catalogue["DFFHQNx2_ASAP7_75t_SL"].state == cell.state


def test_only_the_flip_flops_have_a_state():
    found = {name for name, cell in load_catalogue(ROOT / "cells.toml").items() if cell.state is not None}
    assert found == {f"DFFHQNx{drive}_ASAP7_75t_{flavour}" for drive in (1, 2) for flavour in ("R", "L", "SL")}


def test_state_function_agrees_with_the_kit():
    # Read the ff group of each cell from the kit's own file and compare it with the catalogue
    for name, cell in load_catalogue(SEQUENTIAL).items():
        if cell.flavour != "R":
            continue
        text = read_bytes(liberty_path(cell, corner("tt"), FLOW_HOME)).decode()
        start = text.index(f"cell ({name})")
        block = text[start:text.index("\n  cell (", start + 1)]
        group = re.search(r"ff \((\w+),(\w+)\) \{(.*?)\}", block, re.S)
        assert group, f"no ff group for {name}"
        body = group.group(3)
        found = State((group.group(1), group.group(2)), re.search(r'next_state : "([^"]*)"', body).group(1),
                      re.search(r'clocked_on : "([^"]*)"', body).group(1))
        output = re.search(r'pin \(QN\) \{.*?function : "([^"]*)"', block, re.S).group(1)
        print(f"{name}: kit {found}, QN = {output}")
        assert found == cell.state
        assert cell.function == f"QN = {output}"


@pytest.mark.parametrize(
    "old, new, pattern",
    [
        ('next_state = "!D"', 'next_state = "!D &"', "next_state '!D &' does not parse"),
        ('next_state = "!D"', 'next_state = "!(D"', "next_state"),
        ('next_state = "!D"', "next_state = 1", "next_state 1 is not text"),
        ('next_state = "!D"', 'next_state = "!IQNN"', "reads the ff variables"),
        ('next_state = "!D"\n', "", "no next_state"),
        ('clocked_on = "CLK"', 'clocked_on = "CLK & D"', "clocked_on 'CLK & D' is not one pin"),
        ('clocked_on = "CLK"', 'clocked_on = "D"', "also read by next_state"),
        ('clocked_on = "CLK"', 'clocked_on = "CLK +"', "clocked_on"),
        ('ff = ["IQN", "IQNN"]', 'ff = ["IQN"]', "ff"),
        ('ff = ["IQN", "IQNN"]', 'ff = ["IQN", "IQN"]', "two different names"),
        ('ff = ["IQN", "IQNN"]', 'ff = "IQN"', "ff"),
        ('ff = ["IQN", "IQNN"]', 'ff = ["IQN", "1Q"]', "ff"),
        ('function = "QN = IQN"', 'function = "QN = D"', "reads D, not only the ff variables"),
        ('function = "QN = IQN"', 'function = "IQN = IQN"', "IQN"),
        ('function = "QN = IQN"', 'function = "D = IQN"', "output D"),
    ],
)
def test_garbled_state_function_fails(tmp_path, old, new, pattern):
    with pytest.raises(ConfigError, match=re.escape(pattern)) as error:
        load_catalogue(variant(tmp_path, old, new))
    print(error.value)
    assert "DFFHQNx1" in str(error.value)


def test_falling_clock_parses(tmp_path):
    # The catalogue takes a clock's complement, as the kit's DFFLQN cells need, and the clocked runner refuses it
    catalogue = load_catalogue(variant(tmp_path, 'clocked_on = "CLK"', 'clocked_on = "!CLK"'))
    assert catalogue["DFFHQNx1_ASAP7_75t_R"].state.clocked_on == "!CLK"


# Family files


def test_flip_flop_family_files_exist():
    for cell in load_catalogue(SEQUENTIAL).values():
        for name in ("tt", "ss", "ff"):
            path = liberty_path(cell, corner(name), FLOW_HOME)
            assert path.name == f"asap7sc7p5t_SEQ_{cell.flavour_tag}_{corner(name).kit_tag}_nldm_220123.lib"


def test_flip_flop_header_from_the_kit():
    cell = load_catalogue(SEQUENTIAL)["DFFHQNx1_ASAP7_75t_R"]
    header = read_header(liberty_path(cell, corner("tt"), FLOW_HOME), cell.name)
    print(f"{cell.name} grid {header.index_1} by {header.index_2}")
    assert header.index_1[0] == 5 and len(header.index_1) == 7 and len(header.index_2) == 7
    assert header.thresholds["slew_lower_threshold_pct_rise"] == 10


def test_family_file_without_the_cell_fails(tmp_path):
    assert read_header(SEQ_FAMILY, "TINYDFFx2").index_1 == (5.0, 20.0)
    with pytest.raises(KitError, match="cell TINYDFF is not in kit Liberty file .*seq_family.lib"):
        read_header(SEQ_FAMILY, "TINYDFF")

    # Point the flip-flop at a combinational family of the kit
    path = variant(tmp_path, 'SEQ = "220123"', 'SEQ = "220123"\nSIMPLE = "211120"')
    path.write_text(path.read_text().replace('family = "SEQ"', 'family = "SIMPLE"', 1))
    cell = load_catalogue(path)["DFFHQNx1_ASAP7_75t_R"]
    with pytest.raises(KitError, match="cell DFFHQNx1_ASAP7_75t_R is not in kit Liberty file .*SIMPLE_RVT_TT") as error:
        read_header(liberty_path(cell, corner("tt"), FLOW_HOME), cell.name)
    print(error.value)
