# ---------------------------------------------------------------------------
# test_null.py  known-answer tests of the null bench's measures
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from benches import lockrun, null
from benches.measure import MeasureError

T_REF = lockrun.T_REF
T_OUT = lockrun.T_OUT
TON = 4e-9
DELAY = 0.12e-9
STEP = 0.39e-12
CYCLES = null.SETTLE + null.AFTER


def locked_wave(errors_ps, decisions, lock_point="rising", vdd=1.2, bb_delay=0.16e-9):
    """Tank crossings errors_ps from the pulse centres; pulse n comes from
    reference edge n + 1, and its decision moves BB bb_delay after the
    reference's falling edge that follows it."""
    t = np.arange(0, TON + (CYCLES + 3) * T_REF, STEP)
    centres = TON + DELAY + np.arange(1, CYCLES + 2) * T_REF
    index = np.clip(np.floor((t - centres[0]) / T_REF + 0.5).astype(int), 0, CYCLES)
    error = np.asarray(list(errors_ps) + [errors_ps[-1]])[index] * 1e-12
    sign = 1.0 if lock_point == "rising" else -1.0
    tank = sign * np.sin(2 * np.pi * (t - centres[0] - error) / T_OUT)
    gate = np.full_like(t, 0.8)
    for centre in centres:
        gate += 2.0 * np.clip((24.5e-12 - np.abs(t - centre)) / 10e-12, 0, 1)
    ref = np.where((t >= TON) & (((t - TON) / T_REF) % 1.0 < 0.5), 1.0, -1.0)
    bb = np.zeros_like(t)
    for n, decision in enumerate(decisions):
        start = TON + (n + 1) * T_REF + T_REF / 2 + bb_delay
        bb[(t >= start) & (t < start + T_REF)] = vdd * decision
    d16 = np.where((t >= TON) & (((t - TON - 0.3e-9) / T_REF) % 1.0 < 0.5), vdd, 0.0)
    wave = {"time": t, "tp": 0.6 * tank + 1.2, "tn": -0.6 * tank + 1.2, "pg": gate,
            "refp": ref * 0.125, "refn": -ref * 0.125, "bb": bb, "d16": d16,
            "outp": 0.3 * tank, "outn": -0.3 * tank}
    probes = lockrun.Probes("tp", "tn", "pg", "refp", "refn", "bb", None, "d16",
                            "outp", "outn", [], vdd / 2)
    return wave, probes, centres


def trajectory(settled, null_ps):
    """Errors settling from the early side, then a late step; decisions from null_ps."""
    errors = [settled - 6 * 0.5 ** n for n in range(null.SETTLE)]
    errors += [settled + 4 * 0.7 ** n for n in range(null.AFTER + 1)]
    return errors, [1 if e < null_ps else 0 for e in errors]


def test_turnover_midway_between_decisions():
    errors = np.arange(-4.0, 4.01, 0.5)
    decisions = (errors <= 1.5).astype(int)
    threshold, below, above, wrong = null.turnover(errors, decisions)
    assert threshold == pytest.approx(1.75)
    assert (below, above, wrong) == (1.5, 2.0, 0)


def test_turnover_swapped_sense_contradicts():
    errors = np.arange(-4.0, 4.01, 0.5)
    wrong = null.turnover(errors, (errors > 1.5).astype(int))[3]
    assert wrong >= 5


def test_turnover_odd_decision():
    errors = np.array([-2.0, -1.0, 0.0, 1.0, 2.0, 3.0])
    decisions = np.array([1, 1, 0, 1, 0, 0])
    threshold, _, _, wrong = null.turnover(errors, decisions)
    assert wrong == 1
    assert -1.0 < threshold < 2.0


def test_turnover_needs_both_decisions():
    with pytest.raises(MeasureError):
        null.turnover([0.1, 0.5, 0.9], [1, 1, 1])
    with pytest.raises(MeasureError):
        null.turnover([0.1, 0.5], [1, 0, 0])
    with pytest.raises(MeasureError):
        null.turnover([0.1, np.nan], [1, 0])
    with pytest.raises(MeasureError):
        null.turnover([0.1, 0.5], [1, 2])


def test_decisions_follow_their_pulses():
    pattern = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 0, 1, 0]
    wave, probes, centres = locked_wave([0.0] * (CYCLES + 1), pattern + [0] * 20)
    ref = wave["refp"] - wave["refn"]
    taken = null.pulse_decisions(wave["time"], wave["bb"], ref, centres, 0.6)
    assert taken[:len(pattern)].tolist() == pattern


@pytest.mark.parametrize("point,settled,where", [("rising", 0.5, 2.0), ("falling", -0.3, 0.2)])
def test_analyse_finds_null_and_settled_error(point, settled, where):
    errors, decisions = trajectory(settled, where)
    wave, probes, _ = locked_wave(errors, decisions, point)
    found = null.analyse(wave, probes, TON, point)
    assert found["settled_ps"] == pytest.approx(settled, abs=0.15)
    assert found["null_below_ps"] < where < found["null_above_ps"]
    assert found["null_ps"] == pytest.approx(where, abs=1.0)
    assert found["null_wrong"] == 0
    assert found["spur_dbc"] < -60


def test_analyse_without_bb_fails():
    errors, decisions = trajectory(0.5, 0.0)
    wave, probes, _ = locked_wave(errors, decisions)
    del wave["bb"]
    with pytest.raises(MeasureError):
        null.analyse(wave, probes, TON, "rising")


def test_analyse_unlocked_count_fails():
    errors, decisions = trajectory(0.5, 0.0)
    wave, probes, _ = locked_wave(errors, decisions)
    t = wave["time"]
    wave["d16"] = np.where(((t - TON) / (1.1 * T_REF)) % 1.0 < 0.5, 1.2, 0.0)
    with pytest.raises(MeasureError):
        null.analyse(wave, probes, TON, "rising")
