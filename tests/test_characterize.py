# ----------------------------------------------------------------------------
# test_characterize.py
# Decks against second decks and a second method
# ----------------------------------------------------------------------------

import math
import re
import subprocess
from types import SimpleNamespace

import numpy as np
import pytest

from mivolt import cells, characterize, corners, spice
from mivolt.grid import Grid
from mivolt.kit import Kit

BASE = corners.parse("tt_025C_1v80")
SLEW, LOAD = 0.0531329, 0.00356533
SMALL = Grid((SLEW, 0.122474), (LOAD, 0.00952062))


@pytest.fixture(scope="module")
def kit():
    return Kit()


def _characterize(kit, folder, grid=SMALL, corner=BASE, name="mv_inv_wp1"):
    cell = cells.cell(name)
    job = characterize.Job(corner, (cell,), {cell.name: {cell.groups[0].key: grid}})
    runner = spice.Runner(folder, jobs=2, progress=False)
    tables, errors = characterize.characterize(kit, [job], runner)
    assert not errors[corner]
    return tables[corner][cell.name]


@pytest.fixture(scope="module")
def tables(kit, tmp_path_factory):
    entry = _characterize(kit, tmp_path_factory.mktemp("build"))
    return entry.timing["A_negative"], entry.capacitance["A"]


