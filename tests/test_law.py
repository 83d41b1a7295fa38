# ----------------------------------------------------------------------------
# test_law.py
# Device law: sweeps, fit, crossings, bench and faults
# ----------------------------------------------------------------------------

import argparse
import dataclasses
import importlib.util
import math
import shutil
import subprocess

import numpy as np
import pytest

from mivolt import configure, corners, law, spice
from mivolt.cells import ROOT
from mivolt.kit import Kit

FAULTS = ROOT / "tests" / "faults"


@pytest.fixture(scope="module")
def kit():
    return Kit()


@pytest.fixture(scope="module")
def written():
    return law.read_parameters()


@pytest.fixture(scope="module")
def playback(kit, tmp_path_factory):
    """The tt bench's own sweeps, simulated once: {device: [(sweep, volts, amps)]}."""
    runner = spice.Runner(tmp_path_factory.mktemp("playback"), 2, progress=False)
    plans, decks = {}, {}
    for device in law.DEVICES:
        plans[device] = law.playback_plan(law.read_parameters()["tt", device][0])
        decks[device] = law.sweep_deck(device, "tt", plans[device], law.kit_header(kit, "tt"), f"playback.{device}")
    results, failed = runner.run(list(decks.values()))
    assert not failed
    return {device: law.split(plans[device], results[decks[device].name], decks[device].name) for device in law.DEVICES}


def _laws(module, section="tt"):
    found = module.read_parameters(law.PARAMETERS_FILE)
    return {device: found[section, device][1] for device in law.DEVICES}


# --- Worked example -----------------------------------------------------------------

def test_worked_example_of_the_paper():
    assert law.closed_form(1.5, 2e-3, 1.0, 298.0) == pytest.approx(0.894, abs=1e-12)
    assert abs(law.worked_example_mv()) < 1e-9


def test_closed_form_uses_theta_nom_by_default():
    assert law.closed_form(1.5, 2e-3, 1.0) == pytest.approx(1.5 * 2e-3 * 298.15, rel=1e-12)


# --- Law against a hand calculation ---------------------------------------------------

def test_fitted_current_by_hand(written):
    """tt nfet_01v8 at 1.20 V and 125 C, worked out term by term from the written parameters."""
    _, fitted = written["tt", "nfet_01v8"]
    theta = 125 + 273.15
    threshold = fitted.vt - fitted.delta * (theta - 298.15)
    slope = fitted.m * 8.617333262e-5 * theta * (theta / 298.15) ** fitted.g
    overdrive = slope * math.log(1 + math.exp((1.20 - threshold) / slope))
    amps = fitted.k * (298.15 / theta) ** fitted.theta_k * 1.0 * overdrive ** fitted.alpha
    assert float(fitted.current(1.20, 125)) == pytest.approx(amps, rel=1e-9)
    assert 50e-6 < amps < 1e-3


def test_strong_inversion_is_the_plain_law():
    plain = law.Law(alpha=1.3, k=4e-4, vt=0.7, delta=1e-3, theta_k=1.5, m=1.0, g=0.0)
    assert float(plain.current(1.7, 25)) == pytest.approx(4e-4 * 1.0 ** 1.3, rel=1e-9)


def test_crossover_of_a_law(written):
    _, fitted = written["tt", "nfet_01v8"]
    assert fitted.crossover() == pytest.approx(fitted.vt + fitted.alpha * fitted.delta * 298.15 / fitted.theta_k)


# --- Sweep plans ----------------------------------------------------------------------

def test_band_runs_from_one_to_three_thresholds():
    sweep = law.band(0.6941)
    volts = sweep.volts()
    assert volts[0] == pytest.approx(0.694) and volts[1] - volts[0] == pytest.approx(0.01)
    assert volts[-1] <= 3 * 0.694 + 1e-9 < volts[-1] + 0.01


