# ----------------------------------------------------------------------------
# mapping.py
# Yosys mapping of the row decoder onto one library
# ----------------------------------------------------------------------------

import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty

from . import corners, liberty
from .cells import ROOT

SCRIPT     = ROOT / "paths" / "map_decoder.tcl"
TIMING     = ROOT / "paths" / "time_decoder.tcl"
STANDINS   = ROOT / "paths" / "abc_standin.lib"
TOP        = "decoder"
NETLIST    = "decoder_mapped.v"
CELLS      = "decoder_mapped.json"
LOG        = "yosys.log"
TIMING_LOG = "sta.log"
TIMEOUT    = 300        # s
SHORT_TEMP = "/tmp"
SCREEN     = 1024       # columns
KEPT       = ("PATH", "HOME", "LD_LIBRARY_PATH")
NOMINAL    = ("nom_voltage", "nom_temperature")


class MappingError(Exception):
    pass


@dataclass(frozen=True)
class Mapping:
    cells: dict
    unmapped: dict
    netlist: Path
    voltage: float          # V
    temperature: float      # C


@dataclass(frozen=True)
class Timing:
    delay: float            # ns
    report: Path


# --- Library ---------------------------------------------------------------------

def read_library(path):
    try:
        return parse_liberty(Path(path).read_text())
    except (LibertyParserError, UnicodeDecodeError) as error:
        raise MappingError(f"library {path} cannot be parsed: {error}") from error


def library_inputs(library):
    """{cell name: number of input pins} of a parsed Liberty file."""
    return {str(cell.args[0]).strip('"'): sum(str(pin.get("direction")).strip('"') == "input" for pin in cell.get_groups("pin"))
            for cell in library.get_groups("cell")}


def library_nominal(library, path):
    """(nom_voltage in V, nom_temperature in C) of a parsed Liberty file."""
    found = []
    for key in NOMINAL:
        if library.get(key) is None:
            raise MappingError(f"library {path} has no {key}")
        try:
            number = float(str(library[key]).strip('"'))
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise MappingError(f"library {path} has {key} {library[key]}, which is not a number")
        found.append(number)
    return tuple(found)


# --- Netlist ---------------------------------------------------------------------

def count_cells(path, names):
    """({library cell: count}, {other cell: count}) of the decoder in a Yosys JSON netlist."""
    try:
        netlist = json.loads(Path(path).read_text())
        types = Counter(cell["type"] for cell in netlist["modules"][TOP]["cells"].values())
    except FileNotFoundError as error:
        raise MappingError(f"yosys wrote no {path}") from error
    except json.JSONDecodeError as error:
        raise MappingError(f"{path} is no JSON netlist: {error}") from error
    except (KeyError, TypeError, AttributeError) as error:
        raise MappingError(f"{path} holds no cell list of module {TOP}") from error
    used = {name: count for name, count in sorted(types.items()) if name in names}
    unmapped = {name: count for name, count in sorted(types.items()) if name not in names}
    return used, unmapped


# --- Mapping ---------------------------------------------------------------------

def environment(library, temporary):
    """The environment of Yosys and OpenSTA, the same whatever the caller's terminal.

    ABC echoes each command from Yosys through readline, which under an unset or dumb TERM sends a line of more
    than 78 characters back as a carriage return, a '<' and its tail. Yosys then reads on past the end of the
    script while ABC waits for its next command. The line holds the path of ABC's script under TMPDIR, so TMPDIR
    is kept short, and TERM, the screen width and the readline set-up are fixed.
    """
    kept = {name: os.environ[name] for name in KEPT if name in os.environ}
    return {**kept, "TERM": "dumb", "COLUMNS": str(SCREEN), "INPUTRC": "/dev/null", "TMPDIR": str(temporary),
            "MIVOLT_LIBERTY": str(library)}


def _run(tool, command, library, folder, log):
    """Run one tool in folder with its own environment; its output is written to log."""
    program = shutil.which(tool)
    if not program:
        raise MappingError(f"{tool} not found on PATH")

    # A private temporary folder also keeps Yosys's cache of converted libraries, which is keyed by path and
    # whole-second mtime, from serving a library rewritten in place.
    with tempfile.TemporaryDirectory(prefix="mivolt-", dir=SHORT_TEMP) as temporary:
        try:
            done = subprocess.run([program, *command], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT,
                                  stdin=subprocess.DEVNULL, env=environment(library, temporary))
        except subprocess.TimeoutExpired as error:
            raise MappingError(f"{tool} did not finish on {library} within {TIMEOUT} s") from error
        except OSError as error:
            raise MappingError(f"{tool} cannot be run: {error}") from error
    log = folder / log
    log.write_text(done.stdout + done.stderr)
    if failed := re.search(r"^ERROR: (.*)$|^Error: (.*)$", done.stdout + done.stderr, re.M):
        raise MappingError(f"{tool} failed on {library}: {failed[1] or failed[2]} (log {log})")
    if done.returncode < 0:
        raise MappingError(f"{tool} crashed with signal {-done.returncode} on {library} (log {log})")
    if done.returncode:
        raise MappingError(f"{tool} exited with code {done.returncode} on {library} (log {log})")
    return done.stdout + done.stderr


