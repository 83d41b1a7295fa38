# ----------------------------------------------------------------------------
# kit.py
# The installed sky130 kit: corners, headers, models, footprints
# ----------------------------------------------------------------------------

import functools
import hashlib
import os
import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

LIBRARY = "sky130_fd_sc_hd"
TEMPLATE_CORNER = "tt_025C_1v80"
CORNER_NAME = re.compile(r"(tt|ss|ff|sf|fs)_(n?)(\d{2,3})C_(\d)v(\d{2})")


class KitError(Exception):
    pass


# --- Header ------------------------------------------------------------------

@dataclass(frozen=True)
class Waveform:
    name: str
    slews: tuple
    shares: tuple
    times: tuple


@dataclass(frozen=True)
class Header:
    time_unit: str
    voltage_unit: str
    current_unit: str
    pulling_resistance_unit: str
    leakage_power_unit: str
    capacitive_load_unit: tuple
    thresholds: dict
    slew_derate: float
    waveform: Waveform
    templates: tuple
    voltage: float
    temperature: float

    def swing_per_slew(self):
        """Full input swing over one table slew, 1 / 0.6 for 20 % to 80 %."""
        rise = self.thresholds["slew_upper_threshold_pct_rise"] - self.thresholds["slew_lower_threshold_pct_rise"]
        return self.slew_derate * 100.0 / rise

    def bend(self):
        """Largest departure of the driver waveform from a straight ramp, as a share of each full-swing time."""
        full = [slew * self.swing_per_slew() for slew in self.waveform.slews]
        shares = len(self.waveform.shares)
        return max(abs(self.waveform.times[row * shares + column] - share * time) / time
                   for row, time in enumerate(full) for column, share in enumerate(self.waveform.shares))


def _number(value):
    return float(str(value).strip('"'))


def _text(value):
    return str(value).strip('"')


def _values(group, name):
    found = group[name]
    found = found if isinstance(found, list) else [found]
    return tuple(float(word) for item in found for word in _text(item).replace("\\", " ").replace(",", " ").split())


# --- Liberty text cuts ---------------------------------------------------------

def _group_end(text, start):
    depth = 0
    for position in range(text.index("{", start), len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return position + 1
    raise KitError("unbalanced braces")


def _cut_header(text):
    first = re.search(r'^\s*cell\s*\(', text, re.M)
    if not first:
        raise KitError("no cell group")
    return text[:first.start()] + "}\n"


def _cut_cell(text, cell):
    found = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)', text, re.M)
    if not found:
        return None
    return text[found.start():_group_end(text, found.start())]


# --- Kit ---------------------------------------------------------------------

