# ----------------------------------------------------------------------------
# test_grid.py
# Index grids, bilinear lookup and midpoint refinement
# ----------------------------------------------------------------------------

import re

import numpy as np
import pytest

from mivolt import cells, corners, grid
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


@pytest.mark.parametrize("near, charged", [("across", "slews"), ("down", "loads")])
def test_centre_miss_goes_to_the_axis_of_its_far_edge(near, charged):
    """The nearer edge is the one on the far side of the centre: slew interval 0 at load 1, or load interval 0 at slew 1."""
    coarse = Grid(SLEWS, LOADS)
    table = _dense_table(coarse, lambda slew, load: 1.0)
    table[1, 1] += 0.04
    table[1, 2] += 0.0204 if near == "across" else 0.0
    table[2, 1] += 0.0204 if near == "down" else 0.0
    table[0, 1] += 0.0101 if near == "across" else 0.0
    table[1, 0] += 0.0101 if near == "down" else 0.0
    found = dict(zip(("slews", "loads"), grid.worst_intervals(coarse, [table])))
    other = "loads" if charged == "slews" else "slews"
    # centre 0.04 over 1.04, far edge 0.0204 over 1.0204 (0.40), near edge of the other axis 0.0101 over 1.0101 (0.20)
    assert found[charged][0] == pytest.approx(0.04 / 0.052)
    assert found[other][0] == pytest.approx(0.0101 / (0.05 * 1.0101))


@pytest.mark.parametrize("worst, taken", [({0: 0.9, 1: 0.7, 2: 0.2}, 0), ({0: 0.7, 1: 0.9, 2: 0.2}, 1)])
def test_split_takes_the_worst_at_the_cap(worst, taken):
    axis = (1.0, 2.0, 4.0, 8.0)
    split, left = grid.split(axis, worst, limit=5)
    assert len(split) == 5
    assert (axis[taken] + axis[taken + 1]) / 2 in split
    assert left == [1 - taken]


@pytest.mark.parametrize("worst, above, below", [({0: 1.4, 1: 0.7, 2: 0.2}, 0, 1), ({0: 0.7, 1: 1.4, 2: 0.2}, 1, 0)])
def test_split_puts_the_miss_past_the_bound_first_in_both_orders(worst, above, below):
    axis = (1.0, 2.0, 4.0, 8.0)
    middle = lambda interval: (axis[interval] + axis[interval + 1]) / 2
    assert grid.split(axis, worst, limit=4) == (axis, [above, below])
    assert grid.split(axis, worst, limit=5) == (tuple(sorted(axis + (middle(above),))), [below])
    assert grid.split(axis, worst, limit=6) == (tuple(sorted(axis + (middle(above), middle(below)))), [])


@pytest.mark.parametrize("entries, errors, above, below", [
    ((0.01, 0.01, 1.0, 1.0, 1.0), (0.0025, 0.0, 0.040, 0.040), 0, [2, 3]),
    ((1.0, 1.0, 1.0, 0.01, 0.01), (0.040, 0.040, 0.0, 0.0025), 3, [0, 1]),
], ids=["past the bound first", "past the bound last"])
def test_interval_past_the_floor_split_before_larger_errors_below_the_share(entries, errors, above, below):
    """Two intervals 40 ps off on 1 ns delays (0.77 of the 5 % bound) look worse than one 2.5 ps off a 10 ps delay
    (1.25 of the 2 ps floor); with room for one point the small delay's interval still takes it."""
    coarse = Grid((1.0, 2.0, 4.0, 8.0, 16.0), (0.001, 0.002))
    rows = []
    for interval, error in enumerate(errors):
        rows += [entries[interval], (entries[interval] + entries[interval + 1]) / 2 + error]
    table = np.array([[value] * 3 for value in rows + [entries[-1]]])
    slews, _ = grid.worst_intervals(coarse, [table])
    assert slews[above] == pytest.approx(1.25, rel=1e-3)
    assert all(slews[interval] == pytest.approx(0.040 / 0.052, rel=1e-3) for interval in below)
    new, left = grid.split(coarse.slews, slews, limit=6)
    assert new == tuple(sorted(coarse.slews + ((coarse.slews[above] + coarse.slews[above + 1]) / 2,)))
    assert left == below


