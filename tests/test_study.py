# ----------------------------------------------------------------------------
# test_study.py
# Disable definition study against the kit's tables
# ----------------------------------------------------------------------------

import math
import re
import tomllib

import numpy as np
import pytest

from mivolt import cells, characterize, grid, spice, study, twins
from mivolt.kit import Kit
from mivolt.study import StudyError
from test_bad_input import _kit_tree

BASE   = "tt_025C_1v80"
CHOSEN = "held 25% current 2% / current 5%"


@pytest.fixture(scope="module")
def kit():
    return Kit()


# --- Medians ------------------------------------------------------------------------

def test_median_error_by_hand():
    """Every kit entry counts, the own value of its slew against it."""
    kit_values = np.array([[0.010, 0.012], [-0.020, -0.025], [0.040, 0.050]])
    own = [0.011, -0.019, 0.060]
    # |own - kit| / |kit|: 10, 8.33, 5, 24, 50, 20 %; median of six is the mean of 10 and 20
    assert study.median_error(own, (0.01, 0.1, 1.0), kit_values) == pytest.approx(15.0)


def test_median_error_without_an_event_is_past_any_bound():
    kit_values = np.array([[0.010], [0.020], [0.030]])
    assert math.isinf(study.median_error([None, None, 0.030], (0.01, 0.1, 1.0), kit_values))
    assert study.median_error([None, 0.020, 0.030], (0.01, 0.1, 1.0), kit_values) == 0.0


def test_median_error_kit_zero_is_past_any_bound():
    kit_values = np.array([[0.0], [0.0], [0.030]])
    assert math.isinf(study.median_error([0.001, 0.001, 0.030], (0.01, 0.1, 1.0), kit_values))


def test_median_error_wrong_length_refused():
    with pytest.raises(StudyError, match="2 own values for 3 kit slews"):
        study.median_error([0.1, 0.2], (0.01, 0.1, 1.0), np.ones((3, 2)))


# --- Verdict per edge ----------------------------------------------------------------

def _medians(rise, fall):
    return {"tt_025C_1v80": {"cell_rise": rise, "cell_fall": fall}, "ss_n40C_1v28": {"cell_rise": 10.0, "cell_fall": 10.0}}


@pytest.mark.parametrize("rise, fall, met", [
    (25.0,  25.0,  True),
    (25.01, 10.0,  False),
    (10.0,  25.01, False),
    (30.0,  12.0,  False),
    (12.0,  30.0,  False),
])
def test_each_edge_meets_the_bound_apart(rise, fall, met):
    assert study.passes(_medians(rise, fall), ["tt_025C_1v80", "ss_n40C_1v28"]) is met
    assert study.worse(_medians(rise, fall)["tt_025C_1v80"]) == max(rise, fall)


def test_dropped_corner_is_not_judged():
    assert study.passes(_medians(60.0, 60.0), ["ss_n40C_1v28"])


# --- Choice ----------------------------------------------------------------------------

@pytest.mark.parametrize("first, second, chosen", [
    ({"cell_rise": 12.0, "cell_fall": 30.0}, {"cell_rise": 20.0, "cell_fall": 21.0}, "second"),
    ({"cell_rise": 20.0, "cell_fall": 21.0}, {"cell_rise": 12.0, "cell_fall": 30.0}, "first"),
    ({"cell_rise": 30.0, "cell_fall": 12.0}, {"cell_rise": 21.0, "cell_fall": 20.0}, "second"),
    ({"cell_rise": 21.0, "cell_fall": 20.0}, {"cell_rise": 21.0, "cell_fall": 20.0}, "first"),
])
def test_choice_takes_the_least_worse_edge(first, second, chosen):
    found = {"first": first, "second": second}
    assert study.choose(found, ["first", "second"]) == chosen
    assert study.choose(dict(reversed(found.items())), ["first", "second"]) == chosen


def test_choice_refuses_unknown_and_empty():
    with pytest.raises(StudyError, match="candidate third is not in the study's list"):
        study.choose({"third": {"cell_rise": 1.0, "cell_fall": 1.0}}, ["first"])
    with pytest.raises(StudyError, match="no candidate figures"):
        study.choose({}, ["first"])


# --- Committed choice and result ----------------------------------------------------------

def test_committed_choice_is_the_deck_definition():
    """The disable decks carry the chosen definition, and the committed result is keyed to the decks as they are."""
    every = study.candidates()
    chosen, committed = study.read_choice(study.CHOICE_FILE, every)
    assert chosen.name == CHOSEN
    assert chosen.family == cells.DISABLE_FAMILY and chosen.parameters == cells.disable_parameters()
    assert tomllib.loads(study.CHOICE_FILE.read_text())["corner"] == BASE
    assert committed[CHOSEN] == {"cell_rise": 15.88, "cell_fall": 16.24}
    result = tomllib.loads(study.RESULT_FILE.read_text())
    assert result["chosen"] == CHOSEN
    assert result["key"] == study.key(chosen) == cells.disable_key()


