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

SAMPLE = cells.ROOT / "libs" / "mivolt_cells_tt_025C_1v80.lib"
SLEW, LOAD = 0.122474, 0.00952062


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


def _table(cell_name, table_name):
    library = parse_liberty(SAMPLE.read_text())
    cell = next(group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == cell_name)
    table = cell.get_groups("pin")[-1].get_groups("timing")[0].get_groups(table_name)[0]
    slews = [float(value) for value in str(table["index_1"][0]).strip('"').split(",")]
    loads = [float(value) for value in str(table["index_2"][0]).strip('"').split(",")]
    return table.get_array("values")[slews.index(SLEW), loads.index(LOAD)]


@pytest.mark.parametrize("name", cells.CHARACTERISED)
def test_path_delays_are_the_base_entry(name):
    """Each path delay is the tt_025C_1v80 entry at 0.122474 ns and 0.00952062 pF, to 1 ps."""
    text = cells.cell(name).verilog.read_text()
    rise, fall = (float(value) for value in re.search(r"\(A => Y\) = \(([\d.]+), ([\d.]+)\);", text).groups())
    assert rise == pytest.approx(_table(name, "cell_rise"), abs=0.0005)
    assert fall == pytest.approx(_table(name, "cell_fall"), abs=0.0005)
