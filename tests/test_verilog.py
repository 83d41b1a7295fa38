# ----------------------------------------------------------------------------
# test_verilog.py
# Verilog models against Liberty functions and tables
# ----------------------------------------------------------------------------

import itertools
import re
import subprocess
import tempfile

import pytest
from liberty.parser import parse_liberty

from mivolt import cells, characterize, corners, spice
from mivolt.grid import Grid
from mivolt.kit import Kit

SAMPLE = cells.ROOT / "libs" / "mivolt_cells_tt_025C_1v80.lib"
SLEW   = 0.122474


def _level(function, levels):
    text = re.sub(r"\b([A-Z]\w*)\b", lambda match: str(levels[match[1]]), function)
    return int(eval(text.replace("!", " not ").replace("&", " and ").replace("|", " or ")))


def _simulate(cell, folder):
    vectors = list(itertools.product((0, 1), repeat=len(cell.inputs)))
    lines = ["`timescale 1ns / 1ps", "module bench;"]
    lines += [f"reg {pin};" for pin in cell.inputs] + [f"wire {cell.output};"]
    lines += [f"{cell.name} dut ({', '.join(f'.{pin}({pin})' for pin in (*cell.inputs, cell.output))});", "initial begin"]
    for vector in vectors:
        lines += [f"{pin} = {level};" for pin, level in zip(cell.inputs, vector)]
        lines += ["#5;", f'$display("LEVEL %b", {cell.output});']
    lines += ["$finish;", "end", "endmodule"]
    (folder / "bench.v").write_text("\n".join(lines) + "\n")
    subprocess.run(["iverilog", "-g2012", "-o", "bench.vvp", "bench.v", str(cell.verilog)], cwd=folder, check=True, capture_output=True)
    shown = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=folder, check=True, capture_output=True, text=True).stdout
    return vectors, re.findall(r"^LEVEL (\w)$", shown, re.M)


@pytest.mark.parametrize("name", list(cells.CELLS))
def test_model_follows_function(name, tmp_path):
    cell = cells.cell(name)
    vectors, shown = _simulate(cell, tmp_path)
    assert len(shown) == len(vectors)
    for vector, level in zip(vectors, shown):
        levels = dict(zip(cell.inputs, vector))
        if cell.three_state and _level(cell.three_state, levels):
            assert level == "z", (vector, level)
        else:
            assert level == str(_level(cell.function, levels)), (vector, level)


@pytest.mark.parametrize("name", list(cells.CELLS))
def test_model_compiles_with_power_pins(name, tmp_path):
    done = subprocess.run(["iverilog", "-g2012", "-DUSE_POWER_PINS", "-o", str(tmp_path / "model.vvp"), str(cells.cell(name).verilog)],
                          capture_output=True, text=True)
    assert done.returncode == 0 and not done.stderr, done.stderr


def _tables(cell_name):
    """{(related pin, timing_sense, timing_type): group} of one cell in the base sample."""
    library = parse_liberty(SAMPLE.read_text())
    cell = next(group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == cell_name)
    output = next(pin for pin in cell.get_groups("pin") if pin.get_groups("timing"))
    return {(str(timing["related_pin"]).strip('"'), str(timing["timing_sense"]).strip('"'),
             str(timing["timing_type"]).strip('"')): timing for timing in output.get_groups("timing")}


def _entry(timing, table_name, load):
    table = timing.get_groups(table_name)[0]
    slews = [float(value) for value in str(table["index_1"][0]).strip('"').split(",")]
    loads = [float(value) for value in str(table["index_2"][0]).strip('"').split(",")]
    return table.get_array("values")[slews.index(SLEW), loads.index(load)]


def _simulated(cell, group, load):
    """{table: ns} of a group left out of the base sample, from its own deck run at the one point."""
    grid = Grid((SLEW, 2 * SLEW), (load, 2 * load))
    points = [point for point in characterize.timing_points(group, grid) if (point["slew"], point["load"]) == (SLEW, load)]
    decks = characterize.timing_decks(Kit(), cell, group, corners.parse("tt_025C_1v80"), points)
    with tempfile.TemporaryDirectory() as folder:
        results, failed = spice.Runner(folder, jobs=1, progress=False).run([deck for _, deck in decks])
    assert not failed, failed
    found = {}
    for part, deck in decks:
        for point, row in zip(part, results[deck.name]):
            found["cell_rise" if group.output_edge(point["rising"], point["levels"]) else "cell_fall"] = row["delay"] / 1e-9
    return found


