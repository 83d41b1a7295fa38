# ----------------------------------------------------------------------------
# tristate.py
# Tri-state figures against a second simulation
# ----------------------------------------------------------------------------

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import LibertyParserError, parse_liberty

from . import cells, characterize, corners, grid, liberty, spice, twins
from .cells import ROOT
from .characterize import NANO, PICO, _nodes
from .kit import Kit, KitError
from .spice import number

CHARGE_TIME    = 0.5e-9    # seconds a charge takes, about the ramp deck's window after its ramp
CHARGE_STEP    = 1e-12
CHARGE_STOP    = 5e-9
RELEASE_STEP   = 1e-12
HOLD_END       = 2e-12     # the charge deck's pull holds the output on its rail until here
SAMPLE_SLEW    = 0.122474  # ns; the disable entry is taken at the axis slew nearest this
CAPACITANCE_PCT = 10       # most difference of the second method, in percent
ENABLE_STEP    = 1e-12
ENABLE_START   = 0.5e-9    # the settled enable deck's ramp starts here
ENABLE_RELEASE = 1e-12     # and its output hold lets go over this before it
ENABLE_TAIL    = 20e-9     # least window after the ramp; a longer ramp gets its own length
ENABLE_TABLES  = {1: ("cell_rise", "rise_transition"), 0: ("cell_fall", "fall_transition")}


class TristateError(Exception):
    pass


# --- Library figures ----------------------------------------------------------------

@dataclass(frozen=True)
class Figures:
    """A three-state cell's figures as its library writes them."""

    rise_capacitance: float
    fall_capacitance: float
    slews: tuple
    cell_rise: tuple
    cell_fall: tuple


def _text(value):
    return str(value).strip().strip('"')


def _axis(table, name, where):
    try:
        return tuple(float(value) for value in _text(table[name][0] if isinstance(table[name], list) else table[name]).split(","))
    except (KeyError, TypeError, ValueError, IndexError):
        raise TristateError(f"{where}: {name} is missing or not a list of numbers") from None


def _disable_tables(output, where):
    """{table name: (slews, values)} of the delay tables of a three-state pin's one disable group."""
    disable = [timing for timing in output.get_groups("timing") if _text(timing["timing_type"]) == "three_state_disable"]
    if len(disable) != 1:
        raise TristateError(f"{where}: {len(disable)} three_state_disable groups, one expected")
    found = {}
    for table_name in ("cell_rise", "cell_fall"):
        tables = disable[0].get_groups(table_name)
        if len(tables) != 1:
            raise TristateError(f"{where}: the disable group holds {len(tables)} {table_name} tables")
        values = np.asarray(tables[0].get_array("values"), float)
        slews = _axis(tables[0], "index_1", f"{where} {table_name}")
        if values.shape[0] != len(slews):
            raise TristateError(f"{where}: {table_name} has {values.shape[0]} rows for {len(slews)} slews")
        found[table_name] = (slews, values)
    return found


def _three_state_pin(path, name):
    """(pin group, its name for messages) of the three-state pin of one cell of a Liberty file."""
    path = Path(path)
    if not path.is_file():
        raise TristateError(f"no library {path}")
    try:
        library = parse_liberty(path.read_text())
    except (LibertyParserError, UnicodeDecodeError) as error:
        raise TristateError(f"{path} cannot be read: {' '.join(str(error).split())[:200]}") from None
    cell = next((group for group in library.get_groups("cell") if _text(group.args[0]) == name), None)
    if cell is None:
        raise TristateError(f"{path} has no cell {name}")
    output = next((pin for pin in cell.get_groups("pin") if pin["three_state"] is not None), None)
    if output is None:
        raise TristateError(f"{name} in {path} has no three-state pin")
    where = f"{name} pin {_text(output.args[0])} in {path}"
    return output, where


