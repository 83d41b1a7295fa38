# ----------------------------------------------------------------------------
# survey.py
# Kit median survey of the twins over shipped corners
# ----------------------------------------------------------------------------

import csv
import json
import math
import os
import re
import statistics
import tomllib
from bisect import bisect_right
from dataclasses import dataclass
from pathlib import Path

from matplotlib import colormaps
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from .cells import ROOT

COMMAND  = "python -m mivolt survey"
SIGNOFF  = "signoff run signoff/twin_survey.toml"
FOLDER   = ROOT / "build" / "signoff" / "twin_survey"
OUTPUT   = ROOT / "reports" / "twin_survey.md"
PLOTS    = "survey"                 # under the build folder
PREFIX   = "sky130_fd_sc_hd__"

# reference_plain_pct of signoff/twins.limits.toml
BOUND_PCT = 25

FIGURE   = re.compile(r"kit_median_error_(?P<corner>.+)_plain_pct")
COLUMNS  = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
CLASSES  = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
DELAYS   = ("cell_rise", "cell_fall")
FIRST    = "0 0"                    # slew 0.01 ns, load 0.0005 pF at every shipped corner
TIMED    = ("inv_1", "nand4_1", "nor4_1", "mux2i_1")    # ebufn_2's loads start at 3.25 fF instead
EDGES    = (-50, -25, -10, -5, 0, 5, 10, 25, 50)    # %
STATUSES = {"pass": True, "fail": False}
JUDGED   = ("pass", "n/a")          # other checks that leave the medians standing
OTHERS   = ("liberty", "logic", "arcs")
CONFIG   = ROOT / "signoff" / "twin_survey.toml"


class SurveyError(Exception):
    pass


def _stands(name, check):
    """Whether a check leaves the medians standing: it passed or had nothing to judge, or it is arcs and every item
    that it failed stands on the pending list as a fault of signoff's own decks ('tool:'), with the project's own
    check in its place."""
    if not isinstance(check, dict):
        return False
    if check.get("status") in JUDGED:
        return True
    if name != "arcs":
        return False
    missed = [item for item in check.get("items", ()) if not (isinstance(item, dict) and item.get("status") == "pass")]
    return (check.get("status") == "open" and bool(missed)
            and all(isinstance(item, dict) and str(item.get("pending", "")).startswith("tool:") for item in missed))


@dataclass(frozen=True)
class Entry:
    cell: str
    arc: str
    timing_type: str
    table: str
    index: str
    own_ps: float
    kit_ps: float

    @property
    def error(self):
        """Signed error against the kit in %."""
        # Scaled before the division, so that an entry 5 % off lands exactly on the 5 % edge and not below it
        return (self.own_ps - self.kit_ps) * 100 / abs(self.kit_ps)


@dataclass(frozen=True)
class Corner:
    name: str
    median: float       # signoff's figure, %
    met: bool           # signoff's item status
    entries: tuple

    @property
    def twins(self):
        """{twin: median |error| in %}, in the order of the file."""
        errors = {}
        for entry in self.entries:
            errors.setdefault(short(entry.cell), []).append(abs(entry.error))
        return {twin: statistics.median(values) for twin, values in errors.items()}

    @property
    def speed(self):
        """Mean own delay in ps at the first index point."""
        return statistics.fmean(entry.own_ps for entry in first_delays(self.entries))

    def histogram(self, table):
        counts = [0] * (len(EDGES) + 1)
        for entry in self.entries:
            if entry.table == table:
                counts[bin_of(entry.error)] += 1
        return counts


def short(cell):
    return cell.removeprefix(PREFIX)


def bin_of(error):
    """Bin of a signed error; a value on an edge goes to the bin above it."""
    return bisect_right(EDGES, error)


def bin_labels():
    inner = [f"[{low}, {high})" for low, high in zip(EDGES, EDGES[1:])]
    return [f"< {EDGES[0]}", *inner, f">= {EDGES[-1]}"]


def first_delays(entries):
    """Delay entries at the first index point of the twins that share it."""
    return [entry for entry in entries if entry.table in DELAYS and entry.index == FIRST and short(entry.cell) in TIMED]


# --- Report and tables ------------------------------------------------------------

