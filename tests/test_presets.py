# ---------------------------------------------------------------------------
# test_presets.py  lock probe and lock code of the loop's presets
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from benches import presets
from benches.measure import MeasureError
from benches.spice import SimulationError

SLOPE = 3.336e6          # Hz a DAC code


def trajectory(c, beta, start=0.0, cycles=14):
    x = [start]
    for _ in range(cycles - 1):
        x.append(x[-1] + c - beta * x[-1])
    return np.array(x)


def test_drift_line_known_answer():
    c, beta = presets.drift_line(trajectory(0.4e-12, 0.25, start=-3e-12))
    assert c == pytest.approx(0.4e-12, rel=1e-6)
    assert beta == pytest.approx(0.25, rel=1e-6)


def test_drift_line_sign_of_the_drift():
    c, _ = presets.drift_line(trajectory(-0.4e-12, 0.25, start=3e-12))
    assert c == pytest.approx(-0.4e-12, rel=1e-6)


def test_drift_line_skips_the_start():
    x = trajectory(0.2e-12, 0.3, start=-2e-12)
    x[:2] = [9e-12, -7e-12]                  # start transient, off the line
    c, beta = presets.drift_line(x)
    assert beta == pytest.approx(0.3, rel=1e-3)


def test_drift_line_leaves_out_the_bent_part_of_g():
    # the first pulses throw the phase 8 ps off, where g flattens; the tail settles at c = 0
    head = [-1.3e-12, -6.6e-12, -8.2e-12, -8.17e-12, -7.2e-12]
    x = np.concatenate([head, trajectory(0.0, 0.26, start=-5.9e-12, cycles=10)])
    c, beta = presets.drift_line(x)
    assert beta == pytest.approx(0.26, rel=1e-6)
    assert abs(c) < 1e-18
    assert presets.lock_code(30, c, SLOPE)[0] == 30


def test_drift_line_refuses_a_probe_that_has_not_settled():
    x = np.array([0, -6, -12, -1, 7, -4, 6, -3, 8, -6, 5, -2, 9, 0]) * 1e-12
    with pytest.raises(MeasureError):
        presets.drift_line(x)


@pytest.mark.parametrize("errors", [[1e-12, 2e-12, 3e-12, 4e-12, 5e-12],
                                    [0.0] * 5 + [float("nan")] + [0.0] * 8])
def test_drift_line_refuses_short_or_broken_input(errors):
    with pytest.raises(MeasureError):
        presets.drift_line(errors)


def test_drift_line_refuses_a_free_running_drift():
    # no restoring slope: the phase walks away
    x = 0.5e-12 * np.arange(14)
    with pytest.raises(MeasureError):
        presets.drift_line(x)


def test_positive_drift_moves_the_code_up():
    # 0.4 ps a cycle: the oscillator must run 4.1 MHz faster, 1.23 codes
    code, offset = presets.lock_code(28, 0.4e-12, SLOPE)
    assert offset == pytest.approx(4.096e6, rel=1e-6)
    assert code == 29


def test_negative_drift_moves_the_code_down():
    code, offset = presets.lock_code(28, -0.4e-12, SLOPE)
    assert offset == pytest.approx(-4.096e6, rel=1e-6)
    assert code == 27


def test_twice_the_drift_twice_the_move():
    assert presets.lock_code(28, 0.8e-12, SLOPE)[0] == 30


def test_no_drift_keeps_the_code():
    assert presets.lock_code(28, 0.0, SLOPE)[0] == 28


@pytest.mark.parametrize("dac, c", [(1, -1.0e-12), (62, 1.0e-12)])
def test_a_code_off_the_ends_fails(dac, c):
    with pytest.raises(SimulationError):
        presets.lock_code(dac, c, SLOPE)


def test_a_late_aim_lowers_the_code():
    # beta 0.3 and 1 ps late: the drift left is 0.3 ps a cycle, 3.07 MHz, about one code
    code, offset = presets.lock_code(30, 0.0, SLOPE, 0.3, 1e-12)
    assert code == 29
    assert offset == pytest.approx(-0.3e-12 * 12.8e9 / 1.25e-9, rel=1e-9)
    assert presets.lock_code(30, 0.0, SLOPE, 0.3, 2e-12)[0] == 28
    assert presets.lock_code(30, 0.6e-12, SLOPE, 0.3, 2e-12)[0] == 30


def test_a_falling_slope_fails():
    with pytest.raises(SimulationError):
        presets.lock_code(28, 0.4e-12, -SLOPE)