def read_figures(path, name, disable=True):
    """Figures of one three-state cell of a Liberty file: Z capacitance and, where written, the disable delay by slew.

    While the disable part is not built (disable False) the library must hold no disable group.
    """
    output, where = _three_state_pin(path, name)
    try:
        rise, fall = float(output["rise_capacitance"]), float(output["fall_capacitance"])
    except (TypeError, ValueError):
        raise TristateError(f"{where}: rise_capacitance and fall_capacitance are needed") from None
    if not disable:
        if any(_text(timing["timing_type"]) == "three_state_disable" for timing in output.get_groups("timing")):
            raise TristateError(f"{where}: a three_state_disable group is written, but the disable study's committed "
                                "result does not build the disable part")
        return Figures(rise, fall, (), (), ())
    tables = {}
    for table_name, (slews, values) in _disable_tables(output, where).items():
        if not np.allclose(values, values[:, :1], rtol=0, atol=1e-9):
            raise TristateError(f"{where}: the disable {table_name} changes with load, which its deck never sees")
        tables[table_name] = (slews, tuple(values[:, 0]))
    if tables["cell_rise"][0] != tables["cell_fall"][0]:
        raise TristateError(f"{where}: the disable tables have different slew axes")
    return Figures(rise, fall, tables["cell_rise"][0], tables["cell_rise"][1], tables["cell_fall"][1])


def read_enable(path, name):
    """{table name: (slews, loads, values)} of the enable group of one three-state cell of a Liberty file."""
    output, where = _three_state_pin(path, name)
    enable = [timing for timing in output.get_groups("timing") if _text(timing["timing_type"]) == "three_state_enable"]
    if len(enable) != 1:
        raise TristateError(f"{where}: {len(enable)} three_state_enable groups, one expected (a group that misses its "
                            "bound between grid points is left out of the library and listed on signoff/pending)")
    found = {}
    for table_name in (*ENABLE_TABLES[1], *ENABLE_TABLES[0]):
        tables = enable[0].get_groups(table_name)
        if len(tables) != 1:
            raise TristateError(f"{where}: the enable group holds {len(tables)} {table_name} tables")
        slews = _axis(tables[0], "index_1", f"{where} {table_name}")
        loads = _axis(tables[0], "index_2", f"{where} {table_name}")
        try:
            values = np.asarray(tables[0].get_array("values"), float)
        except (TypeError, ValueError):
            raise TristateError(f"{where}: {table_name} values are not numbers") from None
        if values.shape != (len(slews), len(loads)) or not np.isfinite(values).all():
            raise TristateError(f"{where}: {table_name} holds {values.shape} values for {len(slews)} slews and "
                                f"{len(loads)} loads")
        found[table_name] = (slews, loads, values)
    return found


def _kit_output(kit, twin, corner_name):
    group = kit.cell_group(twin, corner_name)
    output = next((pin for pin in group.get_groups("pin") if pin["three_state"] is not None), None)
    if output is None:
        raise TristateError(f"the kit's {twin} at {corner_name} has no three-state pin")
    return output


def kit_capacitance(kit, twin, corner_name):
    """The kit's own capacitance of a twin's three-state pin at a shipped corner, for comparison only."""
    output = _kit_output(kit, twin, corner_name)
    if output["capacitance"] is None:
        raise TristateError(f"the kit's {twin} at {corner_name} has no capacitance on its three-state pin")
    return float(output["capacitance"])


def kit_disable(kit, twin, corner_name, slew):
    """{table name: ns} of the kit's disable tables at a slew of their index and their first load, for comparison only."""
    output = _kit_output(kit, twin, corner_name)
    where = f"the kit's {twin} at {corner_name}"
    found = {}
    for name, (slews, values) in _disable_tables(output, where).items():
        if slew not in slews:
            raise TristateError(f"{where}: {name} has no row at {slew:g} ns")
        found[name] = float(values[slews.index(slew), 0])
    return found


# --- Second simulations ---------------------------------------------------------------

def _header(kit, corner):
    """Lines that set models and temperature: signoff's header under a run, else the kit's section."""
    if header := os.environ.get("SIGNOFF_HEADER"):
        return [f".include {header}"]
    return [*kit.section(corner.process), f".temp {number(corner.temp)}", ".option seed=1"]


def _netlist(cell):
    return os.environ.get("SIGNOFF_NETLIST") or str(cell.netlist)


