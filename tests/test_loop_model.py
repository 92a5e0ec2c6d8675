"""Tests of the loop model"""

import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "bench"))
import blocks  # noqa: E402
import lock_figures  # noqa: E402
import loop  # noqa: E402
import model_bench  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
MODEL_CASES = CASES / "model"


def linear_loop(step_v=0.004, share=0.02, leak_a=0.0):
    """A ring of 160 MHz at 0 V losing 25% a volt, regular clocks from 5 ns, constant pump steps."""
    periods = {"001": 80e-9, "011": 40e-9, "111": 20e-9}
    return loop.Parameters(
        ring=loop.Law([-1.0, 0.0], [120e6, 160e6], extrapolate=True),
        period_jitter_s=0.0,
        clock_rises_s={rate: tuple(5e-9 + n * period for n in range(round(800e-9 / period) + 1))
                       for rate, period in periods.items()},
        neg_step={rate: loop.Law([-2.0, 0.0], [step_v, step_v]) for rate in loop.RATES},
        ret_fraction={rate: loop.Law([-2.0, 0.0], [share, share]) for rate in loop.RATES},
        leak_a=leak_a,
    )


def trace(windows):
    return [(window.count, window.error, window.pump, window.rate) for window in windows]


# Worked by hand: the gate holds 128 cycles at 0 V and 32 counts a volt, and the first phase is
# half a cycle. Each half-cycle move changes the gate's ring cycles by 128 x 0.25 x dV x
# (800 ns - t) / 800 ns, for a move at t. The negative pump moves at every clock edge of the
# cycles that start in the gate. The return pump moves as it starts, then at every rising edge
# in the gate and every falling edge before the gate closes.
def test_small_step_settles_as_worked_by_hand():
    windows = loop.run(linear_loop(), 60, loop.Draw(start_phase=0.5), end_us=8.5)
    assert [window.count for window in windows] == [128, 125, 121, 121, 120, 120, 120, 120, 121]
    assert windows[0].pcode == 128 and windows[1].target == 120
    assert [(window.pump, window.rate) for window in windows[1:4]] == [
        (loop.NEGATIVE, "111"), (loop.NEGATIVE, "011"), (loop.STOPPED, loop.IDLE_RATE)]
    assert [window.error for window in windows] == [-8, -5, -1, -1, 0, 0, 0, 0, -1]
    assert windows[1].vbb_v == pytest.approx(-0.16, abs=1e-12)
    assert windows[2].vbb_v == pytest.approx(-0.24, abs=1e-12)
    assert [window.end_us for window in windows[:3]] == pytest.approx([1.27, 2.17, 3.07])
    assert [window.lock for window in windows] == [0, 0, 0, 1, 1, 1, 1, 1, 1]
    assert loop.settle_us(windows) == pytest.approx(3.07)
    assert loop.lock_rise_us(windows) == pytest.approx(3.97)
    assert loop.late_error(windows) == 1


def test_large_step_overshoots_and_returns_as_worked_by_hand():
    windows = loop.run(linear_loop(step_v=0.012), 60, loop.Draw(start_phase=0.5), end_us=12.1)
    assert trace(windows) == [
        (128, -8, loop.STOPPED, loop.IDLE_RATE),
        (120, 0, loop.NEGATIVE, "111"),
        (113, 7, loop.STOPPED, loop.IDLE_RATE),
        (116, 4, loop.RETURN, "011"),
        (120, 0, loop.RETURN, "011"),
        (122, -2, loop.STOPPED, loop.IDLE_RATE),
        (119, 1, loop.NEGATIVE, "001"),
        (117, 3, loop.STOPPED, loop.IDLE_RATE),
        (118, 2, loop.RETURN, "001"),
        (121, -1, loop.RETURN, "001"),
        (121, -1, loop.STOPPED, loop.IDLE_RATE),
        (121, -1, loop.STOPPED, loop.IDLE_RATE),
        (121, -1, loop.STOPPED, loop.IDLE_RATE),
    ]
    assert windows[1].vbb_v == pytest.approx(-0.48, abs=1e-12)
    assert windows[3].vbb_v == pytest.approx(-0.48 * 0.98 ** 20.5, abs=1e-9)
    assert windows[4].vbb_v == pytest.approx(-0.48 * 0.98 ** 41, abs=1e-9)
    assert windows[6].vbb_v == pytest.approx(-0.48 * 0.98 ** 41 - 0.12, abs=1e-9)
    assert windows[8].vbb_v == pytest.approx(windows[6].vbb_v * 0.98 ** 10.5, abs=1e-9)
    assert [window.lock for window in windows] == [0, 0, 0, 0, 0, 1, 1, 1, 1, 1, 1, 1, 1]

    # The window at 7.57 us leaves the band, so the loop settles at 8.47 us
    assert loop.settle_us(windows) == pytest.approx(8.47)
    assert loop.late_error(windows) == 2
    assert loop.settle_us(windows[:8]) == loop.NEVER_US


