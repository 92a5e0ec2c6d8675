"""Loop model bench"""

import csv
import math
import os
import pathlib
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import blocks  # noqa: E402
import loop  # noqa: E402

K = 60
DRAWS = 1000
SWEEP_K = tuple(range(64))
SWEEP_DRAWS = 100
SEED = 1
END_US = 20.2
SWEEP_END_US = 40.0
CLOCK_BAND = 0.2
LOCK_US = 8.0
NOMINAL_RATE = "111"


def say(text):
    print(text, flush=True)


def figure(name, value):
    print(f"{name} = {value:g}", flush=True)


def worst(values):
    values = list(values)
    if not values:
        raise ValueError("no values to take the worst of")
    return max(values)


def quantile(values, share):
    """Empirical quantile: the least value with at least that share of values at or below it."""
    ordered = sorted(values)
    if not ordered:
        raise ValueError("no values to take a quantile of")
    return ordered[max(0, math.ceil(share * len(ordered)) - 1)]


def slow_windows(windows, ring_scale, parameters):
    """Count moves, jumps across the dead band and whole moves of the windows pumped at rate 001."""
    moves, steps, jumps = [], [], 0
    for before, window in zip(windows, windows[1:]):
        if window.rate != "001":
            continue
        moves.append(abs(window.count - before.count))
        steps.append(abs(parameters.ring(window.vbb_v) - parameters.ring(window.vbb_open_v))
                     * ring_scale * loop.GATE_S)
        if (before.error <= -2 and window.error >= 2) or (before.error >= 2 and window.error <= -2):
            jumps += 1
    return moves, steps, jumps


def run_draws(parameters, k, count, rng, mismatch_sigma, end_us=END_US):
    """Run the loop over random draws and keep what each one gives."""
    results = []
    for _ in range(count):
        draw = loop.random_draw(rng, mismatch_sigma, CLOCK_BAND)
        windows = loop.run(parameters, k, draw, end_us, rng)
        moves, steps, jumps = slow_windows(windows, draw.ring_scale, parameters)
        results.append({
            "draw": draw,
            "target": windows[-1].target,
            "undecided": int(loop.undecided(windows)),
            "limit_windows": loop.limit_rise_windows(windows),
            "late_error_counts": loop.late_error(windows),
            "settle_us": loop.settle_us(windows),
            "pcode": windows[0].count,
            "lock_rise_us": loop.lock_rise_us(windows),
            "limit": int(loop.limit_raised(windows)),
            "slow_moves": moves,
            "slow_steps": steps,
            "slow_jumps": jumps,
        })
    return results


def within_reach(parameters, result):
    """A target more than 2 counts above the count at the pump's floor in that draw."""
    return result["target"] > loop.floor_count(parameters, result["draw"]) + loop.BAND


def locks_every_draw(results):
    return all(result["settle_us"] <= LOCK_US and result["late_error_counts"] <= loop.BAND
               for result in results)


def k_range(sweep):
    """Lowest and highest K whose every draw locks, and highest K that raised LIMIT; -1 for none."""
    locking = [k for k, results in sweep.items() if locks_every_draw(results)]
    limiting = [k for k, results in sweep.items() if any(result["limit"] for result in results)]
    return (min(locking) if locking else -1, max(locking) if locking else -1,
            max(limiting) if limiting else -1)


def spread_pct(rows_by_rate):
    """Largest spread over rates at one well level, in percent of the mean there."""
    spreads = []
    for rows in zip(*rows_by_rate.values()):
        values = [row[1] for row in rows]
        spreads.append((max(values) - min(values)) / (sum(values) / len(values)) * 100)
    return max(spreads)


