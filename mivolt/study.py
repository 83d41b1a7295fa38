# ----------------------------------------------------------------------------
# study.py
# Disable definition study on the kit's ebufn_2
# ----------------------------------------------------------------------------

import datetime
import math
import statistics
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import LibertyParserError

from . import cells, characterize, spice, twins, tristate
from .cells import ROOT
from .characterize import NANO, RAMP_START
from .kit import Kit, KitError
from .spice import number

TWIN         = "ebufn_2"
CHOICE       = "tt_025C_1v80"                   # phase one simulates this corner alone
BOUND_PCT    = 25                               # use case 1, each edge apart
LEVELS       = (0.1, 0.25, 0.5, 0.75)           # held output, share of the supply from the enabled rail
SHARES       = (0.02, 0.03, 0.05, 0.07, 0.10, 0.20)   # of the enabled current
EDGE_LEVELS  = (0.1, 0.25)                      # levels of the share-per-edge family
EDGE_SHARES  = (0.02, 0.03, 0.05, 0.07, 0.10)   # its shares, every unequal pair
RESISTANCES  = (3e3, 1e4, 3e4, 1e5, 3e5)        # ohms of the pull, no load capacitor
MOVES        = (0.05, 0.10, 0.20, 0.30)         # of the supply, the pulled output's move
STEPS        = 500                              # most step: this share of the full ramp
STEP_FLOOR   = 0.5e-12
TAIL         = 2e-9                             # run on past the ramp by this, or one more ramp if longer
RELEASED     = 0.01                             # the equivalent release's current has settled at this share
EDGES        = {"cell_rise": 0, "cell_fall": 1} # data level: 0 to Z is a rise, 1 to Z a fall
CHOICE_FILE  = ROOT / "reports" / "disable_choice.toml"
RESULT_FILE  = ROOT / "reports" / "disable_result.toml"
REPORT_FILE  = ROOT / "reports" / "disable_study.md"
CONFIG       = ROOT / "signoff" / "twins.toml"
COMMAND      = "python -m mivolt study disable"


class StudyError(Exception):
    pass


# --- Candidates --------------------------------------------------------------------

@dataclass(frozen=True)
class Candidate:
    """One load-independent definition of the disable delay at its parameters.

    values holds the fixture's measured quantity for each edge, cell_rise first.
    """

    family: str
    fixture: str
    values: tuple
    parameters: tuple

    @property
    def name(self):
        rise, fall = self.values
        return f"{self.fixture} {rise}" if rise == fall else f"{self.fixture} {rise} / {fall}"


def _percent(share):
    return f"{share * 100:g}%"


def _ohms(resistance):
    return f"{resistance / 1e3:g}k"


def candidates():
    """Every candidate, in the order that breaks ties."""
    found = []
    for level in LEVELS:
        fixture = f"held {_percent(level)}"
        found += [Candidate("held current", fixture, (f"current {_percent(share)}",) * 2, (("level", level), ("share", share)))
                  for share in SHARES]
        found.append(Candidate("equivalent release", fixture, ("release",) * 2, (("level", level),)))
    for level in EDGE_LEVELS:
        fixture = f"held {_percent(level)}"
        found += [Candidate("held current, a share per edge", fixture, (f"current {_percent(rise)}", f"current {_percent(fall)}"),
                            (("level", level), ("rise_share", rise), ("fall_share", fall)))
                  for rise in EDGE_SHARES for fall in EDGE_SHARES if rise != fall]
    for resistance in RESISTANCES:
        fixture = f"pull {_ohms(resistance)}"
        found += [Candidate("resistive pull", fixture, (f"move {_percent(move)}",) * 2, (("resistance", resistance), ("move", move)))
                  for move in MOVES]
    return found


def _vector(text):
    return "time_" + text.replace("%", "").replace(".", "p").replace(" ", "_")


# --- Decks -------------------------------------------------------------------------