def _ngspice(folder, text):
    (folder / ".spiceinit").write_text("\n".join(spice.SPICEINIT) + "\n")
    (folder / "second.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "second.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    return done.stdout


def _measured(text, name):
    found = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", text, re.M)
    assert found, f"{name} missing from the second deck's output"
    return float(found[1])


# --- Delay against a second deck of one point through .lib ---

@pytest.mark.parametrize("at", [(0, 0), (1, 1)])
def test_delay_against_lib_deck(kit, tables, tmp_path, at):
    """A plain deck of one point that loads the models through .lib, with its own ramp and measures.

    The last entry comes after the loop has altered the load and the ramp three times.
    """
    slew, load = SMALL.slews[at[0]], SMALL.loads[at[1]]
    ramp = slew / 0.6
    text = f"""* second deck: mv_inv_wp1 through .lib, one rise and one fall
.lib {kit.models} tt
.include {cells.cell("mv_inv_wp1").netlist}
.temp 25
.option method=gear
vpwr vpwr 0 1.8
vgnd vgnd 0 0
va a 0 pwl(0 0 0.1n 0 {0.1 + ramp}n 1.8 3n 1.8 {3 + ramp}n 0)
xdut a vgnd vgnd vpwr vpwr y mv_inv_wp1
cload y 0 {load}p
.tran 1p 6n 0 1p
.meas tran falling trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
.meas tran rising trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
.end
"""
    output = _ngspice(tmp_path, text)
    timing, _ = tables
    assert timing["cell_fall"][at] == pytest.approx(_measured(output, "falling") * 1e9, rel=0.01)
    assert timing["cell_rise"][at] == pytest.approx(_measured(output, "rising") * 1e9, rel=0.01)
    # the edges differ by more than the tolerance, so an exchange would show
    assert abs(timing["cell_rise"][at] / timing["cell_fall"][at] - 1) > 0.1


# --- Pin capacitance against a second method ---

def test_pin_capacitance_against_small_signal(kit, tables, tmp_path):
    """Small-signal capacitance at DC steps across the swing, integrated: the quasi-static charge over swing."""
    steps = 36
    text = f"""* second method: AC capacitance of pin A over its DC swing
{chr(10).join(kit.section("tt"))}
.include {cells.cell("mv_inv_wp1").netlist}
.temp 25
vpwr vpwr 0 1.8
vgnd vgnd 0 0
va a 0 dc 0 ac 1
xdut a vgnd vgnd vpwr vpwr y mv_inv_wp1
cload y 0 {LOAD}p
.control
set numdgt=10
let level = 0
while level <= {steps}
  let volts = level * 1.8 / {steps}
  alter va dc = volts
  ac lin 1 1e5 1e5
  let farads = -imag(i(va)) / (2 * pi * 1e5)
  print farads
  destroy all
  let level = level + 1
end
quit
.endc
.end
"""
    output = _ngspice(tmp_path, text)
    values = [float(value) for value in re.findall(r"^farads\s*=\s*([-+0-9.eE]+)", output, re.M)]
    assert len(values) == steps + 1
    volts = np.linspace(0, 1.8, steps + 1)
    average = float(np.sum((np.array(values[1:]) + np.array(values[:-1])) / 2 * np.diff(volts))) / 1.8 / 1e-12
    _, (rise, fall) = tables
    print(f"pin A: {rise * 1000:.4f} fF rise, {fall * 1000:.4f} fF fall, {average * 1000:.4f} fF small-signal")
    assert rise == pytest.approx(average, rel=0.1)
    assert fall == pytest.approx(average, rel=0.1)


# --- Point blocks ---

def test_blocks_read_back_as_one_list(kit, tables, tmp_path, monkeypatch):
    """Points split into blocks of one row give the tables of a block for each edge.

    A block starts its estimates afresh, so its steps and values differ within the step rule's bound.
    """
    monkeypatch.setattr(characterize, "BLOCK", 3)
    cell = cells.cell("mv_inv_wp1")
    group = cell.groups[0]
    planned = characterize.timing_decks(kit, cell, group, BASE, characterize.timing_points(group, SMALL))
    assert [len(points) for points, _ in planned] == [2, 2, 2, 2]
    blocked = _characterize(kit, tmp_path).timing["A_negative"]
    timing, _ = tables
    for name, table in timing.items():
        assert np.all(np.abs(blocked[name] - table) <= np.maximum(0.005 * np.abs(table), 0.0002)), name
        assert len(np.unique(np.round(table, 4))) == table.size, name


# --- Slowest side state ---

def _rows(group, grid, delays):
    """Reader rows for every point, the delay of each side state given, the transition a tenth of it."""
    return {characterize.point_key(point): {"delay": delays[point["state"]] * 1e-9, "transition": delays[point["state"]] * 1e-10,
                                            "supply": 1.8, "temperature": 25.0}
            for point in characterize.timing_points(group, grid)}


@pytest.mark.parametrize("delays", [(0.3, 0.2), (0.2, 0.3)])
def test_slowest_side_state_in_both_orders(kit, delays):
    group = cells.Group("A0", "Y", "combinational", "negative_unate", ({"S": 0, "A1": 0}, {"S": 0, "A1": 1}))
    tables = characterize.timing_tables(kit.header(), group, SMALL, _rows(group, SMALL, delays))
    for name in ("cell_rise", "cell_fall"):
        assert np.allclose(tables[name], 0.3)
    for name in ("rise_transition", "fall_transition"):
        assert np.allclose(tables[name], 0.03)


def test_missing_point_refused(kit):
    group = cells.cell("mv_inv_wp1").groups[0]
    rows = _rows(group, SMALL, (0.3,))
    rows.pop(next(iter(rows)))
    with pytest.raises(characterize.CharacterizeError, match="no result for A rise, slew 0.0531329 ns, load 0.00356533 pF"):
        characterize.timing_tables(kit.header(), group, SMALL, rows)


def test_capacitance_of_the_wrong_sign_refused():
    group = cells.cell("mv_inv_wp1").groups[0]
    rows = {rising: {"charge": charge, "standing": 0.0, "window": 1e-9} for rising, charge in ((True, 3e-15), (False, -3e-15))}
    with pytest.raises(characterize.CharacterizeError, match="wrong sign"):
        characterize.pin_capacitance(group, rows, 1.8)
    rows = {rising: {"charge": charge, "standing": 0.0, "window": 1e-9} for rising, charge in ((True, -3.6e-15), (False, 3.6e-15))}
    assert characterize.pin_capacitance(group, rows, 1.8) == pytest.approx((0.002, 0.002))
    with pytest.raises(characterize.CharacterizeError, match="fall has no capacitance result"):
        characterize.pin_capacitance(group, {True: rows[True]}, 1.8)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_capacitance_of_exactly_zero_refused(edge):
    group = cells.cell("mv_inv_wp1").groups[0]
    rows = {rising: {"charge": charge, "standing": 0.0, "window": 1e-9} for rising, charge in ((True, -3.6e-15), (False, 3.6e-15))}
    rows[edge == "rise"]["charge"] = 0.0
    with pytest.raises(characterize.CharacterizeError, match=f"pin A {edge}: the source took -?0 pF .* wrong sign"):
        characterize.pin_capacitance(group, rows, 1.8)


@pytest.mark.parametrize("standing, fails", [(1.001e-7, True), (0.999e-7, False)])
def test_capacitance_refused_with_a_large_standing_current(standing, fails):
    """A standing current that carries a thousandth of the pin charge over the window makes the figure untrustworthy."""
    group = cells.cell("mv_inv_wp1").groups[0]
    rows = {rising: {"charge": charge, "standing": standing if rising else 0.0, "window": 1e-9}
            for rising, charge in ((True, -1e-13), (False, 1e-13))}
    if fails:
        with pytest.raises(characterize.CharacterizeError, match="rise: the standing current at the final level carries more than 0.001"):
            characterize.pin_capacitance(group, rows, 1.8)
    else:
        rise, _ = characterize.pin_capacitance(group, rows, 1.8)
        assert rise == pytest.approx((1e-13 + 0.999e-7 * 1e-9) / 1.8 / 1e-12)


# --- Side states and left-out groups in the decks ---

def test_every_side_state_is_a_block_of_its_own(kit):
    cell = cells.cell("mv_mux2i")
    group = cell.groups[0]
    (_, deck), = characterize.timing_decks(kit, cell, group, BASE, characterize.timing_points(group, SMALL))
    blocks = re.findall(r"^\* points \d+ to \d+: (.*)$", deck.text, re.M)
    assert blocks == ["A0 rise, A1 at 0 V, S at 0 V", "A0 fall, A1 at 0 V, S at 0 V",
                      "A0 rise, A1 at 1.8 V, S at 0 V", "A0 fall, A1 at 1.8 V, S at 0 V"]
    assert deck.text.count("alter va1 dc = 1.8") == 2 and deck.text.count("alter vs dc = 0") == 4


def test_left_group_gets_no_timing_deck(kit):
    cell = cells.cell("mv_nand4")
    job = characterize.Job(BASE, (cell,), {cell.name: {group.key: SMALL for group in cell.groups}},
                           {("mv_nand4", "B_negative"): 1.2})
    planned = characterize.job_decks(kit, job)
    assert sorted({group.key for _, group, kind, _, _ in planned if kind == "timing"}) == ["A_negative", "C_negative", "D_negative"]
    assert sorted(group.related for _, group, kind, _, _ in planned if kind == "capacitance") == ["A", "B", "C", "D"]


# --- Cells with every group failed or left out ---

class _Runner:
    """Capacitance decks read back hand-made rows, timing decks of the failing groups fail, and the others read back."""

    def __init__(self, failing):
        self.failing = failing

    def run(self, decks, label="points"):
        results, failed = {}, {}
        for deck in decks:
            if "_capacitance." in deck.name:
                results[deck.name] = [{"charge": -3.6e-15 if point.split(",")[0].endswith("rise") else 3.6e-15,
                                       "standing": 0.0, "window": 1e-9} for point in deck.points]
            elif deck.arc in self.failing:
                failed[deck.name] = f"deck {deck.name} failed"
            else:
                results[deck.name] = [{"delay": 1e-10, "transition": 1e-10} for _ in deck.points]
        return results, failed


@pytest.mark.parametrize("name, failing, left, kept", [
    ("mv_inv_wp1", {"A_negative"}, set(), False),
    ("mv_nand4", {"A_negative", "C_negative"}, {"B_negative", "D_negative"}, False),
    ("mv_nand4", {"A_negative", "C_negative"}, {"B_negative"}, True),
])
def test_cell_is_written_while_one_group_stands(kit, name, failing, left, kept):
    cell = cells.cell(name)
    job = characterize.Job(BASE, (cell,), {name: {group.key: SMALL for group in cell.groups}},
                           {(name, key): 1.2 for key in left})
    tables, errors = characterize.characterize(kit, [job], _Runner(failing))
    if kept:
        assert sorted(tables[BASE][name].timing) == ["D_negative"]
        assert sorted(tables[BASE][name].failed) == sorted(failing)
    else:
        assert name not in tables[BASE]
        assert sorted(errors[BASE]) == sorted(f"deck {name}.{key}.{BASE.name} failed" for key in failing)


# --- Driver waveform bend ---

class _Kit:
    def __init__(self, bend):
        self.bent = SimpleNamespace(bend=lambda: bend, waveform=SimpleNamespace(name="driver_waveform_default"))

    def header(self, corner=None):
        return self.bent


def test_driver_waveform_bent_exactly_to_the_limit_is_accepted():
    stand_in = _Kit(characterize.STRAIGHT)
    assert characterize.header_of(stand_in, cells.cell("mv_inv_wp1"), BASE) is stand_in.bent


def test_driver_waveform_bent_past_the_limit_is_refused():
    with pytest.raises(characterize.CharacterizeError, match="leaves a straight ramp by 0.10%"):
        characterize.header_of(_Kit(math.nextafter(characterize.STRAIGHT, 1.0)), cells.cell("mv_inv_wp1"), BASE)
