# ----------------------------------------------------------------------------
# derate.py
# Step-response derate of a process section
# ----------------------------------------------------------------------------

import math
import multiprocessing
import os
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from . import cells, characterize, corners, grid, law, spice
from .cells import ROOT
from .corners import Corner
from .kit import Kit, KitError

STEP_EDGE             = 1e-12      # s, full swing of the input edge of a step response
TRAINING_SUPPLIES     = (1.80, 1.70, 1.50, 1.30, 1.15, 1.05)
TRAINING_TEMPERATURES = (-40, 0, 25, 85, 125)
LOWEST_TRAINING       = 1.05       # V, below the corner list, so the training vT range holds every corner
NOMINAL_SUPPLY        = corners.BASE_SUPPLY
NOMINAL_TEMPERATURE   = corners.BASE_TEMP
EDGES                 = ("rise", "fall")
DEVICE_OF_EDGE        = {"fall": law.NFET, "rise": law.PFET}
MODEL_FILE            = ROOT / "reports" / "derate_steps.toml"
DOMAIN_FILE           = ROOT / "reports" / "derate_domain.toml"
REPORT                = ROOT / "reports" / "derate_steps.md"
COMMAND               = "python -m mivolt derate steps"
SECTIONS              = ("tt",)    # sections whose step derate is built


class DerateError(ValueError):
    pass


# --- Training and unseen points ---------------------------------------------------

def training_corners(process):
    """The base and the five training corners: 1.80 V cold and hot, 1.10 V at 25 C, 1.05 V cold and hot."""
    return [corners.base(process), Corner(process, 1.80, -40), Corner(process, 1.80, 125), Corner(process, 1.10, 25),
            Corner(process, LOWEST_TRAINING, -40), Corner(process, LOWEST_TRAINING, 125)]


def training(process):
    """Supply and temperature points that the fit may read: the training corners, and points off the corner list."""
    points = set(training_corners(process))
    points |= {Corner(process, vdd, temp) for vdd in TRAINING_SUPPLIES for temp in TRAINING_TEMPERATURES}
    return sorted(points, key=lambda point: (-point.vdd, point.temp))


def unseen(kit, process):
    """New corners of a section that the fit never reads: every one that is no training point."""
    kept = set(training(process))
    return [corner for corner in corners.new(kit) if corner.process == process and corner not in kept]


def blind(points, kit, process):
    """Refuse any input of the fit that is no training point: an unseen corner, another section's or any other."""
    if strangers := sorted({point.name for point in points if point.process != process}):
        raise DerateError(f"the {process} fit was given points of another section: {', '.join(strangers)}")
    if seen := sorted({point.name for point in points} & {corner.name for corner in unseen(kit, process)}):
        raise DerateError(f"the {process} fit was given unseen corners: {', '.join(seen)}")
    if others := sorted({point.name for point in points} - {point.name for point in training(process)}):
        raise DerateError(f"the {process} fit was given points outside its training plan: {', '.join(others)}")


# --- Step-response decks ----------------------------------------------------------

def step_slew(kit):
    """Table slew, in ns, whose full-swing ramp lasts STEP_EDGE."""
    return STEP_EDGE / characterize.NANO / kit.header().swing_per_slew()


def step_loads(chosen, process, model=MODEL_FILE):
    """{(cell name, group key): loads in pF} of the step responses of a section.

    A section that the committed model holds keeps the model's loads when its base grid changes, because the model
    is calibrated at those loads alone. A section that it does not hold takes each group's loads on its base grid.
    """
    entries = [entry for entry in read_model(model) if entry.section == process]
    found = {}
    for cell, group in derated(chosen):
        if not entries:
            found[cell.name, group.key] = grid.load(corners.base(process), [cell]).grids([cell])[cell.name][group.key].loads
            continue
        loads = sorted({entry.load for entry in entries if (entry.cell, entry.group) == (cell.name, group.key)})
        if not loads:
            raise DerateError(f"{model} holds {process} but no step response of {cell.name} {group.key}")
        found[cell.name, group.key] = tuple(loads)
    return found


def step_points(group, loads, slew):
    """Every side state and input edge of a group at each load, all at the step's slew."""
    return [{"state": index, "levels": dict(state), "rising": rising, "slew": slew, "load": load}
            for index, state in enumerate(group.sides)
            for rising in group.input_edges
            for load in loads]


