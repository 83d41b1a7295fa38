# ----------------------------------------------------------------------------
# mapping.py
# Yosys mapping of the row decoder onto one library
# ----------------------------------------------------------------------------

import json
import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty

from . import corners, liberty
from .cells import ROOT

SCRIPT    = ROOT / "paths" / "map_decoder.tcl"
STANDINS  = ROOT / "paths" / "abc_standin.lib"
TOP       = "decoder"
NETLIST   = "decoder_mapped.v"
CELLS     = "decoder_mapped.json"
LOG       = "yosys.log"
SCL_CACHE = "yosys-liberty-scl-cache"
TIMEOUT   = 300         # s


class MappingError(Exception):
    pass


@dataclass(frozen=True)
class Mapping:
    cells: dict
    unmapped: dict
    netlist: Path


# --- Library ---------------------------------------------------------------------

def library_inputs(path):
    """{cell name: number of input pins} of a Liberty file."""
    try:
        library = parse_liberty(Path(path).read_text())
    except (LibertyParserError, UnicodeDecodeError) as error:
        raise MappingError(f"library {path} cannot be parsed: {error}") from error
    return {str(cell.args[0]).strip('"'): sum(str(pin.get("direction")).strip('"') == "input" for pin in cell.get_groups("pin"))
            for cell in library.get_groups("cell")}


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

def _yosys(library, folder):
    yosys = shutil.which("yosys")
    if not yosys:
        raise MappingError("yosys not found on PATH")

    # Yosys caches each library converted for ABC by path and by whole-second mtime, so a library rewritten in
    # place can be read stale. The cache is kept in the work folder and cleared before every run.
    for cache in folder.glob(f"{SCL_CACHE}*"):
        shutil.rmtree(cache)
    try:
        done = subprocess.run([yosys, "-c", str(SCRIPT)], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT,
                              env={**os.environ, "MIVOLT_LIBERTY": str(library), "TMPDIR": str(folder.resolve())})
    except subprocess.TimeoutExpired as error:
        raise MappingError(f"yosys did not finish mapping onto {library} within {TIMEOUT} s") from error
    except OSError as error:
        raise MappingError(f"yosys cannot be run: {error}") from error
    log = folder / LOG
    log.write_text(done.stdout + done.stderr)
    if failed := re.search(r"^ERROR: (.*)$", done.stdout + done.stderr, re.M):
        raise MappingError(f"yosys failed mapping onto {library}: {failed[1]} (log {log})")
    if done.returncode < 0:
        raise MappingError(f"yosys crashed with signal {-done.returncode} mapping onto {library} (log {log})")
    if done.returncode:
        raise MappingError(f"yosys exited with code {done.returncode} mapping onto {library} (log {log})")


def map_decoder(library, folder):
    """The decoder mapped onto one Liberty file, with its work files in folder."""
    library = Path(library).resolve()
    if not library.is_file():
        raise MappingError(f"library {library} not found")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in (NETLIST, CELLS, LOG):
        (folder / name).unlink(missing_ok=True)

    _yosys(library, folder)
    if not (folder / NETLIST).is_file():
        raise MappingError(f"yosys wrote no {folder / NETLIST}")
    inputs = library_inputs(library)
    used, unmapped = count_cells(folder / CELLS, inputs)

    # Stand-ins carry every gate when the library has no cell of two or more inputs
    if set(unmapped) & set(library_inputs(STANDINS)) and all(inputs[name] < 2 for name in used):
        raise MappingError(f"library {library} has no cell that can build the decoder")
    return Mapping(cells=used, unmapped=unmapped, netlist=folder / NETLIST)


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
    except MappingError as error:
        print(f"error: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    print(f"unmapped_cells = {sum(mapped.unmapped.values())}")
    print(f"cells = {sum(mapped.cells.values())}")
    return 0


def add_parser(benches):
    mapping = benches.add_parser("map", help="cells of the row decoder mapped by Yosys onto a library")
    mapping.add_argument("--library", type=Path,
                         help="Liberty file (default: the library of $SIGNOFF_CORNER under build/lib/cells)")
    mapping.set_defaults(handler=bench_map)
