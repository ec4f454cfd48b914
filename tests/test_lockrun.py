# ---------------------------------------------------------------------------
# test_lockrun.py  known-answer tests of the lock-run figures
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from benches import lockrun
from benches.measure import MeasureError

T_REF = lockrun.T_REF
T_OUT = lockrun.T_OUT
TON = 4e-9
DELAY = 0.12e-9          # reference edge to pulse centre
STEP = 0.39e-12
CYCLES = lockrun.STEP_AT + lockrun.AFTER_STEP


def square(t, period, first, high=1.0, duty=0.5):
    phase = ((t - first) / period) % 1.0
    return np.where((t >= first) & (phase < duty), high, 0.0)


def run_wave(errors_ps, decisions, lock_point="rising", vdd=1.2, amps=(5e-3, 10e-3),
             bb_delay=50e-12, clk_delay=0.1e-9):
    """A locked run: tank crossings errors_ps from the pulse centres, BB as given.

    Decision n moves BB bb_delay after the reference's falling edge that follows
    pulse n; CLK_CTRL rises clk_delay after every eighth reference edge.
    """
    t = np.arange(0, TON + (CYCLES + 1) * T_REF, STEP)
    centres = TON + DELAY + np.arange(CYCLES + 1) * T_REF
    # piecewise-constant timing error, switching halfway between pulses
    index = np.clip(np.floor((t - centres[0]) / T_REF + 0.5).astype(int), 0, CYCLES)
    error = np.asarray(list(errors_ps) + [errors_ps[-1]])[index] * 1e-12
    sign = 1.0 if lock_point == "rising" else -1.0
    tank = sign * np.sin(2 * np.pi * (t - centres[0] - error) / T_OUT)
    gate = np.full_like(t, 0.8)
    for centre in centres:
        gate += 2.0 * np.clip((24.5e-12 - np.abs(t - centre)) / 10e-12, 0, 1)
    ref = square(t, T_REF, TON) * 2 - 1
    bb_level = np.zeros_like(t)
    for n, decision in enumerate(decisions):
        start = TON + n * T_REF + T_REF / 2 + bb_delay
        bb_level[(t >= start) & (t < start + T_REF)] = vdd * decision
    wave = {
        "time": t, "tp": 0.6 * tank + 1.2, "tn": -0.6 * tank + 1.2, "pg": gate,
        "refp": ref * 0.125, "refn": -ref * 0.125, "bb": bb_level,
        "clk": square(t, 8 * T_REF, TON + clk_delay) * vdd,
        "d16": square(t, T_REF, TON + 0.3e-9) * vdd,
        "ivdd": np.full_like(t, -amps[0]), "ivcc": np.full_like(t, -amps[1]),
    }
    probes = lockrun.Probes("tp", "tn", "pg", "refp", "refn", "bb", "clk", "d16",
                            "tp", "tn", [("ivdd", 1.2), ("ivcc", 3.3)], vdd / 2)
    return wave, probes


def decisions_for(errors_ps):
    return [1 if e < 0 else 0 for e in errors_ps]


def settling(first=8.0, rate=0.7, static=0.0, step_rate=0.85):
    errors = [static + first * rate ** n for n in range(CYCLES)]
    errors[lockrun.STEP_AT:] = [static - 10 * step_rate ** n for n in range(lockrun.AFTER_STEP)]
    return errors


def test_phase_error_is_the_peak_from_the_centre_with_no_mean_taken_off():
    errors = settling(static=2.5)
    wave, probes = run_wave(errors, decisions_for(errors))
    figures = lockrun.analyse(wave, probes, TON, "rising")
    window = errors[lockrun.SETTLE - lockrun.WINDOW:lockrun.SETTLE]
    assert figures["phase_err_ps"] == pytest.approx(max(abs(e) for e in window), abs=0.05)
    assert figures["phase_err_ps"] > 2.4
    assert figures["phase_mean_ps"] == pytest.approx(2.5, abs=0.1)


