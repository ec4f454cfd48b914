# ---------------------------------------------------------------------------
# test_measure.py  known-answer tests of the waveform measurements
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from benches import measure
from benches.measure import MeasureError

F_OUT = 12.8e9
T_REF = 1.25e-9


def sine(f=F_OUT, phase=0.0, span=10e-9, step=0.39e-12, amplitude=0.5, offset=0.0):
    t = np.arange(0, span, step)
    return t, offset + amplitude * np.sin(2 * np.pi * f * t + phase)


# crossings
def test_rising_crossings_of_a_sine():
    t, v = sine(phase=0.3)
    edges = measure.crossings(t, v, 0.0, 1)
    expected = (np.arange(edges.size) + 1 - 0.3 / (2 * np.pi)) / F_OUT
    assert np.max(np.abs(edges - expected)) < 0.01e-12


def test_falling_crossings_are_half_a_period_later():
    t, v = sine()
    up = measure.crossings(t, v, 0.0, 1)
    down = measure.crossings(t, v, 0.0, -1)
    assert down[0] == pytest.approx(0.5 / F_OUT, abs=0.01e-12)
    assert up[0] == pytest.approx(1.0 / F_OUT, abs=0.01e-12)


def test_crossing_level_is_respected():
    t, v = sine(offset=1.2)
    assert measure.crossings(t, v, 0.0, 1).size == 0
    assert measure.crossings(t, v, 1.2, 1).size > 100


def test_period_catches_a_factor_of_two():
    t, v = sine()
    assert measure.period(t, v) == pytest.approx(1 / F_OUT, rel=1e-5)
    t, v = sine(f=F_OUT / 2)
    assert measure.period(t, v) == pytest.approx(2 / F_OUT, rel=1e-5)


@pytest.mark.parametrize("t, v", [
    (np.array([]), np.array([])),
    (np.arange(5.0), np.arange(4.0)),
    (np.array([0, 1, 1, 2.0]), np.array([0, 1, 0, 1.0])),
    (np.arange(4.0), np.array([0, np.nan, 0, 1])),
])
def test_garbled_traces_fail(t, v):
    with pytest.raises(MeasureError):
        measure.crossings(t, v, 0.0, 1)


def test_period_needs_two_edges():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError):
        measure.period(t, np.sin(2 * np.pi * 1e9 * t - 0.1))


# pulses and phase
def test_pulse_centres_and_widths():
    t = np.arange(0, 5e-9, 0.1e-12)
    v = np.zeros_like(t)
    for start in (1e-9, 2.25e-9, 3.5e-9):
        v[(t >= start) & (t < start + 39e-12)] = 1.0
    centres, widths = measure.pulse_centres(t, v, 0.5)
    assert centres == pytest.approx([1.0195e-9, 2.2695e-9, 3.5195e-9], abs=0.2e-12)
    assert widths == pytest.approx([39e-12] * 3, abs=0.2e-12)


def test_nearest_offsets_keep_their_sign():
    events = np.array([1.0, 2.0, 3.0])
    assert measure.nearest_offsets(events, [1.2, 2.9]) == pytest.approx([-0.2, 0.1])
    assert measure.nearest_offsets(events, [0.5]) == pytest.approx([0.5])


def test_nearest_offsets_refuse_empty_input():
    with pytest.raises(MeasureError):
        measure.nearest_offsets([], [1.0])


# counts
def test_count_edges_over_a_window():
    t, v = sine(f=800e6, phase=-0.5, span=20e-9, step=1e-12)
    assert measure.count_edges(t, v, 0.0, 0.0, 10e-9) == 8
    t, v = sine(f=1.6e9, phase=-0.5, span=20e-9, step=1e-12)
    assert measure.count_edges(t, v, 0.0, 0.0, 10e-9) == 16


# spur
def spurred(lower_dbc, upper_dbc, cycles=16):
    t = np.arange(0, (cycles + 2) * T_REF, 0.39e-12)
    f_ref = 1 / T_REF
    v = np.sin(2 * np.pi * 16 * f_ref * t)
    v += 10 ** (lower_dbc / 20) * np.sin(2 * np.pi * 15 * f_ref * t + 0.4)
    v += 10 ** (upper_dbc / 20) * np.sin(2 * np.pi * 17 * f_ref * t + 1.1)
    return t, v


