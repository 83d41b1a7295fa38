# ----------------------------------------------------------------------------
# test_configure.py
# Sign-off configurations of the own cells and library targets
# ----------------------------------------------------------------------------

import tomllib

import pytest

from mivolt import cli, configure, corners
from mivolt.configure import ConfigureError
from mivolt.kit import Kit


@pytest.fixture(scope="module")
def kit():
    return Kit()


def _read(name, kit):
    return tomllib.loads(configure.render(name, kit))


def _rows(data):
    plain = lambda row: {key: value for key, value in row.items() if key not in ("corners", "reason")}
    return data["bench"], [plain(row) for row in data["spec"]]


# --- Committed files ---

@pytest.mark.parametrize("name", ["cells_ci", "cells"])
def test_committed_configuration_is_the_generated_one(kit, name):
    assert (configure.SIGNOFF / f"{name}.toml").read_text() == configure.render(name, kit)


def test_both_configurations_hold_the_same_rows(kit):
    assert _rows(_read("cells", kit)) == _rows(_read("cells_ci", kit))
    assert _read("cells", kit)["library"] == _read("cells_ci", kit)["library"]


# --- Corners ---

def test_acceptance_holds_every_new_corner(kit):
    data = _read("cells", kit)
    assert [corner["name"] for corner in data["corner"]] == [corner.name for corner in corners.new(kit)]
    assert len(data["corner"]) == 72
    assert {corner["name"][:2] for corner in data["corner"] if "lib" in corner} == set(configure.ACCEPTANCE_SECTIONS)
    assert data["include"] == "signoff/cells.limits.toml"
    for corner in data["corner"]:
        parsed = corners.parse(corner["name"])
        assert (corner["process"], corner["vdd"], corner["temp"]) == (parsed.process, parsed.vdd, parsed.temp)
        if "lib" in corner:
            assert corner["lib"] == [f"build/lib/cells/{parsed.name}/mivolt_cells_{parsed.name}.lib"]


def test_rows_run_at_every_corner_once_every_corner_has_a_library(kit, monkeypatch):
    monkeypatch.setattr(configure, "ACCEPTANCE_SECTIONS", corners.PROCESSES)
    data = _read("cells", kit)
    assert all("lib" in corner for corner in data["corner"])
    assert not any("corners" in row or "reason" in row for row in data["spec"])


def test_rows_run_only_where_a_library_is_written(kit, monkeypatch):
    monkeypatch.setattr(configure, "ACCEPTANCE_SECTIONS", ("tt", "ss"))
    data = _read("cells", kit)
    with_lib = [corner["name"] for corner in data["corner"] if "lib" in corner]
    assert len(with_lib) == 27 and {name[:2] for name in with_lib} == {"tt", "ss"}
    for row in data["spec"]:
        assert row["corners"] == with_lib
        assert row["reason"] == "the ff, sf and fs corners have no library yet and stand on signoff/pending"


def test_ci_configuration_keeps_its_four_corners_faults_and_samples(kit):
    data = _read("cells_ci", kit)
    names = [corner["name"] for corner in data["corner"]]
    assert names == list(configure.CI_CORNERS) and all("lib" in corner for corner in data["corner"])
    assert not any("corners" in row for row in data["spec"])
    assert [fault["fails"] for fault in data["fault"]] == ["spec:unmapped"]
    assert [entry["committed"] for entry in data["rebuilt"]] == [f"libs/mivolt_cells_{name}.lib" for name in names]
    assert "fault" not in _read("cells", kit) and "rebuilt" not in _read("cells", kit)


def test_reason_names_the_sections_left(monkeypatch):
    listed = [corners.parse("tt_025C_1v10"), corners.parse("ff_025C_1v10"), corners.parse("fs_025C_1v10")]
    assert configure._domain(listed).endswith('reason = "the ss and sf corners have no library yet and stand on signoff/pending"\n')
    assert configure._domain(listed[:1]).endswith('"the ss, ff, sf and fs corners have no library yet and stand on signoff/pending"\n')
    assert configure._domain([]) == ""


def test_unknown_configuration_refused(kit):
    with pytest.raises(ConfigureError, match="'twins'"):
        configure.render("twins", kit)


# --- Library targets ---

@pytest.fixture
def targets(monkeypatch):
    """The corners that python -m mivolt library would build, with nothing simulated."""
    found = []
    monkeypatch.setattr(cli, "build_libraries", lambda kit, chosen, cells, runner: found.extend(chosen) or {})
    return found


def test_sections_build_their_corners_and_the_tt_base_in_one_pool(targets):
    assert cli.main(["library", "--section", "tt", "ss", "tt"]) == 0
    names = [corner.name for corner in targets]
    assert len(names) == 28 and len(set(names)) == 28
    assert "tt_025C_1v80" in names and "ss_025C_1v80" in names
    assert {name[:2] for name in names} == {"tt", "ss"}


def test_section_and_corner_together(targets):
    assert cli.main(["library", "tt_025C_1v10", "ss_125C_1v10", "--section", "ss"]) == 0
    assert len(targets) == 14 and targets[-1].name == "tt_025C_1v10"


@pytest.mark.parametrize("arguments", [["--ci", "--section", "tt"], ["--ci", "--acceptance"], ["--acceptance", "--section", "ff"]])
def test_section_with_ci_or_acceptance_refused(targets, capsys, arguments):
    assert cli.main(["library", *arguments]) == 2
    assert "one of --ci, --section and --acceptance" in capsys.readouterr().err and not targets


def test_acceptance_builds_every_corner_with_a_lib_and_the_tt_base(kit, targets):
    assert cli.main(["library", "--acceptance"]) == 0
    data = _read("cells", kit)
    names = {corner.name for corner in targets}
    assert names == {corner["name"] for corner in data["corner"] if "lib" in corner} | {"tt_025C_1v80"}
    assert len(targets) == len(names)
