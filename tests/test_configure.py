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
    assert data["include"] == ["signoff/cells.limits.toml", "signoff/cells.derate.toml"]
    for corner in data["corner"]:
        parsed = corners.parse(corner["name"])
        assert (corner["process"], corner["vdd"], corner["temp"]) == (parsed.process, parsed.vdd, parsed.temp)
        if "lib" in corner:
            assert corner["lib"] == [f"build/lib/cells/{parsed.name}/mivolt_cells_{parsed.name}.lib"]


def _library_rows(data):
    """Rows judged at the corners of a library; the law's are judged once a section, the enable row at its points."""
    return [row for row in data["spec"] if not row["figure"].startswith(("fit.", "enable."))]


def test_rows_run_at_every_corner_whose_library_holds_their_cells(kit, monkeypatch):
    monkeypatch.setattr(configure, "ACCEPTANCE_SECTIONS", corners.PROCESSES)
    monkeypatch.setattr(configure, "held", lambda corner, chosen: {cell.name for cell in chosen})
    data = _read("cells", kit)
    assert all("lib" in corner for corner in data["corner"])
    assert not any("corners" in row or "reason" in row for row in _library_rows(data))


def test_rows_run_only_where_a_library_is_written(kit, monkeypatch):
    monkeypatch.setattr(configure, "ACCEPTANCE_SECTIONS", ("tt", "ss"))
    monkeypatch.setattr(configure, "held", lambda corner, chosen: {cell.name for cell in chosen})
    data = _read("cells", kit)
    with_lib = [corner["name"] for corner in data["corner"] if "lib" in corner]
    assert len(with_lib) == 27 and {name[:2] for name in with_lib} == {"tt", "ss"}
    for row in _library_rows(data):
        assert row["corners"] == with_lib
        assert row["reason"] == "the ff, sf and fs corners have no library yet; they stand on signoff/pending"


EVERY = [corners.parse(name) for name in ("tt_025C_1v10", "ff_025C_1v10", "fs_025C_1v10", "fs_125C_1v10")]
OWN   = {"mv_inv_wp1", "mv_inv_wp3", "mv_nand4", "mv_nor4", "mv_mux2i", "mv_ebufn"}


def _held(**lacking):
    return lambda corner: OWN - set(lacking.get(corner.name, ()))


def _corners(text):
    return tomllib.loads(text)["corners"] if text else None


@pytest.mark.parametrize("gone, kept", [(("mv_inv_wp1",), True), (("mv_inv_wp3",), True),
                                        (("mv_inv_wp1", "mv_inv_wp3"), False), (("mv_nand4", "mv_nor4"), False),
                                        (("mv_nand4", "mv_mux2i", "mv_ebufn"), True)])
def test_map_rows_need_an_inverter_and_a_four_input_gate(gone, kept):
    text = configure._domain(EVERY, EVERY, configure.MAP_CELLS, _held(fs_125C_1v10=gone))
    if kept:
        assert text == ""
    else:
        assert _corners(text) == ["tt_025C_1v10", "ff_025C_1v10", "fs_025C_1v10"]
        assert tomllib.loads(text)["reason"] == ("the library of fs_125C_1v10 holds no inverter (mv_inv_wp1, mv_inv_wp3) "
                                                 "or no four-input gate (mv_nand4, mv_nor4); it stands on signoff/pending")


def test_tristate_row_needs_the_driver_alone():
    lacking = _held(fs_025C_1v10=("mv_ebufn",), fs_125C_1v10=("mv_inv_wp1", "mv_inv_wp3", "mv_nand4", "mv_nor4"))
    assert _corners(configure._domain(EVERY, EVERY, configure.TRISTATE_CELLS, lacking)) == \
        ["tt_025C_1v10", "ff_025C_1v10", "fs_125C_1v10"]
    text = configure._domain(EVERY, EVERY, configure.MAP_CELLS, lacking)
    assert _corners(text) == ["tt_025C_1v10", "ff_025C_1v10", "fs_025C_1v10"] and "library of fs_125C_1v10 holds" in text


def test_reason_names_the_sections_left_and_the_corners_lacking_cells():
    built = EVERY[:2]
    text = configure._domain(EVERY, built, configure.MAP_CELLS, _held())
    assert tomllib.loads(text)["reason"] == "the fs corners have no library yet; they stand on signoff/pending"
    text = configure._domain(EVERY, built, configure.MAP_CELLS, _held(ff_025C_1v10=("mv_nand4", "mv_nor4")))
    assert _corners(text) == ["tt_025C_1v10"]
    assert tomllib.loads(text)["reason"].startswith("the fs corners have no library yet; the library of "
                                                    "ff_025C_1v10 holds no inverter")
    assert tomllib.loads(text)["reason"].endswith("; they stand on signoff/pending")


def test_reason_of_two_corners_lacking_cells():
    lacking = _held(ff_025C_1v10=("mv_nand4", "mv_nor4"), fs_125C_1v10=("mv_inv_wp1", "mv_inv_wp3"))
    text = configure._domain(EVERY, EVERY, configure.MAP_CELLS, lacking)
    assert tomllib.loads(text)["reason"].startswith("the libraries of ff_025C_1v10 and fs_125C_1v10 hold no inverter")
    assert tomllib.loads(text)["reason"].endswith("; they stand on signoff/pending")


def test_enable_row_is_judged_at_the_corners_of_its_points(kit):
    every = list(dict.fromkeys(point[0] for point in configure.ENABLE_POINTS))
    for name, judged in (("cells_ci", ["ss_125C_1v40", "tt_n40C_1v10"]), ("cells", every)):
        data = _read(name, kit)
        (row,) = [row for row in data["spec"] if row["figure"] == "enable.enable_excess"]
        assert row["max"] == 1.0 and row["corners"] == judged
        (bench,) = [bench for bench in data["bench"] if bench["name"] == "enable"]
        assert bench["command"].count("--point ") == len(configure.ENABLE_POINTS)


