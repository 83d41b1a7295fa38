# ----------------------------------------------------------------------------
# test_twins.py
# Kit twins: cells, shipped corners, grids, headers, libraries
# ----------------------------------------------------------------------------

import dataclasses
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from mivolt import characterize, cli, corners, grid, liberty, spice, survey, twins
from mivolt.cli import main
from mivolt.kit import LIBRARY, Kit, KitError

CASES = Path(__file__).parent / "cases"
BASE  = corners.parse("tt_025C_1v80")
SLOW  = corners.parse("ss_n40C_1v28")


@pytest.fixture(scope="module")
def kit():
    return Kit()


def _fails(arguments, capsys):
    """The one error line of a failed command, which must print nothing on stdout."""
    code = main(arguments)
    shown = capsys.readouterr()
    assert code == 2 and not shown.out
    lines = shown.err.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("error: ")
    return lines[0]


def _kit_copy(root, kit, spice_file=None, without=None):
    """A kit folder of links to the installed kit, with its own SPICE file or without one corner's library."""
    reference = root / kit.name / "libs.ref" / LIBRARY
    (reference / "lib").mkdir(parents=True)
    for name, library in kit.shipped.items():
        if name != without:
            (reference / "lib" / library.name).symlink_to(library)
    (reference / "lef").mkdir()
    (reference / "lef" / kit.lef.name).symlink_to(kit.lef)
    (reference / "spice").mkdir()
    (reference / "spice" / kit.netlist.name).symlink_to(spice_file or kit.netlist)
    (root / kit.name / "libs.tech").mkdir(parents=True)
    (root / kit.name / "libs.tech" / "combined").symlink_to(kit.models.parent)
    return root


# --- Cells ---

