# ----------------------------------------------------------------------------
# test_tristate_bench.py
# Tri-state bench against its second simulations
# ----------------------------------------------------------------------------

import dataclasses
import re
from pathlib import Path

import numpy as np
import pytest

from mivolt import cells, characterize, corners, liberty, spice, tristate, twins
from mivolt.cli import main
from mivolt.grid import Grid
from mivolt.kit import Kit
from mivolt.tristate import TristateError

CASES    = Path(__file__).parent / "cases"
BASE     = corners.parse("tt_025C_1v80")
SLOW     = 0.122474
SMALL    = Grid((0.0531329, SLOW), (0.00356533, 0.00952062))
MADE_UP  = Grid((0.0531329, SLOW, 0.3), (0.0005, 0.005))
EBUFN    = cells.cell("mv_ebufn")
BUILT    = dataclasses.replace(EBUFN, groups=EBUFN.groups + (cells.DISABLE,))    # once the disable part is built
INVERTER = cells.cell("mv_inv_wp1")
DISABLE  = "TE_B_disable_positive"
RISES    = (0.021, 0.034, 0.062)
CURRENT  = 10e-6
FALLS    = (0.045, 0.058, 0.091)


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(autouse=True)
def environment(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "signoff"))
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)


def _runner(folder):
    return spice.Runner(folder, jobs=1, progress=False)


def _bound(value):
    return max(0.05 * value, 0.002)


# --- Made-up libraries --------------------------------------------------------------

def _made_up(cell, disable=None):
    """Tables of every group of a cell on MADE_UP; disable sets the disable group's (cell_rise, cell_fall)."""
    shape = (len(MADE_UP.slews), len(MADE_UP.loads))
    timing = {}
    for group in cell.groups:
        tables = {name: np.linspace(0.01, 0.06, shape[0] * shape[1]).reshape(shape) for name in liberty.TABLES}
        if group.key == DISABLE:
            rise, fall = disable or (RISES, FALLS)
            tables["cell_rise"] = np.repeat(np.asarray(rise)[:, None], shape[1], axis=1)
            tables["cell_fall"] = np.repeat(np.asarray(fall)[:, None], shape[1], axis=1)
        timing[group.key] = tables
    return timing


def _ebufn_entry(changing=False, left=(), cell=BUILT):
    timing = _made_up(cell)
    if changing:
        timing[DISABLE]["cell_fall"][1, 1] += 0.004
    capacitance = {"A": (0.0013, 0.0014), "TE_B": (0.0034, 0.0035), "Z": (0.0031, 0.0033)}
    return characterize.CellTables(cell, timing, capacitance, {group.key: MADE_UP for group in cell.groups},
                                   left={key: 1.5 for key in left})


def _inverter_entry():
    return characterize.CellTables(INVERTER, _made_up(INVERTER), {"A": (0.0017, 0.0018)},
                                   {group.key: MADE_UP for group in INVERTER.groups})


def _library(kit, folder, *entries):
    return liberty.write(folder / "made_up.lib", liberty.render(kit, "cells", BASE, list(entries), "test"))


# --- Reading the library -------------------------------------------------------------

def test_read_figures_gives_the_written_values(kit, tmp_path):
    figures = tristate.read_figures(_library(kit, tmp_path, _inverter_entry(), _ebufn_entry()), "mv_ebufn")
    assert figures.rise_capacitance == pytest.approx(0.0031)
    assert figures.fall_capacitance == pytest.approx(0.0033)
    assert figures.slews == pytest.approx(MADE_UP.slews)
    assert figures.cell_rise == pytest.approx(RISES)
    assert figures.cell_fall == pytest.approx(FALLS)


def test_read_figures_missing_file_refused(tmp_path):
    path = tmp_path / "absent.lib"
    with pytest.raises(TristateError, match=re.escape(f"no library {path}")):
        tristate.read_figures(path, "mv_ebufn")


def test_read_figures_garbled_file_refused():
    with pytest.raises(TristateError, match=r"not_a_library\.lib cannot be read"):
        tristate.read_figures(CASES / "not_a_library.lib", "mv_ebufn")


