# ----------------------------------------------------------------------------
# grid.py
# Corner index grids: files, bilinear lookup, midpoint refinement
# ----------------------------------------------------------------------------

import time
import tomllib
from dataclasses import dataclass

import numpy as np

from . import cells, characterize, corners, spice
from .cells import ROOT
from .kit import Kit

GRIDS       = ROOT / "grids"
MOST_POINTS = 24    # half-bound rule at a corner
MISS_POINTS = 48    # past the bound at a corner
BASE_POINTS = 48    # half-bound rule at a section's base
MOST_SLEWS  = 64
BOUND_SHARE = 0.05
BOUND_NS    = 0.002


class GridError(Exception):
    pass


def significant(value):
    """Six significant digits, as written to every deck and library."""
    return float(f"{value:.6g}")


@dataclass(frozen=True)
class Grid:
    """Index values of one timing group: input slews in ns, loads in pF."""

    slews: tuple
    loads: tuple

    def __post_init__(self):
        for name, axis in (("slews", self.slews), ("loads", self.loads)):
            if len(axis) < 2:
                raise GridError(f"{name} needs two points or more, has {len(axis)}")
            if any(later <= earlier for earlier, later in zip(axis, axis[1:])):
                raise GridError(f"{name} must rise strictly: {axis}")
            if axis[0] <= 0:
                raise GridError(f"{name} must be positive: {axis}")
            if any(significant(value) != value for value in axis):
                raise GridError(f"{name} carry more than six significant digits: {axis}")


# --- Corner files ---------------------------------------------------------------------

@dataclass(frozen=True)
class CornerGrid:
    """One corner's grids: each group's slews, loads and worst midpoint, keyed by (cell name, group key)."""

    cells: tuple
    slews: dict
    loads: dict
    midpoint: dict

    def grids(self, chosen):
        """{cell name: {group key: Grid}}."""
        return {cell.name: {group.key: Grid(self.slews[cell.name, group.key], self.loads[cell.name, group.key])
                            for group in cell.groups} for cell in chosen}


def path(corner, folder=GRIDS):
    return folder / corner.process / f"{corner.name}.toml"


def _numbers(values, what, file):
    if not isinstance(values, list) or not all(isinstance(value, (int, float)) for value in values):
        raise GridError(f"{file}: {what} must be a list of numbers")
    return tuple(float(value) for value in values)


def load(corner, chosen, folder=GRIDS):
    """The CornerGrid of grids/SECTION/CORNER.toml, holding every group of the chosen cells."""
    file = path(corner, folder)
    if not file.is_file():
        raise GridError(f"no grid for {corner.name}: {file} is missing (python -m mivolt grid {corner.process} writes it)")
    return read(file, chosen, f"python -m mivolt grid {corner.process}")


def read(file, chosen, command, text=None):
    """The CornerGrid of one grid file, or of its text as given; command is the one that writes it."""
    try:
        data = tomllib.loads(file.read_text() if text is None else text)
    except tomllib.TOMLDecodeError as error:
        raise GridError(f"{file}: {error}") from None
    made_for = data.get("cells", [])
    if missing := [cell.name for cell in chosen if cell.name not in made_for]:
        raise GridError(f"{file} was made without {', '.join(missing)}, whose output slews can move the reach; "
                        f"run {command} again")
    shared = _numbers(data["slews"], "slews", file) if "slews" in data else None
    slews, loads, midpoint = {}, {}, {}
    for cell in chosen:
        for group in cell.groups:
            name = f"[{cell.name}.{group.key}]"
            entry = data.get(cell.name, {}).get(group.key)
            if not isinstance(entry, dict) or "loads" not in entry or "midpoint" not in entry:
                raise GridError(f"{file}: {name} needs loads and midpoint")
            if "slews" not in entry and shared is None:
                raise GridError(f"{file}: {name} needs slews, or the file a slew axis for every group")
            if not isinstance(entry["midpoint"], (int, float)) or entry["midpoint"] < 0:
                raise GridError(f"{file}: {name} midpoint must be a number of zero or more")
            key = (cell.name, group.key)
            slews[key] = _numbers(entry["slews"], f"{name} slews", file) if "slews" in entry else shared
            loads[key] = _numbers(entry["loads"], f"{name} loads", file)
            midpoint[key] = float(entry["midpoint"])
            try:
                Grid(slews[key], loads[key])
            except GridError as error:
                raise GridError(f"{file}: {name}: {error}") from None
    return CornerGrid(tuple(made_for), slews, loads, midpoint)


