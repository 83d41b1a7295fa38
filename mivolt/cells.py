# ----------------------------------------------------------------------------
# cells.py
# The own cells, their pins and timing groups
# ----------------------------------------------------------------------------

import functools
import hashlib
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")

# Disable definition, chosen by python -m mivolt study disable
DISABLE_FAMILY    = "held current, a share per edge"
DISABLE_LEVEL     = 0.25                                  # output held this share of the supply from its enabled rail
DISABLE_SHARES    = {"cell_rise": 0.02, "cell_fall": 0.05}  # event: held current at this share of its enabled value
DISABLE_TEMPLATES = ("study.sp.j2", "disable.sp.j2", "release.sp.j2", "loop.sp.j2", "header.sp.j2")
DISABLE_RESULT    = ROOT / "reports" / "disable_result.toml"


class CellError(ValueError):
    pass


@dataclass(frozen=True)
class Group:
    """One Liberty timing group: related pin to output, with its side states.

    A three-state group names its data pin, whose level sets the output's edge.
    """

    related: str
    output: str
    timing_type: str
    timing_sense: str
    sides: tuple = ({},)
    data: str = ""

    @property
    def key(self):
        suffix = {"combinational": "", "three_state_enable": "_enable", "three_state_disable": "_disable"}[self.timing_type]
        sense = {"positive_unate": "_positive", "negative_unate": "_negative"}[self.timing_sense]
        return f"{self.related}{suffix}{sense}"

    @property
    def three_state(self):
        return self.timing_type != "combinational"

    @property
    def input_edges(self):
        """Input edges simulated: both, or the one edge that enables or disables the output."""
        return (True, False) if not self.three_state else (self.timing_sense == "positive_unate",)

    def output_edge(self, input_rising, levels=None):
        """Whether the output rises for an input edge and side state.

        An enabled output goes to its data level. A disabled one leaves it, and Liberty counts 0 to Z as a rise.
        """
        if self.timing_type == "combinational":
            return input_rising if self.timing_sense == "positive_unate" else not input_rising
        if not levels or self.data not in levels:
            raise CellError(f"{self.key} needs the level of its data pin {self.data}")
        high = bool(levels[self.data])
        return high if self.timing_type == "three_state_enable" else not high


@dataclass(frozen=True)
class Cell:
    name: str
    twin: str
    footprint: str
    ports: tuple
    inputs: tuple
    output: str
    function: str
    groups: tuple
    three_state: str = ""
    source: object = None

    @property
    def netlist(self):
        """The own netlist, or for a twin the kit's SPICE file where it lies."""
        return self.source or ROOT / "cells" / f"{self.name}.spice"

    @property
    def verilog(self):
        return ROOT / "cells" / f"{self.name}.v"

    @property
    def devices(self):
        """Transistors of the cell's subcircuit, which set the cost of its points."""
        return _devices(Path(self.netlist), self.name)


@functools.lru_cache(maxsize=None)
def _devices(netlist, name):
    inside, count = False, None
    for line in netlist.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside, count = True, 0
        elif inside and words[0].lower().startswith(".ends"):
            break
        elif inside and re.match(r"[xm]", words[0], re.I):
            count += 1
    if not count:
        raise CellError(f"{netlist} holds no subcircuit {name} with a device in it")
    return count


# --- Disable part ---------------------------------------------------------------

def disable_parameters():
    return (("level", DISABLE_LEVEL), ("rise_share", DISABLE_SHARES["cell_rise"]), ("fall_share", DISABLE_SHARES["cell_fall"]))


def disable_key(family=DISABLE_FAMILY, parameters=None):
    """Digest of a disable definition, its parameters and the deck templates that carry it."""
    hasher = hashlib.sha256()
    hasher.update(f"{family}\n{tuple(parameters or disable_parameters())!r}\n".encode())
    for template in DISABLE_TEMPLATES:
        hasher.update((ROOT / "templates" / "decks" / template).read_bytes())
    return hasher.hexdigest()


