# ---------------------------------------------------------------------------
# test_tune.py  known-answer tests of the tuning figures and the tuning deck
# ---------------------------------------------------------------------------
import math
import re

import numpy as np
import pytest

from benches import measure, spice, tune


def table(step=60e6, span=150e6, top=13.9e9):
    """Bank code b spans [f0(b), f0(b) + span]; each code one step lower."""
    out = {}
    for bank in range(32):
        low = top - span - bank * step
        out[bank, 0] = low
        out[bank, 63] = low + span
    return out


def test_overlap_of_regular_codes():
    assert tune.overlap(table()) == pytest.approx(90e6)
    assert tune.overlap(table(step=75e6, span=150e6)) == pytest.approx(75e6)


def test_overlap_takes_the_smallest_gap_in_either_half():
    for bank in (3, 28):
        spans = table()
        spans[bank + 1, 63] -= 100e6
        assert tune.overlap(spans) == pytest.approx(-10e6)


def test_overlap_of_a_gap_is_negative():
    assert tune.overlap(table(step=200e6)) == pytest.approx(-50e6)


def test_overlap_of_a_missing_code_fails():
    spans = table()
    del spans[7, 63]
    with pytest.raises(KeyError):
        tune.overlap(spans)


def wave(ratio=16, slip_at=None, span=8e-9, f=12.8e9, vdd=1.2, chirp=0.0):
    """Tank pair and d16; chirp is the frequency's rise in Hz per second."""
    t = np.arange(0, span, 1 / f / 100)
    phase = 2 * np.pi * (f * t + 0.5 * chirp * t ** 2) - 0.3
    tank = np.sin(phase)
    cycles = np.floor((phase + 0.3) / (2 * np.pi) - 0.3 / (2 * np.pi))
    if slip_at is not None:
        cycles = cycles + (t > slip_at)
    d16 = np.where((cycles % ratio) < ratio / 2, vdd, 0.0)
    return {"time": t, "v(xtop.tp)": 0.5 + tank / 2, "v(xtop.tn)": 0.5 - tank / 2, "v(d16)": d16}


def test_frequency_of_a_known_tone():
    for f in (11.9e9, 12.8e9, 13.6e9):
        whole, first, second = tune.frequency(wave(f=f), 2e-9, 3.5e-9)
        assert whole == pytest.approx(f, rel=1e-4)
        assert first == pytest.approx(f, rel=1e-4)
        assert second == pytest.approx(f, rel=1e-4)


def test_frequency_halves_follow_a_drift_in_its_direction():
    # 10 MHz a ns: the halves of a 1.5 ns window lie 7.5 MHz apart, later higher
    whole, first, second = tune.frequency(wave(chirp=1e16), 2e-9, 3.5e-9)
    assert second - first == pytest.approx(7.5e6, rel=0.1)
    assert abs(first - second) > tune.SETTLED


def test_frequency_of_a_swapped_pair_is_the_same():
    w = wave()
    swapped = dict(w, **{"v(xtop.tp)": w["v(xtop.tn)"], "v(xtop.tn)": w["v(xtop.tp)"]})
    assert tune.frequency(swapped, 2e-9, 3.5e-9)[0] == pytest.approx(12.8e9, rel=1e-4)


def test_frequency_of_a_garbled_or_silent_trace_fails():
    w = wave()
    w["v(xtop.tp)"] = w["v(xtop.tp)"].copy()
    w["v(xtop.tp)"][300] = np.nan
    with pytest.raises(measure.MeasureError):
        tune.frequency(w, 2e-9, 3.5e-9)
    quiet = wave()
    quiet["v(xtop.tp)"] = quiet["v(xtop.tn)"] + 0.1
    with pytest.raises(measure.MeasureError):
        tune.frequency(quiet, 2e-9, 3.5e-9)
    with pytest.raises(KeyError):
        tune.frequency({"time": w["time"], "v(xtop.tp)": w["v(xtop.tp)"]}, 2e-9, 3.5e-9)


