# ---------------------------------------------------------------------------
# logic_measure.py  figures of the logic bench from its records
# ---------------------------------------------------------------------------
"""Measurements on what the logic bench records: pin transitions as (time, value)
lists and output phase samples as (time, cycles) lists, times in seconds."""
import math


class MeasureError(ValueError):
    pass


def _transitions(changes, name, binary=False):
    if changes is None or len(changes) == 0:
        raise MeasureError("no record of %s" % name)
    last = None
    for entry in changes:
        if len(entry) != 2:
            raise MeasureError("garbled record of %s: %r" % (name, entry))
        t, value = entry
        if not isinstance(t, (int, float)) or math.isnan(t) or not isinstance(value, int) \
                or (binary and value not in (0, 1)):
            raise MeasureError("garbled record of %s: %r" % (name, entry))
        if last is not None and t < last:
            raise MeasureError("record of %s goes back in time at %g s" % (name, t))
        last = t
    return changes


def level_at(changes, t, name="signal"):
    """Level of a recorded pin at time t: the last change at or before t."""
    changes = _transitions(changes, name)
    if t < changes[0][0]:
        raise MeasureError("%s has no record before %g s" % (name, t))
    value = changes[0][1]
    for when, level in changes:
        if when > t:
            break
        value = level
    return value


def held_since(changes, level, t_end, name="signal"):
    """Earliest time from which the pin holds `level` up to t_end; None if not at t_end."""
    changes = _transitions(changes, name, binary=True)
    if level_at(changes, t_end, name) != level:
        return None
    since = changes[0][0]
    for when, value in changes:
        if when > t_end:
            break
        if value != level:
            since = None
        elif since is None:
            since = when
    return since


def freeze_periods(last_edge, ref_lost, inj_on, t_end, period):
    """Reference periods from the last reference edge until the codes are frozen
    (REF_LOST high) and injection gated (inj_on low), both held up to t_end."""
    if last_edge is None or period is None or not period > 0:
        raise MeasureError("no last reference edge or period")
    frozen = held_since(ref_lost, 1, t_end, "REF_LOST")
    gated = held_since(inj_on, 0, t_end, "inj_on")
    if frozen is None:
        raise MeasureError("REF_LOST not high at %g s" % t_end)
    if gated is None:
        raise MeasureError("inj_on not low at %g s" % t_end)
    return max(0.0, (max(frozen, gated) - last_edge) / period)


def frequency_deviation_pct(samples, t_start, t_end, nominal):
    """Largest |f/nominal - 1| in %, f from consecutive output phase samples
    (time s, phase in cycles) inside [t_start, t_end]."""
    if not nominal > 0:
        raise MeasureError("nominal frequency must be positive")
    inside = [(t, phase) for t, phase in samples if t_start <= t <= t_end]
    if len(inside) < 2:
        raise MeasureError("fewer than two phase samples in the window")
    worst = 0.0
    for (t0, p0), (t1, p1) in zip(inside, inside[1:]):
        if not t1 > t0:
            raise MeasureError("phase samples out of order at %g s" % t1)
        frequency = (p1 - p0) / (t1 - t0)
        worst = max(worst, abs(frequency / nominal - 1.0) * 100.0)
    return worst


def circular_gaps(offsets, period):
    """Largest gap (s) between phase offsets on a circle of one period, and the
    nearest offset's distance to coincidence."""
    if len(offsets) < 2 or not period > 0:
        raise MeasureError("need two offsets and a period")
    points = sorted(offset % period for offset in offsets)
    gaps = [b - a for a, b in zip(points, points[1:])] + [points[0] + period - points[-1]]
    nearest = min(min(point, period - point) for point in points)
    return max(gaps), nearest


def locking_codes(errors, slow, fast):
    """First and last code of the run of codes whose free-running error (fraction, one
    a code, rising with the code) lies in [slow, fast]; None if no code does."""
    if len(errors) == 0 or not slow < fast:
        raise MeasureError("need codes and a lock range with slow below fast")
    values = [float(error) for error in errors]
    if any(math.isnan(error) for error in values):
        raise MeasureError("garbled free-running error")
    if any(b <= a for a, b in zip(values, values[1:])):
        raise MeasureError("free-running error does not rise with the code")
    inside = [code for code, error in enumerate(values) if slow <= error <= fast]
    if not inside:
        return None
    return inside[0], inside[-1]


def edge_margins(error, slow, fast):
    """Distance (fraction) of a free-running error inside the lock range from its slow
    and fast edges; a negative margin lies beyond that edge."""
    if not slow < fast or any(math.isnan(value) for value in (error, slow, fast)):
        raise MeasureError("need an error and a lock range with slow below fast")
    return error - slow, fast - error


def confirmable_fraction(slow, fast, step, confirm):
    """Share of the DAC grid's positions against the target for which the lock range
    [slow, fast] holds the 2*confirm + 1 codes a confirmation needs; step is one code,
    all as fractions of the target frequency."""
    if not slow < fast or not step > 0 or confirm < 0:
        raise MeasureError("need slow below fast, a positive step and a confirmation")
    width = (fast - slow) / step
    codes = math.floor(width)
    if codes >= 2 * confirm + 1:
        return 1.0
    if codes == 2 * confirm:
        return width - codes
    return 0.0
