# ---------------------------------------------------------------------------
# pulsegen.py  injection path bench: refbuf, pulse generators, switch
# ---------------------------------------------------------------------------
import os
import re
import sys

import numpy as np

from benches import measure, spice
from benches.measure import MeasureError
from benches.spice import SimulationError

HERE = os.path.dirname(os.path.abspath(__file__))
T_REF = 1.25e-9
T_OUT = T_REF / 16
T_START = 0.3e-9              # first reference edge in every deck
C_TANK = 343e-15              # tank differential capacitance at 12.8 GHz
CYCLES = 4                    # reference cycles measured in operation
TANK_PHASE = 200.0            # tank sine phase, degrees
TIMEOUT = 1500

# gate run: disable with bias on, bias off (standby), bias on, enable
T_OFF = 4.05e-9
T_IB_OFF = 16.3e-9
T_IB_ON = 24.3e-9
T_ON = 24.55e-9
T_GATE_END = 36.3e-9


def deck(name, **values):
    with open(os.path.join(HERE, name + ".sp")) as handle:
        text = handle.read()
    for key, value in values.items():
        text = text.replace("@%s@" % key, str(value))
    leftover = re.findall(r"@[A-Z]+@", text)
    if leftover:
        raise SimulationError("unfilled deck values in %s: %s" % (name, leftover))
    return text


def simulate(env, name, body):
    run = spice.Run(name, env)
    run.deck(body, title="pulsegen " + name)
    run.run(TIMEOUT)
    return run


def window(t, start, stop):
    keep = (t >= start) & (t <= stop)
    if keep.sum() < 10:
        raise MeasureError("window %.3g..%.3g s holds too few points" % (start, stop))
    return keep


def mean_current(t, amps, start, stop):
    """Average current drawn from a supply source over [start, stop]."""
    return -measure.mean_power(t, np.ones_like(t), amps, start, stop)


def operation(env, figures):
    vdd = env["vdd"]
    stop = T_START + (CYCLES + 3) * T_REF
    run = simulate(env, "tran", deck("pulsegen_tran", EN="{vdd}", STBY="0", IBM="50u",
                                     PHASE=TANK_PHASE, TSTOP="%gn" % (stop * 1e9), TMAX="0.39p"))
    w = run.raw()
    t = w["time"]
    t0, t1 = stop - CYCLES * T_REF, stop
    keep = window(t, t0, t1)
    tw, main, rep = t[keep], w["v(pgm)"][keep], w["v(pgr)"][keep]

    rest, high = float(main.min()), float(main.max())
    level_on = vdd + 0.5
    mid = 0.5 * (rest + high)
    _, widths = measure.pulse_centres(tw, main, level_on)
    centres, widths_mid = measure.pulse_centres(tw, main, mid)
    if widths.size != CYCLES or centres.size != CYCLES:
        raise MeasureError("expected %d main pulses, found %d and %d"
                           % (CYCLES, widths.size, centres.size))
    starts = measure.crossings(tw, main, mid, 1)
    edges = measure.crossings(tw, main, mid, 0)
    # off level: the highest gate voltage one output period or more away from a pulse edge
    away = np.min(np.abs(tw[:, None] - edges[None, :]), axis=1) >= T_OUT
    low = float(main[away].max())
    rep_falls = measure.crossings(tw, rep, mid, -1)
    rep_rises = measure.crossings(tw, rep, mid, 1)
    if rep_falls.size != CYCLES or rep_rises.size != CYCLES:
        raise MeasureError("replica crosses the mid level %d and %d times in %d cycles"
                           % (rep_rises.size, rep_falls.size, CYCLES))

    figures["pg_low_v"] = low
    figures["pg_rest_v"] = rest
    figures["pg_high_v"] = high
    figures["width_ps"] = widths.mean() * 1e12
    figures["width_mid_ps"] = widths_mid.mean() * 1e12
    figures["rep_centre_offset_ps"] = measure.nearest_offsets(rep_falls, centres).mean() * 1e12
    figures["rep_start_offset_ps"] = measure.nearest_offsets(rep_rises, starts).mean() * 1e12
    figures["rep_low_v"] = float(rep.min())
    figures["rep_high_v"] = float(rep.max())
    figures["ipg_ma"] = mean_current(t, w["i(vccm)"], t0, t1) * 1e3
    figures["irep_ma"] = mean_current(t, w["i(vcch)"], t0, t1) * 1e3
    figures["iref_ma"] = mean_current(t, w["i(vccr)"], t0, t1) * 1e3
    return {"t": tw, "main": main, "centres": centres, "width": widths_mid.mean(), "mid": mid}


