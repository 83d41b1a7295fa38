# ----------------------------------------------------------------------------
# characterize.py
# Timing and pin capacitance decks, and the tables they give
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

import numpy as np

from . import spice
from .cells import DISABLE_LEVEL, DISABLE_SHARES, Group
from .spice import number

RAMP_START   = 10e-12
RETRIES      = 3
STEPS        = 10                            # most step: this share of the expected output slew
STEP_SLACK   = 1.25                          # a step this much coarser than the rule runs again
STEP_FLOOR   = 30e-12                        # most step of a delay held to the 0.2 ps floor, see below
ENGINE_SHARE = 0.005                         # the engine's own bound: 0.5 % of a delay
ENGINE_FLOOR = 0.2e-12                       # or 0.2 ps, whichever is larger
SLEW_GUESS   = 100e-12                       # a block's first output slew, which sets its step
WINDOW_GUESS = {True: 2e-9, False: 100e-12}  # its first delay plus slew, halted or not
HALT         = 0.02                          # timing points halt this share of the swing past the last threshold
SEGMENTS     = 4                             # equal ramp segments, each corner a breakpoint
SETTLED      = 0.001                         # most standing current times window, as a share of the charge
SETTLED_OFF  = 0.05                          # the same for a three-state output, whose off driver leaks
STRAIGHT     = 0.001                         # most bend of the library's driver waveform
BLOCK        = 600                           # most points in one deck
SETTLED_INPUT = 0.001                        # a disabling ramp has ended this share of the swing from its rail
PULL_RELEASE = (5e-12, RAMP_START)           # an enabled output's pull lets go here, as its ramp starts
PULL         = 1e5                           # ohms, an enable pin's output pull in its capacitance deck
POINT_COST   = 2                             # a point's own cost in devices: control statements, deck loading
NANO, PICO   = 1e-9, 1e-12

# An enabled output is held at the other rail through the operating point, as a bus is held by another
# driver, so the inner node of the output stack that the enabling device joins starts settled. A short
# pull after an operating point with the output floating leaves that node charged, and the output fast.

# The step also stays within STEP_FLOOR times the square root of the expected delay's bound over
# ENGINE_FLOOR. A slow input whose output crosses 50 % near its own crossing leaves a delay of a few
# ps on an output slew of several ns: at ss_125C_1v10 and 18.37 ns a tenth of the slew (370 ps) put
# 5.3 times the 0.2 ps floor on such a delay, and the capped step at most 0.80 times on that row.


class CharacterizeError(Exception):
    pass


# --- Deck contents ---------------------------------------------------------------

def header_of(kit, cell, corner):
    """A twin reads the header of its corner's shipped library, an own cell that of the template corner."""
    header = kit.header(corner.name) if cell.source else kit.header()
    if cell.source and (abs(header.voltage - corner.vdd) > 1e-9 or abs(header.temperature - corner.temp) > 1e-9):
        raise CharacterizeError(f"{cell.name} at {corner.name}: the corner's library is made at {header.voltage:g} V and "
                                f"{header.temperature:g} C, not at the {corner.vdd:g} V and {corner.temp:g} C of its name")
    if (bend := header.bend()) > STRAIGHT:
        raise CharacterizeError(f"{cell.name} at {corner.name}: driver waveform {header.waveform.name} leaves a straight "
                                f"ramp by {bend:.2%} of its swing time, and the decks draw straight ramps only")
    return header


def _nodes(cell):
    tied = {"VGND": "vgnd", "VNB": "vgnd", "VPB": "vpwr", "VPWR": "vpwr"}
    return [tied.get(port, port.lower()) for port in cell.ports]


def _thresholds(header, vdd, input_rising, output_rising):
    """Volts of each threshold for one input edge, and the word for the output's edge."""
    share = header.thresholds
    into, out = ("rise" if input_rising else "fall"), ("rise" if output_rising else "fall")
    lower, upper = share[f"slew_lower_threshold_pct_{out}"], share[f"slew_upper_threshold_pct_{out}"]
    first, second = (lower, upper) if output_rising else (upper, lower)
    return {
        "input": number(share[f"input_threshold_pct_{into}"] / 100 * vdd),
        "output": number(share[f"output_threshold_pct_{out}"] / 100 * vdd),
        "first": number(first / 100 * vdd),
        "second": number(second / 100 * vdd),
        "edge": out,
    }


