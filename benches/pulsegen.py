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
CYCLES = 4                    # reference cycles measured in operation
TANK_PHASE = 200.0            # tank sine phase, degrees
SWING = 0.5                   # tank stand-in swing, volts a side
G_ON = 1e-4                   # conductance at which the switch counts as conducting, S
TIMEOUT = 1500

# gate run: disable with bias on, bias off (standby), bias on, enable
T_OFF = 4.05e-9
T_IB_OFF = 16.3e-9
T_IB_ON = 24.3e-9
T_ON = 24.55e-9
T_GATE_END = 36.3e-9

FAILURES = []                 # measurements that failed after the others were taken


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


def edge_slopes(t, v, start, top):
    """Mean rising and falling slopes (V/s) of one pulse between two levels.

    The rise is timed from the rising crossing of `start` to the first crossing
    of `top` after it; the fall from the last falling crossing of `top` before
    the falling crossing of `start`.
    """
    if not top > start:
        raise MeasureError("slope levels out of order: %g, %g" % (start, top))
    up_s = measure.crossings(t, v, start, 1)
    down_s = measure.crossings(t, v, start, -1)
    up_t = measure.crossings(t, v, top, 1)
    down_t = measure.crossings(t, v, top, -1)
    if not (up_s.size and down_s.size and up_t.size and down_t.size):
        raise MeasureError("pulse does not pass %g and %g V" % (start, top))
    rises, falls = [], []
    for begin in up_s:
        ends = down_s[down_s > begin]
        tops = up_t[(up_t > begin)]
        if not ends.size or not tops.size or tops[0] > ends[0]:
            continue
        last = down_t[(down_t > tops[0]) & (down_t < ends[0])]
        if not last.size:
            continue
        rises.append((top - start) / (tops[0] - begin))
        falls.append((top - start) / (ends[0] - last[-1]))
    if not rises:
        raise MeasureError("no whole pulse from %g to %g V" % (start, top))
    return float(np.mean(rises)), float(np.mean(falls))


def oxide_stress(gate, p, n):
    """Largest gate-to-node voltage, gate above the lower node and the upper
    node above the gate, and the largest drain-source voltage of the switch."""
    gate, p, n = (np.asarray(x, float) for x in (gate, p, n))
    if gate.size < 2 or gate.size != p.size or gate.size != n.size:
        raise MeasureError("gate and tank waveforms differ in length or are empty")
    if not (np.all(np.isfinite(gate)) and np.all(np.isfinite(p)) and np.all(np.isfinite(n))):
        raise MeasureError("non-finite gate or tank voltage")
    above = float(np.max(gate - np.minimum(p, n)))
    below = float(np.max(np.maximum(p, n) - gate))
    vds = float(np.max(np.abs(p - n)))
    return above, below, vds


def turn_on_level(gate, conductance, threshold):
    """Lowest swept gate voltage at which the conductance reaches threshold."""
    gate, conductance = np.asarray(gate, float), np.asarray(conductance, float)
    if gate.size < 3 or gate.size != conductance.size or np.any(np.diff(gate) <= 0):
        raise MeasureError("garbled gate sweep")
    over = np.nonzero(conductance >= threshold)[0]
    if not over.size or over[0] == 0:
        raise MeasureError("conductance does not rise through %g S in the sweep" % threshold)
    i = over[0]
    g0, g1 = conductance[i - 1], conductance[i]
    return float(gate[i - 1] + (threshold - g0) * (gate[i] - gate[i - 1]) / (g1 - g0))