def test_read_figures_undecodable_file_refused(tmp_path):
    path = tmp_path / "utf16.lib"
    path.write_bytes(b"\xff\xfelibrary")
    with pytest.raises(TristateError, match=r"utf16\.lib cannot be read"):
        tristate.read_figures(path, "mv_ebufn")


def test_read_figures_library_without_the_cell_refused(kit, tmp_path):
    path = _library(kit, tmp_path, _inverter_entry())
    with pytest.raises(TristateError, match=re.escape(f"{path} has no cell mv_ebufn")):
        tristate.read_figures(path, "mv_ebufn")


def test_read_figures_cell_without_three_state_pin_refused(kit, tmp_path):
    path = _library(kit, tmp_path, _inverter_entry(), _ebufn_entry())
    with pytest.raises(TristateError, match=re.escape(f"mv_inv_wp1 in {path} has no three-state pin")):
        tristate.read_figures(path, "mv_inv_wp1")


def test_read_figures_disable_row_changing_with_load_refused(kit, tmp_path):
    path = _library(kit, tmp_path, _ebufn_entry(changing=True))
    with pytest.raises(TristateError, match=re.escape(f"mv_ebufn pin Z in {path}: the disable cell_fall changes with load")):
        tristate.read_figures(path, "mv_ebufn")


def test_read_figures_without_disable_group_refused(kit, tmp_path):
    path = _library(kit, tmp_path, _ebufn_entry(left=(DISABLE,)))
    with pytest.raises(TristateError, match=re.escape(f"mv_ebufn pin Z in {path}: 0 three_state_disable groups")):
        tristate.read_figures(path, "mv_ebufn")


def test_read_figures_before_the_part_is_built(kit, tmp_path):
    """Without the disable part the Z capacitance is read, and a written disable group is refused."""
    plain = _library(kit, tmp_path, _ebufn_entry(cell=EBUFN))
    figures = tristate.read_figures(plain, "mv_ebufn", disable=False)
    assert (figures.rise_capacitance, figures.fall_capacitance) == pytest.approx((0.0031, 0.0033))
    assert figures.slews == figures.cell_rise == figures.cell_fall == ()
    written = liberty.write(tmp_path / "written.lib", liberty.render(kit, "cells", BASE, [_ebufn_entry()], "test"))
    with pytest.raises(TristateError, match=re.escape(f"mv_ebufn pin Z in {written}: a three_state_disable group is written")):
        tristate.read_figures(written, "mv_ebufn", disable=False)


def test_cell_table_holds_no_disable_group_while_the_study_misses():
    assert not cells.disable_built()
    assert [group.timing_type for group in EBUFN.groups] == ["combinational", "three_state_enable"]


# --- Comparison --------------------------------------------------------------------

