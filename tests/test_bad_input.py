# ----------------------------------------------------------------------------
# test_bad_input.py
# Missing kit files, garbled netlists and logs, stale cache entries
# ----------------------------------------------------------------------------

import dataclasses
import os
import shutil
from pathlib import Path

import pytest

from mivolt import cells, characterize, spice
from mivolt.corners import Corner
from mivolt.grid import Grid
from mivolt.kit import LIBRARY, Kit, KitError
from mivolt.spice import Deck

CASES  = Path(__file__).parent / "cases"
VALUES = ("delay", "transition", "supply", "temperature")
LABELS = (
    "A rise, slew 0.01 ns, load 0.0005 pF",
    "A rise, slew 0.01 ns, load 0.00133517 pF",
    "A rise, slew 0.0230506 ns, load 0.0005 pF",
)
KIT_PARTS = (
    f"libs.ref/{LIBRARY}/lib",
    f"libs.ref/{LIBRARY}/spice/{LIBRARY}.spice",
    f"libs.ref/{LIBRARY}/lef/{LIBRARY}.lef",
    "libs.tech/combined/sky130.lib.spice",
)


@pytest.fixture(scope="module")
def kit():
    return Kit()


def _runner(folder):
    return spice.Runner(build=folder, jobs=1, progress=False)


def _snapshot(runner):
    """{name: bytes} of every cache entry."""
    if not runner.cache.is_dir():
        return {}
    return {path.name: path.read_bytes() for path in sorted(runner.cache.iterdir())}


def _rc_deck(name, model):
    """A one-point deck that reads its load from an included file."""
    text = f"""* {name}: rc step on an included load
.include {model}
.temp 25
vpwr vpwr 0 1.8
vin in 0 pwl(0 0 10p 0 20p 1.8)
rload in out 1k
cload out 0 {{cload}}
btemperature temperature 0 v=temper

.control
set numdgt=10
tran 10p 20n
echo "mivolt point 1"
meas tran delay trig v(in) val=0.9 rise=1 targ v(out) val=0.9 rise=1
let supply = v(vpwr)[length(v(vpwr)) - 1]
let temperature = v(temperature)[0]
print delay supply temperature
echo "mivolt done 1"
quit
.endc
.end
"""
    return Deck(name=name, text=text, cell="rc", arc="step", vdd=1.8, temp=25, points=("step",),
                values=("delay", "supply", "temperature"))


@pytest.fixture
def earlier(tmp_path):
    """A runner whose cache already holds one good result."""
    model = tmp_path / "earlier.spice"
    shutil.copy(CASES / "changing_model.spice", model)
    runner = _runner(tmp_path / "build")
    results, errors = runner.run([_rc_deck("earlier", model)])
    assert not errors and "earlier" in results
    return runner


# --- Kit --------------------------------------------------------------------------

def _kit_tree(root, without=None):
    """A kit folder named nokit holding every file that Kit checks, except one."""
    for part in KIT_PARTS:
        if part == without:
            continue
        path = root / "nokit" / part
        if part.endswith("/lib"):
            path.mkdir(parents=True)
        else:
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text("")
    return root / "nokit"


def test_unknown_kit_is_named(tmp_path):
    with pytest.raises(KitError) as caught:
        Kit(name="nokit", root=tmp_path)
    assert "nokit" in str(caught.value) and str(tmp_path / "nokit") in str(caught.value)


@pytest.mark.parametrize("missing", KIT_PARTS)
def test_missing_kit_file_is_named(tmp_path, missing):
    folder = _kit_tree(tmp_path, without=missing)
    with pytest.raises(KitError) as caught:
        Kit(name="nokit", root=tmp_path)
    assert str(folder / missing) in str(caught.value)


def test_kit_without_corner_library(tmp_path):
    folder = _kit_tree(tmp_path)
    with pytest.raises(KitError) as caught:
        Kit(name="nokit", root=tmp_path).header()
    assert str(folder / KIT_PARTS[0]) in str(caught.value)


