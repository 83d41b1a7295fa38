# ----------------------------------------------------------------------------
# test_derate.py
# Step-response derate: plan, Der, calibration, domain, bench, fault
# ----------------------------------------------------------------------------

import argparse
import dataclasses
import hashlib
import importlib.util
import math
import shutil
import subprocess

import numpy as np
import pytest

from mivolt import cells, configure, corners, derate, grid, law, report, spice
from mivolt.cells import ROOT
from mivolt.corners import Corner
from mivolt.kit import Kit

FAULTS = ROOT / "tests" / "faults"
LOW    = "tt_n40C_1v10"


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def model():
    return derate.read_model()


@pytest.fixture(scope="module")
def domains():
    return derate.read_domain()


@pytest.fixture(scope="module")
def lowest(kit, tmp_path_factory):
    """Direct step responses of every derated group at tt_n40C_1v10, simulated once."""
    runner = spice.Runner(tmp_path_factory.mktemp("lowest"), 2, progress=False)
    corner = corners.parse(LOW)
    return derate.simulate(kit, cells.chosen(None), [corner], runner)[corner]


def _entry(model, name="mv_inv_wp1/A_negative/fall", load=0.0005):
    return next(entry for entry in model if entry.edge_name == name and entry.load == load and entry.section == "tt")


# --- Training and unseen points ------------------------------------------------------------

def test_training_holds_the_base_and_the_five_training_corners():
    names = {point.name for point in derate.training("tt")}
    assert {"tt_025C_1v80", "tt_n40C_1v80", "tt_125C_1v80", "tt_025C_1v10", "tt_n40C_1v05", "tt_125C_1v05"} <= names


def test_training_holds_no_unseen_corner(kit):
    training = {point.name for point in derate.training("tt")}
    unseen = {corner.name for corner in derate.unseen(kit, "tt")}
    assert not training & unseen
    assert len(unseen) == 11 and {"tt_125C_1v60", "tt_n40C_1v10"} <= unseen


def test_every_off_list_training_point_leaves_the_corner_list(kit):
    listed = {corner.name for corner in corners.every()}
    named = {point.name for point in derate.training_corners("tt")}
    for point in derate.training("tt"):
        assert point.name in named or point.name not in listed


def test_committed_inputs_hold_no_unseen_corner(kit, domains):
    """The domain file names the model's inputs, the training points, and the reader holds them to the plan."""
    unseen = {corner.name for corner in derate.unseen(kit, "tt")}
    assert not set(domains["tt"].training) & unseen
    assert list(domains["tt"].training) == [point.name for point in derate.training("tt")]


@pytest.mark.parametrize("extra, message", [
    (Corner("tt", 1.60, 125), "unseen corners: tt_125C_1v60"),
    (Corner("tt", 1.25, 50), "outside its training plan: tt_050C_1v25"),
    (Corner("ss", 1.40, 125), "another section: ss_125C_1v40"),
])
def test_fit_refuses_a_point_that_is_no_training_point(kit, extra, message):
    found = {point: {} for point in derate.training("tt")}
    found[extra] = {}
    with pytest.raises(derate.DerateError, match=message):
        derate.calibrate_section(kit, "tt", found, {})


def test_step_edge_lasts_one_picosecond(kit):
    assert derate.step_slew(kit) * kit.header().swing_per_slew() == pytest.approx(1e-3, rel=1e-12)


def test_disable_groups_are_not_derated():
    chosen = cells.chosen(None)
    kinds = {group.timing_type for _, group in derate.derated(chosen)}
    assert "three_state_disable" not in kinds
    assert "three_state_enable" in kinds