@pytest.mark.parametrize("threshold", [0.0, -0.7, 1.9])
def test_band_without_a_threshold_refused(threshold):
    with pytest.raises(law.LawError, match="band"):
        law.band(threshold)


def test_held_out_points():
    assert law.held_out(0, 0) and law.held_out(75, 1)
    assert [index for index in range(12) if law.held_out(25, index)] == [3, 7, 11]


def test_playback_simulates_exactly_the_held_out_points():
    threshold = 0.7662632
    whole = law.band(threshold).volts()
    expected = sorted((temperature, round(value, 6)) for temperature in law.TEMPERATURES
                      for index, value in enumerate(whole) if law.held_out(temperature, index))
    plan = [sweep for sweep in law.playback_plan(threshold) if sweep.kind == "band"]
    found = sorted((sweep.temperature, round(value, 6)) for sweep in plan for value in sweep.volts())
    assert found == expected
    unseen = [sweep for sweep in law.playback_plan(threshold) if sweep.kind == "unseen"]
    assert unseen == law.unseen_sweeps(threshold)


def test_fit_plan_searches_the_pfet_past_the_band():
    nfet, pfet = law.fit_plan(law.NFET, 0.694), law.fit_plan(law.PFET, 0.766)
    assert nfet[-1].volts()[-1] == pytest.approx(law.CROSS_END)
    assert pfet[-1].volts()[-1] == pytest.approx(law.REACH_END)
    assert [sweep.temperature for sweep in nfet[-2:]] == [law.COLD, law.HOT]
    assert [sweep.kind for sweep in nfet[-2:]] == ["crossing", "crossing"]


def test_unseen_points_are_off_every_fitted_point():
    """Midpoints of the band's grid at temperatures that the band never sweeps."""
    plan = law.fit_plan(law.NFET, 0.694)
    band = [sweep for sweep in plan if sweep.kind == "band"]
    unseen = [sweep for sweep in plan if sweep.kind == "unseen"]
    assert [sweep.temperature for sweep in band] == list(law.TEMPERATURES)
    assert [sweep.temperature for sweep in unseen] == list(law.UNSEEN_TEMPERATURES)
    assert not set(law.UNSEEN_TEMPERATURES) & set(law.TEMPERATURES)
    grid = band[0].volts()
    assert unseen[0].volts() == pytest.approx((grid[:-1] + grid[1:]) / 2)


# --- Decks and their reading ----------------------------------------------------------------

def test_unknown_device_refused(kit):
    with pytest.raises(law.LawError, match="nokit"):
        law.sweep_deck("nokit", "tt", law.playback_plan(0.7), law.kit_header(kit, "tt"), "bad")


def test_unknown_section_refused(kit):
    with pytest.raises(law.LawError, match="'tx'"):
        law.sweep_deck(law.NFET, "tx", law.playback_plan(0.7), ["* none"], "bad")


def _small_deck(kit):
    plan = [law.Sweep(25, 0.8, 0.01, 3)]
    return plan, law.sweep_deck(law.PFET, "tt", plan, law.kit_header(kit, "tt"), "small")


def _output(rows):
    lines = []
    for number, (current, supply, temperature) in enumerate(rows, 1):
        lines += [f"mivolt point {number}", f"current = {current}", f"supply = {supply}",
                  f"temperature = {temperature}", f"mivolt done {number}"]
    return "\n".join(lines) + "\n"


def test_sweep_is_read_point_by_point(kit):
    plan, deck = _small_deck(kit)
    rows = spice.read(deck, _output([(1e-5, 0.80, 25), (2e-5, 0.81, 25), (3e-5, 0.82, 25)]))
    (sweep, volts, amps), = law.split(plan, rows, deck.name)
    assert list(amps) == [1e-5, 2e-5, 3e-5] and volts == pytest.approx([0.80, 0.81, 0.82])


def test_sweep_with_a_missing_point_fails(kit):
    _, deck = _small_deck(kit)
    with pytest.raises(spice.SpiceError, match="point 3"):
        spice.read(deck, _output([(1e-5, 0.80, 25), (2e-5, 0.81, 25)]))


