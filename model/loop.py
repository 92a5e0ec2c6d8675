"""Loop model of junwell"""

import bisect
import dataclasses
import math

# Controller timing, as the controller counts it
REF_PERIOD_S = 50e-9
START_PERIODS = 4
GATE_PERIODS = 16
WINDOW_PERIODS = 18
GATE_S = GATE_PERIODS * REF_PERIOD_S
WINDOW_S = WINDOW_PERIODS * REF_PERIOD_S

# Controller limits
MIN_COUNT = 32
LIMIT_WINDOWS = 4
COUNT_MASK = 511
FAR = 8
LOOSE = 4
NEAR = 2

# Stall rule of LIMIT, as the controller numbers it
# A pump that runs without LOCK must move the count STALL_COUNTS toward the target within
# STALL_WINDOWS windows of the count it started from. Two counts, because a stopped count
# reads one count either way. Ten windows, because no draw of the model's sweep whose target
# lay within reach went more than 4 windows without such a move, at any corner.
STALL_WINDOWS = 10
STALL_COUNTS = 2

# EN to the first REF edge that samples it, as in the lock bench
# EN rises at 100 ns there, and the REF edge at 120 ns still finds the enable synchroniser
# in reset, so the edge at 170 ns is the first to take it and the first gate opens 370 ns
# after EN.
ENABLE_TO_SAMPLE_S = 70e-9

# Window states as the controller's window log numbers them
COUNT0 = 2
TRACK = 3

# Figures as the lock bench defines them
BAND = 2
LATE_US = 8.0
NEVER_US = 999.0

NEGATIVE = "negative"
RETURN = "return"
STOPPED = "stopped"
RATES = ("001", "011", "111")
IDLE_RATE = "000"


class Law:
    """Piecewise-linear function through measured points."""

    def __init__(self, xs, ys, extrapolate=False):
        points = sorted(zip((float(x) for x in xs), (float(y) for y in ys)))
        if len(points) < 2:
            raise ValueError("a law needs at least two points")
        self.xs = [x for x, _ in points]
        self.ys = [y for _, y in points]
        if any(b <= a for a, b in zip(self.xs, self.xs[1:])):
            raise ValueError(f"a law needs distinct points, got {self.xs}")
        if not all(math.isfinite(value) for value in self.xs + self.ys):
            raise ValueError("a law needs finite points")
        self.extrapolate = extrapolate

    def segment(self, x):
        if x <= self.xs[0]:
            return 0
        if x >= self.xs[-1]:
            return len(self.xs) - 2
        return bisect.bisect_right(self.xs, x) - 1

    def __call__(self, x):
        if not self.extrapolate:
            if x <= self.xs[0]:
                return self.ys[0]
            if x >= self.xs[-1]:
                return self.ys[-1]
        i = self.segment(x)
        x0, x1 = self.xs[i], self.xs[i + 1]
        y0, y1 = self.ys[i], self.ys[i + 1]
        return y0 + (y1 - y0) * (x - x0) / (x1 - x0)

    def slope(self, x):
        i = self.segment(x)
        return (self.ys[i + 1] - self.ys[i]) / (self.xs[i + 1] - self.xs[i])

    def solve(self, y):
        """Find x where the law takes y, on a law that rises with x."""
        if any(b <= a for a, b in zip(self.ys, self.ys[1:])):
            raise ValueError("solve needs a law that rises with x")
        i = bisect.bisect_right(self.ys, y) - 1
        i = min(max(i, 0), len(self.xs) - 2)
        if not self.extrapolate and not self.ys[0] <= y <= self.ys[-1]:
            raise ValueError(f"{y} lies outside the law")
        x0, x1 = self.xs[i], self.xs[i + 1]
        y0, y1 = self.ys[i], self.ys[i + 1]
        return x0 + (y - y0) * (x1 - x0) / (y1 - y0)


@dataclasses.dataclass
class Parameters:
    """Block figures of one corner."""

    ring: Law                # ring rate in Hz against VBB in V
    period_jitter_s: float   # ring period jitter
    clock_rises_s: dict      # rate code: rising clock edges after the rate starts from rest
    neg_step: dict           # rate code: well fall per negative pump cycle in V, against VBB,
                             # run on to zero below the last point, at the pump's floor
    ret_fraction: dict       # rate code: share of abs(VBB) returned per return pump cycle
    well_f: float = 20e-12
    leak_a: float = 10e-9
    leak_v: float = 0.05


