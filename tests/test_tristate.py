# ----------------------------------------------------------------------------
# test_tristate.py
# Three-state groups, decks and library pins of mv_ebufn
# ----------------------------------------------------------------------------

import dataclasses
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from mivolt import cells, characterize, corners, liberty, spice, tristate
from mivolt.cells import ROOT
from mivolt.grid import Grid
from mivolt.kit import Kit

CASES   = Path(__file__).parent / "cases"
BASE    = corners.parse("tt_025C_1v80")
SLOW    = 0.122474
SMALL   = Grid((0.0531329, SLOW), (0.00356533, 0.00952062))
WIDE    = Grid((0.01, 0.1, 1.0), (0.0005, 0.005, 0.05))
EBUFN   = cells.cell("mv_ebufn")
BUILT   = dataclasses.replace(EBUFN, groups=EBUFN.groups + (cells.DISABLE,))    # as written once the disable part is built
STUCK   = dataclasses.replace(BUILT, name="mv_ebufn_stuck", source=CASES / "ebufn_stuck.spice")
DISABLE = "TE_B_disable_positive"


@pytest.fixture(scope="module")
def kit():
    return Kit()


def _group(key):
    return next(group for group in BUILT.groups if group.key == key)


def _runner(folder):
    return spice.Runner(folder, jobs=1, progress=False)


def _job(cell, grid=SMALL, left=()):
    return characterize.Job(BASE, (cell,), {cell.name: {group.key: grid for group in cell.groups}},
                            {(cell.name, key): 1.0 for key in left})


# --- Output edges -----------------------------------------------------------------

@pytest.mark.parametrize("key, input_rising, level, output_rising", [
    ("TE_B_enable_negative", False, 0, False),
    ("TE_B_enable_negative", False, 1, True),
    (DISABLE,                True,  0, True),
    (DISABLE,                True,  1, False),
])
def test_output_edge_follows_the_data_level(key, input_rising, level, output_rising):
    assert _group(key).output_edge(input_rising, {"A": level}) is output_rising


@pytest.mark.parametrize("levels", [None, {}, {"TE_B": 1}])
def test_output_edge_without_the_data_level_refused(levels):
    with pytest.raises(cells.CellError, match="TE_B_disable_positive needs the level of its data pin A"):
        _group(DISABLE).output_edge(True, levels)


def test_input_edges():
    assert _group("A_positive").input_edges == (True, False)
    assert _group("TE_B_enable_negative").input_edges == (False,)
    assert _group(DISABLE).input_edges == (True,)


# --- Disable points and tables ------------------------------------------------------

def test_disable_points_take_the_first_load():
    points = characterize.timing_points(_group(DISABLE), WIDE)
    assert [(point["state"], point["levels"], point["rising"], point["slew"], point["load"]) for point in points] == [
        (state, {"A": state}, True, slew, 0.0005) for state in (0, 1) for slew in WIDE.slews]


def _disable_rows(grid):
    """Reader rows of the disable group whose delay and transition differ with side state and slew."""
    rows = {}
    for point in characterize.timing_points(_group(DISABLE), grid):
        slew = grid.slews.index(point["slew"])
        delay = (0.02 + 0.01 * slew) if point["state"] == 0 else (0.05 + 0.03 * slew)
        rows[characterize.point_key(point)] = {"delay": delay * 1e-9, "transition": delay / 2 * 1e-9,
                                               "enabled": 3e-4, "supply": 1.8, "temperature": 25.0}
    return rows


def test_disable_tables_by_data_level(kit):
    """A=0 releases a low output (0 to Z, a rise) and A=1 a high one; each row fills every load, delays only."""
    tables = characterize.timing_tables(kit.header(), _group(DISABLE), WIDE, _disable_rows(WIDE))
    expected = {
        "cell_rise": np.array([0.02, 0.03, 0.04]),
        "cell_fall": np.array([0.05, 0.08, 0.11]),
    }
    assert sorted(tables) == sorted(expected)
    for name, column in expected.items():
        assert np.allclose(tables[name], np.repeat(column[:, None], len(WIDE.loads), axis=1)), name


