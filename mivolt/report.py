# ----------------------------------------------------------------------------
# report.py
# Pending list check and run-time benchmark
# ----------------------------------------------------------------------------

import re
import shutil
import time

from .cells import ROOT

PENDING = ROOT / "signoff" / "pending"

# Figures and checks that gate accuracy, which may never stand on the pending list.
GATES = (
    ("reference",                  "kit median"),
    ("fit.heldout_error_pct",      "fit error"),
    ("fit.crossover_error_mv",     "crossover"),
    ("fit.pfet_ratio_error_pct",   "crossover"),
    ("derate.excess",              "unseen points"),
    ("derate.written_excess",      "unseen points"),
    ("derate.inversion",           "unseen points"),
    ("path.error_pct",             "timed paths"),
    ("path.chain_derate_error_pct", "timed paths"),
)


class PendingError(Exception):
    pass


# --- Pending list ------------------------------------------------------------------

def pending_rows(text, source="signoff/pending"):
    """[(key, reason)] of the list; a row needs a key and a reason of three words or more."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split(None, 1)
        key, reason = words[0], (words[1].strip() if len(words) > 1 else "")
        if key.count(":") < 1 or not re.fullmatch(r"[\w.*/:+-]+", key):
            raise PendingError(f"{source} line {number}: {key!r} is not a key such as NAME:CHECK:ITEM")
        if len(reason.split()) < 3:
            raise PendingError(f"{source} line {number}: {key} needs a reason of three words or more")
        rows.append((key, reason))
    keys = [key for key, _ in rows]
    if doubled := sorted({key for key in keys if keys.count(key) > 1}):
        raise PendingError(f"{source}: {doubled[0]} stands twice")
    return rows


def gate_rows(rows):
    """Rows that name an accuracy gate."""
    found = []
    for key, _ in rows:
        parts = re.split(r"[:/]", key)
        for figure, kind in GATES:
            if figure in parts or any(part.startswith(figure + ".") or part.endswith("." + figure) for part in parts):
                found.append((key, kind))
    return found


def pending_command(arguments):
    if not PENDING.is_file():
        raise PendingError(f"{PENDING} is missing")
    rows = pending_rows(PENDING.read_text())
    if gates := gate_rows(rows):
        raise PendingError("an accuracy gate stands on the pending list: "
                           + ", ".join(f"{key} ({kind})" for key, kind in gates))
    print(f"signoff/pending: {len(rows)} rows, no accuracy gate among them")
    return 0


# --- Benchmark ---------------------------------------------------------------------

def bench_points(arguments):
    """Table points per core-second at one corner, from an empty cache and from a full one."""
    from . import cells, characterize, corners, grid, spice
    from .kit import Kit

    kit = Kit()
    corner = corners.parse(arguments.corner)
    chosen = cells.chosen(arguments.cells)
    grids = grid.corner_grids(corner, chosen)
    folder = ROOT / "build" / "bench"
    shutil.rmtree(folder, ignore_errors=True)
    runner = spice.Runner(folder, arguments.jobs, progress=False)
    points = sum(len(deck.points) for *_, deck in characterize.corner_decks(kit, chosen, corner, grids))
    print(f"{len(chosen)} cells at {corner.name}: {points} points on {runner.jobs} workers")
    for label in ("cold cache", "warm cache"):
        began = time.perf_counter()
        _, errors = characterize.characterize(kit, chosen, corner, grids, runner)
        seconds = time.perf_counter() - began
        if errors:
            raise PendingError("; ".join(errors))
        print(f"{label:<11} {seconds:8.2f} s  {points / (seconds * runner.jobs):10.1f} points per core-second")
    shutil.rmtree(folder, ignore_errors=True)
    return 0


def add_parsers(commands):
    check = commands.add_parser("pending", help="check signoff/pending: rows well formed, no accuracy gate")
    check.set_defaults(handler=pending_command)

    bench = commands.add_parser("bench", help="benchmarks and figures")
    benches = bench.add_subparsers(dest="bench", required=True)
    points = benches.add_parser("points", help="table points per core-second, cold and warm cache")
    points.add_argument("--corner", default="tt_025C_1v80")
    points.add_argument("--cells", nargs="+")
    points.add_argument("-j", "--jobs", type=int)
    points.set_defaults(handler=bench_points)