AXIS_24 = tuple(float(value) for value in range(1, 25))


@pytest.mark.parametrize("value, splits", [(0.99, False), (1.01, True)])
def test_split_past_24_points_only_past_the_bound(value, splits):
    new, left = grid.split(AXIS_24, {5: value, 9: 0.3}, limit=48, half_until=24)
    assert (6.5 in new) is splits
    assert left == ([] if splits else [5])


def test_split_below_24_points_takes_half_the_bound():
    new, _ = grid.split(AXIS_24[:20], {5: 0.6}, limit=48, half_until=24)
    assert 6.5 in new


def test_split_of_a_full_axis_adds_nothing():
    axis = tuple(float(value) for value in range(1, 49))
    assert grid.split(axis, {3: 4.0, 7: 0.9}, limit=48, half_until=24) == (axis, [3, 7])


def test_base_splits_half_the_bound_past_24_points():
    new, left = grid.split(AXIS_24 + (25.0, 26.0), {5: 0.6}, limit=48)
    assert 6.5 in new and left == []


@pytest.mark.parametrize("worst, taken", [({3: 1.2, 8: 1.5}, 8), ({3: 1.5, 8: 1.2}, 3)])
def test_split_past_24_points_takes_the_worst_first_in_both_orders(worst, taken):
    axis = tuple(float(value) for value in range(1, 48))
    new, left = grid.split(axis, worst, limit=48, half_until=24)
    assert new == tuple(sorted(axis + (taken + 1.5,)))
    assert left == [next(interval for interval in worst if interval != taken)]


def test_split_leaves_passing_intervals():
    axis = (1.0, 2.0, 4.0)
    assert grid.split(axis, {0: 0.5, 1: 0.49}) == (axis, [])
    assert grid.split(axis, {0: 0.51, 1: 0.49}) == ((1.0, 1.5, 2.0, 4.0), [])


# --- Corner files ---

TWO = cells.Cell("two", "inv_1", "inv_1", ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"), ("A", "B"), "Y", "(!(A&B))",
                 (cells.Group("A", "Y", "combinational", "negative_unate"), cells.Group("B", "Y", "combinational", "negative_unate")))


def _corner_grid(first=0.5, second=0.5):
    chosen = cells.chosen(["mv_inv_wp1", "mv_inv_wp3"])
    slews = {("mv_inv_wp1", "A_negative"): (0.01, 0.0230506, 3.45678), ("mv_inv_wp3", "A_negative"): (0.01, 0.0531329, 3.45678)}
    loads = {(cell.name, "A_negative"): (0.0005, 0.00133517, 0.181284) for cell in chosen}
    midpoint = {("mv_inv_wp1", "A_negative"): first, ("mv_inv_wp3", "A_negative"): second}
    return chosen, grid.CornerGrid(tuple(cell.name for cell in chosen), slews, loads, midpoint)


def _grid_file(folder, text):
    file = grid.path(corners.parse("tt_n40C_1v10"), folder)
    file.parent.mkdir(parents=True)
    file.write_text(text)
    return file


def test_grid_refuses_bad_axes():
    with pytest.raises(GridError, match="rise strictly"):
        Grid((0.1, 0.1), (1.0, 2.0))
    with pytest.raises(GridError, match="two points"):
        Grid((0.1,), (1.0, 2.0))
    with pytest.raises(GridError, match="six significant"):
        Grid((0.1, 0.1234567), (1.0, 2.0))