def test_slow_window_moves_are_found():
    parameters = linear_loop(step_v=0.012)
    windows = loop.run(parameters, 60, loop.Draw(start_phase=0.5), end_us=12.1)
    moves, steps, jumps = model_bench.slow_windows(windows, 1.0, parameters)
    assert moves == [3, 1, 3]
    assert steps == pytest.approx([0.12 * 32, (0.329657 - 0.266647) * 32, (0.266647 - 0.21568) * 32],
                                  abs=1e-4)
    assert jumps == 0


def test_slow_jumps_across_the_band_in_either_direction():
    def window(error, rate):
        return loop.Window(0.0, loop.TRACK, 120 - error, 120, error, loop.NEGATIVE, rate,
                           0.0, 0.0, 0, 0, 128)
    parameters = linear_loop()
    assert model_bench.slow_windows([window(-2, "011"), window(2, "001")], 1.0, parameters)[2] == 1
    assert model_bench.slow_windows([window(2, "011"), window(-2, "001")], 1.0, parameters)[2] == 1
    assert model_bench.slow_windows([window(-1, "001"), window(3, "001")], 1.0, parameters)[2] == 0
    assert model_bench.slow_windows([window(-2, "001"), window(1, "001")], 1.0, parameters)[2] == 0
    assert model_bench.slow_windows([window(-2, "011"), window(2, "011")], 1.0, parameters)[2] == 0


def test_pump_that_does_not_move_raises_limit_in_the_fourth_window():
    windows = loop.run(linear_loop(step_v=0.0), 60, loop.Draw(start_phase=0.5), end_us=7.0)
    assert [window.count for window in windows] == [128] * 7
    assert [window.limit for window in windows] == [0, 0, 0, 0, 1, 1, 1]
    assert [window.pump for window in windows[1:]] == [loop.NEGATIVE] * 4 + [loop.STOPPED] * 2
    assert loop.limit_raised(windows)


def stretch(k, counts):
    """LIMIT after each window of a controller fed these counts, PCODE 128."""
    controller = loop.Controller(k)
    controller.calibrate(128)
    limits = []
    for count in counts:
        controller.track(count)
        limits.append(controller.limit)
    return controller, limits


def test_count_stopped_short_of_the_target_raises_limit_after_ten_windows():
    controller, limits = stretch(50, [104] * 12)
    assert controller.target == 100
    assert limits == [0] * 10 + [1, 1]
    assert controller.lock == 0


def test_count_stopped_below_the_target_raises_limit_the_same_way():
    _, limits = stretch(50, [96] * 12)
    assert limits == [0] * 10 + [1, 1]


def test_two_count_move_starts_a_new_stretch():
    _, limits = stretch(50, [106] * 9 + [104] * 9)
    assert not any(limits)
    _, limits = stretch(50, [106] * 9 + [105] * 2)
    assert limits[-1] == 1


def test_count_within_two_locks_and_never_limits():
    controller, limits = stretch(50, [102] * 30)
    assert not any(limits)
    assert controller.lock == 1