def read_report(path):
    """{corner: (median in %, bound met)} of the reference check."""
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise SurveyError(f"{path} is missing; run {SIGNOFF} first") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SurveyError(f"{path} is no JSON report: {error}") from None

    checks = report.get("checks") if isinstance(report, dict) else None
    reference = checks.get("reference") if isinstance(checks, dict) else None
    if not isinstance(reference, dict):
        if isinstance(report, dict) and "reference" in report.get("not_run", ()):
            raise SurveyError(f"{path}: signoff did not run the reference check (verdict {report.get('verdict')})")
        raise SurveyError(f"{path} holds no reference check")
    if failed := [name for name, check in checks.items() if name != "reference" and not _stands(name, check)]:
        raise SurveyError(f"{path}: {', '.join(failed)} did not pass, and the medians stand only on libraries "
                          "that pass signoff's other checks")
    if skipped := [name for name in OTHERS if name not in checks]:
        raise SurveyError(f"{path}: signoff did not run {', '.join(skipped)}")
    figures = reference.get("figures")
    medians = {}
    for key, figure in (figures.items() if isinstance(figures, dict) else ()):
        if found := FIGURE.fullmatch(key):
            value = figure.get("value") if isinstance(figure, dict) else None
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SurveyError(f"{path}: figure {key} of the reference check holds no number")
            medians[found["corner"]] = float(value)
    if not medians:
        raise SurveyError(f"{path}: the reference check holds no kit median figures")

    listed = reference.get("items")
    items = {item.get("name"): item.get("status") for item in (listed if isinstance(listed, list) else ())
             if isinstance(item, dict)}
    corners = {}
    for name, median in medians.items():
        item = f"{name}/plain"
        if item not in items:
            raise SurveyError(f"{path}: the reference check has a median for {name} but no item {item}")
        if items[item] not in STATUSES:
            raise SurveyError(f"{path}: item {item} has status {items[item]!r}, not pass or fail")
        corners[name] = (median, STATUSES[items[item]])
    return corners


def _number(value, column, where):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise SurveyError(f"{where}: {column} {value!r} is not a number") from None
    if not math.isfinite(number):
        raise SurveyError(f"{where}: {column} {value!r} is not a number")
    return number


def read_entries(path):
    """Entries of one reference.CORNER.csv."""
    path = Path(path)
    try:
        with path.open(newline="") as source:
            reader = csv.DictReader(source)
            rows = [(reader.line_num, row) for row in reader]
            header = reader.fieldnames
    except FileNotFoundError:
        raise SurveyError(f"{path} is missing") from None
    except (UnicodeDecodeError, csv.Error) as error:
        raise SurveyError(f"{path} cannot be read: {error}") from None

    if not header:
        raise SurveyError(f"{path} is empty")
    if missing := [column for column in COLUMNS if column not in header]:
        raise SurveyError(f"{path} lacks the column {', '.join(missing)}")
    if not rows:
        raise SurveyError(f"{path} holds a header but no entries")

    entries = []
    for line, row in rows:
        where = f"{path} line {line}"
        if None in row or None in row.values():
            raise SurveyError(f"{where}: the row does not match the header")
        if row["table"] not in CLASSES:
            raise SurveyError(f"{where}: table {row['table']!r} is none of {', '.join(CLASSES)}")
        if not re.fullmatch(r"\d+ \d+", row["index"]):
            raise SurveyError(f"{where}: index {row['index']!r} is not ROW COLUMN")
        own, kit = (_number(row[column], column, where) for column in ("own_ps", "kit_ps"))
        if kit == 0:
            raise SurveyError(f"{where}: kit_ps is zero and gives no relative error")
        entries.append(Entry(row["cell"], row["arc"], row["timing_type"], row["table"], row["index"], own, kit))
    return entries