def test_step_loads_are_the_committed_models_where_it_holds_the_section(model):
    """The tt model keeps its own loads where the base grid's differ (the enable group's); sf, which it does not
    hold, takes its base grid's."""
    chosen = cells.chosen(None)
    loads = derate.step_loads(chosen, "tt")
    enable = ("mv_ebufn", "TE_B_enable_negative")
    assert loads[enable] == tuple(sorted({entry.load for entry in model if (entry.cell, entry.group) == enable}))
    base = grid.load(corners.base("tt"), chosen).grids(chosen)["mv_ebufn"]["TE_B_enable_negative"].loads
    assert loads[enable] != base
    sf = derate.step_loads(chosen, "sf")
    assert sf["mv_inv_wp1", "A_negative"] == grid.load(corners.base("sf"), chosen).grids(chosen)["mv_inv_wp1"]["A_negative"].loads


def test_step_loads_of_a_group_the_model_lacks_fail(tmp_path):
    path = tmp_path / "model.toml"
    text = derate.MODEL_FILE.read_text().replace('group    = "TE_B_enable_negative"', 'group    = "TE_B_other"')
    path.write_text(text)
    with pytest.raises(derate.DerateError, match="holds tt but no step response of mv_ebufn TE_B_enable_negative"):
        derate.step_loads(cells.chosen(None), "tt", path)


def test_step_loads_without_a_model_fail(tmp_path):
    with pytest.raises(derate.DerateError, match="no model file"):
        derate.step_loads(cells.chosen(None), "tt", tmp_path / "none.toml")


# --- Der -------------------------------------------------------------------------------------

def test_der_is_one_at_the_base(model):
    for entry in model[:20]:
        assert float(derate.der(entry.values, 1.80, 25)) == pytest.approx(1.0, abs=1e-12)
        assert float(derate.separable(entry.values, 1.80, 25)) == pytest.approx(1.0, abs=1e-12)


def _der_by_hand(values, vdd, celsius):
    alpha, vt, delta, theta_k, m, g = values
    def drive(volts, kelvin):
        threshold = vt - delta * (kelvin - 298.15)
        width = m * 8.617333262e-5 * kelvin * (kelvin / 298.15) ** g
        overdrive = width * math.log(1 + math.exp((volts - threshold) / width))
        return volts / ((298.15 / kelvin) ** theta_k * overdrive ** alpha)
    return drive(vdd, celsius + 273.15) / drive(1.80, 298.15)


# mv_inv_wp1 fall at 0.5 fF as reports/derate_steps.md prints it: alpha, Vt (V), delta (V/K), theta_k, m, g
REPORTED = (1.1215, 0.8137, 0.4280e-3, 0.7759, 2.49192, -0.384963)
DER_LOW  = 2.2623    # Der at 1.10 V and -40 C from REPORTED, worked through _der_by_hand


def test_der_by_hand_at_the_lowest_supply_and_coldest_temperature(model):
    """The model's own Der of mv_inv_wp1 fall at 0.5 fF, at 1.10 V and -40 C, against the reported parameters."""
    assert _der_by_hand(REPORTED, 1.10, -40) == pytest.approx(DER_LOW, abs=1e-4)
    entry = _entry(model)
    assert entry.coupled(1.10, -40) / entry.base == pytest.approx(DER_LOW, rel=1e-4)
    assert float(derate.der(entry.values, 1.10, -40)) == pytest.approx(_der_by_hand(entry.values, 1.10, -40), rel=1e-12)
    split = _der_by_hand(entry.values, 1.10, 25) * _der_by_hand(entry.values, 1.80, -40)
    assert float(derate.separable(entry.values, 1.10, -40)) == pytest.approx(split, rel=1e-12)


def test_coupled_and_separable_against_a_second_simulation(model, lowest):
    """The coupled Der of mv_nor4 D rise at 0.5 fF meets the bound at tt_n40C_1v10; the separable one does not."""
    entry = _entry(model, "mv_nor4/D_negative/rise")
    direct = lowest[entry.cell, entry.group, entry.edge, entry.load]
    coupled = entry.base * _der_by_hand(entry.values, 1.10, -40)
    split = entry.base * _der_by_hand(entry.values, 1.10, 25) * _der_by_hand(entry.values, 1.80, -40)
    assert grid.excess(direct, coupled) <= 1.0
    assert grid.excess(direct, split) > 1.0
    assert direct > 2 * entry.base


