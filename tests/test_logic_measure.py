# ---------------------------------------------------------------------------
# test_logic_measure.py  figures of the logic bench
# ---------------------------------------------------------------------------
import json
import math

import pytest

from benches import logic_measure as measure

NS = 1e-9
PERIOD = 1.25 * NS           # 800 MHz reference
F_OUT = 12.8e9


def ramp(times, frequency, start=0.0):
    """Phase samples (s, cycles) of a constant frequency."""
    return [(t, start + frequency * t) for t in times]


# ---- pin records ----
def test_level_at_reads_the_last_change():
    changes = [(0.0, 0), (10 * NS, 1), (20 * NS, 0)]
    assert measure.level_at(changes, 5 * NS) == 0
    assert measure.level_at(changes, 10 * NS) == 1
    assert measure.level_at(changes, 25 * NS) == 0


def test_level_at_refuses_missing_and_garbled_records():
    with pytest.raises(measure.MeasureError):
        measure.level_at([], 1 * NS)
    with pytest.raises(measure.MeasureError):
        measure.level_at([(0.0, 0), (1 * NS,)], 1 * NS)
    with pytest.raises(measure.MeasureError):
        measure.level_at([(2 * NS, 0), (1 * NS, 1)], 3 * NS)
    with pytest.raises(measure.MeasureError):
        measure.level_at([(2 * NS, 0)], 1 * NS)


def test_held_since_takes_the_last_rise():
    changes = [(0.0, 0), (10 * NS, 1), (12 * NS, 0), (30 * NS, 1)]
    assert measure.held_since(changes, 1, 50 * NS) == pytest.approx(30 * NS)
    assert measure.held_since(changes, 0, 50 * NS) is None
    assert measure.held_since(changes, 1, 11 * NS) == pytest.approx(10 * NS)


# ---- freeze time ----
def test_freeze_periods_known_answer():
    # last edge at 100 ns, REF_LOST and inj_on switch together at 150 ns: 40 periods
    ref_lost = [(0.0, 0), (150 * NS, 1)]
    inj_on = [(0.0, 1), (150 * NS, 0)]
    periods = measure.freeze_periods(100 * NS, ref_lost, inj_on, 400 * NS, PERIOD)
    assert periods == pytest.approx(40.0)


def test_freeze_periods_takes_the_later_of_both_in_either_order():
    early, late = 150 * NS, 170 * NS
    first = measure.freeze_periods(100 * NS, [(0.0, 0), (early, 1)], [(0.0, 1), (late, 0)],
                                   400 * NS, PERIOD)
    second = measure.freeze_periods(100 * NS, [(0.0, 0), (late, 1)], [(0.0, 1), (early, 0)],
                                    400 * NS, PERIOD)
    assert first == pytest.approx(56.0)
    assert second == pytest.approx(56.0)


def test_freeze_periods_counts_from_the_final_trip():
    # a trip released by a late runt, then the final one at 300 ns
    ref_lost = [(0.0, 0), (150 * NS, 1), (200 * NS, 0), (300 * NS, 1)]
    inj_on = [(0.0, 1), (150 * NS, 0), (200 * NS, 1), (300 * NS, 0)]
    periods = measure.freeze_periods(250 * NS, ref_lost, inj_on, 400 * NS, PERIOD)
    assert periods == pytest.approx(40.0)


def test_freeze_periods_fails_without_a_freeze_or_input():
    with pytest.raises(measure.MeasureError):
        measure.freeze_periods(100 * NS, [(0.0, 0)], [(0.0, 1), (150 * NS, 0)],
                               400 * NS, PERIOD)
    with pytest.raises(measure.MeasureError):
        measure.freeze_periods(100 * NS, [(0.0, 0), (150 * NS, 1)], [(0.0, 1)],
                               400 * NS, PERIOD)
    with pytest.raises(measure.MeasureError):
        measure.freeze_periods(None, [(0.0, 0), (150 * NS, 1)], [(0.0, 1), (150 * NS, 0)],
                               400 * NS, PERIOD)
    with pytest.raises(measure.MeasureError):
        measure.freeze_periods(100 * NS, [], [(0.0, 1), (150 * NS, 0)], 400 * NS, PERIOD)
    with pytest.raises(measure.MeasureError):
        measure.freeze_periods(100 * NS, [(0.0, 0), (150 * NS, 2)], [(0.0, 1), (150 * NS, 0)],
                               400 * NS, PERIOD)


# ---- frequency after the loss ----
def test_frequency_deviation_known_answer():
    times = [k * 10 * NS for k in range(11)]
    samples = ramp(times, F_OUT * 1.005)
    assert measure.frequency_deviation_pct(samples, 0.0, 100 * NS, F_OUT) \
        == pytest.approx(0.5, rel=1e-6)