def test_corner_file_round_trip(tmp_path):
    corner = corners.parse("tt_n40C_1v10")
    chosen, written = _corner_grid(0.25, 1.5)
    grid.write(grid.path(corner, tmp_path), "tt", written, ["a note"])
    read = grid.load(corner, chosen, tmp_path)
    assert read == written
    assert read.grids(chosen)["mv_inv_wp1"]["A_negative"] == Grid((0.01, 0.0230506, 3.45678), (0.0005, 0.00133517, 0.181284))
    assert read.grids(chosen)["mv_inv_wp3"]["A_negative"] == Grid((0.01, 0.0531329, 3.45678), (0.0005, 0.00133517, 0.181284))
    assert grid.path(corner, tmp_path).read_text().startswith("# Generated by python -m mivolt grid tt")


def test_groups_of_one_cell_keep_their_own_slews(tmp_path):
    corner = corners.parse("tt_n40C_1v10")
    written = grid.CornerGrid(("two",), {("two", "A_negative"): (0.01, 0.1, 1.5), ("two", "B_negative"): (0.01, 0.75, 1.125, 1.5)},
                              {("two", "A_negative"): (0.001, 0.1), ("two", "B_negative"): (0.001, 0.01, 0.1)},
                              {("two", "A_negative"): 0.25, ("two", "B_negative"): 1.5})
    grid.write(grid.path(corner, tmp_path), "tt", written, [])
    text = grid.path(corner, tmp_path).read_text()
    assert "slews" not in text[:text.index("[two.")]
    assert grid.load(corner, [TWO], tmp_path) == written


def test_file_slew_axis_stands_for_groups_without_one(tmp_path):
    _grid_file(tmp_path, "cells = [\"two\"]\n"
                         "slews = [0.01, 0.1, 1.5]\n\n"
                         "[two.A_negative]\nloads = [0.001, 0.1]\nmidpoint = 0.5\n\n"
                         "[two.B_negative]\nloads = [0.001, 0.1]\nmidpoint = 0.5\n")
    read = grid.load(corners.parse("tt_n40C_1v10"), [TWO], tmp_path)
    assert read.slews == {("two", "A_negative"): (0.01, 0.1, 1.5), ("two", "B_negative"): (0.01, 0.1, 1.5)}


def test_group_slews_win_over_the_file_axis(tmp_path):
    _grid_file(tmp_path, "cells = [\"two\"]\n"
                         "slews = [0.01, 0.1, 1.5]\n\n"
                         "[two.A_negative]\nloads = [0.001, 0.1]\nmidpoint = 0.5\n\n"
                         "[two.B_negative]\nslews = [0.01, 1.5]\nloads = [0.001, 0.1]\nmidpoint = 0.5\n")
    read = grid.load(corners.parse("tt_n40C_1v10"), [TWO], tmp_path)
    assert read.slews == {("two", "A_negative"): (0.01, 0.1, 1.5), ("two", "B_negative"): (0.01, 1.5)}


@pytest.mark.parametrize("slews, message", [
    (None, r"\[two.B_negative\] needs slews, or the file a slew axis for every group"),
    ("[0.01, 1.5, 1.5]", r"\[two.B_negative\]: slews must rise strictly"),
    ("[0.01, 1.5, 0.1]", r"\[two.B_negative\]: slews must rise strictly"),
], ids=["none", "flat", "falling"])
def test_group_slews_missing_or_not_rising(tmp_path, slews, message):
    own = f"slews = {slews}\n" if slews else ""
    file = _grid_file(tmp_path, "cells = [\"two\"]\n\n"
                                "[two.A_negative]\nslews = [0.01, 1.5]\nloads = [0.001, 0.1]\nmidpoint = 0.5\n\n"
                                f"[two.B_negative]\n{own}loads = [0.001, 0.1]\nmidpoint = 0.5\n")
    with pytest.raises(GridError, match=f"^{re.escape(str(file))}: {message}"):
        grid.load(corners.parse("tt_n40C_1v10"), [TWO], tmp_path)