def test_committed_result_is_what_its_writer_gives_for_its_figures(tmp_path):
    """The result file is written again from its own medians, kept and dropped corners and best candidate."""
    committed = tomllib.loads(study.RESULT_FILE.read_text())
    chosen = next(candidate for candidate in study.candidates() if candidate.name == committed["chosen"])
    found = {}
    for entry in committed["median"]:
        found.setdefault(entry["corner"], {})[entry["candidate"]] = {edge: entry[edge] for edge in study.EDGES}
    written = tmp_path / "result.toml"
    study.write_result(written, chosen, found, committed["kept"], committed["dropped"], committed["best"])
    assert written.read_text() == study.RESULT_FILE.read_text()


def test_choice_for_another_candidate_list_refused(tmp_path):
    path = tmp_path / "choice.toml"
    path.write_text(study.CHOICE_FILE.read_text().replace('"held 10% current 2%", ', ""))
    with pytest.raises(StudyError, match="another list of candidates"):
        study.read_choice(path, study.candidates())


def test_choice_of_no_candidate_refused(tmp_path):
    path = tmp_path / "choice.toml"
    path.write_text(study.CHOICE_FILE.read_text().replace(f'chosen    = "{CHOSEN}"', 'chosen    = "held 40% current 4%"'))
    with pytest.raises(StudyError, match="which is no candidate"):
        study.read_choice(path, study.candidates())


@pytest.mark.parametrize("found, same", [
    ({"cell_rise": 15.889, "cell_fall": 16.231}, True),
    ({"cell_rise": 15.8901, "cell_fall": 16.24}, False),
    ({"cell_rise": 15.88, "cell_fall": 16.2299}, False),
    ({"cell_rise": math.inf, "cell_fall": 16.24}, False),
])
def test_choice_corner_figures_against_the_committed_ones(found, same):
    committed = {"first": {"cell_rise": 15.88, "cell_fall": 16.24}, "second": {"cell_rise": math.inf, "cell_fall": 40.0}}
    measured = {"first": found, "second": {"cell_rise": math.inf, "cell_fall": 40.0}}
    if same:
        study.same_figures(committed, measured)
    else:
        with pytest.raises(StudyError, match="phase one must run again"):
            study.same_figures(committed, measured)
    with pytest.raises(StudyError, match="second cell_rise"):
        study.same_figures(committed, {"first": committed["first"], "second": {"cell_rise": 30.0, "cell_fall": 40.0}})


def test_missing_or_garbled_choice_refused(tmp_path):
    with pytest.raises(StudyError, match="phase 1 first"):
        study.read_choice(tmp_path / "absent.toml", study.candidates())
    (tmp_path / "garbled.toml").write_text("chosen = \n")
    with pytest.raises(StudyError, match=r"garbled\.toml cannot be read"):
        study.read_choice(tmp_path / "garbled.toml", study.candidates())


@pytest.mark.parametrize("passes, stale, built", [(True, False, True), (True, True, False), (False, False, False)])
def test_disable_part_built_only_while_the_key_matches(tmp_path, passes, stale, built):
    key = cells.disable_key() if not stale else "0" * 64
    path = tmp_path / "result.toml"
    path.write_text(f'passes = {"true" if passes else "false"}\nkey = "{key}"\n')
    assert cells.disable_built(path) is built


def test_disable_result_missing_or_garbled_refused(tmp_path):
    with pytest.raises(cells.CellError, match="cannot be read"):
        cells.disable_built(tmp_path / "absent.toml")
    (tmp_path / "result.toml").write_text('passes = "yes"\n')
    with pytest.raises(cells.CellError, match="needs passes and key"):
        cells.disable_built(tmp_path / "result.toml")


def test_kept_corners_from_the_configuration(tmp_path):
    path = tmp_path / "twins.toml"
    path.write_text('[[corner]]\nname = "tt_025C_1v80"\nlib = ["a.lib"]\n\n[[corner]]\nname = "ss_n40C_1v28"\n')
    assert study.kept_corners(path) == (["tt_025C_1v80"], ["ss_n40C_1v28"])
    with pytest.raises(StudyError, match="cannot be read"):
        study.kept_corners(tmp_path / "absent.toml")


# --- Kit tables ------------------------------------------------------------------------

def _kit_with(root, text):
    """A kit named nokit whose only shipped library holds the given text."""
    library = _kit_tree(root) / "libs.ref" / "sky130_fd_sc_hd" / "lib" / f"sky130_fd_sc_hd__{BASE}.lib"
    library.write_text(text)
    return Kit(name="nokit", root=root), library


def _ebufn_span(text):
    start = text.index('cell ("sky130_fd_sc_hd__ebufn_2")')
    return start, text.index('cell ("sky130_fd_sc_hd__ebufn_4")', start)