@pytest.mark.parametrize("lock_point", ["rising", "falling"])
def test_errors_follow_the_lock_points_crossing(lock_point):
    errors = settling(static=-1.5)
    wave, probes = run_wave(errors, decisions_for(errors), lock_point)
    figures = lockrun.analyse(wave, probes, TON, lock_point)
    assert figures["errors_ps"][0] == pytest.approx(errors[0], abs=0.05)
    assert figures["errors_ps"][lockrun.STEP_AT] == pytest.approx(errors[lockrun.STEP_AT],
                                                                      abs=0.05)
    assert figures["phase_mean_ps"] == pytest.approx(-1.5, abs=0.1)


def test_counts_sign_power_and_margin():
    errors = settling()
    wave, probes = run_wave(errors, decisions_for(errors))
    figures = lockrun.analyse(wave, probes, TON, "rising")
    assert figures["count_err"] == 0
    assert figures["tank_count_err"] == 0
    assert figures["sign_ok"] == 1
    assert figures["power_mw"] == pytest.approx(1.2 * 5 + 3.3 * 10, rel=1e-3)
    wave, probes = run_wave(errors, decisions_for(errors), amps=(10e-3, 5e-3))
    figures = lockrun.analyse(wave, probes, TON, "rising")
    assert figures["power_mw"] == pytest.approx(1.2 * 10 + 3.3 * 5, rel=1e-3)


def test_bb_margin_to_the_control_clock():
    # BB moves 50 ps after each reference falling edge (0.675 ns after a rising one);
    # CLK_CTRL rises 0.1 ns after every eighth rising edge: 0.575 ns before, 0.675 after
    errors = settling()
    wave, probes = run_wave(errors, [n % 2 for n in range(CYCLES)])
    figures = lockrun.analyse(wave, probes, TON, "rising")
    assert figures["bb_margin_ns"] == pytest.approx(0.575, abs=0.005)


def test_bb_margin_with_bb_half_a_period_from_the_control_clock():
    # BB moves 0.38 ns after each falling edge (1.005 ns after a rising one), CLK_CTRL
    # rises 0.37 ns after every eighth rising edge: 0.615 ns before, 0.635 ns after
    errors = settling()
    wave, probes = run_wave(errors, [n % 2 for n in range(CYCLES)], bb_delay=0.38e-9,
                            clk_delay=0.37e-9)
    figures = lockrun.analyse(wave, probes, TON, "rising")
    assert figures["bb_margin_ns"] == pytest.approx(0.615, abs=0.005)


# CLK_CTRL rises 0.1 ns after reference edges 0, 8, 16, 24 and 32: the logic takes the
# decisions of pulses 7, 15, 23 and 31 (the last one after the step)
TAKEN = [7, 15, 23, 31]


def test_one_wrong_decision_that_the_logic_takes_clears_sign_ok():
    errors = settling()
    decisions = decisions_for(errors)
    decisions[TAKEN[-1]] ^= 1                   # the step's eighth cycle, 3.2 ps early
    wave, probes = run_wave(errors, decisions)
    figures = lockrun.analyse(wave, probes, TON, "rising")
    assert figures["sign_ok"] == 0
    assert figures["sign_taken"] == len(TAKEN)


def test_a_wrong_decision_between_the_logics_edges_is_not_taken():
    errors = settling()
    decisions = decisions_for(errors)
    decisions[lockrun.STEP_AT] ^= 1          # the step's first cycle: no CLK_CTRL edge reads it
    wave, probes = run_wave(errors, decisions)
    figures = lockrun.analyse(wave, probes, TON, "rising")
    assert figures["sign_ok"] == 1
    assert figures["sign_judged"] == 1           # pulse 31, after the step; the rest under 1 ps


def alternating(size, size_ps=3.0):
    return [size_ps * (-1) ** n for n in range(size)]