def fixtures():
    """{fixture name: (held level or None, pull resistance or None, [(value label, vector, share)])}."""
    found = {}
    for level in LEVELS:
        shares = [(f"current {_percent(share)}", _vector(f"s{_percent(share)}"), share) for share in SHARES]
        found[f"held {_percent(level)}"] = (level, None, shares)
    for resistance in RESISTANCES:
        moves = [(f"move {_percent(move)}", _vector(f"m{_percent(move)}"), move) for move in MOVES]
        found[f"pull {_ohms(resistance)}"] = (None, resistance, moves)
    return found


def kit_tables(kit, corner_name):
    """{edge: (slews, values [slew, load])} of the kit's ebufn_2 disable group at a corner."""
    try:
        output = tristate._kit_output(kit, TWIN, corner_name)
        found = tristate._disable_tables(output, f"the kit's {TWIN} at {corner_name}")
    except KitError as error:
        raise StudyError(str(error)) from None
    except (tristate.TristateError, ValueError, LibertyParserError) as error:
        raise StudyError(f"{kit.library_path(corner_name)}: {' '.join(str(error).split())[:200]}") from None
    for edge, (slews, values) in found.items():
        if not np.all(np.isfinite(values)) or values.ndim != 2 or len(slews) < 2:
            raise StudyError(f"{kit.library_path(corner_name)}: the disable {edge} of {TWIN} is not a table of numbers")
    return {edge: (tuple(slews), values) for edge, (slews, values) in found.items()}


def study_decks(kit, cell, corner, slews):
    """[(fixture name, deck)] of one corner: every fixture, both edges at every kit slew."""
    header = characterize.header_of(kit, cell, corner)
    swing = header.swing_per_slew()
    input_level = header.thresholds["input_threshold_pct_rise"] / 100 * corner.vdd
    found = []
    for fixture, (level, resistance, shares) in fixtures().items():
        points = []
        for edge, data in EDGES.items():
            for slew in slews:
                full = slew * NANO * swing
                step = max(full / STEPS, STEP_FLOOR)
                held = (level if data == 0 else 1 - level) * corner.vdd if level is not None else None
                points.append({
                    "label": f"{edge}, A={data}, slew {slew:.6g} ns",
                    "data": number(data * corner.vdd),
                    "held": number(held) if held is not None else "",
                    "rail": number(corner.vdd if data == 0 else 0.0),
                    "ramp": [number(value) for value in (0.0, 0.0, RAMP_START, 0.0, RAMP_START + full, corner.vdd)],
                    "step": number(step),
                    "stop": number(RAMP_START + full + max(TAIL, full)),
                })
        vectors = [{"name": vector[len("time_"):], "value": number(share)} for _, vector, share in shares]
        printed = ["crossed", *[f"time_{item['name']}" for item in vectors], *[f"reached_{item['name']}" for item in vectors]]
        if level is not None:
            printed += ["time_release", "reached_release"]
        printed += ["supply", "temperature"]
        content = {"cell": cell.name, "corner": corner.name, "fixture": fixture, "nodes": characterize._nodes(cell),
                   "held": level is not None, "resistance": number(resistance or 0), "points": points,
                   "shares": vectors, "start": number(RAMP_START), "input": number(input_level),
                   "settled": number(RELEASED), "vdd": number(corner.vdd), "printed": printed}
        text = spice.render("study.sp.j2", deck=content, models=kit.section(corner.process), netlist=cell.netlist,
                            temp=number(corner.temp), vdd=number(corner.vdd), process=corner.process)
        name = f"study.{TWIN}.{fixture.replace(' ', '_').replace('%', '')}.{corner.name}"
        found.append((fixture, spice.Deck(name=name, text=text, cell=cell.name, arc="TE_B disable study", vdd=corner.vdd,
                                          temp=corner.temp, points=tuple(point["label"] for point in points),
                                          values=tuple(printed))))
    return found