def derated(chosen):
    """(cell, group) pairs that the derating models: every group but three_state_disable, whose event is set
    by the device that turns off and whose 1 to Z step response lies near zero."""
    return [(cell, group) for cell in chosen for group in cell.groups if group.timing_type != "three_state_disable"]


def step_decks(kit, chosen, point, loads, models=None):
    """[(cell, group, points, deck)] of every derated group at one supply and temperature.

    loads gives {(cell name, group key): loads in pF}.
    """
    slew = step_slew(kit)
    found = []
    for cell, group in derated(chosen):
        points = step_points(group, loads[cell.name, group.key], slew)
        found += [(cell, group, block, deck) for block, deck in
                  characterize.timing_decks(kit, cell, group, point, points, f"step.{cell.name}.{group.key}.{point.name}",
                                            models)]
    return found


def responses(planned, results):
    """{(cell, group key, edge, load): ns} of the step decks, each entry the slowest side state."""
    found = {}
    for cell, group, block, deck in planned:
        if deck.name not in results:
            raise DerateError(f"deck {deck.name} has no results")
        for point, row in zip(block, results[deck.name], strict=True):
            edge = "rise" if group.output_edge(point["rising"], point["levels"]) else "fall"
            where = (cell.name, group.key, edge, point["load"])
            found[where] = max(found.get(where, -math.inf), row["delay"] / characterize.NANO)
    return found


def simulate(kit, chosen, points, runner, models=None, label="step responses", model=MODEL_FILE):
    """{Corner: {(cell, group key, edge, load): ns}} of every point at the loads of model; DerateError naming each
    failed deck."""
    loads = step_loads(chosen, points[0].process, model)
    planned = {point: step_decks(kit, chosen, point, loads, models) for point in points}
    results, failed = runner.run([entry[-1] for entries in planned.values() for entry in entries], label=label)
    if failed:
        raise DerateError("; ".join(failed.values()))
    return {point: responses(planned[point], results) for point in points}


# --- Der ------------------------------------------------------------------------------

PARAMETERS = ("alpha", "vt", "delta", "theta_k", "m", "g")


def drive(values, vdd, celsius):
    """Vdd / (K(theta) / K(theta_nom) * Vov^alpha): the smooth law's delay scale, in the order of PARAMETERS."""
    alpha, vt, delta, theta_k, m, g = values
    vdd, theta = np.asarray(vdd, float), law.kelvin(celsius)
    threshold = vt - delta * (theta - law.NOMINAL)
    slope = m * law.THERMAL * theta * (theta / law.NOMINAL) ** g
    overdrive = slope * np.logaddexp(0.0, (vdd - threshold) / slope)
    return vdd / ((law.NOMINAL / theta) ** theta_k * overdrive ** alpha)


def der(values, vdd, celsius):
    """Der(Vdd, theta): the coupled derate against the base's 1.80 V and 25 C."""
    return drive(values, vdd, celsius) / drive(values, NOMINAL_SUPPLY, NOMINAL_TEMPERATURE)


def separable(values, vdd, celsius):
    """Der(Vdd, theta_nom) * Der(Vnom, theta): the supply and temperature factors taken apart."""
    return der(values, vdd, NOMINAL_TEMPERATURE) * der(values, NOMINAL_SUPPLY, celsius)


def law_values(found):
    """PARAMETERS of a device law fit."""
    return tuple(getattr(found, name) for name in PARAMETERS)


# --- Calibration ------------------------------------------------------------------------

FREE        = ("alpha", "vt", "delta", "theta_k")    # calibrated; m and g stay at the device law's
LIMITS      = {"alpha": (0.5, 4.0), "vt": (0.0, 1.5), "delta": (-0.01, 0.01), "theta_k": (-5.0, 10.0)}
WORST_POWER = 8             # residuals raised to this in the second stage, a 16-norm of the errors over the bound


def _conditions(points):
    return np.array([point.vdd for point in points]), np.array([point.temp for point in points], float)