def _label(levels):
    return " ".join(f"{pin}={level}" for pin, level in sorted(levels.items()))


def charge_current(picofarads, corner):
    """Amperes that charge the written capacitance over the swing in CHARGE_TIME.

    The inner node of an off driver floats and keeps drawing charge, so the second method takes the same time scale
    as the ramp deck, which stops 0.5 ns after its ramp.
    """
    if picofarads <= 0:
        raise TristateError(f"a written capacitance of {picofarads:g} pF cannot set a charging current")
    return picofarads * PICO * corner.vdd / CHARGE_TIME


def charge_deck(kit, cell, corner, current):
    """Each edge of the output in each state with the driver off, charged by a constant current."""
    group = characterize.output_group(cell)
    points = []
    for state in group.sides:
        levels = {pin: number(level * corner.vdd) for pin, level in state.items()}
        for rising in (True, False):
            points.append({"label": f"{cell.output} {'rise' if rising else 'fall'}, {_label(state)}", "levels": levels,
                           "start": number(0.0 if rising else corner.vdd), "end": number(corner.vdd if rising else 0.0),
                           "edge": "rise" if rising else "fall",
                           "current": number(current if rising else -current)})
    content = {"cell": cell.name, "output": cell.output, "corner": corner.name, "vdd": number(corner.vdd),
               "nodes": _nodes(cell), "watch": cell.output.lower(), "points": points,
               "release_start": number(HOLD_END / 2), "release_end": number(HOLD_END),
               "current_start": number(0.75 * HOLD_END),
               "step": number(CHARGE_STEP), "stop": number(CHARGE_STOP)}
    text = spice.render("charge.sp.j2", deck=content, header=_header(kit, corner), netlist=_netlist(cell))
    return spice.Deck(name=f"{cell.name}.charge.{corner.name}", text=text, cell=cell.name, arc=f"{cell.output} capacitance",
                      vdd=corner.vdd, temp=corner.temp, points=tuple(point["label"] for point in points),
                      values=("time", "supply", "temperature"))


def charge_capacitance(rows, cell, corner, current):
    """(rise, fall) in pF, each the greatest over the states, from the charge deck's rows in its order."""
    group = characterize.output_group(cell)
    if len(rows) != 2 * len(group.sides):
        raise TristateError(f"{cell.name} at {corner.name}: {len(rows)} charge results for {2 * len(group.sides)} points")
    farads = [current * row["time"] / corner.vdd for row in rows]
    if any(value <= 0 for value in farads):
        raise TristateError(f"{cell.name} at {corner.name}: a charge time of zero or less")
    return max(farads[0::2]) / PICO, max(farads[1::2]) / PICO


def release_deck(kit, cell, corner, slew):
    """The disable arc at one slew in every state, on a fixed step of 1 ps.

    The held level and share of each state are written out here rather than taken from the timing deck's own, so
    that a swapped edge there shows. A low data pin holds the output low, and its release is the 0 to Z cell_rise.
    """
    group = cells.DISABLE
    header = characterize.header_of(kit, cell, corner)
    full = slew * NANO * header.swing_per_slew()
    points = []
    for state in group.sides:
        high = bool(state[group.data])
        points.append({"label": f"{group.related} rise, {_label(state)}, slew {slew:.6g} ns",
                       "levels": {pin: number(level * corner.vdd) for pin, level in state.items()},
                       "held": number((1 - cells.DISABLE_LEVEL if high else cells.DISABLE_LEVEL) * corner.vdd),
                       "share": number(cells.DISABLE_SHARES["cell_fall" if high else "cell_rise"])})
    content = {"cell": cell.name, "arc": group.key, "corner": corner.name, "vdd": number(corner.vdd),
               "related": group.related, "nodes": _nodes(cell), "watch": group.output.lower(), "points": points,
               "start": number(characterize.RAMP_START), "end": number(characterize.RAMP_START + full),
               "input": number(header.thresholds["input_threshold_pct_rise"] / 100 * corner.vdd),
               "step": number(RELEASE_STEP), "stop": number(characterize.RAMP_START + full + 5 * NANO)}
    text = spice.render("release.sp.j2", deck=content, header=_header(kit, corner), netlist=_netlist(cell))
    return spice.Deck(name=f"{cell.name}.release.{corner.name}", text=text, cell=cell.name, arc=group.key,
                      vdd=corner.vdd, temp=corner.temp, points=tuple(point["label"] for point in points),
                      values=("delay", "enabled", "supply", "temperature"))