def test_longest_step_in_a_window():
    t = np.concatenate([np.arange(0, 1e-9, 2e-12), np.arange(1e-9, 2e-9, 0.5e-12)])
    w = {"time": t}
    assert tune.longest_step(w, 1.2e-9, 1.8e-9) == pytest.approx(0.5e-12)
    assert tune.longest_step(w, 0.2e-9, 0.8e-9) == pytest.approx(2e-12)
    assert tune.median_step(w, 0.2e-9, 0.8e-9) == pytest.approx(2e-12)
    assert tune.median_step(w, 0.8e-9, 1.8e-9) == pytest.approx(0.5e-12)
    with pytest.raises(measure.MeasureError):
        tune.median_step(w, 3e-9, 4e-9)
    with pytest.raises(measure.MeasureError):
        tune.longest_step(w, 3e-9, 4e-9)


def test_divider_counts_sixteen():
    assert tune.divider_errors(wave(), 1.2, 1e-9, 8e-9) == 0


def test_divider_by_fifteen_by_eight_and_a_slip_are_errors():
    assert tune.divider_errors(wave(ratio=15), 1.2, 1e-9, 8e-9) > 0
    assert tune.divider_errors(wave(ratio=8), 1.2, 1e-9, 8e-9) > 0
    assert tune.divider_errors(wave(slip_at=5e-9), 1.2, 1e-9, 8e-9) == 1


def test_divider_counts_only_inside_its_span():
    assert tune.divider_errors(wave(slip_at=5e-9, span=10e-9), 1.2, 5.5e-9, 10e-9) == 0
    assert tune.divider_errors(wave(slip_at=5e-9, span=10e-9), 1.2, 1e-9, 10e-9) == 1


def test_divider_with_no_output_or_too_short_a_span_is_an_error():
    quiet = wave()
    quiet["v(d16)"] = np.zeros_like(quiet["time"])
    assert tune.divider_errors(quiet, 1.2, 1e-9, 8e-9) == 3
    assert tune.divider_errors(wave(), 1.2, 1e-9, 2e-9) > 0


def tank(l_diff=0.45e-9, c_rest=600e-15, c_dac=(40e-15, 0.0)):
    """Bank capacitance a side at every code and the ideal tank's frequencies."""
    c_bank = 60e-15 + 5.3e-15 * np.arange(32)
    out = {}
    for dac, extra in zip(tune.DAC_CODES, c_dac):
        for bank in range(32):
            c = c_rest + extra + c_bank[bank]
            out[bank, dac] = 1 / (2 * math.pi * math.sqrt(l_diff / 2 * c))
    return c_bank, out


def test_bank_line_of_an_ideal_tank_is_exact():
    c_bank, exact = tank()
    measured = {key: exact[key] for key in tune.RUNS}
    table, residual = tune.bank_line(measured, c_bank)
    assert residual < 1.0
    for key, value in exact.items():
        assert table[key] == pytest.approx(value, rel=1e-9)


def test_bank_line_reports_a_code_off_its_line():
    c_bank, exact = tank()
    for key in tune.RUNS:
        measured = {run: exact[run] for run in tune.RUNS}
        measured[key] += 8e6
        _, residual = tune.bank_line(measured, c_bank)
        assert 1e6 < residual < 8e6


def test_bank_line_interpolates_a_third_code():
    c_bank, exact = tank()
    measured = {key: exact[key] for key in tune.RUNS}
    table, _ = tune.bank_line(measured, c_bank)
    assert table[8, 0] == pytest.approx(exact[8, 0], rel=1e-9)
    assert table[24, 63] == pytest.approx(exact[24, 63], rel=1e-9)


def test_bank_line_refuses_too_few_codes_or_a_garbled_bank():
    c_bank, exact = tank()
    with pytest.raises(measure.MeasureError):
        tune.bank_line({key: exact[key] for key in tune.RUNS[:3]}, c_bank)
    with pytest.raises(measure.MeasureError):
        tune.bank_line({key: exact[key] for key in ((0, 0), (16, 0), (31, 63))}, c_bank)
    measured = {key: exact[key] for key in tune.RUNS}
    with pytest.raises(measure.MeasureError):
        tune.bank_line(measured, c_bank[:31])
    garbled = c_bank.copy()
    garbled[4] = np.nan
    with pytest.raises(measure.MeasureError):
        tune.bank_line(measured, garbled)
    # the bank's capacitance read with its sign swapped
    with pytest.raises(measure.MeasureError):
        tune.bank_line(measured, c_bank[::-1])
    with pytest.raises(measure.MeasureError):
        tune.bank_line({**measured, tune.RUNS[0]: float("nan")}, c_bank)


