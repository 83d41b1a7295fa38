# ----------------------------------------------------------------------------
# test_corners.py
# Corner names and the corner set
# ----------------------------------------------------------------------------

import pytest

from mivolt import corners
from mivolt.corners import Corner, CornerError
from mivolt.kit import Kit, KitError


@pytest.fixture(scope="module")
def kit():
    return Kit()


def test_new_corners_are_72(kit):
    assert len(corners.every()) == 75
    assert len(corners.new(kit)) == 72


def test_three_shipped_corners_dropped(kit):
    assert sorted(corner.name for corner in corners.shipped(kit)) == ["ss_n40C_1v40", "ss_n40C_1v60", "tt_025C_1v80"]
    assert not {corner.name for corner in corners.new(kit)} & {"ss_n40C_1v40", "ss_n40C_1v60", "tt_025C_1v80"}


def test_tt_base_kept_as_input(kit):
    simulated = corners.simulated(kit)
    assert corners.base("tt") in simulated
    assert len(simulated) == 73


def test_unknown_kit_refused():
    with pytest.raises(KitError, match="nokit"):
        Kit("nokit")


@pytest.mark.parametrize("name, corner", [
    ("ss_n40C_1v10", Corner("ss", 1.10, -40)),
    ("tt_025C_1v80", Corner("tt", 1.80, 25)),
    ("fs_125C_1v60", Corner("fs", 1.60, 125)),
])
def test_names_round_trip(name, corner):
    assert corners.parse(name) == corner
    assert corner.name == name


@pytest.mark.parametrize("name", ["tt_25C_1v80", "xx_025C_1v80", "tt_025C_1.80", "tt_n040C_1v10", ""])
def test_garbled_names_refused(name):
    with pytest.raises(CornerError):
        corners.parse(name)


def test_extremes_and_section():
    assert [corner.name for corner in corners.extremes("ss")] == ["ss_n40C_1v80", "ss_125C_1v80", "ss_n40C_1v10", "ss_125C_1v10"]
    assert len(corners.section("ff")) == 15
    with pytest.raises(CornerError):
        corners.section("hh")
