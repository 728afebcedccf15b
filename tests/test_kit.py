# Kit reader tests

import gzip
import re
from pathlib import Path

import pytest

from ugrafit.catalogue import load_catalogue
from ugrafit.corners import load_corners
from ugrafit.errors import KitError
from ugrafit.kit import (
    cell_area,
    extract_cell,
    lef_path,
    liberty_path,
    netlist_path,
    read_header,
)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "kit"
TINY = CASES / "tiny.lib"
FLOW_HOME = Path("/opt/orfs/flow")
PDK_ROOT = Path("/opt/pdk")

UNIT_FIELDS = ["time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "capacitive_load_unit"]
NUMBER_FIELDS = [
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "nom_voltage",
    "nom_temperature",
    "nom_process",
]


def tiny_variant(tmp_path, old, new, name="variant.lib"):
    text = TINY.read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


def project_cell(name):
    return load_catalogue(ROOT / "cells.toml")[name]


def project_corner(name):
    return load_corners(ROOT / "corners.toml", names=[name], environ={"PDK_ROOT": str(PDK_ROOT)})[name]


# Liberty header on made-up files


def test_tiny_header_fields():
    header = read_header(TINY, "TINYINV")
    assert header.path == TINY
    assert header.library == "tiny_test_library"
    assert (header.time_unit, header.capacitive_load_unit, header.voltage_unit) == ("1ps", "1ff", "1V")
    assert (header.current_unit, header.leakage_power_unit) == ("1mA", "1pW")
    assert header.thresholds == {
        "input_threshold_pct_rise": 50.0,
        "input_threshold_pct_fall": 50.0,
        "output_threshold_pct_rise": 55.0,
        "output_threshold_pct_fall": 45.0,
        "slew_lower_threshold_pct_rise": 10.0,
        "slew_lower_threshold_pct_fall": 20.0,
        "slew_upper_threshold_pct_rise": 90.0,
        "slew_upper_threshold_pct_fall": 80.0,
    }
    assert header.slew_derate == 0.5
    assert (header.nom_voltage, header.nom_temperature, header.nom_process) == (0.5, 40.0, 1.0)


def test_index_of_first_delay_table_not_template_nor_namesakes():
    header = read_header(TINY, "TINYINV")
    assert header.index_1 == (2.5, 12.5, 40.0)
    assert header.index_2 == (0.25, 1.5, 6.0)

    # A cell_fall ahead of cell_rise is the first delay table
    nand = read_header(TINY, "TINYNAND")
    assert nand.index_1 == (4.0, 16.0, 64.0)
    assert nand.index_2 == (0.5, 2.0)

    assert read_header(TINY, "TINYINVx2").index_1 == (101.0, 201.0, 301.0)
    assert read_header(TINY, "BIGTINYINV").index_1 == (100.0, 200.0, 300.0)


def test_gzip_file_reads_like_plain(tmp_path):
    packed = tmp_path / "tiny.lib.gz"
    packed.write_bytes(gzip.compress(TINY.read_bytes()))
    plain = read_header(TINY, "TINYINV")
    header = read_header(packed, "TINYINV")
    assert header.path == packed
    assert (header.index_1, header.index_2, header.thresholds) == (plain.index_1, plain.index_2, plain.thresholds)


def test_cached_header_is_not_shared():
    first = read_header(TINY, "TINYINV")
    first.thresholds["input_threshold_pct_rise"] = 0.0
    assert read_header(TINY, "TINYINV").thresholds["input_threshold_pct_rise"] == 50.0


@pytest.mark.parametrize(
    "name, pattern",
    [
        ("no_threshold.lib", "slew_upper_threshold_pct_fall"),
        ("time_unit_ns.lib", "time_unit"),
        ("cap_unit_pf.lib", "capacitive_load_unit"),
        ("unparsed_header.lib", "unparsed"),
        ("two_libraries.lib", "library"),
    ],
)
def test_garbled_header_fails_naming_field_and_file(name, pattern):
    with pytest.raises(KitError, match=pattern) as error:
        read_header(CASES / name, "TINYINV")
    assert name in str(error.value)


@pytest.mark.parametrize("field", UNIT_FIELDS + NUMBER_FIELDS)
def test_missing_field_fails(tmp_path, field):
    text = TINY.read_text()
    kept = [line for line in text.splitlines(keepends=True) if not line.strip().startswith(field + " ")]
    assert len(kept) == len(text.splitlines()) - 1
    path = tmp_path / "missing.lib"
    path.write_text("".join(kept))
    with pytest.raises(KitError, match=field) as error:
        read_header(path, "TINYINV")
    assert "missing.lib" in str(error.value)


@pytest.mark.parametrize(
    "old, new, pattern",
    [
        ('voltage_unit : "1V"', 'voltage_unit : "1mV"', "voltage_unit"),
        ('current_unit : "1mA"', 'current_unit : "1uA"', "current_unit"),
        ('leakage_power_unit : "1pW"', 'leakage_power_unit : "1nW"', "leakage_power_unit"),
        ("capacitive_load_unit (1,ff)", "capacitive_load_unit (1000,ff)", "capacitive_load_unit"),
        ("capacitive_load_unit (1,ff)", "capacitive_load_unit (1)", "capacitive_load_unit"),
        ("input_threshold_pct_rise : 50", "input_threshold_pct_rise : 100", "input_threshold_pct_rise"),
        ("input_threshold_pct_rise : 50", "input_threshold_pct_rise : 0", "input_threshold_pct_rise"),
        ("input_threshold_pct_rise : 50", "input_threshold_pct_rise : half", "input_threshold_pct_rise"),
        ("slew_lower_threshold_pct_fall : 20", "slew_lower_threshold_pct_fall : 80", "fall"),
        ("slew_upper_threshold_pct_rise : 90", "slew_upper_threshold_pct_rise : 9", "rise"),
        ("slew_derate_from_library : 0.5", "slew_derate_from_library : 0", "slew_derate_from_library"),
        ("nom_voltage : 0.5", "nom_voltage : 0", "nom_voltage"),
        ("nom_temperature : 40", "nom_temperature : nan", "nom_temperature"),
        ("nom_process : 1;", "nom_process : 1;\n  nom_process : 2;", "nom_process"),
        ("  cell (BIGTINYINV)", "  } }\n  cell (BIGTINYINV)", "closes"),
    ],
)
def test_header_past_limit_fails(tmp_path, old, new, pattern):
    with pytest.raises(KitError, match=pattern):
        read_header(tiny_variant(tmp_path, old, new), "TINYINV")


@pytest.mark.parametrize(
    "old, new",
    [
        ("input_threshold_pct_rise : 50", "input_threshold_pct_rise : 99.9"),
        ("input_threshold_pct_rise : 50", "input_threshold_pct_rise : 0.1"),
        ("slew_lower_threshold_pct_fall : 20", "slew_lower_threshold_pct_fall : 79.9"),
        ("slew_derate_from_library : 0.5", "slew_derate_from_library : 0.01"),
        ("capacitive_load_unit (1,ff)", "capacitive_load_unit (1.0, ff)"),
    ],
)
def test_header_just_inside_limit_passes(tmp_path, old, new):
    assert read_header(tiny_variant(tmp_path, old, new), "TINYINV").index_1 == (2.5, 12.5, 40.0)


@pytest.mark.parametrize(
    "cell, pattern",
    [
        ("nokit", "nokit"),
        ("TINYNOTABLE", "cell_rise or cell_fall"),
        ("TINYNOINDEX", "index_2"),
        ("TINYFLAT", "index_1"),
        ("TINYWORD", "index_1"),
        ("TINYOPEN", "not closed"),
    ],
)
def test_bad_cell_fails_naming_it(cell, pattern):
    with pytest.raises(KitError, match=pattern) as error:
        read_header(TINY, cell)
    assert "tiny.lib" in str(error.value)


def test_zero_index_point_fails(tmp_path):
    path = tiny_variant(tmp_path, 'index_2 ("0.25, 1.5, 6")', 'index_2 ("0, 1.5, 6")')
    with pytest.raises(KitError, match="index_2"):
        read_header(path, "TINYINV")


def test_unreadable_files_fail(tmp_path):
    with pytest.raises(KitError, match="absent.lib"):
        read_header(tmp_path / "absent.lib", "TINYINV")
    broken = tmp_path / "broken.lib.gz"
    broken.write_bytes(gzip.compress(TINY.read_bytes())[:200])
    with pytest.raises(KitError, match="broken.lib.gz"):
        read_header(broken, "TINYINV")


# Kit file paths


def test_liberty_path(tmp_path, monkeypatch):
    cell = project_cell("NAND3xp33_ASAP7_75t_R")
    corner = project_corner("tt")
    folder = tmp_path / "platforms/asap7/lib/NLDM"
    folder.mkdir(parents=True)
    with pytest.raises(KitError, match="asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120"):
        liberty_path(cell, corner, tmp_path)

    packed = folder / "asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz"
    packed.write_bytes(b"")
    assert liberty_path(cell, corner, tmp_path) == packed
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    assert liberty_path(cell, corner) == packed

    (folder / "asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib").write_bytes(b"")
    with pytest.raises(KitError, match="both"):
        liberty_path(cell, corner, tmp_path)

    packed.unlink()
    assert liberty_path(cell, corner, tmp_path).name == "asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib"
    monkeypatch.delenv("FLOW_HOME")
    with pytest.raises(KitError, match="FLOW_HOME"):
        liberty_path(cell, corner)


def test_lef_path(tmp_path):
    cell = project_cell("INVx8_ASAP7_75t_SL")
    folder = tmp_path / "platforms/asap7/lef"
    folder.mkdir(parents=True)
    with pytest.raises(KitError, match="0 LEF files"):
        lef_path(cell, tmp_path)
    (folder / "asap7sc7p5t_28_SL_1x_220121a.lef").write_text("")
    (folder / "asap7sc7p5t_28_L_1x_220121a.lef").write_text("")
    assert lef_path(cell, tmp_path).name == "asap7sc7p5t_28_SL_1x_220121a.lef"
    (folder / "asap7sc7p5t_28_SL_1x_230000a.lef").write_text("")
    with pytest.raises(KitError, match="2 LEF files"):
        lef_path(cell, tmp_path)


def test_netlist_path(tmp_path, monkeypatch):
    cell = project_cell("OAI21xp5_ASAP7_75t_L")
    with pytest.raises(KitError, match="asap7sc7p5t_28_L.sp"):
        netlist_path(cell, tmp_path)
    folder = tmp_path / "asap7/netlist"
    folder.mkdir(parents=True)
    (folder / "asap7sc7p5t_28_L.sp").write_text("")
    assert netlist_path(cell, tmp_path) == folder / "asap7sc7p5t_28_L.sp"
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        netlist_path(cell)


# Cell area


def test_tiny_lef_areas():
    assert cell_area(CASES / "tiny.lef", "TINYINV") == 0.0729
    assert cell_area(CASES / "tiny.lef", "TINYINVx2") == 0.1458


@pytest.mark.parametrize(
    "cell, pattern",
    [("nokit", "nokit"), ("TINYNOSIZE", "0 SIZE"), ("TINYTWOSIZE", "2 SIZE"), ("TINYWORDSIZE", "wide")],
)
def test_bad_macro_fails(cell, pattern):
    with pytest.raises(KitError, match=pattern):
        cell_area(CASES / "tiny.lef", cell)


# Netlist extraction on a made-up file

TINYINV_TEXT = """\
.subckt PM_TINYINV%DEEP vss 1 2
r1 1 2 3.5
.ends
.subckt PM_TINYINV%A vss 3 1 2
c1 1 vss 0.01f
r1 3 1 5.0
r2 1 2 7.5
.ends
.subckt PM_TINYINV%Y vss 1 2
+ 3
c1 1 vss 0.02f
x_deep 2 3 vss PM_TINYINV%DEEP
.ends
.subckt TINYINV A VSS VDD
+ Y
NM0 N_Y_1 N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=3
NM1 N_Y_2 N_M1_g VDD VDD pmos_rvt L=2e-08
+ nfin=2
x_PM_TINYINV%A vss A N_M0_g N_M1_g PM_TINYINV%A
x_PM_TINYINV%Y vss Y N_Y_1 N_Y_2
+ PM_TINYINV%Y
cc_1 N_Y_1 N_M0_g 0.002f
.ends
"""


def test_tiny_extraction_rewrites_devices_and_annotations():
    subcircuit = extract_cell(CASES / "tiny.sp", "TINYINV")
    assert subcircuit.name == "TINYINV"
    assert subcircuit.ports == ("A", "VSS", "VDD", "Y")
    assert subcircuit.text == TINYINV_TEXT


def test_tiny_extraction_takes_only_called_blocks():
    subcircuit = extract_cell(CASES / "tiny.sp", "TINYNAND")
    assert subcircuit.ports == ("VSS", "VDD", "A", "B", "Y")
    assert "PM_TINYINV" not in subcircuit.text
    assert subcircuit.text.startswith(".subckt PM_TINYNAND%A vss 1 2\n")


@pytest.mark.parametrize(
    "netlist, cell, pattern",
    [
        ("tiny.sp", "nokit", "nokit"),
        ("tiny.sp", "TINYNONFIN", "nfin"),
        ("tiny.sp", "TINYLOST", "PM_TINYLOST%A"),
        ("unclosed.sp", "TINYINV", "TINYBUF"),
        ("nested.sp", "TINYINV", "TINYINV"),
        ("absent.sp", "TINYINV", "absent.sp"),
    ],
)
def test_bad_netlist_fails(netlist, cell, pattern):
    with pytest.raises(KitError, match=pattern):
        extract_cell(CASES / netlist, cell)


# Kit files where they lie


@pytest.mark.parametrize("name", ["NAND3xp33_ASAP7_75t_R", "INVx8_ASAP7_75t_R"])
def test_real_kit_header_at_tt(name):
    corner = project_corner("tt")
    header = read_header(liberty_path(project_cell(name), corner, FLOW_HOME), name)
    for edge in ("rise", "fall"):
        assert header.thresholds[f"input_threshold_pct_{edge}"] == 50
        assert header.thresholds[f"output_threshold_pct_{edge}"] == 50
        assert header.thresholds[f"slew_lower_threshold_pct_{edge}"] == 10
        assert header.thresholds[f"slew_upper_threshold_pct_{edge}"] == 90
    assert header.index_1[0] == 5
    assert len(header.index_1) == 7
    assert len(header.index_2) == 7
    assert header.slew_derate == 1
    assert header.nom_voltage == corner.vdd
    assert header.nom_temperature == corner.temperature


def test_real_lef_areas():
    areas = {}
    for name in ("NAND3xp33_ASAP7_75t_R", "INVx8_ASAP7_75t_R"):
        areas[name] = cell_area(lef_path(project_cell(name), FLOW_HOME), name)

        # Every ASAP7 cell is a whole number of 0.054 um sites on a 0.27 um row
        sites = areas[name] / 0.27 / 0.054
        assert abs(sites - round(sites)) < 1e-6 and round(sites) > 0
    assert areas["INVx8_ASAP7_75t_R"] > areas["NAND3xp33_ASAP7_75t_R"]


@pytest.mark.parametrize(
    "name, ports",
    [
        ("NAND3xp33_ASAP7_75t_R", ("VSS", "VDD", "A", "B", "C", "Y")),
        ("OAI21xp5_ASAP7_75t_R", ("A1", "VSS", "VDD", "A2", "B", "Y")),
    ],
)
def test_real_netlist_extraction(name, ports):
    subcircuit = extract_cell(netlist_path(project_cell(name), PDK_ROOT), name)
    assert subcircuit.ports == ports
    lines = subcircuit.text.splitlines()
    assert lines[-1] == ".ends"
    assert [line for line in lines if line.startswith(".subckt")][-1] == f".subckt {name} {' '.join(ports)}"

    # Check the rewrite
    assert "$" not in subcircuit.text
    assert "+" not in [line.strip() for line in lines]
    devices = [line for line in lines if line[0] in "Mm" or line.startswith("NM")]
    assert devices and all(line.startswith("NM") for line in devices)
    assert all(" nfin=" in line and not re.search(r"\b[Ww]=", line) for line in devices)

    # Check that every call has its block
    defined = {line.split()[1] for line in lines if line.startswith(".subckt")}
    joined = subcircuit.text.replace("\n+ ", " ")
    called = {line.split()[-1] for line in joined.splitlines() if line.startswith("x")}
    assert called and called <= defined
    assert defined - called == {name}