def calibrate(times, base, start):
    """(values, worst excess) of Der calibrated on {Corner: ns} of one cell edge and load.

    base is the step response at the base, start the device law's PARAMETERS. The fit takes least squares of the
    errors over the bound first, then their 16-norm, because the gate is a worst error.
    """
    points = sorted(times)
    vdd, celsius = _conditions(points)
    direct = np.array([times[point] for point in points])
    bounds = np.maximum(grid.BOUND_SHARE * np.abs(direct), grid.BOUND_NS)
    free = [PARAMETERS.index(name) for name in FREE]
    low, high = (np.array([LIMITS[name][side] for name in FREE]) for side in (0, 1))
    values = np.array(start, float)

    def residuals(guess):
        trial = values.copy()
        trial[free] = guess
        return (base * der(trial, vdd, celsius) - direct) / bounds

    first = least_squares(residuals, np.clip(values[free], low, high), bounds=(low, high), x_scale="jac")
    second = least_squares(lambda guess: residuals(guess) ** WORST_POWER, first.x, bounds=(low, high), x_scale="jac")
    if not (first.success and second.success):
        raise DerateError(f"the fit did not converge ({second.message})")
    values[free] = second.x
    return tuple(float(value) for value in values), float(np.max(np.abs(residuals(second.x))))


def interior(points):
    """Training supplies and temperatures that lie strictly inside the training range, each left out in turn."""
    supplies = sorted({point.vdd for point in points})
    temperatures = sorted({point.temp for point in points})
    return ([("vdd", value) for value in supplies[1:-1]] +
            [("temp", value) for value in temperatures[1:-1] if value != NOMINAL_TEMPERATURE])


def left_out(times, base, start):
    """Worst excess at the training points of each interior supply or temperature, fitted without them."""
    worst = 0.0
    for axis, value in interior(list(times)):
        kept = {point: time for point, time in times.items() if getattr(point, axis) != value}
        values, _ = calibrate(kept, base, start)
        for point in set(times) - set(kept):
            worst = max(worst, grid.excess(times[point], base * float(der(values, point.vdd, point.temp))))
    return worst


# --- Model -------------------------------------------------------------------------------

@dataclass(frozen=True)
class Entry:
    """Der of one cell edge and load: its calibrated PARAMETERS, its base step response and its training figures."""

    section: str
    cell: str
    group: str
    edge: str
    load: float        # pF
    base: float        # ns
    values: tuple
    training: float    # worst excess on the training points
    left_out: float    # worst excess at interior training points left out of the fit

    @property
    def edge_name(self):
        return f"{self.cell}/{self.group}/{self.edge}"

    def coupled(self, vdd, celsius):
        """The model's step response at a supply and temperature, in ns."""
        return self.base * float(der(self.values, vdd, celsius))

    def separate(self, vdd, celsius):
        """The separable estimate of the same, in ns."""
        return self.base * float(separable(self.values, vdd, celsius))


def _calibrate_one(job):
    section, (cell, group, edge, load), times, start = job
    base = times[corners.base(section)]
    values, training = calibrate(times, base, start)
    return Entry(section, cell, group, edge, load, base, values, training, left_out(times, base, start))


def calibrate_section(kit, process, found, laws, jobs=1):
    """[Entry] of every cell edge and load from {Corner: {(cell, group key, edge, load): ns}} of the training points.

    laws holds {device: Law} of the section. Every training point must hold every key, and no unseen corner may
    appear among them.
    """
    blind(found, kit, process)
    if missing := [point.name for point in training(process) if point not in found]:
        raise DerateError(f"the {process} training lacks {', '.join(missing)}")
    keys = sorted(found[corners.base(process)])
    for point, times in found.items():
        if bad := [key for key, time in times.items() if not (math.isfinite(time) and time > 0)]:
            raise DerateError(f"{point.name}: the step response of {'/'.join(map(str, bad[0]))} is {times[bad[0]]}, "
                              "not a positive delay")
        if sorted(times) != keys:
            lacking = sorted(set(keys) - set(times))
            raise DerateError(f"{point.name} lacks {len(lacking)} step responses"
                              + (f", first {'/'.join(map(str, lacking[0]))}" if lacking else " and holds others"))
    work = [(process, key, {point: found[point][key] for point in found}, law_values(laws[DEVICE_OF_EDGE[key[2]]]))
            for key in keys]
    if jobs > 1:
        with multiprocessing.get_context("fork").Pool(jobs) as pool:
            return pool.map(_calibrate_one, work, chunksize=4)
    return [_calibrate_one(job) for job in work]


# --- Domain -------------------------------------------------------------------------------

DOMAIN_TRAINING = 1.0       # most excess of any load of an edge inside, on the training points
DOMAIN_LEFT_OUT = 1.0       # and at the interior training points left out of the fit

RULE = ("A cell edge is inside where every load's worst error over the 5 % or 2 ps bound is at most "
        f"{DOMAIN_TRAINING:.1f} on the training points and at most {DOMAIN_LEFT_OUT:.1f} at each interior training supply "
        "and temperature left out of the fit. An unseen corner is inside where its supply, its temperature and "
        "Vt(theta)/Vdd of both devices by the device law lie within the ranges of the training points.")


