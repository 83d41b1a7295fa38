# ----------------------------------------------------------------------------
# test_mapping.py
# Yosys mapping of the row decoder and its bench
# ----------------------------------------------------------------------------

import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from mivolt import cells, grid, mapping
from mivolt.cli import main

CASES     = Path(__file__).parent / "cases"
LIBRARY   = cells.ROOT / "libs" / "mivolt_cells_tt_025C_1v80.lib"
MODELS    = sorted((cells.ROOT / "cells").glob("mv_*.v"))
SLOW      = cells.ROOT / "libs" / "mivolt_cells_tt_n40C_1v10.lib"
OWN_CELLS = ("mv_inv_wp1", "mv_inv_wp3", "mv_nand4", "mv_nor4", "mv_mux2i")
ROWS      = 16
COUNTS    = {"mv_inv_wp1": 5, "mv_nand4": 1, "mv_nor4": 15}


@pytest.fixture(autouse=True)
def work_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "signoff"))


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    return mapping.map_decoder(LIBRARY, tmp_path_factory.mktemp("map"))


def _bench(arguments, capsys):
    code = main(["bench", "map", *arguments])
    shown = capsys.readouterr()
    return code, shown.out, shown.err


def _fails(arguments, capsys):
    """The one error line of a failed bench run, which must print nothing on stdout."""
    code, out, err = _bench(arguments, capsys)
    assert code != 0 and out == "", (code, out)
    lines = err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("error: "), err
    return lines[0]


# --- Mapping ---------------------------------------------------------------------

def test_bench_prints_every_figure(mapped, capsys):
    code, out, err = _bench(["--library", str(LIBRARY)], capsys)
    assert code == 0, err
    assert mapped.cells == COUNTS
    delay = mapping.time_decoder(LIBRARY, mapped).delay
    assert out == (f"unmapped_cells = 0\ncells = {sum(COUNTS.values())}\ndecoder_delay_ns = {delay:.5f}\n"
                   "library_voltage_v = 1.8\nlibrary_temperature_c = 25.0\n")


def test_bench_prints_the_nominal_of_its_library(capsys):
    text = SLOW.read_text()
    assert "nom_voltage : 1.1;" in text and "nom_temperature : -40;" in text
    code, out, err = _bench(["--library", str(SLOW)], capsys)
    assert code == 0, err
    assert out.splitlines()[-2:] == ["library_voltage_v = 1.1", "library_temperature_c = -40.0"]


def test_counts_keep_library_and_unmapped_cells_apart():
    used, unmapped = mapping.count_cells(CASES / "mapped_counts.json", set(OWN_CELLS))
    assert used == {"mv_inv_wp1": 1, "mv_nor4": 3}
    assert unmapped == {"$_AND_": 1, "standin_nand2": 1}


# --- Without a terminal ------------------------------------------------------------

@pytest.mark.parametrize("terminal", [None, "dumb"], ids=["unset", "dumb"])
def test_bench_finishes_without_a_terminal(terminal, tmp_path):
    """Long TMPDIR and work folder, a narrow screen and no terminal, as a batch job may run it."""
    deep = tmp_path / ("folder_" * 12)
    deep.mkdir()
    environment = {name: value for name, value in os.environ.items() if name not in ("TERM", "COLUMNS", "INPUTRC")}
    environment.update(TMPDIR=str(deep), SIGNOFF_DIR=str(deep / "signoff"), COLUMNS="40")
    if terminal:
        environment["TERM"] = terminal

    # A hung Yosys and its ABC are stopped with the bench, so that none outlives the test
    process = subprocess.Popen([sys.executable, "-m", "mivolt", "bench", "map", "--library", str(LIBRARY)],
                               cwd=cells.ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                               env=environment, start_new_session=True)
    try:
        out, err = process.communicate(timeout=60)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        pytest.fail("the map bench did not finish within 60 s")
    assert process.returncode == 0, err
    assert out.splitlines()[:2] == ["unmapped_cells = 0", f"cells = {sum(COUNTS.values())}"]
    assert re.fullmatch(r"decoder_delay_ns = \d+\.\d{5}", out.splitlines()[2])


def test_tools_get_a_short_temporary_folder_and_a_fixed_screen(tmp_path, monkeypatch):
    monkeypatch.setenv("TERM", "xterm")
    monkeypatch.setenv("COLUMNS", "40")
    monkeypatch.setenv("TMPDIR", str(tmp_path / ("folder_" * 12)))
    environment = mapping.environment(LIBRARY, "/tmp/mivolt-abcdefgh")
    assert (environment["TERM"], environment["COLUMNS"], environment["INPUTRC"]) == ("dumb", str(mapping.SCREEN), "/dev/null")
    assert environment["TMPDIR"] == "/tmp/mivolt-abcdefgh"
    echoed = f"abc 01> source {environment['TMPDIR']}/yosys-abc-XXXXXX/abc.script"
    assert len(echoed) < 80 < mapping.SCREEN


# --- Timing ----------------------------------------------------------------------