def test_floor_count_is_where_the_pump_stops():
    parameters = linear_loop(leak_a=10e-9)
    parameters.neg_step = {rate: loop.Law([-1.0, 0.0], [0.0, 0.004]) for rate in loop.RATES}
    # Ten steps of 4 mV x (VBB + 1 V) a window balance the 0.45 mV that the leak lifts it
    # there, 11.3 mV above -1 V, where the ring runs at 120.45 MHz
    assert loop.floor_count(parameters, loop.Draw()) == pytest.approx(96.36, abs=0.01)
    parameters.neg_step = {rate: loop.Law([-1.0, 0.0], [0.004, 0.004]) for rate in loop.RATES}
    with pytest.raises(ValueError):
        loop.floor_count(parameters, loop.Draw())


def test_dead_ring_fails_calibration():
    parameters = linear_loop()
    parameters.ring = loop.Law([-1.0, 0.0], [30e6, 30e6])
    windows = loop.run(parameters, 60, loop.Draw(start_phase=0.5))
    assert len(windows) == 1 and windows[0].count == 24 and windows[0].limit == 1


def test_leakage_lifts_a_stopped_well_toward_ground():
    parameters = linear_loop(leak_a=10e-9)
    assert loop.leak_slope(parameters, -0.5) == pytest.approx(10e-9 * math.tanh(10) / 20e-12)
    assert loop.leak_slope(parameters, 0.0) == 0.0
    _, _, vbb = loop.run_window(parameters, loop.Draw(), -0.5, loop.STOPPED, loop.IDLE_RATE)
    assert vbb == pytest.approx(-0.5 + 0.5e3 * 900e-9, abs=1e-7)


def test_rule_table_thresholds():
    table = {-20: (loop.NEGATIVE, "111"), -8: (loop.NEGATIVE, "111"), -7: (loop.NEGATIVE, "011"),
             -4: (loop.NEGATIVE, "011"), -3: (loop.NEGATIVE, "001"), -2: (loop.NEGATIVE, "001"),
             -1: (loop.STOPPED, "000"), 0: (loop.STOPPED, "000"), 1: (loop.STOPPED, "000"),
             2: (loop.RETURN, "001"), 3: (loop.RETURN, "001"), 4: (loop.RETURN, "011"),
             7: (loop.RETURN, "011"), 8: (loop.RETURN, "111"), 20: (loop.RETURN, "111")}
    for error, pump in table.items():
        assert loop.pick(error) == pump, error


def test_target_scaling():
    assert loop.scale(60, 128) == 120
    assert loop.scale(60, 129) == 120
    assert loop.scale(63, 511) == 503
    with pytest.raises(ValueError):
        loop.Controller(64)


def test_lock_rises_after_two_near_windows_and_drops_when_loose():
    controller = loop.Controller(60)
    controller.calibrate(128)
    locks = []
    for count in (121, 122, 118, 121, 124, 120):
        controller.track(count)
        locks.append(controller.lock)
    assert locks == [0, 1, 1, 1, 0, 0]


def test_still_wraps_at_the_counter_limit():
    controller = loop.Controller(10)
    controller.calibrate(200)
    for _ in range(3):
        controller.track(511)
    assert controller.far_windows == 0
    controller = loop.Controller(10)
    controller.calibrate(200)
    for _ in range(4):
        controller.track(200)
    assert controller.limit == 1


def test_law_interpolates_extrapolates_and_solves():
    law = loop.Law([0.0, -1.0, -0.5], [160.0, 130.0, 150.0], extrapolate=True)
    assert law(-0.25) == pytest.approx(155.0)
    assert law(-1.5) == pytest.approx(110.0)
    assert law.slope(-0.75) == pytest.approx(40.0)
    assert law.solve(140.0) == pytest.approx(-0.75)
    clamped = loop.Law([0.0, -1.0], [1.0, 3.0])
    assert clamped(-2.0) == 3.0 and clamped(1.0) == 1.0
    with pytest.raises(ValueError):
        loop.Law([0.0, 0.0], [1.0, 2.0])


