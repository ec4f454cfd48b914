# ---------------------------------------------------------------------------
# test_plant.py  oscillator, injection and dividers of the logic bench
# ---------------------------------------------------------------------------
import json
import math
import os

import numpy as np
import pytest

from model import plant as model

F_REF = 800e6
US = 1e-6


def drive(loop, t_end, **controls):
    """Every pin change up to t_end with the logic's outputs held."""
    loop.controls(0.0, **controls)
    events = []
    while True:
        event = loop.next_event(until=t_end)
        if event is None:
            return events
        events.append(event)


def rises(events, pin, t0, t1):
    return [t for t, name, value in events if name == pin and value == 1 and t0 <= t < t1]


def test_free_frequency_follows_its_equation():
    params = model.Parameters()
    assert model.free_frequency(params, 16, 32) == pytest.approx(12.8137e9)
    assert model.free_frequency(params, 17, 32) == pytest.approx(12.8137e9 * 0.995)
    assert model.free_frequency(params, 15, 32) == pytest.approx(12.8137e9 / 0.995)
    assert model.free_frequency(params, 16, 33) - model.free_frequency(params, 16, 32) \
        == pytest.approx(3e6)
    with pytest.raises(ValueError):
        model.free_frequency(params, 32, 32)
    with pytest.raises(ValueError):
        model.free_frequency(params, 16, -1)


def test_phase_response_slope_and_peak():
    params = model.Parameters()
    step = 1e-6
    slope = (model.phase_response(params, step) - model.phase_response(params, -step)) / (2 * step)
    assert slope == pytest.approx(0.26, rel=1e-4)
    peak = max(model.phase_response(params, k * math.pi / 2000) for k in range(-1000, 1000))
    assert peak == pytest.approx(2 * math.pi * 0.0013 * 16, rel=1e-3)
    # half an output period on, the same lock point
    assert model.phase_response(params, 0.1 + math.pi) == pytest.approx(
        model.phase_response(params, 0.1))


def test_free_running_edges_count_the_output_and_reference():
    loop = model.Plant(F_REF)
    events = drive(loop, 12 * US, bank=16, dac=32, en_vco=1, en_div=1, inject=0)
    wd = len(rises(events, "CLK_WD", 2 * US, 12 * US))
    ctrl = len(rises(events, "CLK_CTRL", 2 * US, 12 * US))
    assert wd == pytest.approx(12.8137e9 / 128 * 10 * US, abs=1.5)
    assert ctrl == pytest.approx(F_REF / 8 * 10 * US, abs=1)


def test_inside_the_lock_range_the_output_runs_at_16_f_ref():
    # 12.8137 GHz free against 12.8 GHz: +0.107 %, inside 0.13 %
    loop = model.Plant(F_REF)
    events = drive(loop, 12 * US, bank=16, dac=32, en_vco=1, en_div=1, inject=1)
    wd = len(rises(events, "CLK_WD", 2 * US, 12 * US))
    ctrl = len(rises(events, "CLK_CTRL", 2 * US, 12 * US))
    assert abs(wd - ctrl) <= 1
    assert loop.locked()
    drift = 2 * math.pi * (12.8137e9 - 16 * F_REF) / F_REF
    assert model.phase_response(loop.p, loop.theta) == pytest.approx(drift, rel=0.02)
    assert loop.theta > 0
    last_bb = [value for t, name, value in events if name == "BB"][-1]
    assert last_bb == 1


def test_slow_oscillator_locks_with_bb_low():
    loop = model.Plant(F_REF)
    drive(loop, 5 * US, bank=16, dac=24, en_vco=1, en_div=1, inject=1)
    assert loop.frequency_error() == pytest.approx(-10.3e6 / 12.8e9, rel=0.01)
    assert loop.locked() and loop.theta < 0
    assert loop.bb == 0


def test_outside_the_lock_range_the_output_slips():
    # DAC 40: +37.7 MHz against a 16.6 MHz lock range; pulled, it beats at about
    # sqrt(37.7**2 - 16.6**2) = 33.8 MHz, 2.6 CLK_WD counts in 10 us
    loop = model.Plant(F_REF)
    events = drive(loop, 12 * US, bank=16, dac=40, en_vco=1, en_div=1, inject=1)
    wd = len(rises(events, "CLK_WD", 2 * US, 12 * US))
    ctrl = len(rises(events, "CLK_CTRL", 2 * US, 12 * US))
    beat = math.sqrt(37.7e6 ** 2 - (0.0013 * 12.8e9) ** 2)
    assert wd - ctrl == pytest.approx(beat * 10 * US / 128, abs=1.5)
    assert wd - ctrl >= 2
    assert not loop.locked()
    assert {value for t, name, value in events if name == "BB"} == {0, 1}


