# ----------------------------------------------------------------------------
# test_report.py
# The pending list check
# ----------------------------------------------------------------------------

import subprocess

import pytest

from mivolt import report
from mivolt.report import PendingError

CASES = report.ROOT / "tests" / "cases"


def test_project_list_passes():
    rows = report.pending_rows(report.PENDING.read_text())
    assert rows and not report.gate_rows(rows)


@pytest.mark.parametrize("key", [
    "cells_ci:reference:tt_025C_1v80/plain",
    "cells_ci:spec:fit.heldout_error_pct",
    "mivolt:fit.crossover_error_mv",
    "cells_ci:goals:derate.excess",
    "cells_ci:spec:path.error_pct",
])
def test_gate_rows_found(key):
    assert report.gate_rows([(key, "any reason at all")])


@pytest.mark.parametrize("key", ["mivolt:part:derating", "mivolt:part:macro-path", "cells_ci:liberty:mv_inv_wp1/tt_n40C_1v10/present"])
def test_plain_rows_pass(key):
    assert not report.gate_rows([(key, "any reason at all")])


@pytest.mark.parametrize("key, gate", [("cells_ci:spec:z_capacitance", True), ("twins_ci:spec:z_capacitance", True),
                                       ("cells_ci:spec:decoder_delay", False), ("nokit:spec:disable", False)])
def test_spec_row_resolves_to_its_figure(key, gate):
    """A signoff key names the row, so its figure is read from the configuration."""
    assert bool(report.gate_rows([(key, "any reason at all")])) == gate


def test_garbled_configuration_fails(tmp_path):
    (tmp_path / "broken.toml").write_text("[[spec]]\nname = \"disable\"\n")
    with pytest.raises(PendingError, match="name and a figure"):
        report.spec_figures(tmp_path)
    (tmp_path / "broken.toml").write_text("[[spec\n")
    with pytest.raises(PendingError, match="broken.toml"):
        report.spec_figures(tmp_path)


def test_garbled_list_fails():
    with pytest.raises(PendingError, match="line 2"):
        report.pending_rows((CASES / "pending_garbled").read_text())
    with pytest.raises(PendingError, match="three words"):
        report.pending_rows("mivolt:part:peer  not built\n")
    with pytest.raises(PendingError, match="twice"):
        report.pending_rows("mivolt:part:peer  not built yet\nmivolt:part:peer  not built yet again\n")


def test_gate_on_list_fails_the_command(tmp_path, monkeypatch):
    listed = tmp_path / "pending"
    listed.write_text("cells_ci:spec:path.error_pct  12 % off at ss_n40C_1v10\n")
    monkeypatch.setattr(report, "PENDING", listed)
    with pytest.raises(PendingError, match="accuracy gate"):
        report.pending_command(None)
    monkeypatch.setattr(report, "PENDING", tmp_path / "absent")
    with pytest.raises(PendingError, match="missing"):
        report.pending_command(None)


# --- Corners with no lib ---

BARE = {"cells": ["ff_025C_1v80", "sf_125C_1v10"], "twins": ["ss_n40C_1v28"]}


@pytest.mark.parametrize("rows, left", [
    ([("cells:liberty:ff_*/present", "r"), ("cells:liberty:sf_*/present", "r"), ("twins:liberty:ss_n40C_1v28/present", "r")], []),
    ([("cells:liberty:ff_*/present", "r"), ("twins:liberty:ss_n40C_1v28/present", "r")], [("cells", "sf_125C_1v10")]),
    ([("twins:liberty:ss_n40C_1v28/present", "r"), ("cells:liberty:sf_*/present", "r")], [("cells", "ff_025C_1v80")]),
    ([("cells:liberty:*/present", "r"), ("twins:liberty:ss_n40C_1v28/plain", "r")], [("twins", "ss_n40C_1v28")]),
    ([("*:liberty:*_1v*/present", "r")], []),
    ([("cells:liberty:ff_025C_1v8/present", "r"), ("cells:arcs:sf_*/present", "r")],
     [("cells", "ff_025C_1v80"), ("cells", "sf_125C_1v10"), ("twins", "ss_n40C_1v28")]),
], ids=["all listed", "sf left", "ff left", "wrong item", "star in both", "short name and wrong check"])
def test_corners_with_no_lib_must_be_listed(rows, left):
    assert report.unlisted_corners(rows, BARE) == left


def test_bare_corners_read_from_the_configurations(tmp_path):
    (tmp_path / "one.toml").write_text('[[corner]]\nname = "tt_025C_1v10"\nlib = ["a.lib"]\n\n'
                                       '[[corner]]\nname = "ff_025C_1v10"\n\n[[corner]]\nname = "sf_025C_1v10"\nlib = []\n')
    (tmp_path / "two.toml").write_text('[[corner]]\nname = "tt_025C_1v80"\nlib = ["b.lib"]\n')
    assert report.bare_corners(tmp_path) == {"one": ["ff_025C_1v10", "sf_025C_1v10"]}


