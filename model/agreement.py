"""Model against transistors at lock"""

import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "bench"))
import blocks  # noqa: E402
import lock_figures  # noqa: E402
import loop  # noqa: E402

LOCK_DECK = ROOT / "bench" / "lock.sp"
MACRO = ".include spice/junwell.sp"
CONTROLLER = ROOT / "build" / "cosim" / "junwell_cosim.vvp"
PHASES = 1000
SEED = 1
BLOCK_WORKERS = 1

# Compare the locked counts over the two windows that end after 5 us from EN
# The loop settles within 4.1 us of EN at tt, so the whole circuit stops at 7.3 us, after
# the windows that end at 6.22 and 7.12 us, in place of the lock bench's 10.1 us.
LATE_US = 5.0
STOP_US = 7.3

# Skip devices whose terminals did not move
# The agreement reads counts and well levels, not the junction peaks that bypass moves.
BYPASS = ".options bypass=1"


def say(text):
    print(text, flush=True)


def figure(name, value):
    print(f"{name} = {value:g}", flush=True)


def lock_deck(source, root, prelude):
    """Put the header, netlist and kit cells ahead of the lock deck and point it at the macro."""
    lines = source.splitlines()
    if not lines or MACRO not in (line.strip() for line in lines):
        raise blocks.SimulationError(f"the lock deck no longer holds '{MACRO}'")
    body = [f".include {root / 'spice' / 'junwell.sp'}" if line.strip() == MACRO else line
            for line in lines[1:]]
    text = "\n".join([lines[0], "", prelude, "", BYPASS, ""] + body) + "\n"
    return text.replace("$ROOT", str(root))


RUN_END = re.compile(r"^let run_end = ([0-9.]+)u\s*$", re.M)
POWER_END = re.compile(r"^let power_end = ([0-9.]+)u\s*$", re.M)


def lock_settings(source):
    """K and EN, as the lock deck sets them."""
    bits = dict(re.findall(r"^rk([0-5])\s+(k_high|0)\s+k\1\s", source, re.M))
    if sorted(bits) != [str(bit) for bit in range(6)]:
        raise blocks.SimulationError("the lock deck's K pins could not be read")
    k = sum(1 << int(bit) for bit, level in bits.items() if level == "k_high")
    enable = re.findall(r"^let en_us = ([0-9.]+)\s*$", source, re.M)
    if len(enable) != 1:
        raise blocks.SimulationError("the lock deck's EN time could not be read")
    return k, float(enable[0])


def shortened(source, stop_us):
    """The lock deck with its run and its power window ended at stop_us."""
    if len(RUN_END.findall(source)) != 1 or len(POWER_END.findall(source)) != 1:
        raise blocks.SimulationError("the lock deck's run end or power window could not be read")
    power_us = min(float(POWER_END.search(source).group(1)), stop_us)
    source = RUN_END.sub(f"let run_end = {stop_us:g}u", source)
    return POWER_END.sub(f"let power_end = {power_us:g}u", source)


def transistor_figures(folder, late_us=LATE_US):
    """PCODE, late count and late error of the whole-circuit run."""
    rows = lock_figures.read_windows(folder / "windows.log")
    run_log = folder / "run.log"
    en_us = lock_figures.read_printed(run_log, "en_us")
    vbb_min_v = lock_figures.read_printed(run_log, "vbb_min_v")
    vbb_lock_v = lock_figures.read_printed(run_log, "vbb_lock_v")
    figures = lock_figures.lock_figures(rows, en_us, vbb_min_v, late_us)
    late = [row[2] for row in rows
            if row[1] in (lock_figures.TRACK, lock_figures.REFRESH) and row[0] > en_us + late_us]
    figures["late_count"] = sum(late) / len(late)
    figures["vbb_lock_v"] = vbb_lock_v
    figures["vbb_min_v"] = vbb_min_v
    return figures


def model_figures(parameters, k, end_us, phases=PHASES, seed=SEED, late_us=LATE_US):
    """PCODE and late count of the model over evenly spread start phases, with jitter."""
    rng = np.random.default_rng(seed)
    pcodes, late, errors, wells = [], [], [], []
    for index in range(phases):
        windows = loop.run(parameters, k, loop.Draw(start_phase=(index + 0.5) / phases), end_us, rng)
        pcodes.append(windows[0].count)
        late += loop.late_counts(windows, late_us)
        errors.append(loop.late_error(windows, late_us))
        wells.append(windows[-1].vbb_v)
    return {"pcode": float(np.mean(pcodes)), "late_count": float(np.mean(late)),
            "late_error_worst": max(errors), "vbb_lock_v": float(np.mean(wells))}


def main():
    began = time.monotonic()
    say("agreement: the loop model over block simulations against the whole circuit on transistors "
        "with the extracted ring")
    setup = blocks.Setup.from_environment()
    if not CONTROLLER.is_file():
        raise blocks.SimulationError(f"{CONTROLLER} is missing; make cosim builds it")
    source = LOCK_DECK.read_text()
    k, en_us = lock_settings(source)
    stop_us = STOP_US
    source = shortened(source, stop_us)

    # Start the whole circuit first, since it takes longest
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]) / "lock"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(lock_deck(source, ROOT, setup.prelude()))
    (folder / ".spiceinit").write_text(blocks.SPICE_INIT)
    say(f"agreement: running the lock deck with K {k} to {stop_us:g} us in {folder}")
    log = open(folder / "run.log", "w")
    lock_run = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    try:
        # Characterise the blocks and run the model beside it
        found = blocks.characterise(setup, say, workers=BLOCK_WORKERS)
        say(f"agreement: block simulations took {found.seconds:.0f} s")
        model = model_figures(found.parameters(), k, stop_us - en_us)
        say(f"agreement: the model ran {PHASES} start phases")
        status = lock_run.wait()
    finally:
        if lock_run.poll() is None:
            lock_run.kill()
            lock_run.wait()
        log.close()
    if status != 0:
        raise blocks.SimulationError(f"the lock deck failed with status {status}, see {folder / 'run.log'}")
    say(f"agreement: the lock deck ended after {time.monotonic() - began:.0f} s")
    transistor = transistor_figures(folder)

    # Report both
    figure("model_pcode", model["pcode"])
    figure("transistor_pcode", transistor["pcode"])
    figure("model_late_count", model["late_count"])
    figure("transistor_late_count", transistor["late_count"])
    figure("count_error", model["late_count"] - transistor["late_count"])
    figure("transistor_late_error_counts", transistor["late_error_counts"])
    figure("model_late_error_worst_counts", model["late_error_worst"])
    figure("model_vbb_lock_v", model["vbb_lock_v"])
    figure("transistor_vbb_lock_v", transistor["vbb_lock_v"])
    if not transistor["loop_ran"]:
        raise blocks.SimulationError(
            f"the transistors' loop did not run: PCODE {transistor['pcode']} and lowest well "
            f"{transistor['vbb_min_v']:.3f} V against 64 to 255 and below -0.1 V")
    say(f"agreement: took {time.monotonic() - began:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (blocks.SimulationError, OSError, ValueError, KeyError) as error:
        print(f"agreement: {error}", flush=True)
        sys.exit(1)