@pytest.mark.parametrize("case, message", [
    ("garbled_grid.toml", "tt_n40C_1v10.toml"),
    ("grid_without_loads.toml", r"\[mv_inv_wp1.A_negative\] needs loads and midpoint"),
    ("grid_text_midpoint.toml", "midpoint must be a number"),
])
def test_corner_file_garbled(tmp_path, case, message):
    corner = corners.parse("tt_n40C_1v10")
    chosen, _ = _corner_grid()
    file = grid.path(corner, tmp_path)
    file.parent.mkdir(parents=True)
    file.write_text((CASES / case).read_text())
    with pytest.raises(GridError, match=message):
        grid.load(corner, chosen, tmp_path)


def test_corner_file_missing_or_made_without_a_cell(tmp_path):
    corner = corners.parse("tt_n40C_1v10")
    chosen, written = _corner_grid()
    with pytest.raises(GridError, match="missing"):
        grid.load(corner, chosen, tmp_path)
    key = ("mv_inv_wp1", "A_negative")
    grid.write(grid.path(corner, tmp_path), "tt",
               grid.CornerGrid(("mv_inv_wp1",), {key: written.slews[key]}, {key: written.loads[key]}, {key: 0.5}), [])
    with pytest.raises(GridError, match="made without mv_inv_wp3"):
        grid.load(corner, chosen, tmp_path)


@pytest.mark.parametrize("first, second, expected", [
    (1.0, 1.001, {("mv_inv_wp3", "A_negative"): 1.001}),
    (1.001, 1.0, {("mv_inv_wp1", "A_negative"): 1.001}),
    (0.999, 1.0, {}),
])
def test_groups_past_the_bound_left_out(first, second, expected):
    chosen, written = _corner_grid(first, second)
    assert grid.misses(written, chosen) == expected


@pytest.mark.parametrize("order", [0, 1])
def test_union_holds_every_point_in_both_orders(order):
    _, first = _corner_grid()
    second = grid.CornerGrid(first.cells, {key: (0.01, 0.0531329, 1.5, 18.3712) for key in first.loads},
                             {key: (0.0005, 0.0254232, 0.181284) for key in first.loads}, first.midpoint)
    joined = grid.union([first, second] if order else [second, first])
    assert joined.slews == {("mv_inv_wp1", "A_negative"): (0.01, 0.0230506, 0.0531329, 1.5, 3.45678, 18.3712),
                            ("mv_inv_wp3", "A_negative"): (0.01, 0.0531329, 1.5, 3.45678, 18.3712)}
    assert joined.loads["mv_inv_wp3", "A_negative"] == (0.0005, 0.00133517, 0.0254232, 0.181284)


@pytest.mark.parametrize("order", [0, 1])
def test_union_joins_each_group_on_its_own_in_both_orders(order):
    a, b = ("two", "A_negative"), ("two", "B_negative")
    loads = {a: (0.001, 0.1), b: (0.001, 0.1)}
    first = grid.CornerGrid(("two",), {a: (0.01, 0.2, 1.5), b: (0.01, 0.7, 1.5)}, loads, {})
    second = grid.CornerGrid(("two",), {a: (0.01, 0.4, 1.5), b: (0.01, 0.9, 1.5)}, loads, {})
    joined = grid.union([first, second] if order else [second, first])
    assert joined.slews == {a: (0.01, 0.2, 0.4, 1.5), b: (0.01, 0.7, 0.9, 1.5)}
    assert joined.loads == loads


def test_union_refuses_other_groups():
    _, first = _corner_grid()
    other = grid.CornerGrid(("mv_inv_wp1",), {("mv_inv_wp1", "A_negative"): first.slews["mv_inv_wp1", "A_negative"]},
                            {("mv_inv_wp1", "A_negative"): (0.0005, 0.181284)}, {})
    with pytest.raises(GridError, match="different groups"):
        grid.union([first, other])
    with pytest.raises(GridError, match="no grid"):
        grid.union([])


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
KIT  = (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5)