def write_parameters(path, found):
    """Write every block figure that the model takes, with the netlist that it came from."""
    ring = "extracted ring"
    pumps = "schematic pump clock and pumps"
    noise = "estimate from .noise of the schematic ring stage"
    rows = []
    for level, rate in found.ring_hz.items():
        rows.append(("ring_mhz", "", level, "", rate / 1e6, "MHz", ring))
    for index, rate in enumerate(found.mismatch_hz, 1):
        rows.append(("ring_mismatch_mhz", "", 0.0, index, rate / 1e6, "MHz", ring))
    rows.append(("ring_mismatch_pct", "", 0.0, "", found.mismatch_sigma * 100, "%", ring))
    for rate in loop.RATES:
        rows.append(("clock_mhz", rate, "", "", found.clock_hz(rate) / 1e6, "MHz", pumps))
        for index, rise in enumerate(found.clock_rises_s[rate], 1):
            rows.append(("clock_rise_ns", rate, "", index, rise * 1e9, "ns", pumps))
        for level, step, _ in found.neg_steps[rate]:
            rows.append(("neg_step_mv", rate, level, "", step * 1e3, "mV", pumps))
        for level, share, _ in found.ret_steps[rate]:
            rows.append(("ret_step_pct", rate, level, "", share * 100, "%", pumps))
    rise, fall = found.edge_jitter_s
    rows += [
        ("stage_switch_v", "", 0.0, "", found.switch_v, "V", noise),
        ("stage_noise_uv", "", 0.0, "", found.noise_v * 1e6, "uV", noise),
        ("noise_band_low_hz", "", "", "", blocks.NOISE_BAND_HZ[0], "Hz", noise),
        ("noise_band_high_hz", "", "", "", blocks.NOISE_BAND_HZ[1], "Hz", noise),
        ("edge_slope_rise_v_per_ns", "", 0.0, "", found.slope_rise / 1e9, "V/ns", ring),
        ("edge_slope_fall_v_per_ns", "", 0.0, "", found.slope_fall / 1e9, "V/ns", ring),
        ("edge_jitter_rise_fs", "", 0.0, "", rise * 1e15, "fs", noise),
        ("edge_jitter_fall_fs", "", 0.0, "", fall * 1e15, "fs", noise),
        ("jitter_period_fs", "", 0.0, "", found.period_jitter_s * 1e15, "fs", noise),
    ]
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["name", "rate", "vbb_v", "index", "value", "unit", "source"])
        for row in rows:
            writer.writerow([f"{value:.6g}" if isinstance(value, float) else value for value in row])