@pytest.mark.parametrize("lower, upper", [(-40.0, -55.0), (-55.0, -40.0)])
def test_spur_picks_the_larger_sideband(lower, upper):
    t, v = spurred(lower, upper)
    assert measure.spur_dbc(t, v, T_REF, T_REF, 16, 16) == pytest.approx(-40.0, abs=0.1)


def test_spur_of_a_clean_carrier_is_low():
    t, v = spurred(-200, -200)
    assert measure.spur_dbc(t, v, T_REF, T_REF, 16, 16) < -100


def test_spur_refuses_a_missing_carrier():
    t, v = sine(f=6.4e9, span=25e-9)
    with pytest.raises(MeasureError):
        measure.spur_dbc(t, v, T_REF, T_REF, 16, 16)


def test_spur_window_inside_trace():
    t, v = spurred(-40, -60, cycles=4)
    with pytest.raises(MeasureError):
        measure.spur_dbc(t, v, T_REF, T_REF, 16, 16)


# power
def test_mean_power_of_a_square_current():
    t = np.linspace(0, 2e-9, 2001)
    amps = np.where((t % 1e-9) < 0.5e-9, 10e-3, 0.0)
    volts = np.full_like(t, 1.2)
    assert measure.mean_power(t, volts, amps, 0.0, 2e-9) == pytest.approx(6e-3, rel=0.01)
    assert measure.mean_power(t, volts * 2, amps, 0.0, 2e-9) == pytest.approx(12e-3, rel=0.01)


def test_mean_power_window_outside_trace_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        measure.mean_power(t, t * 0 + 1, t * 0 + 1, 0.5e-9, 2e-9)


# pulses of a gated clock
def gated(edges, high=0.4, low=-0.4, closed=-0.15, edge=8e-12, span=3e-9, step=0.39e-12,
          runts=()):
    """Piecewise-linear clock whose level crosses zero exactly at the given times.

    Before the first edge and after the last the trace sits at the closed
    level; pulse i (after edge i) reaches a fifth of its level if i is in runts.
    """
    t = np.arange(0, span, step)
    slope = (high - low) / edge
    knots_t, knots_v = [0.0], [closed]
    rising = True
    for index, crossing in enumerate(edges):
        target = high if rising else low
        if index in runts:
            target *= 0.2
        previous = knots_v[-1]
        knots_t += [crossing - abs(previous) / slope, crossing + abs(target) / slope]
        knots_v += [previous, target]
        rising = not rising
    knots_t += [knots_t[-1] + edge, span]
    knots_v += [closed, closed] if len(edges) % 2 == 0 else [knots_v[-1], knots_v[-1]]
    return t, np.interp(t, knots_t, knots_v)


T_OUT = 1 / F_OUT


def clock_edges(first, count, widths=None):
    """Crossing times of count pulses of half a period, some widths replaced."""
    widths = dict(widths or {})
    times, now = [], first
    for index in range(count + 1):
        times.append(now)
        now += widths.get(index, T_OUT / 2)
    return times


def test_narrowest_pulse_of_a_clean_clock_is_half():
    t, v = gated(clock_edges(0.5e-9, 20))
    share, _ = measure.narrowest_pulse(t, v, T_OUT)
    assert share == pytest.approx(0.5, abs=0.005)


def test_narrowest_pulse_finds_a_narrow_pulse_and_its_time():
    edges = clock_edges(0.5e-9, 20, {6: 0.3 * T_OUT})
    t, v = gated(edges)
    share, start = measure.narrowest_pulse(t, v, T_OUT)
    assert share == pytest.approx(0.30, abs=0.005)
    assert start == pytest.approx(edges[6], abs=0.5e-12)


@pytest.mark.parametrize("first, second", [(0.30, 0.40), (0.40, 0.30)])
def test_narrowest_pulse_picks_the_worst_in_either_order(first, second):
    t, v = gated(clock_edges(0.5e-9, 20, {5: first * T_OUT, 12: second * T_OUT}))
    share, _ = measure.narrowest_pulse(t, v, T_OUT)
    assert share == pytest.approx(0.30, abs=0.005)


def test_narrow_low_pulse_counts_like_a_high_one():
    t, v = gated(clock_edges(0.5e-9, 20, {7: 0.35 * T_OUT}))
    starts, widths, signs, _ = measure.pulses(t, v)
    assert signs[7] == -1 and signs[6] == 1
    share, _ = measure.narrowest_pulse(t, v, T_OUT)
    assert share == pytest.approx(0.35, abs=0.005)