def test_sweep_with_a_garbled_current_fails(kit):
    _, deck = _small_deck(kit)
    text = _output([(1e-5, 0.80, 25), (2e-5, 0.81, 25), (3e-5, 0.82, 25)]).replace("2e-05", "2e-0x5")
    with pytest.raises(spice.SpiceError, match="not a number"):
        spice.read(deck, text)


def test_sweep_at_the_wrong_gate_voltage_fails(kit):
    _, deck = _small_deck(kit)
    with pytest.raises(spice.SpiceError, match="point 2"):
        spice.read(deck, _output([(1e-5, 0.80, 25), (2e-5, 0.82, 25), (3e-5, 0.82, 25)]))


def test_sweep_at_the_wrong_temperature_fails(kit):
    _, deck = _small_deck(kit)
    with pytest.raises(spice.SpiceError, match="-40"):
        spice.read(deck, _output([(1e-5, 0.80, 25), (2e-5, 0.81, -40), (3e-5, 0.82, 25)]))


def test_split_refuses_a_short_result_and_a_current_of_zero():
    plan = [law.Sweep(25, 0.8, 0.01, 2)]
    with pytest.raises(law.LawError, match="1 results for 2"):
        law.split(plan, [{"current": 1e-5}], "deck")
    with pytest.raises(law.LawError, match="zero or less"):
        law.split(plan, [{"current": 1e-5}, {"current": 0.0}], "deck")


def test_one_new_point_against_the_written_law(kit, tmp_path):
    """A point off the band's grid (1.205 V, 25 C) simulated on its own lies within the held-out bound of the law."""
    plan = [law.Sweep(25, 1.205, 0.01, 1)]
    deck = law.sweep_deck(law.NFET, "tt", plan, law.kit_header(kit, "tt"), "one")
    results, failed = spice.Runner(tmp_path, 1, progress=False).run([deck])
    assert not failed
    found = results["one"][0]["current"]
    assert found == pytest.approx(law.read_parameters()["tt", law.NFET][1].current(1.205, 25), rel=0.05)


# --- Worst points ------------------------------------------------------------------

@pytest.mark.parametrize("errors, expected", [([0.01, -0.03, 0.02], (0.03, 2.0, 0.0)),
                                              ([0.02, -0.03, 0.01], (0.03, 2.0, 0.0)),
                                              ([0.03, -0.01], (0.03, 1.0, -40.0)),
                                              ([-0.01, 0.03], (0.03, 2.0, 0.0))])
def test_worst_point_in_both_orders(errors, expected):
    volts = np.array([1.0, 2.0, 3.0])[:len(errors)]
    celsius = np.array([-40.0, 0.0, 125.0])[:len(errors)]
    assert law.worst(errors, volts, celsius) == pytest.approx(expected)


@pytest.mark.parametrize("errors", [[], [0.01, float("nan")]])
def test_worst_of_nothing_fails(errors):
    with pytest.raises(law.LawError):
        law.worst(errors, np.ones(len(errors)), np.ones(len(errors)))


# --- Crossings ---------------------------------------------------------------------

def test_crossing_placed_linearly_in_its_bracket():
    volts = np.array([0.0, 1.0, 1.001, 1.002])
    cold = np.array([0.0, 1.0, 3.0, 5.0])
    hot = np.array([0.0, 2.0, 2.0, 2.0])
    assert law.crossings(volts, cold, hot) == pytest.approx([1.0005])


def test_crossing_in_the_last_interval():
    volts = np.array([0.001, 0.002, 0.003])
    assert law.crossings(volts, [1.0, 1.0, 4.0], [2.0, 2.0, 2.0]) == pytest.approx([0.002 + 0.001 / 3])


