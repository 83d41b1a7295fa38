# ----------------------------------------------------------------------------
# configure.py
# Sign-off configurations of the own cells
# ----------------------------------------------------------------------------

import jinja2

from . import cells, corners, derate, grid, law
from .cells import ROOT
from .kit import Kit

TEMPLATE   = ROOT / "templates" / "signoff" / "cells.toml.j2"
SIGNOFF    = ROOT / "signoff"
COMMAND    = "python -m mivolt configure"
CI_CORNERS = ("tt_025C_1v80", "tt_125C_1v60", "tt_n40C_1v10", "ss_125C_1v40")

# Sections whose corners make acceptance builds; the others keep their [[corner]] without lib.
ACCEPTANCE_SECTIONS = corners.PROCESSES


class ConfigureError(Exception):
    pass


def acceptance_built(kit):
    """The new corners of the acceptance sections, which cells.toml gives a lib."""
    return [corner for corner in corners.new(kit) if corner.process in ACCEPTANCE_SECTIONS]


# Cells a row's bench needs at a corner, one of each kind
MAP_CELLS      = (("inverter", ("mv_inv_wp1", "mv_inv_wp3")), ("four-input gate", ("mv_nand4", "mv_nor4")))
TRISTATE_CELLS = (("tri-state driver", ("mv_ebufn",)),)


def held(corner, chosen):
    """Names of the cells that a corner's library holds, as its library build plans them from the grid file."""
    planned = grid.job(corner, grid.load(corner, chosen), chosen)
    return {cell.name for cell in planned.cells} if planned else set()


