# ----------------------------------------------------------------------------
# law.py
# Alpha-power device law: sweeps, fit and crossover
# ----------------------------------------------------------------------------

import math
import os
import sys
import tomllib
from dataclasses import dataclass, fields
from pathlib import Path

import lmfit
import numpy as np

from . import corners, devicelaw, spice
from .cells import ROOT
from .corners import BASE_SUPPLY, PROCESSES
from .devicelaw import LENGTH, POLARITY, PREFIX, WIDTH
from .kit import Kit, KitError
from .spice import number

DEVICES             = ("nfet_01v8", "pfet_01v8")
NFET, PFET          = DEVICES
TEMPERATURES        = (-40, -15, 0, 25, 50, 75, 100, 125)
HELD_TEMPERATURES   = (0, 75)
UNSEEN_TEMPERATURES = (-25, 10, 40, 60, 90, 110)  # never swept while the fit method was chosen
HELD_EVERY          = 4          # every fourth gate voltage, from the fourth; the report says fourth
COLD, HOT           = -40, 125
NOMINAL             = 298.15     # K
ZERO_CELSIUS        = 273.15
THERMAL             = 8.617333262e-5   # k/q in V/K
BAND_TOP            = 3.0        # band from 1 Vt to this, in units of the constant-current Vt
BAND_STEP           = 0.01       # V
CROSS_END           = 1.80       # V, end of the gated crossing search
CROSS_STEP          = 0.001      # V
REACH_END           = 3.50       # V, pfet crossing search past the band, reported only
WORST_NORM          = 16         # norm of the log-current error in the second fit stage
NORM_SCALE          = 0.05       # log error that keeps the powered residuals near one

HELD_BOUND_PCT      = 5.0
CROSSING_BOUND_MV   = 20.0
RATIO_BOUND_PCT     = 5.0
PAST_BOUND          = 1000.0     # printed for a missing or doubled crossing, with the count beside it

# paper's worked example: alpha 1.5, delta 2 mV/K, theta_k 1, theta_nom 298 K give Vt + 0.894 V
EXAMPLE             = {"alpha": 1.5, "delta": 2e-3, "theta_k": 1.0, "nominal": 298.0}
EXAMPLE_VOLTS       = 0.894

REPORT              = ROOT / "reports" / "device_law.md"
PARAMETERS_FILE     = ROOT / "reports" / "device_law.toml"
COMMAND             = "python -m mivolt law"
VALUES              = ("current", "supply", "temperature")


class LawError(ValueError):
    pass


# --- Law ---------------------------------------------------------------------------

def kelvin(celsius):
    return np.asarray(celsius, float) + ZERO_CELSIUS


def log_current(values, volts, temperatures):
    """Natural log of the law's drain current in A, for W = 1 um.

    values: (alpha, log_k, vt, delta, theta_k, m, g); temperatures in K. The smooth overdrive equals V - Vt(theta)
    in strong inversion and decays exponentially below it.
    """
    alpha, log_k, vt, delta, theta_k, m, g = values
    volts, temperatures = np.asarray(volts, float), np.asarray(temperatures, float)
    threshold = vt - delta * (temperatures - NOMINAL)
    slope = m * THERMAL * temperatures * (temperatures / NOMINAL) ** g
    overdrive = slope * np.logaddexp(0.0, (volts - threshold) / slope)
    return log_k + theta_k * np.log(NOMINAL / temperatures) + math.log(WIDTH) + alpha * np.log(overdrive)


def closed_form(alpha, delta, theta_k, nominal=NOMINAL):
    """Crossover above Vt, alpha * delta * theta_nom / theta_k: the plain law's zero temperature slope at theta_nom."""
    return alpha * delta * nominal / theta_k


@dataclass(frozen=True)
class Law:
    """Fitted parameters of one device in one section."""

    alpha: float
    k: float           # A/um at 1 V overdrive and theta_nom
    vt: float          # V at theta_nom
    delta: float       # V/K
    theta_k: float
    m: float
    g: float

    def values(self):
        return (self.alpha, math.log(self.k), self.vt, self.delta, self.theta_k, self.m, self.g)

    def current(self, volts, celsius):
        return np.exp(log_current(self.values(), volts, kelvin(celsius)))

    def crossover(self):
        return self.vt + closed_form(self.alpha, self.delta, self.theta_k)


# --- Sweep plans -------------------------------------------------------------------

@dataclass(frozen=True)
class Sweep:
    """One DC sweep of V at one temperature; values in V, magnitudes. kind is band, unseen or crossing."""

    temperature: float
    start: float
    step: float
    count: int
    kind: str = "band"

    def volts(self):
        return self.start + self.step * np.arange(self.count)