def test_enable_row_refused_where_its_library_lacks_the_driver(monkeypatch):
    monkeypatch.setattr(configure, "ENABLE_POINTS", (("fs_125C_1v10", "1", "3.60", "0.00344"),))
    with pytest.raises(ConfigureError, match="judged at fs_125C_1v10, whose library does not hold mv_ebufn"):
        configure._enable_domain(EVERY, EVERY, _held(fs_125C_1v10=("mv_ebufn",)))


def test_enable_row_takes_the_built_corners_of_the_configuration(monkeypatch):
    monkeypatch.setattr(configure, "ENABLE_POINTS", (("ss_125C_1v40", "1", "3.60", "0.00344"),
                                                     ("fs_125C_1v10", "0", "1.5", "0.004"),
                                                     ("ff_025C_1v10", "1", "1.5", "0.004")))
    assert _corners(configure._enable_domain(EVERY, EVERY, _held())) == ["fs_125C_1v10", "ff_025C_1v10"]
    text = configure._enable_domain(EVERY, EVERY[:2], _held())
    assert _corners(text) == ["ff_025C_1v10"]
    assert tomllib.loads(text)["reason"].endswith("; fs_125C_1v10 has no library yet and stands on signoff/pending")
    with pytest.raises(ConfigureError, match="no enable point lies at a built corner of the configuration"):
        configure._enable_domain(EVERY, EVERY[:1], _held())


def test_cells_held_follow_the_committed_grids():
    own = configure.cells.chosen(None)
    assert configure.held(corners.parse("sf_025C_1v80"), own) == OWN - {"mv_inv_wp1", "mv_inv_wp3"}
    assert configure.held(corners.parse("fs_125C_1v10"), own) == OWN


def test_ci_configuration_keeps_its_four_corners_faults_and_samples(kit):
    data = _read("cells_ci", kit)
    names = [corner["name"] for corner in data["corner"]]
    assert names == list(configure.CI_CORNERS) and all("lib" in corner for corner in data["corner"])
    assert not any("corners" in row for row in data["spec"] if not row["figure"].startswith(("fit.", "enable.")))
    assert [fault["fails"] for fault in data["fault"]] == ["spec:unmapped", "spec:crossover", "spec:law_crossing",
                                                            "spec:worked_example", "spec:crossover", "spec:enable_settled",
                                                            "spec:step_excess"]
    assert [entry["committed"] for entry in data["rebuilt"]] == (
        ["reports/derate_steps.toml", "reports/derate_domain.toml"] + [f"libs/mivolt_cells_{name}.lib" for name in names])
    assert "fault" not in _read("cells", kit) and "rebuilt" not in _read("cells", kit)


@pytest.mark.parametrize("text", [None, "cells = [\"mv_inv_wp1\"\n", "cells = []\n"])
def test_missing_or_garbled_grid_fails_and_writes_nothing(monkeypatch, tmp_path, capsys, text):
    broken = tmp_path / "fs_125C_1v10.toml"
    if text is not None:
        broken.write_text(text)
    real = configure.grid.path
    monkeypatch.setattr(configure.grid, "path", lambda corner, *rest: broken if corner.name == "fs_125C_1v10" else real(corner))
    monkeypatch.setattr(configure, "SIGNOFF", tmp_path / "signoff")
    (tmp_path / "signoff").mkdir()
    assert cli.main(["configure"]) == 2
    assert "fs_125C_1v10" in capsys.readouterr().err and not list((tmp_path / "signoff").iterdir())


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


# --- Law rows ---

LAW_CORNERS = [corners.parse(name) for name in ("tt_n40C_1v80", "tt_125C_1v10", "ss_n40C_1v80", "ff_n40C_1v80")]
BOTH        = ("nfet_01v8", "pfet_01v8")


def test_law_rows_are_judged_at_the_first_corner_of_each_section():
    written = {(section, device) for section in ("tt", "ss", "ff") for device in BOTH}
    text = configure._law_domain(LAW_CORNERS, written)
    assert _corners(text) == ["tt_n40C_1v80", "ss_n40C_1v80", "ff_n40C_1v80"]
    assert "no fit" not in text


@pytest.mark.parametrize("missing, kept, reason", [
    ({("ff", "nfet_01v8")}, ["tt_n40C_1v80", "ss_n40C_1v80"], "no fit of nfet_01v8 in ff is written (reports/device_law.md), which stands"),
    ({("ss", "pfet_01v8"), ("ff", "nfet_01v8"), ("ff", "pfet_01v8")}, ["tt_n40C_1v80"],
     "no fit of pfet_01v8 in ss and nfet_01v8 and pfet_01v8 in ff is written (reports/device_law.md), which stand"),
])
def test_law_rows_leave_out_a_section_without_both_fits(missing, kept, reason):
    written = {(section, device) for section in ("tt", "ss", "ff") for device in BOTH} - missing
    text = configure._law_domain(LAW_CORNERS, written)
    assert _corners(text) == kept and reason in text


def test_garbled_parameters_file_fails_and_writes_nothing(monkeypatch, tmp_path, capsys):
    broken = tmp_path / "device_law.toml"
    broken.write_text("[[law]\n")
    real = configure.law.read_parameters
    monkeypatch.setattr(configure.law, "read_parameters", lambda: real(broken))
    monkeypatch.setattr(configure, "SIGNOFF", tmp_path / "signoff")
    (tmp_path / "signoff").mkdir()
    assert cli.main(["configure"]) == 2
    assert "cannot be read" in capsys.readouterr().err and not list((tmp_path / "signoff").iterdir())