def test_der_falls_with_supply_and_follows_the_sign_of_its_temperature_terms():
    values = (1.3, 0.7, 1e-3, 1.5, 2.5, 0.0)
    assert derate.der(values, 1.10, 25) > derate.der(values, 1.40, 25) > 1.0
    assert derate.der(values, 1.80, 125) > 1.0 > derate.der(values, 1.80, -40)


# --- Bound and worst picking -------------------------------------------------------------------

@pytest.mark.parametrize("model_ns, direct_ns, inside", [
    (0.105 - 1e-9, 0.100, True), (0.105 + 1e-9, 0.100, False),
    (0.095 + 1e-9, 0.100, True), (0.095 - 1e-9, 0.100, False),
    (0.012 - 1e-9, 0.010, True), (0.012 + 1e-9, 0.010, False),
])
def test_bound_just_inside_and_just_past(model_ns, direct_ns, inside):
    assert (grid.excess(direct_ns, model_ns) <= 1.0) is inside


def _two(first_error, second_error):
    """Two entries of one edge, inside the domain, whose model is off by the given shares of their direct value."""
    entries = [derate.Entry("tt", "mv_inv_wp1", "A_negative", "fall", load, 0.1, (1.3, 0.7, 1e-3, 1.5, 2.5, 0.0), 0, 0)
               for load in (0.001, 0.002)]
    corner = corners.parse("tt_125C_1v60")
    direct = {(entry.cell, entry.group, entry.edge, entry.load): entry.coupled(corner.vdd, corner.temp) / (1 + error)
              for entry, error in zip(entries, (first_error, second_error))}
    return entries, corner, direct


@pytest.mark.parametrize("first, second, load", [(0.03, 0.06, "2 fF"), (0.06, 0.03, "1 fF")])
def test_worst_entry_in_both_orders(first, second, load):
    entries, corner, direct = _two(first, second)
    found = derate.compare(entries, {"mv_inv_wp1/A_negative/fall"}, corner, direct)
    assert found.coupled == pytest.approx(max(first, second) / 0.05, rel=1e-9)
    assert found.coupled_at.endswith(load)


def test_edges_outside_the_domain_are_kept_apart():
    entries, corner, direct = _two(0.03, 0.2)
    moved = [entries[0], dataclasses.replace(entries[1], group="B_negative")]
    direct = {(entry.cell, entry.group, entry.edge, entry.load): value
              for entry, value in zip(moved, direct.values())}
    found = derate.compare(moved, {"mv_inv_wp1/A_negative/fall"}, corner, direct)
    assert found.coupled == pytest.approx(0.6, rel=1e-9)
    assert found.outside["mv_inv_wp1/B_negative/fall"][0] == pytest.approx(4.0, rel=1e-9)


def test_missing_direct_step_response_fails():
    entries, corner, direct = _two(0.01, 0.01)
    direct.pop(next(iter(direct)))
    with pytest.raises(derate.DerateError, match="no direct step response"):
        derate.compare(entries, {"mv_inv_wp1/A_negative/fall"}, corner, direct)


def test_model_without_an_entry_that_was_simulated_fails():
    entries, corner, direct = _two(0.01, 0.01)
    with pytest.raises(derate.DerateError, match="holds no entry for 1 step responses"):
        derate.compare(entries[:1], {"mv_inv_wp1/A_negative/fall"}, corner, direct)


def test_nothing_inside_the_domain_fails():
    entries, corner, direct = _two(0.01, 0.01)
    with pytest.raises(derate.DerateError, match="no cell edge of the domain"):
        derate.compare(entries, set(), corner, direct)


# --- Calibration -----------------------------------------------------------------------------

def _synthetic(values, base=0.05):
    return {point: base * float(derate.der(values, point.vdd, point.temp)) for point in derate.training("tt")}