def band(threshold):
    """Gate voltages of the fitted band: from Vt to 3 Vt in 10 mV steps, Vt rounded to the millivolt."""
    if not 0 < threshold < BASE_SUPPLY:
        raise LawError(f"a threshold of {threshold:g} V sets no sweep band")
    start = round(threshold, 3)
    count = int(math.floor((BAND_TOP * start - start) / BAND_STEP + 1e-9)) + 1
    return Sweep(0.0, start, BAND_STEP, count)


def held_out(temperature, index):
    """True for a held-out point: 0 C and 75 C, and every fourth gate voltage at the other temperatures."""
    return temperature in HELD_TEMPERATURES or index % HELD_EVERY == HELD_EVERY - 1


def crossing_sweeps(end):
    count = int(round(end / CROSS_STEP)) + 1
    return [Sweep(temperature, 0.0, CROSS_STEP, count, "crossing") for temperature in (COLD, HOT)]


def unseen_sweeps(threshold):
    """The midpoints of the band's grid at temperatures that no fit or choice of method has seen."""
    whole = band(threshold)
    return [Sweep(temperature, whole.start + whole.step / 2, whole.step, whole.count - 1, "unseen")
            for temperature in UNSEEN_TEMPERATURES]


def fit_plan(device, threshold):
    """Sweeps of the fit deck: the band at every temperature, the unseen points, then the crossing search.

    The pfet's crossing search runs on past the band, because its crossing lies above 1.80 V in two sections.
    """
    whole = band(threshold)
    sweeps = [Sweep(temperature, whole.start, whole.step, whole.count) for temperature in TEMPERATURES]
    return sweeps + unseen_sweeps(threshold) + crossing_sweeps(REACH_END if device == PFET else CROSS_END)


def playback_plan(threshold):
    """Sweeps of the bench deck: the held-out and unseen points alone, then the gated crossing search."""
    whole = band(threshold)
    fourth = HELD_EVERY - 1
    sweeps = []
    for temperature in TEMPERATURES:
        if temperature in HELD_TEMPERATURES:
            sweeps.append(Sweep(temperature, whole.start, whole.step, whole.count))
        else:
            sweeps.append(Sweep(temperature, whole.start + fourth * whole.step, HELD_EVERY * whole.step,
                                len(range(fourth, whole.count, HELD_EVERY))))
    return sweeps + unseen_sweeps(threshold) + crossing_sweeps(CROSS_END)


# --- Decks ------------------------------------------------------------------------

def sweep_deck(device, process, plan, header, name):
    """One deck of DC sweeps of a device with Vgs = Vds, one point a gate voltage and temperature."""
    if device not in DEVICES:
        raise LawError(f"{device!r} is not a fitted device ({', '.join(DEVICES)})")
    if process not in PROCESSES:
        raise LawError(f"{process!r} is not a process section ({', '.join(PROCESSES)})")
    sign = POLARITY[device]
    labels, supplies, temperatures, sweeps = [], [], [], []
    for sweep in plan:
        volts = sweep.volts()
        last = float(volts[-1])
        sweeps.append({"temperature": number(sweep.temperature), "count": sweep.count,
                       "start": number(sign * sweep.start), "stop": number(sign * last),
                       "step": number(sign * sweep.step),
                       "label": f"{sweep.temperature:g} C, {sweep.start:.3f} V to {last:.3f} V "
                                f"in {sweep.step * 1e3:g} mV steps"})
        for value in volts:
            labels.append(f"{sweep.temperature:g} C, {value:.3f} V")
            supplies.append(float(value))
            temperatures.append(float(sweep.temperature))
    content = {"device": PREFIX + device, "rail": number(0.0 if sign > 0 else BASE_SUPPLY),
               "width": number(WIDTH), "length": number(LENGTH), "sweeps": sweeps}
    text = spice.render("sweep.sp.j2", deck=content, header=header, process=process)
    return spice.Deck(name=name, text=text, cell=device, arc="sweep", vdd=tuple(supplies), temp=tuple(temperatures),
                      points=tuple(labels), values=VALUES)


def kit_header(kit, process):
    return [*kit.section(process), f".temp {number(NOMINAL - ZERO_CELSIUS)}", ".option seed=1"]