def _starts(points):
    """1 where a slew row starts after the first, else 0; the first point takes the guess (2)."""
    return [2 if index == 0 else int(point["slew"] != points[index - 1]["slew"]) for index, point in enumerate(points)]


def ramp(start, low, high):
    """(base, shape): the PWL vector of a ramp that takes the time T is base + T * shape."""
    base, shape = [0.0, low, start, low], [0.0, 0.0, 0.0, 0.0]
    for index in range(1, SEGMENTS + 1):
        base += [start, low + (high - low) * index / SEGMENTS]
        shape += [index / SEGMENTS, 0.0]
    return base, shape


def _halt(group, corner, output_rising, low, high):
    """Condition on the watched quantity that ends a point: past the last threshold, or a driver's current released."""
    if group.timing_type == "three_state_disable":
        return "> $halting" if output_rising else "< $halting"
    return f"> {number(high + HALT * corner.vdd)}" if output_rising else f"< {number(low - HALT * corner.vdd)}"


def _halt_input(group, corner, rising, edge):
    """Condition on the input that ends a point: past its own threshold, or a disabling ramp at its end."""
    if group.timing_type == "three_state_disable":
        return f"> {number((1 - SETTLED_INPUT) * corner.vdd)}" if rising else f"< {number(SETTLED_INPUT * corner.vdd)}"
    return f"{'>' if rising else '<'} {edge['input']}"


def held_level(group, levels, vdd):
    """Volts at which a disable deck holds the output: DISABLE_LEVEL of the supply from the rail it was driven to."""
    return (1 - DISABLE_LEVEL if levels[group.data] else DISABLE_LEVEL) * vdd


def release_share(group, levels):
    """Share of the enabled current at which the driver counts as released, by the edge that the data level gives."""
    return DISABLE_SHARES["cell_rise" if group.output_edge(True, levels) else "cell_fall"]


def _block(header, corner, group, points, offset, halt):
    """The template's view of one block: an edge and side state, its point lists, thresholds and guesses."""
    rising = points[0]["rising"]
    output_rising = group.output_edge(rising, points[0]["levels"])
    disable = group.timing_type == "three_state_disable"
    swing = header.swing_per_slew()
    low = header.thresholds["slew_lower_threshold_pct_fall"] / 100 * corner.vdd
    high = header.thresholds["slew_upper_threshold_pct_rise"] / 100 * corner.vdd
    base, shape = ramp(RAMP_START, 0.0 if rising else corner.vdd, corner.vdd if rising else 0.0)
    edge = _thresholds(header, corner.vdd, rising, output_rising)
    return {
        "offset": offset,
        "count": len(points),
        "into": "rise" if rising else "fall",
        "levels": {side: number(level * corner.vdd) for side, level in sorted(points[0]["levels"].items())},
        "lists": {
            "ramps": [number(point["slew"] * NANO * swing) for point in points],
            "loads": [number(point["load"] * PICO) for point in points],
            "starts": _starts(points),
        },
        "first_load": number(points[0]["load"] * PICO),
        "ramp_base": [number(value) for value in base],
        "ramp_shape": [number(value) for value in shape],
        "held": [] if halt else [number(value if index % 2 == 0 else base[-1]) for index, value in enumerate(base)],
        "first_ramp": [number(value + float(number(points[0]["slew"] * NANO * swing)) * step) for value, step in zip(base, shape)],
        "crossed": (_halt(group, corner, output_rising, low, high) if group.timing_type == "three_state_disable"
                    else f"> {number(high)}" if output_rising else f"< {number(low)}"),
        "halt": _halt(group, corner, output_rising, low, high) if halt else "",
        "halt_input": _halt_input(group, corner, rising, edge),
        "slew_guess": number(SLEW_GUESS),
        "window_guess": number(WINDOW_GUESS[halt]),
        "edge": edge,
        "preset": number(0.0 if output_rising else corner.vdd) if group.timing_type == "three_state_enable" else "",
        "held_level": number(held_level(group, points[0]["levels"], corner.vdd)) if disable else "",
        "share": number(release_share(group, points[0]["levels"])) if disable else "",
    }


