# Packages that make installs

import pytest

from ugrafit.requirements import requirements


def test_project_and_extras():
    assert requirements() == ["numpy", "scipy"]
    assert requirements(["test", "plot"]) == ["numpy", "scipy", "pytest", "matplotlib"]


def test_unknown_extra_fails():
    with pytest.raises(SystemExit, match="no extra 'docs'"):
        requirements(["docs"])


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(SystemExit, match="does not exist"):
        requirements(path=tmp_path / "pyproject.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[project\nname = 'x'\n")
    with pytest.raises(SystemExit, match="no readable"):
        requirements(path=garbled)
    empty = tmp_path / "empty.toml"
    empty.write_text("[tool.other]\nx = 1\n")
    with pytest.raises(SystemExit, match="no readable"):
        requirements(path=empty)