def test_disable_tables_missing_point_refused(kit):
    rows = _disable_rows(WIDE)
    del rows[1, True, 1.0, 0.0005]
    with pytest.raises(characterize.CharacterizeError,
                       match=r"no result for TE_B rise, A=1, slew 1 ns, output held by a source"):
        characterize.timing_tables(kit.header(), _group(DISABLE), WIDE, rows)


# --- Output capacitance ------------------------------------------------------------

def _charges(first, second):
    """Rows of the Z capacitance deck from (rise, fall) charges in C of each side state."""
    return {(state, rising): {"charge": -rise if rising else fall, "standing": 0.0, "window": 1e-9}
            for state, (rise, fall) in enumerate((first, second))
            for rising in (True, False)}


def test_output_group_ramps_z_with_the_driver_off():
    group = characterize.output_group(EBUFN)
    assert (group.related, group.output) == ("Z", "Z")
    assert group.sides == ({"TE_B": 1, "A": 0}, {"TE_B": 1, "A": 1})


@pytest.mark.parametrize("first, second", [((3.6e-15, 5.4e-15), (7.2e-15, 1.8e-15)),
                                           ((7.2e-15, 1.8e-15), (3.6e-15, 5.4e-15))])
def test_output_capacitance_greatest_over_states(first, second):
    rise, fall = characterize.output_capacitance(characterize.output_group(EBUFN), _charges(first, second), 1.8)
    assert rise == pytest.approx(0.004)
    assert fall == pytest.approx(0.003)


def test_output_capacitance_missing_state_refused():
    rows = _charges((3.6e-15, 5.4e-15), (7.2e-15, 1.8e-15))
    del rows[1, True]
    with pytest.raises(characterize.CharacterizeError, match=r"pin Z rise \(A=1 TE_B=1\) has no capacitance result"):
        characterize.output_capacitance(characterize.output_group(EBUFN), rows, 1.8)


@pytest.mark.parametrize("share, refused", [(0.049, False), (0.051, True)])
def test_output_capacitance_takes_the_off_driver_leakage(share, refused):
    """The off driver's leakage may carry up to 5 % of the charge over the window, then it counts as a driver left on."""
    rows = _charges((3.6e-15, 5.4e-15), (7.2e-15, 1.8e-15))
    row = rows[1, False]
    row["standing"] = share * abs(row["charge"]) / row["window"]
    group = characterize.output_group(EBUFN)
    if refused:
        with pytest.raises(characterize.CharacterizeError, match=r"pin Z fall \(A=1 TE_B=1\): the standing current"):
            characterize.output_capacitance(group, rows, 1.8)
    else:
        characterize.output_capacitance(group, rows, 1.8)


# --- Off levels --------------------------------------------------------------------

def test_off_levels():
    assert characterize.off_levels(EBUFN) == {"TE_B": 1}
    active_high = dataclasses.replace(EBUFN, inputs=("A", "EN"), three_state="(!EN)")
    assert characterize.off_levels(active_high) == {"EN": 0}


@pytest.mark.parametrize("expression", ["(A&TE_B)", "(OE)"])
def test_off_levels_refused(expression):
    with pytest.raises(characterize.CharacterizeError, match="is not one input pin or its inverse"):
        characterize.off_levels(dataclasses.replace(EBUFN, three_state=expression))


# --- Stuck driver in ngspice ----------------------------------------------------------