def test_clock_scale_shortens_the_edges():
    parameters = linear_loop()
    fast = loop.Draw(clock_scale={"001": 1.2, "011": 1.0, "111": 1.0})
    rises = loop.clock_rises(parameters, fast, "001")
    inside = [rise for rise in rises if rise < loop.GATE_S]
    assert inside[:3] == pytest.approx([5e-9 / 1.2, 85e-9 / 1.2, 165e-9 / 1.2])
    assert len(inside) == 12
    assert len(loop.pump_events(parameters, loop.Draw(), loop.NEGATIVE, "111")) == 80
    assert len(loop.pump_events(parameters, loop.Draw(), loop.RETURN, "011")) == 41
    assert len(loop.pump_events(parameters, loop.Draw(), loop.RETURN, "001")) == 21


def test_late_error_and_settling_agree_with_the_lock_figures():
    rows = lock_figures.read_windows(CASES / "windows_settled.log")
    expected = lock_figures.lock_figures(rows, 0.1, -0.4, 8.0)
    windows = [loop.Window(row[0] - 0.1, row[1], row[2], row[3], row[3] - row[2], loop.STOPPED,
                           loop.IDLE_RATE, 0.0, 0.0, row[4], row[5], row[6]) for row in rows]
    assert loop.late_error(windows) == expected["late_error_counts"]
    assert loop.settle_us(windows) == pytest.approx(expected["settle_us"])


def window(end_us, count, target=120):
    return loop.Window(end_us, loop.TRACK, count, target, target - count, loop.STOPPED,
                       loop.IDLE_RATE, 0.0, 0.0, 0, 0, 128)


def test_late_error_takes_the_worst_in_either_order():
    early = [window(2.17, 110)]
    assert loop.late_error(early + [window(8.5, 123), window(9.4, 116)]) == 4
    assert loop.late_error(early + [window(8.5, 116), window(9.4, 123)]) == 4
    assert loop.late_error(early + [window(8.5, 117), window(9.4, 121)]) == 3
    assert loop.late_error(early + [window(8.5, 121), window(9.4, 117)]) == 3
    with pytest.raises(ValueError):
        loop.late_error(early)


def test_worst_and_quantile_in_either_order():
    assert model_bench.worst([3.07, 5.77, 4.87]) == 5.77
    assert model_bench.worst([5.77, 3.07, 4.87]) == 5.77
    values = list(range(1, 1001))
    assert model_bench.quantile(values, 0.999) == 999
    assert model_bench.quantile(values[::-1], 0.999) == 999
    with pytest.raises(ValueError):
        model_bench.worst([])


def test_k_range_takes_lowest_and_highest_in_either_order():
    good = [{"settle_us": 5.0, "late_error_counts": 2, "limit": 0}]
    slow = [{"settle_us": 9.0, "late_error_counts": 2, "limit": 0}]
    limited = [{"settle_us": loop.NEVER_US, "late_error_counts": 9, "limit": 1}]
    sweep = {48: limited, 49: limited, 50: slow, 54: good, 60: good, 63: slow}
    assert model_bench.k_range(sweep) == (54, 60, 49)
    assert model_bench.k_range(dict(reversed(list(sweep.items())))) == (54, 60, 49)
    assert model_bench.k_range({60: slow}) == (-1, -1, -1)


def test_results_are_read():
    results = blocks.read_results(MODEL_CASES / "results_good.log")
    assert results == {"f_mhz": 160.722, "slope_rise": 1.05152e10, "slope_fall": -3.49773e9}
    assert blocks.require(results, ["slope_fall", "f_mhz"], "ring") == [-3.49773e9, 160.722]
    with pytest.raises(blocks.SimulationError):
        blocks.require(results, ["f_mhz", "switch_v"], "ring")


@pytest.mark.parametrize("name", ["results_missing.log", "results_empty.log", "results_garbled.log",
                                  "results_unreadable_value.log", "results_twice.log"])
def test_bad_output_is_refused(name):
    with pytest.raises(blocks.SimulationError):
        blocks.read_results(MODEL_CASES / name)


