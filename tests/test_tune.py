# ---------------------------------------------------------------------------
# test_tune.py  known-answer tests of the tuning figures and the tuning deck
# ---------------------------------------------------------------------------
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
    return {"time": t, "v(tp)": 0.5 + tank / 2, "v(tn)": 0.5 - tank / 2, "v(d16)": d16}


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
    swapped = dict(w, **{"v(tp)": w["v(tn)"], "v(tn)": w["v(tp)"]})
    assert tune.frequency(swapped, 2e-9, 3.5e-9)[0] == pytest.approx(12.8e9, rel=1e-4)


def test_frequency_of_a_garbled_or_silent_trace_fails():
    w = wave()
    w["v(tp)"] = w["v(tp)"].copy()
    w["v(tp)"][300] = np.nan
    with pytest.raises(measure.MeasureError):
        tune.frequency(w, 2e-9, 3.5e-9)
    quiet = wave()
    quiet["v(tp)"] = quiet["v(tn)"] + 0.1
    with pytest.raises(measure.MeasureError):
        tune.frequency(quiet, 2e-9, 3.5e-9)
    with pytest.raises(KeyError):
        tune.frequency({"time": w["time"], "v(tp)": w["v(tp)"]}, 2e-9, 3.5e-9)


def test_longest_step_in_a_window():
    t = np.concatenate([np.arange(0, 1e-9, 2e-12), np.arange(1e-9, 2e-9, 0.5e-12)])
    w = {"time": t}
    assert tune.longest_step(w, 1.2e-9, 1.8e-9) == pytest.approx(0.5e-12)
    assert tune.longest_step(w, 0.2e-9, 0.8e-9) == pytest.approx(2e-12)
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


def test_schedule_holds_each_code_then_measures_it():
    banks = (0, 1, 3, 2, 6, 7, 5, 4)
    slots = tune.schedule(banks)
    assert len(slots) == len(banks)
    edge, start, end = slots[0]
    assert start - tune.TPOWER == pytest.approx(tune.TWAKE)
    for (_, _, before), (edge, start, end) in zip(slots[:-1], slots[1:]):
        assert edge == pytest.approx(before)
        assert start - edge == pytest.approx(tune.SETTLE)
        assert end - start == pytest.approx(tune.WINDOW)
    # a bank edge of bit 3 waits twice as long, one of bit 4 three times
    slots = tune.schedule((0, 1, 9, 25))
    settles = [start - edge for edge, start, _ in slots[1:]]
    assert settles == pytest.approx([tune.SETTLE, 2 * tune.SETTLE, 3 * tune.SETTLE])


def test_groups_cover_every_bank_code_once_one_cell_at_a_time():
    codes = [bank for group in tune.GROUPS for bank in group]
    assert sorted(codes) == list(range(32))
    for group in tune.GROUPS:
        for before, after in zip(group[:-1], group[1:]):
            assert bin(before ^ after).count("1") == 1


def pwl_points(line):
    """(time, text) pairs of a 'name n+ n- pwl(...)' line."""
    fields = re.search(r"pwl\((.*)\)", line).group(1).split()
    return [(float(t), v) for t, v in zip(fields[0::2], fields[1::2])]


def level(points, when):
    """Value (0 or 1, from '{k*vdd}' or a number) of a pwl at time when."""
    value = points[0][1]
    for t, v in points:
        if t <= when:
            value = v
    found = re.match(r"\{(\d)\*vdd\}", value)
    return int(found.group(1)) if found else float(value)


def test_bank_pins_hold_each_code_through_its_window():
    banks = (5, 6, 7, 8, 9, 10, 30)
    slots = tune.schedule(banks)
    lines = tune.code_lines(banks, 63, slots)
    sources = {line.split()[0]: pwl_points(line) for line in lines if line.startswith("vb")}
    assert len(sources) == tune.BITS
    for bank, (edge, start, end) in zip(banks, slots):
        for when in (start, 0.5 * (start + end), end):
            code = sum(level(sources["vb%d" % bit], when) << bit for bit in range(tune.BITS))
            assert code == bank
    for points in sources.values():
        assert points[0] == (0.0, "0")
    dac = [line for line in lines if line.startswith("rd")]
    assert all(" hi " in line for line in dac)
    dac = [line for line in tune.code_lines(banks, 0, slots) if line.startswith("rd")]
    assert all(" lo " in line for line in dac)