def test_stuck_driver_fails_the_disable_deck(kit, tmp_path):
    """With A=1 the stuck pull-up never lets go of Z."""
    group = _group(DISABLE)
    points = [point for point in characterize.timing_points(group, SMALL) if point["slew"] == SMALL.slews[0]
              and point["levels"] == {"A": 1}]
    (_, deck), = characterize.timing_decks(kit, STUCK, group, BASE, points)

    results, errors = _runner(tmp_path).run([deck])
    assert results == {} and list(errors) == [deck.name]
    message = errors[deck.name]
    assert "cell mv_ebufn_stuck" in message and DISABLE in message
    label = re.search(r"point \d+ \(([^)]*)\)", message)[1]
    assert "TE_B rise" in label and "A=1" in label
    assert "has not crossed its last threshold" in message


def test_stuck_driver_fails_the_cell(kit, tmp_path):
    """The Z capacitance deck finds the driver on, so no group of the cell stands."""
    # The disable group is left out, because its deck fails as above and a stuck point
    # runs every retry window in full before it gives up.
    tables, errors = characterize.characterize(kit, [_job(STUCK, left=(DISABLE,))], _runner(tmp_path))
    assert tables[BASE] == {}
    assert len(errors[BASE]) == 1, errors[BASE]
    message = errors[BASE][0]
    assert "mv_ebufn_stuck" in message and "pin Z" in message and "(A=1 TE_B=1)" in message
    assert "standing current" in message, message


def test_failed_disable_deck_leaves_the_other_groups(kit, tmp_path):
    runner = _runner(tmp_path)
    run = runner.run

    # the disable deck is reported failed without a run, to keep the test short
    def refusing(decks, label="decks"):
        kept = [deck for deck in decks if deck.arc != DISABLE]
        results, errors = run(kept, label)
        errors.update({deck.name: f"deck {deck.name}: refused by the test" for deck in decks if deck.arc == DISABLE})
        return results, errors

    runner.run = refusing
    tables, errors = characterize.characterize(kit, [_job(BUILT)], runner)
    assert errors[BASE] == []
    entry = tables[BASE]["mv_ebufn"]
    assert list(entry.failed) == [DISABLE] and "refused by the test" in entry.failed[DISABLE]
    assert sorted(entry.timing) == ["A_positive", "TE_B_enable_negative"]
    for key, found in entry.timing.items():
        assert sorted(found) == sorted(characterize.TABLES), key
        for name, table in found.items():
            assert table.shape == (2, 2) and np.all(np.isfinite(table)) and np.all(table > 0), (key, name)
    assert sorted(entry.capacitance) == ["A", "TE_B", "Z"]
    assert all(rise > 0 and fall > 0 for rise, fall in entry.capacitance.values())


# --- Plain decks -------------------------------------------------------------------

def _plain_run(folder, name, text, written=None):
    """[array] of each file that a plain deck writes with wrdata, named after the deck or as given."""
    (folder / ".spiceinit").write_text("\n".join(spice.SPICEINIT) + "\n")
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    return [np.loadtxt(folder / f"{part}.txt") for part in written or (name,)]


# --- Enable from the settled state ---------------------------------------------------

def test_enable_deck_holds_the_output_until_its_ramp(kit):
    """The pull is on at the operating point and lets go as the ramp leaves its level, in every block."""
    points = [{"state": level, "levels": {"A": level}, "rising": False, "slew": 0.1, "load": 0.005} for level in (0, 1)]
    (_, deck), = characterize.timing_decks(kit, EBUFN, _group("TE_B_enable_negative"), BASE, points)
    start = characterize.RAMP_START
    assert f"vpullgate pullgate 0 pwl(0 1m {characterize.PULL_RELEASE[0]:g} 1m {start:g} 0)" in deck.text
    assert characterize.PULL_RELEASE[1] == start
    assert re.findall(r"^alter vpreset dc = (\S+)$", deck.text, re.M) == ["1.8", "0"]
    base, shape = characterize.ramp(start, 1.8, 0.0)
    assert (base[2], shape[2], base[3]) == (start, 0.0, 1.8)