def test_frequency_deviation_picks_the_worst_in_either_order():
    times = [k * 10 * NS for k in range(21)]
    fast, slow = F_OUT * 1.003, F_OUT * 0.992
    first = ramp(times[:11], fast)
    first += [(t, first[-1][1] + slow * (t - times[10])) for t in times[11:]]
    second = ramp(times[:11], slow)
    second += [(t, second[-1][1] + fast * (t - times[10])) for t in times[11:]]
    for samples in (first, second):
        assert measure.frequency_deviation_pct(samples, 0.0, 200 * NS, F_OUT) \
            == pytest.approx(0.8, rel=1e-6)


def test_frequency_deviation_keeps_to_its_window():
    times = [k * 10 * NS for k in range(21)]
    samples = ramp(times[:11], F_OUT * 1.02)
    samples += [(t, samples[-1][1] + F_OUT * (t - times[10])) for t in times[11:]]
    assert measure.frequency_deviation_pct(samples, 100 * NS, 200 * NS, F_OUT) \
        == pytest.approx(0.0, abs=1e-9)


def test_frequency_deviation_fails_on_missing_or_garbled_samples():
    with pytest.raises(measure.MeasureError):
        measure.frequency_deviation_pct([(0.0, 0.0)], 0.0, 1.0, F_OUT)
    with pytest.raises(measure.MeasureError):
        measure.frequency_deviation_pct([(1 * NS, 10.0), (1 * NS, 20.0)], 0.0, 1.0, F_OUT)
    with pytest.raises(measure.MeasureError):
        measure.frequency_deviation_pct(ramp([0.0, 10 * NS], F_OUT), 0.0, 1.0, 0.0)


# ---- phase sweep ----
def test_circular_gaps_known_answer():
    period = 10 * NS
    gap, nearest = measure.circular_gaps([1 * NS, 4 * NS, 9.997 * NS], period)
    assert gap == pytest.approx(5.997 * NS)
    assert nearest == pytest.approx(3e-12)


def test_circular_gaps_needs_two_offsets():
    with pytest.raises(measure.MeasureError):
        measure.circular_gaps([1 * NS], 10 * NS)


# ---- the bench's summary ----
def records(freeze, deviation, failed=0):
    from benches import logic
    result = {}
    for name in logic.RECORDS:
        checks = [{"name": "a", "ok": True, "detail": ""}] * 3
        checks += [{"name": "b", "ok": False, "detail": ""}] * (failed if name == "reference_loss" else 0)
        figures = {}
        if name == "reference_loss":
            figures = {"cal_us": 660.0, "freeze_ref_periods": freeze, "freq_dev_pct": deviation}
        result[name] = {"case": name, "checks": checks, "figures": figures, "data": {}}
    return result


def test_summary_takes_the_worst_loss_in_either_order():
    from benches import logic
    for freeze, deviation in (([40.0, 45.5, 42.0, 41.0], [0.01, 0.3, 0.02, 0.04]),
                              ([45.5, 40.0, 41.0, 42.0], [0.3, 0.04, 0.01, 0.02])):
        result = logic.figures(records(freeze, deviation), 0, 100, [])
        assert result["freeze_ref_periods"] == 45.5
        assert result["freq_dev_pct"] == 0.3
        assert result["cal_us"] == 660.0
        assert result["failures"] == 0
        assert result["checks"] == 100 + len(logic.RECORDS) * 4 + 2


def test_summary_counts_failed_checks_missing_cases_and_figures():
    from benches import logic
    assert logic.figures(records([40.0] * 4, [0.1] * 4, failed=2), 0, 10, [])["failures"] == 2
    partial = records([40.0] * 4, [0.1] * 4)
    del partial["calibration_fails"]
    assert logic.figures(partial, 0, 10, [])["failures"] == 1
    assert logic.figures(records([40.0] * 3, [0.1] * 4), 0, 10, [])["failures"] == 1
    assert logic.figures(records([40.0] * 4, [0.1] * 4), 1, 10, [])["failures"] == 1
    assert logic.figures(records([40.0] * 4, [0.1] * 4), 0, 10, ["x"])["failures"] == 1


# ---- lock range ----
def test_locking_codes_known_answer():
    # 0.025 % a code, zero at code 4, range -0.11 to +0.03 %
    errors = [(code - 4) * 2.5e-4 for code in range(10)]
    assert measure.locking_codes(errors, -1.1e-3, 0.3e-3) == (0, 5)
    assert measure.locking_codes(errors, -0.3e-3, 1.1e-3) == (3, 8)
    assert measure.locking_codes(errors, 1.3e-3, 1.4e-3) is None