def disable_built(path=DISABLE_RESULT):
    """Whether the disable groups are written: the committed study result passes and its key is the current one."""
    try:
        result = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CellError(f"the disable study's result cannot be read: {error}") from None
    if not isinstance(result.get("passes"), bool) or not isinstance(result.get("key"), str):
        raise CellError(f"{path} needs passes and key (python -m mivolt study disable --phase 2 writes them)")
    return result["passes"] and result["key"] == disable_key()


def _nand4_groups():
    pins = ("A", "B", "C", "D")
    return tuple(Group(pin, "Y", "combinational", "negative_unate", ({other: 1 for other in pins if other != pin},)) for pin in pins)


def _nor4_groups():
    pins = ("A", "B", "C", "D")
    return tuple(Group(pin, "Y", "combinational", "negative_unate", ({other: 0 for other in pins if other != pin},)) for pin in pins)


# --- Cell table ----------------------------------------------------------------

# The disable group of the tri-state driver is written only while the disable study's committed result passes
# for the current definition and decks. A = 0 gives 0 to Z (cell_rise), A = 1 gives 1 to Z (cell_fall).
DISABLE = Group("TE_B", "Z", "three_state_disable", "positive_unate", ({"A": 0}, {"A": 1}), "A")

CELLS = {cell.name: cell for cell in (
    Cell("mv_inv_wp1", "inv_1", "inv_1", ("A", "VGND", "VNB", "VPB", "VPWR", "Y"), ("A",), "Y", "(!A)",
         (Group("A", "Y", "combinational", "negative_unate"),)),
    Cell("mv_inv_wp3", "inv_1", "inv_2", ("A", "VGND", "VNB", "VPB", "VPWR", "Y"), ("A",), "Y", "(!A)",
         (Group("A", "Y", "combinational", "negative_unate"),)),
    Cell("mv_nand4", "nand4_1", "nand4_1", ("A", "B", "C", "D", "VGND", "VNB", "VPB", "VPWR", "Y"), ("A", "B", "C", "D"), "Y",
         "(!(A&B&C&D))", _nand4_groups()),
    Cell("mv_nor4", "nor4_1", "nor4_1", ("A", "B", "C", "D", "VGND", "VNB", "VPB", "VPWR", "Y"), ("A", "B", "C", "D"), "Y",
         "(!(A|B|C|D))", _nor4_groups()),
    Cell("mv_mux2i", "mux2i_1", "mux2i_1", ("A0", "A1", "S", "VGND", "VNB", "VPB", "VPWR", "Y"), ("A0", "A1", "S"), "Y",
         "(!((A0&!S)|(A1&S)))", (
             Group("A0", "Y", "combinational", "negative_unate", ({"S": 0, "A1": 0}, {"S": 0, "A1": 1})),
             Group("A1", "Y", "combinational", "negative_unate", ({"S": 1, "A0": 0}, {"S": 1, "A0": 1})),
             Group("S", "Y", "combinational", "positive_unate", ({"A0": 1, "A1": 0},)),
             Group("S", "Y", "combinational", "negative_unate", ({"A0": 0, "A1": 1},)),
         )),
    Cell("mv_ebufn", "ebufn_2", "ebufn_2", ("A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"), ("A", "TE_B"), "Z", "(A)", (
        Group("A", "Z", "combinational", "positive_unate", ({"TE_B": 0},)),
        Group("TE_B", "Z", "three_state_enable", "negative_unate", ({"A": 0}, {"A": 1}), "A"),
        *((DISABLE,) if disable_built() else ()),
    ), three_state="(TE_B)"),
)}

# The cells that the flow characterises now. The others stand on signoff/pending.
CHARACTERISED = ("mv_inv_wp1", "mv_inv_wp3", "mv_nand4", "mv_nor4", "mv_mux2i", "mv_ebufn")


def cell(name):
    if name not in CELLS:
        raise CellError(f"{name!r} is not an own cell ({', '.join(CELLS)})")
    return CELLS[name]


def chosen(names=None):
    """Cells by name, defaulting to the characterised set."""
    names = names or CHARACTERISED
    found = [cell(name) for name in names]
    if missing := [item.name for item in found if item.name not in CHARACTERISED]:
        raise CellError(f"{', '.join(missing)} has no characterisation deck yet (see signoff/pending)")
    return found
