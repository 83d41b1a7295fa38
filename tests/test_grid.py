# ----------------------------------------------------------------------------
# test_grid.py
# Index grids, bilinear lookup and midpoint refinement
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from mivolt import grid
from mivolt.grid import Grid, GridError

CASES = grid.ROOT / "tests" / "cases"

# --- Bilinear lookup ---

SLEWS = (1.0, 2.0, 4.0)
LOADS = (10.0, 20.0, 50.0)
TABLE = [[1.0, 2.0, 4.0],
         [3.0, 7.0, 8.0],
         [5.0, 6.0, 13.0]]


def test_bilinear_last_interval_off_grid():
    # slew 2.5 is a quarter into 2..4, load 26 a fifth into 20..50: 7.2 and 7.4, then 7.25
    assert grid.bilinear(SLEWS, LOADS, TABLE, 2.5, 26.0) == pytest.approx(7.25)


def test_bilinear_first_interval_off_grid():
    # slew 1.5 halfway, load 12 a fifth: rows give 1.2 and 3.8, then 2.5
    assert grid.bilinear(SLEWS, LOADS, TABLE, 1.5, 12.0) == pytest.approx(2.5)


def test_bilinear_axes_not_exchanged():
    swapped = np.array(TABLE).T
    assert grid.bilinear(SLEWS, LOADS, swapped, 2.5, 26.0) != pytest.approx(7.25)


def test_bilinear_grid_point_and_far_corner():
    assert grid.bilinear(SLEWS, LOADS, TABLE, 2.0, 20.0) == 7.0
    assert grid.bilinear(SLEWS, LOADS, TABLE, 4.0, 50.0) == 13.0


def test_bilinear_refuses_outside_and_misfit():
    with pytest.raises(GridError, match="outside"):
        grid.bilinear(SLEWS, LOADS, TABLE, 4.5, 20.0)
    with pytest.raises(GridError, match="shape"):
        grid.bilinear(SLEWS, LOADS, np.ones((2, 3)), 2.0, 20.0)


# --- Bound ---

def test_excess_just_past_the_share():
    assert grid.excess(1.0, 1.0501) > 1.0
    assert grid.excess(1.0, 1.0499) < 1.0


def test_excess_just_past_the_floor():
    # 10 ps: the 2 ps floor binds, not 5 %
    assert grid.excess(0.010, 0.01201) > 1.0
    assert grid.excess(0.010, 0.01199) < 1.0


# --- Midpoints ---

def _dense_table(coarse, function):
    fine = grid.dense(coarse)
    return np.array([[function(slew, load) for load in fine.loads] for slew in fine.slews])


def test_dense_adds_every_midpoint():
    fine = grid.dense(Grid(SLEWS, LOADS))
    assert fine.slews == (1.0, 1.5, 2.0, 3.0, 4.0)
    assert fine.loads == (10.0, 15.0, 20.0, 35.0, 50.0)


def test_bilinear_surface_has_no_excess():
    coarse = Grid(SLEWS, LOADS)
    table = _dense_table(coarse, lambda slew, load: 0.3 + 0.1 * slew + 0.02 * load + 0.004 * slew * load)
    slews, loads = grid.worst_intervals(coarse, [table])
    assert max(slews.values()) < 1e-9 and max(loads.values()) < 1e-9


@pytest.mark.parametrize("first, second", [(0.2, 0.1), (0.1, 0.2)])
def test_worst_slew_interval_in_both_orders(first, second):
    coarse = Grid(SLEWS, LOADS)
    table = _dense_table(coarse, lambda slew, load: 1.0)
    table[1, 0] += first
    table[3, 0] += second
    slews, loads = grid.worst_intervals(coarse, [table])
    assert slews[0] == pytest.approx(first / (0.05 * (1 + first)))
    assert slews[1] == pytest.approx(second / (0.05 * (1 + second)))
    assert max(loads.values()) == 0


