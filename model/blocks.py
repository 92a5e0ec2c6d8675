"""Block simulations for the loop model"""

import concurrent.futures
import dataclasses
import fcntl
import hashlib
import json
import math
import os
import pathlib
import re
import subprocess
import time

import loop

DECKS = pathlib.Path(__file__).resolve().parent / "decks"

# Keep each block run's results by the text that it simulates
# The model bench and the agreement bench run the same blocks at tt. The first to reach a run
# makes it, and the other waits for it and reads its results. The key covers the deck and
# every file that it includes, so a changed netlist, header or deck runs anew.
CACHE = pathlib.Path(__file__).resolve().parents[1] / "build" / "blocks_cache"
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.M | re.I)
KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
NEEDED_KIT_CELLS = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__dfrtp_1")

# Simulator settings of every run, as signoff gives its own runs
SPICE_INIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""
WORKERS = 1

# Well levels of the block runs
# Straight lines between these points miss the ring's rate at the levels left out (-0.1, -0.3
# and -0.6 V) by at most 0.12 MHz, a tenth of a count, and the pump steps at -0.7 V by under
# 0.5%, from the model bench at tt in the CI run of commit 381becb, which took eight and five
# levels.
RING_LEVELS_V = (0.0, -0.2, -0.45, -0.8, -1.0)
NEG_LEVELS_V = (0.0, -0.2, -0.45, -1.0)
RET_LEVELS_V = (-0.05, -0.2, -0.45, -1.0)
MISMATCH_SEEDS = tuple(range(1, 9))
RING_STAGES = 13

# Steady pump cycles read at each rate, from the second rising clock edge
# Each run lasts long enough for its edges with the clock 20% below its rate at tt.
STEP_CYCLES = {"001": 4, "011": 6, "111": 8}
STEP_STOP_NS = {"001": 620, "011": 460, "111": 400}

# Noise band of the stage
# Noise slower than a ring period moves every edge of that period alike. Above 10 GHz the
# stage's noise density has fallen about 30-fold and runs into the flat floor of its series
# resistances, which the edge does not see.
NOISE_BAND_HZ = (1e8, 1e10)

RESULT_NAME = re.compile(r"[a-z][a-z0-9_]*")


class SimulationError(Exception):
    pass


def read_results(path):
    """Take the lines 'result NAME VALUE' that a deck printed."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no simulator output")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise SimulationError(f"{path}: empty simulator output")
    results = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0] != "result":
            continue
        if len(fields) != 3 or not RESULT_NAME.fullmatch(fields[1]):
            raise SimulationError(f"{path}:{number}: garbled result line {line.strip()!r}")
        try:
            value = float(fields[2])
        except ValueError:
            raise SimulationError(f"{path}:{number}: garbled result line {line.strip()!r}") from None
        if not math.isfinite(value):
            raise SimulationError(f"{path}:{number}: result {fields[1]} is not finite")
        if fields[1] in results:
            raise SimulationError(f"{path}:{number}: result {fields[1]} printed twice")
        results[fields[1]] = value
    return results


def require(results, names, where):
    missing = [name for name in names if name not in results]
    if missing:
        raise SimulationError(f"{where}: the deck printed no {', '.join(missing)}")
    return [results[name] for name in names]


def numbered(results, prefix):
    """Values of prefix_1, prefix_2 and on, up to the first missing number."""
    values = []
    while f"{prefix}_{len(values) + 1}" in results:
        values.append(results[f"{prefix}_{len(values) + 1}"])
    return values


def kit_cells(netlist, folder):
    """Copy the kit cells that the benches use and the netlist lacks."""
    text = pathlib.Path(netlist).read_text()
    missing = [name for name in NEEDED_KIT_CELLS
               if not re.search(rf"^\.subckt\s+{name}\s", text, re.M | re.I)]
    if not missing:
        return []
    if not KIT_CELLS.is_file():
        raise SimulationError(f"{KIT_CELLS}: the kit's cell netlist is missing")
    kit = KIT_CELLS.read_text()
    blocks = []
    for name in missing:
        match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", kit, re.M | re.S | re.I)
        if not match:
            raise SimulationError(f"{KIT_CELLS}: no subcircuit {name}")
        blocks.append(match.group(0))
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "kit_cells.spice"
    path.write_text("* Kit cells that the netlist lacks, copied from the kit at run time\n\n"
                    + "\n\n".join(blocks) + "\n")
    return [path]


@dataclasses.dataclass
class Setup:
    """Where a bench's decks run and what they include."""

    folder: pathlib.Path
    header: pathlib.Path
    netlist: pathlib.Path
    cells: list

    @classmethod
    def from_environment(cls, folder_name="blocks"):
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise SimulationError(f"{', '.join(missing)} not set")
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        for path in (header, netlist):
            if not path.is_file():
                raise SimulationError(f"{path}: missing")
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"]) / folder_name
        return cls(folder, header, netlist, kit_cells(netlist, folder))

    def prelude(self, seed=None):
        """Include lines of a deck, with device mismatch for a seed.

        ngspice keeps the first seed option that it reads, so the seed goes ahead of the
        header, whose own seed is then ignored. A later MC_MM_SWITCH overrides the header's.
        """
        lines = []
        if seed is not None:
            lines.append(f".option seed={seed}")
        lines.append(f".include {self.header}")
        if seed is not None:
            lines.append(".param MC_MM_SWITCH=1")
        lines.append(f".include {self.netlist}")
        lines += [f".include {path}" for path in self.cells]
        return "\n".join(lines)