class Outputs(grid.Results):
    """Output slews at the last load as a function of the input slew, for each corner, in place of ngspice."""

    def __init__(self, slopes):
        super().__init__()
        self.slopes = slopes
        self.asked = []

    def simulate(self, kit, runner, wanted, label):
        self.asked += [slew for _, _, _, grid_asked in wanted for slew in grid_asked.slews]

    def tables(self, kit, corner, cell, group, grid_asked):
        table = np.array([[self.slopes[corner.name](slew)] * len(grid_asked.loads) for slew in grid_asked.slews])
        return {"cell_rise": table, "rise_transition": table}


def _reach(slopes, start=(0.01, 0.1, 1.0)):
    chosen = cells.chosen(["mv_inv_wp1"])
    targets = [corners.parse(name) for name in slopes]
    found, notes = grid.reaches(None, chosen, targets, start, {"mv_inv_wp1": (0.001, 0.1)}, None, Outputs(slopes))
    return {corner.name: axis for corner, axis in found.items()}, {corner.name: note for corner, note in notes.items()}


def test_eighths_halve_as_refinement_does():
    assert grid.eighths(1.0, 10.0) == [2.125, 3.25, 4.375, 5.5, 6.625, 7.75, 8.875, 10.0]
    assert grid.eighths(1.5, 3.45759)[3] == grid.significant((1.5 + 3.45759) / 2)


def test_reach_at_the_first_eighth_that_holds_the_output_slew():
    # 4 ns of output slew: continued to 10 ns, then cut to the third eighth of 1 to 10 ns
    found, notes = _reach({"fs_125C_1v10": lambda slew: 4.0})
    assert found["fs_125C_1v10"] == (0.01, 0.1, 1.0, 4.375)
    assert notes["fs_125C_1v10"] == "reach 4.375 ns: largest output slew 4 ns (mv_inv_wp1 A_negative rise_transition)"


def test_reach_just_held_and_just_missed_at_an_eighth():
    assert _reach({"fs_125C_1v10": lambda slew: 4.375})[0]["fs_125C_1v10"][-1] == 4.375
    assert _reach({"fs_125C_1v10": lambda slew: 4.3751})[0]["fs_125C_1v10"][-1] == 5.5


def test_reach_moves_up_an_eighth_while_its_own_output_slew_grows_past_it():
    found, notes = _reach({"fs_125C_1v10": lambda slew: 4.0 if slew <= 1.0 else 4.5})
    assert found["fs_125C_1v10"] == (0.01, 0.1, 1.0, 5.5)
    assert "largest output slew 4.5 ns" in notes["fs_125C_1v10"]


def test_reach_keeps_the_kit_slews_below_their_last():
    found, _ = _reach({"ff_n40C_1v80": lambda slew: 0.5}, start=KIT)
    assert found["ff_n40C_1v80"] == KIT


def test_reach_of_a_table_with_no_output_slew_fails():
    class Silent(Outputs):
        def tables(self, kit, corner, cell, group, grid_asked):
            return {"cell_rise": super().tables(kit, corner, cell, group, grid_asked)["cell_rise"]}

    with pytest.raises(GridError, match="no table"):
        grid.reaches(None, cells.chosen(["mv_inv_wp1"]), [corners.parse("tt_n40C_1v10")], AXIS,
                     {"mv_inv_wp1": (0.001, 0.1)}, None, Silent({"tt_n40C_1v10": lambda slew: 1.0}))


@pytest.mark.parametrize("first, second", [(4.0, 7.0), (7.0, 4.0)])
def test_corners_share_their_slews_below_the_lower_reach_in_both_orders(first, second):
    found, _ = _reach({"fs_125C_1v10": lambda slew: first, "fs_025C_1v10": lambda slew: second})
    lower, higher = sorted(found.values(), key=lambda axis: axis[-1])
    assert lower[-1] == 4.375 and higher[-1] == 7.75
    assert higher[:len(lower) - 1] == lower[:-1]
    assert all(slew in grid.eighths(1.0, 10.0) for slew in (lower[-1], higher[-1]))