def split(plan, rows, where):
    """[(sweep, volts, amps)] of a deck's rows in plan order; a current of zero or less fails."""
    if len(rows) != sum(sweep.count for sweep in plan):
        raise LawError(f"{where}: {len(rows)} results for {sum(sweep.count for sweep in plan)} points")
    found, offset = [], 0
    for sweep in plan:
        part = rows[offset:offset + sweep.count]
        offset += sweep.count
        amps = np.array([row["current"] for row in part])
        volts = sweep.volts()
        if np.any(amps[volts > 0] <= 0):
            raise LawError(f"{where}: a current of zero or less at {sweep.temperature:g} C")
        found.append((sweep, volts, amps))
    return found


# --- Fit -------------------------------------------------------------------------

@dataclass(frozen=True)
class Points:
    """Band points of one device and section: V, temperature in C, current in A, and the held-out mask."""

    volts: np.ndarray
    celsius: np.ndarray
    amps: np.ndarray
    held: np.ndarray


def band_points(swept):
    """Points of the band sweeps, the held-out ones marked."""
    volts, celsius, amps, held = [], [], [], []
    for sweep, values, currents in swept:
        volts.extend(values)
        celsius.extend([sweep.temperature] * sweep.count)
        amps.extend(currents)
        held.extend(held_out(sweep.temperature, index) for index in range(sweep.count))
    return Points(np.array(volts), np.array(celsius, float), np.array(amps), np.array(held, bool))


def relative_errors(law, volts, celsius, amps):
    """Law's current against the simulated one, as a share."""
    return law.current(volts, celsius) / np.asarray(amps) - 1