class Kit:
    def __init__(self, name=None, root=None):
        self.name = name or os.environ.get("PDK", "sky130A")
        self.root = Path(root or os.environ.get("PDK_ROOT", "/opt/pdk"))
        self.folder = self.root / self.name
        if not self.folder.is_dir():
            raise KitError(f"kit {self.name} not found: no folder {self.folder}")
        self.libs = self.folder / "libs.ref" / LIBRARY / "lib"
        self.netlist = self.folder / "libs.ref" / LIBRARY / "spice" / f"{LIBRARY}.spice"
        self.lef = self.folder / "libs.ref" / LIBRARY / "lef" / f"{LIBRARY}.lef"
        self.models = self.folder / "libs.tech" / "combined" / "sky130.lib.spice"
        for path in (self.libs, self.netlist, self.lef, self.models):
            if not path.exists():
                raise KitError(f"kit {self.name} lacks {path}")

    def __repr__(self):
        return f"Kit({self.name!r}, {str(self.root)!r})"

    # --- Shipped corners ---

    @functools.cached_property
    def shipped(self):
        """{corner name: Liberty path} of the hd corners, ccsnoise files aside."""
        found = {}
        for path in sorted(self.libs.glob(f"{LIBRARY}__*.lib")):
            name = path.stem.removeprefix(f"{LIBRARY}__")
            if CORNER_NAME.fullmatch(name):
                found[name] = path
        if not found:
            raise KitError(f"no corner library in {self.libs}")
        return found

    def library_path(self, corner):
        if corner not in self.shipped:
            raise KitError(f"kit {self.name} ships no {LIBRARY} library for corner {corner}")
        return self.shipped[corner]

    @functools.lru_cache(maxsize=None)
    def _library_text(self, corner):
        return self.library_path(corner).read_text()

    # --- Header and index values ---

    @functools.lru_cache(maxsize=None)
    def header(self, corner=TEMPLATE_CORNER):
        path = self.library_path(corner)
        try:
            return self._header(path, parse_liberty(_cut_header(self._library_text(corner))))
        except (KeyError, ValueError, IndexError) as error:
            raise KitError(f"{path}: the library header cannot be read ({type(error).__name__}: {error})") from None

    @staticmethod
    def _header(path, library):
        def number(key):
            if library.get(key) is None:
                raise KitError(f"{path} has no {key}")
            return _number(library[key])

        thresholds = {f"{kind}_pct_{edge}": number(f"{kind}_pct_{edge}") for edge in ("rise", "fall")
                      for kind in ("input_threshold", "output_threshold", "slew_lower_threshold", "slew_upper_threshold")}
        waveform = library.get_groups("normalized_driver_waveform")
        if not waveform:
            raise KitError(f"{path} has no normalized_driver_waveform")
        waveform = waveform[0]
        slews, shares = _values(waveform, "index_1"), _values(waveform, "index_2")
        times = _values(waveform, "values")
        if len(times) != len(slews) * len(shares):
            raise KitError(f"{path}: normalized_driver_waveform values do not fill the index")
        load_unit = library["capacitive_load_unit"]
        return Header(
            time_unit=_text(library["time_unit"]),
            voltage_unit=_text(library["voltage_unit"]),
            current_unit=_text(library["current_unit"]),
            pulling_resistance_unit=_text(library["pulling_resistance_unit"]),
            leakage_power_unit=_text(library["leakage_power_unit"]),
            capacitive_load_unit=(float(load_unit[0]), _text(load_unit[1])),
            thresholds=thresholds,
            slew_derate=number("slew_derate_from_library"),
            waveform=Waveform(_text(waveform["driver_waveform_name"]), slews, shares, times),
            templates=tuple(_text(group.args[0]) for group in library.get_groups("lu_table_template")),
            voltage=number("nom_voltage"),
            temperature=number("nom_temperature"),
        )

    @functools.lru_cache(maxsize=None)
    def cell_group(self, cell, corner=TEMPLATE_CORNER):
        text = _cut_cell(self._library_text(corner), f"{LIBRARY}__{cell}")
        if text is None:
            raise KitError(f"{self.library_path(corner)} has no cell {LIBRARY}__{cell}")
        return parse_liberty(f"library (cut) {{\n{text}\n}}\n").get_groups("cell")[0]

    def index(self, cell, corner=TEMPLATE_CORNER):
        """(input slews, loads) of the first delay table of a kit cell."""
        for pin in self.cell_group(cell, corner).get_groups("pin"):
            for timing in pin.get_groups("timing"):
                for table in timing.get_groups("cell_rise") + timing.get_groups("cell_fall"):
                    return _values(table, "index_1"), _values(table, "index_2")
        raise KitError(f"{LIBRARY}__{cell} has no delay table at {corner}")

    # --- Models ---

    @functools.lru_cache(maxsize=None)
    def section(self, process):
        """The .param and .include lines of one section of the combined models, with whole paths."""
        text = self.models.read_text()
        found = re.search(rf"^\.lib {re.escape(process)}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
        if not found:
            raise KitError(f"{self.models} has no section {process}")
        lines = []
        for line in found[1].splitlines():
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".param":
                lines.append(line.strip())
            elif words[0].lower() == ".include":
                lines.append(f".include {self.models.parent / words[1].strip(chr(34) + chr(39))}")
            elif words[0].lower() == ".lib":
                raise KitError(f"section {process} of {self.models} calls another section, which is not expanded")
        if not any(line.startswith(".include") for line in lines):
            raise KitError(f"section {process} of {self.models} includes no model file")
        return tuple(lines)

    # --- Netlists ---

    @functools.cached_property
    def _subcircuits(self):
        """{subcircuit name: ports} of the kit's SPICE file, continuation lines joined."""
        text = re.sub(r"\n\+", " ", self.netlist.read_text())
        return {words[1]: tuple(words[2:]) for words in (line.split() for line in text.splitlines())
                if len(words) > 1 and words[0].lower() == ".subckt"}

    def ports(self, cell):
        """Ports of a kit cell's subcircuit, in order."""
        name = f"{LIBRARY}__{cell}"
        if name not in self._subcircuits:
            raise KitError(f"{name} is not a subcircuit of {self.netlist}")
        return self._subcircuits[name]

    # --- Layout ---

    def footprint(self, cell):
        """Width times height of a kit cell's LEF macro, in um2."""
        text = self.lef.read_text()
        found = re.search(rf"^MACRO {LIBRARY}__{re.escape(cell)}\s*$(.*?)^END {LIBRARY}__{re.escape(cell)}", text, re.S | re.M)
        size = found and re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", found[1])
        if not size:
            raise KitError(f"{self.lef} has no SIZE for {LIBRARY}__{cell}")
        return round(float(size[1]) * float(size[2]), 6)


# --- Included files ------------------------------------------------------------

INCLUDE = re.compile(r"^\s*\.(?:include|inc|lib)\s+['\"]?([^'\"\s]+)", re.I | re.M)


def _stamp(path):
    """Size, times and inode of a file. A rewrite always moves st_ctime, which utime cannot set back."""
    status = Path(path).stat()
    return status.st_size, status.st_mtime_ns, status.st_ctime_ns, status.st_ino


def _names(text, folder):
    return [(Path(folder) / name).resolve() for name in INCLUDE.findall(text)]


@functools.lru_cache(maxsize=None)
def _children(path, *stamp):
    return tuple(_names(Path(path).read_text(errors="replace"), Path(path).parent))


def included(text, folder):
    """Every file that a deck's text includes, followed through nested includes."""
    found, waiting = set(), _names(text, folder)
    while waiting:
        path = waiting.pop()
        if path in found:
            continue
        if not path.is_file():
            raise KitError(f"included file {path} does not exist")
        found.add(path)
        waiting.extend(_children(str(path), *_stamp(path)))
    return sorted(found)


@functools.lru_cache(maxsize=None)
def _digest(path, *stamp):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def digest(path):
    return _digest(str(path), *_stamp(path))
