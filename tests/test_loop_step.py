# ---------------------------------------------------------------------------
# test_loop_step.py  the loop bench's step response against the model
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from benches import lockrun, loop
from model import phase

PERIOD = lockrun.T_OUT


def linear_curve(beta):
    """g(x) = -beta x about both crossings, folded so that the curve is periodic."""
    x = np.linspace(-PERIOD / 2, PERIOD / 2, 48, endpoint=False)
    near = ((x + PERIOD / 4) % (PERIOD / 2)) - PERIOD / 4
    return loop.Curve({"period": PERIOD, "x": x, "g": -beta * near})


def decay(beta, start_ps, step_ps, cycles=lockrun.AFTER_STEP):
    x = start_ps - step_ps
    out = []
    for _ in range(cycles):
        out.append(x)
        x = x * (1 - beta)
    return np.array(out)


def run(beta, start_ps=0.0):
    """Pulses of a lock run that settled at start_ps, with the step of each lock point."""
    settled = np.full(lockrun.STEP_AT, start_ps)
    return {point: np.concatenate([settled, decay(beta, start_ps,
                                                  lockrun.STEP_SIGN[point] * lockrun.STEP_PS)])
            for point in ("rising", "falling")}


def test_step_error_known_answers():
    t = np.array([-9.0, -6.0, -4.0, -2.0])
    assert loop.step_error_pct(t, t) == 0.0
    assert loop.step_error_pct(2 * t, t) == pytest.approx(100.0)
    assert loop.step_error_pct(0.5 * t, t) == pytest.approx(50.0)


def test_step_error_refuses_broken_input():
    with pytest.raises(phase.ModelError):
        loop.step_error_pct([1.0, 2.0], [1.0, 2.0, 3.0])
    with pytest.raises(phase.ModelError):
        loop.step_error_pct([1.0, np.nan], [1.0, 2.0])
    with pytest.raises(phase.ModelError):
        loop.step_error_pct([1.0, 2.0], [0.0, 0.0])


def test_the_model_of_the_same_curve_agrees():
    figures = loop.step_agreement(linear_curve(0.25), run(0.25))
    assert figures["step_err_pct"] == pytest.approx(0.0, abs=0.5)


def test_a_loop_twice_as_fast_disagrees():
    figures = loop.step_agreement(linear_curve(0.125), run(0.25))
    assert figures["step_err_pct"] > 20


def test_a_step_of_the_wrong_sign_disagrees():
    trajectories = run(0.25)
    for point in trajectories:
        after = trajectories[point][lockrun.STEP_AT:]
        trajectories[point][lockrun.STEP_AT:] = -after
    assert loop.step_agreement(linear_curve(0.25), trajectories)["step_err_pct"] > 150


def test_the_worse_lock_point_is_taken_in_either_order():
    good, bad = run(0.25), run(0.5)
    for first, second in (("rising", "falling"), ("falling", "rising")):
        mixed = {first: good[first], second: bad[second]}
        figures = loop.step_agreement(linear_curve(0.25), mixed)
        short = {"rising": "rise", "falling": "fall"}
        assert figures["step_err_%s_pct" % short[first]] < 1
        assert figures["step_err_%s_pct" % short[second]] > 20
        assert figures["step_err_pct"] == figures["step_err_%s_pct" % short[second]]


def test_a_short_run_fails():
    trajectories = run(0.25)
    trajectories["falling"] = trajectories["falling"][:lockrun.STEP_AT + 3]
    with pytest.raises(phase.ModelError):
        loop.step_agreement(linear_curve(0.25), trajectories)