def test_oscillator_starts_after_its_wake_time():
    loop = model.Plant(F_REF)
    events = drive(loop, 1 * US, bank=16, dac=32, en_vco=1, en_div=1, inject=0)
    first = rises(events, "CLK_WD", 0.0, 1 * US)[0]
    assert 10e-9 <= first <= 10e-9 + 11e-9
    assert loop.d16_half_period() == pytest.approx(8 / loop.free_frequency())


def test_stopped_reference_leaves_clk_ctrl_after_a_rise():
    loop = model.Plant(F_REF)
    drive(loop, 1 * US, bank=16, dac=32, en_vco=1, en_div=1, inject=1)
    loop.stop_reference(1 * US, high=True, after="rise")
    events = drive(loop, 2 * US)
    ctrl = [(t, value) for t, name, value in events if name == "CLK_CTRL"]
    assert ctrl[-1][1] == 1
    assert ctrl[-1][0] - loop.last_edge == pytest.approx(loop.p.ctrl_delay, abs=20e-12)
    assert loop.last_edge < 1 * US + 10e-9
    assert rises(events, "CLK_WD", 1.5 * US, 2 * US)
    with pytest.raises(ValueError):
        loop.stop_reference(2 * US, after="sideways")


def test_returned_reference_locks_again():
    loop = model.Plant(F_REF)
    drive(loop, 1 * US, bank=16, dac=32, en_vco=1, en_div=1, inject=1)
    loop.stop_reference(1 * US)
    drive(loop, 2 * US)
    loop.restore_reference(2 * US)
    events = drive(loop, 8 * US)
    assert abs(len(rises(events, "CLK_WD", 4 * US, 8 * US))
               - len(rises(events, "CLK_CTRL", 4 * US, 8 * US))) <= 1
    assert loop.locked()


def test_placed_clock_offset():
    loop = model.Plant(F_REF)
    loop.wd_target = 3e-9
    drive(loop, 5 * US, bank=16, dac=32, en_vco=1, en_div=1, inject=1)
    assert loop.clock_offset() == pytest.approx(3e-9, abs=30e-12)


def test_fixed_seed_repeats():
    first = drive(model.Plant(F_REF), 1 * US, bank=16, dac=32, en_vco=1, en_div=1, inject=1)
    second = drive(model.Plant(F_REF), 1 * US, bank=16, dac=32, en_vco=1, en_div=1, inject=1)
    other = drive(model.Plant(F_REF, model.Parameters(seed=2)), 1 * US, bank=16, dac=32,
                  en_vco=1, en_div=1, inject=1)
    assert first == second
    assert first != other


# ---- measured phase-response curve ----
PERIOD = 78.125e-12


def two_point_curve(fast_ps, slow_ps, points=96):
    """g_x = a sin(phi) + b (1 - cos(phi)), phi = 4 pi x / T: peaks fast_ps and slow_ps,
    a lock point at x = 0 and one at T/2."""
    b = (fast_ps + slow_ps) / 2
    a = -math.sqrt(((fast_ps - slow_ps) / 2) ** 2 - b ** 2)
    x = [(k / points - 0.5) * PERIOD for k in range(points)]
    g = [1e-12 * (a * math.sin(4 * math.pi * v / PERIOD)
                  + b * (1 - math.cos(4 * math.pi * v / PERIOD))) for v in x]
    return model.MeasuredCurve(x, g, PERIOD, source="test"), a


def test_measured_curve_reads_a_sampled_sine_back():
    sine = model.SineCurve(0.26, 0.0013)
    thetas = [2 * math.pi * (k / 480 - 0.5) for k in range(480)]
    x = [-theta * PERIOD / (2 * math.pi) for theta in thetas]
    g = [sine.shift(theta) * PERIOD / (2 * math.pi) for theta in thetas]
    curve = model.MeasuredCurve(x, g, PERIOD)
    for theta in (-1.2, -0.3, 0.05, 0.4, 1.0, 2.0):
        assert curve.shift(theta) == pytest.approx(sine.shift(theta), rel=0.01)
    assert curve.edges()[0] == pytest.approx(-0.0013, rel=0.01)
    assert curve.edges()[1] == pytest.approx(0.0013, rel=0.01)


