# ----------------------------------------------------------------------------
# characterize.py
# Timing and pin capacitance decks, and the tables they give
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

import numpy as np

from . import spice
from .spice import number

RAMP_START = 10e-12
MOST_STEP  = 2e-12
RETRIES    = 3
FIRST_GUESS = 100e-12
BLOCK       = 400
NANO, PICO = 1e-9, 1e-12


class CharacterizeError(Exception):
    pass


# --- Deck contents ---------------------------------------------------------------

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


def _blocks(points, rows, sides):
    """Point lists in blocks that an ngspice list variable holds whole."""
    found = []
    for offset in range(0, len(points), BLOCK):
        part = points[offset:offset + BLOCK]
        found.append({
            "offset": offset,
            "size": len(part),
            "numbers": list(range(1, len(part) + 1)),
            "lists": {
                "slews": [number(point["slew"] * NANO) for point in part],
                "loads": [number(point["load"] * PICO) for point in part],
                "rises": [int(point["rising"]) for point in part],
                "rows": rows[offset:offset + BLOCK],
                **{f"levels_{side.lower()}": [point["levels"][side] for point in part] for side in sides},
            },
        })
    return found


def _content(kit, cell, corner, group, pin, points, values):
    """The template's view of a deck: point lists, thresholds and window rules."""
    header = kit.header()
    negative = group.timing_sense == "negative_unate"
    sides = sorted({side for state in group.sides for side in state})
    rows, previous = [], None
    for point in points:
        row = (point["state"], point["rising"], point["slew"])
        rows.append(1 if row != previous else 0)
        previous = row
    return {
        "cell": cell.name,
        "arc": group.key if pin == group.related else f"pin {pin}",
        "corner": corner.name,
        "related": pin,
        "watch": group.output.lower(),
        "nodes": _nodes(cell),
        "sides": sides,
        "slews": [number(point["slew"] * NANO) for point in points],
        "loads": [number(point["load"] * PICO) for point in points],
        "blocks": _blocks(points, rows, sides),
        "guess": number(FIRST_GUESS),
        "most_step": number(MOST_STEP),
        "retries": RETRIES,
        "start": number(RAMP_START),
        "swing": number(header.swing_per_slew()),
        "vdd": number(corner.vdd),
        "falls_when": 1 if negative else 0,
        "low": number(header.thresholds["slew_lower_threshold_pct_fall"] / 100 * corner.vdd),
        "high": number(header.thresholds["slew_upper_threshold_pct_rise"] / 100 * corner.vdd),
        "rise": _thresholds(header, corner.vdd, True, not negative),
        "fall": _thresholds(header, corner.vdd, False, negative),
        "printed": values,
    }


def _deck(kit, cell, corner, template, name, content, labels):
    text = spice.render(template, deck=content, models=kit.section(corner.process), netlist=cell.netlist,
                        temp=number(corner.temp), vdd=number(corner.vdd), process=corner.process)
    return spice.Deck(name=name, text=text, cell=cell.name, arc=content["arc"], vdd=corner.vdd, temp=corner.temp,
                      points=tuple(labels), values=tuple(content["printed"]))


def _label(point, group):
    state = " ".join(f"{pin}={level}" for pin, level in sorted(point["levels"].items()))
    edge = "rise" if point["rising"] else "fall"
    return f"{group.related} {edge}{', ' + state if state else ''}, slew {point['slew']:.6g} ns, load {point['load']:.6g} pF"


# --- Timing ------------------------------------------------------------------------

TIMING_VALUES = ("delay", "transition", "supply", "temperature")


def timing_points(group, grid):
    return [{"state": index, "levels": dict(state), "rising": rising, "slew": slew, "load": load}
            for index, state in enumerate(group.sides)
            for rising in (True, False)
            for slew in grid.slews
            for load in grid.loads]


def timing_deck(kit, cell, group, corner, grid):
    points = timing_points(group, grid)
    content = _content(kit, cell, corner, group, group.related, points, TIMING_VALUES)
    return _deck(kit, cell, corner, "timing.sp.j2", f"{cell.name}.{group.key}.{corner.name}", content,
                 [_label(point, group) for point in points])


