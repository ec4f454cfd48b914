# ---------------------------------------------------------------------------
# measure.py  crossings, phase, counts, spur and power
# ---------------------------------------------------------------------------
"""Waveform measurements shared by the benches.

Times are in seconds.  Every function refuses an input it cannot read
(mismatched lengths, NaN, time that does not increase, too few events) by
raising MeasureError, so a bench never prints a figure from a broken run.
"""
import numpy as np


class MeasureError(ValueError):
    pass


def _trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError("time and value differ in shape: %s, %s" % (t.shape, v.shape))
    if t.size < 2:
        raise MeasureError("a trace needs two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("trace holds NaN or infinity")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    return t, v


def crossings(t, v, level=0.0, direction=1):
    """Interpolated times where v crosses level: rising (1), falling (-1), both (0)."""
    if direction not in (1, -1, 0):
        raise MeasureError("direction must be 1, -1 or 0")
    t, v = _trace(t, v)
    s = v - level
    above = s >= 0
    rising = np.nonzero(~above[:-1] & above[1:])[0]
    falling = np.nonzero(above[:-1] & ~above[1:])[0]
    if direction == 1:
        index = rising
    elif direction == -1:
        index = falling
    else:
        index = np.sort(np.concatenate([rising, falling]))
    s0, s1 = s[index], s[index + 1]
    return t[index] + (t[index + 1] - t[index]) * (-s0) / (s1 - s0)


def period(t, v, level=0.0, t0=None, t1=None):
    """Mean period between rising crossings in [t0, t1]."""
    edges = _window(crossings(t, v, level, 1), t0, t1)
    if edges.size < 2:
        raise MeasureError("fewer than two rising crossings")
    return (edges[-1] - edges[0]) / (edges.size - 1)


def _window(events, t0, t1):
    events = np.asarray(events, dtype=float)
    if t0 is not None:
        events = events[events >= t0]
    if t1 is not None:
        events = events[events < t1]
    return events


def pulse_centres(t, v, level):
    """Midpoints of each pulse above level (rising, then the next falling crossing)."""
    up = crossings(t, v, level, 1)
    down = crossings(t, v, level, -1)
    centres, widths = [], []
    for start in up:
        after = down[down > start]
        if after.size:
            centres.append(0.5 * (start + after[0]))
            widths.append(after[0] - start)
    if not centres:
        raise MeasureError("no whole pulse above %g" % level)
    return np.array(centres), np.array(widths)


def nearest_offsets(events, centres):
    """For each centre, the nearest event's time minus the centre."""
    events = np.asarray(events, dtype=float)
    centres = np.asarray(centres, dtype=float)
    if events.size == 0 or centres.size == 0:
        raise MeasureError("no events or no centres")
    index = np.searchsorted(events, centres)
    before = events[np.clip(index - 1, 0, events.size - 1)]
    after = events[np.clip(index, 0, events.size - 1)]
    pick = np.where(np.abs(after - centres) < np.abs(before - centres), after, before)
    return pick - centres


def count_edges(t, v, level, t0, t1):
    """Rising crossings of level in [t0, t1)."""
    return int(_window(crossings(t, v, level, 1), t0, t1).size)


def spur_dbc(t, v, t0, ref_period, cycles, harmonic, points_per_cycle=4096):
    """Largest reference sideband against the carrier, in dBc.

    The window holds a whole number of reference cycles, so a locked output
    (harmonic times the reference) and its sidebands fall on exact bins.
    """
    t, v = _trace(t, v)
    if cycles < 1 or harmonic < 2:
        raise MeasureError("need one cycle or more and a harmonic of 2 or more")
    t1 = t0 + cycles * ref_period
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError("spur window %.4g..%.4g s lies outside the trace" % (t0, t1))
    n = cycles * points_per_cycle
    grid = t0 + np.arange(n) * (ref_period / points_per_cycle)
    samples = np.interp(grid, t, v)
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))
    carrier_bin = harmonic * cycles
    carrier = spectrum[carrier_bin]
    if carrier <= 0 or carrier < 0.5 * spectrum.max():
        raise MeasureError("no carrier at harmonic %d of the reference" % harmonic)
    sidebands = spectrum[[carrier_bin - cycles, carrier_bin + cycles]]
    return 20 * np.log10(max(sidebands.max(), 1e-30) / carrier)


def mean_power(t, volts, amps, t0, t1):
    """Average of volts*amps over [t0, t1], trapezoidal."""
    t, volts = _trace(t, volts)
    _, amps = _trace(t, amps)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise MeasureError("power window lies outside the trace")
    grid = np.concatenate([[t0], t[(t > t0) & (t < t1)], [t1]])
    p = np.interp(grid, t, volts) * np.interp(grid, t, amps)
    return np.trapezoid(p, grid) / (t1 - t0)


def pulses(t, v, level=0.0, t0=None, t1=None):
    """Whole pulses between adjacent crossings of level in [t0, t1].

    Returns start times, widths, signs (+1 above level, -1 below) and peaks
    (largest distance from level inside each pulse).
    """
    t, v = _trace(t, v)
    edges = _window(crossings(t, v, level, 0), t0, t1)
    if edges.size < 2:
        raise MeasureError("fewer than two crossings of %g" % level)
    starts, widths, signs, peaks = [], [], [], []
    for start, end in zip(edges[:-1], edges[1:]):
        inside = (t > start) & (t < end)
        if not np.any(inside):
            inside = (t >= start) & (t <= end)
        excursion = v[inside] - level
        peak = np.max(np.abs(excursion)) if excursion.size else 0.0
        middle = np.interp(0.5 * (start + end), t, v) - level
        starts.append(start)
        widths.append(end - start)
        signs.append(1 if middle >= 0 else -1)
        peaks.append(peak)
    return np.array(starts), np.array(widths), np.array(signs), np.array(peaks)