def write(file, section, grid, notes):
    """A corner's grid file, with notes on how it was made."""
    numbers = lambda axis: "[" + ", ".join(f"{value:.7g}" for value in axis) + "]"
    lines = [f"# Generated by python -m mivolt grid {section}; do not edit.", *(f"# {note}" for note in notes), "",
             "cells = [" + ", ".join(f'"{name}"' for name in grid.cells) + "]", ""]
    for (cell, key), loads in grid.loads.items():
        lines += [f"[{cell}.{key}]",
                  f"slews    = {numbers(grid.slews[cell, key])}    # ns",
                  f"loads    = {numbers(loads)}    # pF",
                  f"midpoint = {grid.midpoint[cell, key]:.3f}    # worst interval midpoint over the bound",
                  ""]
    file.parent.mkdir(parents=True, exist_ok=True)
    file.write_text("\n".join(lines))


def misses(grid, chosen):
    """{(cell name, group key): worst midpoint} of the groups past the bound between points."""
    return {(cell.name, group.key): grid.midpoint[cell.name, group.key] for cell in chosen for group in cell.groups
            if grid.midpoint[cell.name, group.key] > 1.0}


def job(corner, corner_grid, chosen):
    """The characterize.Job of a corner's built groups, or None when every group misses the bound."""
    left = misses(corner_grid, chosen)
    kept = tuple(cell for cell in chosen if any((cell.name, group.key) not in left for group in cell.groups))
    return characterize.Job(corner, kept, corner_grid.grids(kept), left) if kept else None


def union(grids):
    """The CornerGrid that holds each group's slews and loads of every given grid, midpoints unset."""
    if not grids:
        raise GridError("no grid to join")
    keys = list(grids[0].loads)
    if any(list(grid.loads) != keys for grid in grids):
        raise GridError("grids of different groups cannot be joined")
    join = lambda axes: tuple(sorted(set().union(*axes)))
    slews = {key: join(grid.slews[key] for grid in grids) for key in keys}
    loads = {key: join(grid.loads[key] for grid in grids) for key in keys}
    return CornerGrid(grids[0].cells, slews, loads, dict.fromkeys(keys, 0.0))


# --- Lookup ----------------------------------------------------------------------------

def bilinear(slews, loads, table, slew, load):
    """The value that OpenSTA interpolates between the four surrounding entries."""
    slews, loads, table = np.asarray(slews, float), np.asarray(loads, float), np.asarray(table, float)
    if table.shape != (len(slews), len(loads)):
        raise GridError(f"table of shape {table.shape} on axes of {len(slews)} by {len(loads)}")
    if not (slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]):
        raise GridError(f"slew {slew} ns, load {load} pF lies outside the table")
    row = min(int(np.searchsorted(slews, slew, side="right")) - 1, len(slews) - 2)
    column = min(int(np.searchsorted(loads, load, side="right")) - 1, len(loads) - 2)
    across = (slew - slews[row]) / (slews[row + 1] - slews[row])
    down = (load - loads[column]) / (loads[column + 1] - loads[column])
    low = table[row, column] + (table[row, column + 1] - table[row, column]) * down
    high = table[row + 1, column] + (table[row + 1, column + 1] - table[row + 1, column]) * down
    return float(low + (high - low) * across)


def bound(value):
    """The 5 % or 2 ps bound, in ns, whichever is larger."""
    return max(BOUND_SHARE * abs(value), BOUND_NS)


def share(value):
    """A share of the bound in two decimals, or three where two would print a miss as the bound itself."""
    text = f"{value:.2f}"
    return f"{value:.3f}" if text == "1.00" and value != 1.0 else text