def ratio(found, vdd, celsius):
    """Vt(theta) / Vdd of a device law."""
    return (found.vt - found.delta * (float(law.kelvin(celsius)) - law.NOMINAL)) / vdd


@dataclass(frozen=True)
class Domain:
    """The cell edges and unseen corners of one section that the step derate claims.

    outside holds (edge name, worst training excess, worst left-out excess); outside_corners (corner name, reason).
    """

    section: str
    training: tuple
    inside: tuple
    outside: tuple
    corners: tuple
    outside_corners: tuple
    supplies: tuple
    temperatures: tuple
    ratios: dict


def domain(kit, process, entries, laws):
    """The Domain from the training figures of entries and the section's device laws alone."""
    points = training(process)
    edges = {}
    for entry in entries:
        training_worst, left_worst = edges.get(entry.edge_name, (0.0, 0.0))
        edges[entry.edge_name] = (max(training_worst, entry.training), max(left_worst, entry.left_out))
    inside = tuple(name for name, (fit, kept) in edges.items() if fit <= DOMAIN_TRAINING and kept <= DOMAIN_LEFT_OUT)
    outside = tuple((name, fit, kept) for name, (fit, kept) in edges.items() if name not in inside)
    supplies = (min(point.vdd for point in points), max(point.vdd for point in points))
    temperatures = (min(point.temp for point in points), max(point.temp for point in points))
    ratios = {}
    for device, found in laws.items():
        values = [ratio(found, point.vdd, point.temp) for point in points]
        ratios[device] = (min(values), max(values))
    kept, left = [], []
    for corner in unseen(kit, process):
        reasons = []
        if not supplies[0] <= corner.vdd <= supplies[1]:
            reasons.append(f"its supply lies outside {supplies[0]:.2f} V to {supplies[1]:.2f} V")
        if not temperatures[0] <= corner.temp <= temperatures[1]:
            reasons.append(f"its temperature lies outside {temperatures[0]:g} C to {temperatures[1]:g} C")
        for device, (low, high) in ratios.items():
            if not low <= (value := ratio(laws[device], corner.vdd, corner.temp)) <= high:
                reasons.append(f"Vt/Vdd of {device} is {value:.3f}, outside {low:.3f} to {high:.3f}")
        if reasons:
            left.append((corner.name, "; ".join(reasons)))
        else:
            kept.append(corner.name)
    return Domain(process, tuple(point.name for point in points), inside, outside, tuple(kept), tuple(left),
                  supplies, temperatures, ratios)


# --- Files ------------------------------------------------------------------------------------

def _numbers(values):
    return "[" + ", ".join(f"{value:.10g}" for value in values) + "]"


def _strings(values):
    return "[" + ", ".join(f'"{value}"' for value in values) + "]"


def model_text(entries, command=f"{COMMAND} --phase 1"):
    """The committed model: one table a cell edge, one list entry a load."""
    lines = [f"# Generated by {command}; do not edit.",
             "# Step-response derate Der(Vdd, theta) of each cell edge and load, calibrated on the training points.",
             "# load in pF, base (the step response at 1.80 V and 25 C) in ns, vt in V at 25 C, delta in V/K;",
             "# m and g are the device law's, held in the fit; training and left_out are worst errors over the 5 % or",
             "# 2 ps bound."]
    edges = {}
    for entry in entries:
        edges.setdefault((entry.section, entry.cell, entry.group, entry.edge), []).append(entry)
    for (section, cell, group, edge), found in edges.items():
        found = sorted(found, key=lambda entry: entry.load)
        lines += ["", "[[edge]]", f'section  = "{section}"', f'cell     = "{cell}"', f'group    = "{group}"',
                  f'edge     = "{edge}"', f"load     = {_numbers(entry.load for entry in found)}",
                  f"base     = {_numbers(entry.base for entry in found)}"]
        lines += [f"{name:<8} = {_numbers(entry.values[index] for entry in found)}" for index, name in enumerate(PARAMETERS)
                  if name in FREE]
        lines += [f"{name:<8} = {found[0].values[PARAMETERS.index(name)]:.10g}" for name in PARAMETERS if name not in FREE]
        lines += [f"training = {_numbers(entry.training for entry in found)}",
                  f"left_out = {_numbers(entry.left_out for entry in found)}"]
    return "\n".join(lines) + "\n"


