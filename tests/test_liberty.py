# ----------------------------------------------------------------------------
# test_liberty.py
# Liberty writer: completeness, closure and read-back
# ----------------------------------------------------------------------------

import numpy as np
import pytest
from liberty.parser import parse_liberty

from mivolt import cells, corners, liberty
from mivolt.characterize import CellTables
from mivolt.grid import Grid
from mivolt.kit import Kit
from mivolt.liberty import LibertyError

CORNER = corners.parse("tt_n40C_1v10")
GRID = Grid((0.01, 0.1, 1.0), (0.0005, 0.005, 0.05))


def _entry(name="mv_inv_wp1", largest=0.9):
    cell = cells.cell(name)
    tables = {table: np.linspace(0.01, 0.5, 9).reshape(3, 3) for table in liberty.TABLES}
    tables["rise_transition"] = tables["rise_transition"] * largest / 0.5
    key = cell.groups[0].key
    return CellTables(cell, {key: tables}, {"A": (0.0017, 0.0018)}, {key: GRID})


@pytest.fixture(scope="module")
def kit():
    return Kit()


def test_written_library_reads_back(kit):
    text = liberty.render(kit, "cells", CORNER, [_entry(), _entry("mv_inv_wp3")], "test")
    library = parse_liberty(text)
    assert str(library.args[0]).strip('"') == "mivolt_cells_tt_n40C_1v10"
    assert float(library["nom_voltage"]) == 1.1 and float(library["nom_temperature"]) == -40
    cell = library.get_groups("cell")[0]
    pin = next(group for group in cell.get_groups("pin") if str(group.args[0]).strip('"') == "A")
    assert float(pin["rise_capacitance"]) == pytest.approx(0.0017)
    assert float(pin["max_transition"]) == 1.0
    output = next(group for group in cell.get_groups("pin") if str(group.args[0]).strip('"') == "Y")
    assert float(output["max_capacitance"]) == 0.05
    values = output.get_groups("timing")[0].get_groups("cell_rise")[0].get_array("values")
    assert values[2, 1] == pytest.approx(np.linspace(0.01, 0.5, 9).reshape(3, 3)[2, 1])


def test_closure_just_held_and_just_missed(kit):
    liberty.render(kit, "cells", CORNER, [_entry(largest=1.0)], "test")
    with pytest.raises(LibertyError, match="past the last input slew"):
        liberty.render(kit, "cells", CORNER, [_entry(largest=1.0001)], "test")


def test_incomplete_tables_refused(kit):
    entry = _entry()
    del entry.timing[entry.cell.groups[0].key]["cell_fall"]
    with pytest.raises(LibertyError, match="lacks cell_fall"):
        liberty.render(kit, "cells", CORNER, [entry], "test")
    entry = _entry()
    entry.timing[entry.cell.groups[0].key]["cell_rise"][1, 1] = np.nan
    with pytest.raises(LibertyError, match="incomplete"):
        liberty.render(kit, "cells", CORNER, [entry], "test")
    with pytest.raises(LibertyError, match="no cell"):
        liberty.render(kit, "cells", CORNER, [], "test")


def _nand4(left=()):
    cell = cells.cell("mv_nand4")
    tables = {table: np.linspace(0.01, 0.5, 9).reshape(3, 3) for table in liberty.TABLES}
    kept = [group.key for group in cell.groups if group.key not in left]
    return CellTables(cell, {key: dict(tables) for key in kept}, {pin: (0.002, 0.0021) for pin in cell.inputs},
                      {key: GRID for key in kept}, {key: 1.2 for key in left})


def test_group_left_out_and_the_rest_written(kit):
    text = liberty.render(kit, "cells", CORNER, [_nand4(left=("B_negative",))], "test")
    output = next(pin for pin in parse_liberty(text).get_groups("cell")[0].get_groups("pin") if str(pin.args[0]).strip('"') == "Y")
    assert [str(timing["related_pin"]).strip('"') for timing in output.get_groups("timing")] == ["A", "C", "D"]
    assert text.count('pin ("B")') == 1


def test_group_missing_without_leave_out_refused(kit):
    entry = _nand4()
    del entry.timing["C_negative"]
    with pytest.raises(LibertyError, match="mv_nand4 has no tables for C_negative"):
        liberty.render(kit, "cells", CORNER, [entry], "test")


def test_failed_write_keeps_the_earlier_library(tmp_path):
    path = liberty.write(tmp_path / "lib" / "a.lib", "first\n")
    with pytest.raises(TypeError):
        liberty.write(path, None)
    assert path.read_text() == "first\n"
    assert [item.name for item in path.parent.iterdir()] == ["a.lib"]