def _stages(report):
    """[(cell, input pin, input slew, output edge, load, delay)] of the one path of an OpenSTA report."""
    pins = re.findall(r"^\s+(?:(\d+\.\d+)\s+)?(\d+\.\d+)\s+(\d+\.\d+)\s+\d+\.\d+ ([\^v]) (\S+)/(\S+) \((\S+)\)$",
                      report, re.M)
    stages = []
    for before, after in zip(pins[::2], pins[1::2], strict=True):
        assert before[4] == after[4] and not before[0] and after[0], (before, after)
        stages.append((after[6], before[5], float(before[1]), after[3], float(after[0]), float(after[2])))
    return stages


def _library_table(library, cell, related, name):
    found = [pin for group in library.get_groups("cell") if group.args[0] == cell for pin in group.get_groups("pin")
             if pin.args[0] == "Y"]
    timing = [group for group in found[0].get_groups("timing") if str(group.get("related_pin")).strip('"') == related]
    assert len(timing) == 1, (cell, related)
    table = timing[0].get_groups(name)[0]
    return table.get_array("index_1")[0], table.get_array("index_2")[0], table.get_array("values")


def test_decoder_delay_is_the_sum_of_table_delays(mapped):
    """Each stage of OpenSTA's worst path recomputed from the library's tables, and their sum."""
    timing = mapping.time_decoder(LIBRARY, mapped)
    stages = _stages(timing.report.read_text())
    assert [stage[0] for stage in stages] in (["mv_inv_wp1", "mv_nor4"], ["mv_nand4", "mv_inv_wp1"])
    library = parse_liberty(LIBRARY.read_text())
    total = 0.0
    for cell, related, slew, edge, load, delay in stages:
        name = "cell_rise" if edge == "^" else "cell_fall"
        by_hand = grid.bilinear(*_library_table(library, cell, related, name), slew, load)
        assert by_hand == pytest.approx(delay, abs=2e-5), (cell, name)
        total += by_hand
    assert stages[-1][4] == pytest.approx(0.005)
    assert total == pytest.approx(timing.delay, abs=5e-5)


def test_decoder_delay_differs_between_corners(mapped, tmp_path):
    slow = mapping.time_decoder(SLOW, mapping.map_decoder(SLOW, tmp_path)).delay
    assert slow > 3 * mapping.time_decoder(LIBRARY, mapped).delay


@pytest.mark.parametrize("text, message", [
    ("", "0 data arrival times"),
    ("  0.33244   data arrival time\n  0.30000   data arrival time\n", "2 data arrival times"),
    ("  0.3324x   data arrival time\n", "0 data arrival times"),
    ("Warning: decoder_mapped.v line 12, module mv_nor4 not found.\n  0.33244   data arrival time\n",
     "OpenSTA warned: decoder_mapped.v line 12"),
])
def test_garbled_timing_report_fails(text, message):
    with pytest.raises(mapping.MappingError, match=message):
        mapping.arrival(text)


def test_timing_report_read_back():
    assert mapping.arrival("   0.33244   data arrival time\n") == 0.33244


