# ---------------------------------------------------------------------------
# plant.py  oscillator, injection and dividers around the control logic
# ---------------------------------------------------------------------------
"""The analog loop as the control logic sees it, one reference edge at a time.

Free-running frequency from the codes, with the DAC behind its filter pole:

    f_free = f_centre * (1 - bank_step)**(bank - 16) + dac_gain * (dac - 32)

Output phase phi in output cycles. Between injection pulses it advances at f_free;
a pulse at phase error theta = 2*pi*phi moves it by -g(theta)/(2*pi). g is either the
injection bench's measured curve over a whole output period (`MeasuredCurve`: a tank
crossing at x = -theta*T/(2*pi) from the pulse centre moves to x + g_x(x), so
g(theta) = 2*pi*g_x/T), or a symmetric sine with the same two lock points (`SineCurve`,
theta wrapped to half an output period):

    g(theta) = A * sin(beta * theta / A),   A = 2*pi * lock_range * N,   N = 16.

At regular reference edges that is the iteration of the phase-domain model,

    theta[n+1] = theta[n] + 2*pi*Df/f_ref - g(theta[n]),   Df = f_free - N*f_ref,

which settles where g(theta) = 2*pi*Df/f_ref while min g <= 2*pi*Df/f_ref <= max g:
the output then runs at exactly N*f_ref, and free otherwise. The lock range's edges,
as free-running errors, are min g/(2*pi*N) and max g/(2*pi*N). BB is the sign of
theta at each pulse, wrapped to half an output period (the detector's sample at the
pulse centre, XORed with the crossing's direction; 1: oscillator ahead), retimed on
the reference's falling edge. CLK_CTRL is the reference divided by 8, CLK_WD the output divided by 128, D16
the output divided by 16; each divided edge carries Gaussian jitter from a seeded
generator. The oscillator starts wake_time after en_vco at a random phase, or, with wd_target
set, in phase with the reference and with CLK_WD that long after CLK_CTRL: the phase
between the two clocks is unknown on silicon, and a sweep sets it this way.

`Plant.next_event()` hands out pin changes in time order; `Plant.controls()` takes
the logic's outputs back. Reference faults: `stop_reference`, `chatter_reference`,
`decay_reference` and `restore_reference`.
"""
import heapq
import json
import math
from dataclasses import dataclass

import numpy as np

N = 16                 # output cycles a reference period
CTRL_DIVIDE = 8
WD_DIVIDE = 128


class CurveError(ValueError):
    pass


def wrap(theta, span):
    """Into [-span/2, span/2)."""
    return (theta + span / 2.0) % span - span / 2.0


class SineCurve:
    """Symmetric g with slope beta at both lock points and peak A."""

    def __init__(self, beta, lock_range):
        if not beta > 0 or not lock_range > 0:
            raise CurveError("beta and lock range must be positive")
        self.beta = beta
        self.peak = 2.0 * math.pi * lock_range * N
        self.source = "sine: beta %g, lock range +-%g %%" % (beta, 100 * lock_range)

    def shift(self, theta):
        theta = wrap(theta, math.pi)
        return self.peak * math.sin(self.beta * theta / self.peak)

    def edges(self):
        return -self.peak / (2.0 * math.pi * N), self.peak / (2.0 * math.pi * N)