def test_calibration_recovers_a_der_it_can_express(kit):
    start = derate.law_values(law.read_parameters()["tt", law.NFET][1])
    truth = (start[0] * 1.1, start[1] - 0.03, start[2] * 1.3, start[3] * 0.8, *start[4:])
    values, worst = derate.calibrate(_synthetic(truth), 0.05, start)
    assert worst < 1e-3
    corner = corners.parse("tt_125C_1v60")
    assert float(derate.der(values, corner.vdd, corner.temp)) == pytest.approx(
        float(derate.der(truth, corner.vdd, corner.temp)), rel=1e-4)


def _found(values):
    times = _synthetic(values)
    return {point: {("mv_inv_wp1", "A_negative", "fall", 0.0005): time} for point, time in times.items()}


def test_missing_training_point_fails(kit):
    laws = {device: law.read_parameters()["tt", device][1] for device in law.DEVICES}
    found = _found(derate.law_values(laws[law.NFET]))
    found.pop(corners.parse("tt_n40C_1v05"))
    with pytest.raises(derate.DerateError, match="lacks tt_n40C_1v05"):
        derate.calibrate_section(kit, "tt", found, laws)


def test_missing_step_response_at_one_training_point_fails(kit):
    laws = {device: law.read_parameters()["tt", device][1] for device in law.DEVICES}
    found = _found(derate.law_values(laws[law.NFET]))
    found[corners.parse("tt_085C_1v30")] = {}
    with pytest.raises(derate.DerateError, match="tt_085C_1v30 lacks 1 step responses"):
        derate.calibrate_section(kit, "tt", found, laws)


@pytest.mark.parametrize("value", [float("nan"), -0.01, 0.0])
def test_garbled_step_response_fails(kit, value):
    laws = {device: law.read_parameters()["tt", device][1] for device in law.DEVICES}
    found = _found(derate.law_values(laws[law.NFET]))
    found[corners.parse("tt_085C_1v30")] = {key: value for key in found[corners.parse("tt_085C_1v30")]}
    with pytest.raises(derate.DerateError, match="tt_085C_1v30"):
        derate.calibrate_section(kit, "tt", found, laws)


def test_garbled_step_deck_output_fails(kit):
    cell = cells.cell("mv_inv_wp1")
    planned = derate.step_decks(kit, [cell], corners.parse("tt_025C_1v80"), {(cell.name, "A_negative"): [0.0005]})
    _, _, block, deck = planned[0]
    lines = []
    for number in range(1, len(block) + 1):
        lines += [f"mivolt point {number}", "delay = 1.2e-11", "transition = 2e-11", "supply = 1.8", "temperature = 25",
                  f"mivolt done {number}"]
    lines[1] = "delay = 1.2e-1x"
    with pytest.raises(spice.SpiceError, match="is not a number"):
        spice.read(deck, "\n".join(lines))


def test_interior_points_left_out_in_turn():
    left = derate.interior(derate.training("tt"))
    assert ("vdd", 1.80) not in left and ("vdd", 1.05) not in left
    assert {("vdd", 1.70), ("vdd", 1.50), ("vdd", 1.30), ("vdd", 1.15), ("vdd", 1.10), ("temp", 0), ("temp", 85)} == set(left)


# --- Domain --------------------------------------------------------------------------------------

def _entries(training, left):
    return [derate.Entry("tt", "mv_nand4", "A_negative", "rise", load, 0.1, (1.3, 0.7, 1e-3, 1.5, 2.5, 0.0), fit, kept)
            for load, fit, kept in ((0.001, 0.2, 0.3), (0.002, training, left))]


@pytest.mark.parametrize("training, left, inside", [
    (1.0, 1.0, True), (1.0 + 1e-9, 0.5, False), (0.5, 1.0 + 1e-9, False)])
def test_domain_edge_just_inside_and_just_past(kit, training, left, inside):
    laws = {device: law.read_parameters()["tt", device][1] for device in law.DEVICES}
    found = derate.domain(kit, "tt", _entries(training, left), laws)
    assert ("mv_nand4/A_negative/rise" in found.inside) is inside
    assert len(found.inside) + len(found.outside) == 1


