# ----------------------------------------------------------------------------
# test_kit.py
# Kit header, index values, model sections and footprints
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from mivolt.kit import LIBRARY, Kit, KitError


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


# --- Header read from a case library ---

def _case_kit(tmp_path, text):
    """A kit named nokit whose one corner library holds the given text."""
    reference = tmp_path / "nokit" / "libs.ref" / LIBRARY
    for part in ("lib", "lef", "spice"):
        (reference / part).mkdir(parents=True)
    (reference / "lib" / f"{LIBRARY}__tt_025C_1v80.lib").write_text(text)
    (reference / "lef" / f"{LIBRARY}.lef").write_text("")
    (reference / "spice" / f"{LIBRARY}.spice").write_text("")
    (tmp_path / "nokit" / "libs.tech" / "combined").mkdir(parents=True)
    (tmp_path / "nokit" / "libs.tech" / "combined" / "sky130.lib.spice").write_text("")
    return Kit(name="nokit", root=tmp_path)


HEADER = (Path(__file__).parent / "cases" / "header_without_nominal.lib").read_text()


@pytest.mark.parametrize("text, message", [
    (HEADER, "has no nom_voltage"),
    (HEADER.replace("slew_derate_from_library : 1.0;", "nom_voltage : 1.8;\n    nom_temperature : 25.0;"),
     "has no slew_derate_from_library"),
    (HEADER.replace("slew_derate_from_library : 1.0;", "slew_derate_from_library : 1.0;\n    nom_voltage : high;\n"
                    "    nom_temperature : 25.0;"), "cannot be read (ValueError"),
])
def test_missing_or_garbled_header_entry_fails(tmp_path, text, message):
    with pytest.raises(KitError, match=re.escape(message)):
        _case_kit(tmp_path, text).header()


def test_case_header_reads_with_its_nominal_conditions(tmp_path):
    text = HEADER.replace("slew_derate_from_library : 1.0;", "slew_derate_from_library : 1.0;\n    nom_voltage : 1.8;\n"
                          "    nom_temperature : 25.0;")
    header = _case_kit(tmp_path, text).header()
    assert (header.voltage, header.temperature) == (1.8, 25.0) and header.bend() < 1e-5