def test_dac_step_and_bank_step_of_known_codes():
    spans = table(step=60e6, span=126e6)
    assert tune.dac_step(spans) == pytest.approx(2e6)
    c_bank, exact = tank()
    ratio = [exact[0, dac] / exact[31, dac] for dac in tune.DAC_CODES]
    expected = np.mean([r ** (1 / 31) - 1 for r in ratio])
    assert tune.bank_step(exact) == pytest.approx(expected, rel=1e-9)
    # dC / 2C at the middle of the bank: 5.3 fF of about 762 fF a side
    assert tune.bank_step(exact) == pytest.approx(5.3 / (2 * 762), rel=0.03)


def test_falling_dac_or_bank_fails():
    spans = table()
    for bank in range(32):
        spans[bank, 0], spans[bank, 63] = spans[bank, 63], spans[bank, 0]
    with pytest.raises(measure.MeasureError):
        tune.dac_step(spans)
    _, exact = tank()
    flipped = {(31 - bank, dac): value for (bank, dac), value in exact.items()}
    with pytest.raises(measure.MeasureError):
        tune.bank_step(flipped)


def test_deck_powers_up_from_zero_with_static_codes():
    text = tune.deck(21, 63)
    assert "set num_threads=1" in text
    assert " uic" in text and ".ic" not in text
    for name in ("vdd", "vcc", "vlogic", "vsrcp", "vsrcn"):
        line = re.search(r"^%s\s.*$" % name, text, re.M).group(0)
        assert "pwl(0 0" in line
    # no current source on any net: the blocks are biased by the bias block
    assert not re.findall(r"^i\w+\s", text, re.M)
    bank = sum(int(re.search(r"^vb%d .*\{(\d)\*vdd\}\)$" % bit, text, re.M).group(1)) << bit
               for bit in range(tune.BITS))
    assert bank == 21
    assert all(" hi dac" in line for line in re.findall(r"^rq\d .*$", text, re.M))
    assert all(" lo dac" in line for line in re.findall(r"^rq\d .*$", tune.deck(21, 0), re.M))
    # the reference's legs rest with refp below refn: no pulse
    p = re.search(r"^vsrcp .*\{vcc-0.4([-+]0.125)\}\)$", text, re.M).group(1)
    assert p == "-0.125"


def test_end_runs_are_long_enough_to_count_the_divider():
    for bank, dac in tune.END_RUNS:
        stop = float(re.search(r"^tran \S+ (\S+)", tune.deck(bank, dac), re.M).group(1))
        assert stop - tune.COUNT >= tune.TPOWER + tune.TWAKE - 1e-12
        # three whole d16 periods at the lowest frequency the runs reach
        assert tune.COUNT >= 3 * 16 / 11.8e9
    stop = float(re.search(r"^tran \S+ (\S+)", tune.deck(16, 0), re.M).group(1))
    assert stop == pytest.approx(tune.TPOWER + tune.TWAKE + tune.WINDOW)


def test_summary_of_an_ideal_tank():
    c_bank, exact = tank()
    measured = {key: exact[key] for key in tune.RUNS}
    figures, table = tune.summary(measured, {key: 0 for key in tune.END_RUNS}, c_bank)
    assert len(table) == 64
    assert figures["fmin_ghz"] == pytest.approx(exact[31, 0] / 1e9)
    assert figures["fmax_ghz"] == pytest.approx(exact[0, 63] / 1e9)
    assert figures["overlap_mhz"] == pytest.approx(tune.overlap(exact) / 1e6, rel=1e-6)
    assert figures["dac_step_mhz"] == pytest.approx((exact[16, 63] - exact[16, 0]) / 63e6)
    assert figures["bank_step_pct"] == pytest.approx(100 * tune.bank_step(exact))
    assert figures["div_errors"] == 0
    assert figures["fit_err_mhz"] < 1e-3


def test_summary_counts_divider_errors_and_refuses_a_missing_count():
    c_bank, exact = tank()
    measured = {key: exact[key] for key in tune.RUNS}
    figures, _ = tune.summary(measured, {(31, 0): 2, (0, 63): 1}, c_bank)
    assert figures["div_errors"] == 3
    with pytest.raises(spice.SimulationError):
        tune.summary(measured, {(31, 0): 0}, c_bank)


