# ----------------------------------------------------------------------------
# test_engine.py
# Step rule, retries and blocks of the point loop
# ----------------------------------------------------------------------------

import dataclasses
import os
import re
import subprocess

import numpy as np
import pytest

from mivolt import cells, characterize, corners, grid, spice
from mivolt.kit import Kit

RULE      = f"    let step = $outslew / {characterize.STEPS}\n"
REFERENCE = "    let step = 1e-12\n"
METHOD    = (".option method=trap\n", ".option method=gear\n")


@pytest.fixture(scope="module")
def kit():
    return Kit()


def _points(slews, loads, edges=(True, False)):
    return [{"state": 0, "levels": {}, "rising": rising, "slew": slew, "load": load}
            for rising in edges for slew in slews for load in loads]


def _ngspice(folder, deck):
    (folder / ".spiceinit").write_text("\n".join(spice.SPICEINIT) + "\n")
    (folder / "deck.sp").write_text(deck.text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1"))
    return done.stdout + done.stderr


# --- Step rule against a 1 ps maximum step ---

def _corner_points(name, index, corner, side=0):
    """Both edges at a group's first and last slew, each at its first, middle and last load."""
    chosen = cells.chosen([name])
    group = cells.cell(name).groups[index]
    axes = grid.load(corner, chosen).grids(chosen)[name][group.key]
    loads = (axes.loads[0], axes.loads[len(axes.loads) // 2], axes.loads[-1])
    return [{**point, "levels": dict(group.sides[side])} for point in _points((axes.slews[0], axes.slews[-1]), loads)]


def _row_points(name, index, corner, rising, loads, side=0, slew=None):
    """One edge at a group's last slew, or the given one, and the given loads."""
    chosen = cells.chosen([name])
    group = cells.cell(name).groups[index]
    slew = slew or grid.load(corner, chosen).grids(chosen)[name][group.key].slews[-1]
    return [{**point, "levels": dict(group.sides[side])} for point in _points((slew,), loads, (rising,))]


ENABLE_LOADS = (0.0395507, 0.0414294)


def _sample(kit):
    """(cell, group index, corner, points): the fast, large-load, slowest-row and zero-crossing inverter points, and
    multi-input points at the first and last slews, among them a slow input whose output crosses a charge-sharing
    step (mv_mux2i A0 with A1 = 1) and a delay of a few ps at an 18 ns input (mv_nand4 D). The last slew rows hold
    delays near zero on output slews of ns, where a step of a tenth of the slew or a loose Newton tolerance left up
    to 5.3 times the 0.2 ps floor (mv_mux2i A0, mv_nand4 A and the mv_ebufn enable at ss_125C_1v10, mv_nand4 C and
    the enable at tt_025C_1v80). The enable at tt_025C_1v80 is taken here at 18.3712 ns, and at the tt base's last
    slew in the test below."""
    fast, slow, hot = corners.parse("tt_025C_1v80"), corners.parse("tt_n40C_1v10"), corners.parse("ss_125C_1v10")
    chosen = cells.chosen(["mv_inv_wp1"])
    slow_grid = grid.load(slow, chosen).grids(chosen)["mv_inv_wp1"]["A_negative"]
    return [
        ("mv_inv_wp1", 0, fast, _points((0.01,), (0.0005,))),
        ("mv_inv_wp3", 0, fast, _points((0.01,), (0.0005,))),
        ("mv_inv_wp1", 0, slow, _points((0.01,), (slow_grid.loads[-1],))),
        ("mv_inv_wp1", 0, slow, _points((slow_grid.slews[-1],), slow_grid.loads)),
        ("mv_inv_wp3", 0, corners.parse("tt_125C_1v10"), _points((3.45759, 4.58568, 5.71377), (0.0005, 0.00356533))),
        ("mv_nand4", 3, fast, _corner_points("mv_nand4", 3, fast)),
        ("mv_nand4", 0, slow, _corner_points("mv_nand4", 0, slow)),
        ("mv_mux2i", 0, fast, _corner_points("mv_mux2i", 0, fast, side=1)),
        ("mv_mux2i", 0, slow, _corner_points("mv_mux2i", 0, slow)),
        ("mv_mux2i", 2, slow, _corner_points("mv_mux2i", 2, slow)),
        ("mv_mux2i", 0, hot, _row_points("mv_mux2i", 0, hot, False, (0.000976797, 0.00113573, 0.00185775))),
        ("mv_nand4", 0, hot, _row_points("mv_nand4", 0, hot, False, (0.00243641, 0.00267287))),
        ("mv_ebufn", 1, hot, _row_points("mv_ebufn", 1, hot, False, (0.00709868,), side=1)),
        ("mv_nand4", 2, fast, _row_points("mv_nand4", 2, fast, True, (0.00125415, 0.00172705))),
        ("mv_ebufn", 1, fast, _row_points("mv_ebufn", 1, fast, False, ENABLE_LOADS, side=1, slew=18.3712)),
    ]


def test_step_rule_against_one_picosecond(kit, tmp_path):
    """Every sample value within 0.5 % or 0.2 ps of the same deck at a 1 ps maximum step by Gear's method."""
    decks, pairs = [], []
    for number, (name, index, corner, points) in enumerate(_sample(kit)):
        cell = cells.cell(name)
        for part, deck in characterize.timing_decks(kit, cell, cell.groups[index], corner, points, f"sample{number}"):
            assert deck.text.count(RULE) == len(re.findall(r"^\* points \d+ to \d+", deck.text, re.M))
            assert deck.text.count(METHOD[0]) == 1
            text = deck.text.replace(RULE, REFERENCE).replace(*METHOD)
            reference = dataclasses.replace(deck, name=deck.name + ".reference", text=text)
            decks += [deck, reference]
            pairs.append((deck.name, reference.name))
    results, failed = spice.Runner(tmp_path, jobs=2, progress=False).run(decks)
    assert not failed
    worst, where = 0.0, ""
    for ruled, reference in pairs:
        for number, (found, wanted) in enumerate(zip(results[ruled], results[reference], strict=True), 1):
            for value in ("delay", "transition"):
                excess = abs(found[value] - wanted[value]) / max(0.005 * abs(wanted[value]), 0.2e-12)
                if excess > worst:
                    worst, where = excess, f"{ruled} point {number} {value}"
    print(f"worst sample change {worst:.2f} of the 0.5 % or 0.2 ps bound ({where})")
    assert worst <= 1.0


def test_reference_at_the_last_enable_slew_of_the_tt_base(kit, tmp_path):
    """The enable of mv_ebufn at the tt base's last slew (13.1706 ns, TE_B falling, A = 1) within 0.5 % or 0.2 ps of
    the 1 ps reference by Gear's method."""
    corner, cell = corners.parse("tt_025C_1v80"), cells.cell("mv_ebufn")
    points = _row_points("mv_ebufn", 1, corner, False, ENABLE_LOADS, side=1)
    assert points[0]["slew"] == 13.1706
    (_, deck), = characterize.timing_decks(kit, cell, cell.groups[1], corner, points, "enable_last")
    reference = _reference(deck)
    results, failed = spice.Runner(tmp_path, jobs=2, progress=False).run([deck, reference])
    assert not failed, failed
    for found, wanted in zip(results[deck.name], results[reference.name], strict=True):
        for value in ("delay", "transition"):
            assert abs(found[value] - wanted[value]) <= max(0.005 * abs(wanted[value]), 0.2e-12), (value, found, wanted)


def _reference(deck):
    assert deck.text.count(RULE) >= 1 and deck.text.count(METHOD[0]) == 1
    text = deck.text.replace(RULE, REFERENCE).replace(*METHOD)
    return dataclasses.replace(deck, name=deck.name + ".reference", text=text)


def test_step_rule_on_charge_and_release_decks(kit, tmp_path):
    """Pin and Z capacitance and the disable delay against the same decks at a 1 ps step by Gear's method."""
    slow, hot = corners.parse("tt_n40C_1v10"), corners.parse("ss_125C_1v10")
    nand4, ebufn = cells.cell("mv_nand4"), cells.cell("mv_ebufn")

    # the disable group as written once its part is built; no grid holds it yet, so it takes the slews of the
    # enable group, which share its pin and the corner's reach
    disable = cells.DISABLE
    chosen = [nand4, ebufn]
    grids = {corner: grid.load(corner, chosen).grids(chosen) for corner in (slow, hot)}
    charges = [(_, deck) for _, deck in characterize.capacitance_decks(kit, nand4, nand4.groups[1], slow,
                                                                       grids[slow]["mv_nand4"]["B_negative"])]
    output = characterize.output_group(ebufn)
    charges += characterize.capacitance_decks(kit, ebufn, output, hot, grids[hot]["mv_ebufn"]["A_positive"])
    axes = grids[slow]["mv_ebufn"]["TE_B_enable_negative"]
    points = [point for point in characterize.timing_points(disable, axes) if point["slew"] in (axes.slews[0], axes.slews[-1])]
    releases = characterize.timing_decks(kit, ebufn, disable, slow, points, "release")
    decks = [deck for _, deck in charges + releases]
    results, failed = spice.Runner(tmp_path, jobs=2, progress=False).run(decks + [_reference(deck) for deck in decks])
    assert not failed
    worst = 0.0
    for _, deck in charges:
        for found, wanted in zip(results[deck.name], results[deck.name + ".reference"], strict=True):
            worst = max(worst, abs(found["charge"] - wanted["charge"]) / (0.005 * abs(wanted["charge"])))
    for _, deck in releases:
        for found, wanted in zip(results[deck.name], results[deck.name + ".reference"], strict=True):
            worst = max(worst, abs(found["delay"] - wanted["delay"]) / max(0.005 * abs(wanted["delay"]), 0.2e-12))
    print(f"worst charge or release change {worst:.2f} of the 0.5 % or 0.2 ps bound")
    assert worst <= 1.0


# --- Halt against the full window ---

def test_halt_leaves_every_value_as_the_full_window_gives_it(kit, tmp_path):
    """The zero-crossing points, whose slow input trails the output, with and without the halt."""
    cell = cells.cell("mv_inv_wp3")
    points = _points((3.45759, 4.58568, 5.71377), (0.0005, 0.00356533))
    decks, pairs = [], []
    for _, deck in characterize.timing_decks(kit, cell, cell.groups[0], corners.parse("tt_125C_1v10"), points, "halt"):
        whole = re.sub(r"^stop when .*\n", "", deck.text, flags=re.M)
        assert whole.count("\n") == deck.text.count("\n") - 2
        decks += [deck, dataclasses.replace(deck, name=deck.name + ".whole", text=whole)]
        pairs.append((deck.name, deck.name + ".whole"))
    results, failed = spice.Runner(tmp_path, jobs=2, progress=False).run(decks)
    assert not failed
    delays = []
    for halted, whole in pairs:
        for found, wanted in zip(results[halted], results[whole], strict=True):
            assert found == wanted
            delays.append(found["delay"])
    assert min(delays) < 0 < max(delays)


# --- Step check and retries, just inside and just past ---

FAST = corners.parse("tt_025C_1v80")


def _one_point(kit, load=0.181284):
    cell = cells.cell("mv_inv_wp1")
    return characterize.timing_decks(kit, cell, cell.groups[0], FAST, _points((0.01,), (load,), (True,)), "point")[0][1]


def _measured(output, name):
    return float(re.search(rf"^{name} = (\S+)$", output, re.M)[1])


@pytest.fixture(scope="module")
def settled(kit, tmp_path_factory):
    """Delay and fall transition of the point with the rule's own step."""
    output = _ngspice(tmp_path_factory.mktemp("settled"), _one_point(kit))
    return _measured(output, "delay"), _measured(output, "transition")


@pytest.mark.parametrize("share, again", [(1.01, True), (0.99, False)])
def test_step_just_past_the_slack_runs_again(kit, tmp_path, monkeypatch, settled, share, again):
    # the delay's cap is lifted, so the slew alone sets the rule
    _, transition = settled
    monkeypatch.setattr(characterize, "STEP_FLOOR", 1.0)
    monkeypatch.setattr(characterize, "SLEW_GUESS", characterize.STEP_SLACK * transition * share)
    output = _ngspice(tmp_path, _one_point(kit))
    assert ("mivolt finer step 1" in output) == again
    assert _measured(output, "transition") == pytest.approx(transition, rel=1e-3)


def _crossing_point(kit):
    """mv_inv_wp3 cell_rise at tt_125C_1v10, 4.59 ns into 3.6 fF: a delay near zero on an output slew of ns."""
    cell = cells.cell("mv_inv_wp3")
    points = _points((4.58568,), (0.00356533,), (False,))
    return characterize.timing_decks(kit, cell, cell.groups[0], corners.parse("tt_125C_1v10"), points, "crossing")[0][1]


@pytest.mark.parametrize("share, again", [(1.01, True), (0.99, False)])
def test_step_just_past_the_delay_cap_runs_again(kit, tmp_path, monkeypatch, share, again):
    """A first step from an expected delay whose cap is just past, or just inside, the slack over the measured one.

    The measured delay lies under 40 ps, where its bound is the 0.2 ps floor and its cap STEP_FLOOR, and a cap
    grows with the square root of the bound, so an expected delay of (1.25 share)^2 times 40 ps sets the first step.
    """
    monkeypatch.setattr(characterize, "SLEW_GUESS", 1e-8)
    plain = _ngspice(tmp_path, _crossing_point(kit))
    delay, transition = _measured(plain, "delay"), _measured(plain, "transition")
    assert abs(delay) < 40e-12 and transition / characterize.STEPS > characterize.STEP_FLOOR
    expected = (characterize.STEP_SLACK * share) ** 2 * characterize.ENGINE_FLOOR / characterize.ENGINE_SHARE
    deck = _crossing_point(kit)
    assert deck.text.count("set delayed = 0\n") == 1
    output = _ngspice(tmp_path, dataclasses.replace(deck, text=deck.text.replace("set delayed = 0\n", f"set delayed = {expected:.6e}\n")))
    assert ("mivolt finer step 1" in output) == again
    assert _measured(output, "delay") == pytest.approx(delay, abs=0.2e-12)


@pytest.mark.parametrize("share, passes", [(1.05, True), (0.95, False)])
def test_window_just_past_the_last_retry(kit, tmp_path, monkeypatch, settled, share, passes):
    """The window that holds the output's last threshold only after three doublings, and one just short of it."""
    delay, transition = settled
    ramp = 0.01e-9 * kit.header().swing_per_slew()
    crossing = characterize.RAMP_START + ramp / 2 + delay + transition / 2
    needed = (crossing - characterize.RAMP_START - ramp) / (5 * 2 ** characterize.RETRIES)
    monkeypatch.setitem(characterize.WINDOW_GUESS, True, needed * share)
    output = _ngspice(tmp_path, _one_point(kit))
    assert output.count("mivolt retry 1") == characterize.RETRIES
    assert ("has not crossed its last threshold" in output) != passes


def test_halt_at_the_last_step_leaves_the_next_point_whole(kit, tmp_path):
    """mv_nand4 D rise at ss_025C_1v20, 0.467 ns into 68.4 fF and then 105.8 fF, with the estimates that the row before
    left in a grid run. The first point's retry meets its halt on its last step, which leaves ngspice's pause pending,
    and the second point's first run stops at its start."""
    cell = cells.cell("mv_nand4")
    group = cell.groups[3]
    points = [{**point, "levels": dict(group.sides[0])} for point in _points((0.466527,), (0.0683634, 0.105802), (True,))]
    deck = characterize.timing_decks(kit, cell, group, corners.parse("ss_025C_1v20"), points, "pause")[0][1]
    text = deck.text
    for old, new in ((f"set total = {characterize.number(characterize.WINDOW_GUESS[True])}\n", "set total = 4.19974940e-10\n"),
                     (f"set outslew = {characterize.number(characterize.SLEW_GUESS)}\n", "set outslew = 9.092054e-11\n"),
                     ("set delayed = 0\n", "set delayed = 3.290544e-10\n")):
        assert text.count(old) == 1
        text = text.replace(old, new)
    (tmp_path / ".spiceinit").write_text("\n".join(spice.SPICEINIT) + "\n")
    (tmp_path / "deck.sp").write_text(text)
    # one stream in the runner's order, since the halt's message goes to stderr
    output = subprocess.run([*spice.LINE_BUFFERED, "ngspice", "-b", "deck.sp"], cwd=tmp_path, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path), OMP_NUM_THREADS="1")).stdout
    first, second = output.split("mivolt point 2\n")
    last_run = first.split("mivolt retry 1 1\n")[1]
    assert "condition met" in last_run and "pause requested" not in last_run
    assert second.count("pause requested") == 2
    rows = spice.read(deck, output)
    assert [row["delay"] > 0 for row in rows] == [True, True]


# --- A between point of signoff's arcs check ---

def test_between_point_at_the_sf_base_against_one_picosecond(kit, tmp_path):
    """mv_nand4 D rise at sf_025C_1v80, 38.6006 ns into 103.462 fF, the between point of signoff's arcs item that
    signoff 1.6c gave as 105.5 ps on the earlier sf base grid, whose cell around it is kept here. The bilinear value
    of the cell's four entries there must lie within the 5 % or 2 ps bound of the same deck at a 1 ps maximum step by
    Gear's method, and the entries too."""
    corner, cell = corners.parse("sf_025C_1v80"), cells.cell("mv_nand4")
    group = cell.groups[3]
    slew, load = 38.6006, 0.103462
    slews, loads = (37.8513, 39.3498), (0.101122, 0.105802)
    around = [{**point, "levels": dict(group.sides[0])} for point in _points(slews, loads, (True,))]
    inside = [{**point, "levels": dict(group.sides[0])} for point in _points((slew,), (load,), (True,))]
    (_, entries), = characterize.timing_decks(kit, cell, group, corner, around, "between_entries")
    (_, point), = characterize.timing_decks(kit, cell, group, corner, inside, "between_point")
    references = [_reference(entries), _reference(point)]
    results, failed = spice.Runner(tmp_path, jobs=2, progress=False).run([entries, point, *references])
    assert not failed
    table = np.array([row["delay"] for row in results[entries.name]]).reshape(2, 2)
    interpolated = grid.bilinear(slews, loads, table, slew, load)
    wanted = results[references[1].name][0]["delay"]
    for found, reference in zip(results[entries.name], results[references[0].name], strict=True):
        assert abs(found["delay"] - reference["delay"]) <= grid.bound(reference["delay"] / 1e-9) * 1e-9
    print(f"bilinear {interpolated / 1e-12:.2f} ps, 1 ps step {wanted / 1e-12:.2f} ps")
    assert abs(interpolated - wanted) <= grid.bound(wanted / 1e-9) * 1e-9


# --- Ramp corners ---

def test_first_point_of_a_block_on_its_own_ramp(kit, tmp_path):
    """mv_nand4 C at 1.5 ns stopped on 'timestep too small' at the first ramp corner while the ramp times came from
    a ten-digit swing, 3e-20 s off the corner's own time; the full ramp times are now listed per point."""
    cell = cells.cell("mv_nand4")
    group = cell.groups[2]
    points = [{"state": 0, "levels": dict(group.sides[0]), "rising": True, "slew": 1.5, "load": load}
              for load in (0.000688537, 0.0005, 0.001)]
    (_, deck), = characterize.timing_decks(kit, cell, group, FAST, points, "corner")
    output = _ngspice(tmp_path, deck)
    assert "Timestep too small" not in output and "error" not in output.lower()
    assert len(re.findall(r"^delay = ", output, re.M)) == 3


# --- Capacitance window and standing current ---

def _capacitance_deck(kit, name="mv_inv_wp1", pin="A", load=0.01):
    """Both edges of one pin at the tt base, with the output loaded well past the grid's first load."""
    cell = cells.cell(name)
    group = next(group for group in cell.groups if group.related == pin)
    points = [{"state": 0, "levels": dict(group.sides[0]), "rising": rising, "slew": 0.01, "load": load} for rising in (True, False)]
    return characterize.decks(kit, cell, group, FAST, points, "capacitance.sp.j2", "capacitance", characterize.CAPACITANCE_VALUES)[0][1]


@pytest.fixture(scope="module")
def capacitance_settled(kit, tmp_path_factory):
    """Delay plus output slew of the first (rising) point, from a deck whose first window is long enough."""
    with pytest.MonkeyPatch.context() as patch:
        patch.setitem(characterize.WINDOW_GUESS, False, 2e-9)
        output = _ngspice(tmp_path_factory.mktemp("capacitance"), _capacitance_deck(kit))
    assert "mivolt wider window" not in output
    return abs(_measured(output, "delay")) + _measured(output, "transition"), _measured(output, "charge")


@pytest.mark.parametrize("share, again", [(0.99, True), (1.01, False)])
def test_capacitance_window_just_past_five_delays_runs_again(kit, tmp_path, monkeypatch, capacitance_settled, share, again):
    """A window after the ramp of just under five measured delays plus slews runs again at the measured ones."""
    total, charge = capacitance_settled
    monkeypatch.setitem(characterize.WINDOW_GUESS, False, total * share)
    output = _ngspice(tmp_path, _capacitance_deck(kit))
    assert ("mivolt wider window 1" in output) == again
    assert _measured(output, "charge") == pytest.approx(charge, rel=1e-3)


def test_short_capacitance_window_gives_the_long_window_charge(kit, tmp_path, monkeypatch, capacitance_settled):
    """10 fF on Y and a window that ends soon after the output's last threshold, which once took 14.7 % off."""
    total, charge = capacitance_settled
    monkeypatch.setitem(characterize.WINDOW_GUESS, False, 0.3 * total)
    output = _ngspice(tmp_path, _capacitance_deck(kit))
    assert "mivolt wider window 1" in output
    assert _measured(output, "charge") == pytest.approx(charge, rel=1e-3)


def test_standing_current_is_the_held_state(kit, tmp_path):
    """The gate of mv_nand4 B draws no current in either held state, though its stack still creeps at the window end."""
    output = _ngspice(tmp_path, _capacitance_deck(kit, "mv_nand4", "B", 0.0005))
    standing = [float(value) for value in re.findall(r"^standing = (\S+)$", output, re.M)]
    assert len(standing) == 2 and all(abs(value) < 1e-15 for value in standing)


# --- Blocks ---

def test_block_just_past_its_size(kit, monkeypatch):
    cell = cells.cell("mv_inv_wp1")
    loads = tuple(float(f"{0.0005 * 1.2 ** index:.6g}") for index in range(24))
    for rows, decks in ((characterize.BLOCK // 24, 1), (characterize.BLOCK // 24 + 1, 2)):
        slews = tuple(float(f"{0.01 * 1.1 ** index:.6g}") for index in range(rows))
        planned = characterize.timing_decks(kit, cell, cell.groups[0], FAST, _points(slews, loads, (True,)))
        assert [len(points) for points, _ in planned] == ([rows * 24] if decks == 1 else [characterize.BLOCK, 24])


def test_longest_list_fits_ngspice(kit, tmp_path):
    """ngspice refuses a compose of about a thousand words, so a full block is composed once."""
    cell = cells.cell("mv_inv_wp1")
    slews = tuple(float(f"{0.01 * 1.05 ** index:.6g}") for index in range(characterize.BLOCK // 2))
    (_, deck), = characterize.timing_decks(kit, cell, cell.groups[0], FAST, _points(slews, (0.0005, 0.001), (True,)))
    lists = re.search(r"^compose ramps values\n.*?(?=^set total)", deck.text, re.M | re.S)[0]
    text = f"* longest list\nr1 a 0 1\nv1 a 0 1\n.control\n{lists}quit\n.endc\n.end\n"
    output = _ngspice(tmp_path, dataclasses.replace(deck, text=text))
    assert "too many" not in output and "error" not in output.lower()


@pytest.mark.parametrize("points, expected", [
    (_points((0.01, 0.02), (0.5, 1.0), (True,)), [2, 0, 1, 0]),
    (_points((0.01,), (0.5, 1.0, 2.0), (True,)), [2, 0, 0]),
])
def test_row_starts(points, expected):
    assert characterize._starts(points) == expected


def test_blocks_keep_edges_apart():
    found = characterize.blocks(_points((0.01, 0.02), (0.5, 1.0)))
    assert [[point["rising"] for point in block] for block in found] == [[True] * 4, [False] * 4]
    assert np.all([len(block) for block in found])


# --- First engine of the benchmark ---

@pytest.fixture(scope="module")
def engines(kit, tmp_path_factory):
    """(first deck, its rows, current decks, their rows, failed decks) of one group on a small grid.

    The loads rise over a hundredfold within a row. A row start flagged in the wrong place then gives the last
    load the window of a small one, which the three doublings do not cover.
    """
    from mivolt import bench

    cell = cells.cell("mv_inv_wp1")
    group = cell.groups[0]
    small = grid.Grid((0.0531329, 0.122474), (0.0005, 0.00133517, 0.181284))
    first = bench.first_deck(kit, cell, group, FAST, small)
    current = [deck for _, deck in characterize.timing_decks(kit, cell, group, FAST, characterize.timing_points(group, small))]
    folder = tmp_path_factory.mktemp("engines")
    old, old_failed = spice.Runner(folder / "first", jobs=1, progress=False, environment={}).run([first])
    new, new_failed = spice.Runner(folder / "current", jobs=1, progress=False).run(current)
    return first, old, current, new, old_failed | new_failed


def test_first_engine_agrees_with_the_current_one(engines):
    """The benchmark's first-engine deck, a second simulation of the same points, within 1 % or 0.5 ps."""
    from mivolt import bench

    first, old, current, new, failed = engines
    assert not failed
    (deck,) = current
    assert deck.points == first.points and len(first.points) == 12
    bench.compare([first], old, current, new)


def _agreement(engines, number, name, value, agrees):
    """The comparison with one current value of a point set, which must pass or fail as given."""
    from mivolt import bench

    first, old, (deck,), new, _ = engines
    moved = [dict(row) for row in new[deck.name]]
    moved[number - 1][name] = value
    if agrees:
        bench.compare([first], old, [deck], {deck.name: moved})
    else:
        with pytest.raises(bench.BenchError, match=rf"deck {re.escape(first.name)}, {re.escape(first.point_text(number))}: "
                                                   rf"{name} .* past 1 % or 0.5 ps"):
            bench.compare([first], old, [deck], {deck.name: moved})


@pytest.mark.parametrize("name", ["delay", "transition"])
@pytest.mark.parametrize("share, agrees", [(1.0099, True), (0.9901, True), (1.0101, False), (0.9899, False)])
def test_engines_just_past_the_share(engines, name, share, agrees):
    # point 3 at 0.181284 pF, where 1 % is well over the floor
    first, old, *_ = engines
    wanted = old[first.name][2][name]
    assert 0.0099 * wanted > 0.5e-12
    _agreement(engines, 3, name, wanted * share, agrees)


@pytest.mark.parametrize("name", ["delay", "transition"])
@pytest.mark.parametrize("offset, agrees", [(0.49e-12, True), (-0.49e-12, True), (0.51e-12, False), (-0.51e-12, False)])
def test_engines_just_past_the_floor(engines, name, offset, agrees):
    # point 1 at 0.5 fF, where 1 % is under the floor
    first, old, *_ = engines
    wanted = old[first.name][0][name]
    assert 0.0101 * wanted < 0.49e-12
    _agreement(engines, 1, name, wanted + offset, agrees)


def test_point_missing_from_the_current_engine_fails(engines):
    from mivolt import bench

    first, old, (deck,), new, _ = engines
    short = dataclasses.replace(deck, points=deck.points[:-1])
    with pytest.raises(bench.BenchError, match=r"point 12 \(A fall, slew 0.122474 ns, load 0.181284 pF\): "
                                               "the current engine has no result"):
        bench.compare([first], old, [short], {deck.name: new[deck.name][:-1]})