def test_crossing_on_a_grid_point_counts_once():
    volts = np.array([0.001, 0.002, 0.003])
    assert law.crossings(volts, [1.0, 2.0, 3.0], [2.0, 2.0, 2.0]) == pytest.approx([0.002])


def test_zero_volts_carries_no_crossing():
    volts = np.array([0.0, 0.001, 0.002])
    assert law.crossings(volts, [1e-15, 1.0, 1.0], [-1e-15, 2.0, 2.0]) == []


@pytest.mark.parametrize("found, reference, figure, counts", [
    ([], [1.05], law.PAST_BOUND, (0, 1)),
    ([0.62, 1.04], [1.05], law.PAST_BOUND, (2, 1)),
    ([1.04], [], law.PAST_BOUND, (1, 0)),
    ([1.04], [1.05], 10.0, (1, 1)),
    ([1.06], [1.05], 10.0, (1, 1)),
])
def test_crossing_error_prints_past_the_bound_unless_each_side_has_one(found, reference, figure, counts):
    value = law.crossing_error_mv(found, reference)
    assert value == pytest.approx(figure) and (len(found), len(reference)) == counts
    assert value > law.CROSSING_BOUND_MV or counts == (1, 1)


def test_ratio_error_by_hand():
    plain = law.Law(alpha=1.0, k=1e-4, vt=0.0, delta=0.0, theta_k=1.0, m=0.001, g=0.0)
    mine = (273.15 + 125) / (273.15 - 40)
    assert law.ratio_error_pct(plain, mine * 1.05, 1.0) == pytest.approx(100 * (1 - 1 / 1.05))
    with pytest.raises(law.LawError):
        law.ratio_error_pct(plain, 0.0, 1.0)


# --- Slope exponent ---------------------------------------------------------------------

@pytest.mark.parametrize("exponent", [-0.35, 0.45])
def test_slope_exponent_of_an_exact_law(exponent):
    celsius = np.array([-40.0, -15.0, 25.0, 50.0, 100.0, 125.0])
    theta = celsius + 273.15
    slopes = 2.5 * 8.617333262e-5 * theta * (theta / 298.15) ** exponent
    assert law.slope_exponent(celsius, slopes) == pytest.approx(exponent, abs=1e-9)


@pytest.mark.parametrize("celsius, slopes", [([25.0], [0.06]), ([25.0, 25.0], [0.06, 0.07]), ([-40.0, 25.0], [0.06, 0.0])])
def test_slope_exponent_without_two_temperatures_fails(celsius, slopes):
    with pytest.raises(law.LawError):
        law.slope_exponent(celsius, slopes)


def test_fit_recovers_a_law_that_it_can_express():
    made = law.Law(alpha=1.3, k=4.5e-4, vt=0.78, delta=0.4e-3, theta_k=0.56, m=2.5, g=-0.37)
    sweep = law.band(0.694)
    volts = np.concatenate([sweep.volts()] * len(law.TEMPERATURES))
    celsius = np.repeat(np.array(law.TEMPERATURES, float), sweep.count)
    held = np.array([law.held_out(temperature, index) for temperature in law.TEMPERATURES for index in range(sweep.count)])
    points = law.Points(volts, celsius, made.current(volts, celsius), held)
    fitted = law.fit(points, 0.694)
    errors = law.relative_errors(fitted, volts, celsius, points.amps)
    assert np.max(np.abs(errors)) < 1e-3
    assert fitted.g == pytest.approx(made.g, abs=0.02)
    assert fitted.crossover() == pytest.approx(made.crossover(), abs=2e-3)


