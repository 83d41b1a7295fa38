# ----------------------------------------------------------------------------
# test_release.py
# Release refusal, verdicts and manifest
# ----------------------------------------------------------------------------

import subprocess
import tomllib

import pytest

from mivolt import cli, release, report
from mivolt.release import ReleaseError

ROW = "mivolt:part:peer  the CharLib comparison is not built\n"


def _never(*arguments):
    raise AssertionError("a refused release must build nothing")


@pytest.fixture
def pending(tmp_path, monkeypatch):
    path = tmp_path / "pending"
    monkeypatch.setattr(report, "PENDING", path)
    return path


# --- Refusal ---

def test_release_refused_while_the_project_list_holds_rows(monkeypatch, capsys):
    monkeypatch.setattr(cli, "build_libraries", _never)
    assert report.pending_rows(report.PENDING.read_text())
    assert cli.main(["release"]) == 2
    error = capsys.readouterr().err
    assert "no release is cut" in error and "mivolt:part:derating" in error


def test_release_refused_on_one_row_and_names_it(pending, monkeypatch, capsys):
    monkeypatch.setattr(cli, "build_libraries", _never)
    pending.write_text("# comments only above\n" + ROW)
    assert cli.main(["release"]) == 2
    error = capsys.readouterr().err
    assert "holds 1 row," in error and "mivolt:part:peer  the CharLib comparison is not built" in error


def test_release_refused_on_a_garbled_or_missing_list(pending, monkeypatch, capsys):
    monkeypatch.setattr(cli, "build_libraries", _never)
    pending.write_text("mivolt:part:peer\n")
    assert cli.main(["release"]) == 2
    assert "reason of three words" in capsys.readouterr().err
    pending.unlink()
    assert cli.main(["release"]) == 2
    assert "pending is missing" in capsys.readouterr().err


def test_empty_list_lets_the_release_go_on():
    release.refuse_while_pending("# Open items\n\n# --- none ---\n")
    with pytest.raises(ReleaseError, match="holds 1 row,"):
        release.refuse_while_pending(ROW)


# --- Verdicts ---

@pytest.mark.parametrize("output, line", [
    ("PASS  arcs  10 of 10\nSIGNOFF PASS cells: 7 passed\n", "SIGNOFF PASS cells: 7 passed"),
    ("SIGNOFF OPEN cells (not signed off): 4 passed\n\n", "SIGNOFF OPEN cells (not signed off): 4 passed"),
])
def test_verdict_is_the_last_line(output, line):
    assert release.verdict(output) == line


@pytest.mark.parametrize("output", ["", "PASS  arcs  10 of 10\n", "SIGNOFF PASS cells\nTraceback: crash\n"])
def test_missing_or_garbled_verdict_fails(output):
    with pytest.raises(ReleaseError, match="no verdict"):
        release.verdict(output)


# --- Whole run on fakes ---

@pytest.fixture
def fakes(tmp_path, pending, monkeypatch):
    """An empty pending list, a builder that writes one small file a corner, and signoff answering with given lines."""
    pending.write_text("# nothing open\n")
    monkeypatch.setattr(release, "RELEASE", tmp_path / "release")
    monkeypatch.setattr(release.spice, "version", lambda: "ngspice-45 : Circuit level simulation program")

    def build(kit, targets, chosen, runner, cell_set="cells"):
        answers.setdefault("folders", set()).add(runner.build)
        found = {}
        for corner in targets:
            path = tmp_path / "lib" / cell_set / corner.name / f"mivolt_{cell_set}_{corner.name}.lib"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(f"library ({cell_set} {corner.name})\n")
            found[corner] = (None, ["deck failed"], {}, {}) if broken.get(corner.name) == "none" else \
                (path, [], {}, {("mv_nand4", "A_negative"): "deck failed"} if broken.get(corner.name) == "group" else {})
        return found

    answers = {}
    broken = {}

    def run(command, **options):
        answers["ran"] = True
        return subprocess.CompletedProcess(command, 0, stdout=f"PASS  arcs\n{answers[command[2]]}\n", stderr="")

    monkeypatch.setattr(cli, "build_libraries", build)
    monkeypatch.setattr(release.subprocess, "run", run)
    answers["broken"] = broken
    return answers