def _unsettled_enable(kit, folder, corner, slew, load):
    """Delay in s of TE_B falling with A = 1 from a plain deck of the earlier fixture, on a fixed 2 ps step.

    The operating point is solved with Z floating, Z is pulled low through 1 mS from 0.46 ns to 1.93 ns and let go by
    1.96 ns, and the ramp starts half its length after 2 ns.
    """
    models = "\n".join(kit.section(corner.process))
    vdd, ramp = corner.vdd, slew / 0.6 * 1e-9
    start = 2e-9 + 0.5 * ramp
    text = f"""* second deck: mv_ebufn enable of Z after a short pull, A high
{models}
.include {EBUFN.netlist}
.temp {corner.temp}
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
va a 0 {vdd}
vte_b te_b 0 pwl(0 {vdd} {start:.6g} {vdd} {start + ramp:.6g} 0)
xdut a te_b vgnd vgnd vpwr vpwr z mv_ebufn
cload z 0 {load * 1e-12:.6g}
vpullgate pullgate 0 pwl(0 0 0.43n 0 0.46n 1m 1.93n 1m 1.96n 0)
bpull z 0 i=v(pullgate)*v(z)
.control
tran 2p {start + ramp + 2e-9:.6g} 0 2p
wrdata enable.txt v(z) v(te_b)
quit
.endc
.end
"""
    data = _plain_run(folder, "enable", text)[0]
    time, output, enable = data[:, 0], data[:, 1], data[:, 3]
    ramping = (time >= start) & (time <= start + ramp)
    crossed = np.interp(vdd / 2, enable[ramping][::-1], time[ramping][::-1])
    rising = (time > 2e-9) & (output > vdd / 2)
    after = np.argmax(rising)
    reached = np.interp(vdd / 2, output[after - 1:after + 1], time[after - 1:after + 1])
    return reached - crossed


def test_enable_from_the_settled_state_at_a_slow_hot_point(kit, tmp_path):
    """At ss_125C_1v40, 3.60 ns and 3.44 fF the product's point lies within 2 % or 1 ps of the bench's settled deck,
    and the earlier fixture, whose driver starts with a charged inner node, leaves both by more than the bound."""
    corner, slew, load = corners.parse("ss_125C_1v40"), 3.60, 0.00344
    points = [{"state": 1, "levels": {"A": 1}, "rising": False, "slew": slew, "load": load}]
    (_, deck), = characterize.timing_decks(kit, EBUFN, _group("TE_B_enable_negative"), corner, points)
    settled = tristate.enable_deck(kit, EBUFN, corner, [tristate.EnablePoint(1, slew, load)])
    results, errors = _runner(tmp_path / "build").run([deck, settled])
    assert not errors, errors
    written, second = results[deck.name][0]["delay"], results[settled.name][0]["delay"]
    unsettled = _unsettled_enable(kit, tmp_path, corner, slew, load)
    print(f"product {written * 1e12:.2f} ps, settled deck {second * 1e12:.2f} ps, earlier fixture {unsettled * 1e12:.2f} ps")
    assert abs(written - second) <= max(0.02 * abs(second), 1e-12)
    assert abs(unsettled - second) > max(0.05 * abs(second), 2e-12)


# --- Disable measurement against a plain deck -----------------------------------------

