"""Tests of the crossings table"""

import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench"))
import crossings_table  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "crossings"


def test_printed_figures_take_the_last_value():
    figures = crossings_table.read_figures(CASES / "printed.log")
    assert figures == {"f001_mhz": 16.5, "duty001_pct": 49.1, "power_uw": 32.0}


def test_garbled_figure_fails():
    with pytest.raises(ValueError, match="not a number"):
        crossings_table.read_figures(CASES / "garbled.log")


def test_missing_log_fails(tmp_path):
    with pytest.raises(ValueError, match="no run log"):
        crossings_table.read_figures(tmp_path / "run.log")


def test_log_without_figures_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("running\nerror: no enable edge\n")
    with pytest.raises(ValueError, match="printed no figure"):
        crossings_table.read_figures(log)


def test_row_table_reads_status():
    rows = crossings_table.read_rows(CASES / "table.md")
    assert rows == [("rate 001 at 15 MHz within +20%, never below 13 MHz", "at least 13, at most 18",
                     "21.6", "MHz", "ss_cold_rc_low", "missed on the schematic")]


def test_other_file_as_row_table_fails():
    with pytest.raises(ValueError, match="not a row table"):
        crossings_table.read_rows(CASES / "printed.log")


def test_missing_run_is_listed_in_the_report(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "table.md").write_text((CASES / "table.md").read_text())
    output = tmp_path / "table.rst"
    missing = crossings_table.write_report(tmp_path, output, "test", 1)
    assert len(missing) == len(crossings_table.BENCHES) * len(crossings_table.CORNERS)
    assert "missed on the schematic" in output.read_text()
