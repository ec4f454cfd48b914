# ---------------------------------------------------------------------------
# test_model.py  known answers of the phase-domain model and the ISF arithmetic
# ---------------------------------------------------------------------------
import dataclasses
import json
import math
import os
import re

import numpy as np
import pytest

from model import isf, phase
from tests.test_track import integrate

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
F_REF = 800e6
T = 1 / (16 * F_REF)
X = -T / 2 + np.arange(48) * T / 48


def sine_curve(beta, second=0.0):
    """Crossing shift g(x) with two lock points: slope beta at x = 0 and at x = T/2 (second = 0)."""
    def shift(x):
        th = 4 * math.pi * x / T
        return -(T / (4 * math.pi)) * (beta * np.sin(th) + second * np.sin(2 * th))
    return shift


def linear_curve(beta):
    """g(x) = -beta x within T/8 (9.8 ps) of each lock point (a triangle wave elsewhere)."""
    def shift(x):
        y = (np.asarray(x) + T / 4) % (T / 2) - T / 4
        return np.where(np.abs(y) <= T / 8, -beta * y, -beta * (np.sign(y) * T / 4 - y))
    return shift


def offset_curve(beta, offset_ps):
    """The sine curve moved by offset_ps: every pulse also advances the crossing by -offset."""
    base = sine_curve(beta)
    return lambda x: base(x) + offset_ps * 1e-12


def two_slopes(rising, falling):
    """g(x) = -beta x near each lock point, rising's beta at x = 0 and falling's at x = T/2."""
    def shift(x):
        y = (np.asarray(x) + T / 4) % (T / 2) - T / 4
        near_rise = np.abs(((np.asarray(x) + T / 2) % T) - T / 2) < T / 4
        beta = np.where(near_rise, rising, falling)
        return np.where(np.abs(y) <= T / 8, -beta * y, -beta * (np.sign(y) * T / 4 - y))
    return shift


def params(curve=None, **changes):
    curve = curve or sine_curve(0.3)
    values = dict(f_ref=F_REF, period=T, g_x=tuple(X), g_shift=tuple(curve(X)),
                  dac_gain=3e6, dac_pole=3e6, bank_step=0.005, pn_a=1e4, pn_b=158.0,
                  osc_start=6e-9, pg_wake=7e-9, preset=32)
    values.update(changes)
    return phase.Parameters.from_dict(values)


# ---------------------------------------------------------------------------
# the drift term and the lock points (D5)
# ---------------------------------------------------------------------------
def test_drift_at_the_lock_range_settles_where_g_gives():
    p = params(sine_curve(0.3))
    high, low = phase.lock_range(p)
    peak = 2 * math.pi * high / F_REF          # largest g, rad
    assert peak == pytest.approx(0.3 / 2, rel=2e-3)   # beta/2 for the sine of 2 theta
    for share in (0.9, -0.5):
        df = share * (high if share > 0 else -low)
        theta, _ = phase.run_loop(dataclasses.replace(p, dac_gain=1e-3), df, 400,
                                  noise=False, freeze=True)
        settled = theta[-1]
        root = min(phase.lock_points(p, df), key=lambda t: abs(t - settled))
        assert settled == pytest.approx(root, abs=2e-4)     # the loop's 4096-point table
        # g(theta) = (beta/2) sin(2 theta) = 2 pi Df / f_ref, less the curve's 48-point interpolation
        assert root == pytest.approx(0.5 * math.asin(share), abs=0.01)
    # at the lock range itself the loop creeps to the peak of g, theta = pi/4
    theta, _ = phase.run_loop(dataclasses.replace(p, dac_gain=1e-3), high, 4000,
                              noise=False, freeze=True)
    assert theta[-1] == pytest.approx(math.pi / 4, abs=0.02)
    # 16 times the drift (D5's error) is far outside the lock range: no lock point
    assert phase.lock_points(p, 16 * 0.9 * high) == []
    theta, _ = phase.run_loop(p, 1.2 * high, 2000, noise=False, freeze=True)
    assert theta[-1] - theta[0] > 2 * math.pi


def test_a_faster_oscillator_leads():
    p = params()
    _, theta = phase.beta_at(p, 0.5e6)
    assert theta > 0
    assert phase.phase_ps(p, theta) < 0


