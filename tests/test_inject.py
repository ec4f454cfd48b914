# ---------------------------------------------------------------------------
# test_inject.py  known-answer tests of the phase-response figures
# ---------------------------------------------------------------------------
import glob
import json
import os

import numpy as np
import pytest

from benches import inject
from benches.measure import MeasureError

T = 78.125e-12           # output period
STEP = 0.39e-12
AMPLITUDE = 1.0


def tank_wave(centres, shifts, x0, span=None, dip=0.1):
    """Differential tank: rising crossings at x0 after centres[0] (mod T).

    At each centre the crossings move by the matching shift, smoothly over
    200 ps, and the amplitude dips by `dip` and recovers over 0.5 ns.
    """
    centres = np.asarray(centres, dtype=float)
    span = span or centres[-1] + 2.5e-9
    t = np.arange(0.0, span, STEP)
    delay = np.full_like(t, centres[0] + x0)
    amplitude = np.full_like(t, AMPLITUDE)
    for centre, shift in zip(centres, shifts):
        ramp = np.clip((t - centre) / 200e-12, 0, 1)
        delay += shift * (3 * ramp ** 2 - 2 * ramp ** 3)
        after = t >= centre
        amplitude[after] -= dip * np.exp(-(t[after] - centre) / 150e-12)
    return t, amplitude * np.sin(2 * np.pi * (t - delay) / T)


def sampled(shift_of, offsets):
    """(x, g) points of a known curve at the given offsets."""
    x = np.asarray(offsets, dtype=float)
    return x, np.array([shift_of(value) for value in x])


def grid_offsets(jitter=0.0):
    """24 offsets over a period, each moved at random by up to jitter of their spacing."""
    rng = np.random.default_rng(3)
    spacing = T / inject.POINTS
    x = -T / 2 + np.arange(inject.POINTS) * spacing
    return x + jitter * spacing * rng.uniform(-1, 1, x.size)


def harmonics(p, q):
    """g = -(T/2pi)(p sin th + q/2 sin 2th): beta p+q at the rising point, q-p at the falling."""
    def shift(x):
        th = 2 * np.pi * x / T
        return -(T / (2 * np.pi)) * (p * np.sin(th) + 0.5 * q * np.sin(2 * th))
    return shift


# crossing lines and one pulse
@pytest.mark.parametrize("x0, shift", [(10e-12, -1.5e-12), (-25e-12, 2.0e-12),
                                       (38e-12, 0.3e-12), (0.0, -4e-12)])
def test_pulse_response_reads_offset_and_shift(x0, shift):
    centre = 3e-9
    t, tank = tank_wave([centre], [shift], x0)
    x, g, period = inject.pulse_response(t, tank, centre)
    assert x == pytest.approx(x0, abs=0.02e-12)
    assert g == pytest.approx(shift, abs=0.02e-12)
    assert period == pytest.approx(T, rel=1e-5)


def test_a_swapped_crossing_direction_moves_the_offset_by_half_a_period():
    centre = 3e-9
    t, tank = tank_wave([centre], [-1e-12], 10e-12)
    x, g, _ = inject.pulse_response(t, -tank, centre)
    assert x == pytest.approx(10e-12 - T / 2, abs=0.02e-12)
    assert g == pytest.approx(-1e-12, abs=0.02e-12)


def test_shift_folds_into_one_period():
    centre = 3e-9
    t, tank = tank_wave([centre], [-T / 2 + 2e-12], 0.0)
    _, g, _ = inject.pulse_response(t, tank, centre)
    assert g == pytest.approx(-T / 2 + 2e-12, abs=0.05e-12)
    t, tank = tank_wave([centre], [T / 2 + 2e-12], 0.0)
    _, g, _ = inject.pulse_response(t, tank, centre)
    assert g == pytest.approx(-T / 2 + 2e-12, abs=0.05e-12)


def test_a_lost_crossing_fails():
    centre = 3e-9
    t, tank = tank_wave([centre], [0.0], 5e-12)
    gap = (t > centre - 0.6e-9) & (t < centre - 0.6e-9 + 1.5 * T)
    tank[gap] = 0.5
    with pytest.raises(MeasureError):
        inject.pulse_response(t, tank, centre)


def test_windows_outside_the_trace_fail():
    t, tank = tank_wave([1e-9], [0.0], 5e-12, span=2.5e-9)
    with pytest.raises(MeasureError):
        inject.pulse_response(t, tank, 1e-9)
    t, tank = tank_wave([3e-9], [0.0], 5e-12, span=4e-9)
    with pytest.raises(MeasureError):
        inject.pulse_response(t, tank, 3e-9)