def main():
    began = time.monotonic()
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    say(f"model: corner {corner}, figures from the loop model over block simulations of the "
        "extracted ring and the schematic ring stage, buffer, pump clock and pumps")
    setup = blocks.Setup.from_environment()
    found = blocks.characterise(setup, say)
    parameters = found.parameters()
    say(f"model: block simulations took {found.seconds:.0f} s")

    # Report the ring
    for level, rate in found.ring_hz.items():
        figure(f"ring_mhz_{blocks.level_name(level)}", rate / 1e6)
    lock_vbb = parameters.ring.solve(parameters.ring(0.0) * K / 64)
    figure("ring_counts_per_v", parameters.ring.slope(lock_vbb) * loop.GATE_S)
    say(f"model: the ring runs at K/64 of its zero-bias rate at {lock_vbb:.3f} V for K {K}")
    say(f"model: ring mismatch from {len(found.mismatch_hz)} fixed-seed samples at 0 V, seeds "
        f"{blocks.MISMATCH_SEEDS[0]} to {blocks.MISMATCH_SEEDS[-1]}")
    figure("ring_mismatch_pct", found.mismatch_sigma * 100)
    figure("ring_mismatch_samples", len(found.mismatch_hz))

    # Report the pump clock and both pumps
    for rate in loop.RATES:
        figure(f"clock_mhz_{rate}", found.clock_hz(rate) / 1e6)
    say(f"model: pump steps below are at rate {NOMINAL_RATE}, and every rate is in parameters.csv")
    for level, step, start in found.neg_steps[NOMINAL_RATE]:
        figure(f"neg_step_mv_{blocks.level_name(start)}", step * 1e3)
    for level, share, start in found.ret_steps[NOMINAL_RATE]:
        if start in (-0.05, -0.45, -1.0):
            figure(f"ret_step_pct_{blocks.level_name(start)}", share * 100)
    for rate in loop.RATES:
        steps = ", ".join(f"{step * 1e3:.2f} mV at {level:.2f} V" for level, step, _ in found.neg_steps[rate])
        shares = ", ".join(f"{share * 100:.3f}% at {level:.2f} V" for level, share, _ in found.ret_steps[rate])
        say(f"model: rate {rate} negative pump {steps}")
        say(f"model: rate {rate} return pump {shares}")
    figure("neg_step_rate_spread_pct", spread_pct(found.neg_steps))
    figure("ret_step_rate_spread_pct", spread_pct(found.ret_steps))

    # Report the jitter estimate
    rise, fall = found.edge_jitter_s
    say(f"model: jitter is an estimate from .noise, since ngspice has no periodic noise analysis: "
        f"{found.noise_v * 1e3:.3f} mV rms from {blocks.NOISE_BAND_HZ[0]:g} to {blocks.NOISE_BAND_HZ[1]:g} Hz "
        f"at the switching point {found.switch_v:.3f} V, over edges of {found.slope_rise / 1e9:.2f} and "
        f"{abs(found.slope_fall) / 1e9:.2f} V/ns, gives {rise * 1e15:.0f} and {fall * 1e15:.0f} fs an edge")
    figure("jitter_period_fs", found.period_jitter_s * 1e15)

    # Run the draws at K = 60
    model_began = time.monotonic()
    say(f"model: running {DRAWS} draws at K {K}")
    rng = np.random.default_rng(SEED)
    results = run_draws(parameters, K, DRAWS, rng, found.mismatch_sigma)
    late = [result["late_error_counts"] for result in results]
    settle = [result["settle_us"] for result in results]
    pcode = np.array([result["pcode"] for result in results], dtype=float)
    figure("late_error_worst_counts", worst(late))
    figure("late_error_p999_counts", quantile(late, 0.999))
    figure("within_2_pct", 100 * sum(error <= loop.BAND for error in late) / len(late))
    figure("settle_worst_us", worst(settle))
    figure("settle_p999_us", quantile(settle, 0.999))
    figure("settle_median_us", float(np.median(settle)))
    figure("pcode_mean", pcode.mean())
    figure("pcode_sigma", pcode.std(ddof=1))
    figure("pcode_min", pcode.min())
    figure("pcode_max", pcode.max())
    figure("lock_rise_worst_us", worst(result["lock_rise_us"] for result in results))
    figure("limit_draws", sum(result["limit"] for result in results))
    moves = [move for result in results for move in result["slow_moves"]]
    steps = [step for result in results for step in result["slow_steps"]]
    say(f"model: {len(moves)} windows ran at rate 001 over the draws")
    figure("slow_move_worst_counts", worst(moves) if moves else 0)
    figure("slow_step_worst_counts", worst(steps) if steps else 0)
    figure("slow_jumps", sum(result["slow_jumps"] for result in results))
    if worst(settle) >= loop.NEVER_US or worst(result["lock_rise_us"] for result in results) >= loop.NEVER_US:
        say(f"model: {loop.NEVER_US:g} us stands for a draw that never settled or never raised LOCK")

    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    with open(folder / "draws.csv", "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["late_error_counts", "settle_us", "pcode"])
        for result in results:
            writer.writerow([result["late_error_counts"], f"{result['settle_us']:.4f}", result["pcode"]])

    # Sweep K
    say(f"model: sweeping K from {SWEEP_K[0]} to {SWEEP_K[-1]}, {SWEEP_DRAWS} draws each over "
        f"{SWEEP_END_US:g} us, each target set against the count at that draw's pump floor at rate 001")
    sweep = {}
    with open(folder / "sweep.csv", "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["k", "settle_worst_us", "settle_median_us", "late_error_worst_counts", "limit_draws",
                         "reachable_draws", "undecided_draws", "false_limit_draws", "limit_windows_worst"])
        for k in SWEEP_K:
            rng = np.random.default_rng([SEED, k])
            sweep[k] = run_draws(parameters, k, SWEEP_DRAWS, rng, found.mismatch_sigma, SWEEP_END_US)
            for result in sweep[k]:
                result["reachable"] = within_reach(parameters, result)
            settle = [result["settle_us"] for result in sweep[k]]
            row = [k, worst(settle), float(np.median(settle)),
                   worst(result["late_error_counts"] for result in sweep[k]),
                   sum(result["limit"] for result in sweep[k]),
                   sum(result["reachable"] for result in sweep[k]),
                   sum(result["undecided"] for result in sweep[k]),
                   sum(result["limit"] and result["reachable"] for result in sweep[k]),
                   max(result["limit_windows"] for result in sweep[k])]
            writer.writerow([f"{value:.4f}" if isinstance(value, float) else value for value in row])
            say(f"model: K {k} settles by {row[1]:.2f} us at worst, {row[2]:.2f} us in the median, "
                f"late error {row[3]} counts at worst, LIMIT in {row[4]} draws by window {row[8]} at "
                f"the latest, {row[5]} draws within reach, {row[6]} with neither LOCK nor LIMIT")
    results = [result for results in sweep.values() for result in results]
    figure("sweep_undecided_draws", sum(result["undecided"] for result in results))
    figure("sweep_false_limit_draws", sum(result["limit"] and result["reachable"] for result in results))
    figure("limit_windows_worst", max(result["limit_windows"] for result in results))
    k_lock_min, k_lock_max, k_limit_max = k_range(sweep)
    locking = [k for k, results in sweep.items() if locks_every_draw(results)]
    if locking and len(locking) != k_lock_max - k_lock_min + 1:
        say(f"model: the K that lock every draw are not one run: {locking}")
    figure("k_lock_min", k_lock_min)
    figure("k_lock_max", k_lock_max)
    figure("k_limit_max", k_limit_max)

    write_parameters(folder / "parameters.csv", found)
    say(f"model: the model took {time.monotonic() - model_began:.0f} s and the bench "
        f"{time.monotonic() - began:.0f} s; draws.csv, sweep.csv and parameters.csv are in {folder}")


if __name__ == "__main__":
    try:
        main()
    except (blocks.SimulationError, OSError, ValueError, KeyError) as error:
        print(f"model: {error}", flush=True)
        sys.exit(1)
