"""Tests of the lock figures"""

import pathlib
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "bench"))
import lock_figures  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def figures(name, vbb_min_v=-0.4, late_us=8.0):
    rows = lock_figures.read_windows(CASES / name)
    return lock_figures.lock_figures(rows, 0.1, vbb_min_v, late_us)


def test_settled_log_gives_known_figures():
    result = figures("windows_settled.log")
    assert result["pcode"] == 128
    assert result["target"] == 120
    # late windows end at 8.57, 9.47 and 10.37 us: errors 2, 1 and 2
    assert result["late_error_counts"] == 2
    # the first window of the final in-band run ends at 4.97 us
    assert result["settle_us"] == pytest.approx(4.8702)
    assert result["peak_error_counts"] == 2


def test_late_miss_is_found_whichever_sign_comes_first():
    result = figures("windows_late_miss.log")
    assert result["late_error_counts"] == 5
    assert result["settle_us"] == lock_figures.NEVER_US
    rows = lock_figures.read_windows(CASES / "windows_late_miss.log")
    swapped = rows[:4] + [rows[6], rows[5], rows[4]]
    assert lock_figures.lock_figures(swapped, 0.1, -0.4, 8.0)["late_error_counts"] == 5


def test_late_boundary_moves_with_the_option():
    assert figures("windows_late_miss.log", late_us=3.5)["late_error_counts"] == 5
    assert figures("windows_settled.log", late_us=5.5)["late_error_counts"] == 2


def test_loop_that_never_ran_fails():
    assert figures("windows_settled.log", vbb_min_v=-0.05)["late_error_counts"] == lock_figures.FAILED_COUNTS
    rows = lock_figures.read_windows(CASES / "windows_settled.log")
    low_code = [(rows[0][0], 2, 40, 0, 0, 0, 0)] + [row[:2] + (row[2], 37) + row[4:] for row in rows[1:]]
    assert lock_figures.lock_figures(low_code, 0.1, -0.4, 8.0)["late_error_counts"] == lock_figures.FAILED_COUNTS


def test_garbled_log_is_refused():
    with pytest.raises(ValueError):
        lock_figures.read_windows(CASES / "windows_garbled.log")


def test_log_without_late_windows_is_refused():
    rows = lock_figures.read_windows(CASES / "windows_settled.log")[:4]
    with pytest.raises(ValueError):
        lock_figures.lock_figures(rows, 0.1, -0.4, 8.0)


def test_one_late_window_is_refused_and_two_are_taken():
    rows = lock_figures.read_windows(CASES / "windows_settled.log")
    with pytest.raises(ValueError):
        lock_figures.lock_figures(rows[:9], 0.1, -0.4, 8.0)
    # late windows end at 8.57 and 9.47 us: errors 2 and 1
    assert lock_figures.lock_figures(rows[:10], 0.1, -0.4, 8.0)["late_error_counts"] == 2
    assert lock_figures.lock_figures(rows[:9] + [rows[10]], 0.1, -0.4, 8.0)["late_error_counts"] == 2


def test_printed_figure_is_read_and_a_missing_one_refused():
    assert lock_figures.read_printed(CASES / "run_printed.log", "f0_mhz") == 160.5
    with pytest.raises(ValueError):
        lock_figures.read_printed(CASES / "run_printed.log", "power_mw")


def test_script_fails_without_a_log(tmp_path):
    script = pathlib.Path(lock_figures.__file__)
    result = subprocess.run([sys.executable, str(script)], env={"SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode != 0