# ---------------------------------------------------------------------------
# step response (D6)
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("beta", [0.3, 0.15])
def test_known_beta_gives_known_step_response(beta):
    p = params(linear_curve(beta))
    for point in ("rising", "falling"):
        got = phase.step_trajectory(p, 0.0, 8.0, 12, point)
        want = [-8.0 * (1 - beta) ** n for n in range(12)]
        assert got == pytest.approx(want, abs=1e-9)
    # a settled offset is held, and the step is measured from it
    got = phase.step_trajectory(p, 1.0, 8.0, 3)
    assert got == pytest.approx([1 - 8, 1 - 8 * (1 - beta), 1 - 8 * (1 - beta) ** 2], abs=1e-9)
    with pytest.raises(phase.ModelError):
        phase.step_trajectory(p, 0.0, 10.0, 12, "middle")


def test_step_from_an_unsettled_start():
    """A free-running error given: the last pulse before the step still corrects."""
    beta = 0.3
    p = params(linear_curve(beta))
    # a slow oscillator's crossing comes 1 ps later each cycle: held at +1/beta ps
    df = -1e-12 * F_REF / T
    got = phase.step_trajectory(p, 0.0, 10.0, 3, df=df)
    x1 = 0.0 + 1.0 - 10.0
    x2 = x1 * (1 - beta) + 1.0
    assert got == pytest.approx([x1, x2, x2 * (1 - beta) + 1.0], abs=1e-9)
    settled = 1.0 / beta
    assert phase.step_trajectory(p, settled, 10.0, 2, df=df) == pytest.approx(
        phase.step_trajectory(p, settled, 10.0, 2), abs=1e-9)


def test_step_error_is_the_largest_difference_over_the_step():
    transistor = np.array([-10.0, -7.0, -4.9, -3.4])
    model = transistor + np.array([0.5, -1.5, 0.2, 0.0])
    assert phase.step_error_pct(model, transistor, 10.0) == pytest.approx(15.0)
    assert phase.step_error_pct(transistor, model, 10.0) == pytest.approx(15.0)
    assert phase.step_error_pct(model, transistor, -10.0) == pytest.approx(15.0)
    assert phase.step_error_pct(model, transistor, 5.0) == pytest.approx(30.0)
    for bad in ((transistor[:3], transistor, 10.0), (transistor, transistor, 0.0),
                (transistor, np.array([-10.0, np.nan, -4.9, -3.4]), 10.0),
                (transistor[:1], transistor[:1], 10.0)):
        with pytest.raises(phase.ModelError):
            phase.step_error_pct(*bad)


@pytest.mark.parametrize("beta_t", [0.2, 0.4])
def test_compare_step_against_a_known_transistor_run(beta_t):
    """The loop's transistor run as a known-beta response: the model with beta 0.3 differs by
    the largest gap between the two geometric decays (8 ps: inside the linear part)."""
    p = params(linear_curve(0.3))
    start = 0.0
    transistor = [-8.0 * (1 - beta_t) ** n for n in range(10)]
    model, pct = phase.compare_step(p, start, transistor, 8.0)
    want_model = [-8.0 * 0.7 ** n for n in range(10)]
    assert model == pytest.approx(want_model, abs=1e-9)
    want = 100 * max(abs(m - t) for m, t in zip(want_model, transistor)) / 8.0
    assert pct == pytest.approx(want, rel=1e-9)
    assert pct > 5
    # the same run read with the step's sign swapped is far off
    _, swapped = phase.compare_step(p, start, [-v for v in transistor], 8.0)
    assert swapped > 100
    # the model against itself: zero
    assert phase.compare_step(p, start, want_model, 8.0)[1] == pytest.approx(0, abs=1e-9)
    with pytest.raises(phase.ModelError):
        phase.compare_step(p, start, [-10.0], 8.0)
    with pytest.raises(phase.ModelError):
        phase.compare_step(p, float("nan"), transistor, 8.0)


# ---------------------------------------------------------------------------
# noise transfers and jitter
# ---------------------------------------------------------------------------
def test_white_floor_integrates_to_its_jitter():
    f = phase.band_grid()
    level = np.full_like(f, 1e-14)
    want = math.sqrt(2 * 1e-14 * (phase.BAND[1] - phase.BAND[0])) / (2 * math.pi * 12.8e9)
    assert phase.rms_jitter(f, level, f_out=12.8e9) == pytest.approx(want, rel=1e-6)
    with pytest.raises(phase.ModelError):
        phase.rms_jitter(f[f < 1e7], level[f < 1e7], f_out=12.8e9)