@pytest.mark.parametrize("text, message", [
    ('[[corner]]\nname = "ff_025C_1v10\n', "one.toml"),
    ('[[corner]]\nprocess = "ff"\n', "needs a name"),
])
def test_bare_corners_of_a_garbled_configuration(tmp_path, text, message):
    (tmp_path / "one.toml").write_text(text)
    with pytest.raises(PendingError, match=message):
        report.bare_corners(tmp_path)


def test_unlisted_corner_fails_the_command(tmp_path, monkeypatch):
    listed = tmp_path / "pending"
    listed.write_text("cells:liberty:ff_*/present  none of these is built yet\n")
    monkeypatch.setattr(report, "PENDING", listed)
    monkeypatch.setattr(report, "bare_corners", lambda: BARE)
    with pytest.raises(PendingError, match="cells:liberty:sf_125C_1v10/present, twins:liberty:ss_n40C_1v28/present"):
        report.pending_command(None)


# --- Device law fits not written ---

EVERY_FIT = {(section, device) for section in ("tt", "ss", "ff", "sf", "fs") for device in ("nfet_01v8", "pfet_01v8")}


@pytest.mark.parametrize("rows, left", [
    ([], []),
    ([("mivolt:law:nfet_01v8/ff", "r")], []),
    ([("mivolt:law:nfet_01v8/ff/crossover", "r")], [("ff", "nfet_01v8")]),
    ([("mivolt:law:pfet_01v8/ff", "r")], [("ff", "nfet_01v8")]),
], ids=["all written", "listed", "crossover row only", "other device listed"])
def test_fit_not_written_must_be_listed(rows, left):
    written = EVERY_FIT - {("ff", "nfet_01v8")} if rows or left else EVERY_FIT
    assert report.unlisted_fits(rows, written) == left


def test_unlisted_fit_fails_the_command(tmp_path, monkeypatch):
    listed = tmp_path / "pending"
    listed.write_text("mivolt:part:peer  the peer is not built\n")
    monkeypatch.setattr(report, "PENDING", listed)
    monkeypatch.setattr(report, "bare_corners", lambda: {})
    monkeypatch.setattr(report.law, "read_parameters", lambda: EVERY_FIT - {("sf", "pfet_01v8"), ("tt", "nfet_01v8")})
    with pytest.raises(PendingError, match="mivolt:law:nfet_01v8/tt, mivolt:law:pfet_01v8/sf"):
        report.pending_command(None)


# --- Corner table ---

PASS    = {"name": "mv_inv_wp1/tt_025C_1v10/delay/A-Y/fall", "status": "pass"}
FAIL    = {"name": "mv_nand4/tt_025C_1v10/slew/A-Y/rise", "status": "fail"}
OPEN    = {"name": "tt_025C_1v10/present", "status": "fail", "pending": "not built yet"}
ELSEWHERE = {"name": "mv_inv_wp1/tt_025C_1v20/delay/A-Y/fall", "status": "fail"}


@pytest.mark.parametrize("items, verdict", [
    ([PASS, PASS], ("pass", 2)),
    ([PASS, OPEN], ("open", 1)),
    ([OPEN, PASS], ("open", 1)),
    ([FAIL, OPEN], ("fail", 0)),
    ([OPEN, FAIL], ("fail", 0)),
    ([PASS, FAIL, PASS], ("fail", 2)),
])
def test_corner_verdict_in_both_orders(items, verdict):
    assert report.corner_verdict(items) == verdict


def test_corner_items_from_the_first_report_that_judged_it():
    reports = [("cells", "FAIL", [ELSEWHERE, {"name": "mv_inv_wp1/tt_025C_1v1/delay", "status": "fail"}]),
               ("cells_ci", "PASS", [PASS, FAIL]), ("late", "PASS", [PASS])]
    assert report.corner_items("tt_025C_1v10", reports) == ("cells_ci", "PASS", [PASS, FAIL])
    assert report.corner_items("tt_025C_1v20", reports) == ("cells", "FAIL", [ELSEWHERE])
    assert report.corner_items("ss_025C_1v10", reports) is None


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    ("{not json", "no signoff report"),
    ('{"name": "cells", "verdict": "PASS"}', "no signoff report"),
    ('{"name": "cells", "verdict": "PASS", "checks": {"arcs": {"status": "pass"}}}', "no signoff report"),
])
def test_report_missing_or_garbled(tmp_path, text, message):
    path = tmp_path / "report.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(PendingError, match=message):
        report.read_report(path)