def test_kit_without_the_twin_refused(kit, tmp_path):
    text = kit.library_path(BASE).read_text()
    start, end = _ebufn_span(text)
    fake, library = _kit_with(tmp_path, text[:start] + text[end:])
    with pytest.raises(StudyError, match=re.escape(str(library))):
        study.kit_tables(fake, BASE)


def test_kit_without_the_disable_group_refused(kit, tmp_path):
    text = kit.library_path(BASE).read_text()
    start, end = _ebufn_span(text)
    cell = text[start:end].replace("three_state_disable", "three_state_enable")
    fake, library = _kit_with(tmp_path, text[:start] + cell + text[end:])
    with pytest.raises(StudyError, match=re.escape(f"{library}: the kit's ebufn_2 at {BASE}: 0 three_state_disable groups")):
        study.kit_tables(fake, BASE)


def test_kit_garbled_disable_table_refused(kit, tmp_path):
    text = kit.library_path(BASE).read_text()
    start, end = _ebufn_span(text)
    cell = text[start:end]
    assert cell.count("0.1571110000") == 1
    cell = cell.replace("0.1571110000", "0.15x1110000")
    fake, library = _kit_with(tmp_path, text[:start] + cell + text[end:])
    with pytest.raises(StudyError, match=re.escape(str(library))):
        study.kit_tables(fake, BASE)


# --- Simulation at the choice corner ---------------------------------------------------------

@pytest.fixture(scope="module")
def simulated(kit, tmp_path_factory):
    """The chosen fixture's study deck and the twin's disable deck at the kit's slews of the base corner."""
    runner = spice.Runner(tmp_path_factory.mktemp("study"), jobs=2, progress=False)
    cell = twins.twin(kit, "ebufn_2")
    corner = twins.shipped_corner(kit, BASE)
    tables = study.kit_tables(kit, BASE)
    slews = tables["cell_rise"][0]
    (fixture, deck), = [(name, deck) for name, deck in study.study_decks(kit, cell, corner, slews) if name == "held 25%"]
    axes = grid.Grid(slews, kit.index("ebufn_2", BASE)[1])
    points = characterize.timing_points(cells.DISABLE, axes)
    written = characterize.timing_decks(kit, cell, cells.DISABLE, corner, points)
    results, failed = runner.run([deck, *(item for _, item in written)])
    assert not failed, failed
    found = {}
    for part, item in written:
        found.update((characterize.point_key(point), row) for point, row in zip(part, results[item.name], strict=True))
    deck_tables = characterize.timing_tables(characterize.header_of(kit, cell, corner), cells.DISABLE, axes, found)
    return study.delays(results[deck.name], fixture, slews), deck_tables, tables


def test_disable_deck_agrees_with_the_study_deck(simulated):
    """Second simulation: the written deck's loop against the study's fixed-ratio step, 2 % or 1 ps."""
    measured, deck_tables, _ = simulated
    for edge, value in (("cell_rise", "held 25% current 2%"), ("cell_fall", "held 25% current 5%")):
        for own, other in zip(deck_tables[edge][:, 0], measured[value][edge], strict=True):
            assert abs(own - other) <= max(0.02 * abs(other), 0.001), (edge, own, other)


def test_committed_median_recomputed(simulated):
    """The committed choice figure at the base, worked out again in the test from the deck's delays and the kit's tables."""
    measured, _, tables = simulated
    committed = {entry["candidate"]: entry for entry in tomllib.loads(study.CHOICE_FILE.read_text())["figure"]}[CHOSEN]
    for edge, value in (("cell_rise", "held 25% current 2%"), ("cell_fall", "held 25% current 5%")):
        own = np.asarray(measured[value][edge])[:, None]
        kit_values = tables[edge][1]
        recomputed = float(np.median(np.abs(own - kit_values) / np.abs(kit_values))) * 100
        assert recomputed == pytest.approx(committed[edge], abs=0.01), edge
        assert recomputed <= study.BOUND_PCT


def test_copied_cell_fall_fails(simulated):
    """cell_rise copied into cell_fall passes a pooled median, and fails cell_fall's own."""
    measured, _, tables = simulated
    copied = {"cell_rise": measured["held 25% current 2%"]["cell_rise"],
              "cell_fall": measured["held 25% current 2%"]["cell_rise"]}
    medians = {edge: study.median_error(copied[edge], *tables[edge]) for edge in study.EDGES}
    assert medians["cell_rise"] <= study.BOUND_PCT < medians["cell_fall"]
    assert not study.passes({BASE: medians}, [BASE])


def test_written_cell_fall_below_cell_rise(simulated):
    """A = 1 (1 to Z) releases through the pull-up, gated by TE_B itself, ahead of A = 0 behind the inverter."""
    _, deck_tables, _ = simulated
    assert np.all(deck_tables["cell_fall"] < deck_tables["cell_rise"])