def test_a_runt_of_full_width_counts_as_zero():
    edges = clock_edges(0.5e-9, 20)
    t, v = gated(edges, runts=(9,))
    share, start = measure.narrowest_pulse(t, v, T_OUT)
    assert share == 0.0
    assert start == pytest.approx(edges[9], abs=0.5e-12)


def test_pulse_share_follows_the_period():
    t, v = gated(clock_edges(0.5e-9, 20))
    share, _ = measure.narrowest_pulse(t, v, 2 * T_OUT)
    assert share == pytest.approx(0.25, abs=0.003)


def test_the_closed_gap_is_not_a_pulse_of_its_own_swing():
    edges = clock_edges(0.5e-9, 9) + clock_edges(1.5e-9, 9)
    t, v = gated(edges)
    starts, widths, _, _ = measure.pulses(t, v)
    assert widths.max() > 5 * T_OUT
    share, _ = measure.narrowest_pulse(t, v, T_OUT)
    assert share == pytest.approx(0.5, abs=0.005)


@pytest.mark.parametrize("t, v, period", [
    (np.linspace(0, 1e-9, 100), np.full(100, -0.2), T_OUT),
    (np.arange(4.0), np.array([0, np.nan, 0, 1]), T_OUT),
    (np.arange(5.0), np.arange(4.0), T_OUT),
    (np.linspace(0, 1e-9, 100), np.sin(np.linspace(0, 60, 100)), 0.0),
])
def test_narrowest_pulse_refuses_bad_input(t, v, period):
    with pytest.raises(MeasureError):
        measure.narrowest_pulse(t, v, period)


# envelope, settling_time, corner_frequency
def test_envelope_reads_the_amplitude_and_a_factor_of_two():
    t, v = sine(amplitude=0.5)
    middles, peaks = measure.envelope(t, v)
    assert np.all(np.abs(peaks - 0.5) < 1e-3)
    assert middles[0] == pytest.approx(0.75 / F_OUT, abs=0.01e-12)
    t, v = sine(amplitude=1.0)
    assert np.all(np.abs(measure.envelope(t, v)[1] - 1.0) < 2e-3)


def test_envelope_follows_a_growing_swing():
    t = np.arange(0, 5e-9, 0.39e-12)
    v = (0.1 + 0.2e9 * t) * np.sin(2 * np.pi * F_OUT * t)
    middles, peaks = measure.envelope(t, v)
    assert np.max(np.abs(peaks - (0.1 + 0.2e9 * middles))) < 2e-3


def test_settling_time_of_a_decay_from_either_side():
    t = np.linspace(0, 20e-9, 20001)
    tau = 2e-9
    for sign in (1, -1):
        values = 1 + sign * 0.5 * np.exp(-t / tau)
        assert measure.settling_time(t, values, 1.0, 0.1) == pytest.approx(tau * np.log(5), rel=1e-3)


def test_settling_time_waits_for_the_last_excursion():
    t = np.linspace(0, 10e-9, 101)
    values = np.ones(101)
    values[20] = 1.5
    values[60] = 0.8
    assert measure.settling_time(t, values, 1.0, 0.1) == pytest.approx(t[61])
    values[60] = 1.0
    assert measure.settling_time(t, values, 1.0, 0.1) == pytest.approx(t[21])


@pytest.mark.parametrize("values, final, tolerance", [
    (np.array([1.0, 1.0, 2.0]), 1.0, 0.1),
    (np.array([1.0, np.nan, 1.0]), 1.0, 0.1),
    (np.array([1.0, 1.0, 1.0]), 0.0, 0.1),
    (np.array([1.0, 1.0, 1.0]), 1.0, 1.5),
])
def test_settling_time_refuses_bad_input(values, final, tolerance):
    with pytest.raises(MeasureError):
        measure.settling_time(np.arange(3.0), values, final, tolerance)


@pytest.mark.parametrize("pole", [2e6, 4e6])
def test_corner_frequency_of_one_pole(pole):
    frequency = np.logspace(5, 9, 161)
    gain = 0.49 / np.sqrt(1 + (frequency / pole) ** 2)
    assert measure.corner_frequency(frequency, gain) == pytest.approx(pole, rel=0.01)