def _plain_release(kit, folder, slew):
    """(delay, transition) in s of A=0 and A=1 from a plain deck on a fixed 1 ps step.

    Z is held 0.45 V from the rail that the driver holds it at (0.45 V for A=0, 1.35 V for A=1), and the driver
    counts as released where the current first falls below 2 % (A=0) or 5 % (A=1) of its value before the edge,
    worked out here from the written waveform.
    """
    models = "\n".join(kit.section("tt"))
    start, ramp = 10e-12, slew / 0.6 * 1e-9
    text = f"""* second deck: mv_ebufn release of Z after TE_B rises, A low then high
{models}
.include {EBUFN.netlist}
.temp 25
vpwr vpwr 0 1.8
vgnd vgnd 0 0
va a 0 0
vte_b te_b 0 pwl(0 0 {start:.6g} 0 {start + ramp:.6g} 1.8)
xdut a te_b vgnd vgnd vpwr vpwr z mv_ebufn
vz z 0 0.45
.control
tran 1p 2n 0 1p
wrdata low.txt i(vz) v(te_b)
alter va dc = 1.8
alter vz dc = 1.35
tran 1p 2n 0 1p
wrdata high.txt i(vz) v(te_b)
quit
.endc
.end
"""
    found = []
    for data, share in zip(_plain_run(folder, "release", text, ("low", "high")), (0.02, 0.05)):
        time, current, enable = data[:, 0], np.abs(data[:, 1]), data[:, 3]
        level = share * current[0]
        below = next(index for index in range(1, len(time)) if time[index] > start and current[index] < level)
        released = np.interp(level, current[below - 1:below + 1][::-1], time[below - 1:below + 1][::-1])
        crossed = np.interp(0.9, enable[time <= start + ramp], time[time <= start + ramp])
        found.append((released - crossed, released - start))
    return found


def test_disable_against_plain_deck(kit, tmp_path):
    """The product's A=0 row lands in cell_rise and A=1 in cell_fall, each within 2 % or 1 ps of a plain deck."""
    group = _group(DISABLE)
    points = characterize.timing_points(group, SMALL)
    (_, deck), = characterize.timing_decks(kit, EBUFN, group, BASE, points)
    results, errors = _runner(tmp_path / "build").run([deck])
    assert not errors, errors
    found = {characterize.point_key(point): row for point, row in zip(points, results[deck.name], strict=True)}
    tables = characterize.timing_tables(kit.header(), group, SMALL, found)

    (low_delay, low_transition), (high_delay, high_transition) = _plain_release(kit, tmp_path, SLOW)
    print(f"A=0: {low_delay * 1e12:.2f} ps, {low_transition * 1e12:.2f} ps, "
          f"A=1: {high_delay * 1e12:.2f} ps, {high_transition * 1e12:.2f} ps")
    slew = SMALL.slews.index(SLOW)
    for name, seconds in (("cell_rise", low_delay), ("cell_fall", high_delay)):
        nanoseconds = seconds * 1e9
        assert np.all(np.abs(tables[name][slew] - nanoseconds) <= max(0.02 * abs(nanoseconds), 0.001)), (name, tables[name][slew])

    # release times, which set the step and are not written
    for level, seconds in ((0, low_transition), (1, high_transition)):
        row = found[level, True, SLOW, SMALL.loads[0]]
        assert abs(row["transition"] - seconds) <= max(0.02 * seconds, 1e-12), (level, row["transition"])

    # the states differ by more than the tolerance, so an exchange would show
    assert abs(high_delay - low_delay) > max(0.02 * abs(low_delay), 1e-12)
    assert abs(high_transition - low_transition) > max(0.02 * low_transition, 1e-12)


# --- Library pin -------------------------------------------------------------------

def _ebufn_entry(transitions=None, output=True):
    """Complete made-up tables of mv_ebufn; transitions sets {group key: largest rise_transition}."""
    timing = {}
    for group in BUILT.groups:
        tables = {name: np.linspace(0.01, 0.5, 9).reshape(3, 3) for name in liberty.TABLES}
        if transitions and group.key in transitions:
            tables["rise_transition"][2, 2] = transitions[group.key]
        timing[group.key] = tables
    capacitance = {"A": (0.0013, 0.0014), "TE_B": (0.0034, 0.0035)}
    if output:
        capacitance["Z"] = (0.0031, 0.0033)
    return characterize.CellTables(BUILT, timing, capacitance, {group.key: WIDE for group in BUILT.groups})


def _pin(cell, name):
    return next(pin for pin in cell.get_groups("pin") if str(pin.args[0]).strip('"') == name)