def closed_form_ref_power(beta, band):
    """2 * int |H_ref|^2 df of a unit floor over band, in closed form."""
    a, b = 1 + (1 - beta) ** 2, 2 * (1 - beta)

    def primitive(f):
        w = 2 * math.pi * f / F_REF
        return 2 / math.sqrt(a * a - b * b) * math.atan(math.sqrt((a + b) / (a - b)) * math.tan(w / 2))

    scale = 256 * beta ** 2 * F_REF / (2 * math.pi)
    return 2 * scale * (primitive(band[1]) - primitive(band[0]))


@pytest.mark.parametrize("beta", [0.3, 0.05])
def test_reference_floor_through_h_ref(beta):
    p = params(pn_a=0.0, pn_b=1e-9)
    ref, _ = phase.linear_jitter(p, beta)
    power = closed_form_ref_power(beta, phase.BAND) * 10 ** (-150 / 10)
    assert ref == pytest.approx(math.sqrt(power) / (2 * math.pi * 12.8e9), rel=2e-3)


def test_oscillator_noise_is_shaped_high_pass():
    f = np.array([1e3, 1e5, 1e9 / 2.5])
    h = np.abs(phase.h_osc(f, F_REF, 0.3))
    assert h[0] == pytest.approx(2 * math.pi * 1e3 / F_REF / 0.3, rel=1e-3)
    assert h[-1] == pytest.approx(2 / (2 - 0.3), rel=1e-3)
    assert np.abs(phase.h_ref(1e3, F_REF, 0.3)) == pytest.approx(16, rel=1e-4)


def test_time_domain_noise_matches_the_transfers():
    """The loop run with tracking frozen against H_ref and H_osc."""
    p = params(linear_curve(0.3), pn_a=0.0, pn_b=1e-9, dac_gain=1e-3)
    cycles = phase.SETTLE_CYCLES + 2 * phase.SEGMENT
    theta, _ = phase.run_loop(p, 0.0, cycles, freeze=True, seed=3)
    got = math.sqrt(phase.welch_band(theta[phase.SETTLE_CYCLES:], F_REF)) / (2 * math.pi * 12.8e9)
    ref, _ = phase.linear_jitter(p, 0.3)
    assert got == pytest.approx(ref, rel=0.1)
    p = params(linear_curve(0.3), pn_a=0.0, pn_b=1000.0, ref_floor_dbc=-250.0, dac_gain=1e-3)
    theta, _ = phase.run_loop(p, 0.0, cycles, freeze=True, seed=4)
    got = math.sqrt(phase.welch_band(theta[phase.SETTLE_CYCLES:], F_REF)) / (2 * math.pi * 12.8e9)
    _, osc = phase.linear_jitter(p, 0.3)
    assert got == pytest.approx(osc, rel=0.1)


# ---------------------------------------------------------------------------
# tracking as the RTL, relock, lost reference
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("shift, dither", [(6, 1), (2, 1), (3, 0)])
def test_track_follows_the_rtl_reference(shift, dither):
    rng = np.random.default_rng(shift)
    bbs = rng.integers(0, 2, 400)
    bbs[:150] = 0                  # a run up, then random
    model = phase.Track(37, shift, bool(dither))
    got = [model.clock(int(bb)) for bb in bbs]
    want = integrate([(1, 0, 0, dither)] + [(1, int(bb), 0, dither) for bb in bbs], 37, shift)
    assert got == want[1:]


def test_hold_drift_cancels_the_curve_at_the_pulse_centre():
    # every pulse advances the crossing by 0.5 ps: a free-running error 0.5 ps a cycle slow holds it
    p = params(offset_curve(0.3, -0.5))
    want = -0.5e-12 * F_REF / T
    for point in ("rising", "falling"):
        assert phase.hold_drift(p, point) == pytest.approx(want, rel=1e-3)
        assert phase.beta_centre(p, point) == pytest.approx(0.3, rel=0.02)
    theta, _ = phase.run_loop(dataclasses.replace(p, dac_gain=1e-3), want, 200, noise=False,
                              freeze=True)
    assert phase.phase_ps(p, theta[-1]) == pytest.approx(0.0, abs=0.05)
    # the opposite curve needs the opposite error
    assert phase.hold_drift(params(offset_curve(0.3, 0.5)), "rising") == pytest.approx(-want, rel=1e-3)
    with pytest.raises(phase.ModelError):
        phase.beta_centre(params(sine_curve(-0.3)), "rising")