def configured(path):
    """Corner names of a signoff configuration."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SurveyError(f"{path} is missing") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SurveyError(f"{path} cannot be read: {error}") from None
    names = [corner.get("name") for corner in data.get("corner", []) if isinstance(corner, dict)]
    if not names or not all(isinstance(name, str) for name in names):
        raise SurveyError(f"{path} names no corner")
    return names


def survey(folder, configuration=CONFIG):
    """[Corner] of a signoff output folder, in the order of the report; every configured corner must be there."""
    folder = Path(folder)
    medians = read_report(folder / "report.json")
    if missing := [name for name in configured(configuration) if name not in medians]:
        raise SurveyError(f"{', '.join(missing)} of {configuration} has no kit median in {folder / 'report.json'}")
    corners = []
    for name, (median, met) in medians.items():
        path = folder / "models" / f"reference.{name}.csv"
        if not path.is_file():
            raise SurveyError(f"{path} is missing, but the report holds a kit median for {name}")
        corners.append(Corner(name, median, met, tuple(read_entries(path))))

    # Every corner must hold the same delay arcs at the first point, because the speed figure is a mean over them
    arcs = {}
    for corner in corners:
        arcs[corner.name] = sorted((entry.cell, entry.arc, entry.timing_type, entry.table)
                                   for entry in first_delays(corner.entries))
        if not arcs[corner.name]:
            raise SurveyError(f"{corner.name} has no cell_rise or cell_fall entry at index {FIRST}")
    first = corners[0].name
    for corner in corners[1:]:
        if arcs[corner.name] != arcs[first]:
            raise SurveyError(f"{corner.name} holds other delay arcs at index {FIRST} than {first}, "
                              "so their speed figures cannot be compared")
    return corners


# --- Slow corner ---------------------------------------------------------------------

def ranked(corners):
    """Corners slowest first."""
    return sorted(corners, key=lambda corner: (-corner.speed, corner.name))


def slow_corner(corners):
    """The slowest corner whose median meets the bound."""
    for corner in ranked(corners):
        if corner.met:
            return corner
    raise SurveyError(f"no corner meets the {BOUND_PCT} % bound on the kit median, so no slow corner can be named")


def extremes(corners, table):
    """(most negative, most positive) non-empty bin of an arc class over every corner, as (bin, count) or None."""
    counts = [sum(column) for column in zip(*(corner.histogram(table) for corner in corners))]
    middle = bin_of(0)
    below = next(((number, counts[number]) for number in range(middle) if counts[number]), None)
    above = next(((number, counts[number]) for number in reversed(range(middle, len(counts))) if counts[number]), None)
    return below, above


# --- Document ------------------------------------------------------------------------

def _table(header, rows):
    """Markdown table, text to the left and numbers to the right."""
    cells = [header, *rows]
    widths = [max(len(row[number]) for row in cells) for number in range(len(header))]
    numeric = [all(re.fullmatch(r"[-\d.]+", row[number]) for row in rows) for number in range(len(header))]

    def line(row):
        return "| " + " | ".join(text.rjust(width) if right else text.ljust(width)
                                 for text, width, right in zip(row, widths, numeric)) + " |"

    rule = "|" + "|".join("-" * (width + 1) + ":" if right else "-" * (width + 2)
                          for width, right in zip(widths, numeric)) + "|"
    return [line(header), rule, *(line(row) for row in rows)]


def _shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def report_text(corners, folder):
    order = ranked(corners)
    slow = slow_corner(corners)
    twins = list(dict.fromkeys(twin for corner in corners for twin in corner.twins))
    labels = bin_labels()
    source = _shown(Path(folder) / "models")

    header = ["Corner", "Median (%)", "Entries", "Bound met", *(f"{twin} (%)" for twin in twins), "Speed (ps)"]
    rows = [[corner.name, f"{corner.median:.2f}", str(len(corner.entries)), "yes" if corner.met else "no",
             *(f"{corner.twins[twin]:.2f}" if twin in corner.twins else "n/a" for twin in twins),
             f"{corner.speed:.2f}"] for corner in order]

    lines = [
        f"<!-- Generated by {COMMAND} from the report of {SIGNOFF}; do not edit -->",
        "",
        "# Twin survey",
        "",
        f"The kit's hd twins ({', '.join(twins)}) are characterised by Mivolt at the shipped corners, and `{SIGNOFF}` "
        "compares every entry of their timing tables with the kit's own. The signed error of an entry is "
        "(own - kit) / |kit| in percent. The kit median of a corner is the median of its magnitude over every entry, "
        f"and the corner meets the bound when signoff passes that median against {BOUND_PCT} %.",
        "",
        "## 1 Corners",
        "",
        "The corners are listed slowest first in the table below. The median and whether it meets the bound are "
        "taken from signoff, and the entries are the rows of its reference table. Each twin column gives the median "
        "magnitude of that twin alone. The speed figure is the mean own cell_rise and cell_fall of "
        f"{', '.join(TIMED)} at index {FIRST}, which is a 0.01 ns input into 0.0005 pF at every shipped corner.",
        "",
        *_table(header, rows),
        "",
        f"The CI slow corner is {slow.name}, the slowest corner whose median meets the bound.",
        "",
        "## 2 Error histograms",
        "",
        f"The histograms count the entries of {source}, written by `{SIGNOFF}`, by signed error in percent. "
        "There is one table per arc class. An error on a bin edge is counted in the bin above it, so an entry "
        "exactly 5 % slow falls in [5, 10).",
    ]
    for number, table in enumerate(CLASSES, 1):
        rows = [[corner.name, *(str(count) for count in corner.histogram(table))] for corner in order]
        lines += ["", f"### 2.{number} {table}", "", f"The {table} entries of each corner fall in these bins.", "",
                  *_table(["Corner", *labels], rows)]

    rows = []
    for table in CLASSES:
        row = [table]
        for side in extremes(corners, table):
            row += [labels[side[0]], str(side[1])] if side else ["none", "0"]
        rows.append(row)
    lines += ["", "### 2.5 Extremes", "",
              "The most extreme non-empty bin on each side of zero, over every corner, is given for each arc class "
              "in the table below.", "",
              *_table(["Arc class", "Most negative", "Entries", "Most positive", "Entries"], rows)]
    return "\n".join(lines) + "\n"


# --- Output --------------------------------------------------------------------------

def _replace(path, write):
    """Write through a temporary file, so a failed write leaves the earlier file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}")
    try:
        write(temporary)
        temporary.replace(path)
    finally:
        temporary.unlink(missing_ok=True)
    return path