def excess(simulated, interpolated):
    """Interpolation error over the bound: 1.0 sits on the bound."""
    return abs(interpolated - simulated) / bound(simulated)


# --- Midpoint comparison ----------------------------------------------------------------

def midpoints(axis):
    return [significant((low + high) / 2) for low, high in zip(axis, axis[1:])]


def dense(coarse):
    """The grid with every interval midpoint added on both axes."""
    return Grid(tuple(sorted(coarse.slews + tuple(midpoints(coarse.slews)))),
                tuple(sorted(coarse.loads + tuple(midpoints(coarse.loads)))))


def interval_excess(coarse, table):
    """(slew interval excess, load interval excess, centre excess) of one table simulated on dense(coarse).

    Entry [i, j] of the slew array is the excess at the midpoint of slew interval i on load j; the load array
    is the same across; the centre array holds the midpoints of both axes.
    """
    table = np.asarray(table, float)
    rows, columns = len(coarse.slews), len(coarse.loads)
    if table.shape != (2 * rows - 1, 2 * columns - 1):
        raise GridError(f"a dense table of {table.shape} does not fit a {rows} by {columns} grid")
    entries = table[::2, ::2]
    slews, loads = midpoints(coarse.slews), midpoints(coarse.loads)
    across = np.array([[excess(table[2 * i + 1, 2 * j], bilinear(coarse.slews, coarse.loads, entries, slews[i], coarse.loads[j]))
                        for j in range(columns)] for i in range(rows - 1)])
    down = np.array([[excess(table[2 * i, 2 * j + 1], bilinear(coarse.slews, coarse.loads, entries, coarse.slews[i], loads[j]))
                      for j in range(columns - 1)] for i in range(rows)])
    centre = np.array([[excess(table[2 * i + 1, 2 * j + 1], bilinear(coarse.slews, coarse.loads, entries, slews[i], loads[j]))
                        for j in range(columns - 1)] for i in range(rows - 1)])
    return across, down, centre


def worst_intervals(coarse, tables):
    """({slew interval: excess}, {load interval: excess}) over several dense tables, the worst of each.

    A centre that misses while both of its edges pass is charged to the axis whose edges come nearer.
    """
    slew_worst = np.zeros(len(coarse.slews) - 1)
    load_worst = np.zeros(len(coarse.loads) - 1)
    for table in tables:
        across, down, centre = interval_excess(coarse, table)
        slew_worst = np.maximum(slew_worst, across.max(axis=1))
        load_worst = np.maximum(load_worst, down.max(axis=0))
        for i, j in np.ndindex(centre.shape):
            edges_across = max(across[i, j], across[i, j + 1])
            edges_down = max(down[i, j], down[i + 1, j])
            if centre[i, j] > 0.5 and edges_across <= 0.5 and edges_down <= 0.5:
                if edges_across >= edges_down:
                    slew_worst[i] = max(slew_worst[i], centre[i, j])
                else:
                    load_worst[j] = max(load_worst[j], centre[i, j])
    return dict(enumerate(slew_worst)), dict(enumerate(load_worst))


def split(axis, worst, limit=MOST_POINTS, half_until=None):
    """(new axis, intervals left over half the bound): intervals gain their midpoint, worst first.

    Every interval over half the bound is split while the axis holds fewer than half_until points (limit when unset),
    and past that only an interval over the bound, up to limit points. An interval too short to split into halves
    that keep midpoints of six significant digits of their own, which only a step in the table asks for, is not split
    and stays among those left.
    """
    def inside(low, high):
        return low < significant((low + high) / 2) < high

    half_until = limit if half_until is None else half_until
    failing = sorted((interval for interval, value in worst.items() if value > 0.5), key=lambda interval: -worst[interval])
    middle = {interval: significant((axis[interval] + axis[interval + 1]) / 2) for interval in failing}
    chosen, left = [], []
    for interval in failing:
        size = len(axis) + len(chosen)
        room = size < half_until or (worst[interval] > 1.0 and size < limit)
        whole = not (inside(axis[interval], middle[interval]) and inside(middle[interval], axis[interval + 1]))
        (chosen if room and not whole else left).append(interval)
    added = [middle[interval] for interval in chosen]
    return tuple(sorted(axis + tuple(added))), left


