# ----------------------------------------------------------------------------
# test_report.py
# The pending list check
# ----------------------------------------------------------------------------

import pytest

from mivolt import report
from mivolt.report import PendingError

CASES = report.ROOT / "tests" / "cases"


def test_project_list_passes():
    rows = report.pending_rows(report.PENDING.read_text())
    assert rows and not report.gate_rows(rows)


@pytest.mark.parametrize("key", [
    "cells_ci:reference:tt_025C_1v80/plain",
    "cells_ci:spec:fit.heldout_error_pct",
    "mivolt:fit.crossover_error_mv",
    "cells_ci:goals:derate.excess",
    "cells_ci:spec:path.error_pct",
])
def test_gate_rows_found(key):
    assert report.gate_rows([(key, "any reason at all")])


@pytest.mark.parametrize("key", ["mivolt:part:derating", "mivolt:part:macro-path", "cells_ci:liberty:mv_inv_wp1/tt_n40C_1v10/present"])
def test_plain_rows_pass(key):
    assert not report.gate_rows([(key, "any reason at all")])


@pytest.mark.parametrize("key, gate", [("cells_ci:spec:z_capacitance", True), ("twins_ci:spec:z_capacitance", True),
                                       ("cells_ci:spec:decoder_delay", False), ("nokit:spec:disable", False)])
def test_spec_row_resolves_to_its_figure(key, gate):
    """A signoff key names the row, so its figure is read from the configuration."""
    assert bool(report.gate_rows([(key, "any reason at all")])) == gate


def test_garbled_configuration_fails(tmp_path):
    (tmp_path / "broken.toml").write_text("[[spec]]\nname = \"disable\"\n")
    with pytest.raises(PendingError, match="name and a figure"):
        report.spec_figures(tmp_path)
    (tmp_path / "broken.toml").write_text("[[spec\n")
    with pytest.raises(PendingError, match="broken.toml"):
        report.spec_figures(tmp_path)


def test_garbled_list_fails():
    with pytest.raises(PendingError, match="line 2"):
        report.pending_rows((CASES / "pending_garbled").read_text())
    with pytest.raises(PendingError, match="three words"):
        report.pending_rows("mivolt:part:peer  not built\n")
    with pytest.raises(PendingError, match="twice"):
        report.pending_rows("mivolt:part:peer  not built yet\nmivolt:part:peer  not built yet again\n")


def test_gate_on_list_fails_the_command(tmp_path, monkeypatch):
    listed = tmp_path / "pending"
    listed.write_text("cells_ci:spec:path.error_pct  12 % off at ss_n40C_1v10\n")
    monkeypatch.setattr(report, "PENDING", listed)
    with pytest.raises(PendingError, match="accuracy gate"):
        report.pending_command(None)
    monkeypatch.setattr(report, "PENDING", tmp_path / "absent")
    with pytest.raises(PendingError, match="missing"):
        report.pending_command(None)