def test_twin_reads_the_kit_subcircuit(kit):
    cell = twins.twin(kit, "mux2i_1")
    assert cell.name == f"{LIBRARY}__mux2i_1"
    assert cell.ports == ("A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "Y")
    assert cell.netlist == kit.netlist
    assert [group.key for group in cell.groups] == ["A0_negative", "A1_negative", "S_positive", "S_negative"]


def test_unknown_twin_refused(kit):
    with pytest.raises(twins.TwinError, match="'nokit' is no twin of an own cell"):
        twins.twin(kit, "nokit")
    with pytest.raises(KitError, match=f"{LIBRARY}__nokit is not a subcircuit of {kit.netlist}"):
        kit.ports("nokit")


def test_twin_missing_from_the_kit_spice(tmp_path, kit, monkeypatch, capsys):
    root = _kit_copy(tmp_path, kit, spice_file=CASES / "kit_spice_inverter_only.spice")
    monkeypatch.setenv("PDK_ROOT", str(root))
    line = _fails(["twins", "tt_025C_1v80", "--cells", "nand4_1", "--build", str(tmp_path / "build")], capsys)
    assert f"{LIBRARY}__nand4_1 is not a subcircuit of {root / kit.name / 'libs.ref' / LIBRARY / 'spice' / kit.netlist.name}" in line
    assert not (tmp_path / "build" / "lib").exists()


def test_twin_with_other_ports_refused(tmp_path, kit, monkeypatch, capsys):
    root = _kit_copy(tmp_path, kit, spice_file=CASES / "kit_spice_inverter_only.spice")
    monkeypatch.setenv("PDK_ROOT", str(root))
    line = _fails(["twins", "tt_025C_1v80", "--cells", "inv_1", "--build", str(tmp_path / "build")], capsys)
    assert f"{LIBRARY}__inv_1 has ports A VGND VPWR Y" in line and "unlike mv_inv_wp1" in line


# --- Shipped corners ---

def test_missing_shipped_library(tmp_path, kit, monkeypatch, capsys):
    root = _kit_copy(tmp_path, kit, without=SLOW.name)
    monkeypatch.setenv("PDK_ROOT", str(root))
    line = _fails(["twins", SLOW.name, "--build", str(tmp_path / "build")], capsys)
    assert f"the kit's library of the shipped corner {SLOW.name} is missing" in line
    assert str(root / kit.name / "libs.ref" / LIBRARY / "lib" / f"{LIBRARY}__{SLOW.name}.lib") in line
    assert not (tmp_path / "build" / "lib").exists()


@pytest.mark.parametrize("name, message", [
    ("tt_025C_1v10", "ships no sky130_fd_sc_hd library for corner tt_025C_1v10"),
    ("nokit", "'nokit' is not a corner name"),
])
def test_corner_that_the_kit_does_not_ship(tmp_path, capsys, name, message):
    line = _fails(["twins", name, "--build", str(tmp_path / "build")], capsys)
    assert message in line


@pytest.mark.parametrize("arguments", [[], ["--ci", "--all"], ["tt_025C_1v80", "--ci"]])
def test_twins_need_one_corner_choice(capsys, arguments):
    assert "name the shipped corners, or give --ci or --all, one of the three" in _fails(["twins", *arguments], capsys)


def test_corner_choice_is_for_the_twins_only(capsys):
    assert "--corners is for the twins" in _fails(["grid", "tt", "--corners", "tt_025C_1v80"], capsys)


# --- Grids ---

def test_grid_starts_from_the_kit_index_of_that_corner(kit):
    cell = twins.twin(kit, "nand4_1")
    for corner in (BASE, SLOW):
        start = twins.start(kit, cell, corner)
        slews, loads = kit.index("nand4_1", corner.name)
        keys = {(cell.name, group.key) for group in cell.groups}
        assert set(start.slews) == set(start.loads) == keys
        assert set(start.slews.values()) == {slews} and set(start.loads.values()) == {loads}
    assert twins.start(kit, cell, BASE).loads != twins.start(kit, cell, SLOW).loads


def test_committed_grids_hold_the_kit_index(kit):
    for corner_name in kit.shipped:
        corner = corners.parse(corner_name)
        chosen = twins.chosen(kit)
        found = twins.load(kit, corner, chosen)
        for cell in chosen:
            slews, loads = kit.index(cell.twin, corner_name)
            for group in cell.groups:
                key = (cell.name, group.key)
                assert set(slews) <= set(found.slews[key]), (corner_name, *key)
                assert found.slews[key][0] == slews[0] and found.slews[key][-1] == slews[-1]
                assert set(loads) <= set(found.loads[key]), (corner_name, *key)
                assert found.loads[key][-1] == loads[-1]


def test_missing_and_garbled_grid_files(tmp_path, kit):
    cell = twins.twin(kit, "inv_1")
    with pytest.raises(grid.GridError, match="no grid of inv_1 at tt_025C_1v80"):
        twins.load(kit, BASE, [cell], tmp_path)
    file = twins.path(BASE, cell, tmp_path)
    file.parent.mkdir(parents=True)
    file.write_text((CASES / "garbled_grid.toml").read_text())
    with pytest.raises(grid.GridError, match=str(file)):
        twins.load(kit, BASE, [cell], tmp_path)


@pytest.mark.parametrize("axis", [0, 1])
def test_grid_that_lost_the_kit_index_refused(kit, monkeypatch, axis):
    """A kit whose index moved one inner value, as after an update of the kit."""
    original = Kit.index

    def index(self, cell, corner="tt_025C_1v80"):
        found = [list(values) for values in original(self, cell, corner)]
        found[axis][3] *= 1.01
        return tuple(map(tuple, found))

    monkeypatch.setattr(Kit, "index", index)
    name = ("A_negative slews", "A_negative loads")[axis]
    with pytest.raises(grid.GridError, match=f"the {name} do not hold the kit's index of inv_1 at tt_025C_1v80"):
        twins.load(kit, BASE, [twins.twin(kit, "inv_1")])


@pytest.mark.parametrize("axis", [0, 1])
def test_every_group_must_hold_the_kit_index(tmp_path, kit, axis):
    """A nand4_1 grid whose last group lost one inner kit value, the others intact."""
    cell = twins.twin(kit, "nand4_1")
    start = twins.start(kit, cell, BASE)
    file = twins.path(BASE, cell, tmp_path)
    midpoint = dict.fromkeys(start.loads, 0.2)
    grid.write(file, "twins", dataclasses.replace(start, midpoint=midpoint), [])
    assert twins.load(kit, BASE, [cell], tmp_path).slews == start.slews

    axes = [dict(start.slews), dict(start.loads)]
    last = (cell.name, cell.groups[-1].key)
    axes[axis][last] = axes[axis][last][:3] + axes[axis][last][4:]
    grid.write(file, "twins", grid.CornerGrid(start.cells, *axes, midpoint), [])
    name = ("D_negative slews", "D_negative loads")[axis]
    with pytest.raises(grid.GridError, match=f"the {name} do not hold the kit's index of nand4_1 at tt_025C_1v80"):
        twins.load(kit, BASE, [cell], tmp_path)


def test_every_kit_index_starts_at_the_same_point(kit):
    """The survey's speed figure is read at index 0 0 of every corner."""
    for corner_name in kit.shipped:
        for name in survey.TIMED:
            slews, loads = kit.index(name, corner_name)
            assert (slews[0], loads[0]) == (0.01, 0.0005), (corner_name, name)


# --- Header of the corner ---

@pytest.mark.parametrize("change", [{"voltage": 1.29}, {"temperature": -39.0}])
def test_header_made_at_other_conditions_refused(kit, monkeypatch, change):
    original = Kit.header
    monkeypatch.setattr(Kit, "header", lambda self, corner="tt_025C_1v80": dataclasses.replace(original(self, corner), **change))
    with pytest.raises(characterize.CharacterizeError, match="ss_n40C_1v28: the corner's library is made at"):
        characterize.header_of(kit, twins.twin(kit, "inv_1"), SLOW)


def test_twin_deck_at_its_corner_conditions(kit):
    cell = twins.twin(kit, "inv_1")
    points = characterize.timing_points(cell.groups[0], grid.Grid((0.01, 0.1), (0.0005, 0.005)))
    text = characterize.timing_decks(kit, cell, cell.groups[0], SLOW, points)[0][1].text
    assert "section ss of the combined sky130 library" in text
    assert ".temp -40\n" in text and ".param vdd=1.28\n" in text
    assert f".include {kit.netlist}\n" in text and "sky130_fd_sc_hd__inv_1\n" in text

def test_twin_deck_takes_its_corner_header(kit, monkeypatch):
    """A twin's thresholds come from its own corner's library; an own cell keeps the template corner's."""
    original = Kit.header

    def header(self, corner="tt_025C_1v80"):
        found = original(self, corner)
        if corner != SLOW.name:
            return found
        thresholds = dict(found.thresholds, input_threshold_pct_rise=40.0, output_threshold_pct_fall=30.0)
        return dataclasses.replace(found, thresholds=thresholds)

    monkeypatch.setattr(Kit, "header", header)
    cell = twins.twin(kit, "inv_1")
    group = cell.groups[0]
    points = characterize.timing_points(group, grid.Grid((0.01, 0.1), (0.0005, 0.005)))
    text = characterize.timing_decks(kit, cell, group, SLOW, points)[0][1].text
    assert f"val={spice.number(0.40 * SLOW.vdd)} rise=1 targ v(y) val={spice.number(0.30 * SLOW.vdd)} fall=1" in text
    own = cli.cells.cell("mv_inv_wp1")
    text = characterize.timing_decks(kit, own, own.groups[0], SLOW, points)[0][1].text
    assert f"val={spice.number(0.50 * SLOW.vdd)} rise=1 targ v(y) val={spice.number(0.50 * SLOW.vdd)} fall=1" in text


# --- Library ---

def test_twin_library_keeps_the_kit_slew_range(kit):
    cell = twins.twin(kit, "inv_1")
    axis = grid.Grid((0.01, 0.1, 1.0), (0.0005, 0.005, 0.05))
    tables = {name: np.linspace(0.01, 1.2, 9).reshape(3, 3) for name in liberty.TABLES}
    entry = characterize.CellTables(cell, {"A_negative": tables}, {"A": (0.0017, 0.0018)}, {"A_negative": axis})
    text = liberty.render(kit, "twins", SLOW, [entry], "test", header=kit.header(SLOW.name), closed=False)
    library = parse_liberty(text)
    assert str(library.get_groups("cell")[0].args[0]).strip('"') == f"{LIBRARY}__inv_1"
    assert float(library.get_groups("cell")[0]["area"]) == kit.footprint("inv_1")
    with pytest.raises(liberty.LibertyError, match="past the last input slew"):
        liberty.render(kit, "twins", SLOW, [entry], "test")


def test_twin_library_built_on_the_kit_index(tmp_path, kit, monkeypatch):
    cell = twins.twin(kit, "inv_1")
    file = twins.path(BASE, cell, tmp_path / "grids")
    slews, loads = kit.index("inv_1", BASE.name)
    grid.write(file, "twins", grid.CornerGrid((cell.name,), {(cell.name, "A_negative"): slews}, {(cell.name, "A_negative"): loads},
                                              {(cell.name, "A_negative"): 0.2}), ["test grid"])
    monkeypatch.setattr(twins, "FOLDER", tmp_path / "grids")
    runner = spice.Runner(tmp_path / "build", jobs=1, progress=False)
    built = cli.build_libraries(kit, [BASE], [cell], runner, "twins")
    path, errors, left, failed = built[BASE]
    assert not errors and not left and not failed
    library = parse_liberty(path.read_text())
    assert path.read_text().startswith("/* Generated by python -m mivolt twins tt_025C_1v80")
    assert float(library["slew_upper_threshold_pct_rise"]) == kit.header(BASE.name).thresholds["slew_upper_threshold_pct_rise"]
    pin = next(group for group in library.get_groups("cell")[0].get_groups("pin") if str(group.args[0]).strip('"') == "Y")
    delays = pin.get_groups("timing")[0].get_groups("cell_fall")[0].get_array("values")
    assert delays.shape == (7, 7) and 0.005 < delays[0, 0] < delays[6, 6] < 2.0


@pytest.mark.parametrize("bend, refused", [(0.0009, False), (0.0011, True)])
def test_driver_waveform_must_be_a_straight_ramp(kit, monkeypatch, bend, refused):
    """The middle sample of every row moved by a share of its full-swing time."""
    original = Kit.header

    def header(self, corner="tt_025C_1v80"):
        found = original(self, corner)
        shares = len(found.waveform.shares)
        times = list(found.waveform.times)
        for row, slew in enumerate(found.waveform.slews):
            times[row * shares + 1] += bend * slew * found.swing_per_slew()
        return dataclasses.replace(found, waveform=dataclasses.replace(found.waveform, times=tuple(times)))

    monkeypatch.setattr(Kit, "header", header)
    cell = twins.twin(kit, "inv_1")
    if refused:
        with pytest.raises(characterize.CharacterizeError, match="driver waveform ramp leaves a straight ramp by 0.11%"):
            characterize.header_of(kit, cell, SLOW)
    else:
        assert characterize.header_of(kit, cell, SLOW).bend() == pytest.approx(bend, rel=1e-3)


@pytest.mark.parametrize("slew", [0.0793701, 5.0])
def test_twin_input_edge_takes_the_index_slew(kit, tmp_path, slew):
    """The input's own 20 % to 50 % time, measured in the deck of one ss_n40C_1v28 point, is half the index slew.

    The deck halts once the output is near its rail, which at 5 ns comes before the input reaches 80 %.
    """
    cell = twins.twin(kit, "inv_1")
    points = [{"state": 0, "levels": {}, "rising": True, "slew": slew, "load": 0.0005}]
    text = characterize.timing_decks(kit, cell, cell.groups[0], SLOW, points)[0][1].text
    lower, upper = (spice.number(share * SLOW.vdd) for share in (0.2, 0.5))
    measure = f"      meas tran input_slew trig v(a) val={lower} rise=1 targ v(a) val={upper} rise=1\n"
    marker = "      meas tran transition"
    assert text.count(marker) == 1 and text.count("  print delay transition") == 1
    text = text.replace(marker, measure + marker).replace("  print delay transition", "  print input_slew delay transition")
    (tmp_path / ".spiceinit").write_text("\n".join(spice.SPICEINIT) + "\n")
    (tmp_path / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path), OMP_NUM_THREADS="1"))
    measured = float(re.search(r"^input_slew = (\S+)$", done.stdout, re.M)[1])
    assert measured == pytest.approx(slew * 1e-9 / 2, rel=1e-3)


def test_every_shipped_waveform_is_a_straight_ramp(kit):
    assert max(kit.header(name).bend() for name in kit.shipped) < 1e-6