def _load(path, what):
    path = Path(path)
    if not path.is_file():
        raise DerateError(f"no {what} {path}; run {COMMAND} --phase 1")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DerateError(f"{path} cannot be read: {error}") from None


def read_model(path=MODEL_FILE):
    """[Entry] of the model file."""
    found = []
    for index, table in enumerate(_load(path, "model file").get("edge", []), 1):
        where = f"{path}: edge {index}"
        try:
            names = [str(table[name]) for name in ("section", "cell", "group", "edge")]
            columns = {name: [float(value) for value in table[name]] for name in ("load", "base", *FREE, "training", "left_out")}
            columns.update({name: [float(table[name])] * len(columns["load"]) for name in PARAMETERS if name not in FREE})
        except (KeyError, TypeError, ValueError):
            raise DerateError(f"{where} lacks a name or a list of numbers") from None
        if len({len(column) for column in columns.values()}) != 1 or not columns["load"]:
            raise DerateError(f"{where} holds lists of unequal length")
        if not all(math.isfinite(value) for column in columns.values() for value in column):
            raise DerateError(f"{where} holds a value that is not finite")
        if names[3] not in EDGES or names[0] not in corners.PROCESSES:
            raise DerateError(f"{where} names no edge or section")
        for row in range(len(columns["load"])):
            found.append(Entry(*names, columns["load"][row], columns["base"][row],
                               tuple(columns[name][row] for name in PARAMETERS),
                               columns["training"][row], columns["left_out"][row]))
    keys = [(entry.section, entry.edge_name, entry.load) for entry in found]
    if len(set(keys)) != len(keys):
        raise DerateError(f"{path} holds a cell edge and load twice")
    if not found:
        raise DerateError(f"{path} holds no cell edge")
    return found


def domain_text(domains, command=f"{COMMAND} --phase 1"):
    """The committed domain, one table a section."""
    lines = [f"# Generated by {command}; do not edit.",
             "# Domain of the step-response derate, fixed from the training points alone before any unseen corner",
             "# is simulated.", *(f"# {line}" for line in textwrap.wrap(RULE, 110))]
    for found in domains:
        lines += ["", f"[{found.section}]",
                  f"training        = {_strings(found.training)}",
                  f"free            = {_strings(FREE)}",
                  f"supplies        = {_numbers(found.supplies)}    # V",
                  f"temperatures    = {_numbers(found.temperatures)}    # C"]
        lines += [f"{device.split('_')[0]}_ratio     = {_numbers(found.ratios[device])}    # Vt(theta)/Vdd"
                  for device in law.DEVICES]
        lines += [f"corners         = {_strings(found.corners)}", f"edges           = {_strings(found.inside)}"]
        for name, reason in found.outside_corners:
            lines += ["", f"[[{found.section}.outside_corner]]", f'corner = "{name}"', f'reason = "{reason}"']
        for name, fit, kept in found.outside:
            lines += ["", f"[[{found.section}.outside]]", f'edge     = "{name}"', f"training = {fit:.4g}",
                      f"left_out = {kept:.4g}"]
    return "\n".join(lines) + "\n"


def read_domain(path=DOMAIN_FILE):
    """{section: Domain} of the domain file."""
    found = {}
    for section, table in _load(path, "domain file").items():
        where = f"{path}: section {section}"
        if section not in corners.PROCESSES or not isinstance(table, dict):
            raise DerateError(f"{where} is no process section")
        try:
            outside = tuple((str(row["edge"]), float(row["training"]), float(row["left_out"]))
                            for row in table.get("outside", []))
            outside_corners = tuple((str(row["corner"]), str(row["reason"])) for row in table.get("outside_corner", []))
            ratios = {device: tuple(float(value) for value in table[f"{device.split('_')[0]}_ratio"])
                      for device in law.DEVICES}
            entry = Domain(section, tuple(map(str, table["training"])), tuple(map(str, table["edges"])), outside,
                           tuple(map(str, table["corners"])), outside_corners,
                           tuple(float(value) for value in table["supplies"]),
                           tuple(float(value) for value in table["temperatures"]), ratios)
            free = tuple(map(str, table["free"]))
        except (KeyError, TypeError, ValueError):
            raise DerateError(f"{where} lacks a key or holds a value of the wrong kind") from None
        if list(entry.training) != [point.name for point in training(section)] or free != FREE:
            raise DerateError(f"{where} was fixed for other training points or parameters; phase one must run again")
        for name in entry.corners:
            corners.parse(name)
        found[section] = entry
    if not found:
        raise DerateError(f"{path} holds no section")
    return found