class MeasuredCurve:
    """The injection bench's g over one output period, on a uniform table."""

    TABLE       = 480        # points over the period
    LARGEST_GAP = 3.0 / 24   # of a period between measured points

    def __init__(self, offsets, shifts, period, source=""):
        x = np.asarray(offsets, dtype=float)
        g = np.asarray(shifts, dtype=float)
        if x.ndim != 1 or x.shape != g.shape or x.size < 8:
            raise CurveError("need at least 8 offsets and as many shifts")
        if not (np.all(np.isfinite(x)) and np.all(np.isfinite(g))):
            raise CurveError("offsets and shifts must be finite")
        if not period > 0 or not math.isfinite(period):
            raise CurveError("period must be positive")
        if np.max(np.abs(g)) >= period / 2.0:
            raise CurveError("a shift of half a period or more")

        # fractions of a period, periodic through the points
        u = wrap(x / period, 1.0)
        order = np.argsort(u)
        u, g = u[order], g[order] / period
        gaps = np.diff(np.concatenate([u, [u[0] + 1.0]]))
        if np.min(gaps) <= 0:
            raise CurveError("two points at one offset")
        if np.max(gaps) > self.LARGEST_GAP:
            raise CurveError("the points leave a gap of %.3g of a period" % np.max(gaps))
        grid = np.arange(self.TABLE) / self.TABLE
        self.table = [float(v) for v in np.interp(grid, u, g, period=1.0)]
        self.period = float(period)
        self.source = source
        self.record = None
        self.lowest = float(np.min(g))
        self.highest = float(np.max(g))

    @classmethod
    def load(cls, path):
        """From the injection bench's record: x_ps, g_ps, period_ps and the run."""
        try:
            with open(path) as handle:
                record = json.load(handle)
        except (OSError, ValueError) as failure:
            raise CurveError("%s: %s" % (path, failure))
        missing = [key for key in ("x_ps", "g_ps", "period_ps", "run") if key not in record]
        if missing:
            raise CurveError("%s lacks %s" % (path, ", ".join(missing)))
        try:
            period = float(record["period_ps"]) * 1e-12
            offsets = [float(v) * 1e-12 for v in record["x_ps"]]
            shifts = [float(v) * 1e-12 for v in record["g_ps"]]
        except (TypeError, ValueError) as failure:
            raise CurveError("%s: %s" % (path, failure))
        curve = cls(offsets, shifts, period, source=str(record["run"]))
        curve.record = record
        return curve

    def shift(self, theta):
        # the crossing leads the pulse centre by theta: x = -theta * T / (2 pi)
        position = (-theta / (2.0 * math.pi)) % 1.0 * self.TABLE
        index = int(position)
        fraction = position - index
        low = self.table[index % self.TABLE]
        high = self.table[(index + 1) % self.TABLE]
        return 2.0 * math.pi * (low + fraction * (high - low))

    def edges(self):
        return self.lowest / N, self.highest / N


@dataclass
class Parameters:
    f_centre: float = 12.8137e9     # Hz, free running at bank 16, DAC 32
    bank_step: float = 0.005        # fraction of f a bank code
    dac_gain: float = 3e6           # Hz a DAC code
    dac_pole: float = 3e6           # Hz, tuning filter
    beta: float = 0.26              # slope of the sine g at a lock point
    lock_range: float = 0.0013      # fraction of the output frequency, sine g
    curve: object = None            # a MeasuredCurve in place of the sine
    jitter: float = 2e-12           # s rms on each divided edge
    ctrl_delay: float = 0.491e-9    # reference edge to CLK_CTRL
    wd_delay: float = 0.3e-9        # output phase to CLK_WD
    wake_time: float = 10e-9        # en_vco to a running oscillator
    chatter_interval: float = 4e-9  # mean time between toggles of a zero-differential input
    runt_width: float = 80e-12      # CLK_CTRL runt of a decaying reference
    seed: int = 1


def free_frequency(params, bank, dac):
    """Free-running output frequency (Hz) at a bank code and a DAC level (codes)."""
    if not 0 <= bank <= 31 or not 0 <= dac <= 63:
        raise ValueError("code out of range: bank %r, dac %r" % (bank, dac))
    return (params.f_centre * (1.0 - params.bank_step) ** (bank - 16)
            + params.dac_gain * (dac - 32))


def phase_curve(params):
    """The measured curve, or the sine of beta and lock range."""
    if params.curve is not None:
        return params.curve
    return SineCurve(params.beta, params.lock_range)


def phase_response(params, theta):
    """g(theta) in rad, theta in rad of the output over a whole period."""
    return phase_curve(params).shift(theta)