# --- Reach ------------------------------------------------------------------------------------

def eighths(low, high):
    """The points low + k (high - low) / 8 for k = 1 to 8, placed by halving as refinement places its midpoints."""
    points = [low, high]
    for _ in range(3):
        points = [value for pair in zip(points, points[1:]) for value in (pair[0], significant((pair[0] + pair[1]) / 2))]
        points.append(high)
    return points[1:]


def greatest(found):
    """(ns, where) of the largest output slew over [(where, tables)]; where holds {name} for the table."""
    best, place = None, None
    for where, tables in found:
        for name in ("rise_transition", "fall_transition"):
            if name not in tables:
                continue
            value = float(np.max(tables[name]))
            if best is None or value > best:
                best, place = value, where.format(name=name)
    if best is None:
        raise GridError("no table to take the largest output slew from")
    return best, place


# --- Generator -------------------------------------------------------------------------------

def written_corners(kit, process):
    """The corners of a section that get a library: the new ones and the tt base."""
    return [corner for corner in corners.section(process) if corner in set(corners.simulated(kit))]


class Results:
    """Rows simulated so far for each corner and group, so that a round runs only new points."""

    def __init__(self):
        self.rows = {}

    def missing(self, corner, cell, group, grid):
        known = self.rows.get((corner, cell.name, group.key), {})
        return [point for point in characterize.timing_points(group, grid) if characterize.point_key(point) not in known]

    def tables(self, kit, corner, cell, group, grid):
        return characterize.timing_tables(characterize.header_of(kit, cell, corner), group, grid,
                                          self.rows.get((corner, cell.name, group.key), {}))

    def simulate(self, kit, runner, wanted, label):
        """Run every point of [(corner, cell, group, grid)] that is not known yet, in one pool."""
        planned = []
        for corner, cell, group, grid in wanted:
            if points := self.missing(corner, cell, group, grid):
                name = f"{cell.name}.{group.key}.{corner.name}"
                planned += [(corner, cell, group, part, deck) for part, deck in characterize.timing_decks(kit, cell, group, corner, points, name)]
        results, failed = runner.run([deck for *_, deck in planned], label=label)
        if failed:
            raise GridError("; ".join(failed.values()))
        for corner, cell, group, part, deck in planned:
            found = self.rows.setdefault((corner, cell.name, group.key), {})
            found.update((characterize.point_key(point), row) for point, row in zip(part, results[deck.name], strict=True))


def reaches(kit, chosen, written, start, loads, runner, results):
    """({corner: slews up to its reach}, {corner: note}), the start axis continued at its own last ratio.

    An axis is continued while its last slew is below the largest output slew found so far. Its last ratio step is
    then shortened to the first of its eighths at or above the largest output slew of the slews below it, and moved
    up by eighths while a slew up to it gives a larger output slew. loads holds each cell's load axis; its last two
    loads are simulated.
    """
    ratio = start[-1] / start[-2]
    axes = {corner: tuple(start) for corner in written}
    steps = {}
    probe = {cell.name: tuple(loads[cell.name][-2:]) for cell in chosen}
    found, notes = {}, {}
    while waiting := [corner for corner in written if corner not in found]:
        wanted = [(corner, cell, group, Grid(axes[corner], probe[cell.name]))
                  for corner in waiting for cell in chosen for group in cell.groups]
        results.simulate(kit, runner, wanted, "slew reach")
        for corner in waiting:
            axis = axes[corner]
            column = []
            for index in range(len(axis)):
                column.append(greatest([(f"{cell.name} {group.key} {{name}}",
                                         {name: table[index, -1:] for name, table in
                                          results.tables(kit, corner, cell, group, Grid(axis, probe[cell.name])).items()})
                                        for cell in chosen for group in cell.groups]))
            largest, where = max(column, key=lambda entry: entry[0])
            if corner in steps:
                # the last eighth is the ratio step's own end, which holds its largest output slew
                if largest > axis[-1]:
                    axes[corner] = axis[:-1] + (steps[corner][steps[corner].index(axis[-1]) + 1],)
                    continue
            elif largest > axis[-1]:
                if len(axis) >= MOST_SLEWS:
                    raise GridError(f"{corner.name} has no reach within {MOST_SLEWS} slews")
                axes[corner] = axis + (significant(axis[-1] * ratio),)
                continue
            elif len(axis) > len(start):
                steps[corner] = eighths(axis[-2], axis[-1])
                below = max(value for value, _ in column[:-1])
                axes[corner] = axis[:-1] + (next(point for point in steps[corner] if point >= below),)
                continue
            found[corner] = axis
            notes[corner] = f"reach {axis[-1]:.6g} ns: largest output slew {largest:.4g} ns ({where})"
    return found, notes