@pytest.mark.parametrize("threshold", [0.694, 0.6975])
def test_fit_reads_no_held_out_point(threshold):
    """At 0.6975 V the band's last gate voltage is itself held out, which the start values must pass over."""
    made = law.Law(alpha=1.3, k=4.5e-4, vt=0.78, delta=0.4e-3, theta_k=0.56, m=2.5, g=-0.37)
    sweep = law.band(threshold)
    assert law.held_out(25, sweep.count - 1) is (threshold == 0.6975)
    volts = np.concatenate([sweep.volts()] * len(law.TEMPERATURES))
    celsius = np.repeat(np.array(law.TEMPERATURES, float), sweep.count)
    held = np.array([law.held_out(temperature, index) for temperature in law.TEMPERATURES for index in range(sweep.count)])
    amps = made.current(volts, celsius)
    changed = np.where(held, amps * 7.0, amps)
    first = law.fit(law.Points(volts, celsius, amps, held), threshold)
    second = law.fit(law.Points(volts, celsius, changed, held), threshold)
    assert first == second


# --- Bounds of a result --------------------------------------------------------------------

def _result(device=law.NFET, held=0.04, crossover_mv=5.0, crossing_mv=5.0, ratio=1.0, fitted=None, simulated=None,
            beyond=(), unseen=0.04):
    made = law.Law(alpha=1.3, k=4.5e-4, vt=0.78, delta=0.4e-3, theta_k=0.56, m=2.5, g=-0.37)
    reference = made.crossover() - crossover_mv / 1e3
    if simulated is None:
        simulated = (reference,) if device == law.NFET else ()
    if fitted is None:
        fitted = (reference + crossing_mv / 1e3,) if device == law.NFET else ()
    return law.Result("tt", device, 0.694, made, (held, 0.8, 0.0), (unseen, 0.805, 10.0), (0.03, 0.8, 25.0), 2.08,
                      tuple(simulated),
                      tuple(fitted), tuple(beyond), ratio if device == law.PFET else float("nan"))


@pytest.mark.parametrize("held, missed", [(0.0499, False), (0.0501, True)])
def test_held_out_bound(held, missed):
    assert bool(_result(held=held).misses()) is missed


@pytest.mark.parametrize("unseen, missed", [(0.0499, False), (0.0501, True)])
def test_unseen_bound(unseen, missed):
    assert bool(_result(unseen=unseen).misses()) is missed
    assert ("unseen worst 5.01 %" in " ".join(_result(unseen=unseen).misses())) is missed


@pytest.mark.parametrize("figure, missed", [(19.9, False), (20.1, True), (-20.1, True)])
def test_crossover_bound(figure, missed):
    result = _result(crossover_mv=figure)
    assert result.crossover_error == pytest.approx(abs(figure))
    assert bool(result.misses()) is missed


@pytest.mark.parametrize("figure, missed", [(19.9, False), (20.1, True), (-20.1, True)])
def test_law_crossing_bound(figure, missed):
    result = _result(crossing_mv=figure)
    assert result.law_crossing_error == pytest.approx(abs(figure))
    assert bool(result.misses()) is missed


def test_missing_law_crossing_misses_with_its_count():
    result = _result(fitted=())
    assert result.law_crossing_error == law.PAST_BOUND
    assert "0 law and 1 ngspice crossings" in " ".join(result.misses())


def test_two_ngspice_crossings_miss_both_rows_with_their_count():
    result = _result(simulated=(0.62, 1.05))
    reasons = result.misses()
    assert result.crossover_error == result.law_crossing_error == law.PAST_BOUND
    assert "closed-form crossover 1000.0 mV from ngspice's (bound 20 mV, 2 ngspice crossings)" in reasons
    assert "law's own crossing 1000.0 mV from ngspice's (bound 20 mV, 1 law and 2 ngspice crossings)" in reasons


@pytest.mark.parametrize("ratio, missed", [(4.99, False), (5.01, True)])
def test_pfet_ratio_bound(ratio, missed):
    assert bool(_result(device=law.PFET, ratio=ratio).misses()) is missed


def test_pfet_crossing_below_the_rated_supply_misses():
    assert "1 ngspice and 0 law crossings" in " ".join(_result(device=law.PFET, simulated=(1.2,)).misses())