def lock_edges(params):
    """Free-running errors (fractions) at the lock range's slow and fast edges."""
    return phase_curve(params).edges()


# reference modes
NORMAL, STOPPED_HIGH, STOPPED_LOW, CHATTER, DECAY = range(5)


class Plant:
    """Oscillator, injection, bang-bang detector and dividers at one reference frequency."""

    def __init__(self, f_ref, params=None):
        self.p = params or Parameters()
        if f_ref <= 0:
            raise ValueError("reference frequency must be positive")
        self.f_ref = f_ref
        self.period = 1.0 / f_ref
        self.rng = np.random.default_rng(self.p.seed)
        self.tau = 1.0 / (2.0 * math.pi * self.p.dac_pole)
        self.curve = phase_curve(self.p)

        # logic outputs
        self.bank = 16
        self.dac = 32
        self.en_vco = False
        self.en_div = False
        self.inject = False

        # oscillator
        self.t = 0.0
        self.phase = 0.0
        self.level = 32.0
        self.running = False
        self.start_time = None
        self.wd_origin = 0.0
        self.wd_next = 0.0
        self.wd_level = 0
        self.wd_delay = self.p.wd_delay
        self.wd_target = None

        # reference and CLK_CTRL
        self.reference_origin = 0.0
        self.n = 0
        self.mode = NORMAL
        self.mode_start = 0.0
        self.decay_periods = 1
        self.stop_after = None
        self.count = 0
        self.ctrl_level = 0
        self.bb = 0
        self.last_edge = None
        self.theta = 0.0

        self.events = []
        self.serial = 0
        self.generated = 0.0
        self.record = False
        self.phase_log = []
        self.ctrl_rises = []
        self.wd_rises = []

    # ---- logic side ----
    def controls(self, t, bank=None, dac=None, en_vco=None, en_div=None, inject=None):
        """Takes the logic's outputs at time t (s); they act from the next reference edge."""
        if bank is not None:
            self.bank = int(bank)
        if dac is not None:
            self.dac = int(dac)
        if en_div is not None:
            self.en_div = bool(en_div)
        if inject is not None:
            self.inject = bool(inject)
        if en_vco is not None and bool(en_vco) != self.en_vco:
            self.en_vco = bool(en_vco)
            if self.en_vco:
                self.start_time = max(t, self.t) + self.p.wake_time
            else:
                self.running = False
                self.start_time = None

    def free_frequency(self):
        return free_frequency(self.p, self.bank, min(max(self.level, 0.0), 63.0))

    def frequency_error(self):
        """Free-running error from N*f_ref, as a fraction."""
        return self.free_frequency() / (N * self.f_ref) - 1.0

    def d16_half_period(self):
        """Half a D16 period (s), or 0 while the oscillator or dividers are off."""
        if not (self.running and self.en_div):
            return 0.0
        return N / (2.0 * self.free_frequency())

    # ---- reference faults ----
    def stop_reference(self, t, high=True, after=None):
        """No edge from t on; the input rests high (last edge rising) or low (falling).
        With `after` = "rise" or "fall", the last edge is the one that next raises or
        lowers CLK_CTRL: "rise" leaves the watchdog the longest wait."""
        if after not in (None, "rise", "fall"):
            raise ValueError("after must be None, 'rise' or 'fall'")
        self.stop_after = after
        self._set_mode(t, STOPPED_HIGH if high else STOPPED_LOW)

    def chatter_reference(self, t):
        """Zero differential from t: refbuf toggles at random."""
        self._set_mode(t, CHATTER)

    def decay_reference(self, t, periods=64):
        """Amplitude dies over `periods`: edges drop out, move late and leave CLK_CTRL runts."""
        self.decay_periods = max(int(periods), 1)
        self._set_mode(t, DECAY)

    def restore_reference(self, t):
        """Regular edges again from t, at a new phase."""
        self.reference_origin = t + self.rng.uniform(0.0, self.period)
        self.n = 0
        self._set_mode(t, NORMAL)

    def _set_mode(self, t, mode):
        self.mode = mode
        self.mode_start = t

    # ---- events ----
    def next_event(self, until=None):
        """(time s, pin, value) of the next pin change, pin CLK_CTRL, CLK_WD or BB;
        None if there is none before `until`."""
        margin = 20.0 * max(self.p.jitter, 1e-12)
        while not self.events or self.events[0][0] > self.generated - margin:
            if until is not None and self.generated > until + margin:
                break
            self._step()
        if not self.events or (until is not None and self.events[0][0] > until):
            return None
        t, _, pin, value = heapq.heappop(self.events)
        return t, pin, value

    def _push(self, t, pin, value):
        self.serial += 1
        heapq.heappush(self.events, (t, self.serial, pin, value))

    def _jitter(self):
        return self.p.jitter * self.rng.standard_normal()

    def _step(self):
        """One reference period of nominal time."""
        start = self.reference_origin + self.n * self.period
        self.n += 1
        stop = start + self.period
        if start < self.generated:
            start = self.generated

        edges = []
        if self.mode == NORMAL:
            if start >= self.mode_start:
                edges.append((start, True))
        elif self.mode in (STOPPED_HIGH, STOPPED_LOW) and self.stop_after is not None:
            # edges go on until the one that moves CLK_CTRL the chosen way
            edges.append((start, True))
            level = 1 if self.stop_after == "rise" else 0
            if (self.count + 1) % (CTRL_DIVIDE // 2) == 0 and self.ctrl_level != level:
                self.stop_after = None
        elif self.mode == CHATTER:
            rate = 1.0 / (2.0 * self.p.chatter_interval)
            t = start + self.rng.exponential(1.0 / rate)
            while t < stop:
                edges.append((t, False))
                t += self.rng.exponential(1.0 / rate)
        elif self.mode == DECAY:
            elapsed = (start - self.mode_start) / self.period
            survive = 1.0 - elapsed / self.decay_periods
            if survive > 0 and self.rng.uniform() < survive:
                edges.append((start + (1.0 - survive) * 30e-12 * self.rng.uniform(), True))
            if survive > 0 and self.rng.uniform() < 0.3 * (1.0 - survive):
                edges.append((start + self.rng.uniform(0.0, self.period), None))

        for t, regular in sorted(edges, key=lambda edge: edge[0]):
            self._advance(t)
            if regular is None:
                self._runt(t)
            else:
                self._edge(t, regular)
        self._advance(stop)
        self.generated = stop
        if self.record and self.running and self.n % CTRL_DIVIDE == 0:
            self.phase_log.append((stop, self.phase))

    def _runt(self, t):
        """A pulse too short for the divider chain that still reaches CLK_CTRL."""
        self.last_edge = t
        other = 1 - self.ctrl_level
        self._push(t, "CLK_CTRL", other)
        self._push(t + self.p.runt_width, "CLK_CTRL", self.ctrl_level)

    def _edge(self, t, regular):
        """A rising edge out of refbuf: injection pulse, BB sample, divider count. Chatter
        (regular False) is no reference edge."""
        if regular is not False:
            self.last_edge = t
        if self.running:
            theta = wrap(2.0 * math.pi * self.phase, 2.0 * math.pi)
            seen = wrap(theta, math.pi)
            if regular:
                self.theta = seen
            if self.inject:
                self.phase -= self.curve.shift(theta) / (2.0 * math.pi)
            sample = 1 if seen > 0 else 0
        else:
            sample = int(self.rng.integers(0, 2))

        # BB retimed on the falling edge, read at the next CLK_CTRL rising edge
        self.count += 1
        if self.count % CTRL_DIVIDE == CTRL_DIVIDE // 2 - 1 and sample != self.bb:
            self.bb = sample
            self._push(t + self.period / 2.0, "BB", sample)

        if self.count % (CTRL_DIVIDE // 2) == 0:
            self.ctrl_level = 1 - self.ctrl_level
            when = t + self.p.ctrl_delay + self._jitter()
            self._push(when, "CLK_CTRL", self.ctrl_level)
            if self.ctrl_level:
                self.ctrl_rises.append(when)
        if len(self.ctrl_rises) > 64:
            del self.ctrl_rises[:32]

    def _advance(self, t):
        """Oscillator and CLK_WD from self.t to t."""
        if t <= self.t:
            return
        self.level += (self.dac - self.level) * (1.0 - math.exp(-(t - self.t) / self.tau))
        if self.en_vco and not self.running and self.start_time is not None \
                and self.start_time <= t:
            self._start(max(self.start_time, self.t))
        span = t - self.t
        if self.running:
            frequency = self.free_frequency()
            begin = self.phase
            self.phase += frequency * span
            if self.en_div:
                while self.wd_next <= self.phase:
                    when = self.t + (self.wd_next - begin) / frequency
                    self.wd_level = 1 - self.wd_level
                    when += self.wd_delay + self._jitter()
                    self._push(when, "CLK_WD", self.wd_level)
                    if self.wd_level:
                        self.wd_rises.append(when)
                        if len(self.wd_rises) > 64:
                            del self.wd_rises[:32]
                    self.wd_next += WD_DIVIDE / 2
            else:
                self.wd_next = self.phase + WD_DIVIDE / 2
        self.t = t

    def _start(self, t):
        """Oscillator and CLK_WD divider from a random state, or placed by wd_target."""
        self.running = True
        self.t = t
        if self.wd_target is None or self.mode != NORMAL:
            self.phase = self.rng.uniform(0.0, 1.0)
            self.wd_next = self.phase + self.rng.uniform(0.0, WD_DIVIDE / 2)
            return

        # in phase with the next reference edge, so injection holds that lock point
        frequency = self.free_frequency()
        edge = self.reference_origin + self.period * math.ceil(
            (t - self.reference_origin) / self.period - 1e-6)
        self.phase = -frequency * (edge - t) % 1.0

        # CLK_WD rising wd_target after the CLK_CTRL rising edge that this one leads to
        ahead = (CTRL_DIVIDE // 2 - 1 - self.count) % CTRL_DIVIDE
        rise = edge + ahead * self.period + self.p.ctrl_delay + self.wd_target - self.wd_delay
        origin = self.phase + frequency * (edge - t) + N * self.f_ref * (rise - edge)
        origin -= WD_DIVIDE * math.floor((origin - self.phase) / WD_DIVIDE)
        if self.wd_level:
            # a falling edge comes first, half a divider cycle either side of the rising one
            origin += -WD_DIVIDE / 2 if origin - WD_DIVIDE / 2 > self.phase else WD_DIVIDE / 2
        self.wd_next = origin

    # ---- observations ----
    def locked(self):
        """Injected, inside the lock range and running."""
        return (self.running and self.inject and self.mode == NORMAL
                and self.inside_lock_range())

    def inside_lock_range(self):
        slow, fast = self.curve.edges()
        return slow <= self.frequency_error() <= fast

    def clock_offset(self):
        """Delay (s) from CLK_CTRL's rising edges to CLK_WD's, as a circular mean over
        the last 16 CLK_CTRL cycles, in [0, one CLK_CTRL period)."""
        if len(self.ctrl_rises) < 4 or len(self.wd_rises) < 4:
            raise ValueError("too few clock edges for an offset")
        cycle = CTRL_DIVIDE * self.period
        rises = np.array(self.wd_rises)
        angles = []
        for edge in self.ctrl_rises[-16:]:
            nearest = rises[np.argmin(np.abs(rises - edge))]
            angles.append(2.0 * math.pi * (nearest - edge) / cycle)
        mean = math.atan2(np.mean(np.sin(angles)), np.mean(np.cos(angles)))
        return (mean / (2.0 * math.pi) * cycle) % cycle