def test_three_state_pin_written(kit):
    text = liberty.render(kit, "cells", BASE, [_ebufn_entry()], "test")
    assert 'three_state : "(TE_B)";' in text
    output = _pin(parse_liberty(text).get_groups("cell")[0], "Z")
    assert float(output["rise_capacitance"]) == pytest.approx(0.0031)
    assert float(output["fall_capacitance"]) == pytest.approx(0.0033)
    assert float(output["capacitance"]) == pytest.approx(0.0032)
    assert [str(timing["timing_type"]).strip('"') for timing in output.get_groups("timing")] == [
        "combinational", "three_state_enable", "three_state_disable"]


def test_three_state_pin_without_capacitance_refused(kit):
    with pytest.raises(liberty.LibertyError, match="mv_ebufn three-state pin Z has no capacitance"):
        liberty.render(kit, "cells", BASE, [_ebufn_entry(output=False)], "test")


def test_disable_transitions_written_as_zero(kit):
    """A disabled output makes no transition; OpenSTA would take any other value as Z's slew."""
    entry = _ebufn_entry()
    entry.timing[DISABLE] = {name: entry.timing[DISABLE][name] for name in characterize.DELAYS}
    text = liberty.render(kit, "cells", BASE, [entry], "test")
    output = _pin(parse_liberty(text).get_groups("cell")[0], "Z")
    disable = next(timing for timing in output.get_groups("timing") if str(timing["timing_type"]).strip('"') == "three_state_disable")
    for name in ("rise_transition", "fall_transition"):
        (table,) = disable.get_groups(name)
        assert str(table.args[0]).strip('"') == "scalar"
        assert float(table.get_array("values").flat[0]) == 0.0
    (table,) = disable.get_groups("cell_rise")
    assert table.get_array("values").shape == (3, 3)


def test_closure_still_judges_the_a_arc(kit):
    with pytest.raises(liberty.LibertyError, match="mv_ebufn A_positive rise_transition reaches 100"):
        liberty.closure([_ebufn_entry({"A_positive": 100.0})], BASE)


# --- Planted fault ------------------------------------------------------------------

FAULT = """
import json, sys
from mivolt import cells, characterize, corners, spice
from mivolt.kit import Kit
cell = cells.cell("mv_ebufn")
group = next(group for group in cell.groups if group.timing_type == "three_state_enable")
points = [{"state": 1, "levels": {"A": 1}, "rising": False, "slew": 3.60, "load": 0.00344}]
(_, deck), = characterize.timing_decks(Kit(), cell, group, corners.parse("ss_125C_1v40"), points)
results, failed = spice.Runner(sys.argv[1], jobs=1, progress=False).run([deck])
print(json.dumps(failed or results[deck.name][0]))
"""


def test_unsettled_fault_fails_the_settled_bench_point(kit, tmp_path):
    """With tests/faults/enable_unsettled.patch applied to a copy, the product's enable point at ss_125C_1v40 (A = 1,
    3.60 ns, 3.44 fF) leaves the settled deck by more than five times the bound; without it, the same point is inside
    (test above)."""
    copy = tmp_path / "copy"
    for folder in ("mivolt", "templates", "cells", "reports"):
        shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / "enable_unsettled.patch")], cwd=copy,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    run = subprocess.run([sys.executable, "-c", FAULT, str(tmp_path / "build")], cwd=copy, capture_output=True, text=True,
                         env=dict(os.environ, PYTHONPATH=str(copy)))
    assert run.returncode == 0, run.stderr[-2000:]
    planted = json.loads(run.stdout.splitlines()[-1])
    assert "delay" in planted, planted
    settled = tristate.enable_deck(kit, EBUFN, corners.parse("ss_125C_1v40"), [tristate.EnablePoint(1, 3.60, 0.00344)])
    results, failed = _runner(tmp_path / "second").run([settled])
    assert not failed, failed
    second = results[settled.name][0]["delay"]
    assert abs(planted["delay"] - second) > 5 * max(0.05 * abs(second), 2e-12)