def test_nan_in_the_tank_fails():
    t, tank = tank_wave([3e-9], [0.0], 5e-12)
    tank[len(tank) // 2] = np.nan
    with pytest.raises(MeasureError):
        inject.pulse_response(t, tank, 3e-9)


# curve and figures
def test_linear_curve_gives_beta_and_catches_a_factor_of_two():
    x, g = sampled(lambda v: -0.3 * v, grid_offsets(0.1))
    near = np.abs(x) < T / 4
    beta, g0 = inject.local_slope(x[near], g[near], T, 0.0)
    assert beta == pytest.approx(0.3, rel=0.01)
    assert g0 == pytest.approx(0.0, abs=1e-15)
    x, g = sampled(lambda v: -0.6 * v, grid_offsets(0.1))
    beta, _ = inject.local_slope(x, g, T, 0.0)
    assert beta == pytest.approx(0.6, rel=0.01)


@pytest.mark.parametrize("p, q", [(0.1, 0.3), (0.3, 0.1), (0.3, 0.0)])
def test_sinusoidal_curve_gives_both_betas_with_their_signs(p, q):
    x, g = sampled(harmonics(p, q), grid_offsets(0.15))
    figures = inject.curve_figures(x, g, T)
    # a straight line over +-T/12 reads a sinusoid's slope a few per cent low
    assert figures["beta_rise"] == pytest.approx(p + q, rel=0.06)
    assert figures["beta_fall"] == pytest.approx(q - p, abs=0.03)
    assert np.sign(figures["beta_fall"]) == np.sign(q - p)
    assert figures["beta_rise"] > 0


def test_the_falling_point_is_half_a_period_away():
    # stable at the rising point, unstable at the falling one
    x, g = sampled(harmonics(0.3, 0.0), grid_offsets())
    figures = inject.curve_figures(x, g, T)
    assert figures["beta_rise"] > 0.25
    assert figures["beta_fall"] < -0.25
    assert figures["g0_rise_ps"] == pytest.approx(0.0, abs=1e-3)


def test_curve_grid_lock_range_and_extremes():
    shift = harmonics(0.2, 0.0)
    x, g = sampled(shift, grid_offsets(0.2))
    figures = inject.curve_figures(x, g, T)
    amplitude = 0.2 * T / (2 * np.pi)
    for k in (0, 6, 12, 18):
        assert figures["g_%02d_ps" % k] * 1e-12 == pytest.approx(shift(k * T / 24), abs=0.05 * amplitude)
    assert figures["g_06_ps"] < 0 < figures["g_18_ps"]
    assert figures["g_max_ps"] * 1e-12 == pytest.approx(amplitude, rel=0.05)
    assert figures["g_min_ps"] * 1e-12 == pytest.approx(-amplitude, rel=0.05)
    assert figures["lock_range_pct"] == pytest.approx(100 * (g.max() - g.min()) / 2 / 1.25e-9, rel=1e-9)
    assert figures["lock_range_pct"] == pytest.approx(100 * amplitude / 1.25e-9, rel=0.05)


def test_curve_is_periodic_across_the_fold():
    x, g = sampled(lambda v: 1e-12 + 0.0 * v, grid_offsets())
    x = x + T    # offsets one period late fold back
    grid = inject.curve(x, g, T)
    assert grid == pytest.approx(np.full(inject.POINTS, 1e-12), abs=1e-18)


@pytest.mark.parametrize("count", [0, 5])
def test_too_few_points_fail(count):
    x, g = sampled(lambda v: -0.3 * v, grid_offsets()[:count])
    with pytest.raises(MeasureError):
        inject.curve_figures(x, g, T)


def test_a_gap_in_the_offsets_fails():
    x, g = sampled(lambda v: -0.3 * v, grid_offsets())
    keep = (x < -10e-12) | (x > 15e-12)
    with pytest.raises(MeasureError):
        inject.curve(x[keep], g[keep], T)


def test_no_points_near_a_lock_point_fail():
    x, g = sampled(lambda v: -0.3 * v, grid_offsets())
    keep = np.abs(x) > T / 12
    with pytest.raises(MeasureError):
        inject.local_slope(x[keep], g[keep], T, 0.0)


def test_nan_shift_fails():
    x, g = sampled(lambda v: -0.3 * v, grid_offsets())
    g[3] = np.nan
    with pytest.raises(MeasureError):
        inject.curve_figures(x, g, T)


# conductance table and window
def test_conductance_lookup_is_bilinear_and_bounded():
    gates = np.linspace(0.0, 3.0, 31)
    sources = np.linspace(0.3, 2.2, 20)
    table = 1e-3 * (2 * gates[:, None] - sources[None, :])
    found = inject.conductance(gates, sources, table, [1.234, 2.5], [0.777, 1.2])
    assert found == pytest.approx(1e-3 * np.array([2 * 1.234 - 0.777, 5.0 - 1.2]), rel=1e-9)
    with pytest.raises(MeasureError):
        inject.conductance(gates, sources, table, [3.2], [1.0])
    with pytest.raises(MeasureError):
        inject.conductance(gates, sources, table, [1.0], [0.1])


def test_conductance_table_from_a_sweep():
    gate_axis = np.arange(*inject.SWEEP_GATE[:2], inject.SWEEP_GATE[2])
    gate_axis = np.append(gate_axis, inject.SWEEP_GATE[1])
    n_gate = int(round((inject.SWEEP_GATE[1] - inject.SWEEP_GATE[0]) / inject.SWEEP_GATE[2])) + 1
    n_source = int(round((inject.SWEEP_SOURCE[1] - inject.SWEEP_SOURCE[0]) / inject.SWEEP_SOURCE[2])) + 1
    gates = inject.SWEEP_GATE[0] + inject.SWEEP_GATE[2] * np.arange(n_gate)
    sources = inject.SWEEP_SOURCE[0] + inject.SWEEP_SOURCE[2] * np.arange(n_source)
    g_of = 1e-3 * np.clip(gates[None, :] - sources[:, None] - 0.5, 0, None)
    wave = {"v(g)": np.tile(gates, n_source), "v(c)": np.repeat(sources, n_gate),
            "i(vdp)": -(g_of * 2 * inject.SWEEP_DIFF).ravel()}
    g_axis, s_axis, table = inject.conductance_table(wave)
    j = int(np.argmin(np.abs(s_axis - 1.2)))
    i = int(np.argmin(np.abs(g_axis - 2.2)))
    assert table[i, j] == pytest.approx(1e-3 * (g_axis[i] - s_axis[j] - 0.5), rel=1e-9)
    with pytest.raises(MeasureError):
        inject.conductance_table({"v(g)": wave["v(g)"][:-1], "v(c)": wave["v(c)"][:-1],
                                  "i(vdp)": wave["i(vdp)"][:-1]})
    with pytest.raises(MeasureError):
        inject.conductance_table({"v(g)": wave["v(g)"], "v(c)": wave["v(c)"]})


def test_window_width_of_a_trapezoid():
    t = np.arange(0, 1e-9, 0.1e-12)
    centre = 0.5e-9
    # 20 ps flat top, 20 ps edges: 40 ps wide at half its peak
    g = 10e-3 * np.clip((30e-12 - np.abs(t - centre)) / 20e-12, 0, 1)
    width, peak = inject.window_width(t, g, centre, 78e-12)
    assert width == pytest.approx(40e-12, abs=0.2e-12)
    assert peak == pytest.approx(10e-3)
    with pytest.raises(MeasureError):
        inject.window_width(t, np.full_like(t, 1e-3), centre, 78e-12)


# one run's analysis, end to end
def synthetic_run(x0, shifts, delay=80e-12, missing=None):
    rises = inject.REF_START + inject.REF_PERIOD * np.arange(4)
    rises = np.append(rises, rises[-1] + inject.PAIR_PERIODS * T - T / 2 - T / inject.POINTS)
    edges = inject.edge_times(rises)
    centres = edges[1:] + delay
    t, tank = tank_wave(centres, [0.0] * (centres.size - 2) + list(shifts), 0.0,
                        span=rises[-1] + inject.TAIL)
    # place the crossing x0 after the first measured pulse
    t_shift = (centres[-2] + x0) - (centres[0] + np.round((centres[-2] - centres[0]) / T) * T)
    t, tank = tank_wave(centres, [0.0] * (centres.size - 2) + list(shifts), t_shift,
                        span=rises[-1] + inject.TAIL)
    gate = np.full_like(t, 0.6)
    for centre in centres:
        gate += 1.6 * np.clip((35e-12 - np.abs(t - centre)) / 15e-12, 0, 1)
    wave = {"time": t, "v(tp)": 1.2 + 0.5 * tank, "v(tn)": 1.2 - 0.5 * tank, "v(pg)": gate}
    if missing:
        del wave[missing]
    gates = np.linspace(0, 3.0, 151)
    sources = np.linspace(0.3, 2.2, 96)
    table = 1e-3 * np.clip(gates[:, None] - sources[None, :] - 0.4, 0, None) * 10
    return wave, rises, (gates, sources, table)


def test_analyse_run_reads_both_pulses():
    wave, rises, table = synthetic_run(-12e-12, [-1.0e-12, 0.5e-12])
    found, levels = inject.analyse_run(wave, rises, table)
    assert found[0]["x"] == pytest.approx(-12e-12, abs=0.05e-12)
    assert found[0]["g"] == pytest.approx(-1.0e-12, abs=0.05e-12)
    # the second pulse: PAIR_PERIODS periods later less T/2 + T/24, after the first shift
    expected = inject.fold(-12e-12 + T / 2 + T / 24 - 1.0e-12, T)
    assert found[1]["x"] == pytest.approx(expected, abs=0.05e-12)
    assert found[1]["g"] == pytest.approx(0.5e-12, abs=0.05e-12)
    assert levels["gate_peak"] == pytest.approx(2.2, abs=0.01)
    assert levels["gate_low"] == pytest.approx(0.6, abs=0.01)
    assert levels["vds"] == pytest.approx(1.0, abs=0.01)
    span = wave["time"] >= found[0]["centre"] + inject.BEFORE[0]
    gate, tp, tn = wave["v(pg)"][span], wave["v(tp)"][span], wave["v(tn)"][span]
    assert levels["vg_tank"] == pytest.approx(max(np.max(np.abs(gate - tp)), np.max(np.abs(gate - tn))))
    assert 1.3 < levels["vg_tank"] <= 2.2 - 0.7
    assert 0 < found[0]["cond_window"] < 70e-12


@pytest.mark.parametrize("missing", ["v(pg)", "v(tn)", "time"])
def test_analyse_run_without_a_vector_fails(missing):
    wave, rises, table = synthetic_run(-12e-12, [-1.0e-12, 0.5e-12], missing=missing)
    with pytest.raises(MeasureError):
        inject.analyse_run(wave, rises, table)


def test_an_extra_gate_pulse_fails():
    wave, rises, table = synthetic_run(-12e-12, [-1.0e-12, 0.5e-12])
    t = wave["time"]
    wave["v(pg)"] = wave["v(pg)"] + 1.6 * np.clip((35e-12 - np.abs(t - rises[1] - 1.3e-9)) / 15e-12, 0, 1)
    with pytest.raises(MeasureError):
        inject.analyse_run(wave, rises, table)


# the pulse runs' schedule
@pytest.mark.parametrize("k", range(inject.RUNS))
def test_schedule_puts_the_first_pulse_at_its_offset(k):
    pre = {"period": T, "crossing": 15.0e-9 + 13.7e-12, "delay": 80.6e-12}
    rises = inject.schedule(pre, k)
    common = inject.common_edges()
    assert rises[:-2] == pytest.approx(common[:-1], abs=1e-18)
    assert 0 <= rises[-2] - common[-1] < T
    centre = inject.edge_times(rises)[-2] + pre["delay"]
    x = inject.fold(pre["crossing"] - centre, T)
    assert x == pytest.approx(inject.fold(-T / 2 + k * T / 12, T), abs=1e-16)
    second = inject.edge_times(rises)[-1] + pre["delay"]
    x2 = inject.fold(pre["crossing"] - second, T)
    assert x2 == pytest.approx(inject.fold(x + T / 2 + T / 24, T), abs=1e-16)


def test_reference_legs_are_complementary_and_edges_too_close_fail():
    lines = inject.reference_lines([0.3e-9, 2.8e-9], 5e-9, 2.9)
    assert lines[0].startswith("bsrp rp 0 v = pwl(time, ")
    assert lines[1].startswith("bsrn rn 0 v = pwl(time, ")
    p = np.array(lines[0].split("pwl(time,")[1][:-1].split(","), dtype=float).reshape(-1, 2)
    n = np.array(lines[1].split("pwl(time,")[1][:-1].split(","), dtype=float).reshape(-1, 2)
    assert p[:, 0] == pytest.approx(n[:, 0])
    assert p[:, 1] + n[:, 1] == pytest.approx(np.full(len(p), 5.8))
    assert np.max(p[:, 1] - n[:, 1]) == pytest.approx(0.25)
    assert np.all(np.diff(p[:, 0]) > 0)
    with pytest.raises(Exception):
        inject.reference_lines([0.3e-9, 1.0e-9], 5e-9, 2.9)


def test_presets_fall_back_to_typ_and_say_so(tmp_path, monkeypatch):
    table = tmp_path / "presets.json"
    table.write_text('{"typ": {"bank": 16, "dac": 6}, "fast": {"bank": 12, "dac": 40}}')
    monkeypatch.setattr(inject, "PRESETS", str(table))
    assert inject.presets("typ") == (16, 6, False)
    assert inject.presets("fast") == (12, 40, False)
    assert inject.presets("slow") == (16, 6, True)
    table.write_text('{"fast": {"bank": 12, "dac": 40}}')
    with pytest.raises(Exception):
        inject.presets("slow")


@pytest.mark.parametrize("swap", [False, True])
@pytest.mark.parametrize("low", [0.6, 0.0])
def test_gate_to_tank_stress_takes_either_node_and_either_sign(swap, low):
    wave, rises, table = synthetic_run(-12e-12, [-1.0e-12, 0.5e-12])
    wave["v(pg)"] = wave["v(pg)"] - 0.6 + low
    if swap:
        wave["v(tp)"], wave["v(tn)"] = wave["v(tn)"], wave["v(tp)"]
    _, levels = inject.analyse_run(wave, rises, table)
    if low == 0.0:
        # gate low against the high crest: 1.7 V, above the top against the low node
        assert levels["vg_tank"] == pytest.approx(1.7, abs=0.01)
    else:
        assert 1.3 < levels["vg_tank"] <= 1.5
    assert levels["vds"] == pytest.approx(1.0, abs=0.01)


# one transient: a pulse train
def test_train_schedule_steps_the_offset_down_by_a_pulse_share():
    pre = {"period": T, "crossing": 15.0e-9 + 13.7e-12, "delay": 80.6e-12}
    rises = inject.train_schedule(pre, 24)
    common = inject.common_edges()
    assert rises[:inject.LAST] == pytest.approx(common[:-1], abs=1e-18)
    assert rises.size == inject.LAST + 24
    centres = inject.edge_times(rises)[inject.LAST:] + pre["delay"]
    x = inject.fold(pre["crossing"] - centres, T)
    assert x[0] == pytest.approx(T / 2 - T / 48, abs=1e-16)
    assert inject.fold(np.diff(x), T) == pytest.approx(np.full(23, -T / 24), abs=1e-16)
    assert np.diff(rises[inject.LAST:]) == pytest.approx(np.full(23, 32 * T + T / 24), rel=1e-12)
    with pytest.raises(Exception):
        inject.train_schedule(pre, 4)


def train_wave(shift_of, pulses, x0=30e-12, delay=80e-12, missing=None):
    """A train after the common edges; each pulse moves the crossings by shift_of(x) at its x.

    Returns the wave, the edges, the prerun's figures and the true (x, g) of each pulse.
    """
    pre = {"period": T, "crossing": 0.0, "delay": delay, "swing": 1.0}
    edges = inject.train_schedule(pre, pulses)
    centres = inject.edge_times(edges)[1:] + delay
    # the crossings sit at x0 + n T + the shifts so far: each train pulse's x in turn
    xs, shifts = [], [0.0] * (centres.size - pulses)
    for centre in centres[-pulses:]:
        x = inject.fold(x0 + sum(shifts) - centre, T)
        xs.append(x)
        shifts.append(shift_of(x))
    span = edges[-1] + inject.TAIL
    t, tank = tank_wave(centres, shifts, x0 - centres[0], span=span)
    gate = np.full_like(t, 0.6)
    for centre in centres:
        gate += 1.6 * np.clip((35e-12 - np.abs(t - centre)) / 15e-12, 0, 1)
    wave = {"time": t, "v(tp)": 1.2 + 0.5 * tank, "v(tn)": 1.2 - 0.5 * tank, "v(pg)": gate}
    if missing:
        del wave[missing]
    return wave, edges, pre, np.array(xs), np.array(shifts[-pulses:])


@pytest.mark.parametrize("p, q", [(0.15, 0.05), (0.05, 0.25)])
def test_train_reads_each_pulse_and_both_slopes(p, q):
    wave, edges, pre, xs, gs = train_wave(lagging(p, q), 24)
    found = inject.train_result(wave, edges, pre, 24)
    assert found["g"] == pytest.approx(gs, abs=0.03e-12)
    assert inject.fold(found["x"] - xs, T) == pytest.approx(np.zeros(24), abs=0.03e-12)
    # the offsets fall by T/24 less each shift, sweeping more than a period
    assert np.all(inject.fold(np.diff(xs), T) < 0)
    assert np.sum(-inject.fold(np.diff(xs), T)) > T
    truth = inject.curve_figures(xs, gs, T)
    for key in ("beta_rise", "beta_fall"):
        assert found["figures"][key] == pytest.approx(truth[key], abs=0.005)
    assert found["figures"]["beta_rise"] == pytest.approx(p + q, rel=0.15)
    assert found["figures"]["pulses"] == 24
    assert found["figures"]["f_free_ghz"] == pytest.approx(12.8)
    assert found["figures"]["period_drift_ppm"] == pytest.approx(0.0, abs=20)


def lagging(p, q):
    return lambda x: harmonics(p, q)(x) - 0.8e-12


def test_a_train_with_swapped_tank_nodes_reads_half_a_period_away():
    wave, edges, pre, xs, gs = train_wave(lagging(0.2, 0.0), 24)
    wave["v(tp)"], wave["v(tn)"] = wave["v(tn)"], wave["v(tp)"]
    found = inject.train_result(wave, edges, pre, 24)
    assert inject.fold(found["x"] - xs - T / 2, T) == pytest.approx(np.zeros(24), abs=0.03e-12)
    assert found["g"] == pytest.approx(gs, abs=0.03e-12)


@pytest.mark.parametrize("missing", ["v(pg)", "v(tn)", "time"])
def test_train_without_a_vector_fails(missing):
    wave, edges, pre, _, _ = train_wave(lagging(0.2, 0.0), 24, missing=missing)
    with pytest.raises(MeasureError):
        inject.train_result(wave, edges, pre, 24)


def test_a_train_that_stalls_where_the_curve_peaks_fails():
    # a positive shift near T/24 stalls the sweep: the points leave a gap
    wave, edges, pre, _, _ = train_wave(lambda x: harmonics(0.25, 0.0)(x) + 1e-12, 24)
    with pytest.raises(MeasureError):
        inject.train_result(wave, edges, pre, 24)


def test_a_train_short_of_pulses_or_cut_short_fails():
    wave, edges, pre, _, _ = train_wave(lagging(0.2, 0.0), 24)
    with pytest.raises(MeasureError):
        inject.train_result(wave, edges, pre, 40)
    keep = wave["time"] < edges[-1] + 1.0e-9
    cut = {name: values[keep] for name, values in wave.items()}
    with pytest.raises(MeasureError):
        inject.train_result(cut, edges, pre, 24)


def test_curve_record_names_its_run_and_sorts_the_points():
    x, g = sampled(harmonics(0.2, 0.05), grid_offsets(0.1)[::-1])
    result = {"x": x, "g": g, "period": T,
              "figures": dict(inject.curve_figures(x, g, T), f_free_ghz=12.8, preset_bank=16,
                              preset_dac=29, preset_from_typ=0)}
    record = inject.curve_record(result, {"corner": "slow", "dir": "/runs/model_slow_1"}, "model")
    assert record["corner"] == "slow" and record["run"].startswith("model bench at slow, ")
    assert record["x_ps"] == sorted(record["x_ps"])
    assert record["beta_rise"] == pytest.approx(0.25, abs=0.02)
    assert len(record["g_ps"]) == 24


CASES = sorted(glob.glob(os.path.join(os.path.dirname(__file__), "cases", "gtheta_*.json")))


@pytest.mark.parametrize("path", CASES, ids=os.path.basename)
def test_recorded_curves_agree_with_their_own_points(path):
    with open(path) as handle:
        record = json.load(handle)
    assert os.path.basename(path) == "gtheta_%s.json" % record["corner"]
    assert record["bench"] and record["run"] and record["date"]
    period = record["period_ps"] * 1e-12
    x, g = np.array(record["x_ps"]) * 1e-12, np.array(record["g_ps"]) * 1e-12
    figures = inject.curve_figures(x, g, period)
    for key in ("beta_rise", "beta_fall", "g_max_ps", "g_min_ps", "lock_range_pct"):
        assert figures[key] == pytest.approx(record[key], rel=1e-3, abs=1e-4)