def release_delays(rows, cell):
    """{table name: ns} of the release deck.

    Liberty and OpenSTA count 0 to Z as a rise, so a low data pin gives cell_rise. The mapping is written out here
    rather than taken from the writer's own, so that a swapped edge in the writer shows.
    """
    group = cells.DISABLE
    if len(rows) != len(group.sides):
        raise TristateError(f"{cell.name}: {len(rows)} release results for {len(group.sides)} states")
    found = {}
    for state, row in zip(group.sides, rows):
        if row["enabled"] == 0:
            raise TristateError(f"{cell.name} {_label(state)}: the enabled driver passes no current")
        found["cell_fall" if state[group.data] else "cell_rise"] = row["delay"] / NANO
    return found


@dataclass(frozen=True)
class EnablePoint:
    """One enable entry to hold against the settled deck: the data level, TE_B slew in ns and Z load in pF."""

    level: int
    slew: float
    load: float

    def __post_init__(self):
        if self.level not in ENABLE_TABLES:
            raise TristateError(f"an enable point takes data level 0 or 1, not {self.level}")
        if not (self.slew > 0 and self.load > 0):
            raise TristateError(f"an enable point needs a positive slew and load, not {self.slew:g} ns and {self.load:g} pF")

    @property
    def label(self):
        return f"TE_B fall, A={self.level}, slew {self.slew:.6g} ns, load {self.load:.6g} pF"


def enable_deck(kit, cell, corner, points):
    """The enable arc at each point, from the settled state: the output held at the other rail through the
    operating point and let go as the TE_B ramp starts, on a fixed step of 1 ps.

    Each point's thresholds and edge are written out here rather than taken from the timing deck's own, so that a
    swapped edge or a short hold there shows.
    """
    group = next(group for group in cell.groups if group.timing_type == "three_state_enable")
    header = characterize.header_of(kit, cell, corner)
    share = header.thresholds
    rows = []
    for point in points:
        full = point.slew * NANO * header.swing_per_slew()
        edge = "rise" if point.level else "fall"
        low, high = (share[f"slew_lower_threshold_pct_{edge}"], share[f"slew_upper_threshold_pct_{edge}"])
        first, second = (low, high) if point.level else (high, low)
        rows.append({"label": point.label, "levels": {group.data: number(point.level * corner.vdd)},
                     "rail": number(0.0 if point.level else corner.vdd), "load": number(point.load * PICO),
                     "end": number(ENABLE_START + full), "stop": number(ENABLE_START + full + max(full, ENABLE_TAIL)),
                     "edge": edge, "output": number(share[f"output_threshold_pct_{edge}"] / 100 * corner.vdd),
                     "first": number(first / 100 * corner.vdd), "second": number(second / 100 * corner.vdd)})
    content = {"cell": cell.name, "arc": group.key, "corner": corner.name, "vdd": number(corner.vdd),
               "related": group.related, "nodes": _nodes(cell), "watch": group.output.lower(), "points": rows,
               "start": number(ENABLE_START), "release": number(ENABLE_START - ENABLE_RELEASE),
               "input": number(share["input_threshold_pct_fall"] / 100 * corner.vdd), "step": number(ENABLE_STEP)}
    text = spice.render("enable.sp.j2", deck=content, header=_header(kit, corner), netlist=_netlist(cell))
    return spice.Deck(name=f"{cell.name}.enable.{corner.name}", text=text, cell=cell.name, arc=group.key,
                      vdd=corner.vdd, temp=corner.temp, points=tuple(point.label for point in points),
                      values=("delay", "transition", "supply", "temperature"))


# --- Comparison ----------------------------------------------------------------------------

def capacitance_error(written, second):
    """Worst difference in percent of the written (rise, fall) from the second method's."""
    return max(abs(mine - other) / other * 100 for mine, other in zip(written, second))