@dataclasses.dataclass
class Draw:
    """What varies from one run to the next."""

    start_phase: float = 0.5   # ring phase at the first gate, in cycles
    ring_scale: float = 1.0    # mismatch, as a scale on the ring rate
    clock_scale: dict = dataclasses.field(default_factory=lambda: {rate: 1.0 for rate in RATES})


@dataclasses.dataclass
class Window:
    """One window as the controller ends it."""

    end_us: float       # from EN
    state: int
    count: int
    target: int
    error: int
    pump: str           # pump that ran during this window's gate
    rate: str
    vbb_open_v: float   # well as the gate opens
    vbb_v: float        # well at the window end
    lock: int           # after this window's decision
    limit: int
    pcode: int


def scale(k, code):
    """Scale the process code to the target, (K x PCODE) >> 6."""
    return (k * code) >> 6


def pick(error):
    """Pick the pump and its rate from e = target - count."""
    if error <= -8:
        return NEGATIVE, "111"
    if error <= -4:
        return NEGATIVE, "011"
    if error <= -2:
        return NEGATIVE, "001"
    if error >= 8:
        return RETURN, "111"
    if error >= 4:
        return RETURN, "011"
    if error >= 2:
        return RETURN, "001"
    return STOPPED, IDLE_RATE


class Controller:
    """Window-end decisions of the controller, register by register."""

    def __init__(self, k):
        if not 0 <= k <= 63:
            raise ValueError(f"K is six bits, got {k}")
        self.k = k
        self.pcode = 0
        self.target = 0
        self.last_count = 0
        self.far_windows = 0
        self.anchor = 0
        self.stall_windows = 0
        self.stall_down = 0
        self.near_windows = 0
        self.lock = 0
        self.limit = 0
        self.failed = False
        self.next_pump = (STOPPED, IDLE_RATE)

    def calibrate(self, count):
        """Latch the zero-bias count as PCODE, or give up on a ring that did not run."""
        self.last_count = count
        if count < MIN_COUNT:
            self.failed = True
            self.limit = 1
            return 0
        self.pcode = count
        self.target = scale(self.k, count)
        error = self.target - count
        self.next_pump = pick(error)
        return error

    def track(self, count):
        """Decide at the end of a tracking window."""
        error = self.target - count
        far = error >= FAR or error <= -FAR
        near = -NEAR <= error <= NEAR
        loose = error >= LOOSE or error <= -LOOSE

        # The controller compares 9-bit sums, which wrap at 511
        still = (count <= (self.last_count + 1) & COUNT_MASK
                 and self.last_count <= (count + 1) & COUNT_MASK)
        self.last_count = count
        self.next_pump = pick(error)

        # Raise lock after two near windows, drop it when loose
        lock = self.lock
        if near:
            if self.near_windows != 0:
                lock = 1
            self.near_windows = min(self.near_windows + 1, 2)
        else:
            self.near_windows = 0
        if loose:
            lock = 0

        # Give up far from a target on a count that stands still
        if far and still:
            if self.far_windows >= LIMIT_WINDOWS - 1:
                self.limit = 1
                lock = 0
            self.far_windows = min(self.far_windows + 1, LIMIT_WINDOWS)
        else:
            self.far_windows = 0

        # Give up near the floor when a pump without LOCK stops moving the count
        # The anchor is the count of the window that started the stretch, and a move of
        # STALL_COUNTS toward the target starts a new stretch.
        down = error <= -NEAR
        pushing = (down or error >= NEAR) and not self.lock
        if down:
            moved = self.anchor >= count + STALL_COUNTS
        else:
            moved = count >= self.anchor + STALL_COUNTS
        if not pushing:
            self.stall_windows = 0
        elif self.stall_windows == 0 or self.stall_down != int(down) or moved:
            self.anchor = count
            self.stall_down = int(down)
            self.stall_windows = 1
        else:
            if self.stall_windows == STALL_WINDOWS:
                self.limit = 1
                lock = 0
            self.stall_windows = min(self.stall_windows + 1, STALL_WINDOWS)
        self.lock = lock
        return error

    def pump(self):
        """Pump of the next gate, stopped once LIMIT is up."""
        if self.failed or self.limit:
            return STOPPED, IDLE_RATE
        return self.next_pump


def ring_rate(parameters, draw, vbb):
    return parameters.ring(vbb) * draw.ring_scale


