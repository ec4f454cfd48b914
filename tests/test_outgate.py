# ---------------------------------------------------------------------------
# test_outgate.py  known-answer tests of the output gate bench's measures
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from benches import measure, outgate
from benches.measure import MeasureError

T = outgate.T_OUT
STEP = 0.39e-12
VDD = 1.2


def gated_clock(t, spans):
    """A square clock of the output period, held low (closed) outside spans."""
    running = np.zeros_like(t, dtype=bool)
    for start, end in spans:
        running |= (t >= start) & (t < end)
    clock = np.where(np.sin(2 * np.pi * t / T) >= 0, 0.3, -0.3)
    return np.where(running, clock, -0.15)


def level(t, changes, first=0.0):
    value = np.full_like(t, first)
    for time, target in changes:
        value[t >= time] = target
    return value


def trace(opens, closes, open_at, close_at, stop):
    """Output running from each open to the next close; OUT_EN edges given apart.

    OUT_EN starts high and the output runs from START on, as after the reset.
    """
    t = np.arange(0, stop, STEP)
    spans = list(zip([outgate.START + 0.5e-9] + opens, closes + [stop]))
    changes = sorted([(time, VDD) for time in open_at] + [(time, 0.0) for time in close_at])
    wave = {"v(en)": level(t, changes, first=VDD)}
    return t, gated_clock(t, spans), wave


def test_delays_of_known_events():
    start = outgate.RST_OPEN + 1e-9
    close_at = [start, start + 6e-9]
    open_at = [start + 3e-9, start + 9e-9]
    closes = [close_at[0] + 1.2e-9, close_at[1] + 0.4e-9]
    opens = [open_at[0] + 1.5e-9, open_at[1] + 0.7e-9]
    t, out, wave = trace(opens, closes, open_at, close_at, start + 12e-9)
    starts, widths, _, _ = measure.pulses(t, out, 0.0, outgate.START, None)
    opening, closing = outgate.delays(t, wave, VDD, starts, widths)
    assert opening == pytest.approx([1.5e-9, 0.7e-9], abs=0.6 * T)
    assert closing == pytest.approx([1.2e-9, 0.4e-9], abs=0.6 * T)


def test_a_gate_that_never_closes_fails():
    start = outgate.RST_OPEN + 1e-9
    t = np.arange(0, start + 6e-9, STEP)
    out = gated_clock(t, [(start - 2e-9, start + 6e-9)])
    wave = {"v(en)": level(t, [(start + 2e-9, 0.0)], first=VDD)}
    starts, widths, _, _ = measure.pulses(t, out, 0.0, outgate.START, None)
    with pytest.raises(MeasureError):
        outgate.delays(t, wave, VDD, starts, widths)


def test_a_gate_that_opens_without_enable_fails():
    start = outgate.RST_OPEN + 1e-9
    closes = [start + 1e-9, start + 5e-9]
    opens = [start + 3e-9]
    t, out, wave = trace(opens, closes, [], [start], start + 8e-9)
    starts, widths, _, _ = measure.pulses(t, out, 0.0, outgate.START, None)
    with pytest.raises(MeasureError):
        outgate.delays(t, wave, VDD, starts, widths)


@pytest.mark.parametrize("lag", [12e-12, 30e-12])
def test_gate_edge_is_measured_from_the_falling_tank_crossing(lag):
    t = np.arange(0, outgate.START + 3e-9, STEP)
    tank = np.sin(2 * np.pi * t / T)
    falling = (np.arange(200) + 0.5) * T
    edge = falling[falling > outgate.START + 1e-9][0] + lag
    link = np.where(t < edge, -0.4, 0.4)
    wave = {"v(tp)": tank, "v(tn)": 0 * tank, "v(gp)": link, "v(gn)": 0 * link}
    assert outgate.gate_edges(t, wave) == pytest.approx([lag], abs=0.5e-12)


def test_gate_edge_needs_a_link_edge():
    t = np.arange(0, outgate.START + 1e-9, STEP)
    wave = {"v(tp)": np.sin(2 * np.pi * t / T), "v(tn)": 0 * t, "v(gp)": 0 * t - 0.4, "v(gn)": 0 * t}
    with pytest.raises(MeasureError):
        outgate.gate_edges(t, wave)