def disable_excess(written, second):
    """Worst difference of the written disable delays over the 5 % or 2 ps bound of the second simulation's."""
    return max(grid.excess(second[name], written[name]) for name in ("cell_rise", "cell_fall"))


def enable_excess(written, settled):
    """(worst share of the bound, quantity) of written (delay, transition) in ns against the settled deck's."""
    shares = [(grid.excess(found, mine), name) for name, mine, found in zip(("delay", "transition"), written, settled)]
    return max(shares, key=lambda pair: pair[0])


def enable_figures(tables, points, rows, slew_derate=1.0):
    """({figure: value}, worst table and point) of the written enable tables, read bilinearly, against the settled
    deck's rows in order, the transitions scaled by slew_derate_from_library as the library's are. The figures of the
    worst point are given beside the worst share."""
    if len(rows) != len(points):
        raise TristateError(f"{len(rows)} settled enable results for {len(points)} points")
    worst = None
    for point, row in zip(points, rows):
        delay_name, transition_name = ENABLE_TABLES[point.level]
        written = []
        for name in (delay_name, transition_name):
            slews, loads, values = tables[name]
            try:
                written.append(grid.bilinear(slews, loads, values, point.slew, point.load))
            except grid.GridError as error:
                raise TristateError(f"{name} at {point.label}: {error}") from None
        settled = (row["delay"] / NANO, row["transition"] / NANO / slew_derate)
        share, quantity = enable_excess(written, settled)
        if worst is None or share > worst[0]:
            worst = (share, quantity, point, written, settled)
    share, quantity, point, written, settled = worst
    index = ("delay", "transition").index(quantity)
    table = ENABLE_TABLES[point.level][index]
    figures = {"enable_excess": share, "enable_written_ns": written[index], "enable_settled_ns": settled[index],
               "enable_slew_ns": point.slew, "enable_load_pf": point.load}
    return figures, f"{table} at {point.label}"


def sample_slew(slews):
    return min(slews, key=lambda slew: (abs(slew - SAMPLE_SLEW), slew))


def measure(kit, cell, corner, library, runner, disable=None):
    """{figure: value} of one three-state cell at one corner: its library against the second simulations.

    The disable figures are measured only while the disable part is built, which puts the disable group among the
    cell's groups (disable None asks the cell).
    """
    disable = cells.DISABLE in cell.groups if disable is None else disable
    figures = read_figures(library, cell.name, disable)
    current = charge_current(max(figures.rise_capacitance, figures.fall_capacitance), corner)
    decks = [charge_deck(kit, cell, corner, current)]
    if disable:
        slew = sample_slew(figures.slews)
        decks.append(release_deck(kit, cell, corner, slew))
    results, failed = runner.run(decks, label="tri-state")
    if failed:
        raise TristateError("; ".join(failed.values()))
    second_capacitance = charge_capacitance(results[decks[0].name], cell, corner, current)
    found = {
        "z_capacitance_pf": (figures.rise_capacitance + figures.fall_capacitance) / 2,
        "z_capacitance_second_pf": sum(second_capacitance) / 2,
        "charge_current_ua": current / 1e-6,
        "z_capacitance_error_pct": capacitance_error((figures.rise_capacitance, figures.fall_capacitance), second_capacitance),
    }
    if disable:
        row = figures.slews.index(slew)
        written_delays = {"cell_rise": figures.cell_rise[row], "cell_fall": figures.cell_fall[row]}
        second_delays = release_delays(results[decks[1].name], cell)
        found.update({"disable_slew_ns": slew, "disable_rise_ns": written_delays["cell_rise"],
                      "disable_fall_ns": written_delays["cell_fall"],
                      "disable_excess": disable_excess(written_delays, second_delays)})
    return found


# --- Bench ------------------------------------------------------------------------------------

BENCH_ERRORS = (TristateError, KitError, corners.CornerError, spice.SpiceError, characterize.CharacterizeError,
                twins.TwinError)