@pytest.mark.parametrize("bb_delay, clk_delay, taken", [
    (0.45e-9, 0.1e-9, TAKEN),                # BB 0.955 ns after its pulse, past the old read point
    (0.05e-9, 0.1e-9, TAKEN),                # early BB: 0.555 ns after its pulse
    (0.45e-9, 0.9e-9, TAKEN),                # pulse 8k's decision comes 0.175 ns after the edge
    (0.05e-9, 0.9e-9, [0, 8, 16, 24, 32]),   # pulse 8k's decision comes 0.225 ns before it
    (0.38e-9, 0.37e-9, TAKEN),               # bbpd's delay line: BB half a period from the edge
])
@pytest.mark.parametrize("sign", [1, -1])
def test_each_decision_is_paired_with_its_own_pulse(bb_delay, clk_delay, taken, sign):
    # errors alternate in sign from pulse to pulse, so a pairing one pulse off is wrong every time
    errors = [sign * e for e in alternating(CYCLES)]
    wave, probes = run_wave(errors, decisions_for(errors), bb_delay=bb_delay, clk_delay=clk_delay)
    figures = lockrun.analyse(wave, probes, TON, "rising")
    assert figures["sign_ok"] == 1
    assert figures["sign_judged"] == len(taken)
    t = wave["time"]
    centres = TON + DELAY + np.arange(CYCLES + 1) * T_REF
    falls = TON + T_REF / 2 + np.arange(CYCLES + 1) * T_REF
    pairs, delay = lockrun.decisions(t, wave["bb"], wave["clk"], falls, centres, TON, 0.6, t[-1])
    assert [pulse for _, pulse, _ in pairs] == taken
    assert [int(level) for _, _, level in pairs] == [decisions_for(errors)[n] for n in taken]
    assert figures["bb_delay_ps"] == pytest.approx(bb_delay * 1e12, abs=1.0)
    shifted = decisions_for(errors)
    shifted = shifted[1:] + shifted[-1:]        # every decision one pulse early
    wave, probes = run_wave(errors, shifted, bb_delay=bb_delay, clk_delay=clk_delay)
    assert lockrun.analyse(wave, probes, TON, "rising")["sign_ok"] == 0


def test_a_late_bb_edge_is_read_where_the_logic_reads_it():
    # pulse 7 is 4 ps late (BB low); BB moves 0.955 ns after the pulse, past the read
    # point of the pulse centre plus 0.75 reference periods, where BB still holds pulse 6's high
    errors = [-4.0] * CYCLES
    errors[7] = errors[15] = errors[23] = errors[31] = 4.0
    wave, probes = run_wave(errors, decisions_for(errors), bb_delay=0.45e-9)
    figures = lockrun.analyse(wave, probes, TON, "rising")
    assert figures["sign_ok"] == 1
    assert figures["sign_judged"] == len(TAKEN)
    assert np.interp(TON + DELAY + 7.75 * T_REF, wave["time"], wave["bb"]) > 0.6


def test_a_missing_control_clock_edge_fails():
    errors = settling()
    wave, probes = run_wave(errors, decisions_for(errors))
    t = wave["time"]
    missing = (t > TON + 16 * T_REF - 0.2e-9) & (t < TON + 24 * T_REF - 0.2e-9)
    wave["clk"] = np.where(missing, 0.0, wave["clk"])
    with pytest.raises(MeasureError):
        lockrun.analyse(wave, probes, TON, "rising")
    wave["clk"] = np.zeros_like(t)
    with pytest.raises(MeasureError):
        lockrun.analyse(wave, probes, TON, "rising")


def test_bb_moving_off_the_retiming_edges_fails():
    errors = settling()
    wave, probes = run_wave(errors, decisions_for(errors))
    t = wave["time"]
    glitch = (t > TON + 10.2 * T_REF) & (t < TON + 10.3 * T_REF)
    wave["bb"] = np.where(glitch, 1.2 - wave["bb"], wave["bb"])
    with pytest.raises(MeasureError):
        lockrun.analyse(wave, probes, TON, "rising")