def _content(kit, cell, corner, group, parts, values, halt, pull=False):
    """The template's view of a deck: blocks of one edge and side state each, and the rules they share."""
    header = header_of(kit, cell, corner)
    pin = group.related
    offsets = [sum(len(part) for part in parts[:index]) for index in range(len(parts))]
    return {
        "cell": cell.name,
        "arc": group.key,
        "corner": corner.name,
        "related": pin,
        "watch": group.output.lower(),
        "probe": f"i(v{group.output.lower()})" if group.timing_type == "three_state_disable" else f"v({group.output.lower()})",
        "loaded": group.timing_type != "three_state_disable" and group.output != pin,
        "preset": group.timing_type == "three_state_enable",
        "pull": pull,
        "pull_resistance": number(PULL),
        "nodes": _nodes(cell),
        "saved": [f"v({pin.lower()})", f"v({group.output.lower()})", "v(vpwr)", "v(temperature)",
                  *([] if halt else [f"i(v{pin.lower()})"]),
                  *([f"i(v{group.output.lower()})"] if group.timing_type == "three_state_disable" else [])],
        "blocks": [_block(header, corner, group, part, offset, halt) for part, offset in zip(parts, offsets)],
        "points": sum(len(part) for part in parts),
        "segments": SEGMENTS,
        "steps": STEPS,
        "step_slack": STEP_SLACK,
        "step_floor": number(STEP_FLOOR),
        "share": number(ENGINE_SHARE),
        "floor": number(ENGINE_FLOOR),
        "retries": RETRIES,
        "start": number(RAMP_START),
        "release": [number(time) for time in PULL_RELEASE],
        "swing": number(header.swing_per_slew()),
        "printed": values,
    }


def _label(point, group):
    state = " ".join(f"{pin}={level}" for pin, level in sorted(point["levels"].items()))
    edge = "rise" if point["rising"] else "fall"
    load = "output held by a source" if group.timing_type == "three_state_disable" else f"load {point['load']:.6g} pF"
    return f"{group.related} {edge}{', ' + state if state else ''}, slew {point['slew']:.6g} ns, {load}"


def _rows(points):
    """Points cut into slew rows."""
    rows = []
    for index, point in enumerate(points):
        row = (point["state"], point["rising"], point["slew"])
        if index == 0 or row != (points[index - 1]["state"], points[index - 1]["rising"], points[index - 1]["slew"]):
            rows.append([])
        rows[-1].append(point)
    return rows


def blocks(points):
    """Point lists of one edge and side state each, at most BLOCK points of whole slew rows."""
    found = []
    for row in _rows(points):
        if len(row) > BLOCK:
            raise CharacterizeError(f"a slew row of {len(row)} points does not fit a block of {BLOCK}")
        same = found and (found[-1][0]["state"], found[-1][0]["rising"]) == (row[0]["state"], row[0]["rising"])
        if same and len(found[-1]) + len(row) <= BLOCK:
            found[-1].extend(row)
        else:
            found.append(list(row))
    return found


def cost(cell, points):
    """Estimated run cost of a deck, in device evaluations a time point, so the pool ends together."""
    return points * (cell.devices + POINT_COST)