def test_step_clock_is_fast_only_in_the_windows():
    banks = tune.GROUPS[1]
    slots = tune.schedule(banks)
    lines = tune.clock_lines(slots)
    points = pwl_points(lines[0])
    for edge, start, end in slots:
        assert level(points, start + 1e-13) == 1
        assert level(points, end - 1e-13) == 1
        assert level(points, start - 5e-12) == 0
        assert level(points, end + 5e-12) == 0
    fast = float(re.search(r"freq_array=\[\S+ (\S+)\]", lines[2]).group(1))
    # an edge every CLOCK_EDGE (two a period); the longest step measured
    # between breakpoints was 0.53 of their gap, and it must stay under STEP
    assert 0.5 / fast == pytest.approx(tune.CLOCK_EDGE, rel=1e-4)
    assert 0.55 * tune.CLOCK_EDGE <= tune.STEP
    # the clock reaches an analog node: only a bridge's edges are breakpoints
    assert any("dac_bridge" in line for line in lines)
    assert any(line.startswith("astepa [stepd]") for line in lines)


def test_deck_powers_up_from_zero_with_one_thread():
    text = tune.deck(tune.GROUPS[2], 0)
    assert "set num_threads=1" in text
    assert ".ic" not in text
    for name in ("vdd", "vcc", "vhigh"):
        line = re.search(r"^%s\s.*$" % name, text, re.M).group(0)
        assert "pwl(0 0" in line
    for line in re.findall(r"^i\w+\s.*$", text, re.M):
        assert "pwl(0 0" in line or "pulse(0 " in line
    stop = float(re.search(r"^tran \S+ (\S+)", text, re.M).group(1))
    assert stop > tune.schedule(tune.GROUPS[2])[-1][2]


class StoppingRun:
    """Stand-in for spice.Run whose every run stops as ngspice prints it."""
    started = []

    def __init__(self, name, env):
        self.name = name

    def deck(self, *args, **kwargs):
        pass

    def run(self, timeout):
        StoppingRun.started.append(self.name)
        if self.name.endswith("_s0"):
            raise spice.SimulationError("ngspice exit 1\ndoAnalyses: TRAN:  Timestep too small; "
                                        "initial timepoint: trouble with xbbpd.xqtcm:npn")
        raise spice.SimulationError("ngspice exit 1\ndoAnalyses: TRAN:  Timestep too small; "
                                    "time = 3.0126e-07, timestep = 1.25e-21: trouble with "
                                    "xbbpd.xcm.xtrkp:npn13g2_nx_vbic-instance q")


def test_every_stopped_solver_setting_is_tried_and_reported(monkeypatch):
    monkeypatch.setattr(tune.spice, "Run", StoppingRun)
    monkeypatch.setattr(tune, "deck", lambda banks, dac, solver=0: "")
    StoppingRun.started = []
    with pytest.raises(spice.SimulationError) as stopped:
        tune.simulate({}, tune.GROUPS[1], 63)
    assert StoppingRun.started == ["d63_g1_s%d" % s for s in range(len(tune.SOLVERS))]
    text = str(stopped.value)
    assert "time and device not printed" in text
    assert "301.3 ns at xbbpd.xcm.xtrkp" in text


def test_another_simulator_failure_is_not_retried(monkeypatch):
    class Crashing(StoppingRun):
        def run(self, timeout):
            StoppingRun.started.append(self.name)
            raise spice.SimulationError("ngspice exit 1\nError: no such vector")
    monkeypatch.setattr(tune.spice, "Run", Crashing)
    monkeypatch.setattr(tune, "deck", lambda banks, dac, solver=0: "")
    StoppingRun.started = []
    with pytest.raises(spice.SimulationError, match="no such vector"):
        tune.simulate({}, tune.GROUPS[0], 0)
    assert StoppingRun.started == ["d0_g0_s0"]