def test_a_bb_that_never_moves_judges_nothing():
    errors = settling()
    wave, probes = run_wave(errors, [0] * CYCLES)
    figures = lockrun.analyse(wave, probes, TON, "rising")
    assert figures["sign_judged"] == 0 and figures["sign_ok"] == 0


def test_a_wrong_decision_under_one_picosecond_is_not_judged():
    errors = settling(first=0.5, static=0.2)
    errors[lockrun.STEP_AT:] = [0.3] * lockrun.AFTER_STEP
    decisions = [1 - d for d in decisions_for(errors)]
    wave, probes = run_wave(errors, decisions)
    figures = lockrun.analyse(wave, probes, TON, "rising")
    assert figures["sign_judged"] == 0
    assert figures["sign_ok"] == 0               # nothing judged is no pass


def test_slipped_divider_shows_in_the_count():
    errors = settling()
    wave, probes = run_wave(errors, decisions_for(errors))
    wave["d16"] = square(wave["time"], T_REF * 16 / 17, TON + 0.3e-9) * 1.2
    assert lockrun.analyse(wave, probes, TON, "rising")["count_err"] != 0


def test_missing_vector_and_short_run_fail():
    errors = settling()
    wave, probes = run_wave(errors, decisions_for(errors))
    del wave["bb"]
    with pytest.raises(MeasureError):
        lockrun.analyse(wave, probes, TON, "rising")
    wave, probes = run_wave(errors, decisions_for(errors))
    cut = wave["time"] < TON + 20 * T_REF
    short = {key: value[cut] for key, value in wave.items()}
    with pytest.raises(MeasureError):
        lockrun.analyse(short, probes, TON, "rising")


def test_shift_puts_the_first_pulse_before_its_crossing():
    period = T_OUT * 1.001
    first = 10.0e-9
    crossing = first + 0.3 * period
    shift = lockrun.shift_for(first, crossing, period, 8.0)
    assert 0 <= shift < period
    assert ((crossing - (first + shift)) / period) % 1.0 * period == pytest.approx(8e-12, abs=1e-15)
    shift = lockrun.shift_for(first, crossing, period, -8.0)
    assert ((crossing - (first + shift)) / period) % 1.0 * period == pytest.approx(period - 8e-12,
                                                                                   abs=1e-15)


LATER = 6e-12            # the third pulse lies this much later than the second


def prerun_wave(period, bump=True):
    """Free-running tank; a bump at the first edge, then full pulses whose timing still moves."""
    t = np.arange(0, TON + 2 * T_REF + 0.6e-9, STEP)
    tank = np.sin(2 * np.pi * (t - 0.01e-9) / period)
    gate = np.full_like(t, 0.8)
    centres = [TON + DELAY + T_REF, TON + DELAY + 2 * T_REF + LATER]
    if not bump:
        centres.insert(0, TON + DELAY)
    for centre in centres:
        gate += 2.0 * np.clip((24.5e-12 - np.abs(t - centre)) / 10e-12, 0, 1)
    if bump:
        gate += 0.6 * np.clip((15e-12 - np.abs(t - (TON + 0.05e-9))) / 10e-12, 0, 1)
    wave = {"time": t, "tp": tank, "tn": -tank, "pg": gate}
    probes = lockrun.Probes("tp", "tn", "pg", None, None, None, None, None, None, None, [], 0.6)
    return wave, probes