def _cell_and_corner(kit, arguments):
    """(cell, corner) of a bench: the set's three-state cell at $SIGNOFF_CORNER, or else at --corner."""
    name = os.environ.get("SIGNOFF_CORNER") or arguments.corner
    if not name:
        raise TristateError("SIGNOFF_CORNER is not set and no --corner is given")
    corner = corners.parse(name)
    if arguments.set == "twins":
        return twins.twin(kit, "ebufn_2"), twins.shipped_corner(kit, name)
    return cells.cell("mv_ebufn"), corner


def bench_tristate(arguments):
    """Figures of the three-state cell of a set at $SIGNOFF_CORNER, in the form signoff reads."""
    try:
        kit = Kit()
        cell, corner = _cell_and_corner(kit, arguments)
        library = arguments.library or liberty.library_path(ROOT / "build", arguments.set, corner)
        folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "tristate" / arguments.set / corner.name)
        found = measure(kit, cell, corner, library, spice.Runner(folder, 1, progress=False))
        if arguments.set == "twins":
            found["kit_z_capacitance_pf"] = kit_capacitance(kit, cell.twin, corner.name)
            if "disable_slew_ns" in found:
                kit_delays = kit_disable(kit, cell.twin, corner.name, found["disable_slew_ns"])
                found["kit_disable_rise_ns"] = kit_delays["cell_rise"]
                found["kit_disable_fall_ns"] = kit_delays["cell_fall"]
    except BENCH_ERRORS as error:
        print(f"error: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    for key, value in found.items():
        print(f"{key} = {value:.6g}")
    return 0


def bench_enable(arguments):
    """The written enable tables of a set's three-state cell at $SIGNOFF_CORNER against a deck that starts from the
    settled state."""
    try:
        kit = Kit()
        cell, corner = _cell_and_corner(kit, arguments)
        points = []
        for given in arguments.points or []:
            where, level, slew, load = given
            try:
                point = EnablePoint(int(level), float(slew), float(load))
            except ValueError:
                raise TristateError(f"--point {' '.join(given)}: give a corner, a level of 0 or 1, a slew in ns and a "
                                    "load in pF") from None
            if corners.parse(where) == corner:
                points.append(point)
        if not points:
            raise TristateError(f"no --point is given for {corner.name}")
        library = arguments.library or liberty.library_path(ROOT / "build", arguments.set, corner)
        tables = read_enable(library, cell.name)
        folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "enable" / arguments.set / corner.name)
        deck = enable_deck(kit, cell, corner, points)
        results, failed = spice.Runner(folder, 1, progress=False).run([deck], label="enable")
        if failed:
            raise TristateError("; ".join(failed.values()))
        found, where = enable_figures(tables, points, results[deck.name],
                                      characterize.header_of(kit, cell, corner).slew_derate)
    except BENCH_ERRORS as error:
        print(f"error: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    for key, value in found.items():
        print(f"{key} = {value:.6g}")
    print(f"worst: {where}", file=sys.stderr)
    return 0


def add_parser(benches):
    command = benches.add_parser("tristate", help="Z capacitance and disable delay of the three-state cell "
                                                  "against a second simulation")
    command.add_argument("--set", choices=("cells", "twins"), default="cells", help="own cell or kit twin")
    command.add_argument("--corner", help="corner name (default: $SIGNOFF_CORNER)")
    command.add_argument("--library", type=Path, help="Liberty file (default: the set's library of the corner under build/lib)")
    command.set_defaults(handler=bench_tristate)

    command = benches.add_parser("enable", help="the enable tables of the three-state cell against a deck that starts "
                                                "from the settled state")
    command.add_argument("--set", choices=("cells", "twins"), default="cells", help="own cell or kit twin")
    command.add_argument("--point", dest="points", nargs=4, action="append", metavar=("CORNER", "A", "SLEW", "LOAD"),
                         help="a point to judge at that corner: data level, TE_B slew in ns, Z load in pF")
    command.add_argument("--corner", help="corner name (default: $SIGNOFF_CORNER)")
    command.add_argument("--library", type=Path, help="Liberty file (default: the corner's library under build/lib)")
    command.set_defaults(handler=bench_enable)