def decks(kit, cell, group, corner, points, template, name, values, halt=False, pull=False, models=None):
    """[(points, deck)]: blocks packed into decks of at most BLOCK points, in order.

    models replaces the lines of the kit's section, as a bench under signoff gives its own header.
    """
    packed = []
    for part in blocks(points):
        if packed and sum(len(block) for block in packed[-1]) + len(part) <= BLOCK:
            packed[-1].append(part)
        else:
            packed.append([part])
    found = []
    for index, parts in enumerate(packed, 1):
        content = _content(kit, cell, corner, group, parts, values, halt, pull)
        label = name if len(packed) == 1 else f"{name}.{index}"
        text = spice.render(template, deck=content, models=models or kit.section(corner.process), netlist=cell.netlist,
                            temp=number(corner.temp), vdd=number(corner.vdd), process=corner.process)
        every = [point for part in parts for point in part]
        deck = spice.Deck(name=label, text=text, cell=cell.name, arc=content["arc"], vdd=corner.vdd, temp=corner.temp,
                          points=tuple(_label(point, group) for point in every), values=tuple(values),
                          cost=cost(cell, len(every)))
        found.append((every, deck))
    return found


# --- Timing ------------------------------------------------------------------------

TABLES         = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
DELAYS         = ("cell_rise", "cell_fall")
TIMING_VALUES  = ("delay", "transition", "supply", "temperature")
DISABLE_VALUES = ("delay", "transition", "enabled", "supply", "temperature")


def timing_points(group, grid):
    """Points of a group on its grid. A disable deck holds the output by a source, so the load never
    enters it and one load stands for the row."""
    loads = grid.loads[:1] if group.timing_type == "three_state_disable" else grid.loads
    return [{"state": index, "levels": dict(state), "rising": rising, "slew": slew, "load": load}
            for index, state in enumerate(group.sides)
            for rising in group.input_edges
            for slew in grid.slews
            for load in loads]


def point_key(point):
    return point["state"], point["rising"], point["slew"], point["load"]


def timing_decks(kit, cell, group, corner, points, name=None, models=None):
    """[(points, deck)] of one timing group at one corner."""
    if group.timing_type == "three_state_disable":
        return decks(kit, cell, group, corner, points, "disable.sp.j2", name or f"{cell.name}.{group.key}.{corner.name}",
                     DISABLE_VALUES, halt=True, models=models)
    return decks(kit, cell, group, corner, points, "timing.sp.j2", name or f"{cell.name}.{group.key}.{corner.name}",
                 TIMING_VALUES, halt=True, models=models)


def tables_of(group):
    """Tables that a group's points fill. A disabled output makes no transition, and its library writes zero."""
    return DELAYS if group.timing_type == "three_state_disable" else TABLES


def timing_tables(header, group, grid, found):
    """{table name: ns array [slew, load]} from {point key: row}, each entry the slowest side state.

    A disable row fills every load from its one point, and holds the delays only.
    """
    shape = (len(grid.slews), len(grid.loads))
    tables = {}
    for point in timing_points(group, grid):
        row = found.get(point_key(point))
        if row is None:
            raise CharacterizeError(f"{group.key} has no result for {_label(point, group)}")
        edge = "rise" if group.output_edge(point["rising"], point["levels"]) else "fall"
        slew = grid.slews.index(point["slew"])
        at = (slew, slice(None)) if group.timing_type == "three_state_disable" else (slew, grid.loads.index(point["load"]))
        for name, value in ((f"cell_{edge}", row["delay"] / NANO),
                            (f"{edge}_transition", row["transition"] / NANO / header.slew_derate)):
            if name not in tables_of(group):
                continue
            table = tables.setdefault(name, np.full(shape, -np.inf))
            table[at] = np.maximum(table[at], value)
    if missing := [name for name in tables_of(group) if name not in tables]:
        raise CharacterizeError(f"{group.key} has no point for {', '.join(missing)}")
    return tables


# --- Pin capacitance ------------------------------------------------------------------

CAPACITANCE_VALUES = ("delay", "transition", "charge", "standing", "window", "supply", "temperature")


def capacitance_points(group, grid):
    """Both edges at the first slew: an input in its group's first side state, an output in every state."""
    states = group.sides if group.output == group.related else group.sides[:1]
    return [{"state": index, "levels": dict(state), "rising": rising, "slew": grid.slews[0], "load": grid.loads[0]}
            for index, state in enumerate(states)
            for rising in (True, False)]


