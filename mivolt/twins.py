# ----------------------------------------------------------------------------
# twins.py
# The kit's hd twins at its shipped corners
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from . import cells, corners, grid, spice
from .cells import ROOT
from .kit import LIBRARY, Kit, KitError

SURVEYED   = ("inv_1", "nand4_1", "nor4_1", "mux2i_1", "ebufn_2")
OWN        = {"inv_1": "mv_inv_wp1", "nand4_1": "mv_nand4", "nor4_1": "mv_nor4", "mux2i_1": "mv_mux2i", "ebufn_2": "mv_ebufn"}
FOLDER     = grid.GRIDS / "twins"
CI_CORNERS = ("tt_025C_1v80", "ss_n40C_1v28")   # the base and the slowest corner of the survey


class TwinError(ValueError):
    pass


# --- Cells -----------------------------------------------------------------------

def twin(kit, name):
    """The Cell of a kit twin: the own cell's pins and groups on the kit's subcircuit, read where it lies."""
    if name not in OWN:
        raise TwinError(f"{name!r} is no twin of an own cell (twins: {', '.join(OWN)})")
    if name not in SURVEYED:
        raise TwinError(f"{name} has no characterisation deck yet (see signoff/pending)")
    own = cells.cell(OWN[name])
    ports = kit.ports(name)
    if sorted(ports) != sorted(own.ports):
        raise TwinError(f"{LIBRARY}__{name} has ports {' '.join(ports)} in {kit.netlist}, unlike {own.name} "
                        f"({' '.join(own.ports)})")
    return cells.Cell(f"{LIBRARY}__{name}", name, name, ports, own.inputs, own.output, own.function, own.groups,
                      own.three_state, kit.netlist)


def chosen(kit, names=None):
    return [twin(kit, name) for name in names or SURVEYED]


def shipped_corner(kit, name):
    """The Corner of a name that the kit ships a library for."""
    corner = corners.parse(name)
    if name not in kit.shipped:
        missing = kit.libs / f"{LIBRARY}__{name}.lib"
        if path(corner).is_dir():
            raise KitError(f"the kit's library of the shipped corner {name} is missing: {missing} "
                           f"(the twin grids under grids/twins/{name} were made from it)")
        raise KitError(f"kit {kit.name} ships no {LIBRARY} library for corner {name}; it ships {', '.join(kit.shipped)}")
    return corner


# --- Grid files ---------------------------------------------------------------------

@dataclass(frozen=True)
class TwinGrid:
    """One corner's grids of the twins: each group's slews, loads and worst midpoint."""

    slews: dict
    loads: dict
    midpoint: dict

    def grids(self, chosen):
        """{cell name: {group key: Grid}}."""
        return {cell.name: {group.key: grid.Grid(self.slews[cell.name, group.key], self.loads[cell.name, group.key])
                            for group in cell.groups} for cell in chosen}


def path(corner, cell=None, folder=None):
    """grids/twins/CORNER, or the file of one twin in it."""
    folder = (folder or FOLDER) / corner.name
    return folder / f"{cell.twin}.toml" if cell else folder


def load(kit, corner, chosen, folder=None):
    """The TwinGrid of the chosen twins at a corner, from grids/twins/CORNER/TWIN.toml.

    Every axis must still hold the kit's index of that twin at that corner, ends included.
    """
    slews, loads, midpoint = {}, {}, {}
    for cell in chosen:
        file = path(corner, cell, folder)
        if not file.is_file():
            raise grid.GridError(f"no grid of {cell.twin} at {corner.name}: {file} is missing "
                                 "(python -m mivolt grid twins writes it)")
        found = grid.read(file, [cell], "python -m mivolt grid twins")
        kit_slews, kit_loads = kit.index(cell.twin, corner.name)
        axes = [(f"{key} slews", kit_slews, axis) for (_, key), axis in found.slews.items()]
        axes += [(f"{key} loads", kit_loads, axis) for (_, key), axis in found.loads.items()]
        for name, wanted, axis in axes:
            if not set(wanted) <= set(axis) or (axis[0], axis[-1]) != (wanted[0], wanted[-1]):
                raise grid.GridError(f"{file}: the {name} do not hold the kit's index of {cell.twin} at {corner.name} "
                                     f"({', '.join(f'{value:g}' for value in wanted)}); run python -m mivolt grid twins again")
        slews.update(found.slews)
        loads.update(found.loads)
        midpoint.update(found.midpoint)
    return TwinGrid(slews, loads, midpoint)


# --- Generator ----------------------------------------------------------------------

def start(kit, cell, corner):
    """The CornerGrid of the kit's own index of a twin at a corner."""
    slews, loads = kit.index(cell.twin, corner.name)
    try:
        grid.Grid(slews, loads)
    except grid.GridError as error:
        raise grid.GridError(f"the kit's index of {cell.twin} at {corner.name}: {error}") from None
    keys = [(cell.name, group.key) for group in cell.groups]
    return grid.CornerGrid((cell.name,), dict.fromkeys(keys, tuple(slews)), dict.fromkeys(keys, tuple(loads)), {})


def generate(kit, chosen, targets, runner):
    """({corner: {cell name: CornerGrid}}, {(corner, cell name): [notes]}): each twin refined from the kit's index.

    Points are added only at intervals whose midpoints miss half the bound, up to the grid generator's cap.
    """
    results = grid.Results()
    found, notes = {corner: {} for corner in targets}, {}
    for cell in chosen:
        starts = {corner: start(kit, cell, corner) for corner in targets}
        done, more = grid.refine(kit, [cell], starts, runner, results)
        for corner in targets:
            found[corner][cell.name] = done[corner]
            notes[corner, cell.name] = [f"start: the kit's index of {cell.twin} at {corner.name}, "
                                        f"{len(next(iter(starts[corner].slews.values())))} slews by "
                                        f"{len(next(iter(starts[corner].loads.values())))} loads",
                                        *more[corner]]
    return found, notes


def grid_command(arguments):
    kit = Kit()
    chosen_twins = chosen(kit, arguments.cells)
    targets = [shipped_corner(kit, name) for name in arguments.corners or kit.shipped]
    runner = spice.Runner(arguments.build, arguments.jobs)
    found, notes = generate(kit, chosen_twins, targets, runner)
    for corner in targets:
        for cell in chosen_twins:
            file = path(corner, cell)
            grid.write(file, "twins", found[corner][cell.name], notes[corner, cell.name])
            print(f"wrote {file.relative_to(ROOT)}: worst midpoint {max(found[corner][cell.name].midpoint.values()):.2f} "
                  "of the bound")
    return 0