def test_divider_whose_delay_still_moves_counts_no_slip():
    # d16 rising edges 16 tank periods apart, each moved by a delay that
    # jumps by more than half a period: 15, 17 and 16 periods in turn
    w = wave(span=8e-9)
    t = w["time"]
    period = 16 / 12.8e9
    delays = [0.0, -45e-12, 20e-12, 30e-12, 30e-12, 30e-12, 30e-12]
    rises = [0.3e-9 + k * period + delay for k, delay in enumerate(delays)]
    high = np.zeros_like(t, dtype=bool)
    for rise in rises:
        high |= (t >= rise) & (t < rise + period / 2)
    w["v(d16)"] = np.where(high, 1.2, 0.0)
    counts = measure.interval_counts(
        measure.crossings(t, w["v(xtop.tp)"] - w["v(xtop.tn)"], 0.0, 1),
        measure.crossings(t, w["v(d16)"], 0.6, 1))
    assert set(counts) != {16}
    assert tune.divider_errors(w, 1.2, 0.2e-9, 7.9e-9) == 0
    # the same chain with one period lost
    rises = rises[:3] + [rise - 1 / 12.8e9 for rise in rises[3:]]
    high = np.zeros_like(t, dtype=bool)
    for rise in rises:
        high |= (t >= rise) & (t < rise + period / 2)
    w["v(d16)"] = np.where(high, 1.2, 0.0)
    assert tune.divider_errors(w, 1.2, 0.2e-9, 7.9e-9) == 1


def test_settled_allows_only_an_outward_drift_at_the_end_runs():
    low, high = tune.END_RUNS
    assert tune.settled(16, 63, 12.9e9, 12.9e9 + 2e6)
    assert not tune.settled(16, 63, 12.9e9, 12.9e9 + 5e6)
    assert not tune.settled(16, 0, 12.9e9 + 5e6, 12.9e9)
    assert tune.settled(*high, 13.736e9, 13.742e9)
    assert not tune.settled(*high, 13.742e9, 13.736e9)
    assert tune.settled(*low, 11.42e9, 11.41e9)
    assert not tune.settled(*low, 11.41e9, 11.42e9)


class FakeRun:
    """spice.Run stand-in: each run's deck is kept, and ngspice's outcome is scripted."""

    outcomes = []
    decks = []

    def __init__(self, name, env=None):
        self.name = name

    def deck(self, body, assemblies=(), title=None):
        FakeRun.decks.append((self.name, body))

    def run(self, timeout):
        outcome = FakeRun.outcomes.pop(0)
        if outcome:
            raise spice.SimulationError(outcome)


STOP_LOG = ("deck.sp: doAnalyses: TRAN:  Timestep too small; time = 3.22145e-07, "
            "timestep = 1.25e-22: trouble with xtop.xbuffer.xqb-instance q.xtop.xbuffer.xqb.1")


def scripted(monkeypatch, outcomes):
    FakeRun.outcomes, FakeRun.decks = list(outcomes), []
    monkeypatch.setattr(tune.spice, "Run", FakeRun)


def max_step(body):
    return float(re.search(r"^tran \S+ \S+ \S+ (\S+) uic", body, re.M).group(1))


def test_a_stopped_run_is_repeated_once_at_half_the_step(monkeypatch):
    scripted(monkeypatch, [STOP_LOG, None])
    run, retries = tune.transient({}, 0, 63)
    assert retries == 1 and run.name == "b0_d63_retry"
    assert [name for name, _ in FakeRun.decks] == ["b0_d63", "b0_d63_retry"]
    assert max_step(FakeRun.decks[0][1]) == pytest.approx(0.2e-9)
    assert max_step(FakeRun.decks[1][1]) == pytest.approx(0.1e-9)


def test_a_run_that_stops_twice_fails_with_both_points(monkeypatch):
    scripted(monkeypatch, [STOP_LOG, STOP_LOG])
    with pytest.raises(spice.SimulationError, match=r"322.1 ns into the run.*b0_d63_retry"):
        tune.transient({}, 0, 63)


def test_other_failures_are_not_repeated(monkeypatch):
    scripted(monkeypatch, ["deck.sp: unknown subckt outbuf", None])
    with pytest.raises(spice.SimulationError, match="unknown subckt"):
        tune.transient({}, 0, 63)
    assert len(FakeRun.decks) == 1


def test_a_clean_run_has_no_retry(monkeypatch):
    scripted(monkeypatch, [None])
    run, retries = tune.transient({}, 16, 0)
    assert retries == 0 and run.name == "b16_d0"
