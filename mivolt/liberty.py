# ----------------------------------------------------------------------------
# liberty.py
# Liberty corner library writer
# ----------------------------------------------------------------------------

import os
from pathlib import Path

import jinja2
import numpy as np

from . import characterize
from .cells import ROOT

TEMPLATES = ROOT / "templates" / "liberty"
TABLES    = characterize.TABLES


class LibertyError(Exception):
    pass


def value(number):
    return f"{number:.10f}"


def row(numbers):
    return ", ".join(value(number) for number in numbers)


def library_name(cell_set, corner):
    return f"mivolt_{cell_set}_{corner.name}"


def library_path(build, cell_set, corner):
    return Path(build) / "lib" / cell_set / corner.name / f"{library_name(cell_set, corner)}.lib"


def _template_name(grid):
    return f"del_1_{len(grid.slews)}_{len(grid.loads)}"


def _waveform(header):
    shares = len(header.waveform.shares)
    times = np.reshape(header.waveform.times, (len(header.waveform.slews), shares))
    return {"slews": row(header.waveform.slews), "shares": row(header.waveform.shares), "rows": [row(times_of) for times_of in times]}


def _cell(kit, entry):
    cell = entry.cell
    grids = entry.grids
    last_slew = max(grid.slews[-1] for grid in grids.values())
    last_load = max(grid.loads[-1] for grid in grids.values())
    inputs = []
    for pin in cell.inputs:
        if pin not in entry.capacitance:
            raise LibertyError(f"{cell.name} pin {pin} has no capacitance")
        rise, fall = entry.capacitance[pin]
        inputs.append({"name": pin, "capacitance": value((rise + fall) / 2), "rise_capacitance": value(rise),
                       "fall_capacitance": value(fall), "max_transition": value(last_slew)})
    timings = []
    for group in cell.groups:
        if group.key in entry.left:
            continue
        if group.key not in entry.timing:
            raise LibertyError(f"{cell.name} has no tables for {group.key}")
        tables, grid = entry.timing[group.key], grids[group.key]
        written = []
        for name in TABLES:
            if name not in characterize.tables_of(group):
                written.append({"name": name, "template": "scalar", "zero": value(0.0)})
                continue
            if name not in tables:
                raise LibertyError(f"{cell.name} {group.key} lacks {name}")
            values = np.asarray(tables[name])
            if values.shape != (len(grid.slews), len(grid.loads)) or not np.isfinite(values).all():
                raise LibertyError(f"{cell.name} {group.key} {name} is incomplete")
            written.append({"name": name, "template": _template_name(grid), "slews": row(grid.slews),
                            "loads": row(grid.loads), "rows": [row(line) for line in values]})
        timings.append({"related_pin": group.related, "timing_sense": group.timing_sense,
                        "timing_type": group.timing_type, "tables": written})
    output = {"name": cell.output, "function": cell.function, "three_state": cell.three_state,
              "max_transition": value(last_slew), "max_capacitance": value(last_load), "timings": timings}
    if cell.three_state:
        if cell.output not in entry.capacitance:
            raise LibertyError(f"{cell.name} three-state pin {cell.output} has no capacitance")
        rise, fall = entry.capacitance[cell.output]
        output.update(capacitance=value((rise + fall) / 2), rise_capacitance=value(rise), fall_capacitance=value(fall))
    return {"name": cell.name, "area": value(kit.footprint(cell.footprint)), "inputs": inputs, "output": output}


def closure(entries, corner):
    """Every written output slew lies on every written slew axis, so a chain never extrapolates."""
    last = min(grid.slews[-1] for entry in entries for grid in entry.grids.values())
    for entry in entries:
        for key, tables in entry.timing.items():
            for name in ("rise_transition", "fall_transition"):
                if name in tables and (largest := float(np.max(tables[name]))) > last:
                    raise LibertyError(f"{entry.cell.name} {key} {name} reaches {largest:.6g} ns at {corner.name}, past the "
                                       f"last input slew {last:.6g} ns of the library; the section's reach needs the grid generator again")


def render(kit, cell_set, corner, entries, command, header=None, closed=True):
    """Liberty text of one corner from complete tables.

    header defaults to the template corner's; closed asks that every output slew lie on the slew axes.
    """
    if not entries:
        raise LibertyError(f"no cell to write at {corner.name}")
    if closed:
        closure(entries, corner)
    header = header or kit.header()
    templates = {}
    for entry in entries:
        for grid in entry.grids.values():
            templates.setdefault(_template_name(grid), {"name": _template_name(grid), "slews": row(grid.slews), "loads": row(grid.loads)})
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)), undefined=jinja2.StrictUndefined,
                                     trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)
    return environment.get_template("library.lib.j2").render(
        generated=f"Generated by {command} from templates/liberty/library.lib.j2",
        library=library_name(cell_set, corner), header=header, corner=corner, waveform=_waveform(header),
        templates=list(templates.values()), cells=[_cell(kit, entry) for entry in entries])


def write(path, text):
    """Replace the file whole, so a failed write leaves the earlier library."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}")
    try:
        temporary.write_text(text)
        temporary.replace(path)
    finally:
        temporary.unlink(missing_ok=True)
    return path