@pytest.mark.parametrize("first, second", [(0.2, 0.1), (0.1, 0.2)])
def test_worst_over_tables_in_both_orders(first, second):
    coarse = Grid(SLEWS, LOADS)
    tables = [_dense_table(coarse, lambda slew, load: 1.0) for _ in range(2)]
    tables[0][0, 1] += first
    tables[1][0, 1] += second
    _, loads = grid.worst_intervals(coarse, tables)
    assert loads[0] == pytest.approx(max(first, second) / (0.05 * (1 + max(first, second))))


def test_centre_miss_goes_to_the_nearer_axis():
    coarse = Grid(SLEWS, LOADS)
    table = _dense_table(coarse, lambda slew, load: 1.0)
    table[1, 1] += 0.04
    table[1, 0] += 0.02
    slews, loads = grid.worst_intervals(coarse, [table])
    # centre 0.04 over 1.04 against edges 0.02 over 1.02 across and none down
    assert slews[0] == pytest.approx(0.04 / 0.052) and loads[0] == 0


@pytest.mark.parametrize("worst, taken", [({0: 0.9, 1: 0.7, 2: 0.2}, 0), ({0: 0.7, 1: 0.9, 2: 0.2}, 1)])
def test_split_takes_the_worst_at_the_cap(worst, taken):
    axis = (1.0, 2.0, 4.0, 8.0)
    split, left = grid.split(axis, worst, limit=5)
    assert len(split) == 5
    assert (axis[taken] + axis[taken + 1]) / 2 in split
    assert left == [1 - taken]


def test_split_leaves_passing_intervals():
    axis = (1.0, 2.0, 4.0)
    assert grid.split(axis, {0: 0.5, 1: 0.49}) == (axis, [])
    assert grid.split(axis, {0: 0.51, 1: 0.49}) == ((1.0, 1.5, 2.0, 4.0), [])


# --- Grid files ---

def test_grid_refuses_bad_axes():
    with pytest.raises(GridError, match="rise strictly"):
        Grid((0.1, 0.1), (1.0, 2.0))
    with pytest.raises(GridError, match="two points"):
        Grid((0.1,), (1.0, 2.0))
    with pytest.raises(GridError, match="six significant"):
        Grid((0.1, 0.1234567), (1.0, 2.0))


def test_grid_file_round_trip(tmp_path):
    grids = {"A_negative": Grid((0.01, 0.0230506, 3.45678), (0.0005, 0.181284))}
    grid.write(tmp_path / "tt" / "cell.toml", "tt", grids, ["a note"])
    assert grid.load("tt", "cell", tmp_path) == grids
    assert (tmp_path / "tt" / "cell.toml").read_text().startswith("# Generated by python -m mivolt grid tt")


def test_grid_file_missing_and_garbled(tmp_path):
    with pytest.raises(GridError, match="missing"):
        grid.load("tt", "mv_inv_wp1", tmp_path)
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "mv_inv_wp1.toml").write_text((CASES / "garbled_grid.toml").read_text())
    with pytest.raises(GridError, match="garbled_grid|mv_inv_wp1.toml"):
        grid.load("tt", "mv_inv_wp1", tmp_path)
    (tmp_path / "tt" / "mv_inv_wp1.toml").write_text((CASES / "grid_without_loads.toml").read_text())
    with pytest.raises(GridError, match="slews and loads"):
        grid.load("tt", "mv_inv_wp1", tmp_path)


# --- Slew reach ---

@pytest.mark.parametrize("order", [0, 1])
def test_reach_takes_the_slowest_cell_in_both_orders(order):
    strong = ("mv_inv_wp3 A_negative {name}", {"rise_transition": np.array([[4.1]]), "fall_transition": np.array([[3.9]])})
    weak = ("mv_inv_wp1 A_negative {name}", {"rise_transition": np.array([[12.5]]), "fall_transition": np.array([[3.8]])})
    found = [strong, weak] if order else [weak, strong]
    assert grid.greatest(found) == (12.5, "mv_inv_wp1 A_negative rise_transition")