@pytest.mark.parametrize("share, inside", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_capacitance_error_at_the_bound(share, inside):
    error = tristate.capacitance_error((0.003 * share, 0.004), (0.003, 0.004))
    assert error == pytest.approx(abs(share - 1) * 100)
    assert (error < 10) is inside


@pytest.mark.parametrize("written, second", [((0.00309, 0.00404), (0.003, 0.004)),
                                             ((0.00404, 0.00309), (0.004, 0.003))])
def test_capacitance_error_takes_the_worst_edge(written, second):
    assert tristate.capacitance_error(written, second) == pytest.approx(3.0)


@pytest.mark.parametrize("written, expected", [(0.10495, 0.99), (0.10505, 1.01), (0.09505, 0.99), (0.09495, 1.01)])
def test_disable_excess_at_the_bound(written, expected):
    found = tristate.disable_excess({"cell_rise": written, "cell_fall": 0.06}, {"cell_rise": 0.1, "cell_fall": 0.06})
    assert found == pytest.approx(expected)


@pytest.mark.parametrize("written, expected", [(0.0119, 0.95), (0.0121, 1.05)])
def test_disable_excess_small_delay_takes_the_floor(written, expected):
    """At 10 ps the 2 ps floor is the bound, well above 5 %."""
    found = tristate.disable_excess({"cell_rise": 0.03, "cell_fall": written}, {"cell_rise": 0.03, "cell_fall": 0.010})
    assert found == pytest.approx(expected)


@pytest.mark.parametrize("rise, fall", [(0.102, 0.0624), (0.104, 0.0612)])
def test_disable_excess_takes_the_worst_edge(rise, fall):
    found = tristate.disable_excess({"cell_rise": rise, "cell_fall": fall}, {"cell_rise": 0.1, "cell_fall": 0.06})
    assert found == pytest.approx(0.8)


# --- Second simulation results ----------------------------------------------------------

def _charge_rows(*picofarads):
    """Charge deck rows whose time gives each capacitance at 10 uA and 1.8 V."""
    return [{"time": value * 1e-12 * 1.8 / CURRENT, "supply": 1.8, "temperature": 25.0} for value in picofarads]


@pytest.mark.parametrize("picofarads", [(0.001, 0.004, 0.003, 0.002), (0.003, 0.002, 0.001, 0.004)])
def test_charge_capacitance_greatest_per_edge(picofarads):
    rise, fall = tristate.charge_capacitance(_charge_rows(*picofarads), EBUFN, BASE, CURRENT)
    assert rise == pytest.approx(0.003)
    assert fall == pytest.approx(0.004)


def test_charge_capacitance_wrong_row_count_refused():
    with pytest.raises(TristateError, match="mv_ebufn at tt_025C_1v80: 3 charge results for 4 points"):
        tristate.charge_capacitance(_charge_rows(0.001, 0.004, 0.003), EBUFN, BASE, CURRENT)


def test_charge_capacitance_zero_time_refused():
    with pytest.raises(TristateError, match="a charge time of zero or less"):
        tristate.charge_capacitance(_charge_rows(0.001, 0.004, 0.0, 0.002), EBUFN, BASE, CURRENT)


def _release_rows(low_enabled=-3.2e-4):
    return [{"delay": 57e-12, "enabled": low_enabled, "supply": 1.8, "temperature": 25.0},
            {"delay": 28e-12, "enabled": 1.4e-4, "supply": 1.8, "temperature": 25.0}]


def test_release_delays_by_data_level():
    """A=0 releases a low Z (0 to Z, a rise) and A=1 a high one."""
    found = tristate.release_delays(_release_rows(), BUILT)
    assert sorted(found) == ["cell_fall", "cell_rise"]
    assert found["cell_rise"] == pytest.approx(0.057)
    assert found["cell_fall"] == pytest.approx(0.028)


def test_release_delays_without_enabled_current_refused():
    with pytest.raises(TristateError, match="mv_ebufn A=0: the enabled driver passes no current"):
        tristate.release_delays(_release_rows(low_enabled=0.0), BUILT)


# --- Sample slew -------------------------------------------------------------------

@pytest.mark.parametrize("slews, expected", [
    ((0.0531329, SLOW, 0.3),  SLOW),
    ((0.01, 0.1, 0.14, 0.5),  0.14),
    ((0.1, 0.144948),         0.1),
    ((0.144948, 0.1),         0.1),
])
def test_sample_slew(slews, expected):
    assert tristate.sample_slew(slews) == expected


# --- Bench in ngspice -----------------------------------------------------------------

@pytest.fixture(scope="module")
def libraries(kit, tmp_path_factory):
    """Real mv_ebufn libraries at tt_025C_1v80 on two slews and two loads, with and without the disable group."""
    folder = tmp_path_factory.mktemp("built")
    job = characterize.Job(BASE, (BUILT,), {BUILT.name: {group.key: SMALL for group in BUILT.groups}})
    tables, errors = characterize.characterize(kit, [job], _runner(folder / "build"))
    assert errors[BASE] == [], errors[BASE]
    entry = tables[BASE][BUILT.name]
    plain = dataclasses.replace(entry, cell=EBUFN, timing={key: value for key, value in entry.timing.items() if key != DISABLE})
    return {name: liberty.write(folder / f"mv_ebufn_{name}.lib", liberty.render(kit, "cells", BASE, [item], "test"))
            for name, item in (("built", entry), ("plain", plain))}


@pytest.fixture(scope="module")
def built(libraries):
    return libraries["built"]


def test_bench_before_the_part_is_built(kit, libraries, tmp_path):
    found = tristate.measure(kit, EBUFN, BASE, libraries["plain"], _runner(tmp_path / "build"))
    assert sorted(found) == ["charge_current_ua", "z_capacitance_error_pct", "z_capacitance_pf", "z_capacitance_second_pf"]
    assert found["z_capacitance_error_pct"] < 10


def test_bench_against_the_library(kit, built, tmp_path):
    runner = _runner(tmp_path / "build")
    found = tristate.measure(kit, EBUFN, BASE, built, runner, disable=True)
    print(found)
    assert found["disable_slew_ns"] == SLOW
    assert found["z_capacitance_error_pct"] < 10
    assert found["disable_excess"] < 1.0

    # the bench's own rows, from the runner's cache
    simulated = runner.simulated
    figures = tristate.read_figures(built, EBUFN.name)

    # 0.5 ns for the greater written capacitance over 1.8 V
    current = max(figures.rise_capacitance, figures.fall_capacitance) * 1e-12 * 1.8 / 0.5e-9
    assert found["charge_current_ua"] == pytest.approx(current / 1e-6)
    decks = [tristate.charge_deck(kit, EBUFN, BASE, current), tristate.release_deck(kit, EBUFN, BASE, SLOW)]
    results, failed = runner.run(decks)
    assert not failed and runner.simulated == simulated
    charge, release = (results[deck.name] for deck in decks)

    # charge recomputed: C = I t / V, the greatest of A=0 and A=1 per edge
    picofarads = [current * row["time"] / 1.8 / 1e-12 for row in charge]
    by_hand = (max(picofarads[0], picofarads[2]), max(picofarads[1], picofarads[3]))
    for written, second in zip((figures.rise_capacitance, figures.fall_capacitance), by_hand):
        assert abs(written - second) <= 0.1 * second, (written, second)
    assert found["z_capacitance_second_pf"] == pytest.approx(sum(by_hand) / 2)

    # rise and fall differ by less than the 10 % bound, so a swap shows in their order instead
    assert (figures.rise_capacitance > figures.fall_capacitance) == (by_hand[0] > by_hand[1])
    assert abs(by_hand[0] - by_hand[1]) > 0.03 * max(by_hand)

    # disable: A=0 against cell_rise, A=1 against cell_fall
    low, high = (row["delay"] * 1e9 for row in release)
    row = figures.slews.index(SLOW)
    assert (found["disable_rise_ns"], found["disable_fall_ns"]) == (figures.cell_rise[row], figures.cell_fall[row])
    assert abs(figures.cell_rise[row] - low) <= _bound(low), (figures.cell_rise[row], low)
    assert abs(figures.cell_fall[row] - high) <= _bound(high), (figures.cell_fall[row], high)

    # the edges differ by more than the bound, so an exchange would show
    assert abs(low - high) > max(_bound(low), _bound(high))


# --- Bench command ------------------------------------------------------------------

def _bench(arguments, capsys, bench="tristate"):
    code = main(["bench", bench, *arguments])
    shown = capsys.readouterr()
    assert code == 1 and shown.out == "", (code, shown.out)
    lines = shown.err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("error: "), shown.err
    return lines[0]


def test_bench_without_a_corner_fails(capsys):
    assert "SIGNOFF_CORNER" in _bench([], capsys)


def test_bench_missing_library_fails(tmp_path, capsys):
    path = tmp_path / "absent.lib"
    assert str(path) in _bench(["--corner", "tt_025C_1v80", "--library", str(path)], capsys)


# --- Kit capacitance ----------------------------------------------------------------

def test_kit_capacitance_of_the_twin(kit):
    assert tristate.kit_capacitance(kit, "ebufn_2", "tt_025C_1v80") == pytest.approx(0.002754)


def test_kit_disable_of_the_twin(kit):
    assert tristate.kit_disable(kit, "ebufn_2", "tt_025C_1v80", SLOW) == {"cell_rise": 0.0835093, "cell_fall": 0.0278589}
    with pytest.raises(TristateError, match="no row at 0.1 ns"):
        tristate.kit_disable(kit, "ebufn_2", "tt_025C_1v80", 0.1)


def test_kit_capacitance_without_three_state_pin_refused(kit):
    with pytest.raises(TristateError, match="inv_1 at tt_025C_1v80 has no three-state pin"):
        tristate.kit_capacitance(kit, "inv_1", "tt_025C_1v80")


@pytest.mark.parametrize("picofarads, refused", [(0.0, True), (-0.001, True), (0.003, False)])
def test_charge_current_from_the_written_capacitance(picofarads, refused):
    if refused:
        with pytest.raises(TristateError, match="cannot set a charging current"):
            tristate.charge_current(picofarads, BASE)
    else:
        assert tristate.charge_current(picofarads, BASE) == pytest.approx(0.003e-12 * 1.8 / 0.5e-9)


# --- Enable from the settled state ----------------------------------------------------

ENABLE_SLEWS = (0.1, 0.2, 0.5)
ENABLE_LOADS = (0.001, 0.003, 0.004)
ENABLE_DELAY = np.array([[1.0, 2.0, 4.0], [3.0, 5.0, 9.0], [6.0, 10.0, 17.0]]) * 0.01


def _enable_tables(scale=1.0):
    """Enable tables whose corners all differ; the fall tables are the rise ones scaled."""
    return {"cell_rise": (ENABLE_SLEWS, ENABLE_LOADS, ENABLE_DELAY),
            "rise_transition": (ENABLE_SLEWS, ENABLE_LOADS, 2 * ENABLE_DELAY + 0.001),
            "cell_fall": (ENABLE_SLEWS, ENABLE_LOADS, scale * ENABLE_DELAY),
            "fall_transition": (ENABLE_SLEWS, ENABLE_LOADS, scale * (2 * ENABLE_DELAY + 0.001))}


def _settled(delay, transition):
    return {"delay": delay * 1e-9, "transition": transition * 1e-9, "supply": 1.8, "temperature": 25.0}


@pytest.mark.parametrize("written, settled, expected", [
    ((0.100, 0.200), (0.1, 0.2), 0.0),
    ((0.105, 0.200), (0.1, 0.2), 1.0),          # on the 5 % bound
    ((0.10501, 0.200), (0.1, 0.2), 1.002),      # just past it
    ((0.100, 0.2101), (0.1, 0.2), 1.01),        # the transition past it
    ((0.0119, 0.200), (0.010, 0.2), 0.95),      # 1.9 ps on a 10 ps delay: the 2 ps floor
    ((0.01201, 0.200), (0.010, 0.2), 1.005),
])
def test_enable_excess_at_the_bound(written, settled, expected):
    share, _ = tristate.enable_excess(written, settled)
    assert share == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("written, quantity", [((0.110, 0.204), "delay"), ((0.104, 0.220), "transition")])
def test_enable_excess_takes_the_worse_quantity(written, quantity):
    assert tristate.enable_excess(written, (0.1, 0.2))[1] == quantity


def test_enable_figures_read_the_tables_off_the_grid():
    """At 0.275 ns and 3.25 fF, a quarter into the last interval of both axes, OpenSTA's bilinear value is
    (5 + 0.25 * 4) + 0.25 * ((10 + 0.25 * 7) - (5 + 0.25 * 4)) = 7.4375 in hundredths of a ns. The slews and loads
    have different ratios, so a table read with its axes swapped gives another value."""
    point = tristate.EnablePoint(1, 0.275, 0.00325)
    figures, where = tristate.enable_figures(_enable_tables(), [point], [_settled(0.074375, 2 * 0.074375 + 0.001)])
    assert figures["enable_excess"] == pytest.approx(0.0, abs=1e-9)
    assert figures["enable_written_ns"] == pytest.approx(0.074375)
    figures, where = tristate.enable_figures(_enable_tables(), [point], [_settled(0.074375, 0.140)])
    assert figures["enable_written_ns"] == pytest.approx(2 * 0.074375 + 0.001)
    assert figures["enable_excess"] == pytest.approx((2 * 0.074375 + 0.001 - 0.140) / (0.05 * 0.140))
    assert where.startswith("rise_transition at TE_B fall, A=1")


def test_enable_figures_scale_the_settled_transition_by_the_slew_derate():
    point = tristate.EnablePoint(1, 0.275, 0.00325)
    figures, _ = tristate.enable_figures(_enable_tables(), [point], [_settled(0.074375, 0.5 * (2 * 0.074375 + 0.001))],
                                         slew_derate=0.5)
    assert figures["enable_excess"] == pytest.approx(0.0, abs=1e-9)


def test_enable_figures_take_the_table_of_the_data_level():
    """A=0 reads the fall tables, here three times the rise ones."""
    point = tristate.EnablePoint(0, 0.275, 0.00325)
    figures, where = tristate.enable_figures(_enable_tables(3.0), [point],
                                             [_settled(3 * 0.074375, 3 * (2 * 0.074375 + 0.001))])
    assert figures["enable_excess"] == pytest.approx(0.0, abs=1e-9)
    assert where.startswith("cell_fall at TE_B fall, A=0")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_enable_figures_take_the_worst_point(order):
    points = [tristate.EnablePoint(1, 0.1, 0.004), tristate.EnablePoint(1, 0.5, 0.001)]
    rows = [_settled(0.0401, 0.081), _settled(0.06, 0.15)]    # 0.1 ps in, and the second 13 % off its transition
    chosen = [points[index] for index in order]
    figures, _ = tristate.enable_figures(_enable_tables(), chosen, [rows[index] for index in order])
    assert (figures["enable_slew_ns"], figures["enable_load_pf"]) == (0.5, 0.001)
    assert figures["enable_excess"] == pytest.approx(abs(0.121 - 0.15) / (0.05 * 0.15))


def test_enable_figures_wrong_row_count_refused():
    with pytest.raises(TristateError, match="1 settled enable results for 2 points"):
        tristate.enable_figures(_enable_tables(), [tristate.EnablePoint(1, 0.2, 0.002)] * 2, [_settled(0.05, 0.1)])


def test_enable_figures_point_outside_the_table_refused():
    with pytest.raises(TristateError, match="cell_rise at TE_B fall, A=1, slew 0.6 ns.*outside the table"):
        tristate.enable_figures(_enable_tables(), [tristate.EnablePoint(1, 0.6, 0.002)], [_settled(0.05, 0.1)])


@pytest.mark.parametrize("level, slew, load", [(2, 0.1, 0.001), (1, 0.0, 0.001), (0, 0.1, -0.001)])
def test_enable_point_refused(level, slew, load):
    with pytest.raises(TristateError, match="enable point"):
        tristate.EnablePoint(level, slew, load)


def test_read_enable_gives_the_written_tables(kit, tmp_path):
    tables = tristate.read_enable(_library(kit, tmp_path, _inverter_entry(), _ebufn_entry()), "mv_ebufn")
    written = _made_up(BUILT)["TE_B_enable_negative"]
    for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        slews, loads, values = tables[name]
        assert (slews, loads) == (MADE_UP.slews, MADE_UP.loads)
        assert np.allclose(values, written[name])


def test_read_enable_without_the_group_refused(kit, tmp_path):
    path = _library(kit, tmp_path, _ebufn_entry(left=("TE_B_enable_negative",)))
    with pytest.raises(TristateError, match="0 three_state_enable groups, one expected"):
        tristate.read_enable(path, "mv_ebufn")


def test_read_enable_garbled_or_missing_refused(tmp_path):
    with pytest.raises(TristateError, match="cannot be read"):
        tristate.read_enable(CASES / "garbled_library.lib", "mv_ebufn")
    with pytest.raises(TristateError, match="no library"):
        tristate.read_enable(tmp_path / "absent.lib", "mv_ebufn")


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("fall_transition (", "fall_slew (", 1), "holds 0 fall_transition tables"),
    (lambda text: text.replace('"0.0100000000, ', '"fast, ', 1), "not numbers"),
    (lambda text: text.replace('index_1 ("', 'index_1 ("0.0010000000, ', 1), "values for"),
])
def test_read_enable_garbled_tables_refused(kit, tmp_path, edit, message):
    path = _library(kit, tmp_path, _ebufn_entry())
    text = path.read_text()
    start = text.index("three_state_enable")
    path.write_text(text[:start] + edit(text[start:]))
    with pytest.raises(TristateError, match=message):
        tristate.read_enable(path, "mv_ebufn")


