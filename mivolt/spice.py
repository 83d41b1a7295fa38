# ----------------------------------------------------------------------------
# spice.py
# Deck rendering, ngspice runs, result cache and reader
# ----------------------------------------------------------------------------

import functools
import hashlib
import math
import multiprocessing
import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
from tqdm import tqdm

from . import kit as kits
from .cells import ROOT

TEMPLATES = ROOT / "templates" / "decks"
SPICEINIT = ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck")
# num_threads sets the device loop only. The OpenMP runtime still starts a thread for each
# core and its locks took a quarter of a deck's time, so every run also gets OMP_NUM_THREADS=1.
THREADS = {"OMP_NUM_THREADS": "1"}
# ngspice buffers stdout into a pipe but not stderr, which puts error lines ahead of the
# point markers. Line buffering keeps both in order, so an error is read against its own point.
LINE_BUFFERED = ("stdbuf", "-oL") if shutil.which("stdbuf") else ()

# Lines that void a run. A failed measure and a missing vector are among them.
ERROR = re.compile(
    r"^\s*(error\b|error:|fatal\b)|timestep too small|simulation\(s\) aborted|failed!|"
    r"warning from checkvalid|no such vector|undefined parameter|unable to open|"
    r"is not a valid .* line|too (few|many) parameters for subcircuit|unknown subckt|"
    r"could not find a valid modelname|unable to find definition of model",
    re.I)
# ngspice may glue a marker to the end of a progress line, so markers are sought at line ends.
START = re.compile(r"mivolt point (\d+)\s*$")
END = re.compile(r"mivolt done (\d+)\s*$")
VALUE = re.compile(r"^([a-z_]\w*) = (\S+)\s*$", re.I)
# timing, disable and capacitance decks end with rusage accept, the accepted time points of all their transients
TIMEPOINTS = re.compile(r"^Accepted timepoints = (\d+)\s*$", re.M)


class SpiceError(Exception):
    pass


@dataclass(frozen=True)
class Deck:
    """A rendered deck and what its reader expects of it."""

    name: str
    text: str
    cell: str
    arc: str
    vdd: float | tuple
    temp: float | tuple
    points: tuple
    values: tuple
    folder: Path = field(default=ROOT, compare=False)
    cost: float = field(default=0.0, compare=False)

    @property
    def estimate(self):
        """Run cost that orders the pool: the deck's own estimate, or else its point count."""
        return self.cost or len(self.points)

    def point_text(self, number):
        return f"point {number} ({self.points[number - 1]})"

    def condition(self, number):
        """(supply, temperature) of a point; a sweep deck gives one of each for every point."""
        pick = lambda value: value[number - 1] if isinstance(value, tuple) else value
        return pick(self.vdd), pick(self.temp)


# --- Rendering -----------------------------------------------------------------

@functools.lru_cache(maxsize=None)
def _environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)


def render(template, **context):
    return _environment().get_template(template).render(**context)


def number(value):
    """Full precision for deck values."""
    return f"{value:.10g}"


# --- Reader ----------------------------------------------------------------------

def read(deck, text, returncode=0):
    """[{value name: number}] for each point of the deck, or SpiceError naming the point."""
    where = f"deck {deck.name} (cell {deck.cell}, arc {deck.arc})"
    found, current, errors = {}, None, []
    for line in re.split(r"\r\n|\r|\n", text):
        if started := START.search(line):
            current = int(started[1])
            if current in found:
                raise SpiceError(f"{where}: {deck.point_text(current) if current <= len(deck.points) else f'point {current}'} "
                                 "appears twice in the output")
            found[current] = {"__open": True}
        elif ended := END.search(line):
            if current != int(ended[1]):
                raise SpiceError(f"{where}: the output closes point {ended[1]} while point {current} is open")
            found[current].pop("__open")
            current = None
        elif ERROR.search(line):
            place = deck.point_text(current) if current and current <= len(deck.points) else "outside any point"
            errors.append(f"{where}, {place}: ngspice says {line.strip()[:160]!r}")
        elif current and (value := VALUE.match(line)):
            name = value[1].lower()
            if name in found[current]:
                raise SpiceError(f"{where}, {deck.point_text(current)}: {name} is printed twice")
            try:
                found[current][name] = float(value[2])
            except ValueError:
                raise SpiceError(f"{where}, {deck.point_text(current)}: {name} = {value[2]!r} is not a number") from None
    if errors:
        raise SpiceError(errors[0] + (f" (and {len(errors) - 1} more errors)" if len(errors) > 1 else ""))
    if returncode:
        stopped = next((point for point in range(1, len(deck.points) + 1)
                        if point not in found or "__open" in found[point]), None)
        place = f" during {deck.point_text(stopped)}" if stopped else " after the last point"
        raise SpiceError(f"{where}: ngspice ended with exit code {returncode}{place}")
    for point in range(1, len(deck.points) + 1):
        if point not in found:
            raise SpiceError(f"{where}: {deck.point_text(point)} is missing from the output")
        if "__open" in found[point]:
            raise SpiceError(f"{where}: the output of {deck.point_text(point)} is cut off")
    if extra := sorted(set(found) - set(range(1, len(deck.points) + 1))):
        raise SpiceError(f"{where}: the output holds point {extra[0]}, which the deck does not have")
    rows = []
    for point in range(1, len(deck.points) + 1):
        row = found[point]
        for name in deck.values:
            if name not in row:
                raise SpiceError(f"{where}, {deck.point_text(point)}: no value for {name}")
            if not math.isfinite(row[name]):
                raise SpiceError(f"{where}, {deck.point_text(point)}: {name} is {row[name]}")
        vdd, temp = deck.condition(point)
        if abs(row["supply"] - vdd) > 1e-6 * max(abs(vdd), 1e-3):
            raise SpiceError(f"{where}, {deck.point_text(point)}: VPWR echoed {row['supply']:.10g} V, requested {vdd:.10g} V")
        if abs(row["temperature"] - temp) > 1e-6:
            raise SpiceError(f"{where}, {deck.point_text(point)}: analysis ran at {row['temperature']:.10g} C, requested {temp:.10g} C")
        rows.append({name: row[name] for name in deck.values})
    return rows