@pytest.mark.parametrize("lsb", [2.7, -2.7])
def test_tracking_brings_the_crossing_to_the_pulse_centre(lsb):
    """Started lsb codes off the hold, tracking steps the DAC the right way and settles at the centre."""
    p = params(offset_curve(0.3, -0.5), dac_gain=3e6, shift=4)
    hold = phase.hold_drift(p)
    theta, codes = phase.run_loop(p, hold + lsb * 3e6, 30000, noise=False)
    # the code moves by about -lsb (a fast oscillator gets a lower code)
    assert np.mean(codes[-2000:]) - (p.preset + 0.5) == pytest.approx(-lsb, abs=0.3)
    assert np.max(np.abs(phase.phase_ps(p, theta[-2000:]))) < 1.0
    # frozen, the preset code sits half an LSB under the loaded accumulator; the rest of the
    # error holds the crossing off, early when the oscillator is fast
    theta, _ = phase.run_loop(p, hold + lsb * 3e6, 400, noise=False, freeze=True)
    want = -(lsb - 0.5) * 3e6 * T / F_REF / 0.3 * 1e12
    assert phase.phase_ps(p, theta[-1]) == pytest.approx(want, rel=0.08)


def test_wake_follows_the_sequencer():
    with open(os.path.join(ROOT, "rtl", "sequencer.sv")) as handle:
        text = handle.read()
    for name in ("POWER_CYCLES", "GATE_CYCLES"):
        found = re.search(r"parameter int %s\s*=\s*(\d+)" % name, text)
        assert found and int(found.group(1)) == getattr(phase, name)
    p = params(osc_start=6e-9, pg_wake=27e-9)
    times = phase.wake_times(p, 1.0)
    assert times["power"] == pytest.approx(30e-9)
    assert times["inject"] == pytest.approx(50e-9)
    assert times["gate"] == pytest.approx(90e-9 + 2.5e-9)
    assert times["ready"] == pytest.approx(57e-9)      # the pulse generator is late


def test_relock_settles_by_the_known_number_of_cycles():
    p = params(linear_curve(0.3), dac_gain=1e3)
    # -8 ps at the first pulse, then 5.6, 3.92 and 2.74: inside 3 ps from pulse 3
    theta0 = 2 * math.pi * 8e-12 / T
    assert phase.settle_cycles(p, theta0, 0.0) == 3
    assert phase.settle_cycles(p, -theta0, 0.0) == 3
    assert phase.settle_cycles(p, 2 * math.pi * 9e-12 / T, 0.0) == 4     # 9, 6.3, 4.41, 3.09, 2.16
    found = phase.relock(p)
    assert found["relock_unsettled"] == 0
    assert found["relock_ns"] == pytest.approx(max(found["relock_gate_ns"],
                                                   51.25 + found["relock_settle_ns"]), abs=1e-6)


@pytest.mark.parametrize("order", [(0.3, 0.12), (0.12, 0.3)])
def test_relock_takes_the_slower_lock_point(order):
    p = params(two_slopes(*order), dac_gain=1e3)
    slow = phase.relock(params(linear_curve(0.12), dac_gain=1e3))["relock_settle_ns"]
    fast = phase.relock(params(linear_curve(0.3), dac_gain=1e3))["relock_settle_ns"]
    assert fast < 0.6 * slow
    assert phase.relock(p)["relock_settle_ns"] == pytest.approx(slow, abs=1.25)


def test_relock_counts_from_the_pulse_centre():
    """A held code whose lock point sits 4.3 ps from the centre does not relock in time."""
    p = params(linear_curve(0.3), dac_gain=3e6)
    assert phase.relock(p)["relock_unsettled"] == 0
    # 1.3 ps a cycle of drift left on the held code: 4.3 ps of static error, counted
    far = params(linear_curve(0.3), dac_gain=3e6 + 1e-12 * F_REF / T, shift=7)
    found = phase.relock(far)
    assert found["relock_ns"] > 300        # tracking alone, 1/128 LSB a CLK_CTRL cycle, brings it in