# --- Comparison at unseen corners ----------------------------------------------------------

@dataclass(frozen=True)
class Comparison:
    """The model against direct step responses at one corner; worst excesses with the edge and load of each."""

    corner: str
    coupled: float
    coupled_at: str
    separable: float
    separable_at: str
    outside: dict      # {edge name: (worst coupled excess, its load)} of the edges outside the domain
    points: int


def _place(entry):
    return f"{entry.edge_name} at {entry.load * 1000:.4g} fF"


def compare(entries, inside, corner, direct):
    """Comparison of entries of one section at corner against {(cell, group, edge, load): ns}.

    inside holds the edge names of the domain. A tie keeps the first entry in the model's order.
    """
    if missing := sorted(set(direct) - {(entry.cell, entry.group, entry.edge, entry.load) for entry in entries}):
        raise DerateError(f"the model holds no entry for {len(missing)} step responses simulated at {corner.name}, "
                          f"first {'/'.join(map(str, missing[0]))}")
    coupled, separate, outside = (-1.0, ""), (-1.0, ""), {}
    for entry in entries:
        key = (entry.cell, entry.group, entry.edge, entry.load)
        if key not in direct:
            raise DerateError(f"{corner.name} has no direct step response of {_place(entry)}")
        share = grid.excess(direct[key], entry.coupled(corner.vdd, corner.temp))
        if entry.edge_name not in inside:
            if share > outside.get(entry.edge_name, (-1.0, 0.0))[0]:
                outside[entry.edge_name] = (share, entry.load)
            continue
        if share > coupled[0]:
            coupled = (share, _place(entry))
        if (split := grid.excess(direct[key], entry.separate(corner.vdd, corner.temp))) > separate[0]:
            separate = (split, _place(entry))
    if coupled[0] < 0:
        raise DerateError(f"no cell edge of the domain was compared at {corner.name}")
    return Comparison(corner.name, coupled[0], coupled[1], separate[0], separate[1], outside, len(entries))


# --- Report ----------------------------------------------------------------------------------

def report_text(entries, domains, comparisons, command=COMMAND):
    """reports/derate_steps.md; comparisons is {section: [Comparison]}, empty before phase two."""
    lines = [f"<!-- Generated by {command}; do not edit. -->", "", "# Step-response derate", "",
             "Der(Vdd, θ) takes the form of the reference paper's derating coefficient with the smooth overdrive of "
             "the device law, the nfet_01v8 law for falling outputs and the pfet_01v8 law for rising ones. It is "
             f"calibrated for each cell edge and load on step responses (a {STEP_EDGE * 1e12:g} ps input edge at each "
             "load of the section's base grid, each entry the slowest side state) at the training points. "
             f"{', '.join(FREE[:-1])} and {FREE[-1]} are calibrated, from the device law's values, by least squares "
             "of the errors over the 5 % or 2 ps bound and then by their 16-norm; m and g stay at the device law's. "
             "The separable estimate Der(Vdd, θnom)·Der(Vnom, θ) uses the same parameters.", ""]
    for found in domains.values():
        lines += [f"## {found.section}", "",
                  f"The training points of {found.section} are {', '.join(found.training)}. {RULE}", "",
                  f"Inside the domain are {len(found.inside)} cell edges and the unseen corners "
                  f"{', '.join(found.corners) or 'none'}.", ""]
        if found.outside_corners:
            lines += ["The unseen corners outside the domain are listed below with the reason.", "",
                      "| Corner | Reason |", "|--------|--------|"]
            lines += [f"| {name} | {reason} |" for name, reason in found.outside_corners] + [""]
        if found.outside:
            lines += ["The cell edges outside the domain are listed below with their training figures.", "",
                      "| Cell edge | Training worst | Left-out worst |", "|-----------|---------------:|---------------:|"]
            lines += [f"| {name} | {grid.share(fit)} | {grid.share(kept)} |" for name, fit, kept in found.outside] + [""]
        rows = comparisons.get(found.section, [])
        if not rows:
            lines += ["No unseen corner has been simulated yet.", ""]
        else:
            lines += ["At each unseen corner the model's step responses are compared with direct ones. Errors are "
                      "given as a share of the 5 % or 2 ps bound, the worst over the cell edges inside the domain and "
                      "over those outside it.", "",
                      "| Corner | Coupled worst | at | Separable worst | at | Outside the domain, worst | at |",
                      "|--------|--------------:|----|----------------:|----|--------------------------:|----|"]
            for row in rows:
                name, (share, load) = max(row.outside.items(), key=lambda item: item[1][0], default=("", (None, 0)))
                lines.append(f"| {row.corner} | {grid.share(row.coupled)} | {row.coupled_at} | {grid.share(row.separable)} | "
                             f"{row.separable_at} | {'' if share is None else grid.share(share)} | "
                             f"{f'{name} at {load * 1000:.4g} fF' if name else ''} |")
            lines.append("")
    lines += ["## Parameters", "",
              "The calibrated parameters of each cell edge and load follow, with the step response at the base and "
              "the worst training and left-out errors over the bound.", ""]
    for section in domains:
        edges = {}
        for entry in entries:
            if entry.section == section:
                edges.setdefault(entry.edge_name, []).append(entry)
        for name, found in edges.items():
            held = {key: found[0].values[PARAMETERS.index(key)] for key in PARAMETERS if key not in FREE}
            lines += [f"### {section} {name}", "",
                      "Held at the device law's values: " + ", ".join(f"{key} = {value:.6g}" for key, value in held.items())
                      + ".", "",
                      "| Load (fF) | Base (ps) | α | Vt (V) | δ (mV/K) | θk | Training | Left out |",
                      "|----------:|----------:|--:|-------:|---------:|---:|---------:|---------:|"]
            for entry in sorted(found, key=lambda entry: entry.load):
                alpha, vt, delta, theta_k = (entry.values[PARAMETERS.index(key)] for key in FREE)
                lines.append(f"| {entry.load * 1000:.4g} | {entry.base * 1000:.2f} | {alpha:.4f} | {vt:.4f} | "
                             f"{delta * 1000:.4f} | {theta_k:.4f} | {grid.share(entry.training)} | {grid.share(entry.left_out)} |")
            lines.append("")
    return "\n".join(lines).rstrip("\n") + "\n"