def operation(env, figures):
    stop = T_START + (CYCLES + 3) * T_REF
    run = simulate(env, "tran", deck("pulsegen_tran", EN="{vdd}", STBY="0", IBM="50u",
                                     PHASE=TANK_PHASE, TSTOP="%gn" % (stop * 1e9), TMAX="0.39p"))
    w = run.raw()
    t = w["time"]
    t0, t1 = stop - CYCLES * T_REF, stop
    keep = window(t, t0, t1)
    tw, main, rep = t[keep], w["v(pgm)"][keep], w["v(pgr)"][keep]
    tp, tn = w["v(tp)"][keep], w["v(tn)"][keep]

    rest, high = float(main.min()), float(main.max())
    mid = 0.5 * (rest + high)
    centres, widths_mid = measure.pulse_centres(tw, main, mid)
    if centres.size != CYCLES:
        raise MeasureError("expected %d main pulses, found %d" % (CYCLES, centres.size))
    edges = measure.crossings(tw, main, mid, 0)
    # off level: the highest gate voltage one output period or more away from a pulse edge
    away = np.min(np.abs(tw[:, None] - edges[None, :]), axis=1) >= T_OUT
    low = float(main[away].max())

    # the detector's clock threshold decides where the replica's edges count
    threshold = float(np.mean(w["v(xbb.vref)"][keep]))
    rep_falls = measure.crossings(tw, rep, threshold, -1)
    start_rises = measure.crossings(tw, w["v(ckr)"][keep], threshold, 1)
    rep_ok = rep_falls.size == CYCLES and start_rises.size == CYCLES

    above, below, vds = oxide_stress(main, tp, tn)
    figures["pg_low_v"] = low
    figures["pg_rest_v"] = rest
    figures["pg_high_v"] = high
    figures["width_mid_ps"] = widths_mid.mean() * 1e12
    figures["vg_above_node_v"] = above
    figures["vg_below_node_v"] = below
    figures["vds_max_v"] = vds
    figures["rep_threshold_v"] = threshold
    if rep_ok:
        figures["rep_centre_offset_ps"] = measure.nearest_offsets(rep_falls, centres).mean() * 1e12
        figures["start_clock_ps"] = measure.nearest_offsets(start_rises, centres).mean() * 1e12
    else:
        # printed as nan, and the bench fails once every other figure is out
        figures["rep_centre_offset_ps"] = figures["start_clock_ps"] = float("nan")
        FAILURES.append("replica and start clock cross the detector threshold %d and %d times "
                        "in %d cycles" % (rep_falls.size, start_rises.size, CYCLES))
    figures["rep_low_v"] = float(rep.min())
    figures["rep_peak_v"] = float(rep.max())
    figures["ipg_ma"] = mean_current(t, w["i(vccm)"], t0, t1) * 1e3
    figures["irep_ma"] = mean_current(t, w["i(vcch)"], t0, t1) * 1e3
    figures["iref_ma"] = mean_current(t, w["i(vccr)"], t0, t1) * 1e3
    figures["ibbpd_ma"] = mean_current(t, w["i(vccd)"], t0, t1) * 1e3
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
        PEAK="%.4f" % (vdd + SWING), TROUGH="%.4f" % (vdd - SWING), UP="%.4f" % (vdd + 0.005),
        DOWN="%.4f" % (vdd - 0.005), VDD="%.4f" % vdd))
    found = run.figures()
    for key in ("g_trough_a", "g_trough_b", "g_cross", "c_low", "c_high"):
        if key not in found:
            raise MeasureError("switch run printed no %s" % key)
    figures["g_trough_ms"] = max(found["g_trough_a"], found["g_trough_b"]) * 1e3
    figures["g_on_ms"] = found["g_cross"] * 1e3
    figures["c_sw_off_ff"] = found["c_low"] * 1e15
    figures["c_sw_on_ff"] = found["c_high"] * 1e15

    # the gate level at which the switch starts to conduct with the tank at its crest
    crest = run.raw("crest.raw")
    level_on = turn_on_level(crest["v(g)"], -crest["i(vp)"] / (2 * SWING), G_ON)
    figures["level_on_v"] = level_on

    t, main = ops["t"], ops["main"]
    _, widths_on = measure.pulse_centres(t, main, level_on)
    figures["width_on_ps"] = widths_on.mean() * 1e12
    top = figures["pg_rest_v"] + 0.9 * (figures["pg_high_v"] - figures["pg_rest_v"])
    rise, fall = edge_slopes(t, main, level_on, top)
    figures["rise_v_ps"] = rise * 1e-12
    figures["fall_v_ps"] = fall * 1e-12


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
    if FAILURES:
        sys.stderr.write("pulsegen bench: %s\n" % "; ".join(FAILURES))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
