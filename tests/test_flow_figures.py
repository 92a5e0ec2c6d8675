"""Tests of the flow figures"""

import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import figures  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"
LOGS = pathlib.Path("logs/sky130hd/junwell_ctrl/base")
REPORTS = pathlib.Path("reports/sky130hd/junwell_ctrl/base")


def run(work, capsys):
    code = figures.main(["figures.py", str(work)])
    out, err = capsys.readouterr()
    lines = [line.split(" = ") for line in out.splitlines() if " = " in line]
    return code, dict(lines), err


def copy_case(tmp_path, name="setup_at_slow"):
    work = tmp_path / name
    shutil.copytree(CASES / name, work)
    return work


def edit(work, relative, old, new):
    path = work / relative
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_slow_setup_and_fast_hold_give_known_figures(capsys):
    code, found, _ = run(CASES / "setup_at_slow", capsys)
    assert code == 0
    # setup 0.3808 at slow against 3.3943 at fast, hold 0.1534 at fast against 0.5472 at slow
    assert found == {
        "setup_slack_ns": "0.3808",
        "hold_slack_ns": "0.1534",
        "route_violations": "0",
        "derate_pct": "5.00",
    }


def test_fast_setup_and_slow_hold_give_known_figures(capsys):
    code, found, _ = run(CASES / "setup_at_fast", capsys)
    assert code == 0
    # a negative setup slack at fast, hold at slow, three violations left and a 4% early derate at fast
    assert found == {
        "setup_slack_ns": "-0.1250",
        "hold_slack_ns": "0.0410",
        "route_violations": "3",
        "derate_pct": "4.00",
    }


def test_launch_edge_is_not_derated(capsys):
    # The slow late path launches at 25 ns: taken whole, it would give a derate of 0.54%
    ratio = figures.derate_pct(CASES / "setup_at_fast" / REPORTS)
    assert ratio == pytest.approx(4.0, abs=1e-6)


def test_command_line_exits_non_zero_on_an_empty_folder(tmp_path):
    result = subprocess.run(
        [sys.executable, str(ROOT / "flow" / "figures.py"), str(tmp_path)],
        capture_output=True,
        text=True,
    )
    assert result.returncode == 1
    assert " = " not in result.stdout
    assert "missing report" in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1


@pytest.mark.parametrize(
    "relative, old, new, reason",
    [
        (REPORTS / "6_corners.rpt", "worst slack setup 0.3808", "worst slack setup 0.38O8", "does not parse"),
        (REPORTS / "6_corners.rpt", "corner path: fast hold", "corner path: typical hold", "no hold section"),
        (REPORTS / "6_corners.rpt", "worst slack hold 0.1534", "worst slack hold 0.1992", "differs from its paths"),
        (REPORTS / "6_corners.rpt", "0.3808   slack (MET)", "0.3808   slack (VIOLATED)", "as VIOLATED"),
        (LOGS / "6_report.json", "0.380802", "0.480802", "differs from the flow's metric"),
        (LOGS / "6_report.json", '"finish__timing__hold__ws": 0.153378', '"finish__timing__hold__ws": "x"', "not a number"),
        (LOGS / "6_report.json", "1393,", "1393", "not JSON"),
        (LOGS / "5_2_route.json", '"detailedroute__route__drc_errors": 0', '"detailedroute__route__drc_errors": 1', "ends with 0"),
        (LOGS / "5_2_route.log", "Number of violations = 0.", "Number of violations = 2.", "ends with 2"),
        (REPORTS / "6_derate.rpt", "derate path: plain fast early", "derate path: plain fast", "no path plain fast early"),
        (REPORTS / "6_derate.rpt", "2.712024   data arrival time", "2.712024   data arrival", "no launch edge or arrival"),
        (REPORTS / "6_derate.rpt", "hold_timer[7]$_DFFE_PN0P_/RESET_B (sky130_fd_sc_hd__dfrtp_1)\n               0.861319",
         "hold_timer[6]$_DFFE_PN0P_/RESET_B (sky130_fd_sc_hd__dfrtp_1)\n               0.861319", "different pins"),
    ],
)
def test_garbled_report_fails(tmp_path, capsys, relative, old, new, reason):
    work = copy_case(tmp_path)
    edit(work, relative, old, new)
    code, found, err = run(work, capsys)
    assert code == 1
    assert found == {}
    assert reason in err


@pytest.mark.parametrize(
    "relative",
    [
        REPORTS / "6_corners.rpt",
        REPORTS / "6_derate.rpt",
        LOGS / "6_report.json",
        LOGS / "5_2_route.json",
        LOGS / "5_2_route.log",
    ],
)
def test_missing_report_fails(tmp_path, capsys, relative):
    work = copy_case(tmp_path)
    (work / relative).unlink()
    code, found, err = run(work, capsys)
    assert code == 1
    assert found == {}
    assert f"missing report {work / relative}" in err


def test_route_log_without_a_count_fails(tmp_path, capsys):
    work = copy_case(tmp_path)
    (work / LOGS / "5_2_route.log").write_text("[INFO DRT-0198] Complete detail routing.\n")
    code, found, err = run(work, capsys)
    assert code == 1
    assert "no count of violations" in err