def test_domain_leaves_out_a_corner_past_the_training_ratio(kit, monkeypatch):
    """Training that stops at 1.15 V, with the 1.10 V, 25 C corner, leaves tt_n40C_1v10 out by Vt/Vdd alone."""
    monkeypatch.setattr(derate, "TRAINING_SUPPLIES", (1.80, 1.70, 1.50, 1.30, 1.15))
    monkeypatch.setattr(derate, "LOWEST_TRAINING", 1.15)
    laws = {device: law.read_parameters()["tt", device][1] for device in law.DEVICES}
    found = derate.domain(kit, "tt", _entries(0.2, 0.2), laws)
    left = dict(found.outside_corners)
    assert set(left) == {"tt_n40C_1v10"}
    assert "Vt/Vdd of pfet_01v8" in left["tt_n40C_1v10"] and "supply" not in left["tt_n40C_1v10"]
    assert {"tt_125C_1v10", "tt_125C_1v60"} <= set(found.corners)


def test_domain_leaves_out_a_corner_past_the_training_supplies(kit, monkeypatch):
    monkeypatch.setattr(derate, "unseen", lambda kit, process: [Corner("tt", 1.00, 25), Corner("tt", 1.40, 150)])
    laws = {device: law.read_parameters()["tt", device][1] for device in law.DEVICES}
    left = dict(derate.domain(kit, "tt", _entries(0.2, 0.2), laws).outside_corners)
    assert "supply lies outside 1.05 V to 1.80 V" in left["tt_025C_1v00"]
    assert "temperature lies outside -40 C to 125 C" in left["tt_150C_1v40"]


def test_domain_and_bound_are_those_fixed_before_phase_two(domains):
    """The tt domain and its rule were committed before the unseen corners were simulated with the current step
    decks, and neither may change since. A new domain needs new unseen corners, not this hash."""
    assert (derate.DOMAIN_TRAINING, derate.DOMAIN_LEFT_OUT, grid.BOUND_SHARE, grid.BOUND_NS) == (1.0, 1.0, 0.05, 0.002)
    digest = hashlib.sha256(repr(domains["tt"]).encode()).hexdigest()
    assert digest == "aba6e94bcde0f10d52295907d9912245ca82c55571ff5434a1373a5b3d6e6c36"


def test_committed_domain_holds_both_ci_corners(domains):
    assert {"tt_125C_1v60", "tt_n40C_1v10"} <= set(domains["tt"].corners)


def test_committed_domain_follows_its_rule(model, domains):
    edges = {}
    for entry in model:
        fit, kept = edges.get(entry.edge_name, (0.0, 0.0))
        edges[entry.edge_name] = (max(fit, entry.training), max(kept, entry.left_out))
    for name, (fit, kept) in edges.items():
        assert (name in domains["tt"].inside) is (fit <= derate.DOMAIN_TRAINING and kept <= derate.DOMAIN_LEFT_OUT)


def test_model_round_trip(tmp_path, model):
    path = tmp_path / "model.toml"
    path.write_text(derate.model_text(model))
    again = derate.read_model(path)
    for first, second in zip(model, again, strict=True):
        assert first.edge_name == second.edge_name and first.load == second.load
        assert first.values == pytest.approx(second.values, rel=1e-9)


def test_domain_round_trip(tmp_path, domains):
    path = tmp_path / "domain.toml"
    path.write_text(derate.domain_text(domains.values()))
    assert derate.read_domain(path) == domains


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("base     = [", "base     = [0.1, ", 1), "unequal length"),
    (lambda text: text.replace("alpha    = [", "alpha    = [nan, ", 1), "unequal length|not finite"),
    (lambda text: text.replace('edge     = "fall"', 'edge     = "up"', 1), "names no edge"),
    (lambda text: text.replace("theta_k  =", "theta    =", 1), "lacks a name"),
    (lambda text: text + "\n[[edge\n", "cannot be read"),
    (lambda text: "", "holds no cell edge"),
])
def test_garbled_model_fails(tmp_path, edit, message):
    path = tmp_path / "model.toml"
    path.write_text(edit(derate.MODEL_FILE.read_text()))
    with pytest.raises(derate.DerateError, match=message):
        derate.read_model(path)