def test_lost_reference_keeps_the_hold_error_and_one_lsb():
    assert phase.lost_reference(params())["lost_ref_freq_pct"] == pytest.approx(100 * 3e6 / 12.8e9)
    p = params(offset_curve(0.3, -0.5))
    want = 100 * (0.5e-12 * F_REF / T + 3e6) / 12.8e9
    assert phase.lost_reference(p)["lost_ref_freq_pct"] == pytest.approx(want, rel=1e-3)


# ---------------------------------------------------------------------------
# parameters
# ---------------------------------------------------------------------------
def test_missing_or_garbled_parameters_fail():
    good = dataclasses.asdict(params())
    for name in ("dac_gain", "g_x", "pn_b", "period"):
        values = dict(good)
        del values[name]
        with pytest.raises(phase.ModelError):
            phase.Parameters.from_dict(values)
    for name, bad in (("dac_gain", float("nan")), ("period", -T), ("pn_b", "158"),
                      ("dac_pole", 0.0), ("period", 2 * T), ("osc_start", -1e-9),
                      ("g_shift", good["g_shift"][:-1]), ("g_x", tuple(X / 4)),
                      ("g_shift", tuple(np.full(X.size, T))), ("bank_step", True)):
        values = dict(good, **{name: bad})
        with pytest.raises(phase.ModelError):
            phase.Parameters.from_dict(values)
    with pytest.raises(phase.ModelError):
        phase.Parameters.from_dict(dict(good, beta=0.3))


def test_bench_figures_of_a_known_loop():
    from benches import model_bench
    found = model_bench.figures(params(linear_curve(0.3), dac_gain=3e6))
    for point in ("rise", "fall"):
        assert found["step_%s_00_ps" % point] == pytest.approx(-10.0)
        assert found["step_%s_01_ps" % point] == pytest.approx(-7.0, abs=0.2)   # 10 ps: just past the linear part
        assert found["model_beta_%s" % point] == pytest.approx(0.3, rel=0.02)
        assert found["model_hold_%s_mhz" % point] == pytest.approx(0.0, abs=1e-6)
    assert 0 < found["jitter_ps"] < 1.5
    assert found["relock_ns"] == pytest.approx(found["relock_gate_ns"])


def test_recorded_parameters_are_read_back(tmp_path):
    from benches import model_bench
    path = tmp_path / "model_params.json"
    model_bench.record(params(), str(path))
    again = phase.Parameters.from_dict(json.loads(path.read_text()))
    assert again == params()
    values = dataclasses.asdict(params())
    del values["pg_wake"]
    path.write_text(json.dumps(values))
    with pytest.raises(phase.ModelError):
        model_bench.from_record(str(path))
    path.write_text("{")
    with pytest.raises(ValueError):
        model_bench.from_record(str(path))


def test_a_blocking_measurement_runs_as_a_job_and_its_failure_stops_the_jobs():
    from benches import model_bench, osc_pn
    jobs = osc_pn.Jobs(workers=1, timeout=60)
    jobs.add("wake", lambda results: model_bench.Blocking(lambda: (7e-9, {"pg_high_v": 2.1})),
             lambda run, results: run.value)
    jobs.add("after", lambda results: None, lambda run, results: results["wake"][0] * 2,
             after=["wake"])
    results = jobs.run()
    assert results["after"] == pytest.approx(14e-9)
    assert jobs.seconds["wake"] >= 0

    def broken():
        raise model_bench.MeasureError("no gate pulse")

    jobs = osc_pn.Jobs(workers=1, timeout=60)
    jobs.add("wake", lambda results: model_bench.Blocking(broken), lambda run, results: run.value)
    with pytest.raises(model_bench.MeasureError):
        jobs.run()


# ---------------------------------------------------------------------------
# ISF and noise arithmetic
# ---------------------------------------------------------------------------
def test_white_noise_of_a_sine_isf():
    x = np.arange(32) / 32
    h0, s = 3e12, 1e-22
    grid_h = isf.on_cycle(x, h0 * np.sin(2 * math.pi * x))
    grid_s = isf.on_cycle(x, np.full(32, s))
    # <h^2> = h0^2 / 2 (the linear interpolation of 32 points keeps it within 1 %)
    assert isf.white_coefficient(grid_h, grid_s) == pytest.approx(h0 ** 2 * s / 2 / (8 * math.pi ** 2),
                                                                  rel=0.01)
    assert isf.white_coefficient(np.full(8, h0), np.full(8, s)) == pytest.approx(
        h0 ** 2 * s / (8 * math.pi ** 2))
    # a source on only where h peaks counts many times one on only where h is zero
    fine = np.arange(isf.GRID) / isf.GRID
    at_peak = np.where(np.abs(fine - 0.25) < 0.05, s, 0.0)
    at_zero = np.where(np.abs(fine - 0.5) < 0.05, s, 0.0)
    assert isf.white_coefficient(grid_h, at_peak) > 20 * isf.white_coefficient(grid_h, at_zero)
    with pytest.raises(isf.NoiseError):
        isf.white_coefficient(grid_h, -grid_s)