def capacitance_decks(kit, cell, group, corner, grid):
    """Decks of one pin. An enable pin's output is pulled up weakly, so that it moves on both edges."""
    pull = group.three_state
    if pull:
        sense = "positive_unate" if group.timing_sense == "negative_unate" else "negative_unate"
        group = Group(group.related, group.output, "combinational", sense, ({**group.sides[0], group.data: 0},))
    return decks(kit, cell, group, corner, capacitance_points(group, grid), "capacitance.sp.j2",
                 f"{cell.name}.{group.related}_capacitance.{corner.name}", CAPACITANCE_VALUES, pull=pull)


def off_levels(cell):
    """{pin: level} that puts a three-state output in high impedance, from its three_state expression."""
    expression = cell.three_state.strip().strip("()").strip()
    inverted = expression.startswith("!")
    pin = expression.lstrip("!").strip()
    if pin not in cell.inputs:
        raise CharacterizeError(f"{cell.name}: three_state {cell.three_state!r} is not one input pin or its inverse")
    return {pin: 0 if inverted else 1}


def output_group(cell):
    """The three-state output ramped as a pin, with its driver off and every level of the other inputs."""
    off = off_levels(cell)
    others = [pin for pin in cell.inputs if pin not in off]
    states = [{}]
    for pin in others:
        states = [{**state, pin: level} for state in states for level in (0, 1)]
    return Group(cell.output, cell.output, "combinational", "positive_unate", tuple({**off, **state} for state in states))


def pin_capacitance(group, found, vdd, where="", settled=SETTLED):
    """(rise, fall) in pF from {input rising: row}: charge drawn over the swing, less the standing current.

    settled is the most share of the charge that the standing current may carry over the window.
    """
    for rising in (True, False):
        edge = "rise" if rising else "fall"
        if rising not in found:
            raise CharacterizeError(f"pin {group.related} {edge}{where} has no capacitance result")

    # standing current of both edges first, since a driver left on can give one edge a plausible sign
    for rising in (True, False):
        row = found[rising]
        if abs(row["standing"] * row["window"]) > settled * abs(row["charge"]):
            raise CharacterizeError(f"pin {group.related} {'rise' if rising else 'fall'}{where}: the standing current at the "
                                    f"final level carries more than {settled:g} of the pin charge over the window "
                                    f"({row['standing']:.3g} A over {row['window']:.3g} s against {row['charge']:.3g} C)")

    farads = {}
    for rising in (True, False):
        edge = "rise" if rising else "fall"
        row = found[rising]
        delivered = -(row["charge"] - row["standing"] * row["window"])
        farads[edge] = (delivered if rising else -delivered) / vdd
        if farads[edge] <= 0:
            raise CharacterizeError(f"pin {group.related} {edge}{where}: the source took {farads[edge] / PICO:.4g} pF of charge "
                                    "over the swing, which has the wrong sign")
    return farads["rise"] / PICO, farads["fall"] / PICO


def output_capacitance(group, found, vdd):
    """(rise, fall) in pF of a three-state output from {(state, rising): row}, each the greatest over the states."""
    rises, falls = [], []
    for index, state in enumerate(group.sides):
        levels = " ".join(f"{pin}={level}" for pin, level in sorted(state.items()))
        # The off driver's leakage is real and subtracted. At tt_125C_1v60 it carried 0.23 % of the charge over the
        # window, while a driver left on carries many times the charge, so the output takes a share of its own.
        rise, fall = pin_capacitance(group, {rising: found[index, rising] for rising in (True, False) if (index, rising) in found},
                                     vdd, f" ({levels})", SETTLED_OFF)
        rises.append(rise)
        falls.append(fall)
    return max(rises), max(falls)


# --- Corners in one pool ------------------------------------------------------------

@dataclass
class CellTables:
    """A cell's tables at one corner. failed holds {group key: error} of timing decks that did not run."""

    cell: object
    timing: dict = field(default_factory=dict)
    capacitance: dict = field(default_factory=dict)
    grids: dict = field(default_factory=dict)
    left: dict = field(default_factory=dict)
    failed: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Job:
    """Cells of one corner on their grids: {cell name: {group key: Grid}}.

    left holds {(cell name, group key): worst midpoint} of the groups past the bound, which get no timing decks.
    """

    corner: object
    cells: tuple
    grids: dict = field(compare=False)
    left: dict = field(default_factory=dict, compare=False)