# --- Refinement at one corner ---

class Surface:
    """Rows of every point from a delay and slew surface for each cell, in place of ngspice."""

    def __init__(self, delay, others=None):
        self.delay = delay
        self.others = others or {}
        self.rounds = 0

    def simulate(self, kit, runner, wanted, label):
        self.rounds += 1

    def tables(self, kit, corner, cell, group, grid):
        delay = self.others.get(cell.name, self.delay)
        table = np.array([[delay(slew, load) for load in grid.loads] for slew in grid.slews])
        return {"cell_rise": table, "cell_fall": table * 0.5, "rise_transition": table, "fall_transition": table * 0.5}


def _refine(delay, limit):
    corner = corners.parse("tt_125C_1v10")
    chosen = cells.chosen(["mv_inv_wp1"])
    start = grid.CornerGrid(("mv_inv_wp1",), {("mv_inv_wp1", "A_negative"): (0.5, 1.0, 2.0, 4.0, 8.0)},
                            {("mv_inv_wp1", "A_negative"): (0.001, 0.01, 0.1)}, {})
    return grid.refine(None, chosen, {corner: start}, None, Surface(delay), limit)[0][corner]


def test_bilinear_surface_settles_at_once():
    found = _refine(lambda slew, load: 0.1 + 0.2 * slew + 3.0 * load + slew * load, limit=9)
    assert found.slews == {("mv_inv_wp1", "A_negative"): (0.5, 1.0, 2.0, 4.0, 8.0)}
    assert found.midpoint["mv_inv_wp1", "A_negative"] < 1e-9


def test_bend_gains_points_until_it_passes():
    # a 0.2 ns kink at 3 ns: splits of 2 to 4 ns bring it under half of the bound
    found = _refine(lambda slew, load: 1.0 + 0.2 * abs(slew - 3.0) + load, limit=9)
    slews = found.slews["mv_inv_wp1", "A_negative"]
    assert 3.0 in slews and len(slews) <= 9
    assert found.midpoint["mv_inv_wp1", "A_negative"] <= 0.5


def test_corner_that_misses_at_the_cap():
    # the same kink through zero, with room for one more slew only
    found = _refine(lambda slew, load: 0.2 * abs(slew - 3.1) - 0.1 + load, limit=6)
    assert len(found.slews["mv_inv_wp1", "A_negative"]) == 6
    assert found.midpoint["mv_inv_wp1", "A_negative"] > 1.0
    assert list(grid.misses(found, cells.chosen(["mv_inv_wp1"]))) == [("mv_inv_wp1", "A_negative")]


class OneGroup(grid.Results):
    """Tables of one group from its own delay surface, and of the others from a plane."""

    def __init__(self, special, delay):
        super().__init__()
        self.special, self.delay = special, delay

    def simulate(self, kit, runner, wanted, label):
        pass

    def tables(self, kit, corner, cell, group, grid_asked):
        delay = self.delay if group.key == self.special else lambda slew, load: 1.0 + load
        table = np.array([[delay(slew, load) for load in grid_asked.loads] for slew in grid_asked.slews])
        return {"cell_rise": table, "cell_fall": table, "rise_transition": table, "fall_transition": table}


def rough_group(special):
    """A ripple too fine for any axis."""
    return OneGroup(special, lambda slew, load: 1.0 + 0.2 * np.sin(997.0 * slew) + load)


def bump_group(special):
    """A rise of 0.2 ns in a tent over 1 to 2 ns."""
    return OneGroup(special, lambda slew, load: 1.0 + 0.2 * max(0.0, 1.0 - abs(slew - 1.5) / 0.5) + load)


