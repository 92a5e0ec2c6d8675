"""Tests of the run-time table"""

import os
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "doc"))
import run_times  # noqa: E402

START = 1_800_000_000


def touch(path, minute):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("x\n")
    os.utime(path, (START + 60 * minute, START + 60 * minute))


def deck_run(folder, start, end):
    touch(folder / "run.sp", start)
    touch(folder / "run.log", end)


def command_run(folder, start, end):
    touch(folder / "command.log.cmd", start)
    touch(folder / "command.log", end)


def fault_run(folder, start, end):
    touch(folder / "run.log.cmd", start)
    touch(folder / "run.log", end)


@pytest.fixture
def sign_off(tmp_path):
    """A sign-off run with a deck bench at two corners, a command bench and one fault."""
    build = tmp_path / "build"
    spec = build / "junwell" / "spec"
    deck_run(spec / "lock" / "tt", 0, 10)
    deck_run(spec / "lock" / "ff_hot", 0, 13)
    command_run(spec / "model" / "tt", 0, 4)
    deck_run(spec / "model" / "tt" / "ring_0v0", 0, 1)
    deck_run(spec / "model" / "tt" / "step_111", 1, 3)
    fault_run(build / "junwell" / "faults" / "leg", 20, 22)
    deck_run(build / "junwell" / "faults" / "leg" / "run" / "spec" / "pump_clk" / "tt", 20, 21.5)
    config = tmp_path / "junwell.toml"
    config.write_text('[[bench]]\nname = "lock"\ndeck = "bench/lock.sp"\nminutes = 60\n'
                      '[[bench]]\nname = "model"\ncommand = "python3 model/model_bench.py"\n')
    return build, config


def test_known_times_and_sum(sign_off):
    build, config = sign_off
    text, total, short = run_times.report(build, [config], "a test run")
    # 10 + 13 minutes of lock, 1 + 2 inside the model and 1.5 inside the fault
    assert total == pytest.approx(27.5)
    assert short == []
    assert "13.0" in text and "a test run" in text


def test_short_time_out_is_found_whichever_corner_comes_first(sign_off, tmp_path):
    build, config = sign_off
    config.write_text(config.read_text().replace("minutes = 60", "minutes = 45"))
    # 45 minutes is four times 11.25, so the 13-minute run at ff_hot is short and tt is not
    assert run_times.report(build, [config], "run")[2] == ["junwell lock ff_hot"]
    deck_run(build / "junwell" / "spec" / "lock" / "tt", 0, 13)
    deck_run(build / "junwell" / "spec" / "lock" / "ff_hot", 0, 10)
    assert run_times.report(build, [config], "run")[2] == ["junwell lock tt"]


def test_deck_without_log_fails(sign_off):
    build, config = sign_off
    (build / "junwell" / "spec" / "lock" / "tt" / "run.log").unlink()
    with pytest.raises(ValueError):
        run_times.report(build, [config], "run")


def test_missing_run_folder_fails(tmp_path):
    config = tmp_path / "junwell.toml"
    config.write_text("")
    with pytest.raises(OSError):
        run_times.report(tmp_path / "build", [config], "run")


def test_garbled_configuration_fails(sign_off):
    build, config = sign_off
    config.write_text("[[bench]\nname = \n")
    with pytest.raises(run_times.tomllib.TOMLDecodeError):
        run_times.report(build, [config], "run")