def map_decoder(library, folder):
    """The decoder mapped onto one Liberty file, with its work files in folder."""
    library = Path(library).resolve()
    if not library.is_file():
        raise MappingError(f"library {library} not found")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in (NETLIST, CELLS, LOG):
        (folder / name).unlink(missing_ok=True)

    _run("yosys", ["-c", str(SCRIPT)], library, folder, LOG)
    if not (folder / NETLIST).is_file():
        raise MappingError(f"yosys wrote no {folder / NETLIST}")
    parsed = read_library(library)
    voltage, temperature = library_nominal(parsed, library)
    inputs = library_inputs(parsed)
    used, unmapped = count_cells(folder / CELLS, inputs)

    # Stand-ins carry every gate when the library has no cell of two or more inputs
    if set(unmapped) & set(library_inputs(read_library(STANDINS))) and all(inputs[name] < 2 for name in used):
        raise MappingError(f"library {library} has no cell that can build the decoder")
    return Mapping(cells=used, unmapped=unmapped, netlist=folder / NETLIST, voltage=voltage, temperature=temperature)


# --- Timing ----------------------------------------------------------------------

def arrival(text):
    """Data arrival time in ns of the one path of an OpenSTA report."""
    if warned := re.search(r"^Warning: (.*)$", text, re.M):
        raise MappingError(f"OpenSTA warned: {warned[1]}")
    found = re.findall(r"^\s*(-?\d+\.\d+)\s+data arrival time\s*$", text, re.M)
    if len(found) != 1:
        raise MappingError(f"OpenSTA reported {len(found)} data arrival times where one path was asked for")
    return float(found[0])


def time_decoder(library, mapped):
    """The worst input to row delay of a mapped decoder on its library, by OpenSTA."""
    folder = mapped.netlist.parent
    (folder / TIMING_LOG).unlink(missing_ok=True)
    text = _run("sta", ["-no_init", "-no_splash", "-exit", str(TIMING)], Path(library).resolve(), folder, TIMING_LOG)
    try:
        return Timing(delay=arrival(text), report=folder / TIMING_LOG)
    except MappingError as error:
        raise MappingError(f"{error} (log {folder / TIMING_LOG})") from error


# --- Bench -----------------------------------------------------------------------

def _corner_library():
    name = os.environ.get("SIGNOFF_CORNER")
    if not name:
        raise MappingError("SIGNOFF_CORNER is not set and no --library is given")
    try:
        corner = corners.parse(name)
    except corners.CornerError as error:
        raise MappingError(f"SIGNOFF_CORNER: {error}") from error
    return liberty.library_path(ROOT / "build", "cells", corner)


def bench_map(arguments):
    """Unmapped and library cells of the decoder, in the form signoff reads."""
    try:
        library = arguments.library or _corner_library()
        folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "map" / Path(library).stem)
        mapped = map_decoder(library, folder)
        timing = time_decoder(library, mapped) if not mapped.unmapped else None
    except MappingError as error:
        print(f"error: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    print(f"unmapped_cells = {sum(mapped.unmapped.values())}")
    print(f"cells = {sum(mapped.cells.values())}")
    if mapped.unmapped:
        print(f"note: the decoder holds cells that are not in {library}, so it is not timed", file=sys.stderr)
    else:
        print(f"decoder_delay_ns = {timing.delay:.5f}")

    # signoff refuses a per-corner command that prints the same at every corner, as an untimed decoder would.
    # The nominal of the mapped library names the corner in every case.
    print(f"library_voltage_v = {mapped.voltage}")
    print(f"library_temperature_c = {mapped.temperature}")
    return 0


def add_parser(benches):
    mapping = benches.add_parser("map", help="cells of the row decoder mapped by Yosys onto a library")
    mapping.add_argument("--library", type=Path,
                         help="Liberty file (default: the library of $SIGNOFF_CORNER under build/lib/cells)")
    mapping.set_defaults(handler=bench_map)