@pytest.mark.parametrize("first, second", [(0.31, 1.20), (1.20, 0.31)])
def test_corner_row_counts_written_points_and_names_the_group_left_out(first, second):
    from mivolt import cells, corners, grid
    chosen = cells.chosen(["mv_inv_wp1", "mv_inv_wp3"])
    keys = [("mv_inv_wp1", "A_negative"), ("mv_inv_wp3", "A_negative")]
    written = grid.CornerGrid(("mv_inv_wp1", "mv_inv_wp3"),
                              {keys[0]: (0.01, 0.1, 1.0), keys[1]: (0.01, 1.0)},
                              {keys[0]: (0.001, 0.01), keys[1]: (0.001, 0.002, 0.01)},
                              {keys[0]: first, keys[1]: second})
    corner = corners.parse("tt_025C_1v10")
    row = report.corner_row(corner, written, chosen, ("cells", "OPEN", [PASS, OPEN]))
    # both edges of an inverter at every slew and load: 2 x 3 x 2 or 2 x 2 x 3
    kept, left = (0, 1) if first < second else (1, 0)
    assert row == ["tt_025C_1v10", "12", f"{(3, 2)[kept]} to {(3, 2)[kept]}", f"0.31 ({keys[kept][0]} A_negative)",
                   f"{keys[left][0]} A_negative 1.20", "open, 1 of 2 items (cells)"]
    assert report.corner_row(corner, written, chosen, None)[-1] == "not run"


def test_corner_table_names_its_generator():
    text = report.corner_table([["tt_025C_1v10", "12", "2 to 3", "0.31 (a)", "none", "pass, 2 of 2 items (cells)"]],
                               [("cells", "PASS", [])])
    assert text.splitlines()[0] == ".. Generated by python -m mivolt corner-table; do not edit."
    assert "   * - tt_025C_1v10\n     - 12\n" in text and text.endswith("Verdicts of the signoff runs read: cells PASS.\n")


def test_corner_row_with_every_group_left_out():
    from mivolt import cells, corners, grid
    chosen = cells.chosen(["mv_inv_wp1"])
    key = ("mv_inv_wp1", "A_negative")
    written = grid.CornerGrid(("mv_inv_wp1",), {key: (0.01, 1.0)}, {key: (0.001, 0.01)}, {key: 1.5})
    row = report.corner_row(corners.parse("ss_125C_1v10"), written, chosen, None)
    assert row[1:5] == ["0", "0 to 0", "no group written", "mv_inv_wp1 A_negative 1.50"]


def _repository(tmp_path, files):
    """A git repository under tmp_path holding {relative path: text} in one commit."""
    for name, text in files.items():
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text(text)
    git = ["git", "-C", str(tmp_path), "-c", "user.name=test", "-c", "user.email=test@example.invalid"]
    for command in (["init", "-q"], ["add", "."], ["commit", "-q", "-m", "grids"]):
        subprocess.run(git + command, check=True, capture_output=True)
    return tmp_path


def test_earlier_grids_of_a_revision_counted_as_the_table_counts_them(tmp_path):
    from mivolt import cells, corners, grid
    chosen = [cells.cell(name) for name in cells.CHARACTERISED]
    present, absent = corners.parse("tt_n40C_1v80"), corners.parse("tt_n40C_1v60")
    committed = grid.path(present).read_text()
    root = _repository(tmp_path / "repository", {"grids/tt/tt_n40C_1v80.toml": committed})
    found = report.earlier_grids("HEAD", [present, absent], chosen, root)
    assert found[absent] is None
    assert report.written_points(found[present], chosen) == report.written_points(grid.load(present, chosen), chosen)
    row = report.corner_row(present, grid.load(present, chosen), chosen, None, {present: found[present]})
    assert row[1] == row[2]
    assert report.corner_row(absent, grid.load(absent, chosen), chosen, None, found)[2] == "no grid"


def test_earlier_grids_of_no_revision_or_a_garbled_file_fail(tmp_path):
    from mivolt import cells, corners
    chosen = [cells.cell(name) for name in cells.CHARACTERISED]
    corner = corners.parse("tt_n40C_1v80")
    root = _repository(tmp_path / "repository", {"grids/tt/tt_n40C_1v80.toml": "cells = [\n"})
    with pytest.raises(PendingError, match="git show nokit"):
        report.earlier_grids("nokit", [corner], chosen, root)
    with pytest.raises(PendingError, match="tt_n40C_1v80.toml at HEAD"):
        report.earlier_grids("HEAD", [corner], chosen, root)


def test_written_points_by_hand():
    from mivolt import cells, grid
    chosen = cells.chosen(["mv_nand4"])
    keys = [("mv_nand4", pin + "_negative") for pin in "ABCD"]
    written = grid.CornerGrid(("mv_nand4",), dict.fromkeys(keys, (0.01, 0.1, 1.0)), dict.fromkeys(keys, (0.001, 0.01)),
                              {keys[0]: 0.2, keys[1]: 0.3, keys[2]: 1.4, keys[3]: 0.9})
    # three groups written, 3 slews by 2 loads, both edges: 3 x 6 x 2
    assert report.written_points(written, chosen) == 36