def _names(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + f" and {items[-1]}"


def _corner_lines(names, reason):
    """corners and reason lines of a row, six corner names a line."""
    quoted = [f'"{name}"' for name in names]
    rows = [", ".join(quoted[start:start + 6]) for start in range(0, len(quoted), 6)]
    return "corners = [" + ",\n           ".join(rows) + f']\nreason = "{reason}"\n'


def _domain(every, built, needed, holds):
    """The corners and reason lines of a row, or nothing when it runs at every corner.

    A row runs at the built corners whose library holds a cell of each kind in needed, (kind, names) pairs;
    holds gives the names of the cells that a corner's library holds.
    """
    lacking = [corner for corner in built if not all(set(names) & holds(corner) for _, names in needed)]
    kept = [corner for corner in built if corner not in lacking]
    if len(kept) == len(every):
        return ""
    reasons = []
    if left := [process for process in corners.PROCESSES
                if process in {corner.process for corner in every if corner not in built}]:
        reasons.append(f"the {_names(left)} corners have no library yet")
    if lacking:
        kinds = " or ".join(f"no {kind} ({', '.join(names)})" for kind, names in needed)
        which = "library of {} holds" if len(lacking) == 1 else "libraries of {} hold"
        reasons.append(f"the {which.format(_names([corner.name for corner in lacking]))} {kinds}")
    stand = "it stands" if len(lacking) == 1 and not left else "they stand"
    return _corner_lines([corner.name for corner in kept], f"{'; '.join(reasons)}; {stand} on signoff/pending")


def _law_domain(chosen, written):
    """corners and reason lines of the law rows: the first corner of each section whose fits are both written.

    written holds the (section, device) pairs of the parameters file.
    """
    first = {}
    for corner in chosen:
        first.setdefault(corner.process, corner)
    lacking = {section: [device for device in law.DEVICES if (section, device) not in written] for section in first}
    kept = [corner for section, corner in first.items() if not lacking[section]]
    reasons = ["the law is fitted once a section, so its rows are judged at one corner of each section"]
    if missed := [f"{' and '.join(devices)} in {section}" for section, devices in lacking.items() if devices]:
        reasons.append(f"no fit of {_names(missed)} is written (reports/device_law.md), which "
                       f"{'stands' if len(missed) == 1 else 'stand'} on signoff/pending")
    names = ", ".join(f'"{corner.name}"' for corner in kept)
    return f'corners = [{names}]\nreason = "{"; ".join(reasons)}"\n'


# Enable points held against the settled state: the slow hot delay and the cold transitions that a driver
# started from an unsettled inner node wrote fast, and the points where signoff's own enable decks, which start
# from such a node, disagree with the tables (signoff/pending, 'tool:' rows)
ENABLE_POINTS = (("ss_125C_1v40", "1", "3.60",    "0.00344"),
                 ("tt_n40C_1v10", "1", "13.1706", "0.0032537"),
                 ("tt_n40C_1v10", "0", "13.1706", "0.0032537"),
                 ("ss_125C_1v40", "1", "2.47879", "0.00495827"),
                 ("tt_025C_1v20", "1", "4.58568", "0.00363154"),
                 ("tt_125C_1v10", "1", "5.14973", "0.00400938"),
                 ("ss_125C_1v20", "1", "5.22023", "0.00363154"),
                 ("ss_025C_1v10", "1", "7.96994", "0.0032537"),
                 ("ff_125C_1v20", "1", "3.73961", "0.0136656"),
                 ("ff_125C_1v20", "1", "3.09054", "0.0100774"),
                 ("ff_n40C_1v10", "0", "5.71377", "0.00400938"),
                 ("sf_n40C_1v40", "1", "5.14973", "0.00363154"),
                 ("sf_125C_1v40", "1", "3.45759", "0.00400938"),
                 ("sf_025C_1v10", "0", "4.58568", "0.00363154"),
                 ("fs_125C_1v20", "1", "2.35644", "0.00769443"))


def _enable_domain(chosen, built, holds):
    """corners and reason lines of the enable row: the configuration's built corners that hold a point, whose
    libraries must hold mv_ebufn."""
    names = [name for name in dict.fromkeys(point[0] for point in ENABLE_POINTS) if corners.parse(name) in chosen]
    kept = [name for name in names if corners.parse(name) in built]
    if lacking := [name for name in kept if "mv_ebufn" not in holds(corners.parse(name))]:
        raise ConfigureError(f"the enable row is judged at {_names(lacking)}, whose library does not hold mv_ebufn")
    if not kept:
        raise ConfigureError("no enable point lies at a built corner of the configuration")
    reasons = ["the enable points lie where an unsettled start of the driver wrote the tables past the bound, or where "
               "signoff's own enable decks disagree with them; the bench judges the corners of its points"]
    if left := [name for name in names if name not in kept]:
        reasons.append(f"{_names(left)} {'has' if len(left) == 1 else 'have'} no library yet and "
                       f"{'stands' if len(left) == 1 else 'stand'} on signoff/pending")
    return _corner_lines(kept, "; ".join(reasons))


# Unseen corners that the CI step derate rows must hold
CI_DERATED = ("tt_125C_1v60", "tt_n40C_1v10")

DERATE_PART = """# {generated}
# Step derate rows of signoff/{name}.toml, judged at the unseen corners that the committed domain claims
# (reports/derate_domain.toml).

# --- Step derate ---
# The bench reads the committed model and simulates the step responses of its corner again.
[[bench]]
name = "derate"
command = ".venv/bin/python -m mivolt bench derate"

[[spec]]
name = "step_excess"
figure = "derate.step_excess"
max = 1.0
{corners}about = "worst error of the model's step responses over the 5 % or 2 ps bound, cell edges inside the domain"

[[spec]]
name = "step_separable_excess"
figure = "derate.step_separable_excess"
stretch = true
{corners}about = "the same for the separable estimate Der(Vdd, theta_nom) * Der(Vnom, theta), recorded with no bound"
"""


def _derate_domain(name, chosen, domains):
    """corners and reason lines of the step derate rows: the configuration's corners inside a committed domain."""
    claimed = {corner for found in domains.values() for corner in found.corners}
    kept = [corner.name for corner in chosen if corner.name in claimed]
    if name == "cells_ci" and (lacking := [corner for corner in CI_DERATED if corner not in kept]):
        raise ConfigureError(f"the step derate's domain leaves out {_names(lacking)}, which CI must judge")
    if not kept:
        raise ConfigureError(f"no corner of {name} lies inside the step derate's domain")
    left = [process for process in corners.PROCESSES if process not in domains]
    reasons = [f"the step derate holds at the unseen corners of {_names(list(domains))} that its committed domain claims"]
    if left:
        reasons.append(f"the {_names(left)} sections are not derated yet and stand on signoff/pending")
    if outside := [corner for found in domains.values() for corner, _ in found.outside_corners]:
        reasons.append(f"{_names(outside)} {'lies' if len(outside) == 1 else 'lie'} outside the domain and "
                       f"{'stands' if len(outside) == 1 else 'stand'} on signoff/pending")
    return _corner_lines(kept, "; ".join(reasons))


def render_derate(name, kit, domains=None):
    """Text of signoff/NAME.derate.toml, the included part of the step derate rows."""
    chosen = [corners.parse(corner) for corner in CI_CORNERS] if name == "cells_ci" else corners.new(kit)
    domains = derate.read_domain() if domains is None else domains
    return DERATE_PART.format(generated=f"Generated by {COMMAND}; do not edit.", name=name,
                              corners=_derate_domain(name, chosen, domains))


def render(name, kit):
    """Text of signoff/NAME.toml: cells_ci, the CI corners, or cells, every new corner."""
    if name == "cells_ci":
        chosen = [corners.parse(corner) for corner in CI_CORNERS]
        built, samples, faults = chosen, chosen, True
        title = "Sign-off of the own cells at the CI corners"
    elif name == "cells":
        chosen, built, samples, faults = corners.new(kit), acceptance_built(kit), [], False
        title = "Sign-off of the own cells at every new corner (make acceptance)"
    else:
        raise ConfigureError(f"{name!r} is no configuration of the own cells (cells_ci or cells)")
    about = ["A corner with no lib is not built yet and stands on signoff/pending as cells:liberty:CORNER/present."] \
        if len(built) < len(chosen) else []
    own = cells.chosen(None)
    holds = lambda corner: held(corner, own)
    template = jinja2.Template(TEMPLATE.read_text(), trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True,
                               undefined=jinja2.StrictUndefined)
    return template.render(generated=f"Generated by {COMMAND}; do not edit.", title=title, about=about, name=name,
                           corners=chosen, built=set(built), cells=cells.CHARACTERISED, faults=faults, samples=samples,
                           map_domain=_domain(chosen, built, MAP_CELLS, holds),
                           tristate_domain=_domain(chosen, built, TRISTATE_CELLS, holds),
                           enable_points=ENABLE_POINTS, enable_domain=_enable_domain(chosen, built, holds),
                           law_domain=_law_domain(chosen, set(law.read_parameters())), ci=name == "cells_ci",
                           derate_command=f"{derate.COMMAND} --phase 1 --out build/derate")


def configure_command(arguments):
    kit = Kit()
    # both rendered before either is written, so a bad grid file leaves the committed pair as it was
    texts = {name: render(name, kit) for name in ("cells_ci", "cells")}
    texts.update({f"{name}.derate": render_derate(name, kit) for name in ("cells_ci", "cells")})
    for name, text in texts.items():
        path = SIGNOFF / f"{name}.toml"
        path.write_text(text)
        print(f"wrote {path.relative_to(ROOT)}")
    return 0


def add_parser(commands):
    command = commands.add_parser("configure", help="write signoff/cells_ci.toml and signoff/cells.toml")
    command.set_defaults(handler=configure_command)
