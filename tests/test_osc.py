# ---------------------------------------------------------------------------
# test_osc.py  known-answer tests of the oscillator bench
# ---------------------------------------------------------------------------
import numpy as np
import pytest

from benches import measure, osc


def codes(step=70e6, span=160e6, top=12.9e9):
    """Banks 15 and 16, DAC 0, 32 and 63; the DAC raises the frequency by span."""
    out = {}
    for bank in (15, 16):
        low = top - (bank - 15) * step
        out[bank, 0] = low
        out[bank, osc.MID_DAC] = low + span * osc.MID_DAC / 63
        out[bank, 63] = low + span
    return out


def test_span_of_known_codes():
    step, span = osc.varactor_span(codes())
    assert step == pytest.approx(70e6)
    assert span == pytest.approx(160e6)
    assert span / step == pytest.approx(160 / 70)


def test_span_takes_the_smaller_code_in_either_order():
    for bank in (15, 16):
        table = codes()
        table[bank, 63] -= 40e6
        assert osc.varactor_span(table)[1] == pytest.approx(120e6)


def test_falling_dac_or_bank_fails():
    table = codes()
    table[16, 0], table[16, 63] = table[16, 63], table[16, 0]
    with pytest.raises(measure.MeasureError):
        osc.varactor_span(table)
    with pytest.raises(measure.MeasureError):
        osc.varactor_span(codes(step=-70e6))


def test_missing_code_fails():
    table = codes()
    del table[15, 63]
    with pytest.raises(KeyError):
        osc.varactor_span(table)


# Amplitude settling
CARRIER = 12.8e9
STEP = 1.56e-12
SPAN = 40e-9


def carrier(envelope, span=SPAN, phase=0.3):
    t = np.arange(0.0, span, STEP)
    return t, envelope(t) * np.sin(2 * np.pi * CARRIER * t + phase)


def last_exit(envelope, tolerance=0.01, span=SPAN):
    """The envelope's own last time outside tolerance, on a fine grid."""
    t = np.linspace(0.0, span, 400001)
    outside = np.nonzero(np.abs(envelope(t) - 1) > tolerance)[0]
    return t[outside[-1]]


def ringing(height, tau, ring=7.5e-9):
    return lambda t: 1 + height * np.exp(-t / tau) * np.cos(2 * np.pi * t / ring)


def test_crests_of_a_steady_sine():
    t, v = carrier(lambda t: 0.8 + 0 * t)
    _, crests = osc.crest_envelope(t, v)
    assert np.all(np.abs(crests - 0.8) < 1e-4)


def test_decaying_ringing_settles_at_its_known_time():
    shape = ringing(1.0, 2.5e-9)
    t, v = carrier(shape)
    settle, wander, settled = osc.amplitude_settling(t, v, 0.0)
    assert settle == pytest.approx(last_exit(shape), abs=0.1e-9)
    assert settled == pytest.approx(1.0, abs=1e-4)
    assert wander < 1e-3


def test_twice_the_decay_time_reads_later():
    fast = osc.amplitude_settling(*carrier(ringing(1.0, 2.5e-9)), 0.0)[0]
    slow = osc.amplitude_settling(*carrier(ringing(1.0, 5e-9), span=60e-9), 0.0)[0]
    assert slow == pytest.approx(last_exit(ringing(1.0, 5e-9), span=60e-9), abs=0.1e-9)
    assert 1.7 < slow / fast < 2.3


def test_rise_from_below_and_inverted_wave_read_alike():
    rising = lambda t: 1 - 0.9 * np.exp(-t / 3e-9)
    t, v = carrier(rising)
    known = 3e-9 * np.log(0.9 / 0.01)
    assert osc.amplitude_settling(t, v, 0.0)[0] == pytest.approx(known, abs=0.1e-9)
    assert osc.amplitude_settling(t, -v, 0.0)[0] == pytest.approx(known, abs=0.1e-9)


def test_time_is_counted_from_the_start():
    shape = lambda t: 1 + 0.5 * np.exp(-(t - 2e-9).clip(0) / 2e-9)
    t, v = carrier(shape)
    known = 2e-9 * np.log(0.5 / 0.01)
    assert osc.amplitude_settling(t, v, 2e-9)[0] == pytest.approx(known, abs=0.1e-9)


def test_lasting_wander_reads_unsettled():
    t, v = carrier(lambda t: 1 + 0.016 * np.sin(2 * np.pi * t / 7.5e-9))
    settle, wander, _ = osc.amplitude_settling(t, v, 0.0)
    assert settle == np.inf
    assert wander == pytest.approx(0.032, abs=0.002)


def test_wander_inside_the_tolerance_settles():
    t, v = carrier(lambda t: 1 + 0.004 * np.sin(2 * np.pi * t / 7.5e-9))
    settle, wander, _ = osc.amplitude_settling(t, v, 0.0)
    assert settle == 0.0
    assert wander == pytest.approx(0.008, abs=0.001)


def test_missing_or_short_input_fails():
    t, v = carrier(ringing(1.0, 2.5e-9))
    with pytest.raises(measure.MeasureError):
        osc.amplitude_settling([], [], 0.0)
    with pytest.raises(measure.MeasureError):
        osc.amplitude_settling(t, v[:-5], 0.0)
    bad = v.copy()
    bad[1000] = np.nan
    with pytest.raises(measure.MeasureError):
        osc.amplitude_settling(t, bad, 0.0)
    with pytest.raises(measure.MeasureError):
        osc.amplitude_settling(t, v, 35e-9)
    with pytest.raises(measure.MeasureError):
        osc.amplitude_settling(t, 0 * v + 0.5, 0.0)