def test_pfet_crossover_past_the_band_is_unmet():
    result = _result(device=law.PFET, beyond=(2.978,))
    assert result.unmet_crossover() == [("ngspice", 2.978)]
    assert not result.misses()
    steep = dataclasses.replace(result, law=dataclasses.replace(result.law, delta=2.5e-3), beyond=())
    assert steep.unmet_crossover() == [("closed form", pytest.approx(0.78 + 1.3 * 2.5e-3 * 298.15 / 0.56))]
    assert "ngspice none up to 3.50 V" in law.pending_rows([steep])[0]
    assert not _result(device=law.PFET).unmet_crossover()
    rows = law.pending_rows([result])
    assert len(rows) == 1 and rows[0].startswith("mivolt:law:pfet_01v8/tt/crossover ") and "ngspice 2.978 V" in rows[0]


def test_missed_fit_is_not_written_and_is_listed():
    kept, missed = _result(), dataclasses.replace(_result(), section="ff", heldout=(0.0512, 0.71, 0.0))
    text = law.parameters_text([kept, missed])
    assert 'section   = "tt"' in text and 'section   = "ff"' not in text
    assert law.pending_rows([kept, missed]) == [
        "mivolt:law:nfet_01v8/ff   the fit of nfet_01v8 in ff misses: held-out worst 5.12 % (bound 5 %) "
        "(python -m mivolt law); it is not written for the derating"]


# --- Parameters file ----------------------------------------------------------------------

def test_parameters_file_round_trip(tmp_path):
    result = _result()
    path = tmp_path / "law.toml"
    path.write_text(law.parameters_text([result]))
    assert law.read_parameters(path) == {("tt", law.NFET): (0.694, result.law)}


@pytest.mark.parametrize("text, message", [
    (None, "no parameters file"),
    ("[[law]\n", "cannot be read"),
    ('[[law]]\nsection = "tt"\ndevice = "nfet_01v8"\nthreshold = 0.7\n', "lacks one of"),
    ('[[law]]\nsection = "tt"\ndevice = "nokit"\n', "names no fitted device"),
])
def test_missing_or_garbled_parameters_fail(tmp_path, text, message):
    path = tmp_path / "law.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(law.LawError, match=message):
        law.read_parameters(path)


def test_doubled_entry_fails(tmp_path):
    path = tmp_path / "law.toml"
    path.write_text(law.parameters_text([_result(), _result()]))
    with pytest.raises(law.LawError, match="twice"):
        law.read_parameters(path)


# --- Committed files -----------------------------------------------------------------------

def test_committed_report_and_parameters_are_what_the_command_writes(tmp_path):
    top = argparse.ArgumentParser()
    law.add_parser(top.add_subparsers(dest="command", required=True))
    arguments = top.parse_args(["law", "-j", "2", "--build", str(ROOT / "build"), "--report", str(tmp_path / "law.md"),
                                "--parameters", str(tmp_path / "law.toml")])
    assert arguments.handler(arguments) == 0
    assert (tmp_path / "law.md").read_text() == law.REPORT.read_text()
    fresh, committed = law.read_parameters(tmp_path / "law.toml"), law.read_parameters()
    assert fresh.keys() == committed.keys()
    for where, (threshold, fitted) in committed.items():
        assert fresh[where][0] == pytest.approx(threshold, rel=1e-9)
        for name in law.LAW_FIELDS:
            assert getattr(fresh[where][1], name) == pytest.approx(getattr(fitted, name), rel=1e-6, abs=1e-12)


def test_every_written_fit_meets_its_bounds_in_the_report():
    text = law.REPORT.read_text()
    for section, device in law.read_parameters():
        assert f"| {device} | {section} | yes |" in text


# --- Bench ---------------------------------------------------------------------------