def pending_rows(domains, comparisons):
    """Rows of signoff/pending for every cell edge and unseen corner outside a domain, with the model's error there."""
    rows = []
    for section, found in domains.items():
        measured = comparisons.get(section, [])
        for name, fit, kept in found.outside:
            errors = ", ".join(f"{row.corner} {grid.share(row.outside[name][0])}" for row in measured if name in row.outside)
            rows.append(f"mivolt:derate:{name}/{section}   outside the step derate's domain (training worst {grid.share(fit)}, "
                        f"left-out worst {grid.share(kept)} of the 5 % or 2 ps bound); the model's error at the unseen "
                        f"corners: {errors or 'not simulated yet'} ({COMMAND} --phase 2)")
        for name, reason in found.outside_corners:
            figure = next((f"; the model's worst error there is {grid.share(max(row.coupled, *[share for share, _ in row.outside.values()]))} "
                           "of the bound" for row in measured if row.corner == name), "")
            rows.append(f"mivolt:derate:{name}   outside the step derate's domain: {reason}{figure}")
    return rows


# --- Commands ----------------------------------------------------------------------------------

def _write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")


def _laws(process):
    written = law.read_parameters()
    if lacking := [device for device in law.DEVICES if (process, device) not in written]:
        raise DerateError(f"no device law of {' or '.join(lacking)} in {process} is written ({law.COMMAND})")
    return {device: written[process, device][1] for device in law.DEVICES}


def phase_one(kit, runner, processes, jobs, folder):
    """Training runs, calibration and domain: the model and domain files under folder, and the report."""
    entries, domains = [], {}
    for process in processes:
        laws = _laws(process)
        found = simulate(kit, cells.chosen(None), training(process), runner, label=f"{process} training")
        calibrated = calibrate_section(kit, process, found, laws, jobs)
        entries += calibrated
        domains[process] = domain(kit, process, calibrated, laws)
    _write(Path(folder) / MODEL_FILE.name, model_text(entries))
    _write(Path(folder) / DOMAIN_FILE.name, domain_text(domains.values()))
    return entries, domains


def phase_two(kit, runner, model, domain_file):
    """Direct step responses of every unseen corner of the committed domain's sections, after the model is fixed."""
    entries, domains = read_model(model), read_domain(domain_file)
    comparisons = {}
    for process, found in domains.items():
        section = [entry for entry in entries if entry.section == process]
        if not section:
            raise DerateError(f"{model} holds no cell edge of {process}")
        targets = unseen(kit, process)
        direct = simulate(kit, cells.chosen(None), targets, runner, label=f"{process} unseen", model=model)
        comparisons[process] = [compare(section, set(found.inside), corner, direct[corner]) for corner in targets]
    return entries, domains, comparisons


