# ----------------------------------------------------------------------------
# corners.py
# Process, supply and temperature corners of the library
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from .kit import CORNER_NAME

PROCESSES    = ("tt", "ss", "ff", "sf", "fs")
SUPPLIES     = (1.80, 1.60, 1.40, 1.20, 1.10)
TEMPERATURES = (-40, 25, 125)
BASE_SUPPLY  = 1.80
BASE_TEMP    = 25
LOW_SUPPLY   = 1.10


class CornerError(ValueError):
    pass


@dataclass(frozen=True, order=True)
class Corner:
    process: str
    vdd: float
    temp: float

    @property
    def name(self):
        temp = f"n{-self.temp:02.0f}" if self.temp < 0 else f"{self.temp:03.0f}"
        volts = f"{self.vdd:.2f}".replace(".", "v")
        return f"{self.process}_{temp}C_{volts}"

    def __str__(self):
        return self.name


def parse(name):
    found = CORNER_NAME.fullmatch(name)
    if not found:
        raise CornerError(f"{name!r} is not a corner name such as ss_n40C_1v10")
    process, negative, degrees, units, hundredths = found.groups()
    corner = Corner(process, int(units) + int(hundredths) / 100, -int(degrees) if negative else int(degrees))
    if corner.name != name:
        raise CornerError(f"{name!r} is not written as the kit writes corners ({corner.name})")
    return corner


# --- Corner sets -------------------------------------------------------------

def every():
    """All 75 combinations of section, supply and temperature."""
    return [Corner(process, vdd, temp) for process in PROCESSES for vdd in SUPPLIES for temp in TEMPERATURES]


def shipped(kit):
    """The combinations that the kit ships as hd libraries."""
    names = set(kit.shipped)
    return [corner for corner in every() if corner.name in names]


def new(kit):
    """The 72 corners that the kit does not ship."""
    names = set(kit.shipped)
    return [corner for corner in every() if corner.name not in names]


def section(process):
    if process not in PROCESSES:
        raise CornerError(f"{process!r} is not a process section ({', '.join(PROCESSES)})")
    return [corner for corner in every() if corner.process == process]


def base(process):
    section(process)
    return Corner(process, BASE_SUPPLY, BASE_TEMP)


def extremes(process):
    """Highest and lowest supply at the coldest and hottest temperature."""
    section(process)
    return [Corner(process, vdd, temp) for vdd in (BASE_SUPPLY, LOW_SUPPLY) for temp in (min(TEMPERATURES), max(TEMPERATURES))]


def simulated(kit):
    """The new corners, and the tt base that the derating model reads."""
    return sorted(set(new(kit)) | {base("tt")})