def test_read_enable_without_the_cell_refused(kit, tmp_path):
    with pytest.raises(TristateError, match="has no cell mv_ebufn"):
        tristate.read_enable(_library(kit, tmp_path, _inverter_entry()), "mv_ebufn")


def _enable_bench(arguments, capsys):
    return _bench(arguments, capsys, "enable")


def test_enable_bench_without_a_corner_fails(capsys):
    assert "SIGNOFF_CORNER" in _enable_bench(["--point", "tt_025C_1v80", "1", "0.1", "0.004"], capsys)


def test_enable_bench_without_a_point_of_its_corner_fails(capsys):
    error = _enable_bench(["--corner", "tt_025C_1v80", "--point", "ss_125C_1v40", "1", "3.6", "0.00344"], capsys)
    assert "no --point is given for tt_025C_1v80" in error


@pytest.mark.parametrize("point", [("tt_025C_1v80", "1", "fast", "0.004"), ("tt_025C_1v80", "high", "0.1", "0.004"),
                                   ("tt_025C_1v80", "3", "0.1", "0.004"), ("nokit_025C_1v80", "1", "0.1", "0.004")])
def test_enable_bench_garbled_point_fails(point, capsys):
    assert "error: " in _enable_bench(["--corner", "tt_025C_1v80", "--point", *point], capsys)