@pytest.mark.parametrize("bump", [True, False])
def test_free_running_refers_the_first_full_pulse_to_the_first_edge(bump):
    period = T_OUT * (1 - 0.002)
    wave, probes = prerun_wave(period, bump)
    first, fits = lockrun.free_running(wave, probes, TON)
    # neither the bump 50 ps after the first edge nor the later third pulse sets it
    assert first == pytest.approx(TON + DELAY, abs=0.1e-12)
    assert fits["period"] == pytest.approx(period, rel=1e-5)
    for name, offset in (("rising", 0.0), ("falling", 0.5)):
        k = np.round((fits[name] - 0.01e-9) / period - offset)
        assert fits[name] == pytest.approx(0.01e-9 + (k + offset) * period, abs=0.05e-12)
        assert abs(fits[name] - first) <= period / 2


def test_free_running_needs_pulses_and_an_idle_tank():
    wave, probes = prerun_wave(T_OUT)
    flat = dict(wave, pg=np.full_like(wave["time"], 0.8))
    with pytest.raises(MeasureError):
        lockrun.free_running(flat, probes, TON)
    still = dict(wave, tp=np.zeros_like(wave["time"]), tn=np.zeros_like(wave["time"]))
    with pytest.raises(MeasureError):
        lockrun.free_running(still, probes, TON)


def first_leg(text):
    """Times and volts of the first PWL leg that reference_lines writes."""
    legs = text.strip().splitlines()
    assert len(legs) == 2
    values = [float(x) for x in legs[0].split("pwl(")[1].rstrip(")").split()]
    return np.array(values[0::2]), np.array(values[1::2])


def rising_gaps(times, volts):
    return np.diff(times[1:][np.diff(volts) > 0])


def test_reference_legs_step_once_by_ten_picoseconds():
    times, volts = first_leg(lockrun.reference_lines(4e-9, 0.0, 50e-9, 2.9, 0.5))
    assert volts.max() == pytest.approx(3.025) and volts.min() == pytest.approx(2.775)
    gaps = rising_gaps(times, volts)
    assert np.sum(np.abs(gaps - T_REF) > 1e-15) == 1
    assert gaps.max() == pytest.approx(T_REF + 10e-12, abs=1e-15)


def test_reference_legs_step_either_way_from_the_step_pulse_on():
    for step in (10e-12, -10e-12):
        gaps = rising_gaps(*first_leg(lockrun.reference_lines(4e-9, 0.0, 50e-9, 2.9, 0.5,
                                                              step=step)))
        moved = np.nonzero(np.abs(gaps - T_REF) > 1e-15)[0]
        assert moved.tolist() == [lockrun.STEP_AT]      # edge STEP_AT + 1 makes pulse STEP_AT
        assert gaps[moved[0]] == pytest.approx(T_REF + step, abs=1e-15)
    assert lockrun.STEP_SIGN["rising"] * lockrun.STEP_SIGN["falling"] < 0


def test_logic_inverts_the_presets_ones():
    lines = lockrun.logic_lines(37, "clk", "bb", "freeze", "c")
    outputs = lines.split("+ [")[1].split("]")[0].split()
    assert outputs[:6] == ["~c5", "c4", "c3", "~c2", "c1", "~c0"]
    with pytest.raises(ValueError):
        lockrun.logic_lines(64, "clk", "bb", "freeze", "c")


def test_reference_legs_rise_from_zero_with_a_ramp():
    text = lockrun.reference_lines(200e-9, 0.0, 210e-9, 2.9, 0.5, ramp=1e-9)
    for leg, idle in zip(text.strip().splitlines(), (2.775, 3.025)):
        values = [float(x) for x in leg.split("pwl(")[1].rstrip(")").split()]
        times, volts = np.array(values[0::2]), np.array(values[1::2])
        assert times[0] == 0.0 and volts[0] == 0.0
        assert times[1] == pytest.approx(1e-9) and volts[1] == pytest.approx(idle)
        assert np.all(np.diff(times) >= 0)
        assert np.all(volts[times < 200e-9][1:] == pytest.approx(idle))
    with pytest.raises(ValueError):
        lockrun.reference_lines(4e-9, 0.0, 10e-9, 2.9, 0.5, ramp=5e-9)