def test_models_without_section(tmp_path):
    folder = _kit_tree(tmp_path)
    (folder / KIT_PARTS[3]).write_text(".lib ss\n.include corners/ss.spice\n.endl ss\n")
    with pytest.raises(KitError) as caught:
        Kit(name="nokit", root=tmp_path).section("tt")
    assert str(folder / KIT_PARTS[3]) in str(caught.value) and "section tt" in str(caught.value)


def test_missing_include_stops_run(tmp_path, earlier):
    before, simulated = _snapshot(earlier), earlier.simulated
    absent = tmp_path / "absent.spice"
    with pytest.raises(KitError, match=str(absent)):
        earlier.run([_rc_deck("absent", absent)])
    assert _snapshot(earlier) == before
    assert earlier.simulated == simulated


# --- Garbled netlist -----------------------------------------------------------------

def _rising_deck(kit):
    """The first deck of mv_inv_wp1 on a two-by-two grid: four points with a rising input."""
    cell = cells.cell("mv_inv_wp1")
    grid = Grid((0.01, 0.0230506), (0.0005, 0.00133517))
    group = cell.groups[0]
    return characterize.timing_decks(kit, cell, group, Corner("tt", 1.8, 25), characterize.timing_points(group, grid))[0][1]


def test_garbled_device_line(kit, tmp_path, earlier):
    cell = cells.cell("mv_inv_wp1")
    deck = _rising_deck(kit)
    assert str(cell.netlist) in deck.text
    garbled = dataclasses.replace(deck, text=deck.text.replace(str(cell.netlist), str(CASES / "garbled_device.spice")))

    model = tmp_path / "beside.spice"
    shutil.copy(CASES / "changing_model.spice", model)
    before, simulated = _snapshot(earlier), earlier.simulated
    results, errors = earlier.run([garbled, _rc_deck("beside", model)])

    assert list(results) == ["beside"]
    assert list(errors) == [deck.name]
    message = errors[deck.name]
    assert deck.name in message and "ngspice says" in message
    assert "unknown subckt" in message and "xmn" in message.lower()
    assert earlier.simulated == simulated + 2

    after = _snapshot(earlier)
    assert len(after) == len(before) + 1
    assert {name: after[name] for name in before} == before


# ngspice writes errors to stderr at once but holds stdout back, so an error of one
# point must not be reported against the point before it.
def test_garbled_point_value_names_its_point(kit, tmp_path, earlier):
    deck = _rising_deck(kit)
    load = "  alter cload = loads[at]\n"
    assert load in deck.text
    garbled = dataclasses.replace(deck, text=deck.text.replace(load, load + "  if index = 3\n    let broken = absent\n  end\n"))

    before = _snapshot(earlier)
    results, errors = earlier.run([garbled])
    assert results == {} and list(errors) == [deck.name]
    message = errors[deck.name]
    assert deck.point_text(3) in message and "absent" in message
    assert _snapshot(earlier) == before


# ngspice reads an index past a vector's end as its last entry, so a short list is refused.
def test_short_point_list_fails_the_deck(kit, earlier):
    deck = _rising_deck(kit)
    loads = "compose loads values\n+ 5e-16 1.33517e-15 5e-16 1.33517e-15 0\n"
    assert loads in deck.text
    garbled = dataclasses.replace(deck, text=deck.text.replace(loads, "compose loads values\n+ 5e-16 1.33517e-15 5e-16\n"))

    results, errors = earlier.run([garbled])
    assert results == {} and list(errors) == [deck.name]
    assert "outside any point" in errors[deck.name] and "list loads holds 2 entries for 4 points" in errors[deck.name]


# --- Bad logs through the runner ----------------------------------------------------

def _log_deck(name, points=LABELS, vdd=1.1, temp=-40):
    return Deck(name=name, text=f"* {name}\n", cell="mv_inv_wp1", arc="A_negative", vdd=vdd, temp=temp,
                points=points, values=VALUES)