def test_release_writes_every_library_and_the_manifest(fakes, tmp_path):
    fakes.update({name: f"SIGNOFF PASS {name}" for name in release.CONFIGURATIONS})
    assert cli.main(["release"]) == 0
    written = tmp_path / "release"
    assert len(list((written / "cells").glob("*.lib"))) == 73 and len(list((written / "twins").glob("*.lib"))) == 16
    data = tomllib.loads((written / "manifest.toml").read_text())
    assert len(data["corners"]) == 73 and "tt_025C_1v80" in data["corners"] and len(data["shipped"]) == 16
    assert data["cells"][0] == "mv_inv_wp1" and len(data["twins"]) == 5
    assert data["ngspice"].startswith("ngspice-45") and data["version"]
    assert data["verdicts"] == {name: f"SIGNOFF PASS {name}" for name in release.CONFIGURATIONS}
    # the folder whose libraries signoff/cells.toml and signoff/twins.toml read
    assert fakes["folders"] == {release.ROOT / "build"}


def test_release_takes_no_other_build_folder(fakes, tmp_path):
    with pytest.raises(SystemExit):
        cli.main(["release", "--build", str(tmp_path / "build")])
    assert "folders" not in fakes


@pytest.mark.parametrize("open_one", release.CONFIGURATIONS)
def test_release_refused_when_either_run_is_not_a_pass(fakes, tmp_path, open_one, capsys):
    fakes.update({name: f"SIGNOFF PASS {name}" for name in release.CONFIGURATIONS})
    fakes[open_one] = "SIGNOFF OPEN cells (not signed off)"
    assert cli.main(["release"]) == 2
    assert f"{open_one} ended in SIGNOFF OPEN" in capsys.readouterr().err
    assert not (tmp_path / "release").exists()


@pytest.mark.parametrize("corner, kind", [("ss_125C_1v10", "group"), ("tt_025C_1v80", "none")])
def test_release_refused_on_a_failed_deck_before_signoff(fakes, tmp_path, corner, kind, capsys):
    fakes.update({name: f"SIGNOFF PASS {name}" for name in release.CONFIGURATIONS})
    fakes["broken"][corner] = kind
    assert cli.main(["release"]) == 2
    assert f"cells {corner}" in capsys.readouterr().err
    assert "ran" not in fakes and not (tmp_path / "release").exists()


# --- Whole build bench ---

def test_bench_builds_from_an_empty_cache_and_rates_by_hand(fakes, tmp_path, monkeypatch, capsys):
    stale = tmp_path / "build" / "bench" / "release" / "cache" / "stale"
    stale.parent.mkdir(parents=True)
    stale.write_text("earlier result\n")
    seen = {}
    build = cli.build_libraries

    def counted(kit, targets, chosen, runner, cell_set="cells"):
        seen.setdefault("stale", stale.exists())
        runner.points += 10 * len(targets)
        return build(kit, targets, chosen, runner, cell_set)

    clock = iter([100.0, 130.0])
    monkeypatch.setattr(cli, "build_libraries", counted)
    monkeypatch.setattr(release.time, "monotonic", lambda: next(clock))
    assert cli.main(["bench", "release", "-j", "4", "--build", str(tmp_path / "build")]) == 0
    printed = capsys.readouterr().out
    # 73 own corners and 16 shipped ones at 10 points each, 890 points in 30 s on 4 workers
    assert "73 corners of 6 cells and 16 shipped corners of 5 twins" in printed
    assert "Points" in printed and " 890\n" in printed and "7.4\n" in printed
    assert seen["stale"] is False and not (tmp_path / "build" / "bench" / "release").exists()


@pytest.mark.parametrize("corner, kind", [("ss_125C_1v10", "group"), ("tt_025C_1v80", "none")])
def test_bench_fails_on_a_failed_deck(fakes, tmp_path, corner, kind, capsys):
    fakes["broken"][corner] = kind
    assert cli.main(["bench", "release", "-j", "2", "--build", str(tmp_path / "build")]) == 2
    captured = capsys.readouterr()
    assert f"cells {corner}" in captured.err and "Wall time" not in captured.out
