# ----------------------------------------------------------------------------
# bench.py
# Engine benchmark: first and current engine side by side
# ----------------------------------------------------------------------------

import shutil
import time

from . import cells, characterize, corners, grid, law, mapping, spice, tristate
from .cells import ROOT
from .characterize import NANO, PICO, _label, _nodes, _thresholds, timing_points
from .kit import Kit
from .spice import number

CORNERS     = ("tt_025C_1v80", "tt_n40C_1v10")
INVERTERS   = ("mv_inv_wp1", "mv_inv_wp3")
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
    began = time.monotonic()
    results, failed = runner.run(decks, label="bench")
    if failed:
        raise BenchError("; ".join(failed.values()))
    return time.monotonic() - began, results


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


def rate(points, seconds, workers):
    """Points per core-second."""
    if seconds <= 0 or workers < 1:
        raise BenchError(f"{points} points in {seconds:.6g} s on {workers} workers give no rate")
    return points / (seconds * workers)


def idle_share(runs, workers, began, ended):
    """Share of a pool's run after its first worker fell idle; a worker that ran nothing was idle from the start."""
    if ended <= began:
        raise BenchError(f"the run ended at {ended:.6g} s, not after its start at {began:.6g} s")
    last = {}
    for run in runs:
        if not began <= run.began <= run.ended <= ended:
            raise BenchError(f"deck {run.name} ran from {run.began:.6g} s to {run.ended:.6g} s, outside the pool's run")
        last[run.worker] = max(last.get(run.worker, run.ended), run.ended)
    if len(last) > workers:
        raise BenchError(f"{len(last)} workers ran decks in a pool of {workers}")
    idle = min(last.values()) if len(last) == workers else began
    return (ended - idle) / (ended - began)


def cell_costs(planned, runs):
    """{cell name: (points, seconds, time points)} summed over every deck of the cell that ran."""
    by_name = {run.name: run for run in runs}
    found = {}
    for cell, _, _, points, deck in planned:
        run = by_name.get(deck.name)
        if run is None:
            raise BenchError(f"deck {deck.name} has no timed run; was it read from a cache?")
        if run.timepoints is None:
            raise BenchError(f"deck {deck.name} printed no time point count")
        total = found.setdefault(cell.name, [0, 0.0, 0])
        total[0] += len(points)
        total[1] += run.ended - run.began
        total[2] += run.timepoints
    return {name: tuple(total) for name, total in found.items()}


def _inverters(kit, job, planned, results, seconds, folder, jobs):
    """(points, first engine, current engine) in points per core-second; the current engine's from the whole-corner run."""
    entries = [(cell, group, deck) for cell, group, kind, _, deck in planned if kind == "timing" and cell.name in INVERTERS]
    if not entries:
        return None
    groups = list({(cell.name, group.key): (cell, group) for cell, group, _ in entries}.values())
    new_decks = [deck for _, _, deck in entries]
    first = spice.Runner(folder / "first", jobs, progress=False, environment={})
    old_decks = [first_deck(kit, cell, group, job.corner, job.grids[cell.name][group.key]) for cell, group in groups]
    _, old_results = _timed(first, old_decks)
    compare(old_decks, old_results, new_decks, results)
    points = sum(len(deck.points) for deck in new_decks)
    old_seconds = sum(run.ended - run.began for run in first.timed)
    new_seconds = sum(seconds[deck.name] for deck in new_decks)
    return points, rate(points, old_seconds, 1), rate(points, new_seconds, 1)


def bench_points(arguments):
    """Whole corners from an empty cache, each cell's cost a point, and the inverters' timing decks on both engines."""
    kit = Kit()
    chosen = cells.chosen(arguments.cells)
    folder = ROOT / "build" / "bench"
    for name in arguments.corners:
        corner = corners.parse(name)
        corner_grid = grid.load(corner, chosen)
        planned_job = grid.job(corner, corner_grid, chosen)
        if planned_job is None:
            raise BenchError(f"every group of the chosen cells misses the bound between grid points at {corner.name}")
        planned = characterize.job_decks(kit, planned_job)
        shutil.rmtree(folder, ignore_errors=True)
        runner = spice.Runner(folder / "whole", arguments.jobs, progress=False)
        decks = [entry[-1] for entry in planned]
        began = time.monotonic()
        results, failed = runner.run(decks, label="bench")
        ended = time.monotonic()
        if failed:
            raise BenchError("; ".join(failed.values()))
        points = sum(len(deck.points) for deck in decks)
        share = idle_share(runner.timed, runner.jobs, began, ended)
        costs = cell_costs(planned, runner.timed)
        deck_seconds = {run.name: run.ended - run.began for run in runner.timed}
        left = ", ".join(f"{cell} {key}" for cell, key in planned_job.left) or "none"

        print(f"{corner.name}: {len(planned_job.cells)} cells, every deck from an empty cache (groups left out: {left})")
        print(f"  {'Points':<36}{points:>10}")
        print(f"  {'Workers':<36}{runner.jobs:>10}")
        print(f"  {'Wall time (s)':<36}{ended - began:>10.1f}")
        print(f"  {'Points per core-second':<36}{rate(points, ended - began, runner.jobs):>10.1f}")
        print(f"  {'Share after the first worker idled':<36}{share:>10.3f}")
        print(f"  {'Cell':<14}{'Points':>8}{'ms a point':>13}{'Time points a point':>22}")
        for cell in planned_job.cells:
            count, seconds, steps = costs[cell.name]
            print(f"  {cell.name:<14}{count:>8}{seconds / count * 1e3:>13.2f}{steps / count:>22.0f}")
        if row := _inverters(kit, planned_job, planned, results, deck_seconds, folder, arguments.jobs):
            count, old, new = row
            print(f"  Inverters' timing decks, {count} points: first engine {old:.1f}, current engine {new:.1f} "
                  "points per core-second")
    shutil.rmtree(folder, ignore_errors=True)
    return 0


def add_parser(commands):
    bench = commands.add_parser("bench", help="benchmarks")
    benches = bench.add_subparsers(dest="bench", required=True)
    points = benches.add_parser("points", help="whole corners from an empty cache: points per core-second and each cell's cost")
    points.add_argument("--corners", nargs="+", default=list(CORNERS))
    points.add_argument("--cells", nargs="+")
    points.add_argument("-j", "--jobs", type=int)
    points.set_defaults(handler=bench_points)
    mapping.add_parser(benches)
    tristate.add_parser(benches)
    law.add_bench_parser(benches)
    return benches