def steps_command(arguments):
    kit = Kit()
    runner = spice.Runner(arguments.build, arguments.jobs)
    try:
        if arguments.phase == 1:
            entries, domains = phase_one(kit, runner, SECTIONS, runner.jobs, arguments.out)
            comparisons = {}
        else:
            entries, domains, comparisons = phase_two(kit, runner, arguments.model, arguments.domain)
    except (DerateError, law.LawError, grid.GridError) as error:
        print(f"error: {error}", file=sys.stderr)
        print("nothing written", file=sys.stderr)
        return 1
    report = arguments.report or (Path(arguments.out) / REPORT.name if arguments.phase == 1 else REPORT)
    _write(report, report_text(entries, domains, comparisons, f"{COMMAND} --phase {arguments.phase}"))
    for row in pending_rows(domains, comparisons):
        print(f"list: {row}")
    return 0


def add_parser(commands):
    command = commands.add_parser("derate", help="the step-response derate")
    kinds = command.add_subparsers(dest="kind", required=True)
    steps = kinds.add_parser("steps", help="phase 1: training runs, model and domain; phase 2: the unseen corners")
    steps.add_argument("--phase", type=int, choices=(1, 2), required=True)
    steps.add_argument("--out", type=Path, default=MODEL_FILE.parent, help="folder of the model and domain files (phase 1)")
    steps.add_argument("--model", type=Path, default=MODEL_FILE, help="model file (phase 2)")
    steps.add_argument("--domain", type=Path, default=DOMAIN_FILE, help="domain file (phase 2)")
    steps.add_argument("--report", type=Path, help=f"report file (default {REPORT.name} beside the model in phase 1, "
                                                   f"{REPORT.relative_to(ROOT)} in phase 2)")
    steps.add_argument("-j", "--jobs", type=int, help="worker processes (default: one a core)")
    steps.add_argument("--build", default=ROOT / "build", help="build folder")
    steps.set_defaults(handler=steps_command)


# --- Bench ----------------------------------------------------------------------------------------

def _signoff_models():
    """signoff's header under a run, or else the kit's section that the decks expand."""
    header = os.environ.get("SIGNOFF_HEADER")
    return [f".include {header}"] if header else None


def bench_derate(arguments):
    """The step derate's figures at $SIGNOFF_CORNER against step responses simulated through signoff's header."""
    try:
        name = os.environ.get("SIGNOFF_CORNER") or arguments.corner
        if not name:
            raise DerateError("SIGNOFF_CORNER is not set and no --corner is given")
        corner = corners.parse(name)
        found = read_domain(arguments.domain).get(corner.process)
        if found is None or corner.name not in found.corners:
            raise DerateError(f"{corner.name} is no unseen corner inside the step derate's domain ({arguments.domain}), "
                              "and the derate rows leave it out")
        entries = [entry for entry in read_model(arguments.model) if entry.section == corner.process]
        kit = Kit()
        folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "derate" / corner.name)
        runner = spice.Runner(folder, 1, progress=False)
        direct = simulate(kit, cells.chosen(None), [corner], runner, _signoff_models(), "step responses",
                          arguments.model)[corner]
        result = compare(entries, set(found.inside), corner, direct)
    except (DerateError, KitError, corners.CornerError, spice.SpiceError, grid.GridError) as error:
        print(f"error: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    print(f"step_excess = {result.coupled:.6g}")
    print(f"step_separable_excess = {result.separable:.6g}")
    if result.outside:
        print(f"step_outside_excess = {max(share for share, _ in result.outside.values()):.6g}")
    print(f"step_points = {result.points}")
    print(f"worst: {result.coupled_at}; separable worst: {result.separable_at}", file=sys.stderr)
    return 0


def add_bench_parser(benches):
    command = benches.add_parser("derate", help="the step derate at an unseen corner against direct step responses")
    command.add_argument("--corner", help="corner name (default: $SIGNOFF_CORNER)")
    command.add_argument("--model", type=Path, default=MODEL_FILE, help="model file")
    command.add_argument("--domain", type=Path, default=DOMAIN_FILE, help="domain file")
    command.set_defaults(handler=bench_derate)
