# ---------------------------------------------------------------------------
# test_bbpd.py  known-answer tests of the phase detector bench's measures
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from benches import bbpd
from benches.measure import MeasureError

VDD = 1.2


def cycles(offsets_ps, decisions, point=1):
    made = []
    for offset, decision in zip(offsets_ps, decisions):
        cycle = bbpd.Cycle(0.55, point, offset * 1e-12, "")
        cycle.measured = offset * 1e-12
        cycle.decision = decision
        made.append(cycle)
    return made


# threshold
def test_threshold_is_the_midpoint_of_the_flip():
    group = cycles([-3, -1, 1, 3], [1, 1, 0, 0])
    assert bbpd.threshold(group) == pytest.approx(0.0, abs=1e-15)
    group = cycles([2, 4, 6, 8], [1, 1, 0, 0])
    assert bbpd.threshold(group) == pytest.approx(5e-12, abs=1e-15)


def test_threshold_order_does_not_matter():
    group = cycles([3, -3, 1, -1], [0, 1, 0, 1])
    assert bbpd.threshold(group) == pytest.approx(0.0, abs=1e-15)


def test_threshold_needs_a_flip():
    with pytest.raises(MeasureError):
        bbpd.threshold(cycles([-3, 3], [1, 1]))
    with pytest.raises(MeasureError):
        bbpd.threshold(cycles([-3, 3], [0, 0]))


# errors
def test_errors_count_wrong_signs_outside_the_band():
    group = cycles([-5, -2, -0.5, 0.5, 2, 5], [1, 1, 0, 1, 0, 0])
    assert bbpd.errors(group, 0.0) == 0
    group = cycles([-5, -2, -0.5, 0.5, 2, 5], [0, 1, 0, 1, 1, 0])
    assert bbpd.errors(group, 0.0) == 2


def test_errors_follow_the_reference():
    group = cycles([-1, 1, 3, 5], [1, 1, 1, 0])
    assert bbpd.errors(group, 0.0) == 2
    assert bbpd.errors(group, 4e-12) == 0


def test_swapped_sign_is_all_errors():
    group = cycles([-4, -2, 2, 4], [0, 0, 1, 1])
    assert bbpd.errors(group, 0.0) == 4


# schedule and stimulus
def test_alternating_order_toggles():
    order = bbpd.alternating(np.array([-2.0, -1.0, 0.0, 1.0, 2.0]))
    assert order == [-2.0, 2.0, -1.0, 1.0, 0.0]


def test_stimulus_places_the_crossing():
    made = [bbpd.Cycle(0.55, 1, 3e-12, ""), bbpd.Cycle(0.55, -1, -2e-12, "")]
    phase, swing, stop = bbpd.stimulus(made)
    values = np.array(phase.split(), dtype=float).reshape(-1, 2)
    for index, cycle in enumerate(made):
        t = bbpd.centre(index) + cycle.offset
        held = np.interp(bbpd.centre(index), values[:, 0], values[:, 1])
        tank = np.sin(2 * np.pi * bbpd.F_OUT * t - held)
        slope = np.cos(2 * np.pi * bbpd.F_OUT * t - held)
        assert abs(tank) < 1e-6
        assert slope * cycle.point > 0
    assert stop > bbpd.centre(1) + bbpd.T_REF


# clock timing
def clocked(bb_edges):
    t = np.arange(0, 9e-9, 1e-12)
    refc = np.where(((t - 0.05e-9) % bbpd.T_REF) < bbpd.T_REF / 2, VDD, 0.0)
    bb = np.zeros_like(t)
    level = 0.0
    for moment in sorted(bb_edges):
        level = VDD - level
        bb[t >= moment] = level
    return {"time": t, "v(refc)": refc, "v(bb)": bb}


def test_timing_measures_delay_and_margin():
    falls = 0.05e-9 + bbpd.T_REF / 2 + np.arange(6) * bbpd.T_REF
    wave = clocked(falls[1:] + 100e-12)
    delay, margin = bbpd.timing(wave, VDD)
    assert delay == pytest.approx(100e-12, abs=2e-12)
    assert margin == pytest.approx(bbpd.T_REF / 2 - 100e-12, abs=2e-12)


def test_timing_catches_a_change_near_the_proxy_edge():
    falls = 0.05e-9 + bbpd.T_REF / 2 + np.arange(6) * bbpd.T_REF
    edges = list(falls[1:] + 100e-12)
    edges[1] = falls[2] + bbpd.T_REF / 2 - 50e-12
    delay, margin = bbpd.timing(clocked(edges), VDD)
    assert margin == pytest.approx(50e-12, abs=2e-12)
    assert delay == pytest.approx(bbpd.T_REF / 2 - 50e-12, abs=2e-12)


def test_timing_refuses_a_quiet_output():
    with pytest.raises(MeasureError):
        bbpd.timing(clocked([]), VDD)


# input admittance
def test_admittance_of_a_known_capacitor():
    t = np.arange(0, 4e-9, 0.2e-12)
    omega = 2 * np.pi * bbpd.F_OUT
    for farads in (5e-15, 10e-15):
        node = VDD + 0.5 * np.sin(omega * t)
        current = farads * 0.5 * omega * np.cos(omega * t)
        wave = {"time": t, "v(tp)": node, "v(tsp)": node + 200.0 * current}
        y = bbpd.admittance(wave, 1, "tp")
        assert y.imag / omega == pytest.approx(farads, rel=1e-3)
        assert abs(y.real) < 1e-6


def test_admittance_refuses_a_still_tank():
    t = np.arange(0, 4e-9, 0.2e-12)
    wave = {"time": t, "v(tp)": np.full_like(t, VDD), "v(tsp)": np.full_like(t, VDD)}
    with pytest.raises(MeasureError):
        bbpd.admittance(wave, 1, "tp")


def test_timing_against_a_later_sampling_clock():
    falls = 0.05e-9 + bbpd.T_REF / 2 + np.arange(6) * bbpd.T_REF
    wave = clocked(falls[1:] + 100e-12)
    later = np.interp(wave["time"] - 150e-12, wave["time"], wave["v(refc)"])
    wave["v(clk)"] = later
    delay, margin = bbpd.timing(wave, VDD, "v(clk)")
    assert delay == pytest.approx(100e-12, abs=2e-12)
    assert margin == pytest.approx(bbpd.T_REF / 2 - 50e-12, abs=2e-12)


# CLK_CTRL's delay after refc
def divided(lag, wave=None):
    wave = wave or clocked([])
    t = wave["time"]
    first = 0.05e-9 + lag
    wave["v(clk)"] = np.where((t >= first) & (((t - first) % (8 * bbpd.T_REF)) < 4 * bbpd.T_REF),
                              VDD, 0.0)
    return wave


@pytest.mark.parametrize("lag", [150e-12, 400e-12])
def test_divider_lag_is_read_from_refc_rising_edge(lag):
    assert bbpd.divider_lag(divided(lag), VDD) == pytest.approx(lag, abs=2e-12)


def test_divider_lag_needs_a_control_clock():
    wave = clocked([])
    with pytest.raises(MeasureError):
        bbpd.divider_lag(wave, VDD)
    wave["v(clk)"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasureError):
        bbpd.divider_lag(wave, VDD)