def test_enable_bench_missing_library_fails(tmp_path, capsys):
    path = tmp_path / "absent.lib"
    error = _enable_bench(["--corner", "tt_025C_1v80", "--library", str(path), "--point", "tt_025C_1v80", "1", "0.1",
                           "0.004"], capsys)
    assert str(path) in error


def test_enable_bench_against_the_library(kit, libraries, tmp_path, capsys):
    """Both data levels off the grid of a real library; the printed worst is the enable_figures of the deck's rows."""
    arguments = ["--corner", "tt_025C_1v80", "--library", str(libraries["plain"])]
    points = [("1", "0.09", "0.006"), ("0", "0.09", "0.006")]
    for level, slew, load in points:
        arguments += ["--point", "tt_025C_1v80", level, slew, load]
    assert main(["bench", "enable", *arguments]) == 0
    shown = capsys.readouterr()
    printed = dict(line.split(" = ") for line in shown.out.splitlines())
    chosen = [tristate.EnablePoint(int(level), float(slew), float(load)) for level, slew, load in points]
    deck = tristate.enable_deck(kit, EBUFN, BASE, chosen)
    results, failed = _runner(tmp_path / "signoff").run([deck])
    assert not failed
    figures, where = tristate.enable_figures(tristate.read_enable(libraries["plain"], "mv_ebufn"), chosen, results[deck.name])
    assert float(printed["enable_excess"]) == pytest.approx(figures["enable_excess"], rel=1e-5)
    assert shown.err.strip() == f"worst: {where}"
    assert figures["enable_excess"] < 1.0

    # A=1 rises and A=0 falls, and the two delays differ by more than the bound, so a swapped edge shows
    rise, fall = (row["delay"] / 1e-9 for row in results[deck.name])
    assert abs(rise - fall) > max(_bound(rise), _bound(fall))