BAD_LOGS = {
    "failed_measure.log": (_log_deck("failed_measure", (*LABELS[:2], "A rise, slew 0.0230506 ns, load 1 pF"), 1.8, 25),
                           3, "out of interval"),
    "wrong_temperature.log": (_log_deck("wrong_temperature"), 2, "27 C"),
    "wrong_supply.log": (_log_deck("wrong_supply"), 3, "1.8 V"),
    "truncated_output.log": (_log_deck("truncated_output"), 2, "cut off"),
    "missing_last_point.log": (_log_deck("missing_last_point"), 3, "missing"),
    "repeated_point.log": (_log_deck("repeated_point"), 2, "twice"),
}


@pytest.mark.parametrize("case", BAD_LOGS)
def test_bad_log_leaves_cache(monkeypatch, tmp_path, case):
    deck, point, piece = BAD_LOGS[case]
    logs = {"clean": (CASES / "clean_timing.log").read_text(), deck.name: (CASES / case).read_text()}
    monkeypatch.setattr(spice, "_simulate", lambda job: (job[0], logs[job[0]], 0, "w00", 0.0, 1.0))
    runner = _runner(tmp_path / "build")
    clean = _log_deck("clean", tuple(f"clean point {number}" for number in range(1, 9)))
    results, errors = runner.run([clean])
    assert not errors and len(results["clean"]) == 8
    before = _snapshot(runner)

    results, errors = runner.run([deck])
    assert results == {}
    assert list(errors) == [deck.name]
    message = errors[deck.name]
    assert deck.name in message and deck.point_text(point) in message and piece in message
    assert _snapshot(runner) == before


# --- Cache against changed inputs -----------------------------------------------------

def test_changed_model_misses_cache(tmp_path):
    model = tmp_path / "model.spice"
    shutil.copy(CASES / "changing_model.spice", model)
    deck = _rc_deck("model", model)
    runner = _runner(tmp_path / "build")

    first, errors = runner.run([deck])
    assert not errors and runner.simulated == 1 and runner.points == 1

    again, errors = runner.run([deck])
    assert not errors and runner.simulated == 1 and runner.points == 1
    assert again == first
    entries = _snapshot(runner)

    model.write_text(model.read_text().replace("cload=1p", "cload=2p"))
    changed, errors = runner.run([deck])
    assert not errors and runner.simulated == 2
    assert changed["model"][0]["delay"] / first["model"][0]["delay"] == pytest.approx(2, rel=0.05)

    after = _snapshot(runner)
    assert len(after) == 2 and {name: after[name] for name in entries} == entries


def test_changed_nested_include_misses_cache(tmp_path):
    model = tmp_path / "model.spice"
    shutil.copy(CASES / "changing_model.spice", model)
    top = tmp_path / "top.spice"
    top.write_text(f"* top.spice\n.include {model}\n")
    deck = _rc_deck("nested", top)
    runner = _runner(tmp_path / "build")

    runner.run([deck])
    runner.run([deck])
    assert runner.simulated == 1

    model.write_text(model.read_text().replace("cload=1p", "cload=3p"))
    results, errors = runner.run([deck])
    assert not errors and runner.simulated == 2


# Copies made with cp -p or rsync -t keep their source's time stamp, so an edit of
# equal size can leave size and modification time as they were.
def test_changed_model_with_kept_time_misses_cache(tmp_path):
    model = tmp_path / "model.spice"
    shutil.copy(CASES / "changing_model.spice", model)
    deck = _rc_deck("kept", model)
    runner = _runner(tmp_path / "build")
    runner.run([deck])
    assert runner.simulated == 1

    status = model.stat()
    model.write_text(model.read_text().replace("cload=1p", "cload=2p"))
    os.utime(model, ns=(status.st_atime_ns, status.st_mtime_ns))
    assert model.stat().st_size == status.st_size

    results, errors = runner.run([deck])
    assert not errors and runner.simulated == 2


def test_changed_spiceinit_misses_cache(tmp_path, monkeypatch):
    model = tmp_path / "load.spice"
    shutil.copy(CASES / "changing_model.spice", model)
    deck = _rc_deck("init", model)
    first = spice.key(deck)
    monkeypatch.setattr(spice, "SPICEINIT", (*spice.SPICEINIT, "set ngbehavior=ps"))
    assert spice.key(deck) != first