def test_reach_of_nothing_fails():
    with pytest.raises(GridError):
        grid.greatest([])


# --- Corner reach ---

AXIS = (0.01, 0.1, 1.0, 3.0, 9.0)


def _column(*values):
    return [(value, f"at {index}") for index, value in enumerate(values)]


def test_reach_just_held_and_just_missed():
    assert grid.reach(AXIS, _column(2.0, 2.5, 3.0, 3.0, 3.0)) == 3
    assert grid.reach(AXIS, _column(2.0, 2.5, 3.0001, 3.0, 3.0)) == 4


@pytest.mark.parametrize("column, expected", [
    ((2.0, 2.4, 3.5, 1.0, 1.0), 4),   # the largest comes early and still binds later
    ((1.0, 1.0, 2.0, 3.5, 2.0), 4),   # the largest comes late
])
def test_reach_keeps_the_largest_so_far_in_both_orders(column, expected):
    assert grid.reach(AXIS, _column(*column)) == expected


def test_reach_none_when_the_axis_is_short():
    assert grid.reach(AXIS, _column(2.0, 2.0, 2.0, 5.0, 9.5)) is None


def test_cut_keeps_the_prefix():
    coarse = Grid(AXIS, LOADS)
    assert grid.cut(coarse, 3.0) == Grid(AXIS[:4], LOADS)
    with pytest.raises(GridError, match="not a slew"):
        grid.cut(coarse, 2.9)


def test_reach_file(tmp_path):
    from mivolt import cells, corners

    corner, chosen = corners.parse("tt_n40C_1v10"), cells.chosen()
    with pytest.raises(GridError, match="missing"):
        grid.load_reach(corner, chosen, tmp_path)
    grid.write_reach(grid.reach_path("tt", tmp_path), "tt", {corner: 18.3712}, [cell.name for cell in chosen])
    assert grid.load_reach(corner, chosen, tmp_path) == 18.3712
    with pytest.raises(GridError, match="tt_125C_1v60"):
        grid.load_reach(corners.parse("tt_125C_1v60"), chosen, tmp_path)
    grid.write_reach(grid.reach_path("tt", tmp_path), "tt", {corner: 18.3712}, ["mv_inv_wp1"])
    with pytest.raises(GridError, match="without mv_inv_wp3"):
        grid.load_reach(corner, chosen, tmp_path)
    grid.reach_path("tt", tmp_path).write_text("[reach\\n")
    with pytest.raises(GridError, match="reach.toml"):
        grid.load_reach(corner, chosen, tmp_path)


def test_cells_past_the_bound_left_out(tmp_path):
    from mivolt import cells, corners

    corner, chosen = corners.parse("tt_125C_1v10"), cells.chosen()
    misses = {("mv_inv_wp1", corner): 1.0, ("mv_inv_wp3", corner): 1.001}
    grid.write_reach(grid.reach_path("tt", tmp_path), "tt", {corner: 5.71377}, [cell.name for cell in chosen], misses)
    assert grid.misses(corner, chosen, tmp_path) == {"mv_inv_wp3": 1.001}
    misses = {("mv_inv_wp1", corner): 1.001, ("mv_inv_wp3", corner): 1.0}
    grid.write_reach(grid.reach_path("tt", tmp_path), "tt", {corner: 5.71377}, [cell.name for cell in chosen], misses)
    assert grid.misses(corner, chosen, tmp_path) == {"mv_inv_wp1": 1.001}
    grid.write_reach(grid.reach_path("tt", tmp_path), "tt", {corner: 5.71377}, [cell.name for cell in chosen], {})
    with pytest.raises(GridError, match="no midpoint error"):
        grid.misses(corner, chosen, tmp_path)
