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