# --- Cache ---------------------------------------------------------------------

@functools.lru_cache(maxsize=None)
def version():
    done = subprocess.run(["ngspice", "--version"], capture_output=True, text=True)
    line = next((line.strip() for line in done.stdout.splitlines() if "ngspice-" in line), None)
    if done.returncode or not line:
        raise SpiceError("ngspice --version gave no version line; is ngspice on PATH?")
    return line


def key(deck):
    hasher = hashlib.sha256()
    hasher.update(deck.text.encode())
    hasher.update("\n".join(SPICEINIT).encode())
    for path in kits.included(deck.text, deck.folder):
        hasher.update(f"\n{path} {kits.digest(path)}".encode())
    hasher.update(version().encode())
    return hasher.hexdigest()


# --- Runner ----------------------------------------------------------------------

@dataclass(frozen=True)
class Run:
    """One simulated deck: its worker folder, monotonic start and end, and accepted time points."""

    name: str
    worker: str
    began: float
    ended: float
    timepoints: int | None


_folder = None


def _start(numbers, runs):
    global _folder
    _folder = _prepare(Path(runs) / f"w{numbers.get():02d}")


def _prepare(folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    return folder


def _simulate(job):
    name, text, extra = job
    deck = _folder / f"{name}.sp"
    deck.write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(_folder), **extra)
    began = time.monotonic()
    try:
        done = subprocess.run([*LINE_BUFFERED, "ngspice", "-b", deck.name], cwd=_folder, env=environment,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
        output, code = done.stdout, done.returncode
    except OSError as error:
        output, code = f"error: ngspice could not be started ({error})\n", 127
    ended = time.monotonic()
    (_folder / f"{name}.log").write_text(output)
    return name, output, code, str(_folder), began, ended


class Runner:
    def __init__(self, build=None, jobs=None, progress=True, environment=None):
        self.build = Path(build or ROOT / "build")
        self.environment = THREADS if environment is None else environment
        self.jobs = max(1, jobs or len(os.sched_getaffinity(0)))
        self.progress = progress
        self.cache = self.build / "cache"
        self.runs = self.build / "runs"
        self.simulated = 0
        self.points = 0
        self.timed = []

    def run(self, decks, label="decks"):
        """({deck name: rows}, {deck name: error}). A deck that fails leaves the others and the cache untouched."""
        names = [deck.name for deck in decks]
        if len(set(names)) != len(names):
            raise SpiceError("two decks of one run share a name")
        results, errors, waiting, keys = {}, {}, [], {}
        for deck in decks:
            keys[deck.name] = key(deck)
            stored = self.cache / f"{keys[deck.name]}.log"
            if stored.is_file():
                try:
                    results[deck.name] = read(deck, stored.read_text())
                    continue
                except SpiceError:
                    pass
            waiting.append(deck)
        self.simulated += len(waiting)
        self.points += sum(len(deck.points) for deck in waiting)
        by_name = {deck.name: deck for deck in waiting}
        for name, text, code, folder, began, ended in self._map(waiting, label):
            deck = by_name[name]
            counted = TIMEPOINTS.findall(text)
            self.timed.append(Run(name, Path(folder).name, began, ended, int(counted[-1]) if counted else None))
            try:
                results[name] = read(deck, text, code)
            except SpiceError as error:
                errors[name] = f"{error}; see {folder}/{name}.sp and .log"
                continue
            self.cache.mkdir(parents=True, exist_ok=True)
            temporary = self.cache / f"{keys[name]}.tmp{os.getpid()}"
            temporary.write_text(text)
            temporary.replace(self.cache / f"{keys[name]}.log")
        return results, errors

    def _map(self, decks, label):
        """(name, output, exit code, folder, start, end) of each deck, the costliest first; the bar counts points."""
        decks = sorted(decks, key=lambda deck: -deck.estimate)
        sizes = {deck.name: len(deck.points) for deck in decks}
        jobs = [(deck.name, deck.text, self.environment) for deck in decks]
        if not jobs:
            return
        bar = tqdm(total=sum(sizes.values()), desc=label, unit="point", disable=not self.progress, leave=False)
        if self.jobs == 1 or len(jobs) == 1:
            global _folder
            _folder = _prepare(self.runs / "w00")
            for job in jobs:
                found = _simulate(job)
                bar.update(sizes[found[0]])
                yield found
        else:
            context = multiprocessing.get_context("fork")
            numbers = context.Queue()
            workers = min(self.jobs, len(jobs))
            for index in range(workers):
                numbers.put(index)
            with context.Pool(workers, initializer=_start, initargs=(numbers, str(self.runs))) as pool:
                for found in pool.imap_unordered(_simulate, jobs):
                    bar.update(sizes[found[0]])
                    yield found
        bar.close()