@pytest.mark.parametrize("frequency, gain", [
    (np.logspace(5, 9, 10), np.ones(10)),
    (np.logspace(5, 9, 10), np.ones(9)),
    (np.logspace(5, 9, 10), np.r_[np.ones(5), np.nan, np.ones(4)]),
    (np.r_[0.0, np.logspace(5, 9, 9)], np.linspace(1, 0.1, 10)),
])
def test_corner_frequency_refuses_bad_input(frequency, gain):
    with pytest.raises(MeasureError):
        measure.corner_frequency(frequency, gain)


# interval_counts, duty_cycle, phasor
T_IN = 1 / 12.8e9


def divided(count, ratio, latency, slips=(), jitter=0.0):
    """Input edges and divided edges; each slip shortens one interval by a period."""
    reference = np.arange(count * ratio + ratio + 2) * T_IN
    steps = np.full(count, ratio)
    for index in slips:
        steps[index] -= 1
    places = np.r_[0, np.cumsum(steps)][:count]
    wobble = jitter * T_IN * np.where(np.arange(count) % 2, 1, -1)
    return reference, (places + latency) * T_IN + wobble


def test_interval_counts_of_a_clean_divider():
    reference, events = divided(12, 16, 0.3)
    assert list(measure.interval_counts(reference, events)) == [16] * 11
    reference, events = divided(12, 8, 0.3)
    assert list(measure.interval_counts(reference, events)) == [8] * 11


def test_interval_counts_ignore_events_on_the_reference_edges():
    reference, events = divided(12, 16, 2.0, jitter=0.02)
    assert list(measure.interval_counts(reference, events)) == [16] * 11


def test_interval_counts_find_a_slip():
    reference, events = divided(12, 16, 0.4, slips=(5,))
    counts = measure.interval_counts(reference, events)
    assert counts[5] == 15
    assert np.sum(counts != 16) == 1


@pytest.mark.parametrize("reference, events", [
    (np.arange(10.0), np.array([3.0])),
    (np.arange(10.0), np.array([3.0, 2.0, 5.0])),
    (np.arange(10.0), np.array([3.0, np.nan, 5.0])),
    (np.arange(10.0), np.array([3.0, 9.5])),
    (np.array([0.0, 2.0, 1.0, 3.0]), np.array([0.5, 2.5])),
])
def test_interval_counts_refuse_bad_input(reference, events):
    with pytest.raises(MeasureError):
        measure.interval_counts(reference, events)


@pytest.mark.parametrize("share", [0.3, 0.7])
def test_duty_cycle_reads_the_high_share(share):
    t = np.arange(0, 10e-9, 1e-12)
    v = np.where((t % 1e-9) < share * 1e-9, 1.2, 0.0)
    assert measure.duty_cycle(t, v, 0.6, 0.5e-9) == pytest.approx(share, abs=0.003)


def test_duty_cycle_refuses_a_glitch_and_a_flat_trace():
    t = np.arange(0, 10e-9, 1e-12)
    v = np.where((t % 1e-9) < 0.5e-9, 1.2, 0.0)
    v[(t > 4.2e-9) & (t < 4.25e-9)] = 0.0
    with pytest.raises(MeasureError):
        measure.duty_cycle(t, v, 0.6)
    with pytest.raises(MeasureError):
        measure.duty_cycle(t, np.zeros_like(t), 0.6)


def test_phasor_reads_amplitude_and_phase():
    t = np.arange(0, 2e-9, 0.5e-12)
    f = 12.8e9
    value = measure.phasor(t, 0.5 * np.cos(2 * np.pi * f * t + 0.3) + 1.2, f, 0.1e-9, 16)
    assert abs(value) == pytest.approx(0.5, rel=1e-3)
    assert np.angle(value) == pytest.approx(0.3, abs=2e-3)
    value = measure.phasor(t, np.sin(2 * np.pi * f * t), f, 0.1e-9, 16)
    assert abs(value) == pytest.approx(1.0, rel=1e-3)
    assert np.angle(value) == pytest.approx(-np.pi / 2, abs=2e-3)


def test_phasor_window_inside_trace():
    t = np.arange(0, 1e-9, 0.5e-12)
    with pytest.raises(MeasureError):
        measure.phasor(t, np.sin(2 * np.pi * 12.8e9 * t), 12.8e9, 0.5e-9, 16)