def test_group_that_misses_at_48_points_leaves_alone():
    """Past 24 points the rough group gains points up to 48, still misses there, and leaves the corner's job while
    the other group of its cell stays in."""
    corner = corners.parse("tt_125C_1v10")
    keys = [("two", "A_negative"), ("two", "B_negative")]
    start = grid.CornerGrid(("two",), dict.fromkeys(keys, (0.5, 1.0, 2.0, 4.0, 8.0)), dict.fromkeys(keys, (0.001, 0.01, 0.1)), {})
    found, notes = grid.refine(None, [TWO], {corner: start}, None, rough_group("A_negative"), grid.MISS_POINTS,
                               grid.MOST_POINTS)
    assert len(found[corner].slews[keys[0]]) == 48 and found[corner].midpoint[keys[0]] > 1.0
    assert found[corner].slews[keys[1]] == start.slews[keys[1]] and found[corner].midpoint[keys[1]] <= 0.5
    assert any(note.startswith("two A_negative: slew interval") and note.endswith("at the 48-point cap")
               for note in notes[corner])
    job = grid.job(corner, found[corner], [TWO])
    assert [cell.name for cell in job.cells] == ["two"] and list(job.left) == [keys[0]]


KINK   = lambda slew, load: 1.0 + 0.2 * abs(slew - 3.0) + load
SMOOTH = lambda slew, load: 0.1 + 0.2 * slew + 3.0 * load


@pytest.mark.parametrize("first, second", [(KINK, SMOOTH), (SMOOTH, KINK)])
def test_each_slew_axis_follows_its_own_cell_in_both_orders(first, second):
    corner = corners.parse("tt_125C_1v10")
    chosen = cells.chosen(["mv_inv_wp1", "mv_inv_wp3"])
    slews = {(cell.name, "A_negative"): (0.5, 1.0, 2.0, 4.0, 8.0) for cell in chosen}
    loads = {(cell.name, "A_negative"): (0.001, 0.01, 0.1) for cell in chosen}
    start = grid.CornerGrid(tuple(cell.name for cell in chosen), slews, loads, {})
    surface = Surface(first, {"mv_inv_wp3": second})
    found = grid.refine(None, chosen, {corner: start}, None, surface, 9)[0][corner]
    kinked = "mv_inv_wp1" if first is KINK else "mv_inv_wp3"
    smooth = "mv_inv_wp3" if first is KINK else "mv_inv_wp1"
    assert 3.0 in found.slews[kinked, "A_negative"]
    assert found.slews[smooth, "A_negative"] == (0.5, 1.0, 2.0, 4.0, 8.0)
    assert found.slews[kinked, "A_negative"][-1] == found.slews[smooth, "A_negative"][-1] == 8.0
    assert found.midpoint[smooth, "A_negative"] < 1e-9
    assert found.midpoint[kinked, "A_negative"] <= 0.5


@pytest.mark.parametrize("bumped, flat", [("A_negative", "B_negative"), ("B_negative", "A_negative")])
def test_slew_midpoint_goes_to_the_group_that_misses_in_both_orders(bumped, flat):
    corner = corners.parse("tt_125C_1v10")
    keys = [("two", "A_negative"), ("two", "B_negative")]
    start = grid.CornerGrid(("two",), dict.fromkeys(keys, (0.5, 1.0, 2.0, 4.0)), dict.fromkeys(keys, (0.001, 0.1)), {})
    found = grid.refine(None, [TWO], {corner: start}, None, bump_group(bumped), 9)[0][corner]
    assert found.slews == {("two", bumped): (0.5, 1.0, 1.5, 2.0, 4.0), ("two", flat): (0.5, 1.0, 2.0, 4.0)}
    assert found.loads == start.loads
    assert max(found.midpoint.values()) < 1e-9