def _intervals(kit, corner, grid, chosen, results):
    """({group: slew interval worst}, {group: load interval worst}, {group: worst midpoint}) of a corner's dense tables."""
    slew_worst, load_worst, worst = {}, {}, {}
    for cell in chosen:
        for group in cell.groups:
            key = (cell.name, group.key)
            coarse = Grid(grid.slews[key], grid.loads[key])
            across, down = worst_intervals(coarse, results.tables(kit, corner, cell, group, dense(coarse)).values())
            slew_worst[key], load_worst[key] = across, down
            worst[key] = max(*across.values(), *down.values())
    return slew_worst, load_worst, worst


def refine(kit, chosen, grids, runner, results, limit=MOST_POINTS, half_until=None):
    """({corner: CornerGrid}, {corner: [notes]}): each corner refined on its own until its midpoints pass or an axis is full.

    The half-bound rule runs to half_until points (limit when unset), and intervals past the bound to limit, as split gives.
    """
    half_until = limit if half_until is None else half_until
    cap = lambda value: (f"at the {limit}-point cap" if value > 1.0 or half_until == limit
                         else f"past {half_until} points, where only an interval past the bound is split")
    keys = [(cell.name, group.key) for cell in chosen for group in cell.groups]
    grids = dict(grids)
    done, notes = {}, {}
    for round_number in range(1, 4 * limit):
        if not (active := [corner for corner in grids if corner not in done]):
            break
        wanted = [(corner, cell, group, dense(Grid(grids[corner].slews[cell.name, group.key],
                                                   grids[corner].loads[cell.name, group.key])))
                  for corner in active for cell in chosen for group in cell.groups]
        results.simulate(kit, runner, wanted, f"refinement round {round_number}")
        for corner in active:
            grid = grids[corner]
            slew_worst, load_worst, worst = _intervals(kit, corner, grid, chosen, results)
            split_slews = {key: split(grid.slews[key], slew_worst[key], limit, half_until) for key in keys}
            split_loads = {key: split(grid.loads[key], load_worst[key], limit, half_until) for key in keys}
            if all(split_slews[key][0] == grid.slews[key] and split_loads[key][0] == grid.loads[key] for key in keys):
                done[corner] = CornerGrid(grid.cells, grid.slews, grid.loads, worst)
                counts = [len(axis) for axis in grid.slews.values()]
                notes[corner] = [f"{min(counts)} to {max(counts)} slews a group after {round_number} rounds"]
                for key in keys:
                    notes[corner] += [f"{key[0]} {key[1]}: slew interval {grid.slews[key][i]:.6g} to {grid.slews[key][i + 1]:.6g} ns "
                                      f"still at {share(slew_worst[key][i])} of the bound, {cap(slew_worst[key][i])}"
                                      for i in split_slews[key][1]]
                    notes[corner] += [f"{key[0]} {key[1]}: load interval {grid.loads[key][j]:.6g} to {grid.loads[key][j + 1]:.6g} pF "
                                      f"still at {share(load_worst[key][j])} of the bound, {cap(load_worst[key][j])}"
                                      for j in split_loads[key][1]]
            else:
                grids[corner] = CornerGrid(grid.cells, {key: split_slews[key][0] for key in keys},
                                           {key: split_loads[key][0] for key in keys}, {})
    else:
        raise GridError(f"refinement did not settle at {', '.join(corner.name for corner in grids if corner not in done)}")
    return done, notes