def test_clock_edges_are_timed_from_the_rate_change():
    rises = blocks.clock_edges(blocks.read_results(MODEL_CASES / "results_clock.log"), "clock")
    assert len(rises) == 11
    assert rises[0] == pytest.approx(10.85e-9)
    assert rises[-1] == pytest.approx(201.8e-9)


def test_pump_steps_read_both_directions():
    results = {"neg_2": -0.450, "neg_6": -0.474, "ret_2": -0.450, "ret_6": -0.450 * 0.98 ** 4}
    neg, ret = blocks.pump_steps(results, "001", "step")
    assert neg == pytest.approx((-0.462, 0.006))
    assert ret[1] == pytest.approx(0.02)
    with pytest.raises(blocks.SimulationError):
        blocks.pump_steps({"neg_2": -0.45, "neg_6": -0.474, "ret_2": -0.45}, "001", "step")


def test_jitter_and_mismatch_from_block_figures():
    found = blocks.Blocks(ring_hz={0.0: 160e6, -1.0: 136e6}, mismatch_hz=[159e6, 160e6, 161e6],
                          switch_v=1.0, noise_v=1e-3, slope_rise=1e10, slope_fall=-5e9,
                          clock_rises_s={}, neg_steps={}, ret_steps={}, seconds=0.0)
    assert found.edge_jitter_s == pytest.approx((0.1e-12, 0.2e-12))
    assert found.period_jitter_s == pytest.approx(math.sqrt(13 * 0.05) * 1e-12)
    assert found.mismatch_sigma == pytest.approx(1 / 160)


def test_decks_fill_every_field():
    deck = blocks.fill("pump_step.sp", {"PRELUDE": ".include header", **blocks.rate_pins("011"),
                                        "NEG_LEVEL": "-0.45", "RET_LEVEL": "-0.45", "STOP": "380n",
                                        "RISES": 8})
    assert "xrate2 off_in" in deck and "xrate1 on_in" in deck and "xrate0 on_in" in deck
    with pytest.raises(blocks.SimulationError):
        blocks.fill("pump_step.sp", {"PRELUDE": ".include header"})


def test_mismatch_prelude_puts_the_seed_ahead_of_the_header(tmp_path):
    setup = blocks.Setup(tmp_path, pathlib.Path("/h.spice"), pathlib.Path("/n.spice"), [])
    lines = setup.prelude(seed=7).splitlines()
    assert lines == [".option seed=7", ".include /h.spice", ".param MC_MM_SWITCH=1", ".include /n.spice"]
    assert setup.prelude().splitlines() == [".include /h.spice", ".include /n.spice"]


def test_lock_deck_takes_the_header_ahead_and_the_macro_by_path():
    import agreement
    source = agreement.LOCK_DECK.read_text()
    text = agreement.lock_deck(source, pathlib.Path("/project"), ".include /h.spice\n.include /n.spice")
    lines = text.splitlines()
    assert lines[0] == source.splitlines()[0]
    assert lines.index(".include /h.spice") < lines.index(".include /project/spice/junwell.sp")
    assert "$ROOT" not in text and "/project/build/cosim/junwell_cosim.vvp" in text
    with pytest.raises(blocks.SimulationError):
        agreement.lock_deck("Lock\n.include other.sp\n", pathlib.Path("/project"), "")


def test_lock_settings_are_read_from_the_deck():
    import agreement
    assert agreement.lock_settings(agreement.LOCK_DECK.read_text()) == (60, 0.513)
    deck = "rk5 k_high k5 50\nrk4 0 k4 50\nrk3 0 k3 50\nrk2 0 k2 50\nrk1 0 k1 50\nrk0 k_high k0 50\n"
    assert agreement.lock_settings(deck + "let en_us = 0.2\n") == (33, 0.2)
    with pytest.raises(blocks.SimulationError):
        agreement.lock_settings(deck)


def test_agreement_ends_the_lock_deck_early():
    import agreement
    source = agreement.LOCK_DECK.read_text()
    assert "let run_end = 10.1u" in source and "let power_end = 8.513u" in source
    text = agreement.shortened(source, 7.3)
    assert "let run_end = 7.3u" in text and "let power_end = 7.3u" in text
    assert "10.1u" not in text and "8.513u" not in text
    assert "let power_end = 2u" in agreement.shortened("let run_end = 9.6u\nlet power_end = 2u\n", 6.9)
    with pytest.raises(blocks.SimulationError):
        agreement.shortened("tran 100p 9.6u\n", 6.9)