def _paths(text):
    """[(pin, sense or None, rise, fall)] of the specify block; +=> and -=> give the sense."""
    found = re.findall(r"^\s*(?:if \(.*\) )?\((\w+) ([+-]?)=> \w+\) = \(([\d.]+), ([\d.]+)\);", text, re.M)
    senses = {"+": "positive_unate", "-": "negative_unate", "": None}
    return [(pin, senses[sign], float(rise), float(fall)) for pin, sign, rise, fall in found]


def _three_state_paths(text):
    """{pin: (t01, t10, t0z, tz1, t1z, tz0)} of the six-delay paths of the specify block."""
    number = r"([\d.]+)"
    found = re.findall(r"^\s*\((\w+) => \w+\) = \(" + ", ".join([number] * 6) + r"\);", text, re.M)
    return {pin: tuple(float(value) for value in values) for pin, *values in found}


@pytest.mark.parametrize("name", cells.CHARACTERISED)
def test_path_delays_are_the_base_entry(name):
    """Each path delay is the tt_025C_1v80 entry at 0.122474 ns and the twin's middle load, to 1 ps."""
    cell = cells.cell(name)
    load = Kit().index(cell.twin)[1][3]
    tables = _tables(name)
    paths = _paths(cell.verilog.read_text())
    three_state = _three_state_paths(cell.verilog.read_text())
    groups = cell.groups + ((cells.DISABLE,) if cell.three_state and cells.DISABLE not in cell.groups else ())
    assert len(paths) + 2 * len(three_state) == len(groups)
    for pin, (t01, t10, t0z, tz1, t1z, tz0) in three_state.items():
        enable, disable = (next(group for group in groups if group.related == pin and group.timing_type == kind)
                           for kind in ("three_state_enable", "three_state_disable"))
        expected = {"t0z": (disable, "cell_rise"), "tz1": (enable, "cell_rise"), "t1z": (disable, "cell_fall"),
                    "tz0": (enable, "cell_fall"), "t01": (enable, "cell_rise"), "t10": (enable, "cell_fall")}
        for label, value in zip(("t01", "t10", "t0z", "tz1", "t1z", "tz0"), (t01, t10, t0z, tz1, t1z, tz0)):
            group, table = expected[label]
            key = (pin, group.timing_sense, group.timing_type)
            entry = _entry(tables[key], table, load) if key in tables else _simulated(cell, group, load)[table]
            assert value == pytest.approx(max(0.0, entry), abs=0.0005), (pin, label)
    for pin, sense, rise, fall in paths:
        if sense is None:
            (sense,) = [group.timing_sense for group in cell.groups if group.related == pin]
        timing = tables[pin, sense, "combinational"]
        assert rise == pytest.approx(_entry(timing, "cell_rise", load), abs=0.0005), (pin, sense)
        assert fall == pytest.approx(_entry(timing, "cell_fall", load), abs=0.0005), (pin, sense)


def test_three_state_path_reader_keeps_the_order():
    text = "(A => Z) = (0.1, 0.2);\n(TE_B => Z) = (0.3, 0.4, 0.5, 0.6, 0.7, 0.8);\n"
    assert _three_state_paths(text) == {"TE_B": (0.3, 0.4, 0.5, 0.6, 0.7, 0.8)}
    assert _paths(text) == [("A", None, 0.1, 0.2)]


def test_path_reader_takes_the_sense_of_each_polarity():
    text = "if ((!A0&A1)) (S -=> Y) = (0.1, 0.2);\nif ((A0&!A1)) (S +=> Y) = (0.3, 0.4);\n(A => Y) = (0.5, 0.6);\n"
    assert _paths(text) == [("S", "negative_unate", 0.1, 0.2), ("S", "positive_unate", 0.3, 0.4), ("A", None, 0.5, 0.6)]