def test_bench_figures_pass_on_the_written_fits(written, playback):
    found = law.playback_figures(_laws(law), playback)
    assert found["heldout_error_pct"] <= law.HELD_BOUND_PCT
    assert found["unseen_error_pct"] <= law.HELD_BOUND_PCT
    assert found["unseen_error_pct"] == max(found["nfet_unseen_error_pct"], found["pfet_unseen_error_pct"])
    assert found["crossover_error_mv"] <= law.CROSSING_BOUND_MV
    assert found["law_crossing_error_mv"] <= law.CROSSING_BOUND_MV
    assert found["pfet_ratio_error_pct"] <= law.RATIO_BOUND_PCT
    assert found["worked_example_mv"] == 0
    assert found["nfet_crossings"] == 1 and found["pfet_crossings"] == 0


def test_bench_crossing_against_a_second_simulation(kit, tmp_path, playback):
    """ngspice's crossing from the 1 mV search, checked by two operating points at -40 C and 125 C beside it."""
    found = law.playback_figures(_laws(law), playback)["nfet_crossing_v"]
    low, high = round(found - 0.02, 3), round(found + 0.02, 3)
    plan = [law.Sweep(law.COLD, low, 0.04, 2), law.Sweep(law.HOT, low, 0.04, 2)]
    deck = law.sweep_deck(law.NFET, "tt", plan, law.kit_header(kit, "tt"), "beside")
    results, failed = spice.Runner(tmp_path, 1, progress=False).run([deck])
    assert not failed
    cold_low, cold_high, hot_low, hot_high = (row["current"] for row in results["beside"])
    assert hot_low > cold_low and cold_high > hot_high
    assert low < found < high


def test_bench_without_a_section_fit_fails(tmp_path, monkeypatch, capsys):
    path = tmp_path / "law.toml"
    path.write_text(law.parameters_text([_result()]))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_125C_1v40")
    top = argparse.ArgumentParser()
    law.add_bench_parser(top.add_subparsers(dest="bench", required=True))
    arguments = top.parse_args(["law", "--parameters", str(path)])
    assert arguments.handler(arguments) == 1
    assert "section ss" in capsys.readouterr().err


def test_bench_without_a_corner_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    top = argparse.ArgumentParser()
    law.add_bench_parser(top.add_subparsers(dest="bench", required=True))
    arguments = top.parse_args(["law"])
    assert arguments.handler(arguments) == 1
    assert "SIGNOFF_CORNER" in capsys.readouterr().err


def test_bench_without_ngspice_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    top = argparse.ArgumentParser()
    law.add_bench_parser(top.add_subparsers(dest="bench", required=True))
    arguments = top.parse_args(["law", "--corner", "tt_025C_1v80"])
    assert arguments.handler(arguments) == 1
    assert "ngspice" in capsys.readouterr().err


# --- Planted faults ------------------------------------------------------------------------

