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
