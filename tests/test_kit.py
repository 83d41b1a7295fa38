# ----------------------------------------------------------------------------
# test_kit.py
# Kit header, index values, model sections and footprints
# ----------------------------------------------------------------------------

import pytest

from mivolt.kit import Kit, KitError


@pytest.fixture(scope="module")
def kit():
    return Kit()


def test_sixteen_shipped_corners(kit):
    assert len(kit.shipped) == 16
    assert not any("ccsnoise" in name for name in kit.shipped)


def test_header_thresholds_and_waveform(kit):
    header = kit.header()
    assert header.time_unit == "1ns" and header.capacitive_load_unit == (1.0, "pf")
    assert header.thresholds["input_threshold_pct_rise"] == 50.0
    assert header.thresholds["slew_lower_threshold_pct_fall"] == 20.0
    assert header.thresholds["slew_upper_threshold_pct_rise"] == 80.0
    assert header.slew_derate == 1.0
    assert header.waveform.name == "ramp"
    assert header.swing_per_slew() == pytest.approx(1 / 0.6)


def test_inv_1_index(kit):
    slews, loads = kit.index("inv_1")
    assert slews[0] == 0.01 and slews[-1] == 1.5 and len(slews) == 7
    assert loads[0] == 0.0005 and loads[-1] == 0.181284 and len(loads) == 7


def test_section_keeps_params(kit):
    lines = kit.section("tt")
    assert ".param corner_factor=1" in lines
    assert any(line.endswith("continuous/models_fet.spice") for line in lines)
    assert all(line.startswith((".param", ".include /")) for line in lines)


def test_unknown_section_and_cell(kit):
    with pytest.raises(KitError, match="section xx"):
        kit.section("xx")
    with pytest.raises(KitError, match="no cell"):
        kit.cell_group("inv_99")
    with pytest.raises(KitError, match="ships no"):
        kit.library_path("tt_025C_1v10")


def test_footprints(kit):
    assert kit.footprint("inv_1") == pytest.approx(1.38 * 2.72)
    assert kit.footprint("ebufn_2") == pytest.approx(4.14 * 2.72)