def test_measured_curve_slope_and_asymmetric_edges():
    curve, a = two_point_curve(0.87, -3.49)
    beta = -a * 4 * math.pi / PERIOD * 1e-12
    step = 1e-3
    slope = (curve.shift(step) - curve.shift(-step)) / (2 * step)
    assert slope == pytest.approx(beta, rel=0.02)
    assert curve.shift(0.2) > 0 and curve.shift(-0.2) < 0
    slow, fast = curve.edges()
    assert fast == pytest.approx(0.87e-12 / PERIOD / 16, rel=0.01)
    assert slow == pytest.approx(-3.49e-12 / PERIOD / 16, rel=0.01)


def locked_at(curve, error):
    """Output cycles gained on 16 f_ref over 10 us by a plant at bank 16, DAC 32 whose
    free-running error is `error`, injected from the start."""
    f_ref = 12.8137e9 / (16 * (1 + error))
    loop = model.Plant(f_ref, model.Parameters(curve=curve))
    drive(loop, 2 * US, bank=16, dac=32, en_vco=1, en_div=1, inject=1)
    start, since = loop.phase, loop.t
    drive(loop, 12 * US)
    return loop, (loop.phase - start) - 16 * f_ref * (loop.t - since)


def test_asymmetric_curve_locks_inside_its_edges_only():
    # edges at +0.070 % and -0.279 %; outside, at 1.5 times an edge, it slips
    curve, _ = two_point_curve(0.87, -3.49)
    loop, slips = locked_at(curve, 0.0006)
    assert abs(slips) < 0.5 and loop.locked() and loop.bb == 1
    loop, slips = locked_at(curve, -0.0027)
    assert abs(slips) < 0.5 and loop.locked() and loop.bb == 0
    loop, slips = locked_at(curve, 0.00105)
    assert slips > 20 and not loop.locked()
    loop, slips = locked_at(curve, -0.0042)
    assert slips < -20 and not loop.locked()


def record(tmp_path, **changes):
    curve = {"run": "inject bench, test", "period_ps": 78.125,
             "x_ps": [(k / 24 - 0.5) * 78.125 for k in range(24)],
             "g_ps": [-0.5 * math.sin(4 * math.pi * (k / 24 - 0.5)) for k in range(24)]}
    curve.update(changes)
    path = tmp_path / "gtheta.json"
    path.write_text(json.dumps(curve))
    return str(path)


def test_curve_file_loads_and_names_its_run(tmp_path):
    curve = model.MeasuredCurve.load(record(tmp_path))
    assert curve.source == "inject bench, test"
    assert curve.period == pytest.approx(78.125e-12)
    assert curve.edges()[1] == pytest.approx(0.5 / 78.125 / 16, rel=0.01)


def test_missing_or_garbled_curve_file_fails(tmp_path):
    with pytest.raises(model.CurveError):
        model.MeasuredCurve.load(str(tmp_path / "absent.json"))
    (tmp_path / "broken.json").write_text("{\"x_ps\": [1, 2")
    with pytest.raises(model.CurveError):
        model.MeasuredCurve.load(str(tmp_path / "broken.json"))
    path = record(tmp_path)
    data = json.loads(open(path).read())
    del data["period_ps"]
    (tmp_path / "short.json").write_text(json.dumps(data))
    with pytest.raises(model.CurveError):
        model.MeasuredCurve.load(str(tmp_path / "short.json"))
    with pytest.raises(model.CurveError):
        model.MeasuredCurve.load(record(tmp_path, g_ps=[float("nan")] * 24))
    with pytest.raises(model.CurveError):
        model.MeasuredCurve.load(record(tmp_path, g_ps=[0.1] * 23))
    # half the period unmeasured
    with pytest.raises(model.CurveError):
        model.MeasuredCurve.load(record(tmp_path, x_ps=[k * 78.125 / 48 for k in range(24)]))


def test_measured_typ_curve_agrees_with_its_record():
    path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "gtheta_typ.json")
    curve = model.MeasuredCurve.load(path)
    record = curve.record
    slow, fast = curve.edges()
    assert fast == pytest.approx(record["g_max_ps"] / record["period_ps"] / 16, rel=1e-3)
    assert slow == pytest.approx(record["g_min_ps"] / record["period_ps"] / 16, rel=1e-3)
    # slopes over a twelfth of a period about each lock point, as the injection bench fits
    # them from its points (0.249 and 0.253 against 0.203 and 0.211 at typ)
    for centre, beta in ((0.0, record["beta_rise"]), (math.pi, record["beta_fall"])):
        thetas = [centre + math.pi / 6 * (k / 40 - 1) for k in range(81)]
        slope = np.polyfit(thetas, [curve.shift(theta) for theta in thetas], 1)[0]
        assert slope == pytest.approx(beta, rel=0.3)