def test_locking_codes_refuses_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.locking_codes([], -1e-3, 1e-3)
    with pytest.raises(measure.MeasureError):
        measure.locking_codes([0.0, 1e-4], 1e-3, -1e-3)
    with pytest.raises(measure.MeasureError):
        measure.locking_codes([1e-4, 0.0, 2e-4], -1e-3, 1e-3)
    with pytest.raises(measure.MeasureError):
        measure.locking_codes([0.0, float("nan")], -1e-3, 1e-3)


def test_edge_margins_sign_and_side():
    slow, fast = measure.edge_margins(-0.5e-3, -2.8e-3, 0.7e-3)
    assert slow == pytest.approx(2.3e-3)
    assert fast == pytest.approx(1.2e-3)
    slow, fast = measure.edge_margins(0.9e-3, -2.8e-3, 0.7e-3)
    assert fast == pytest.approx(-0.2e-3)
    with pytest.raises(measure.MeasureError):
        measure.edge_margins(0.0, 1e-3, -1e-3)
    with pytest.raises(measure.MeasureError):
        measure.edge_margins(float("nan"), -1e-3, 1e-3)


def test_confirmable_fraction_known_answers():
    step = 2.8e6 / 12.8e9
    # 6.29 codes wide: seven codes fit for 29 % of the grid's positions
    assert measure.confirmable_fraction(-6.29 * step, 0.0, step, 3) == pytest.approx(0.29)
    assert measure.confirmable_fraction(-7.1 * step, 0.0, step, 3) == 1.0
    assert measure.confirmable_fraction(-5.9 * step, 0.0, step, 3) == 0.0
    assert measure.confirmable_fraction(-6.29 * step, 0.0, step, 2) == 1.0
    with pytest.raises(measure.MeasureError):
        measure.confirmable_fraction(0.0, -1e-3, step, 3)
    with pytest.raises(measure.MeasureError):
        measure.confirmable_fraction(-1e-3, 0.0, 0.0, 3)


# ---- the plant at a corner ----
def corner_folder(tmp_path, steps=None):
    curve = {"run": "inject bench, test", "period_ps": 78.125,
             "x_ps": [(k / 24 - 0.5) * 78.125 for k in range(24)],
             "g_ps": [-0.5 * math.sin(4 * math.pi * (k / 24 - 0.5)) for k in range(24)]}
    (tmp_path / "gtheta_slow.json").write_text(json.dumps(curve))
    steps = steps if steps is not None else {"slow": {"dac_step_mhz": 2.8, "bank_step_pct": 0.552}}
    (tmp_path / "tuning_corners.json").write_text(json.dumps(steps))
    return str(tmp_path)


def test_corner_parameters_read_curve_and_steps(tmp_path):
    from benches import logic_cases
    params = logic_cases.corner_parameters("slow", corner_folder(tmp_path))
    assert params.dac_gain == pytest.approx(2.8e6)
    assert params.bank_step == pytest.approx(0.00552)
    assert params.curve.source == "inject bench, test"


def test_corner_parameters_fail_without_curve_or_steps(tmp_path):
    from benches import logic_cases
    from model.plant import CurveError
    folder = corner_folder(tmp_path)
    with pytest.raises(CurveError):
        logic_cases.corner_parameters("fast", folder)
    folder = corner_folder(tmp_path, steps={"typ": {"dac_step_mhz": 3.3, "bank_step_pct": 0.5}})
    with pytest.raises(CurveError):
        logic_cases.corner_parameters("slow", folder)
    folder = corner_folder(tmp_path, steps={"slow": {"dac_step_mhz": "x", "bank_step_pct": 0.5}})
    with pytest.raises(CurveError):
        logic_cases.corner_parameters("slow", folder)


def test_a_listed_miss_counts_apart_and_an_unlisted_one_fails():
    from benches import logic
    failing = records([40.0] * 4, [0.1] * 4)
    failing["calibration_slow"]["checks"] = [{"name": "lock", "ok": False, "detail": ""}]
    listed = logic.figures(failing, 0, 10, [], listed={"calibration_slow": "reason"})
    assert listed["failures"] == 0 and listed["listed_misses"] == 1
    unlisted = logic.figures(failing, 0, 10, [], listed={"calibration_fast": "reason"})
    assert unlisted["failures"] == 1 and unlisted["listed_misses"] == 0


def test_a_listed_case_that_leaves_no_record_still_fails():
    from benches import logic
    partial = records([40.0] * 4, [0.1] * 4)
    del partial["calibration_fast"]
    assert logic.figures(partial, 0, 10, [], listed={"calibration_fast": "reason"})["failures"] == 1