def leak_slope(parameters, vbb):
    """Rate of rise of the well from the bench leakage, 10 nA x tanh(-VBB/50 mV) toward 0 V."""
    return parameters.leak_a * math.tanh(-vbb / parameters.leak_v) / parameters.well_f


def clock_rises(parameters, draw, rate):
    """Rising clock edges inside one gate, the clock starting from rest as the gate opens."""
    measured = parameters.clock_rises_s[rate]
    if len(measured) < 2:
        raise ValueError(f"rate {rate} needs at least two clock edges")
    settled = (measured[-1] - measured[max(0, len(measured) - 9)]) / min(8, len(measured) - 1)
    rises = list(measured)
    while rises[-1] / draw.clock_scale[rate] < GATE_S:
        rises.append(rises[-1] + settled)
    rises = [rise / draw.clock_scale[rate] for rise in rises]
    return rises


def pump_events(parameters, draw, pump, rate):
    """Times of a pump's half-cycle moves in one gate.

    The negative pump moves the well at each rising and falling clock edge, and every cycle
    that starts inside the gate completes, because its clock gate takes the enable only while
    the clock is low. The return pump shares one branch with the well while the clock is low
    and the other while it is high, starting as soon as it is enabled, and its enable cuts the
    clock, so a low phase after the gate shares nothing.
    """
    rises = clock_rises(parameters, draw, rate)
    events = [0.0] if pump == RETURN else []
    for rise, following in zip(rises, rises[1:]):
        if rise >= GATE_S:
            break
        fall = rise + (following - rise) / 2
        events.append(rise)
        if pump == NEGATIVE or fall < GATE_S:
            events.append(fall)
    return events


def move_well(parameters, pump, rate, vbb):
    """Move the well by half a pump cycle."""
    if pump == NEGATIVE:
        return vbb - max(parameters.neg_step[rate](vbb), 0.0) / 2
    if pump == RETURN:
        kept = 1.0 - parameters.ret_fraction[rate](vbb)
        return vbb * math.sqrt(max(kept, 0.0))
    return vbb


def hold_well(parameters, draw, vbb, duration):
    """Let the well leak for a while, and count the ring cycles meanwhile."""
    middle = vbb + leak_slope(parameters, vbb) * duration / 2
    cycles = ring_rate(parameters, draw, middle) * duration
    return vbb + leak_slope(parameters, middle) * duration, cycles


def run_window(parameters, draw, vbb, pump, rate):
    """Run one window from its gate opening.

    The well moves in sub-steps no longer than half a pump cycle while a pump runs and one
    REF period while none does. It returns the ring cycles inside the gate, the ring cycles
    over the whole window and the well at its end.
    """
    moves = pump_events(parameters, draw, pump, rate) if pump != STOPPED else []
    marks = [(n * REF_PERIOD_S, False) for n in range(1, WINDOW_PERIODS + 1)]
    marks += [(time, True) for time in moves]
    marks.sort()

    time = 0.0
    gate_cycles = 0.0
    window_cycles = 0.0
    for mark, moving in marks:
        if mark > time:
            vbb, cycles = hold_well(parameters, draw, vbb, mark - time)
            window_cycles += cycles
            if mark <= GATE_S + 1e-15:
                gate_cycles += cycles
            time = mark
        if moving:
            vbb = move_well(parameters, pump, rate, vbb)
    return gate_cycles, window_cycles, vbb


def floor_count(parameters, draw, rate="001"):
    """Count at the negative pump's floor, where a window at rate no longer moves the well.

    Rate 001 sets the floor that matters, because the controller pumps at that rate within
    3 counts of its target. The well there is found by bisection between 0 V, where the pump
    pulls the well down, and a level below the pump's last step, where only the leak moves it.
    """
    def net(vbb):
        return run_window(parameters, draw, vbb, NEGATIVE, rate)[2] - vbb

    high = 0.0
    low = min(parameters.neg_step[rate].xs) - 0.5
    if net(high) >= 0 or net(low) <= 0:
        raise ValueError(f"the negative pump at rate {rate} has no floor between {low:.2f} and 0 V")
    for _ in range(40):
        middle = (high + low) / 2
        if net(middle) < 0:
            high = middle
        else:
            low = middle
    return ring_rate(parameters, draw, (high + low) / 2) * GATE_S