def narrowest_pulse(t, v, period, level=0.0, t0=None, t1=None, runt=0.5):
    """Narrowest whole pulse as a share of period, and its start time.

    A pulse whose peak stays below runt times the median peak of the running
    pulses (those shorter than 1.5 periods) counts as a share of zero.
    """
    if not period > 0:
        raise MeasureError("period must be positive")
    starts, widths, _, peaks = pulses(t, v, level, t0, t1)
    running = widths < 1.5 * period
    if not np.any(running):
        raise MeasureError("no running pulse to set the swing")
    typical = np.median(peaks[running])
    shares = np.where(peaks < runt * typical, 0.0, widths / period)
    worst = int(np.argmin(shares))
    return float(shares[worst]), float(starts[worst])


def envelope(t, v):
    """Largest |v| between neighbouring zero crossings, at each half-cycle's middle."""
    t, v = _trace(t, v)
    edges = crossings(t, v, 0.0, 0)
    if edges.size < 3:
        raise MeasureError("fewer than three zero crossings")
    index = np.searchsorted(t, edges)
    peaks = np.array([np.max(np.abs(v[a:b])) for a, b in zip(index[:-1], index[1:])])
    return 0.5 * (edges[:-1] + edges[1:]), peaks


def settling_time(times, values, final, tolerance):
    """First time from which values stay within tolerance (a share) of final."""
    times, values = _trace(times, values)
    if not final > 0 or not 0 < tolerance < 1:
        raise MeasureError("need a positive final value and a tolerance between 0 and 1")
    outside = np.nonzero(np.abs(values / final - 1) > tolerance)[0]
    if outside.size == 0:
        return times[0]
    if outside[-1] == times.size - 1:
        raise MeasureError("the trace ends outside the tolerance")
    return times[outside[-1] + 1]


def corner_frequency(frequency, gain):
    """First frequency where |gain| falls 3 dB below its first point, log-interpolated."""
    frequency, gain = _trace(frequency, np.abs(gain))
    if frequency[0] <= 0 or gain[0] <= 0:
        raise MeasureError("need positive frequencies and a gain at the first point")
    target = gain[0] / np.sqrt(2)
    below = np.nonzero(gain < target)[0]
    if below.size == 0:
        raise MeasureError("the gain never falls 3 dB")
    index = below[0]
    share = (gain[index - 1] - target) / (gain[index - 1] - gain[index])
    return float(np.exp(np.log(frequency[index - 1])
                        + share * np.log(frequency[index] / frequency[index - 1])))


def interval_counts(reference, events):
    """Length of each interval between events, in whole reference periods.

    Each event is placed by a fractional index among the reference edges, so
    a latency shared by the events, or one that drifts by less than half a
    period from one event to the next, leaves the counts unchanged even where
    the events sit on reference edges.
    """
    reference = np.asarray(reference, dtype=float)
    events = np.asarray(events, dtype=float)
    if reference.ndim != 1 or events.ndim != 1:
        raise MeasureError("reference and events must be lists of times")
    if reference.size < 2 or events.size < 2:
        raise MeasureError("need two reference edges and two events or more")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(events))):
        raise MeasureError("times hold NaN or infinity")
    if np.any(np.diff(reference) <= 0) or np.any(np.diff(events) <= 0):
        raise MeasureError("times do not increase")
    if events[0] < reference[0] or events[-1] >= reference[-1]:
        raise MeasureError("events lie outside the reference edges")
    index = np.searchsorted(reference, events, side="right") - 1
    place = index + (events - reference[index]) / (reference[index + 1] - reference[index])
    return np.rint(np.diff(place)).astype(int)


def duty_cycle(t, v, level, t0=None, t1=None):
    """Mean share of each whole period (rising to rising crossing) spent above level."""
    up = _window(crossings(t, v, level, 1), t0, t1)
    down = crossings(t, v, level, -1)
    if up.size < 2:
        raise MeasureError("fewer than two rising crossings")
    periods = np.diff(up)
    if np.any(np.abs(periods / np.median(periods) - 1) > 0.25):
        raise MeasureError("periods differ by more than 25%: a glitch or a lost edge")
    shares = []
    for start, end in zip(up[:-1], up[1:]):
        fall = down[(down > start) & (down < end)]
        if fall.size != 1:
            raise MeasureError("%d falling crossings in one period" % fall.size)
        shares.append((fall[0] - start) / (end - start))
    return float(np.mean(shares))


def phasor(t, v, frequency, t0, cycles, points_per_cycle=64):
    """Complex peak amplitude of v at frequency over whole cycles from t0."""
    t, v = _trace(t, v)
    if not frequency > 0 or cycles < 1:
        raise MeasureError("need a positive frequency and one cycle or more")
    t1 = t0 + cycles / frequency
    if t0 < t[0] or t1 > t[-1]:
        raise MeasureError("window %.4g..%.4g s lies outside the trace" % (t0, t1))
    grid = t0 + np.arange(cycles * points_per_cycle) / (frequency * points_per_cycle)
    samples = np.interp(grid, t, v)
    return complex(2 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid)))
