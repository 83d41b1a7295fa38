# ----------------------------------------------------------------------------
# test_mapping.py
# Yosys mapping of the row decoder and its bench
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from mivolt import cells, mapping
from mivolt.cli import main

CASES     = Path(__file__).parent / "cases"
LIBRARY   = cells.ROOT / "libs" / "mivolt_cells_tt_025C_1v80.lib"
MODELS    = sorted((cells.ROOT / "cells").glob("mv_*.v"))
OWN_CELLS = ("mv_inv_wp1", "mv_inv_wp3", "mv_nand4", "mv_nor4", "mv_mux2i")
ROWS      = 16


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

def test_bench_prints_both_figures(mapped, capsys):
    code, out, err = _bench(["--library", str(LIBRARY)], capsys)
    assert code == 0, err
    assert out == f"unmapped_cells = 0\ncells = {sum(mapped.cells.values())}\n"


def test_counts_keep_library_and_unmapped_cells_apart():
    used, unmapped = mapping.count_cells(CASES / "mapped_counts.json", set(OWN_CELLS))
    assert used == {"mv_inv_wp1": 1, "mv_nor4": 3}
    assert unmapped == {"$_AND_": 1, "standin_nand2": 1}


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
