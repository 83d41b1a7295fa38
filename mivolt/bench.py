# ----------------------------------------------------------------------------
# bench.py
# Engine benchmark: first and current engine side by side
# ----------------------------------------------------------------------------

import shutil
import time

from . import cells, characterize, corners, grid, mapping, spice, tristate
from .cells import ROOT
from .characterize import NANO, PICO, _label, _nodes, _thresholds, timing_points
from .kit import Kit
from .spice import number

CORNERS     = ("tt_025C_1v80", "tt_n40C_1v10")
FIRST_BLOCK = 400       # the first engine's list variables hold about a thousand entries
FIRST_STEP  = 2e-12
FIRST_GUESS = 100e-12
AGREE_SHARE = 0.01      # share of the first engine's delay or transition, or the floor if larger
AGREE_FLOOR = 0.5e-12


class BenchError(Exception):
    pass


# --- First engine ----------------------------------------------------------------

def first_deck(kit, cell, group, corner, grid_of_group):
    """The first engine's deck of one timing group: every point in one deck, alterparam and reset between points."""
    header = kit.header()
    points = timing_points(group, grid_of_group)
    negative = group.timing_sense == "negative_unate"
    sides = sorted({side for state in group.sides for side in state})
    rows, previous = [], None
    for point in points:
        row = (point["state"], point["rising"], point["slew"])
        rows.append(1 if row != previous else 0)
        previous = row
    blocks = []
    for offset in range(0, len(points), FIRST_BLOCK):
        part = points[offset:offset + FIRST_BLOCK]
        blocks.append({
            "offset": offset,
            "size": len(part),
            "numbers": list(range(1, len(part) + 1)),
            "lists": {
                "slews": [number(point["slew"] * NANO) for point in part],
                "loads": [number(point["load"] * PICO) for point in part],
                "rises": [int(point["rising"]) for point in part],
                "rows": rows[offset:offset + FIRST_BLOCK],
                **{f"levels_{side.lower()}": [point["levels"][side] for point in part] for side in sides},
            },
        })
    content = {
        "cell": cell.name, "arc": group.key, "corner": corner.name, "related": group.related,
        "watch": group.output.lower(), "nodes": _nodes(cell), "sides": sides,
        "slews": [number(point["slew"] * NANO) for point in points],
        "loads": [number(point["load"] * PICO) for point in points],
        "blocks": blocks, "guess": number(FIRST_GUESS), "most_step": number(FIRST_STEP),
        "retries": characterize.RETRIES, "start": number(characterize.RAMP_START),
        "swing": number(header.swing_per_slew()), "vdd": number(corner.vdd), "falls_when": 1 if negative else 0,
        "low": number(header.thresholds["slew_lower_threshold_pct_fall"] / 100 * corner.vdd),
        "high": number(header.thresholds["slew_upper_threshold_pct_rise"] / 100 * corner.vdd),
        "rise": _thresholds(header, corner.vdd, True, not negative),
        "fall": _thresholds(header, corner.vdd, False, negative),
        "printed": characterize.TIMING_VALUES,
    }
    text = spice.render("first/timing.sp.j2", deck=content, models=kit.section(corner.process), netlist=cell.netlist,
                        temp=number(corner.temp), vdd=number(corner.vdd), process=corner.process)
    return spice.Deck(name=f"{cell.name}.{group.key}.{corner.name}.first", text=text, cell=cell.name, arc=group.key,
                      vdd=corner.vdd, temp=corner.temp, points=tuple(_label(point, group) for point in points),
                      values=characterize.TIMING_VALUES)


# --- Benchmark -----------------------------------------------------------------------

def _timed(runner, decks):
    began = time.perf_counter()
    results, failed = runner.run(decks, label="bench")
    if failed:
        raise BenchError("; ".join(failed.values()))
    return time.perf_counter() - began, results


def compare(first_decks, first_results, current_decks, current_results):
    """BenchError at the first point where the two engines differ, or that the current engine lacks.

    The first engine's 2 ps step moves a 10 ps transition by up to a quarter of a ps, so the 1 % has a floor.
    """
    current = {(deck.cell, deck.arc, label): row for deck in current_decks
               for label, row in zip(deck.points, current_results[deck.name], strict=True)}
    for deck in first_decks:
        for number, (label, row) in enumerate(zip(deck.points, first_results[deck.name], strict=True), 1):
            other = current.get((deck.cell, deck.arc, label))
            if other is None:
                raise BenchError(f"deck {deck.name}, {deck.point_text(number)}: the current engine has no result")
            for name in ("delay", "transition"):
                if abs(other[name] - row[name]) > max(AGREE_SHARE * abs(row[name]), AGREE_FLOOR):
                    raise BenchError(f"deck {deck.name}, {deck.point_text(number)}: {name} {row[name] / PICO:.4g} ps "
                                     f"against {other[name] / PICO:.4g} ps from the current engine, past "
                                     f"{AGREE_SHARE * 100:g} % or {AGREE_FLOOR / PICO:g} ps")


def bench_points(arguments):
    """Table points per core-second of both engines at each corner, from an empty cache, once they agree."""
    kit = Kit()
    chosen = cells.chosen(arguments.cells or [name for name in cells.CHARACTERISED if not cells.cell(name).three_state])
    if three_state := [cell.name for cell in chosen if cell.three_state]:
        raise BenchError(f"the first engine has no three-state decks, so {', '.join(three_state)} cannot be compared")
    folder = ROOT / "build" / "bench"
    print(f"{'Corner':<14}{'Points':>8}{'Workers':>9}{'First engine (pt/core-s)':>27}{'Current engine (pt/core-s)':>29}")
    for name in arguments.corners:
        corner = corners.parse(name)
        grids = grid.load(corner, chosen).grids(chosen)
        shutil.rmtree(folder, ignore_errors=True)
        first = spice.Runner(folder / "first", arguments.jobs, progress=False, environment={})
        current = spice.Runner(folder / "current", arguments.jobs, progress=False)
        old_decks = [first_deck(kit, cell, group, corner, grids[cell.name][group.key]) for cell in chosen for group in cell.groups]
        new_decks = [deck for cell in chosen for group in cell.groups
                     for _, deck in characterize.timing_decks(kit, cell, group, corner, timing_points(group, grids[cell.name][group.key]))]
        points = sum(len(deck.points) for deck in new_decks)
        old_seconds, old_results = _timed(first, old_decks)
        new_seconds, new_results = _timed(current, new_decks)
        compare(old_decks, old_results, new_decks, new_results)
        print(f"{corner.name:<14}{points:>8}{current.jobs:>9}{points / (old_seconds * first.jobs):>27.1f}"
              f"{points / (new_seconds * current.jobs):>29.1f}")
    shutil.rmtree(folder, ignore_errors=True)
    return 0


def add_parser(commands):
    bench = commands.add_parser("bench", help="benchmarks")
    benches = bench.add_subparsers(dest="bench", required=True)
    points = benches.add_parser("points", help="table points per core-second of the first and the current engine")
    points.add_argument("--corners", nargs="+", default=list(CORNERS))
    points.add_argument("--cells", nargs="+")
    points.add_argument("-j", "--jobs", type=int)
    points.set_defaults(handler=bench_points)
    mapping.add_parser(benches)
    tristate.add_parser(benches)