def _patched(tmp_path, patch):
    """mivolt/law.py with a fault patch applied to a copy, loaded beside the real module."""
    copy = tmp_path / "copy"
    (copy / "mivolt").mkdir(parents=True)
    shutil.copy(ROOT / "mivolt" / "law.py", copy / "mivolt" / "law.py")
    done = subprocess.run(["patch", "-p1", "-i", str(FAULTS / patch)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    specification = importlib.util.spec_from_file_location("mivolt._law_fault", copy / "mivolt" / "law.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def test_exchange_fault_fails_the_worked_example_and_the_crossover(tmp_path, playback):
    """alpha and theta_k exchanged. The worked example becomes 1 * 2e-3 * 298 / 1.5 - 0.894 V = -496.7 mV, 496 mV past
    its 0.5 mV bound. The tt nfet closed form moves by delta theta_nom (alpha / theta_k - theta_k / alpha), and lands
    212 mV from ngspice's crossing on the committed fit, 192 mV past its bound."""
    module = _patched(tmp_path, "law_crossover_exchange.patch")
    clean = law.playback_figures(_laws(law), playback)
    planted = module.playback_figures(_laws(module), playback)
    assert abs(clean["worked_example_mv"]) <= 0.5 and clean["crossover_error_mv"] <= 20
    assert planted["worked_example_mv"] == pytest.approx((2e-3 * 298 / 1.5 - 0.894) * 1e3, abs=1e-6)
    assert planted["worked_example_mv"] < -0.5 - 490
    fitted = _laws(law)[law.NFET]
    moved = abs(fitted.delta * law.NOMINAL * (fitted.alpha / fitted.theta_k - fitted.theta_k / fitted.alpha)) * 1e3
    assert moved > 150
    assert planted["crossover_error_mv"] > 20 + 150


def test_delta_sign_fault_fails_both_crossover_rows(tmp_path, playback):
    """delta flipped where the file is read. The tt nfet closed form moves by 2 alpha delta theta_nom / theta_k and
    lands 527 mV from ngspice's crossing, and the law's own crossing lands 436 mV from it, both over 400 mV past the
    bound on the committed fit. A crossing that vanishes instead prints 1000 mV with its count."""
    module = _patched(tmp_path, "law_delta_sign.patch")
    clean = law.playback_figures(_laws(law), playback)
    planted = module.playback_figures(_laws(module), playback)
    assert clean["crossover_error_mv"] <= 20 and clean["law_crossing_error_mv"] <= 20
    assert planted["crossover_error_mv"] > 20 + 400
    assert planted["law_crossing_error_mv"] > 20 + 400


def _synthetic(nfet_share, pfet_share):
    """Playback sweeps made from two laws, every band and unseen current off by the given share of the device."""
    laws = {law.NFET: law.Law(alpha=1.3, k=4.5e-4, vt=0.78, delta=0.4e-3, theta_k=0.56, m=2.5, g=-0.37),
            law.PFET: law.Law(alpha=1.5, k=1.6e-4, vt=0.75, delta=1.6e-3, theta_k=0.35, m=3.5, g=0.44)}
    swept = {}
    for device, share in ((law.NFET, nfet_share), (law.PFET, pfet_share)):
        entries = []
        for sweep in law.playback_plan(0.7):
            volts = sweep.volts()
            amps = laws[device].current(volts, sweep.temperature)
            entries.append((sweep, volts, amps if sweep.kind == "crossing" else amps / (1 + share)))
        swept[device] = entries
    return laws, swept


@pytest.mark.parametrize("nfet_share, pfet_share", [(0.03, 0.01), (0.01, 0.03)])
def test_bench_takes_the_worse_device_in_both_orders(nfet_share, pfet_share):
    laws, swept = _synthetic(nfet_share, pfet_share)
    found = law.playback_figures(laws, swept)
    for name in ("heldout_error_pct", "unseen_error_pct"):
        assert found[name] == pytest.approx(3.0)
    assert found["nfet_heldout_error_pct"] == pytest.approx(nfet_share * 100)
    assert found["pfet_unseen_error_pct"] == pytest.approx(pfet_share * 100)
    assert found["crossover_error_mv"] >= 0 and found["law_crossing_error_mv"] == pytest.approx(0, abs=1e-9)
    assert found["pfet_ratio_error_pct"] == pytest.approx(0, abs=1e-9)


def test_bench_needs_both_devices():
    laws, swept = _synthetic(0.01, 0.01)
    del swept[law.PFET]
    with pytest.raises(law.LawError, match="both|and"):
        law.playback_figures(laws, swept)


def test_sweep_point_at_zero_volts_is_read_to_a_nanovolt(kit):
    plan = [law.Sweep(law.COLD, 0.0, 0.001, 2, "crossing")]
    deck = law.sweep_deck(law.NFET, "tt", plan, law.kit_header(kit, "tt"), "zero")
    assert spice.read(deck, _output([(1e-15, 1e-12, -40), (1e-12, 0.001, -40)]))[0]["supply"] == 1e-12
    with pytest.raises(spice.SpiceError, match="point 1"):
        spice.read(deck, _output([(1e-15, 1e-6, -40), (1e-12, 0.001, -40)]))