def test_missing_model_fails(tmp_path):
    with pytest.raises(derate.DerateError, match="no model file"):
        derate.read_model(tmp_path / "none.toml")


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace('"tt_n40C_1v05", ', "", 1), "other training points"),
    (lambda text: text.replace('free            = ["alpha", ', 'free            = [', 1), "other training points"),
    (lambda text: text.replace("corners         =", "corner          =", 1), "lacks a key"),
    (lambda text: text.replace("[tt]", "[xx]", 1), "no process section"),
    (lambda text: text.replace('"tt_125C_1v60"', '"tt_125C_1v6"', 1), "not a corner name"),
])
def test_garbled_domain_fails(tmp_path, edit, message):
    path = tmp_path / "domain.toml"
    path.write_text(edit(derate.DOMAIN_FILE.read_text()))
    with pytest.raises((derate.DerateError, corners.CornerError), match=message):
        derate.read_domain(path)


# --- Configurations and the pending list -------------------------------------------------------------

def test_committed_parts_are_what_configure_writes(kit):
    for name in ("cells_ci", "cells"):
        assert (ROOT / "signoff" / f"{name}.derate.toml").read_text() == configure.render_derate(name, kit)


def test_ci_part_needs_both_unseen_ci_corners(kit, domains):
    narrowed = {"tt": dataclasses.replace(domains["tt"], corners=("tt_125C_1v60",),
                                           outside_corners=(("tt_n40C_1v10", "left out in a unit case"),))}
    with pytest.raises(configure.ConfigureError, match="tt_n40C_1v10"):
        configure.render_derate("cells_ci", kit, narrowed)
    text = configure.render_derate("cells", kit, narrowed)
    assert '"tt_n40C_1v10"' not in text and "tt_n40C_1v10 lies outside the domain" in text


def test_every_outside_edge_and_corner_must_be_listed(domains):
    listed = report.pending_rows(report.PENDING.read_text())
    rows = [(key, reason) for key, reason in listed if key.startswith("mivolt:derate:")]
    assert len(rows) == len(domains["tt"].outside)
    narrowed = dataclasses.replace(domains["tt"], outside_corners=(("tt_n40C_1v10", "unit case"),))
    assert report.unlisted_derate(rows, {"tt": narrowed}) == ["mivolt:derate:tt_n40C_1v10"]
    assert report.unlisted_derate(rows[1:], domains) == [rows[0][0]]
    assert report.unlisted_derate(listed, domains) == []


def test_outside_edge_listed_without_its_figures_fails(domains):
    rows = [(f"mivolt:derate:{name}/tt", "outside the domain") for name, _, _ in domains["tt"].outside]
    assert report.unlisted_derate(rows, domains) == [key for key, _ in rows]


def test_step_excess_on_the_pending_list_is_a_gate():
    rows = [("cells_ci:spec:step_excess", "reason"), ("mivolt:derate:mv_mux2i/S_positive/fall/tt", "reason")]
    assert report.gate_rows(rows) == [("cells_ci:spec:step_excess", "unseen points")]


def test_pending_rows_name_the_model_error_at_each_unseen_corner(domains):
    comparison = derate.Comparison("tt_n40C_1v10", 0.5, "", 2.0, "", {"mv_mux2i/S_positive/fall": (1.25, 0.0005)}, 2)
    rows = derate.pending_rows(domains, {"tt": [comparison]})
    row = next(row for row in rows if row.startswith("mivolt:derate:mv_mux2i/S_positive/fall/tt"))
    assert "tt_n40C_1v10 1.25" in row


# --- Bench -----------------------------------------------------------------------------------------