def delays(rows, fixture, slews):
    """{candidate name: {edge: [ns or None by slew]}} of one fixture's rows, None where the event never came."""
    level, _, shares = fixtures()[fixture]
    named = [(label, vector) for label, vector, _ in shares]
    if level is not None:
        named.append(("release", "time_release"))
    if len(rows) != len(EDGES) * len(slews):
        raise StudyError(f"fixture {fixture}: {len(rows)} results for {len(EDGES) * len(slews)} points")
    found = {}
    for label, vector in named:
        flag = "reached_" + vector[len("time_"):]
        by_edge = {}
        for index, edge in enumerate(EDGES):
            part = rows[index * len(slews):(index + 1) * len(slews)]
            by_edge[edge] = [(row[vector] - row["crossed"]) / NANO if row[flag] else None for row in part]
        found[f"{fixture} {label}"] = by_edge
    return found


# --- Figures -----------------------------------------------------------------------

def median_error(own, kit_slews, kit_values):
    """Median of |own - kit| / |kit| in percent over every entry of the kit's table; own is ns by kit slew.

    A slew without an event, or a kit entry of zero, is an error past any bound (infinity).
    """
    if len(own) != len(kit_slews) or kit_values.shape[0] != len(kit_slews):
        raise StudyError(f"{len(own)} own values for {len(kit_slews)} kit slews and {kit_values.shape[0]} kit rows")
    errors = []
    for value, row in zip(own, kit_values):
        for kit in row:
            if value is None or kit == 0:
                errors.append(math.inf)
            else:
                errors.append(abs(value - kit) / abs(kit) * 100)
    return statistics.median(errors)


def figures(own, tables, every):
    """{candidate name: {edge: median %}} at one corner from {measured name: {edge: [ns]}} and the kit's tables."""
    medians = {name: {edge: median_error(values[edge], *tables[edge]) for edge in EDGES} for name, values in own.items()}
    found = {}
    for candidate in every:
        rise, fall = (f"{candidate.fixture} {value}" for value in candidate.values)
        if rise not in medians or fall not in medians:
            raise StudyError(f"candidate {candidate.name} has no measured delays")
        found[candidate.name] = {"cell_rise": medians[rise]["cell_rise"], "cell_fall": medians[fall]["cell_fall"]}
    return found


def worse(medians):
    return max(medians[edge] for edge in EDGES)


def choose(found, order):
    """The candidate whose worse edge has the least median at the choice corner; ties go to the earlier candidate."""
    if not found:
        raise StudyError("no candidate figures to choose from")
    if missing := [name for name in found if name not in order]:
        raise StudyError(f"candidate {missing[0]} is not in the study's list")
    return min(found, key=lambda name: (worse(found[name]), order.index(name)))


def kept_corners(config=CONFIG):
    """Shipped corners that the twin survey keeps: the [[corner]] entries with a lib in the twins' configuration."""
    try:
        data = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"{config} cannot be read: {error}") from None
    entries = data.get("corner")
    if not entries:
        raise StudyError(f"{config} has no [[corner]] entries")
    return [entry["name"] for entry in entries if entry.get("lib")], [entry["name"] for entry in entries if not entry.get("lib")]


def key(candidate):
    """The definition, its parameters and the deck templates, as one digest."""
    return cells.disable_key(candidate.family, candidate.parameters)


# --- Runs ------------------------------------------------------------------------

def simulate(kit, corner_names, runner):
    """{corner: {candidate: {edge: median %}}}, {corner: {candidate: {edge: [ns]}}}; every corner in one pool."""
    cell = twins.twin(kit, TWIN)
    planned, tables = {}, {}
    for name in corner_names:
        corner = twins.shipped_corner(kit, name)
        tables[name] = kit_tables(kit, name)
        slews = tables[name]["cell_rise"][0]
        if tables[name]["cell_fall"][0] != slews:
            raise StudyError(f"the kit's {TWIN} at {name} has different slews for its two disable tables")
        planned[name] = (slews, study_decks(kit, cell, corner, slews))
    every = [deck for _, decks in planned.values() for _, deck in decks]
    results, failed = runner.run(every, label="disable study")
    if failed:
        raise StudyError("; ".join(failed.values()))
    found, measured = {}, {}
    for name, (slews, decks) in planned.items():
        own = {}
        for fixture, deck in decks:
            own.update(delays(results[deck.name], fixture, slews))
        measured[name] = own
        found[name] = figures(own, tables[name], candidates())
    return found, measured


