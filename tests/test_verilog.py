# ----------------------------------------------------------------------------
# test_verilog.py
# Verilog models against Liberty functions and tables
# ----------------------------------------------------------------------------

import itertools
import re
import subprocess

import pytest
from liberty.parser import parse_liberty

from mivolt import cells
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
    """{(related pin, timing_sense): group} of one cell in the base sample."""
    library = parse_liberty(SAMPLE.read_text())
    cell = next(group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == cell_name)
    output = next(pin for pin in cell.get_groups("pin") if pin.get_groups("timing"))
    return {(str(timing["related_pin"]).strip('"'), str(timing["timing_sense"]).strip('"')): timing for timing in output.get_groups("timing")}


def _entry(timing, table_name, load):
    table = timing.get_groups(table_name)[0]
    slews = [float(value) for value in str(table["index_1"][0]).strip('"').split(",")]
    loads = [float(value) for value in str(table["index_2"][0]).strip('"').split(",")]
    return table.get_array("values")[slews.index(SLEW), loads.index(load)]


def _paths(text):
    """[(pin, sense or None, rise, fall)] of the specify block; +=> and -=> give the sense."""
    found = re.findall(r"^\s*(?:if \(.*\) )?\((\w+) ([+-]?)=> \w+\) = \(([\d.]+), ([\d.]+)\);", text, re.M)
    senses = {"+": "positive_unate", "-": "negative_unate", "": None}
    return [(pin, senses[sign], float(rise), float(fall)) for pin, sign, rise, fall in found]


@pytest.mark.parametrize("name", cells.CHARACTERISED)
def test_path_delays_are_the_base_entry(name):
    """Each path delay is the tt_025C_1v80 entry at 0.122474 ns and the twin's middle load, to 1 ps."""
    cell = cells.cell(name)
    load = Kit().index(cell.twin)[1][3]
    tables = _tables(name)
    paths = _paths(cell.verilog.read_text())
    assert len(paths) == len(cell.groups)
    for pin, sense, rise, fall in paths:
        if sense is None:
            (sense,) = [group.timing_sense for group in cell.groups if group.related == pin]
        timing = tables[pin, sense]
        assert rise == pytest.approx(_entry(timing, "cell_rise", load), abs=0.0005), (pin, sense)
        assert fall == pytest.approx(_entry(timing, "cell_fall", load), abs=0.0005), (pin, sense)


def test_path_reader_takes_the_sense_of_each_polarity():
    text = "if ((!A0&A1)) (S -=> Y) = (0.1, 0.2);\nif ((A0&!A1)) (S +=> Y) = (0.3, 0.4);\n(A => Y) = (0.5, 0.6);\n"
    assert _paths(text) == [("S", "negative_unate", 0.1, 0.2), ("S", "positive_unate", 0.3, 0.4), ("A", None, 0.5, 0.6)]
