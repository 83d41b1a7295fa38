# ----------------------------------------------------------------------------
# report.py
# Pending list check and corner table
# ----------------------------------------------------------------------------

import json
import re
import subprocess
import tomllib
from pathlib import Path

from . import cells, characterize, configure, corners, derate, grid, law
from .cells import ROOT
from .kit import Kit

PENDING = ROOT / "signoff" / "pending"
SIGNOFF = ROOT / "signoff"

# Figures and checks that gate accuracy, which may never stand on the pending list.
GATES = (
    ("reference",                  "kit median"),
    ("fit.heldout_error_pct",      "fit error"),
    ("fit.unseen_error_pct",       "fit error"),
    ("fit.crossover_error_mv",     "crossover"),
    ("fit.law_crossing_error_mv",  "crossover"),
    ("fit.worked_example_mv",      "crossover"),
    ("fit.pfet_ratio_error_pct",   "crossover"),
    ("derate.step_excess",         "unseen points"),
    ("derate.excess",              "unseen points"),
    ("derate.written_excess",      "unseen points"),
    ("derate.inversion",           "unseen points"),
    ("path.error_pct",             "timed paths"),
    ("path.chain_derate_error_pct", "timed paths"),
    ("tristate.z_capacitance_error_pct", "second method"),
    ("tristate.disable_excess",    "second method"),
    ("enable.enable_excess",       "second method"),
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


def configurations(folder=SIGNOFF):
    """[(path, data)] of every configuration under signoff/."""
    found = []
    for path in sorted(folder.glob("*.toml")):
        try:
            found.append((path, tomllib.loads(path.read_text())))
        except tomllib.TOMLDecodeError as error:
            raise PendingError(f"{path}: {error}") from None
    return found


def spec_figures(folder=SIGNOFF):
    """{(configuration, row name): figure} of every [[spec]] row under signoff/."""
    found = {}
    for path, data in configurations(folder):
        for row in data.get("spec", []):
            if "name" not in row or "figure" not in row:
                raise PendingError(f"{path}: a [[spec]] row needs a name and a figure")
            # an included part (cells_ci.derate) holds rows of the configuration that includes it
            found[path.stem.split(".")[0], row["name"]] = row["figure"]
    return found


def gate_rows(rows, figures=None):
    """Rows that name an accuracy gate, by its figure or by the [[spec]] row that bounds it."""
    figures = spec_figures() if figures is None else figures
    found = []
    for key, _ in rows:
        parts = re.split(r"[:/]", key)
        if len(parts) >= 3 and parts[1] == "spec" and (parts[0], parts[2]) in figures:
            parts.append(figures[parts[0], parts[2]])
        for figure, kind in GATES:
            if figure in parts or any(part.startswith(figure + ".") or part.endswith("." + figure) for part in parts):
                found.append((key, kind))
    return found


# --- Corners without a library -------------------------------------------------------

def _matches(pattern, name):
    """Only * is special, as in signoff's own keys."""
    return re.fullmatch(".*".join(map(re.escape, pattern.split("*"))), name) is not None


def bare_corners(folder=SIGNOFF):
    """{configuration: [names of [[corner]] entries with no lib]} of every configuration under signoff/."""
    found = {}
    for path, data in configurations(folder):
        for corner in data.get("corner", []):
            if "name" not in corner:
                raise PendingError(f"{path}: a [[corner]] needs a name")
            if not corner.get("lib"):
                found.setdefault(path.stem, []).append(corner["name"])
    return found


def unlisted_corners(rows, bare):
    """[(configuration, corner)] with no lib that no row NAME:liberty:CORNER/present covers."""
    listed = [key.split(":", 2) for key, _ in rows if key.count(":") == 2 and key.split(":")[1] == "liberty"]
    return [(name, corner) for name, names in bare.items() for corner in names
            if not any(_matches(owner, name) and _matches(item, f"{corner}/present") for owner, _, item in listed)]


def unlisted_fits(rows, written):
    """(section, device) pairs of the device law not written for the derating and not listed as mivolt:law:DEVICE/SECTION."""
    keys = {key for key, _ in rows}
    return [(section, device) for section in corners.PROCESSES for device in law.DEVICES
            if (section, device) not in written and f"mivolt:law:{device}/{section}" not in keys]


def unlisted_derate(rows, domains):
    """Keys of the cell edges and unseen corners outside a committed step derate domain that are not listed.

    An edge's row must give the model's error at every unseen corner of the domain, as CORNER and a figure.
    """
    reasons = dict(rows)
    missing = []
    for section, found in domains.items():
        for name, _, _ in found.outside:
            key = f"mivolt:derate:{name}/{section}"
            if key not in reasons or not all(re.search(rf"\b{corner} \d+\.\d+", reasons[key]) for corner in found.corners):
                missing.append(key)
        missing += [f"mivolt:derate:{name}" for name, _ in found.outside_corners if f"mivolt:derate:{name}" not in reasons]
    return missing


def pending_command(arguments):
    if not PENDING.is_file():
        raise PendingError(f"{PENDING} is missing")
    rows = pending_rows(PENDING.read_text())
    if gates := gate_rows(rows):
        raise PendingError("an accuracy gate stands on the pending list: "
                           + ", ".join(f"{key} ({kind})" for key, kind in gates))
    # signoff 1.6c notes a corner with no lib but judges no item of it once [[spec]] rows stand in a configuration
    if missing := unlisted_corners(rows, bare_corners()):
        raise PendingError("corners with no lib are not on the pending list: "
                           + ", ".join(f"{name}:liberty:{corner}/present" for name, corner in missing))
    # the law rows leave out a section whose fits are not both written, so the list must carry each missed fit
    if missing := unlisted_fits(rows, set(law.read_parameters())):
        raise PendingError("device law fits that are not written are not on the pending list: "
                           + ", ".join(f"mivolt:law:{device}/{section}" for section, device in missing))
    # the step derate rows judge only the domain, so the list must carry what it leaves out
    if missing := unlisted_derate(rows, derate.read_domain()):
        raise PendingError("cell edges and corners outside the step derate's domain are not on the pending list with "
                           "the model's error at each unseen corner: "
                           + ", ".join(missing))
    print(f"signoff/pending: {len(rows)} rows, no accuracy gate among them, every corner with no lib, every "
          "unwritten fit and everything outside the step derate's domain listed")
    return 0


# --- Corner table ----------------------------------------------------------------------

TABLE   = ROOT / "doc" / "corner_table.rst"
REPORTS = (ROOT / "build" / "signoff" / "cells" / "report.json", ROOT / "build" / "signoff" / "cells_ci" / "report.json")


def read_report(path):
    """(configuration, verdict, [items]) of one signoff report.json."""
    try:
        data = json.loads(Path(path).read_text())
        return data["name"], data["verdict"], [item for check in data["checks"].values() for item in check["items"]]
    except FileNotFoundError:
        raise PendingError(f"{path} is missing; run signoff on its configuration first") from None
    except (json.JSONDecodeError, KeyError, TypeError, AttributeError) as error:
        raise PendingError(f"{path} is no signoff report: {error!r}") from None


def corner_items(corner, reports):
    """(configuration, verdict, [items that name the corner]) of the first report that judged the corner, or None."""
    for name, verdict, items in reports:
        if found := [item for item in items if corner in item.get("name", "").split("/")]:
            return name, verdict, found
    return None


def corner_verdict(items):
    """pass, open (every miss on the pending list) or fail, with the count of items passed."""
    missed = [item for item in items if item.get("status") != "pass"]
    word = "pass" if not missed else "open" if all("pending" in item for item in missed) else "fail"
    return word, len(items) - len(missed)


def written_points(corner_grid, chosen):
    """Timing points of the groups that meet the bound, the ones that a library writes."""
    left = grid.misses(corner_grid, chosen)
    return sum(len(characterize.timing_points(group, grid.Grid(corner_grid.slews[cell.name, group.key],
                                                                 corner_grid.loads[cell.name, group.key])))
               for cell in chosen for group in cell.groups if (cell.name, group.key) not in left)


def corner_row(corner, corner_grid, chosen, judged, earlier=None):
    """[corner, points, (points on earlier grids,) slews a group, worst written midpoint, groups left out, signoff].

    earlier is {corner: CornerGrid or None} of an earlier revision's grids, or None for no such column.
    """
    left = grid.misses(corner_grid, chosen)
    kept = [(cell, group) for cell in chosen for group in cell.groups if (cell.name, group.key) not in left]
    counts = [len(corner_grid.slews[cell.name, group.key]) for cell, group in kept] or [0]
    worst = "no group written"
    if kept:
        cell, group = max(kept, key=lambda pair: corner_grid.midpoint[pair[0].name, pair[1].key])
        worst = f"{grid.share(corner_grid.midpoint[cell.name, group.key])} ({cell.name} {group.key})"
    missing = ", ".join(f"{name} {key} {grid.share(value)}" for (name, key), value in left.items()) or "none"
    if judged is None:
        verdict = "not run"
    else:
        configuration, _, items = judged
        word, passed = corner_verdict(items)
        verdict = f"{word}, {passed} of {len(items)} items ({configuration})"
    before = []
    if earlier is not None:
        before = [str(written_points(earlier[corner], chosen)) if earlier.get(corner) else "no grid"]
    return [corner.name, str(written_points(corner_grid, chosen)), *before, f"{min(counts)} to {max(counts)}", worst,
            missing, verdict]


def earlier_grids(revision, built, chosen, root=ROOT):
    """{corner: CornerGrid or None} of the grid files committed at a git revision."""
    found = {}
    for corner in built:
        name = grid.path(corner, root / "grids").relative_to(root).as_posix()
        shown = subprocess.run(["git", "-C", str(root), "show", f"{revision}:{name}"], capture_output=True, text=True)
        if shown.returncode and ("exists on disk, but not in" in shown.stderr or "does not exist in" in shown.stderr):
            found[corner] = None
            continue
        if shown.returncode:
            raise PendingError(f"git show {revision}:{name}: {shown.stderr.strip()}")
        try:
            found[corner] = grid.read(Path(name), chosen, f"python -m mivolt grid {corner.process}", shown.stdout)
        except grid.GridError as error:
            raise PendingError(f"{name} at {revision}: {error}") from None
    return found


def corner_table(rows, reports, earlier=None):
    """reStructuredText of the corner table, its first line naming the generator; earlier names the revision compared."""
    header = ["Corner", "Timing points", *([f"Timing points at {earlier}"] if earlier else []), "Slews a group",
              "Worst written midpoint", "Groups left out", "signoff"]
    generator = "python -m mivolt corner-table" + (f" --earlier {earlier}" if earlier else "")
    lines = [f".. Generated by {generator}; do not edit.", "",
             ".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines += [f"   * - {row[0]}", *(f"     - {value}" for value in row[1:])]
    verdicts = "; ".join(f"{name} {verdict}" for name, verdict, _ in reports)
    return "\n".join(lines + ["", f"Verdicts of the signoff runs read: {verdicts}.", ""])


def corner_table_command(arguments):
    kit = Kit()
    chosen = [cells.cell(name) for name in cells.CHARACTERISED]
    reports = [read_report(path) for path in arguments.reports]
    built = [corners.base("tt"), *configure.acceptance_built(kit)]
    earlier = earlier_grids(arguments.earlier, built, chosen) if arguments.earlier else None
    rows = [corner_row(corner, grid.load(corner, chosen), chosen, corner_items(corner.name, reports), earlier)
            for corner in built]
    TABLE.write_text(corner_table(rows, reports, arguments.earlier))
    print(f"wrote {TABLE.relative_to(ROOT)}: {len(rows)} corners")
    return 0


def add_parsers(commands):
    check = commands.add_parser("pending", help="check signoff/pending: rows well formed, no accuracy gate, corners with no lib listed")
    check.set_defaults(handler=pending_command)
    table = commands.add_parser("corner-table", help="the datasheet's corner table from the grids and signoff's reports")
    table.add_argument("--report", dest="reports", nargs="+", default=list(REPORTS),
                       help="signoff report.json files, the first that judged a corner giving its verdict")
    table.add_argument("--earlier", metavar="REVISION", help="a git revision whose grid files give a column of timing points")
    table.set_defaults(handler=corner_table_command)
