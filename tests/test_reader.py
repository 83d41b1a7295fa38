# ----------------------------------------------------------------------------
# test_reader.py
# Reading ngspice logs back into point values
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from mivolt import spice
from mivolt.spice import Deck, SpiceError

CASES  = Path(__file__).parent / "cases"
VALUES = ("delay", "transition", "supply", "temperature")
LABELS = (
    "A rise, slew 0.01 ns, load 0.0005 pF",
    "A rise, slew 0.01 ns, load 0.00133517 pF",
    "A rise, slew 0.0230506 ns, load 0.0005 pF",
    "A rise, slew 0.0230506 ns, load 0.00133517 pF",
    "A fall, slew 0.01 ns, load 0.0005 pF",
    "A fall, slew 0.01 ns, load 0.00133517 pF",
    "A fall, slew 0.0230506 ns, load 0.0005 pF",
    "A fall, slew 0.0230506 ns, load 0.00133517 pF",
)

# delay and transition in s, from the run that wrote clean_timing.log
CLEAN = (
    (2.009457e-11, 1.110006e-11),
    (2.768306e-11, 2.093314e-11),
    (2.796599e-11, 1.11236e-11),
    (3.564016e-11, 2.094439e-11),
    (7.579453e-11, 6.36483e-11),
    (1.183756e-10, 1.21192e-10),
    (8.206266e-11, 6.365104e-11),
    (1.248881e-10, 1.211977e-10),
)


def _deck(count=3):
    return Deck(name="mv_inv_wp1.A_negative.tt_n40C_1v10", text="", cell="mv_inv_wp1", arc="A_negative",
                vdd=1.1, temp=-40, points=LABELS[:count], values=VALUES)


def _log(name):
    return (CASES / name).read_text()


def _edited(old, new):
    """The clean log with its first occurrence of old replaced."""
    text = _log("clean_timing.log")
    assert old in text
    return text.replace(old, new, 1)


def _refused(deck, text, *pieces, returncode=0):
    """Read a log that must fail, and check that the message holds every piece."""
    with pytest.raises(SpiceError) as caught:
        spice.read(deck, text, returncode)
    message = str(caught.value)
    assert deck.name in message
    for piece in pieces:
        assert piece in message, f"{piece!r} not in {message!r}"
    return message


# --- Clean output ---------------------------------------------------------------

def test_clean_log_reads_every_point():
    rows = spice.read(_deck(8), _log("clean_timing.log"))
    assert len(rows) == 8
    for row, (delay, transition) in zip(rows, CLEAN, strict=True):
        assert row == {"delay": delay, "transition": transition, "supply": 1.1, "temperature": -40.0}


def test_marker_glued_to_progress_line():
    rows = spice.read(_deck(), _log("glued_marker.log"))
    assert [row["delay"] for row in rows] == [delay for delay, _ in CLEAN[:3]]


def test_carriage_returns_split_lines():
    text = _edited("\nmivolt point 4\n", "\r Reference value :  1.00000e-11\rmivolt point 4\r\n")
    rows = spice.read(_deck(8), text)
    assert rows[3]["delay"] == CLEAN[3][0]


# --- Values -----------------------------------------------------------------------

def test_non_numeric_value():
    _refused(_deck(), _log("non_numeric.log"), _deck().point_text(2), "transition", "'2.09331.40000e-11'",
             "is not a number")


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_non_finite_value(value):
    text = _edited("delay = 2.7683060000e-11", f"delay = {value}")
    _refused(_deck(8), text, _deck(8).point_text(2), f"delay is {value}")


def test_value_missing_from_point():
    text = _edited("transition = 1.1123600000e-11\n", "")
    _refused(_deck(8), text, _deck(8).point_text(3), "no value for transition")


# --- Echoed conditions --------------------------------------------------------------

def test_wrong_temperature_names_point_and_values():
    deck = _deck()
    message = _refused(deck, _log("wrong_temperature.log"), deck.point_text(2))
    assert re.search(r"\b27 C\b.*-40 C", message)


def test_wrong_supply_names_point_and_values():
    deck = _deck()
    message = _refused(deck, _log("wrong_supply.log"), deck.point_text(3))
    assert re.search(r"\b1\.8 V\b.*\b1\.1 V\b", message)


@pytest.mark.parametrize("line, echoed", [
    ("supply = 1.1000000000e+00", "supply = 1.1000005000e+00"),
    ("temperature = -4.000000000e+01", "temperature = -4.000000050e+01"),
])
def test_echo_just_inside_tolerance(line, echoed):
    text = _edited(line, echoed)
    assert len(spice.read(_deck(8), text)) == 8


# A refused echo just past the tolerance must still show two different numbers.
@pytest.mark.parametrize("line, echoed, shown", [
    ("supply = 1.1000000000e+00", "supply = 1.1000012000e+00", "1.1000012"),
    ("temperature = -4.000000000e+01", "temperature = -4.000000200e+01", "-40.000002"),
])
def test_echo_just_past_tolerance(line, echoed, shown):
    text = _edited(line, echoed)
    _refused(_deck(8), text, _deck(8).point_text(1), shown)


# --- ngspice errors ------------------------------------------------------------------

def test_failed_measure_names_point():
    deck = Deck(name="mv_inv_wp1.A_negative.tt_025C_1v80", text="", cell="mv_inv_wp1", arc="A_negative",
                vdd=1.8, temp=25, values=VALUES,
                points=(LABELS[0], LABELS[1], "A rise, slew 0.0230506 ns, load 1 pF"))
    _refused(deck, _log("failed_measure.log"), "point 3 (A rise, slew 0.0230506 ns, load 1 pF)", "out of interval")


def test_timestep_too_small_names_point():
    deck = _deck()
    _refused(deck, _log("timestep_too_small.log"), deck.point_text(2), "Timestep too small")


def test_error_outside_any_point_names_deck():
    _refused(_deck(), _log("error_outside_point.log"), "cell mv_inv_wp1", "arc A_negative", "outside any point",
             "unknown subckt")


def test_exit_code_fails():
    _refused(_deck(8), _log("clean_timing.log"), "exit code 1", returncode=1)


# A crash leaves the output cut off, so the stopped point is the only clue to its cause.
def test_exit_code_names_stopped_point():
    deck = _deck()
    _refused(deck, _log("truncated_output.log"), "exit code -11", deck.point_text(2), returncode=-11)


# --- Point bookkeeping ------------------------------------------------------------------

def test_point_cut_off():
    deck = _deck()
    _refused(deck, _log("truncated_output.log"), deck.point_text(2), "cut off")


def test_last_point_missing():
    deck = _deck()
    _refused(deck, _log("missing_last_point.log"), deck.point_text(3), "missing")


def test_point_printed_twice():
    deck = _deck()
    _refused(deck, _log("repeated_point.log"), deck.point_text(2), "twice")


def test_unknown_extra_point():
    _refused(_deck(), _log("extra_point.log"), "point 4", "does not have")


def test_close_without_open():
    text = _edited("mivolt point 5\n", "")
    _refused(_deck(8), text, "closes point 5")


def test_empty_output():
    deck = _deck()
    _refused(deck, "", deck.point_text(1), "missing")