def test_a_slow_oscillator_moves_to_a_lower_bank_code():
    # slow corner: bank 16 runs at 12.33 to 12.46 GHz, 3.1 % under the target
    found = {16: 12.332e9, 40: 12.403e9, 63: 12.459e9}
    assert presets.next_bank(16, 170, found) == 10
    assert presets.next_bank(16, -150, {16: 13.2e9, 63: 13.3e9}) == 22
    assert presets.next_bank(16, 30, found) == 16
    with pytest.raises(SimulationError):
        presets.next_bank(2, 170, found)


def test_a_probe_that_drifts_past_half_a_period_is_unwrapped_and_not_taken_for_a_lock():
    # slow corner's probe: 3.7 ps a cycle of drift, beta 0.05, wrapping after 13 cycles
    x = trajectory(-3.7e-12, 0.05, start=-11.6e-12)
    period = 1.25e-9 / 16
    wrapped = (x + period / 2) % period - period / 2
    assert wrapped.max() > 30e-12
    unwrapped = presets.unwrap(wrapped * 1e12) * 1e-12
    assert np.allclose(unwrapped, x, atol=1e-15)
    with pytest.raises(MeasureError):
        presets.drift_line(unwrapped)
    with pytest.raises(MeasureError):
        presets.unwrap([0.0, float("nan"), 1.0])


def test_tail_drift_known_answer():
    x = np.concatenate([[-2.5e-12], -2.5e-12 - 1.5e-12 * np.arange(1, 14)])
    assert presets.tail_drift(x) == pytest.approx(-1.5e-12)


def test_tail_drift_refuses_short_input():
    with pytest.raises(presets.measure.MeasureError):
        presets.tail_drift([1e-12, 2e-12])


def test_an_early_drift_probes_lower_codes_and_a_late_one_higher():
    assert presets.moved_codes(30, -1.5e-12) == [28, 26, 24]
    assert presets.moved_codes(30, +0.8e-12) == [32, 34, 36]
    assert presets.moved_codes(61, +0.8e-12) == [63]
    with pytest.raises(presets.spice.SimulationError):
        presets.moved_codes(63, +0.8e-12)
    with pytest.raises(presets.measure.MeasureError):
        presets.moved_codes(30, 0.0)


def test_the_probe_nearest_the_null_is_taken_in_either_order():
    # settled errors c / beta: -5 ps at 28, +1 ps at 26
    fits = {28: (-0.5e-12, 0.1), 26: (0.1e-12, 0.1)}
    assert presets.nearest_null(fits) == 26
    assert presets.nearest_null(dict(reversed(list(fits.items())))) == 26
    with pytest.raises(presets.spice.SimulationError):
        presets.nearest_null({})


def test_given_free_running_frequencies():
    found = presets.given_frequencies("16:12.753955,40:12.830448,63:12.890821")
    assert found == {16: 12.753955e9, 40: 12.830448e9, 63: 12.890821e9}
    dac, slope = presets.choose(found)
    assert dac == 31 and slope == pytest.approx(2.91e6, rel=0.02)
    assert presets.given_frequencies("  ") == {}
    for bad in ("16:12.75", "16-12.7,40:12.8", "16:12.75,99:12.8", "16:12753,40:12830"):
        with pytest.raises(presets.spice.SimulationError):
            presets.given_frequencies(bad)


def creeping(start, drift, cycles=14):
    return start + drift * np.arange(cycles)


def test_the_code_where_the_probes_drift_changes_sign():
    traces = {25: creeping(-11e-12, 0.87e-12), 27: creeping(-14e-12, 0.75e-12),
              29: creeping(-16e-12, -1.2e-12), 31: creeping(-20e-12, -1.16e-12)}
    assert presets.sign_change_code(traces) == 28
    assert presets.sign_change_code(dict(reversed(list(traces.items())))) == 28


def test_no_sign_change_fails():
    traces = {29: creeping(-16e-12, -1.2e-12), 31: creeping(-20e-12, -1.16e-12)}
    with pytest.raises(SimulationError):
        presets.sign_change_code(traces)
    # late at the higher code and early at the lower one is no lock between them
    with pytest.raises(SimulationError):
        presets.sign_change_code({27: creeping(0, -1e-12), 29: creeping(0, 1e-12)})


def test_recorded_probes(tmp_path):
    path = tmp_path / "probes.json"
    path.write_text('{"bank": 10, "errors_ps": {"25": %s}}' % [float(v) for v in range(14)])
    traces, bank = presets.recorded_probes(str(path))
    assert bank == 10 and traces[25][3] == pytest.approx(3e-12)
    path.write_text('{"bank": 10}')
    with pytest.raises(SimulationError):
        presets.recorded_probes(str(path))
    with pytest.raises(SimulationError):
        presets.recorded_probes(str(tmp_path / "none.json"))