def test_flicker_reaches_the_phase_through_the_isf_mean():
    x = np.arange(32) / 32
    h0 = 3e12
    sigma = np.full(32, 2e-9)
    # a pure sine has no mean: no upconversion; an offset of 10 % of h0 gives (0.1 h0 sigma)^2
    assert isf.flicker_coefficient(h0 * np.sin(2 * math.pi * x), sigma) == pytest.approx(0, abs=1e-12)
    a = isf.flicker_coefficient(h0 * (0.1 + np.sin(2 * math.pi * x)), sigma)
    assert a == pytest.approx((0.1 * h0 * 2e-9) ** 2 / (8 * math.pi ** 2), rel=1e-9)


def test_signed_flicker_recovers_a_steered_source():
    """A tail-like source: into tp a share alpha(x), into tn the rest, both the same sign."""
    x = np.arange(16) / 16
    alpha = 0.5 + 0.45 * np.cos(2 * math.pi * x)
    k0 = 4e-18
    hp, hn = -alpha, -(1 - alpha)
    kp, kn, kd = hp ** 2 * k0, hn ** 2 * k0, (hp - hn) ** 2 * k0 / 4
    sigma = isf.signed_flicker(kp, kn, kd)
    want = (hp - hn) / 2 * math.sqrt(k0)
    assert np.allclose(np.abs(sigma), np.abs(want))
    assert np.allclose(sigma, want) or np.allclose(sigma, -want)
    # a source into tp and out of tn (opposite signs) adds its halves
    sigma = isf.signed_flicker(np.full(4, k0), np.full(4, k0), np.full(4, k0))
    assert np.allclose(np.abs(sigma), math.sqrt(k0))
    with pytest.raises(isf.NoiseError):
        isf.signed_flicker(np.full(4, k0), np.full(3, k0), np.full(4, k0))


def test_white_and_flicker_split():
    f1, f2 = 1e5, 1e6
    w, k = 2e-22, 3e-17
    got_w, got_k = isf.white_and_flicker(w + k / f1, w + k / f2, f1, f2)
    assert got_w == pytest.approx(w) and got_k == pytest.approx(k)
    got_w, got_k = isf.white_and_flicker(w, w, f1, f2)
    assert got_k == 0 and got_w == pytest.approx(w)
    with pytest.raises(isf.NoiseError):
        isf.white_and_flicker(w, float("nan"), f1, f2)
    with pytest.raises(isf.NoiseError):
        isf.white_and_flicker(w, w, f2, f1)


def test_tuning_noise_and_levels():
    # 27 nV/sqrt(Hz) on 350 MHz/V: L(1 MHz) = k^2 S / (2 f^2)
    a, b = isf.modulation_coefficients(350e6, (27e-9) ** 2, 0.0)
    assert a == 0
    assert isf.level(a, b, 1e6) == pytest.approx(10 * math.log10((350e6 * 27e-9) ** 2 / 2 / 1e12))
    assert isf.level(1e4, 100.0, 1e6) == pytest.approx(10 * math.log10(1e4 / 1e18 + 100 / 1e12))
    assert isf.corner(1e4, 100.0) == pytest.approx(100.0)
    with pytest.raises(isf.NoiseError):
        isf.corner(1.0, 0.0)


def test_cycle_grid_refuses_gaps_and_garbage():
    with pytest.raises(isf.NoiseError):
        isf.on_cycle([0.0, 0.1, 0.2, 0.3], [1, 2, 3, 4])
    with pytest.raises(isf.NoiseError):
        isf.on_cycle(np.arange(8) / 8, [1, 2, 3, float("nan"), 5, 6, 7, 8])
    grid = isf.on_cycle(np.arange(8) / 8, np.arange(8.0), 16)
    assert grid[2] == pytest.approx(1.0) and grid[15] == pytest.approx(3.5)