def test_bench_outside_the_domain_fails(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_025C_1v80")
    assert derate.bench_derate(_arguments()) == 1
    assert "no unseen corner inside" in capsys.readouterr().err


def test_bench_without_a_corner_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert derate.bench_derate(_arguments()) == 1
    assert "SIGNOFF_CORNER" in capsys.readouterr().err


def test_bench_without_ngspice_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_125C_1v60")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert derate.bench_derate(_arguments()) == 1
    assert "error:" in capsys.readouterr().err


def _arguments():
    return argparse.Namespace(corner=None, model=derate.MODEL_FILE, domain=derate.DOMAIN_FILE)


def test_gate_at_the_lowest_corner(model, domains, lowest):
    found = derate.compare(model, set(domains["tt"].inside), corners.parse(LOW), lowest)
    assert found.coupled <= 1.0
    assert found.points == len(model)


# --- Planted fault ------------------------------------------------------------------------------------

def _patched(tmp_path, patch):
    """mivolt/derate.py with a fault patch applied to a copy, loaded beside the real module."""
    copy = tmp_path / "copy"
    (copy / "mivolt").mkdir(parents=True)
    shutil.copy(ROOT / "mivolt" / "derate.py", copy / "mivolt" / "derate.py")
    done = subprocess.run(["patch", "-p1", "-i", str(FAULTS / patch)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    specification = importlib.util.spec_from_file_location("mivolt._derate_fault", copy / "mivolt" / "derate.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def test_separable_fault_fails_the_gate_at_the_lowest_corner(tmp_path, domains, lowest):
    """The separable factors at 1.10 V. At tt_n40C_1v10 their worst error was 9.78 of the bound (mv_nor4 D rise at
    0.5 fF, python -m mivolt derate steps --phase 2), so the fault passes the gate by a margin of more than eight
    bounds; the test asks for five. Without the patch the same entries meet it, and at tt_125C_1v60 the patch
    changes nothing."""
    module = _patched(tmp_path, "derate_separable.patch")
    planted = module.read_model(derate.MODEL_FILE)
    clean = derate.read_model(derate.MODEL_FILE)
    inside = set(domains["tt"].inside)
    assert derate.compare(clean, inside, corners.parse(LOW), lowest).coupled <= 1.0
    assert module.compare(planted, inside, corners.parse(LOW), lowest).coupled > 1.0 + 5
    entry = _entry(planted)
    assert entry.coupled(1.60, 125) == _entry(clean).coupled(1.60, 125)
    assert abs(entry.coupled(1.10, -40) / entry.base / DER_LOW - 1) > 0.05


# --- Proof on the sf inverter ------------------------------------------------------------------------

def test_proof_on_the_sf_inverter_rise_over_load(kit, tmp_path):
    """Section 9's case: at sf_n40C_1v05, a training point, the device law's Der misses the inverter's rise step
    response by more than 12 % at every load, no single Der meets the bound at every load, and Der calibrated per
    load on the sf training points does."""
    cell = cells.cell("mv_inv_wp1")
    runner = spice.Runner(tmp_path, 2, progress=False)
    found = derate.simulate(kit, [cell], derate.training("sf"), runner, label="sf inverter")
    start = derate.law_values(law.read_parameters()["sf", law.PFET][1])
    base, cold = corners.base("sf"), corners.parse("sf_n40C_1v05")
    plain, calibrated = [], []
    for key in sorted(found[base]):
        if key[2] != "rise":
            continue
        times = {point: found[point][key] for point in found}
        values, worst = derate.calibrate(times, times[base], start)
        plain.append(abs(times[base] * float(derate.der(start, cold.vdd, cold.temp)) / times[cold] - 1))
        calibrated.append(grid.excess(times[cold], times[base] * float(derate.der(values, cold.vdd, cold.temp))))
    assert len(calibrated) == len(derate.step_loads([cell], "sf")[cell.name, cell.groups[0].key])
    assert min(plain) > 0.12
    assert max(calibrated) <= 1.0

    # one Der for every load, the best there is, still misses: the spread over load needs a Der a load
    ratios = [found[cold][key] / found[base][key] for key in sorted(found[base]) if key[2] == "rise"]
    assert (max(ratios) - min(ratios)) / (max(ratios) + min(ratios)) > 0.05
