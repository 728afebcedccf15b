# Corner table tests

from pathlib import Path

import pytest

from ugrafit.corners import Corner, load_corners
from ugrafit.errors import ConfigError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "corners"
MODELS = CASES / "models"
ENVIRON = {"MODELS": str(MODELS)}


def table(name):
    return CASES / name


# Made-up tables


def test_good_table_reads_every_corner_in_order():
    corners = load_corners(table("good.toml"), environ=ENVIRON)
    assert list(corners) == ["tt", "ss"]
    assert corners["tt"] == Corner("tt", MODELS / "tt.pm", MODELS / "device.osdi", 0.5, 40.0, "TT")
    assert corners["ss"] == Corner("ss", MODELS / "ss.pm", MODELS / "device.osdi", 0.45, 125.5, "SS")
    assert isinstance(corners["tt"].temperature, float)


def test_names_select_and_order():
    corners = load_corners(table("good.toml"), names=["ss", "tt"], environ=ENVIRON)
    assert list(corners) == ["ss", "tt"]
    assert list(load_corners(table("good.toml"), names=["ss"], environ=ENVIRON)) == ["ss"]


def test_unknown_name_fails_before_anything_else():
    with pytest.raises(ConfigError, match="nokit"):
        load_corners(table("good.toml"), names=["tt", "nokit"], environ=ENVIRON)

    # The table's broken ss row must not hide the unknown name
    with pytest.raises(ConfigError, match="nokit") as error:
        load_corners(table("missing_model.toml"), names=["nokit"], environ={})
    assert "absent.pm" not in str(error.value)


def test_repeated_empty_and_string_names_fail():
    with pytest.raises(ConfigError, match="tt"):
        load_corners(table("good.toml"), names=["tt", "tt"], environ=ENVIRON)
    with pytest.raises(ConfigError):
        load_corners(table("good.toml"), names=[], environ=ENVIRON)
    with pytest.raises(ConfigError):
        load_corners(table("good.toml"), names="tt", environ=ENVIRON)


def test_unset_variable_fails_naming_it():
    with pytest.raises(ConfigError, match="MODELS"):
        load_corners(table("good.toml"), environ={})


def test_stray_dollar_fails():
    with pytest.raises(ConfigError, match=r"\$"):
        load_corners(table("stray_dollar.toml"), environ={})


def test_missing_model_file_fails_naming_corner_and_file():
    with pytest.raises(ConfigError, match=r"corner ss.*absent\.pm"):
        load_corners(table("missing_model.toml"), environ={})
    with pytest.raises(ConfigError, match="absent.pm"):
        load_corners(table("missing_model.toml"), names=["tt"], environ={})


def test_missing_osdi_file_fails(tmp_path):
    text = table("good.toml").read_text().replace("${MODELS}/device.osdi", "${MODELS}/absent.osdi")
    (tmp_path / "corners.toml").write_text(text)
    with pytest.raises(ConfigError, match=r"corner tt.*osdi.*absent\.osdi"):
        load_corners(tmp_path / "corners.toml", environ=ENVIRON)


@pytest.mark.parametrize(
    "name, pattern",
    [
        ("missing_key.toml", "temperature"),
        ("text_vdd.toml", "vdd"),
        ("unknown_key.toml", "process"),
        ("garbled.toml", "garbled.toml"),
        ("zero_vdd.toml", "vdd"),
        ("absent.toml", "absent.toml"),
    ],
)
def test_broken_table_fails(name, pattern):
    with pytest.raises(ConfigError, match=pattern):
        load_corners(table(name), environ={})


def test_small_positive_vdd_passes(tmp_path):
    text = table("zero_vdd.toml").read_text().replace("vdd = 0.0", "vdd = 0.001")
    (tmp_path / "corners.toml").write_text(text)
    (tmp_path / "models").symlink_to(MODELS)
    assert load_corners(tmp_path / "corners.toml", environ={})["tt"].vdd == 0.001


def test_boolean_temperature_and_bad_tag_fail(tmp_path):
    text = table("good.toml").read_text()
    for old, new, pattern in (
        ("temperature = 40", "temperature = true", "temperature"),
        ('kit_tag = "TT"', 'kit_tag = ""', "kit_tag"),
        ('kit_tag = "TT"', "kit_tag = 7", "kit_tag"),
        ('models = "$MODELS/tt.pm"', "models = 3", "models"),
    ):
        (tmp_path / "corners.toml").write_text(text.replace(old, new))
        with pytest.raises(ConfigError, match=pattern):
            load_corners(tmp_path / "corners.toml", environ=ENVIRON)


def test_empty_table_fails(tmp_path):
    (tmp_path / "corners.toml").write_text("# no corners\n")
    with pytest.raises(ConfigError, match="no corner"):
        load_corners(tmp_path / "corners.toml", environ={})


def test_row_that_is_not_a_table_fails(tmp_path):
    text = table("good.toml").read_text()
    (tmp_path / "corners.toml").write_text('ff = "fast"\n' + text)
    with pytest.raises(ConfigError, match="ff"):
        load_corners(tmp_path / "corners.toml", environ=ENVIRON)


# Project table on this machine


def test_project_table_on_this_machine():
    corners = load_corners(ROOT / "corners.toml", environ={"PDK_ROOT": "/opt/pdk"})
    assert list(corners) == ["tt", "ss", "ff"]
    assert [corner.kit_tag for corner in corners.values()] == ["TT", "SS", "FF"]
    assert corners["ss"].models.name == "7nm_SS.pm"
    assert corners["ff"].models.name == "7nm_FF.pm"
    for corner in corners.values():
        assert corner.models.is_file() and corner.osdi.is_file()


def test_project_table_without_pdk_root_fails():
    with pytest.raises(ConfigError, match="PDK_ROOT"):
        load_corners(ROOT / "corners.toml", environ={})