def test_transistor_figures_from_a_written_run():
    import agreement
    figures = agreement.transistor_figures(MODEL_CASES / "lock_tt", late_us=loop.LATE_US)
    assert figures["pcode"] == 129
    assert figures["late_count"] == pytest.approx((118 + 120 + 121) / 3)
    assert figures["late_error_counts"] == 2
    assert figures["vbb_lock_v"] == pytest.approx(-0.392814)
    assert figures["loop_ran"] == 1


def test_transistor_loop_that_never_ran_fails():
    import agreement
    figures = agreement.transistor_figures(MODEL_CASES / "lock_flat")
    assert figures["loop_ran"] == 0
    assert figures["late_error_counts"] == lock_figures.FAILED_COUNTS


def test_model_figures_of_the_worked_loop():
    import agreement
    # One phase, half a cycle, is the worked loop above, whose only late window counts 121
    figures = agreement.model_figures(linear_loop(), 60, 8.5, phases=1, late_us=loop.LATE_US)
    assert figures == pytest.approx({"pcode": 128.0, "late_count": 121.0, "late_error_worst": 1,
                                     "vbb_lock_v": -0.24})


def test_parameters_file_labels_the_jitter_an_estimate(tmp_path):
    found = blocks.Blocks(ring_hz={0.0: 160e6, -1.0: 136e6}, mismatch_hz=[159e6, 161e6],
                          switch_v=1.0, noise_v=1e-3, slope_rise=1e10, slope_fall=-5e9,
                          clock_rises_s={rate: [10e-9 * n for n in range(1, 12)] for rate in loop.RATES},
                          neg_steps={rate: [(-0.1, 0.006, 0.0), (-0.5, 0.004, -0.45)] for rate in loop.RATES},
                          ret_steps={rate: [(-0.05, 0.013, -0.05), (-0.5, 0.013, -0.45)] for rate in loop.RATES},
                          seconds=0.0)
    model_bench.write_parameters(tmp_path / "parameters.csv", found)
    rows = (tmp_path / "parameters.csv").read_text().splitlines()
    assert rows[0] == "name,rate,vbb_v,index,value,unit,source"
    jitter = [row for row in rows if row.startswith("jitter_period_fs,")]
    assert jitter == ["jitter_period_fs,,0,,806.226,fs,estimate from .noise of the schematic ring stage"]
    assert "neg_step_mv,111,-0.5,,4,mV,schematic pump clock and pumps" in rows
    assert "clock_mhz,001,,,100,MHz,schematic pump clock and pumps" in rows


def test_block_cache_key_follows_included_files(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    deck = f"Ring\n.include {netlist}\n.end\n"
    first = blocks.cache_key(deck)
    assert blocks.cache_key(deck) == first
    moved = tmp_path / "elsewhere.spice"
    moved.write_text("* cells of another bench\n")
    assert blocks.cache_key(f"Ring\n.include {moved}\n.end\n") == first
    netlist.write_text("* cells\nr1 a 0 1k\n")
    assert blocks.cache_key(deck) != first
    with pytest.raises(blocks.SimulationError):
        blocks.cache_key(f"Ring\n.include {tmp_path / 'missing.spice'}\n")


def test_block_run_reads_a_kept_result_without_simulating(tmp_path):
    deck = "Ring\n.end\n"
    cache = tmp_path / "cache"
    cache.mkdir()
    key = blocks.cache_key(deck)
    (cache / f"{key}.json").write_text('{"folder": "/elsewhere", "results": {"f_mhz": 160.0}}')
    folder = tmp_path / "ring_000"
    assert blocks.run_deck(folder, deck, cache=cache) == {"f_mhz": 160.0}
    assert not (folder / "run.sp").exists()
    assert "/elsewhere" in (folder / "cache.log").read_text()
