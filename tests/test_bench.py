# ----------------------------------------------------------------------------
# test_bench.py
# Whole-corner benchmark figures and the pool's order
# ----------------------------------------------------------------------------

import dataclasses
import re

import pytest

from mivolt import bench, cells, characterize, corners, spice
from mivolt.cells import CellError
from mivolt.kit import Kit
from mivolt.spice import Run

FAST = corners.parse("tt_025C_1v80")


# --- Rate and idle share ---

def test_rate_by_hand():
    assert bench.rate(200, 10.0, 2) == pytest.approx(10.0)


@pytest.mark.parametrize("seconds, workers", [(0.0, 2), (-1.0, 2), (10.0, 0)])
def test_rate_without_time_or_workers_fails(seconds, workers):
    with pytest.raises(bench.BenchError, match="give no rate"):
        bench.rate(200, seconds, workers)


def test_idle_share_by_hand():
    # w00 ends its last deck at 8 s and w01 at 10 s, so 2 s of the 10 s run follow the first idle worker
    runs = [Run("a", "w00", 0.0, 5.0, 1), Run("b", "w00", 5.0, 8.0, 1), Run("c", "w01", 0.0, 10.0, 1)]
    assert bench.idle_share(runs, 2, 0.0, 10.0) == pytest.approx(0.2)


@pytest.mark.parametrize("ends", [(3.0, 9.0), (9.0, 3.0)])
def test_idle_share_takes_the_earlier_last_end_in_both_orders(ends):
    runs = [Run("a", "w00", 0.0, ends[0], 1), Run("b", "w01", 0.0, ends[1], 1)]
    assert bench.idle_share(runs, 2, 0.0, 10.0) == pytest.approx(0.7)
    assert bench.idle_share(runs[::-1], 2, 0.0, 10.0) == pytest.approx(0.7)


def test_worker_that_ran_nothing_was_idle_from_the_start():
    assert bench.idle_share([Run("a", "w00", 0.0, 10.0, 1)], 2, 0.0, 10.0) == pytest.approx(1.0)


@pytest.mark.parametrize("ended, passes", [(1e-9, True), (0.0, False)])
def test_run_that_does_not_end_after_its_start_fails(ended, passes):
    if passes:
        assert bench.idle_share([], 1, 0.0, ended) == pytest.approx(1.0)
    else:
        with pytest.raises(bench.BenchError, match="not after its start"):
            bench.idle_share([], 1, 0.0, ended)


@pytest.mark.parametrize("began, passes", [(1.0, True), (1.0 - 1e-6, False)])
def test_deck_outside_the_pool_run_fails(began, passes):
    runs = [Run("a", "w00", began, 5.0, 1)]
    if passes:
        assert bench.idle_share(runs, 1, 1.0, 5.0) == pytest.approx(0.0)
    else:
        with pytest.raises(bench.BenchError, match="outside the pool's run"):
            bench.idle_share(runs, 1, 1.0, 5.0)


def test_more_workers_than_the_pool_fails():
    runs = [Run("a", "w00", 0.0, 5.0, 1), Run("b", "w01", 0.0, 5.0, 1)]
    with pytest.raises(bench.BenchError, match="2 workers ran decks in a pool of 1"):
        bench.idle_share(runs, 1, 0.0, 5.0)


# --- Cell costs ---

def _planned(name, deck, count):
    return (cells.cell(name), None, "timing", [{}] * count, deck)


class _Named:
    def __init__(self, name):
        self.name = name


def test_cell_costs_by_hand():
    planned = [_planned("mv_nand4", _Named("n1"), 10), _planned("mv_nand4", _Named("n2"), 30),
               _planned("mv_inv_wp1", _Named("i1"), 5)]
    runs = [Run("n1", "w00", 0.0, 1.0, 400), Run("n2", "w01", 0.0, 3.0, 1200), Run("i1", "w00", 1.0, 1.5, 100)]
    costs = bench.cell_costs(planned, runs)
    assert costs["mv_nand4"] == (40, pytest.approx(4.0), 1600)
    assert costs["mv_inv_wp1"] == (5, pytest.approx(0.5), 100)


def test_deck_without_a_timed_run_fails():
    with pytest.raises(bench.BenchError, match="deck n1 has no timed run"):
        bench.cell_costs([_planned("mv_nand4", _Named("n1"), 10)], [])


def test_deck_without_a_time_point_count_fails():
    with pytest.raises(bench.BenchError, match="deck n1 printed no time point count"):
        bench.cell_costs([_planned("mv_nand4", _Named("n1"), 10)], [Run("n1", "w00", 0.0, 1.0, None)])