def gating(env, figures, ops):
    vdd = "%.4f" % env["vdd"]
    edge = 50e-12
    en = "pwl(0 %s %g %s %g 0 %g 0 %g %s)" % (vdd, T_OFF, vdd, T_OFF + edge, T_ON, T_ON + edge, vdd)
    stby = "pwl(0 0 %g 0 %g %s %g %s %g 0)" % (T_OFF, T_OFF + edge, vdd, T_ON, vdd, T_ON + edge)
    bias = "pwl(0 50u %g 50u %g 0 %g 0 %g 50u)" % (T_IB_OFF, T_IB_OFF + edge, T_IB_ON, T_IB_ON + edge)
    # levels and glitches only: 50 steps an output period
    run = simulate(env, "gate", deck("pulsegen_tran", EN=en, STBY=stby, IBM=bias,
                                     PHASE=TANK_PHASE, TSTOP="%gn" % (T_GATE_END * 1e9),
                                     TMAX="1.56p"))
    w = run.raw()
    t, main = w["time"], w["v(pgm)"]

    held = window(t, T_OFF + 3 * T_REF, T_ON)
    figures["pg_gated_v"] = float(main[held].max())

    # a glitch is gate voltage away from the expected pulses, their edges and decay
    first = ops["centres"][0] - T_REF * np.ceil((ops["centres"][0] - T_START) / T_REF)
    expected = first + T_REF * np.arange(int(T_GATE_END / T_REF) + 2)
    guard = 0.5 * ops["width"] + T_OUT
    later = t > T_START + T_REF
    near = np.min(np.abs(t[:, None] - expected[None, :]), axis=1) < guard
    figures["pg_spurious_v"] = float(main[later & ~near].max())

    # disabled with the bias on (watchdog), then in standby with the bias off
    figures["ipg_off_ua"] = mean_current(t, w["i(vccm)"], T_IB_OFF - 2 * T_REF, T_IB_OFF) * 1e6
    figures["ipg_stby_ua"] = mean_current(t, w["i(vccm)"], T_IB_ON - 2 * T_REF, T_IB_ON) * 1e6
    figures["iref_stby_ma"] = mean_current(t, w["i(vccr)"], T_IB_ON - 2 * T_REF, T_IB_ON) * 1e3

    # wake: first pulse after enable that reaches the operating high level
    awake = t > T_ON
    tops = measure.crossings(t[awake], main[awake], ops_high(figures), 1)
    if tops.size == 0:
        raise MeasureError("no full pulse after the enable returns")
    figures["pg_wake_ns"] = (tops[0] - T_ON) * 1e9


def ops_high(figures):
    """Level a pulse must pass to count as full: 95 % of the operating swing."""
    return figures["pg_rest_v"] + 0.95 * (figures["pg_high_v"] - figures["pg_rest_v"])


def pwl(times, values):
    return " ".join("%.4g %.6f" % pair for pair in zip(times, values))


def zero_reference(env, figures):
    rng = np.random.default_rng(1)
    cm = env["vcc"] - 0.4
    noise_end, step = 10e-9, 25e-12
    times = np.arange(0, noise_end, step)
    noise_p = 1e-3 * rng.standard_normal(times.size)
    noise_n = 1e-3 * rng.standard_normal(times.size)
    # triangle of the differential input: 0, -30, +30, -30, 0 mV
    tri_t = noise_end + np.array([1, 4, 10, 16, 18]) * 1e-9
    tri_v = np.array([0.0, -0.03, 0.03, -0.03, 0.0])
    tp = np.concatenate([times, tri_t])
    vp = np.concatenate([cm + noise_p, cm + tri_v / 2])
    vn = np.concatenate([cm + noise_n, cm - tri_v / 2])
    run = simulate(env, "zero", deck("pulsegen_zero", NOISEP=pwl(tp, vp), NOISEN=pwl(tp, vn),
                                     TSTOP="%gn" % (tri_t[-1] * 1e9)))
    w = run.raw()
    t = w["time"]
    out = w["v(op)"] - w["v(on)"]
    diff = w["v(inp)"] - w["v(inn)"]
    quiet = window(t, 0.5e-9, noise_end)
    figures["refbuf_toggles"] = float(measure.crossings(t[quiet], out[quiet], 0.0, 0).size)
    ramp = window(t, tri_t[0], tri_t[-1])
    up = measure.crossings(t[ramp], out[ramp], 0.0, 1)
    down = measure.crossings(t[ramp], out[ramp], 0.0, -1)
    if up.size < 1 or down.size < 1:
        raise MeasureError("refbuf did not follow the +-30 mV triangle")
    at_up = np.interp(up[0], t, diff)
    at_down = np.interp(down[0], t, diff)
    figures["refbuf_hyst_mv"] = (at_up - at_down) * 1e3


def switch(env, figures, ops):
    vdd = env["vdd"]
    run = simulate(env, "switch", deck(
        "pulsegen_switch", PGLOW="%.4f" % figures["pg_low_v"], PGHIGH="%.4f" % figures["pg_high_v"],
        PEAK="%.4f" % (vdd + 0.55), TROUGH="%.4f" % (vdd - 0.55), UP="%.4f" % (vdd + 0.005),
        DOWN="%.4f" % (vdd - 0.005), VDD="%.4f" % vdd))
    found = run.figures()
    for key in ("g_trough_a", "g_trough_b", "g_cross", "c_low", "c_high"):
        if key not in found:
            raise MeasureError("switch run printed no %s" % key)
    figures["g_trough_ms"] = max(found["g_trough_a"], found["g_trough_b"]) * 1e3
    figures["g_on_ms"] = found["g_cross"] * 1e3
    figures["c_sw_off_ff"] = found["c_low"] * 1e15
    figures["c_sw_on_ff"] = found["c_high"] * 1e15

    # injection strength: conductance at the crossing along the gate waveform
    w = run.raw()
    gate, conductance = w["v(g)"], -w["i(vp)"] / 0.01
    if gate.size < 10 or np.any(np.diff(gate) <= 0):
        raise MeasureError("garbled gate sweep")
    t, main = ops["t"], ops["main"]
    one = window(t, ops["centres"][-1] - T_REF / 2, ops["centres"][-1] + T_REF / 2)
    g_t = np.interp(main[one], gate, conductance)
    beta = np.trapezoid(g_t, t[one]) / C_TANK
    figures["beta_est"] = beta
    figures["lock_range_est_pct"] = 100 * beta / (2 * np.pi * 16)


def main():
    try:
        env = spice.environment()
        figures = {}
        ops = operation(env, figures)
        switch(env, figures, ops)
        gating(env, figures, ops)
        zero_reference(env, figures)
    except (SimulationError, MeasureError) as failure:
        sys.stderr.write("pulsegen bench: %s\n" % failure)
        return 1
    spice.report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