def fill(template, fields):
    """Write a deck from its template in model/decks."""
    text = (DECKS / template).read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    left = sorted(set(re.findall(r"@[A-Z0-9_]+@", text)))
    if left:
        raise SimulationError(f"{template}: no value for {', '.join(left)}")
    return text


def content_digest(path):
    """Hash of a file's lines without its comment lines, which name the bench that wrote it."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: included by a block deck, but missing")
    lines = [line for line in path.read_text(errors="replace").splitlines() if not line.startswith("*")]
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()


def cache_key(text):
    """Hash of a deck and its simulator settings, with each included file by its contents."""
    text = INCLUDE.sub(lambda match: f".include {content_digest(match.group(1))}", text)
    return hashlib.sha256((SPICE_INIT + text).encode()).hexdigest()


def run_deck(folder, text, cache=CACHE):
    """Run one deck, or read the results of the same deck run before."""
    folder.mkdir(parents=True, exist_ok=True)
    cache.mkdir(parents=True, exist_ok=True)
    key = cache_key(text)
    entry = cache / f"{key}.json"
    with open(cache / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if entry.is_file():
            kept = json.loads(entry.read_text())
            (folder / "cache.log").write_text(f"results of the run in {kept['folder']}, cache entry {key}\n")
            return kept["results"]
        results = simulate(folder, text)
        partial = entry.with_suffix(".part")
        partial.write_text(json.dumps({"folder": str(folder), "results": results}))
        partial.replace(entry)
        return results


def simulate(folder, text):
    """Run one deck in a folder of its own and read its results."""
    (folder / "run.sp").write_text(text)
    (folder / ".spiceinit").write_text(SPICE_INIT)
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise SimulationError(f"{folder}: ngspice exited with {status}")
    return read_results(folder / "run.log")


def rate_pins(rate):
    """Rate pin drives, rate2 first, for a rate code such as '011'."""
    return {f"RATE{2 - bit}": ("on_in" if code == "1" else "off_in") for bit, code in enumerate(rate)}


def slope_lines(switch_v, span_v=0.05):
    """Control lines that time one rising and one falling stage edge across the switching point."""
    low, high = switch_v - span_v, switch_v + span_v
    lines = []
    for edge in ("rise", "fall"):
        lines += [
            f"let {edge}_low = -1",
            f"let {edge}_high = -1",
            f"meas tran {edge}_low when v(xring.n5)={low:.6f} {edge}=8",
            f"meas tran {edge}_high when v(xring.n5)={high:.6f} {edge}=8",
            f"if {edge}_low > 0 and {edge}_high > 0",
            f"  let slope_{edge} = {2 * span_v:.6f}/({edge}_high - {edge}_low)",
            f'  echo "result slope_{edge} $&slope_{edge}"',
            "end",
        ]
    return "\n".join(lines)


def level_name(level):
    return f"{round(abs(level) * 100):03d}"


@dataclasses.dataclass
class Blocks:
    """Figures of the block simulations at one corner."""

    ring_hz: dict            # VBB: ring rate
    mismatch_hz: list        # zero-bias ring rate of each mismatch sample
    switch_v: float
    noise_v: float
    slope_rise: float        # V/s at the switching point
    slope_fall: float
    clock_rises_s: dict      # rate: rising edges from rest, from the rate change
    neg_steps: dict          # rate: list of (mean VBB, well fall per cycle in V, start level)
    ret_steps: dict          # rate: list of (mean VBB, share returned per cycle, start level)
    seconds: float

    @property
    def ring_law(self):
        return loop.Law(list(self.ring_hz), list(self.ring_hz.values()), extrapolate=True)

    @property
    def mismatch_sigma(self):
        samples = self.mismatch_hz
        mean = sum(samples) / len(samples)
        variance = sum((sample - mean) ** 2 for sample in samples) / (len(samples) - 1)
        return math.sqrt(variance) / mean

    @property
    def edge_jitter_s(self):
        return self.noise_v / self.slope_rise, self.noise_v / abs(self.slope_fall)

    @property
    def period_jitter_s(self):
        """Period jitter of the ring, each of its 13 stages making one rising and one falling edge."""
        rise, fall = self.edge_jitter_s
        return math.sqrt(RING_STAGES * (rise ** 2 + fall ** 2))

    def clock_hz(self, rate):
        """Settled clock rate over the last eight periods of the window."""
        rises = self.clock_rises_s[rate]
        return 8 / (rises[-1] - rises[-9])

    def parameters(self):
        return loop.Parameters(
            ring=self.ring_law,
            period_jitter_s=self.period_jitter_s,
            clock_rises_s={rate: tuple(rises) for rate, rises in self.clock_rises_s.items()},
            neg_step={rate: loop.Law([row[0] for row in rows], [row[1] for row in rows], extrapolate=True)
                      for rate, rows in self.neg_steps.items()},
            ret_fraction={rate: loop.Law([row[0] for row in rows], [row[1] for row in rows])
                          for rate, rows in self.ret_steps.items()},
        )


def clock_edges(results, where):
    """Rising clock edges inside the 800 ns window, timed from the rate change."""
    (start,) = require(results, ["start"], where)
    rises = [rise - start for rise in numbered(results, "rise") if rise - start < loop.GATE_S]
    if len(rises) < 10:
        raise SimulationError(f"{where}: only {len(rises)} clock edges in the window")
    return rises


def pump_steps(results, rate, where):
    """Steady steps of both pumps from the second rising clock edge on."""
    cycles = STEP_CYCLES[rate]
    first, last = 2, 2 + cycles
    names = [f"{kind}_{n}" for kind in ("neg", "ret") for n in (first, last)]
    neg_first, neg_last, ret_first, ret_last = require(results, names, where)
    neg = ((neg_first + neg_last) / 2, (neg_first - neg_last) / cycles)
    if ret_first >= 0 or ret_last >= 0:
        raise SimulationError(f"{where}: the return pump's well reached 0 V")
    ret = ((ret_first + ret_last) / 2, 1.0 - (ret_last / ret_first) ** (1.0 / cycles))
    return neg, ret


def characterise(setup, say=print, runner=run_deck, workers=WORKERS):
    """Run every block simulation of the model, at most two at once."""
    began = time.monotonic()

    # Find the stage's switching point and noise first, for the edge slopes
    noise_folder = setup.folder / "stage_noise"
    say("model: running the ring stage noise at its switching point")
    results = runner(noise_folder, fill("stage_noise.sp", {
        "PRELUDE": setup.prelude(), "BAND_LOW": f"{NOISE_BAND_HZ[0]:g}", "BAND_HIGH": f"{NOISE_BAND_HZ[1]:g}"}))
    switch_v, noise_v = require(results, ["switch_v", "noise_v"], noise_folder)

    # List the runs
    jobs = {}
    for level in RING_LEVELS_V:
        slope = slope_lines(switch_v) if level == 0 else ""
        jobs[("ring", level)] = (f"ring_{level_name(level)}", fill("ring_rate.sp", {
            "PRELUDE": setup.prelude(), "LEVEL": f"{level:g}", "SLOPE": slope}))
    for seed in MISMATCH_SEEDS:
        jobs[("mismatch", seed)] = (f"mismatch_{seed}", fill("ring_rate.sp", {
            "PRELUDE": setup.prelude(seed), "LEVEL": "0", "SLOPE": ""}))
    for rate in loop.RATES:
        jobs[("clock", rate)] = (f"clock_{rate}", fill("pump_clock.sp", {
            "PRELUDE": setup.prelude(), **rate_pins(rate)}))
        for neg_level, ret_level in zip(NEG_LEVELS_V, RET_LEVELS_V):
            jobs[("step", rate, neg_level)] = (f"step_{rate}_{level_name(neg_level)}", fill("pump_step.sp", {
                "PRELUDE": setup.prelude(), **rate_pins(rate),
                "NEG_LEVEL": f"{neg_level:g}", "RET_LEVEL": f"{ret_level:g}",
                "STOP": f"{STEP_STOP_NS[rate]}n", "RISES": 2 + STEP_CYCLES[rate]}))

    # Run them, longest first
    order = sorted(jobs, key=lambda key: {"clock": 0, "step": 1, "ring": 2, "mismatch": 3}[key[0]])
    found = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(runner, setup.folder / jobs[key][0], jobs[key][1]): key for key in order}
        for future in concurrent.futures.as_completed(futures):
            key = futures[future]
            found[key] = future.result()
            say(f"model: block run {jobs[key][0]} done")

    # Read the ring
    ring_hz = {}
    for level in RING_LEVELS_V:
        (f_mhz,) = require(found[("ring", level)], ["f_mhz"], jobs[("ring", level)][0])
        ring_hz[level] = f_mhz * 1e6
    slope_rise, slope_fall = require(found[("ring", 0.0)], ["slope_rise", "slope_fall"], "ring_000")
    mismatch_hz = [require(found[("mismatch", seed)], ["f_mhz"], f"mismatch_{seed}")[0] * 1e6
                   for seed in MISMATCH_SEEDS]
    if len(set(mismatch_hz)) == 1:
        raise SimulationError("the mismatch samples did not vary, so mismatch was not on")

    # Read the pump clock and both pumps
    clock_rises_s = {rate: clock_edges(found[("clock", rate)], f"clock_{rate}") for rate in loop.RATES}
    neg_steps = {}
    ret_steps = {}
    for rate in loop.RATES:
        neg_steps[rate] = []
        ret_steps[rate] = []
        for neg_level, ret_level in zip(NEG_LEVELS_V, RET_LEVELS_V):
            name = f"step_{rate}_{level_name(neg_level)}"
            neg, ret = pump_steps(found[("step", rate, neg_level)], rate, name)
            neg_steps[rate].append(neg + (neg_level,))
            ret_steps[rate].append(ret + (ret_level,))

    return Blocks(ring_hz, mismatch_hz, switch_v, noise_v, slope_rise, slope_fall,
                  clock_rises_s, neg_steps, ret_steps, time.monotonic() - began)