def generate(kit, chosen, process, runner, start="inv_1"):
    """({corner: CornerGrid}, {corner: [notes]}) of every written corner of a section.

    The base corner starts again from the union of every corner grid of the section, since the derating model
    reads it at each of their points, and is refined there up to BASE_POINTS an axis.
    """
    slews = kit.index(start)[0]
    loads = {cell.name: tuple(kit.index(cell.twin)[1]) for cell in chosen}
    written = written_corners(kit, process)
    names = tuple(cell.name for cell in chosen)
    starts = {(cell.name, group.key): loads[cell.name] for cell in chosen for group in cell.groups}
    results = Results()
    axes, reach_notes = reaches(kit, chosen, written, tuple(slews), loads, runner, results)
    grids, notes = refine(kit, chosen, {corner: CornerGrid(names, dict.fromkeys(starts, axes[corner]), dict(starts), {})
                                         for corner in written}, runner, results, MISS_POINTS, MOST_POINTS)
    for corner in written:
        notes[corner] = [f"start: the kit's {start} slew index and each twin's load index at the template corner",
                         reach_notes[corner], *notes[corner]]

    base = corners.base(process)
    joined = union(list(grids.values()))
    found, more = refine(kit, chosen, {base: joined}, runner, results, BASE_POINTS)
    grids[base] = found[base]
    counts = [len(axis) for axis in joined.slews.values()]
    notes[base] = [f"start: the union of the {len(grids)} corner grids of section {process}, {min(counts)} to {max(counts)} "
                   "slews a group",
                   f"own grid: {len(axes[base])} slews before refinement, {reach_notes[base]}", *more[base]]
    return grids, notes


def grid_command(arguments):
    if arguments.section == "twins":
        return arguments.twins(arguments)
    if arguments.corners:
        raise GridError("--corners is for the twins; a section's corner grids are refined together")
    kit = Kit()
    chosen = cells.chosen(arguments.cells)
    runner = spice.Runner(arguments.build, arguments.jobs)
    began = time.monotonic()
    grids, notes = generate(kit, chosen, arguments.section, runner)
    wall = time.monotonic() - began
    # cache hits are not counted, so a run over an earlier cache gives fewer points than a fresh one
    effort = (f"refinement of section {arguments.section}: {runner.points} points simulated in {wall:.0f} s on "
              f"{runner.jobs} workers")
    notes[corners.base(arguments.section)].append(effort)
    for corner, grid in grids.items():
        write(path(corner), arguments.section, grid, notes[corner])
        worst = max(grid.midpoint.values())
        counts = [len(axis) for axis in grid.slews.values()]
        print(f"wrote {path(corner).relative_to(ROOT)}: {min(counts)} to {max(counts)} slews a group, worst midpoint "
              f"{worst:.2f} of the bound")
    print(effort)
    return 0


def add_parser(commands, twins):
    """twins is the handler of the twins' grids, which refine the kit's index at each shipped corner."""
    command = commands.add_parser("grid", help="extend and refine the index grids of every corner of a process section, "
                                               "or refine the twins' grids at the shipped corners")
    command.add_argument("section", choices=("tt", "ss", "ff", "sf", "fs", "twins"))
    command.add_argument("--cells", nargs="+", help="own cells, or twins (default: every characterised one)")
    command.add_argument("--corners", nargs="+", help="twins only: shipped corners (default: every one)")
    command.add_argument("-j", "--jobs", type=int, help="worker processes (default: one a core)")
    command.add_argument("--build", default=ROOT / "build", help="build folder")
    command.set_defaults(handler=grid_command, twins=twins)