def job_decks(kit, job):
    """[(cell, group, kind, points, deck)] for every kept timing group, every input pin and every three-state output."""
    found = []
    for cell in job.cells:
        for group in cell.groups:
            if (cell.name, group.key) in job.left:
                continue
            grid = job.grids[cell.name][group.key]
            found += [(cell, group, "timing", points, deck)
                      for points, deck in timing_decks(kit, cell, group, job.corner, timing_points(group, grid))]
        for pin in cell.inputs:
            group = next(group for group in cell.groups if group.related == pin)
            grid = job.grids[cell.name][group.key]
            found += [(cell, group, "capacitance", points, deck)
                      for points, deck in capacitance_decks(kit, cell, group, job.corner, grid)]
        if cell.three_state:
            group, grid = output_group(cell), job.grids[cell.name][cell.groups[0].key]
            found += [(cell, group, "output", points, deck)
                      for points, deck in capacitance_decks(kit, cell, group, job.corner, grid)]
    return found


def characterize(kit, jobs, runner, label="points"):
    """({corner: {cell name: CellTables}}, {corner: [errors]}) with every deck of every job in one pool.

    A failed timing deck leaves its group out, held in the cell's failed, and the other groups standing. A failed
    capacitance deck, or every group failed, leaves the cell out and counts as an error of its corner.
    """
    planned = {job.corner: job_decks(kit, job) for job in jobs}
    results, failed_decks = runner.run([entry[-1] for entries in planned.values() for entry in entries], label=label)
    tables, errors = {}, {}
    for job in jobs:
        failed, broken, timing, charges, problems = set(), {}, {}, {}, []
        for cell, group, kind, block, deck in planned[job.corner]:
            if deck.name in failed_decks:
                if kind == "timing":
                    broken.setdefault(cell.name, {}).setdefault(group.key, failed_decks[deck.name])
                else:
                    problems.append(failed_decks[deck.name])
                    failed.add(cell.name)
                continue
            if kind == "timing":
                found = timing.setdefault((cell.name, group.key), {})
                found.update((point_key(point), row) for point, row in zip(block, results[deck.name], strict=True))
            elif kind == "output":
                found = charges.setdefault((cell.name, group.related), {})
                found.update(((point["state"], point["rising"]), row) for point, row in zip(block, results[deck.name], strict=True))
            else:
                found = charges.setdefault((cell.name, group.related), {})
                found.update((point["rising"], row) for point, row in zip(block, results[deck.name], strict=True))
        cells = {}
        for cell in job.cells:
            if cell.name in failed:
                continue
            entry = CellTables(cell, left={key: value for (name, key), value in job.left.items() if name == cell.name},
                               failed=broken.get(cell.name, {}))
            try:
                for pin in cell.inputs:
                    group = next(group for group in cell.groups if group.related == pin)
                    entry.capacitance[pin] = pin_capacitance(group, charges[cell.name, pin], job.corner.vdd)
                if cell.three_state:
                    entry.capacitance[cell.output] = output_capacitance(output_group(cell), charges[cell.name, cell.output],
                                                                        job.corner.vdd)
                for group in cell.groups:
                    if group.key in entry.left or group.key in entry.failed:
                        continue
                    entry.grids[group.key] = job.grids[cell.name][group.key]
                    entry.timing[group.key] = timing_tables(header_of(kit, cell, job.corner), group, entry.grids[group.key],
                                                            timing[cell.name, group.key])
            except CharacterizeError as error:
                problems.append(f"cell {cell.name} at {job.corner.name}: {error}")
                failed.add(cell.name)
                continue
            if len(entry.failed) + len(entry.left) < len(cell.groups):
                cells[cell.name] = entry
            else:
                problems += list(entry.failed.values())
        tables[job.corner], errors[job.corner] = cells, problems
    return tables, errors