# --- Time points against a second count ---

def test_time_points_equal_the_sum_of_every_transient(tmp_path):
    """The runner's count from rusage against each transient's own time vector, echoed after every tran.

    rusage tranpoints would count rejected steps too, 835 against the 729 accepted here.
    """
    kit = Kit()
    cell = cells.cell("mv_nand4")
    points = [{"state": 0, "levels": dict(cell.groups[0].sides[0]), "rising": rising, "slew": 0.01, "load": load}
              for rising in (True, False) for load in (0.0005, 0.01)]
    (_, deck), = characterize.timing_decks(kit, cell, cell.groups[0], FAST, points, "counted")
    tran = re.compile(r"^(    tran .*\n)", re.M)
    assert len(tran.findall(deck.text)) == 2
    echoed = tran.sub(r'\1    let counted = length(time)\n    echo "counted $&counted"\n', deck.text)
    runner = spice.Runner(tmp_path, jobs=1, progress=False)
    results, failed = runner.run([deck, dataclasses.replace(deck, name="echoed", text=echoed)])
    timed = {run.name: run for run in runner.timed}
    assert not failed and sorted(timed) == ["counted", "echoed"]
    output = (tmp_path / "runs" / "w00" / "echoed.log").read_text()
    counted = [int(value) for value in re.findall(r"^counted (\d+)$", output, re.M)]
    assert len(counted) >= 4
    assert timed["counted"].timepoints == sum(counted)


def test_deck_without_rusage_has_no_time_point_count(tmp_path):
    kit = Kit()
    cell = cells.cell("mv_inv_wp1")
    points = [{"state": 0, "levels": {}, "rising": True, "slew": 0.01, "load": 0.0005}]
    (_, deck), = characterize.timing_decks(kit, cell, cell.groups[0], FAST, points, "uncounted")
    deck = dataclasses.replace(deck, text=deck.text.replace("rusage accept\n", ""))
    runner = spice.Runner(tmp_path, jobs=1, progress=False)
    _, failed = runner.run([deck])
    assert not failed and runner.timed[0].timepoints is None


# --- Pool order ---

def _deck(name, points, cost):
    return spice.Deck(name=name, text=f"* {name}\n", cell="cell", arc="arc", vdd=1.8, temp=25.0,
                      points=tuple(f"point {number}" for number in range(points)), values=(), cost=cost)


@pytest.mark.parametrize("reverse", [False, True])
def test_pool_runs_the_costliest_deck_first_in_both_orders(monkeypatch, tmp_path, reverse):
    # the small deck of a costly cell goes ahead of the larger deck of a cheap one
    decks = [_deck("many", 10, 0.0), _deck("costly", 2, 50.0), _deck("middle", 4, 20.0)]
    order = []
    monkeypatch.setattr(spice, "_simulate", lambda job: order.append(job[0]) or (job[0], "", 1, "w00", 0.0, 1.0))
    runner = spice.Runner(tmp_path, jobs=1, progress=False)
    runner.run(decks[::-1] if reverse else decks)
    assert order == ["costly", "middle", "many"]


def test_deck_cost_by_hand():
    nand4, ebufn = cells.cell("mv_nand4"), cells.cell("mv_ebufn")
    assert characterize.cost(nand4, 10) == 10 * (8 + characterize.POINT_COST)
    assert characterize.cost(ebufn, 10) == 10 * (12 + characterize.POINT_COST)


# --- Engine comparison ---

@pytest.mark.parametrize("name", ["delay", "transition"])
def test_disagreement_prints_both_engines_in_ps(name):
    first, current = _deck("first", 1, 0.0), _deck("current", 1, 0.0)
    row = {"delay": 20e-12, "transition": 20e-12}
    with pytest.raises(bench.BenchError, match=re.escape(f"{name} 12.5 ps against 10 ps from the current engine")):
        bench.compare([first], {"first": [{**row, name: 12.5e-12}]}, [current], {"current": [{**row, name: 10e-12}]})


# --- Devices of a netlist ---

def test_devices_of_the_own_cells():
    assert [cells.cell(name).devices for name in cells.CHARACTERISED] == [2, 2, 8, 8, 10, 12]


def test_netlist_without_the_subcircuit_fails(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other A Y\nXM1 Y A 0 0 nfet w=1 l=1\n.ends\n")
    stray = cells.Cell("mv_stray", "inv_1", "inv_1", ("A", "Y"), ("A",), "Y", "(!A)", (), source=netlist)
    with pytest.raises(CellError, match="holds no subcircuit mv_stray"):
        stray.devices