def test_missing_sta_fails(mapped, monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(mapping.MappingError, match="sta not found on PATH"):
        mapping.time_decoder(LIBRARY, mapped)


# --- Every CI corner and the planted fault -----------------------------------------

@pytest.mark.parametrize("sample", sorted((cells.ROOT / "libs").glob("mivolt_cells_*.lib")), ids=lambda path: path.stem)
def test_decoder_maps_onto_every_committed_corner(sample, tmp_path):
    """Stands in for the unmapped row of signoff at each CI corner; [[rebuilt]] holds the samples to the build."""
    found = mapping.map_decoder(sample, tmp_path)
    assert found.unmapped == {} and sum(found.cells.values()) > 0
    assert all(name.startswith("mv_") for name in found.cells), found.cells


def test_planted_fault_leaves_cells_unmapped(tmp_path, monkeypatch):
    """tests/faults/map_without_abc.patch applied to a copy of paths/ must raise the unmapped count."""
    copy = tmp_path / "project"
    shutil.copytree(cells.ROOT / "paths", copy / "paths")
    patched = subprocess.run(["patch", "-p1", "-i", str(cells.ROOT / "tests" / "faults" / "map_without_abc.patch")],
                             cwd=copy, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    monkeypatch.setattr(mapping, "SCRIPT", copy / "paths" / mapping.SCRIPT.name)
    found = mapping.map_decoder(LIBRARY, tmp_path / "work")
    assert sum(found.unmapped.values()) > 0


def test_unmapped_decoder_is_not_timed(tmp_path, monkeypatch, capsys):
    """The counts and the nominal are printed, with a note on why no delay is."""
    monkeypatch.setattr(mapping, "map_decoder", lambda library, folder: mapping.Mapping(
        cells={"mv_nor4": 3}, unmapped={"standin_nand2": 2}, netlist=tmp_path / mapping.NETLIST, voltage=1.8,
        temperature=25.0))
    code, out, err = _bench(["--library", str(LIBRARY)], capsys)
    assert (code, out) == (0, "unmapped_cells = 2\ncells = 3\nlibrary_voltage_v = 1.8\nlibrary_temperature_c = 25.0\n")
    assert "so it is not timed" in err


# --- Simulation ------------------------------------------------------------------

def _table(netlist, models, folder):
    """{address: rows, row 15 first} of a decoder netlist simulated at every address."""
    lines = ["`timescale 1ns / 1ps", "module bench;", "reg [3:0] address;", "wire [15:0] rows;", "integer index;",
             "decoder dut (.address(address), .rows(rows));", "initial begin",
             f"for (index = 0; index < {ROWS}; index = index + 1) begin",
             "address = index;", "#5;", '$display("ROWS %0d %b", address, rows);', "end", "$finish;", "end", "endmodule"]
    (folder / "bench.v").write_text("\n".join(lines) + "\n")
    subprocess.run(["iverilog", "-g2012", "-o", "bench.vvp", "bench.v", str(netlist), *map(str, models)],
                   cwd=folder, check=True, capture_output=True)
    shown = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=folder, check=True, capture_output=True, text=True).stdout
    return {int(address): rows for address, rows in re.findall(r"^ROWS (\d+) (\S+)$", shown, re.M)}


def _wrong(table):
    """Addresses whose rows are not high at the address and low everywhere else."""
    wrong = []
    for address in range(ROWS):
        levels = table.get(address, "")[::-1]
        if len(levels) != ROWS or levels[address] != "1" or levels.count("0") != ROWS - 1:
            wrong.append(address)
    return wrong


def test_mapped_decoder_is_one_hot(mapped, tmp_path):
    table = _table(mapped.netlist, MODELS, tmp_path)
    assert sorted(table) == list(range(ROWS))
    assert _wrong(table) == [], table


def test_check_catches_wrong_and_extra_rows():
    table = {address: format(1 << address, "016b") for address in range(ROWS)}
    table[3] = format(1 << 4, "016b")
    table[5] = format(1 << 5 | 1 << 9, "016b")
    del table[7]
    assert _wrong(table) == [3, 5, 7]


def test_swapped_models_are_caught(mapped, tmp_path):
    """mv_nand4 and mv_nor4 with their gates exchanged must fail the table."""
    assert {"mv_nand4", "mv_nor4"} & set(mapped.cells)
    swapped = {"mv_nand4.v": ("nand (Y", "nor (Y"), "mv_nor4.v": ("nor (Y", "nand (Y")}
    models = []
    for model in MODELS:
        if model.name in swapped:
            text = model.read_text()
            assert swapped[model.name][0] in text
            model = tmp_path / model.name
            model.write_text(text.replace(*swapped[model.name]))
        models.append(model)
    assert _wrong(_table(mapped.netlist, models, tmp_path))


# --- Bad input -------------------------------------------------------------------

def test_inverter_only_library_fails(capsys):
    line = _fails(["--library", str(CASES / "inverter_only.lib")], capsys)
    assert re.fullmatch(r"error: library \S+inverter_only\.lib has no cell that can build the decoder", line), line


def test_garbled_library_fails(capsys):
    line = _fails(["--library", str(CASES / "garbled_library.lib")], capsys)
    assert "garbled_library.lib" in line and "Syntax error in liberty file on line" in line, line


@pytest.mark.parametrize("case, message", [
    ("library_without_voltage.lib", "has no nom_voltage"),
    ("garbled_temperature.lib", "has nom_temperature hot, which is not a number"),
])
def test_library_without_a_nominal_fails(case, message, capsys):
    assert _fails(["--library", str(CASES / case)], capsys) == f"error: library {CASES / case} {message}"


def test_missing_yosys_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert _fails(["--library", str(LIBRARY)], capsys) == "error: yosys not found on PATH"


def test_missing_library_fails(tmp_path, capsys):
    line = _fails(["--library", str(tmp_path / "absent.lib")], capsys)
    assert line == f"error: library {tmp_path / 'absent.lib'} not found"


def test_unset_corner_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert "SIGNOFF_CORNER is not set" in _fails([], capsys)


@pytest.mark.parametrize("script, message", [
    ("kill -SEGV $$", "crashed with signal 11"),
    ("echo 'ERROR: Module decoder not found.'", "Module decoder not found."),
    ("exit 3", "exited with code 3"),
    ("exit 0", "yosys wrote no "),
    ("echo 'module decoder;' > decoder_mapped.v; echo '{\"modules\": ' > decoder_mapped.json", "is no JSON netlist"),
    ("echo 'module decoder;' > decoder_mapped.v; echo '{\"modules\": {}}' > decoder_mapped.json", "holds no cell list"),
])
def test_yosys_failures_fail(script, message, tmp_path, monkeypatch, capsys):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "yosys").write_text(f"#!/bin/sh\n{script}\n")
    (tools / "yosys").chmod(0o755)
    monkeypatch.setenv("PATH", str(tools))
    assert message in _fails(["--library", str(CASES / "inverter_only.lib")], capsys)