def jitter(parameters, rng, cycles, duration):
    """Ring phase wander in cycles over a stretch of cycles, from the period jitter."""
    if rng is None or parameters.period_jitter_s <= 0 or cycles <= 0:
        return 0.0
    rate = cycles / duration
    return parameters.period_jitter_s * rate * math.sqrt(cycles) * rng.standard_normal()


def count_gate(parameters, rng, phase, gate_cycles, window_cycles):
    """Count ring edges in the gate and carry the ring phase to the next gate.

    The ring runs through every window, so its phase at each gate follows from the one before.
    """
    closing = phase + gate_cycles + jitter(parameters, rng, gate_cycles, GATE_S)
    count = min(math.floor(closing) - math.floor(phase), COUNT_MASK)
    rest = window_cycles - gate_cycles
    following = closing + rest + jitter(parameters, rng, rest, WINDOW_S - GATE_S)
    return count, following - math.floor(following)


def run(parameters, k, draw=None, end_us=20.2, rng=None):
    """Run the loop from EN, window by window, up to the last window that ends by end_us."""
    draw = draw or Draw()
    controller = Controller(k)
    open_s = ENABLE_TO_SAMPLE_S + (2 + START_PERIODS) * REF_PERIOD_S
    phase = draw.start_phase % 1.0

    # Count at zero bias with the well clamped
    vbb = 0.0
    gate_cycles = ring_rate(parameters, draw, vbb) * GATE_S
    window_cycles = ring_rate(parameters, draw, vbb) * WINDOW_S
    count, phase = count_gate(parameters, rng, phase, gate_cycles, window_cycles)
    error = controller.calibrate(count)
    open_s += WINDOW_S
    windows = [Window(open_s * 1e6, COUNT0, count, 0, error, STOPPED, IDLE_RATE, vbb, vbb,
                      controller.lock, controller.limit, controller.pcode)]
    if controller.failed:
        return windows

    # Track window by window
    while (open_s + WINDOW_S) * 1e6 <= end_us + 1e-9:
        pump, rate = controller.pump()
        vbb_open = vbb
        gate_cycles, window_cycles, vbb = run_window(parameters, draw, vbb, pump, rate)
        count, phase = count_gate(parameters, rng, phase, gate_cycles, window_cycles)
        error = controller.track(count)
        open_s += WINDOW_S
        windows.append(Window(open_s * 1e6, TRACK, count, controller.target, error, pump, rate,
                              vbb_open, vbb, controller.lock, controller.limit, controller.pcode))
    return windows


def tracking(windows):
    return [window for window in windows if window.state == TRACK]


def late_error(windows, late_us=LATE_US):
    """Worst abs(count - target) over tracking windows that end more than late_us after EN."""
    late = [window for window in tracking(windows) if window.end_us > late_us]
    if not late:
        raise ValueError(f"no tracking window ended after {late_us} us")
    return max(abs(window.count - window.target) for window in late)


def late_counts(windows, late_us=LATE_US):
    late = [window.count for window in tracking(windows) if window.end_us > late_us]
    if not late:
        raise ValueError(f"no tracking window ended after {late_us} us")
    return late


def settle_us(windows):
    """End of the first tracking window after which every window stays within the band."""
    settled_at = None
    for window in tracking(windows):
        inside = abs(window.count - window.target) <= BAND
        if inside and settled_at is None:
            settled_at = window.end_us
        elif not inside:
            settled_at = None
    return NEVER_US if settled_at is None else settled_at


def lock_rise_us(windows):
    """End of the window whose decision first raised LOCK."""
    for window in tracking(windows):
        if window.lock:
            return window.end_us
    return NEVER_US


def limit_raised(windows):
    return any(window.limit for window in windows)


def limit_rise_windows(windows):
    """Tracking windows up to the one whose decision first raised LIMIT, 0 for none."""
    for number, window in enumerate(tracking(windows), start=1):
        if window.limit:
            return number
    return 0


def undecided(windows):
    """A run that ends with neither LOCK nor LIMIT."""
    return not windows[-1].lock and not limit_raised(windows)


def random_draw(rng, mismatch_sigma, clock_band=0.2):
    """Draw a start phase, a ring mismatch scale and a pump clock rate within its band."""
    return Draw(start_phase=rng.random(),
                ring_scale=1.0 + mismatch_sigma * rng.standard_normal(),
                clock_scale={rate: rng.uniform(1.0 - clock_band, 1.0 + clock_band) for rate in RATES})