@pytest.mark.parametrize("first, second", [(0.4, 1.2), (1.2, 0.4)])
def test_only_the_group_past_the_bound_leaves_in_both_orders(first, second):
    written = grid.CornerGrid(("two",), {("two", "A_negative"): (0.01, 1.0), ("two", "B_negative"): (0.01, 1.0)},
                              {("two", "A_negative"): (0.001, 0.1), ("two", "B_negative"): (0.001, 0.1)},
                              {("two", "A_negative"): first, ("two", "B_negative"): second})
    assert grid.misses(written, [TWO]) == {("two", "B_negative" if second > first else "A_negative"): 1.2}


@pytest.mark.parametrize("first, second, note", [
    ((2.0, 6.25, 1.0, 1.0, 1.0), (1.0, 1.0, 5.5, 1.0, 1.0), "6.25 ns (mv_inv_wp1 A_negative rise_transition)"),
    ((2.0, 5.5, 1.0, 1.0, 1.0), (1.0, 1.0, 6.25, 1.0, 1.0), "6.25 ns (mv_inv_wp3 A_negative rise_transition)"),
], ids=["largest earlier", "largest later"])
def test_reach_note_holds_the_largest_output_slew_in_both_orders(first, second, note):
    corner = corners.parse("tt_n40C_1v10")
    chosen = cells.chosen(["mv_inv_wp1", "mv_inv_wp3"])
    surface = Surface(lambda slew, load: first[AXIS.index(slew)], {"mv_inv_wp3": lambda slew, load: second[AXIS.index(slew)]})
    found, notes = grid.reaches(None, chosen, [corner], AXIS, {cell.name: (0.001, 0.1) for cell in chosen}, None, surface)
    assert found[corner] == AXIS
    assert notes[corner] == f"reach 9 ns: largest output slew {note}"


def test_reach_search_that_never_ends_fails(monkeypatch):
    monkeypatch.setattr(grid, "MOST_SLEWS", 9)
    chosen = cells.chosen(["mv_inv_wp1"])
    with pytest.raises(GridError, match="tt_n40C_1v10 has no reach within 9 slews"):
        grid.reaches(None, chosen, [corners.parse("tt_n40C_1v10")], (0.01, 0.1, 1.0), {"mv_inv_wp1": (0.001, 0.1)}, None,
                     Surface(lambda slew, load: 1e12))


def test_interval_too_short_to_split_stays_a_miss():
    """A step in a table bisects its interval down to six significant digits, where no midpoint is left."""
    axis = (1.0, 4.96172, 4.96175, 9.0)
    new, left = grid.split(axis, {0: 0.6, 1: 3.0, 2: 0.2}, limit=10)
    assert new == (1.0, 2.98086, 4.96172, 4.96175, 9.0)
    assert left == [1]
    assert len(grid.dense(grid.Grid(new, (0.001, 0.002))).slews) == 2 * len(new) - 1


@pytest.mark.parametrize("value, text", [(1.001, "1.001"), (0.999, "0.999"), (1.0, "1.00"), (1.41, "1.41"), (0.62, "0.62")])
def test_share_never_prints_a_miss_as_the_bound(value, text):
    assert grid.share(value) == text


# --- Section generator ---

class SectionKit:
    """The kit's shipped corners and index, as the generator reads them: no corner shipped, one slew index."""

    shipped = ()

    def index(self, name):
        return (0.5, 1.0, 2.0, 4.0), (0.001, 0.1)


def test_base_note_gives_the_fewest_and_most_slews_of_the_union(monkeypatch):
    monkeypatch.setattr(grid, "Results", lambda: bump_group("A_negative"))
    found, notes = grid.generate(SectionKit(), [TWO], "tt", None)
    base = corners.base("tt")
    assert len(found) == 15
    assert found[base].slews == {("two", "A_negative"): (0.5, 1.0, 1.5, 2.0, 4.0), ("two", "B_negative"): (0.5, 1.0, 2.0, 4.0)}
    assert notes[base][0] == "start: the union of the 15 corner grids of section tt, 4 to 5 slews a group"
    assert notes[base][1].startswith("own grid: 4 slews before refinement, reach 4 ns: largest output slew")