def worst(errors, volts, celsius):
    """(share, V, C) of the worst absolute error; the first of equal ones."""
    errors = np.asarray(errors, float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise LawError("no finite current errors to judge")
    at = int(np.argmax(np.abs(errors)))
    return float(abs(errors[at])), float(volts[at]), float(celsius[at])


def _start(points, threshold):
    """Starting values: the plain law through the last training current at 25 C."""
    nominal = (points.celsius == NOMINAL - ZERO_CELSIUS) & ~points.held
    volts, amps = points.volts[nominal], points.amps[nominal]
    alpha = 1.3
    log_k = float(np.log(amps[-1] / WIDTH) - alpha * np.log(volts[-1] - threshold))
    return {"alpha": alpha, "log_k": log_k, "vt": threshold, "delta": 1e-3, "theta_k": 1.5, "m": 1.5, "g": 0.0}


LIMITS = {"alpha": (0.5, 4), "log_k": (-40, 10), "vt": (0, 2), "delta": (-0.01, 0.01), "theta_k": (-5, 10),
          "m": (0.05, 20), "g": (-10, 10)}
SLOPE_LIMITS = (1e-3, 1.0)   # V, s of one temperature in the relaxed fit


def temperature_slopes(points, threshold):
    """(temperatures in C, s in V) of the training points, from one relaxed fit.

    alpha is shared, and log K, Vt and s are free at each temperature, so that s is measured without the trade of
    delta and theta_k against g that the whole law's fit allows.
    """
    train = ~points.held
    volts, celsius, logs = points.volts[train], points.celsius[train], np.log(points.amps[train])
    temperatures = np.unique(celsius)
    if len(temperatures) < 3:
        raise LawError(f"{len(temperatures)} training temperatures; the slope exponent needs three or more")
    log_k = _start(points, threshold)["log_k"]
    parameters = lmfit.Parameters()
    parameters.add("alpha", value=1.3, min=LIMITS["alpha"][0], max=LIMITS["alpha"][1])
    for position, value in enumerate(temperatures):
        parameters.add(f"log_k_{position}", value=log_k, min=LIMITS["log_k"][0], max=LIMITS["log_k"][1])
        parameters.add(f"vt_{position}", value=threshold + 0.08, min=LIMITS["vt"][0], max=LIMITS["vt"][1])
        parameters.add(f"s_{position}", value=2.5 * THERMAL * float(kelvin(value)), min=SLOPE_LIMITS[0],
                       max=SLOPE_LIMITS[1])
    index = np.searchsorted(temperatures, celsius)

    def error(trial):
        pick = lambda name: np.array([trial[f"{name}_{position}"].value for position in range(len(temperatures))])[index]
        slopes = pick("s")
        overdrive = slopes * np.logaddexp(0.0, (volts - pick("vt")) / slopes)
        return pick("log_k") + trial["alpha"].value * np.log(overdrive) - logs

    result = lmfit.minimize(error, parameters, method="least_squares")
    return temperatures, np.array([result.params[f"s_{position}"].value for position in range(len(temperatures))])


def slope_exponent(temperatures, slopes):
    """g of s = m (k theta / q) (theta / theta_nom)^g: the slope of a line through ln(s q / k theta) on ln(theta / theta_nom)."""
    temperatures, slopes = np.asarray(temperatures, float), np.asarray(slopes, float)
    if len(temperatures) < 2 or len(set(temperatures)) != len(temperatures) or np.any(slopes <= 0):
        raise LawError("the slope exponent needs two or more distinct temperatures with a positive s")
    absolute = kelvin(temperatures)
    return float(np.polyfit(np.log(absolute / NOMINAL), np.log(slopes / (THERMAL * absolute)), 1)[0])


def fit(points, threshold):
    """Law fitted to the training points.

    g is measured first from the relaxed fit and then held, because in a joint fit g trades against delta and
    theta_k and moves the crossover by about 20 mV for each 0.1 of g. The other six parameters are fitted by least
    squares on the log current, then by the 16-norm of its error.
    """
    g = slope_exponent(*temperature_slopes(points, threshold))
    train = ~points.held
    volts, temperatures, logs = points.volts[train], kelvin(points.celsius[train]), np.log(points.amps[train])
    names = list(LIMITS)
    parameters = lmfit.Parameters()
    for name, value in {**_start(points, threshold), "g": g}.items():
        parameters.add(name, value=value, min=LIMITS[name][0], max=LIMITS[name][1], vary=name != "g")

    def error(trial):
        return log_current([trial[name].value for name in names], volts, temperatures) - logs

    def powered(trial):
        return (error(trial) / NORM_SCALE) ** (WORST_NORM // 2)

    first = lmfit.minimize(error, parameters, method="least_squares")
    second = lmfit.minimize(powered, first.params, method="least_squares")
    values = {name: second.params[name].value for name in names}
    if not all(math.isfinite(value) for value in values.values()):
        raise LawError("the fit gave a parameter that is not finite")
    return Law(alpha=values["alpha"], k=math.exp(values["log_k"]), vt=values["vt"], delta=values["delta"],
               theta_k=values["theta_k"], m=values["m"], g=values["g"])


# --- Crossings ------------------------------------------------------------------------

def crossings(volts, cold, hot):
    """Voltages where cold and hot currents cross, each bracketed by a sign change and placed linearly inside it.

    At V = 0 the drain sees no voltage and its current no sign, so that point is passed over.
    """
    volts, difference = np.asarray(volts, float), np.asarray(cold, float) - np.asarray(hot, float)
    keep = volts > 0
    volts, difference = volts[keep], difference[keep]
    found = []
    for index in range(len(volts) - 1):
        low, high = difference[index], difference[index + 1]
        if low == 0:
            found.append(float(volts[index]))
        elif low * high < 0:
            found.append(float(volts[index] + (volts[index + 1] - volts[index]) * low / (low - high)))
    if len(difference) and difference[-1] == 0:
        found.append(float(volts[-1]))
    return found


def crossing_error_mv(found, reference):
    """mV from the one reference crossing, or PAST_BOUND unless each side has exactly one; the counts print apart."""
    if len(found) != 1 or len(reference) != 1:
        return PAST_BOUND
    return abs(found[0] - reference[0]) * 1e3


def ratio_error_pct(law, cold_amps, hot_amps, volts=CROSS_END):
    """Law's Id(-40 C)/Id(125 C) at volts against the simulated ratio, in percent."""
    if cold_amps <= 0 or hot_amps <= 0:
        raise LawError(f"a simulated current of zero or less at {volts:g} V")
    mine = float(law.current(volts, COLD) / law.current(volts, HOT))
    return abs(mine / (cold_amps / hot_amps) - 1) * 100


def worked_example_mv():
    return (closed_form(EXAMPLE["alpha"], EXAMPLE["delta"], EXAMPLE["theta_k"], EXAMPLE["nominal"]) - EXAMPLE_VOLTS) * 1e3


# --- Parameters file ------------------------------------------------------------------

LAW_FIELDS = tuple(field.name for field in fields(Law))


def read_parameters(path=PARAMETERS_FILE):
    """{(section, device): (threshold, Law)} of the fits written for the derating."""
    path = Path(path)
    if not path.is_file():
        raise LawError(f"no parameters file {path}; run {COMMAND}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise LawError(f"{path} cannot be read: {error}") from None
    found = {}
    for entry in data.get("law", []):
        where = f"{path}: entry {entry.get('section')!r} {entry.get('device')!r}"
        if entry.get("section") not in PROCESSES or entry.get("device") not in DEVICES:
            raise LawError(f"{where} names no fitted device and section")
        try:
            values = {name: float(entry[name]) for name in ("threshold", *LAW_FIELDS)}
        except (KeyError, TypeError, ValueError):
            raise LawError(f"{where} lacks one of threshold, {', '.join(LAW_FIELDS)}") from None
        if not all(math.isfinite(value) for value in values.values()):
            raise LawError(f"{where} holds a value that is not finite")
        if (entry["section"], entry["device"]) in found:
            raise LawError(f"{where} appears twice")
        found[(entry["section"], entry["device"])] = (values["threshold"],
            Law(values["alpha"], values["k"], values["vt"], values["delta"], values["theta_k"], values["m"], values["g"]))
    return found


# --- Judging ------------------------------------------------------------------------

@dataclass(frozen=True)
class Result:
    """One device and section: its fit and every figure of the report."""

    section: str
    device: str
    threshold: float
    law: Law
    heldout: tuple           # (share, V, C) of the worst held-out point
    unseen: tuple            # (share, V, C) of the worst unseen point
    training: tuple          # (share, V, C) of the worst training point
    band_top: float          # V, the band's last gate voltage
    simulated: tuple         # ngspice crossings below CROSS_END
    fitted: tuple            # law crossings below CROSS_END
    beyond: tuple            # ngspice crossings from CROSS_END to REACH_END (pfet only)
    ratio_error: float       # percent at CROSS_END (pfet only, else nan)

    @property
    def crossover_error(self):
        return crossing_error_mv([self.law.crossover()], self.simulated)

    @property
    def law_crossing_error(self):
        return crossing_error_mv(self.fitted, self.simulated)

    def misses(self):
        """Reasons the fit is not written for the derating; none when it meets every bound."""
        reasons = []
        for name, (share, _, _) in (("held-out", self.heldout), ("unseen", self.unseen)):
            if share * 100 > HELD_BOUND_PCT:
                reasons.append(f"{name} worst {share * 100:.2f} % (bound {HELD_BOUND_PCT:g} %)")
        if self.device == NFET:
            for name, figure, found in (("closed-form crossover", self.crossover_error, ""),
                                        ("law's own crossing", self.law_crossing_error, f"{len(self.fitted)} law and ")):
                if figure > CROSSING_BOUND_MV:
                    counted = f", {found}{len(self.simulated)} ngspice crossings" if figure == PAST_BOUND else ""
                    reasons.append(f"{name} {figure:.1f} mV from ngspice's (bound {CROSSING_BOUND_MV:g} mV{counted})")
        else:
            if self.simulated or self.fitted:
                reasons.append(f"{len(self.simulated)} ngspice and {len(self.fitted)} law crossings below {CROSS_END:.2f} V")
            if self.ratio_error > RATIO_BOUND_PCT:
                reasons.append(f"Id(-40 C)/Id(125 C) at {CROSS_END:.2f} V {self.ratio_error:.2f} % from ngspice's "
                               f"(bound {RATIO_BOUND_PCT:g} %)")
        return reasons

    def unmet_crossover(self):
        """pfet crossovers past the fitted band, reported and listed as unmet: [(what, V)]."""
        if self.device != PFET:
            return []
        found = [("closed form", self.law.crossover())] if self.law.crossover() > self.band_top else []
        return found + [("ngspice", volts) for volts in self.beyond if volts > self.band_top]


def judge(section, device, threshold, swept):
    """Fit one device and section on its fit deck's sweeps and measure every figure."""
    kinds = {kind: [entry for entry in swept if entry[0].kind == kind] for kind in ("band", "unseen", "crossing")}
    if [len(entries) for entries in kinds.values()] != [len(TEMPERATURES), len(UNSEEN_TEMPERATURES), 2]:
        raise LawError(f"{device} in {section}: " + ", ".join(f"{len(entries)} {kind} sweeps" for kind, entries in kinds.items()))
    points = band_points(kinds["band"])
    law = fit(points, threshold)
    errors = relative_errors(law, points.volts, points.celsius, points.amps)
    heldout = worst(errors[points.held], points.volts[points.held], points.celsius[points.held])
    training = worst(errors[~points.held], points.volts[~points.held], points.celsius[~points.held])
    return Result(section, device, threshold, law, heldout, unseen_worst(law, kinds["unseen"]), training,
                  float(kinds["band"][0][1][-1]), *search(law, device, kinds["crossing"]))


def unseen_worst(law, entries):
    """(share, V, C) of the law's worst error on the unseen sweeps."""
    volts = np.concatenate([values for _, values, _ in entries])
    celsius = np.concatenate([[sweep.temperature] * sweep.count for sweep, _, _ in entries])
    amps = np.concatenate([currents for _, _, currents in entries])
    return worst(relative_errors(law, volts, celsius, amps), volts, celsius)


def search(law, device, searches):
    """(ngspice crossings, law crossings, ngspice crossings past CROSS_END, pfet ratio error) of the crossing sweeps."""
    (cold_sweep, volts, cold), (hot_sweep, hot_volts, hot) = searches
    if (cold_sweep.temperature, hot_sweep.temperature) != (COLD, HOT) or not np.array_equal(volts, hot_volts):
        raise LawError(f"{device}: the crossing sweeps are not at {COLD} C and {HOT} C on one grid")
    gated = volts <= CROSS_END + CROSS_STEP / 2
    simulated = crossings(volts[gated], cold[gated], hot[gated])
    fitted = crossings(volts[gated], law.current(volts[gated], COLD), law.current(volts[gated], HOT))
    beyond = crossings(volts[~gated], cold[~gated], hot[~gated]) if np.any(~gated) else []
    ratio = float("nan")
    if device == PFET:
        at = int(np.argmin(np.abs(volts - CROSS_END)))
        ratio = ratio_error_pct(law, cold[at], hot[at])
    return tuple(simulated), tuple(fitted), tuple(beyond), ratio


# --- Report and parameters -------------------------------------------------------------

def parameters_text(results):
    """The parameters file: every fit that meets its bounds, for the derating."""
    lines = [f"# Generated by {COMMAND}; do not edit.",
             "# Device law of each device and section whose fit meets every bound of reports/device_law.md.",
             f"# k is in A/um at 1 V overdrive and {NOMINAL} K, vt in V at that temperature, delta in V/K;",
             "# threshold is the constant-current Vt that sets the sweep band."]
    for result in results:
        if result.misses():
            continue
        law = result.law
        lines += ["", "[[law]]", f'section   = "{result.section}"', f'device    = "{result.device}"',
                  f"threshold = {result.threshold!r}"]
        lines += [f"{name:<9} = {getattr(law, name)!r}" for name in LAW_FIELDS]
    return "\n".join(lines) + "\n"


def _volts(found):
    return ", ".join(f"{value:.4f}" for value in found) or "none"


def report_text(results, command=COMMAND):
    """reports/device_law.md."""
    lines = [f"<!-- Generated by {command}; do not edit. -->", "", "# Device law", "",
             "The law of the reference paper with the smooth overdrive is fitted to ngspice sweeps of each device "
             f"(W = {WIDTH:g} um, L = {LENGTH:g} um, Vgs = Vds = V from 1 Vt to 3 Vt in {BAND_STEP * 1e3:g} mV steps) "
             f"at {', '.join(f'{value:g}' for value in TEMPERATURES)} C in every section. g is measured first, by "
             "a relaxed fit that gives each training temperature its own K, Vt and s with one shared α, and held. "
             f"The other six parameters are fitted by least squares on the log current, then by the {WORST_NORM}-norm "
             f"of its error. The points at {' C and '.join(f'{value:g}' for value in HELD_TEMPERATURES)} C, and "
             "every fourth gate voltage at the other temperatures, are held out of both stages. The fit method was "
             "chosen among several with their figures in view, so the held-out worst is a selection figure. The "
             "unseen points (the midpoints of the band's grid at "
             f"{', '.join(f'{value:g}' for value in UNSEEN_TEMPERATURES)} C) were simulated only after the method "
             f"was fixed, and no fit reads them. θnom is {NOMINAL} K.", "",
             "## 1 Parameters", "", "The fitted parameters are listed below, with the constant-current Vt that sets the band.", "",
             "| Device | Section | Band Vt (V) | α | K (A/um) | Vt (V) | δ (mV/K) | θk | m | g |",
             "|--------|---------|------------:|--:|---------:|-------:|---------:|---:|--:|--:|"]
    for result in results:
        law = result.law
        lines.append(f"| {result.device} | {result.section} | {round(result.threshold, 3):.3f} | {law.alpha:.4f} | "
                     f"{law.k:.4e} | {law.vt:.4f} | {law.delta * 1e3:.4f} | {law.theta_k:.4f} | {law.m:.4f} | {law.g:.4f} |")
    lines += ["", "## 2 Errors and crossovers", "",
              "Worst relative current errors are over the whole band, and the bound on each is "
              f"{HELD_BOUND_PCT:g} %. Crossings are where Id({COLD} C) equals "
              f"Id({HOT} C) on a {CROSS_STEP * 1e3:g} mV grid from 0 V to {CROSS_END:.2f} V, each bracketed by a sign "
              f"change. The closed form is Vt + α·δ·θnom/θk. The nfet crossing bound is "
              f"{CROSSING_BOUND_MV:g} mV; the pfet must not cross below {CROSS_END:.2f} V, and its current ratio at "
              f"{CROSS_END:.2f} V must lie within {RATIO_BOUND_PCT:g} % of ngspice's.", "",
              "| Device | Section | Held-out worst (%) | at | Unseen worst (%) | at | Training worst (%) | Closed form (V) "
              "| Law's crossing (V) | ngspice crossing (V) | Closed form error (mV) | Law's crossing error (mV) "
              "| Ratio error (%) |",
              "|--------|---------|-------------------:|----|-----------------:|----|-------------------:|----------------:"
              "|-------------------:|---------------------:|-----------------------:|--------------------------:"
              "|----------------:|"]
    for result in results:
        share, volts, celsius = result.heldout
        unseen, unseen_volts, unseen_celsius = result.unseen
        nfet = result.device == NFET
        lines.append(f"| {result.device} | {result.section} | {share * 100:.2f} | {volts:.3f} V, {celsius:g} C | "
                     f"{unseen * 100:.2f} | {unseen_volts:.3f} V, {unseen_celsius:g} C | "
                     f"{result.training[0] * 100:.2f} | {result.law.crossover():.4f} | {_volts(result.fitted)} | "
                     f"{_volts(result.simulated)} | {f'{result.crossover_error:.1f}' if nfet else ''} | "
                     f"{f'{result.law_crossing_error:.1f}' if nfet else ''} | "
                     f"{'' if nfet else f'{result.ratio_error:.2f}'} |")
    lines += ["", "## 3 Fits not written and crossovers past the band", "",
              "A fit that misses a bound is not written to reports/device_law.toml. A pfet crossover past the "
              "band's top (3 Vt), in ngspice up to "
              f"{REACH_END:.2f} V or in the closed form, is unmet and stands on signoff/pending.", "",
              "| Device | Section | Written | Reason |", "|--------|---------|---------|--------|"]
    for result in results:
        misses = result.misses()
        past = [f"{what} crossover at {volts:.3f} V, past the band's top of {result.band_top:.3f} V"
                for what, volts in result.unmet_crossover()]
        lines.append(f"| {result.device} | {result.section} | {'no' if misses else 'yes'} | "
                     f"{'; '.join(misses + past) or 'every bound met'} |")
    return "\n".join(lines) + "\n"


def pending_rows(results):
    """Rows of signoff/pending that the results call for, one a device and section."""
    rows = []
    for result in results:
        where = f"{result.device} in {result.section}"
        if misses := result.misses():
            rows.append(f"mivolt:law:{result.device}/{result.section}   the fit of {where} misses: "
                        f"{'; '.join(misses)} ({COMMAND}); it is not written for the derating")
        if past := result.unmet_crossover():
            figures = ", ".join(f"{what} {volts:.3f} V" for what, volts in past)
            if not result.beyond:
                figures += f", ngspice none up to {REACH_END:.2f} V"
            rows.append(f"mivolt:law:{result.device}/{result.section}/crossover   the crossover of {where} lies past "
                        f"the fitted band's top of {result.band_top:.3f} V ({figures}; {COMMAND}); it is reported, "
                        f"and the pfet's own checks, no crossing below {CROSS_END:.2f} V and the current ratio there, "
                        "are met")
    return rows


# --- Bench ---------------------------------------------------------------------------------

def playback_figures(laws, swept):
    """{figure: value} of a section's written fits against a new simulation of their held-out points.

    laws and swept are keyed by device; swept holds the playback deck's [(sweep, volts, amps)] in plan order.
    """
    if set(laws) != set(DEVICES) or set(swept) != set(DEVICES):
        raise LawError(f"the bench needs the fits and sweeps of {' and '.join(DEVICES)}")
    found = {}
    for device in DEVICES:
        bands = [entry for entry in swept[device] if entry[0].kind == "band"]
        volts = np.concatenate([values for _, values, _ in bands])
        celsius = np.concatenate([[sweep.temperature] * sweep.count for sweep, _, _ in bands])
        amps = np.concatenate([currents for _, _, currents in bands])
        share = worst(relative_errors(laws[device], volts, celsius, amps), volts, celsius)[0]
        found[f"{device.split('_')[0]}_heldout_error_pct"] = share * 100
        unseen = [entry for entry in swept[device] if entry[0].kind == "unseen"]
        found[f"{device.split('_')[0]}_unseen_error_pct"] = unseen_worst(laws[device], unseen)[0] * 100
        simulated, fitted, _, ratio = search(laws[device], device, [entry for entry in swept[device]
                                                                    if entry[0].kind == "crossing"])
        if device == NFET:
            found["crossover_error_mv"] = crossing_error_mv([laws[device].crossover()], simulated)
            found["law_crossing_error_mv"] = crossing_error_mv(fitted, simulated)
            found["crossover_v"] = laws[device].crossover()
            found["nfet_crossings"], found["nfet_law_crossings"] = len(simulated), len(fitted)
            if len(simulated) == 1:
                found["nfet_crossing_v"] = simulated[0]
        else:
            found["pfet_crossings"] = len(simulated) + len(fitted)
            found["pfet_ratio_error_pct"] = PAST_BOUND if simulated or fitted else ratio
    found["heldout_error_pct"] = max(found["nfet_heldout_error_pct"], found["pfet_heldout_error_pct"])
    found["unseen_error_pct"] = max(found["nfet_unseen_error_pct"], found["pfet_unseen_error_pct"])
    found["worked_example_mv"] = round(worked_example_mv(), 6)
    return found


def _signoff_header(kit, process):
    """Lines that set models, temperature and seed: signoff's header under a run, else the kit's section."""
    if header := os.environ.get("SIGNOFF_HEADER"):
        return [f".include {header}"]
    return kit_header(kit, process)


def bench_law(arguments):
    """The law's figures in one section, played back against ngspice through $SIGNOFF_HEADER."""
    try:
        name = os.environ.get("SIGNOFF_CORNER") or arguments.corner
        if not name:
            raise LawError("SIGNOFF_CORNER is not set and no --corner is given")
        section = corners.parse(name).process
        written = read_parameters(arguments.parameters)
        if lacking := [device for device in DEVICES if (section, device) not in written]:
            raise LawError(f"no fit of {' or '.join(lacking)} in section {section} is written in "
                           f"{arguments.parameters}; the law rows leave the section out")
        kit = Kit()
        folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "law" / name)
        plans = {device: playback_plan(written[section, device][0]) for device in DEVICES}
        decks = {device: sweep_deck(device, section, plans[device], _signoff_header(kit, section),
                                    f"law.{device}.{name}.playback") for device in DEVICES}
        results, failed = spice.Runner(folder, 1, progress=False).run(list(decks.values()), label="device law")
        if failed:
            raise LawError("; ".join(failed.values()))
        swept = {device: split(plans[device], results[decks[device].name], decks[device].name) for device in DEVICES}
        found = playback_figures({device: written[section, device][1] for device in DEVICES}, swept)
    except (LawError, KitError, corners.CornerError, spice.SpiceError) as error:
        print(f"error: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    for key, value in found.items():
        print(f"{key} = {value:.6g}")
    return 0


def add_bench_parser(benches):
    command = benches.add_parser("law", help="the device law's held-out points and crossings simulated again")
    command.add_argument("--corner", help="corner name (default: $SIGNOFF_CORNER)")
    command.add_argument("--parameters", type=Path, default=PARAMETERS_FILE, help="parameters file")
    command.set_defaults(handler=bench_law)


# --- Command --------------------------------------------------------------------------------

def fit_all(kit, runner, processes=PROCESSES, devices=DEVICES):
    """[Result] of every device and section, in section order; LawError on a failed deck."""
    found, errors = devicelaw.thresholds(kit, runner, processes, devices)
    if errors:
        raise LawError("; ".join(errors))
    plans = {where: fit_plan(where[1], threshold) for where, threshold in found.items()}
    decks = {where: sweep_deck(where[1], where[0], plans[where], kit_header(kit, where[0]), f"law.{where[1]}.{where[0]}")
             for where in found}
    results, failed = runner.run(list(decks.values()), label="device law")
    if failed:
        raise LawError("; ".join(failed.values()))
    return [judge(process, device, found[process, device],
                  split(plans[process, device], results[decks[process, device].name], decks[process, device].name))
            for process in processes for device in devices]


def law_command(arguments):
    try:
        results = fit_all(Kit(), spice.Runner(arguments.build, arguments.jobs))
    except LawError as error:
        print(f"error: {error}", file=sys.stderr)
        print("no report written", file=sys.stderr)
        return 1
    for path, text in ((Path(arguments.report), report_text(results)),
                       (Path(arguments.parameters), parameters_text(results))):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    for row in pending_rows(results):
        print(f"list: {row}")
    return 0


def add_parser(commands):
    command = commands.add_parser("law", help="fit the device law in every section and write its report and parameters")
    command.add_argument("-j", "--jobs", type=int, help="worker processes (default: one a core)")
    command.add_argument("--build", default=ROOT / "build", help="build folder")
    command.add_argument("--report", default=REPORT, help="report file")
    command.add_argument("--parameters", default=PARAMETERS_FILE, help="parameters file for the derating")
    command.set_defaults(handler=law_command)