# --- Files -------------------------------------------------------------------------

def _header(phase):
    return f"# Generated by {COMMAND} --phase {phase}; do not edit\n"


def write_choice(path, found, chosen, order):
    lines = [_header(1), f'corner    = "{CHOICE}"', f'rule      = "least worse-edge median at {CHOICE}, ties to the earlier"',
             f'chosen    = "{chosen.name}"', f'family    = "{chosen.family}"',
             "parameters = { " + ", ".join(f"{name} = {value:g}" for name, value in chosen.parameters) + " }",
             "candidates = [" + ", ".join(f'"{name}"' for name in order) + "]", ""]
    for name in order:
        medians = found[name]
        lines += ["[[figure]]", f'candidate = "{name}"',
                  *[f"{edge:<9} = {_toml_number(medians[edge])}" for edge in EDGES], ""]
    Path(path).write_text("\n".join(lines))


def _toml_number(value):
    return "inf" if math.isinf(value) else f"{value:.2f}"


def read_choice(path, every):
    """(the chosen Candidate, {candidate: {edge: median %}}) of a committed choice made for the current candidates."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no choice at {path}: run {COMMAND} --phase 1 first")
    try:
        data = tomllib.loads(path.read_text())
        names, chosen = data["candidates"], data["chosen"]
        committed = {entry["candidate"]: {edge: float(entry[edge]) for edge in EDGES} for entry in data["figure"]}
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise StudyError(f"{path} cannot be read: {error}") from None
    if names != [candidate.name for candidate in every] or sorted(committed) != sorted(names):
        raise StudyError(f"{path} was made for another list of candidates; phase one must run again, and the corners "
                         "that it saw are then reported as seen")
    if chosen not in names:
        raise StudyError(f"{path} chooses {chosen!r}, which is no candidate")
    return next(candidate for candidate in every if candidate.name == chosen), committed


def same_figures(committed, found, tolerance=0.01):
    """Refuse choice-corner medians that differ from the committed ones by more than the tolerance, or in having an event."""
    for name, medians in committed.items():
        for edge in EDGES:
            mine, other = medians[edge], found[name][edge]
            if math.isinf(mine) != math.isinf(other) or (math.isfinite(mine) and abs(mine - other) > tolerance):
                raise StudyError(f"{name} {edge} at {CHOICE} is {other:.2f} %, against {mine:.2f} % in the committed "
                                 "choice; phase one must run again")


# --- Report ------------------------------------------------------------------------

def best(found, order, kept):
    """The candidate whose worse-edge median at its worst kept corner is the least, ties to the earlier."""
    return min(order, key=lambda name: (max(worse(found[corner][name]) for corner in kept), order.index(name)))


def passes(medians, kept):
    """True where both edges meet the bound at every kept corner."""
    return all(medians[corner][edge] <= BOUND_PCT for corner in kept for edge in EDGES)


def _cell(value):
    return "none" if math.isinf(value) else f"{value:.1f}"


def write_result(path, chosen, found, kept, dropped, best_name):
    medians = {corner: found[corner][chosen.name] for corner in found}
    lines = [_header(2), f'chosen  = "{chosen.name}"', f'family  = "{chosen.family}"',
             "parameters = { " + ", ".join(f"{name} = {value:g}" for name, value in chosen.parameters) + " }",
             f'key     = "{key(chosen)}"', f"passes  = {'true' if passes(medians, kept) else 'false'}",
             f'best    = "{best_name}"', "kept    = [" + ", ".join(f'"{corner}"' for corner in kept) + "]",
             "dropped = [" + ", ".join(f'"{corner}"' for corner in dropped) + "]", ""]
    for name in (chosen.name, best_name) if best_name != chosen.name else (chosen.name,):
        for corner in sorted(found):
            lines += ["[[median]]", f'candidate = "{name}"', f'corner    = "{corner}"',
                      *[f"{edge:<9} = {_toml_number(found[corner][name][edge])}" for edge in EDGES], ""]
    Path(path).write_text("\n".join(lines))


def write_report(path, chosen, choice, found, kept, dropped, order, best_name, date):
    corners = sorted(found, key=lambda corner: (corner != CHOICE, corner))
    medians = {corner: found[corner][chosen.name] for corner in corners}
    verdict = passes(medians, kept)
    lines = [f"<!-- Generated by {COMMAND} --phase 2; do not edit -->", "", "# Disable definition study", "",
             "A disabled output on a capacitive load holds its level, so the three_state_disable delay needs a definition "
             "that the load does not enter. The kit's disable tables of ebufn_2 are the reference. Each candidate below is "
             f"simulated on the kit's ebufn_2 netlist at the kit's seven slews of each shipped corner, and its delay is "
             "compared with every entry of the kit's cell_rise (0 to Z, A = 0) and cell_fall (1 to Z, A = 1) tables. The "
             "error of an entry is |own - kit| / |kit|, and each edge's median is taken apart. A slew at which the "
             "candidate's event never comes counts past any bound (none).", "",
             "## 1 Candidates", "",
             "The families and their parameters are listed below. The held level is a share of the supply away from the "
             "rail that the enabled driver holds, and the held current is compared with its value before the edge.", "",
             "| Family | Fixture | Event | Parameters |", "|---|---|---|---|",
             f"| held current | Z held by a source | current falls to a share of its enabled value | levels "
             f"{', '.join(_percent(level) for level in LEVELS)}; shares {', '.join(_percent(share) for share in SHARES)} |",
             f"| held current, a share per edge | the same | the same, one share for cell_rise and another for cell_fall "
             f"| levels {', '.join(_percent(level) for level in EDGE_LEVELS)}; every unequal pair of "
             f"{', '.join(_percent(share) for share in EDGE_SHARES)} |",
             f"| equivalent release | the same | time at which the enabled current would have passed the charge that "
             f"flowed until the current settled at {_percent(RELEASED)} | levels "
             f"{', '.join(_percent(level) for level in LEVELS)} |",
             f"| resistive pull | Z pulled to the other rail, no load capacitor | Z leaves its enabled level by a share "
             f"of the supply | {', '.join(_ohms(value) for value in RESISTANCES)} ohms; moves "
             f"{', '.join(_percent(move) for move in MOVES)} |", "",
             "## 2 Choice", "",
             f"Phase one simulated {CHOICE} alone, and `{COMMAND} --phase 1` wrote reports/disable_choice.toml with the "
             "candidate whose worse edge has the least median there, ties going to the earlier candidate. Phase two then "
             f"simulated the other shipped corners with that choice committed. The chosen definition is {chosen.name} "
             f"({chosen.family}), with medians of {_cell(choice[chosen.name]['cell_rise'])} % (cell_rise) and "
             f"{_cell(choice[chosen.name]['cell_fall'])} % (cell_fall) at {CHOICE}.", "",
             f"The chosen definition's medians are given below for every shipped corner. A corner marked unseen was not "
             "simulated when the choice was made. The bound is 25 % on each edge at every corner that the twin survey "
             "keeps (the [[corner]] entries of signoff/twins.toml with a library).", "",
             "| Corner | Seen by the choice | Kept by the survey | cell_rise (%) | cell_fall (%) | Bound met |",
             "|---|---|---|---:|---:|---|"]
    for corner in corners:
        figure = medians[corner]
        met = all(figure[edge] <= BOUND_PCT for edge in EDGES)
        lines.append(f"| {corner} | {'seen' if corner == CHOICE else 'unseen'} | {'yes' if corner in kept else 'dropped'} | "
                     f"{_cell(figure['cell_rise'])} | {_cell(figure['cell_fall'])} | {'yes' if met else 'no'} |")
    best_figures = {corner: found[corner][best_name] for corner in corners}
    worst_best = max(worse(best_figures[corner]) for corner in kept)
    lines += ["", f"The chosen definition {'meets' if verdict else 'does not meet'} the bound at every kept corner. "
              f"Over all sixteen corners, seen after the choice, the candidate with the least worst median is {best_name}, "
              f"whose worse edge reaches {_cell(worst_best)} % at its worst kept corner.", "",
              "## 3 Every candidate", "",
              "Each cell of the table below gives the cell_rise and cell_fall medians in percent of one candidate at one "
              f"corner. Only {CHOICE} was seen by the choice.", "",
              "| Candidate | " + " | ".join(corners) + " |", "|---|" + "---:|" * len(corners)]
    for name in order:
        lines.append(f"| {name} | " + " | ".join(f"{_cell(found[corner][name]['cell_rise'])} / "
                                                   f"{_cell(found[corner][name]['cell_fall'])}" for corner in corners) + " |")
    lines += ["", "## 4 Run", "",
              f"`{COMMAND} --phase 1`, then `--phase 2`, on {date} with {spice.version().strip('* ')}, over "
              f"{len(found)} shipped corners. The survey dropped {', '.join(dropped) if dropped else 'no corner'}.", ""]
    Path(path).write_text("\n".join(lines))


# --- Command -----------------------------------------------------------------------

def study_command(arguments):
    kit = Kit()
    every = candidates()
    order = [candidate.name for candidate in every]
    runner = spice.Runner(arguments.build, arguments.jobs)
    if arguments.phase == 1:
        found, _ = simulate(kit, [CHOICE], runner)
        chosen = next(candidate for candidate in every if candidate.name == choose(found[CHOICE], order))
        write_choice(arguments.choice, found[CHOICE], chosen, order)
        print(f"wrote {arguments.choice}: {chosen.name}, medians {found[CHOICE][chosen.name]['cell_rise']:.2f} % "
              f"(cell_rise) and {found[CHOICE][chosen.name]['cell_fall']:.2f} % (cell_fall) at {CHOICE}")
        return 0
    chosen, choice_figures = read_choice(arguments.choice, every)
    kept, dropped = kept_corners(arguments.config)
    found, _ = simulate(kit, list(kit.shipped), runner)
    same_figures(choice_figures, found[CHOICE])
    best_name = best(found, order, kept)
    write_result(arguments.result, chosen, found, kept, dropped, best_name)
    write_report(arguments.report, chosen, choice_figures, found, kept, dropped, order, best_name,
                 datetime.date.today().isoformat())
    medians = {corner: found[corner][chosen.name] for corner in found}
    print(f"wrote {arguments.result} and {arguments.report}: {chosen.name} "
          f"{'meets' if passes(medians, kept) else 'does not meet'} 25 % on each edge at every kept corner")
    return 0


def add_parser(commands):
    command = commands.add_parser("study", help="studies that choose a measurement definition")
    studies = command.add_subparsers(dest="study", required=True)
    disable = studies.add_parser("disable", help="the three_state_disable definition against the kit's ebufn_2 tables")
    disable.add_argument("--phase", type=int, choices=(1, 2), required=True,
                         help=f"1: simulate {CHOICE} and commit the choice; 2: the other shipped corners")
    disable.add_argument("--choice", type=Path, default=CHOICE_FILE, help="the committed choice")
    disable.add_argument("--result", type=Path, default=RESULT_FILE, help="the sixteen-corner result")
    disable.add_argument("--report", type=Path, default=REPORT_FILE, help="the study's report")
    disable.add_argument("--config", type=Path, default=CONFIG, help="the twins' configuration that names the kept corners")
    disable.add_argument("-j", "--jobs", type=int, help="worker processes (default: one a core)")
    disable.add_argument("--build", default=ROOT / "build", help="build folder")
    disable.set_defaults(handler=study_command)
