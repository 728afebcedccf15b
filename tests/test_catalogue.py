# Cell catalogue tests

from pathlib import Path

import pytest

from ugrafit.catalogue import Cell, load_catalogue, select_cells
from ugrafit.errors import ConfigError

ROOT = Path(__file__).resolve().parents[1]
CATALOGUE = ROOT / "cells.toml"
KINDS = ["AOI22xp33", "OAI21xp5", "XOR2xp5", "MAJIxp5", "NAND3xp33", "INVx8", "NAND2xp33", "NOR2xp33", "INVx1", "BUFx2", "BUFx3", "DFFHQNx1",
         "DFFHQNx2"]


def variant(tmp_path, old, new):
    text = CATALOGUE.read_text()
    assert old in text
    path = tmp_path / "cells.toml"
    path.write_text(text.replace(old, new, 1))
    return path


# Project catalogue


def test_every_kind_in_every_flavour():
    catalogue = load_catalogue(CATALOGUE)
    assert len(catalogue) == 39
    assert list(catalogue)[:3] == ["AOI22xp33_ASAP7_75t_R", "AOI22xp33_ASAP7_75t_L", "AOI22xp33_ASAP7_75t_SL"]
    assert sorted({cell.kind for cell in catalogue.values()}) == sorted(KINDS)
    for name, cell in catalogue.items():
        assert cell.name == name
        assert cell.flavour_tag == {"R": "RVT", "L": "LVT", "SL": "SLVT"}[cell.flavour]


def test_cell_fields():
    catalogue = load_catalogue(CATALOGUE)
    assert catalogue["NAND3xp33_ASAP7_75t_R"] == Cell("NAND3xp33", "R", "Y = !(A & B & C)", "SIMPLE", "RVT", "211120")
    assert catalogue["INVx8_ASAP7_75t_SL"] == Cell("INVx8", "SL", "Y = !A", "INVBUF", "SLVT", "220122")
    assert catalogue["OAI21xp5_ASAP7_75t_L"].family == "OA"
    assert catalogue["AOI22xp33_ASAP7_75t_R"].family == "AO"


# Selection


def test_select_full_names_and_kinds():
    catalogue = load_catalogue(CATALOGUE)
    assert [cell.name for cell in select_cells(catalogue, ["NAND3xp33_ASAP7_75t_R"])] == ["NAND3xp33_ASAP7_75t_R"]
    assert [cell.name for cell in select_cells(catalogue, ["INVx8"])] == [
        "INVx8_ASAP7_75t_R",
        "INVx8_ASAP7_75t_L",
        "INVx8_ASAP7_75t_SL",
    ]
    mixed = select_cells(catalogue, ["XOR2xp5_ASAP7_75t_SL", "XOR2xp5", "INVx8_ASAP7_75t_R"])
    assert [cell.name for cell in mixed] == [
        "XOR2xp5_ASAP7_75t_SL",
        "XOR2xp5_ASAP7_75t_R",
        "XOR2xp5_ASAP7_75t_L",
        "INVx8_ASAP7_75t_R",
    ]


@pytest.mark.parametrize("name", ["nokit", "INVx8_ASAP7_75t_X", "invx8", "NAND3xp33_ASAP7_75t"])
def test_unknown_cell_fails_naming_it(name):
    catalogue = load_catalogue(CATALOGUE)
    with pytest.raises(ConfigError, match=name):
        select_cells(catalogue, ["INVx8", name])


def test_empty_and_string_selection_fails():
    catalogue = load_catalogue(CATALOGUE)
    with pytest.raises(ConfigError):
        select_cells(catalogue, [])
    with pytest.raises(ConfigError):
        select_cells(catalogue, "INVx8")


# Broken catalogues


@pytest.mark.parametrize(
    "old, new, pattern",
    [
        ('family = "INVBUF"', 'family = "nokit"', "nokit"),
        ('family = "INVBUF"\n', "", "family"),
        ('function = "Y = !A"', 'function = "Y = !A &"', "INVx8"),
        ('function = "Y = !A"', 'function = "Y = ~A"', "INVx8"),
        ('function = "Y = !A"', "function = 1", "INVx8"),
        ('family = "INVBUF"', 'family = "INVBUF"\narea = 1', "area"),
        ('INVBUF = "220122"', 'INVBUF = "2022-01"', "INVBUF"),
        ('SL = "SLVT"', 'SL = "S LVT"', "SL"),
        ("[families]", "[families_list]", "families"),
        ("[flavours]\n", "[extra]\nkey = 1\n[flavours]\n", "extra"),
        ("[cells.INVx8]", "[cells.INVx8\n", "cells.toml"),
    ],
)
def test_broken_catalogue_fails(tmp_path, old, new, pattern):
    with pytest.raises(ConfigError, match=pattern):
        load_catalogue(variant(tmp_path, old, new))


def test_absent_catalogue_fails(tmp_path):
    with pytest.raises(ConfigError, match="absent.toml"):
        load_catalogue(tmp_path / "absent.toml")


def test_empty_sections_fail(tmp_path):
    path = tmp_path / "cells.toml"
    path.write_text("[flavours]\n[families]\nSIMPLE = \"211120\"\n[cells]\n")
    with pytest.raises(ConfigError, match="flavours"):
        load_catalogue(path)
    path.write_text("[flavours]\nR = \"RVT\"\n[families]\nSIMPLE = \"211120\"\n[cells]\n")
    with pytest.raises(ConfigError, match="cells"):
        load_catalogue(path)