def timing_tables(kit, group, grid, rows):
    """{table name: ns array [slew, load]}, each entry the slowest side state."""
    header = kit.header()
    points = timing_points(group, grid)
    shape = (len(grid.slews), len(grid.loads))
    tables = {}
    for point, row in zip(points, rows, strict=True):
        rises = group.output_edge(point["rising"])
        edge = "rise" if rises else "fall"
        at = (grid.slews.index(point["slew"]), grid.loads.index(point["load"]))
        for name, value in ((f"cell_{edge}", row["delay"] / NANO),
                            (f"{edge}_transition", row["transition"] / NANO / header.slew_derate)):
            table = tables.setdefault(name, np.full(shape, -np.inf))
            table[at] = max(table[at], value)
    for name, table in tables.items():
        if not np.isfinite(table).all():
            raise CharacterizeError(f"{group.key} {name} has entries that no point filled")
    return tables


# --- Pin capacitance ------------------------------------------------------------------

CAPACITANCE_VALUES = ("delay", "transition", "charge", "standing", "window", "supply", "temperature")


def capacitance_points(group, grid):
    state = group.sides[0]
    return [{"state": 0, "levels": dict(state), "rising": rising, "slew": grid.slews[0], "load": grid.loads[0]}
            for rising in (True, False)]


def capacitance_deck(kit, cell, group, corner, grid):
    points = capacitance_points(group, grid)
    content = _content(kit, cell, corner, group, group.related, points, CAPACITANCE_VALUES)
    return _deck(kit, cell, corner, "capacitance.sp.j2", f"{cell.name}.{group.related}_capacitance.{corner.name}",
                 content, [_label(point, group) for point in points])


def pin_capacitance(group, grid, rows, vdd):
    """(rise, fall) in pF: charge drawn over the swing, less the standing current."""
    found = {}
    for point, row in zip(capacitance_points(group, grid), rows, strict=True):
        delivered = -(row["charge"] - row["standing"] * row["window"])
        farads = (delivered if point["rising"] else -delivered) / vdd
        if farads <= 0:
            edge = "rise" if point["rising"] else "fall"
            raise CharacterizeError(f"pin {group.related} {edge}: the source took {farads / PICO:.4g} pF of charge "
                                    "over the swing, which has the wrong sign")
        found["rise" if point["rising"] else "fall"] = farads / PICO
    return found["rise"], found["fall"]


# --- One corner ---------------------------------------------------------------------

@dataclass
class CellTables:
    cell: object
    timing: dict = field(default_factory=dict)
    capacitance: dict = field(default_factory=dict)
    grids: dict = field(default_factory=dict)


def corner_decks(kit, cells, corner, grids):
    """[(cell, group, kind, deck)] for every timing group and input pin."""
    found = []
    for cell in cells:
        for group in cell.groups:
            found.append((cell, group, "timing", timing_deck(kit, cell, group, corner, grids[cell.name][group.key])))
        for pin in cell.inputs:
            group = next(group for group in cell.groups if group.related == pin)
            found.append((cell, group, "capacitance", capacitance_deck(kit, cell, group, corner, grids[cell.name][group.key])))
    return found


def characterize(kit, cells, corner, grids, runner):
    """({cell name: CellTables}, [errors]). A cell with any failed deck is left out."""
    planned = corner_decks(kit, cells, corner, grids)
    results, errors = runner.run([deck for *_, deck in planned], label=corner.name)
    tables, failed = {}, set()
    for cell, group, kind, deck in planned:
        if deck.name not in results:
            failed.add(cell.name)
            continue
        grid = grids[cell.name][group.key]
        entry = tables.setdefault(cell.name, CellTables(cell))
        entry.grids[group.key] = grid
        try:
            if kind == "timing":
                entry.timing[group.key] = timing_tables(kit, group, grid, results[deck.name])
            else:
                entry.capacitance[group.related] = pin_capacitance(group, grid, results[deck.name], corner.vdd)
        except CharacterizeError as error:
            errors.append(f"deck {deck.name} (cell {cell.name}): {error}")
            failed.add(cell.name)
    for name in failed:
        tables.pop(name, None)
    return tables, errors