def plot(corners, folder):
    """One PNG of bin counts per arc class; returns the paths."""
    order = ranked(corners)
    shades = colormaps["viridis"].resampled(max(len(order), 2))
    labels = bin_labels()
    width = 0.8 / len(order)
    paths = []
    for table in CLASSES:
        figure = Figure(figsize=(11, 5), layout="constrained")
        FigureCanvasAgg(figure)
        axes = figure.add_subplot()
        for number, corner in enumerate(order):
            axes.bar([position - 0.4 + (number + 0.5) * width for position in range(len(labels))],
                     corner.histogram(table), width, color=shades(number), label=corner.name)
        axes.set_xticks(range(len(labels)), labels)
        axes.set_xlabel("signed error against the kit (%)")
        axes.set_ylabel("entries")
        axes.set_title(f"{table}, corners slowest first")
        axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize="small")
        paths.append(_replace(Path(folder) / f"{table}.png",
                              lambda temporary: figure.savefig(temporary, format="png", dpi=100)))
    return paths


# --- Command -------------------------------------------------------------------------

def survey_command(arguments):
    corners = survey(arguments.report, arguments.configuration)
    text = report_text(corners, arguments.report)
    _replace(arguments.output, lambda temporary: temporary.write_text(text))
    if arguments.plot:
        plot(corners, Path(arguments.build) / PLOTS)

    for corner in ranked(corners):
        print(f"median {corner.name} = {corner.median:.2f}")
    print(f"slow_corner = {slow_corner(corners).name}")
    return 0


def add_parser(commands):
    command = commands.add_parser("survey", help=f"kit medians and error histograms of the twins from {SIGNOFF}")
    command.add_argument("--report", type=Path, default=FOLDER, help="signoff output folder")
    command.add_argument("--configuration", type=Path, default=CONFIG, help="the configuration that signoff ran")
    command.add_argument("--output", type=Path, default=OUTPUT, help="report file")
    command.add_argument("--plot", action="store_true", help="draw the histograms into the build folder")
    command.add_argument("--build", type=Path, default=ROOT / "build", help="build folder")
    command.set_defaults(handler=survey_command)