def test_enable_deck_of_the_twin_against_its_timing_deck(kit, tmp_path, capsys):
    """ebufn_2 on the kit's subcircuit, both levels of A at one point: the bench's deck within 2 % or 1 ps of the
    library's timing deck."""
    twin = twins.twin(kit, "ebufn_2")
    group = next(group for group in twin.groups if group.timing_type == "three_state_enable")
    points = [{"state": level, "levels": {"A": level}, "rising": False, "slew": SLOW, "load": 0.0106732} for level in (0, 1)]
    (_, timing), = characterize.timing_decks(kit, twin, group, BASE, points)
    settled = tristate.enable_deck(kit, twin, BASE, [tristate.EnablePoint(level, SLOW, 0.0106732) for level in (0, 1)])
    results, failed = _runner(tmp_path / "build").run([timing, settled])
    assert not failed, failed
    for mine, second in zip(results[timing.name], results[settled.name], strict=True):
        for name in ("delay", "transition"):
            assert abs(mine[name] - second[name]) <= max(0.02 * abs(second[name]), 1e-12), (name, mine, second)


def test_enable_bench_of_the_twin_at_a_corner_the_kit_does_not_ship_fails(capsys):
    error = _enable_bench(["--set", "twins", "--corner", "tt_n40C_1v10", "--point", "tt_n40C_1v10", "1", "0.1", "0.004"],
                          capsys)
    assert "ships no" in error
