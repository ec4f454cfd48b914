# ---------------------------------------------------------------------------
# outgate.py  bench of the output gate driving the output buffer
# ---------------------------------------------------------------------------
import os
import sys

import numpy as np

from benches import measure, spice
from benches.measure import MeasureError

F_OUT = 12.8e9
T_OUT = 1 / F_OUT
T_D16 = 16 * T_OUT
AMP = 0.55                      # tank swing a side
STEP = 0.39e-12                 # 200 steps an output cycle
RAMP = 0.5e-9                   # supplies and bias from zero
D16_EDGE = 30e-12
EN_EDGE = 50e-12
FIRST = 0.3e-9                  # first d16 rising edge at phase zero
EN_EARLY = 2.0e-9               # OUT_EN rises under reset
START = 10.0e-9                 # outbuf's tail is up (its start is delayed): pulses judged from here on
POWERED = 0.05                  # output swing that marks outbuf's tail coming up, closed or not
RST_OPEN = 14.1e-9              # reset released, OUT_EN already high
MAIN = 16.0e-9                  # first OUT_EN event
SPACING = 2                     # d16 periods between events
STANDBY_BIAS = 2e-9             # gated ib, about the bias block's worst leak
STANDBY_STOP = 150e-9           # supply currents averaged over the last 50 ns
STANDBY_RAMP = 5e-9             # with 0.5 ns the buffer's gated HBT stops ngspice at ff, 125 C
# bias current by the resistor corner: the bias block's outputs are vbg over an rppd resistor
BIAS = {"typ": 50e-6, "wcs": 50e-6 * 260 / 286, "bcs": 50e-6 * 260 / 234}
HERE = os.path.dirname(os.path.abspath(__file__))
STDCELL = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref",
                       "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")

# OUT_EN arrival after a d16 rising edge: the whole d16 period in eighths, then
# one output period around the flop's sampling instant in eighths
COARSE = [index * T_D16 / 8 for index in range(8)]
FINE = [-15e-12 + (index - 4) * T_OUT / 8 for index in range(8)]
# d16 phase against the tank: the whole output period in eighths, one segment each
PHASE_STEP = T_OUT / 8
PHASES = 8


def schedule():
    """d16 rising edges and OUT_EN events (time, 1 open or 0 close)."""
    rising, events = [], []
    time = FIRST
    while not rising or rising[-1] < MAIN:
        rising.append(time)
        time += T_D16
    for offset in COARSE + FINE:
        for level in (0, 1):
            events.append((rising[-1] + offset, level))
            for _ in range(SPACING):
                rising.append(rising[-1] + T_D16)
    for _ in range(PHASES - 1):
        rising.append(rising[-1] + T_D16 + PHASE_STEP)
        for level in (0, 1):
            rising.append(rising[-1] + T_D16)
            events.append((rising[-1] + T_D16 / 2, level))
            rising.append(rising[-1] + T_D16)
    stop = rising[-1] + T_D16
    return rising, events, stop


def pwl(points):
    return " ".join("%.6e %.6e" % pair for pair in points)


def inverted_clock(rising, vdd, stop):
    """Source for the kit inverter: its output rises at each edge."""
    points = [(0.0, vdd)]
    for edge in rising:
        points += [(edge - D16_EDGE / 2, vdd), (edge + D16_EDGE / 2, 0.0),
                   (edge + T_D16 / 2 - D16_EDGE / 2, 0.0), (edge + T_D16 / 2 + D16_EDGE / 2, vdd)]
    points.append((stop, vdd))
    return pwl(points)


def inverted_level(changes, first, vdd, stop, edge):
    """Source for a kit inverter whose output starts at first and steps at changes."""
    level = vdd * (1 - first)
    points = [(0.0, level)]
    for time, target in changes:
        points += [(time - edge / 2, level), (time + edge / 2, vdd * (1 - target))]
        level = vdd * (1 - target)
    points.append((stop, level))
    return pwl(points)


def fill(name, fields):
    with open(os.path.join(HERE, name)) as handle:
        text = handle.read()
    for key, value in fields.items():
        text = text.replace("@%s@" % key, value)
    if "@" in text:
        raise spice.SimulationError("unfilled field in %s" % name)
    return text


def transient(env):
    rising, events, stop = schedule()
    vdd = env["vdd"]
    enable = [(EN_EARLY, 1)] + events
    run = spice.Run("gate", env)
    run.deck(fill("outgate.sp", {
        "STDCELL": STDCELL, "AMP": "%g" % AMP, "FOUT": "%.6e" % F_OUT,
        "D16": inverted_clock(rising, vdd, stop),
        "EN": inverted_level(enable, 0, vdd, stop, EN_EDGE),
        "RST": inverted_level([(RST_OPEN, 0)], 1, vdd, stop, EN_EDGE),
        "STOP": "%.6e" % stop, "STEP": "%.6e" % STEP, "RAMP": "%g" % RAMP,
        "IBIAS": "%.4g" % BIAS[spice.resistor_corner(env["header"])]}))
    run.run(3000)
    return run.raw(), stop


def standby(env):
    run = spice.Run("standby", env)
    run.deck(fill("outgate_standby.sp", {"IBIAS": "%g" % STANDBY_BIAS, "RAMP": "%g" % STANDBY_RAMP,
                                         "STOP": "%g" % STANDBY_STOP}))
    run.run(300)
    wave = run.raw("standby.raw")
    late = wave["time"] > STANDBY_STOP - 50e-9
    return {name: float(np.mean(values[late])) for name, values in wave.items()}


# ---- measurements ----
def closed_gaps(starts, widths):
    """Intervals between crossings longer than three periods: the gate closed."""
    long = widths > 3 * T_OUT
    return starts[long], starts[long] + widths[long]


def delays(t, wave, vdd, starts, widths):
    """Open and close delays of every OUT_EN event, each checked to act once."""
    en = wave["v(en)"]
    rise = measure.crossings(t, en, vdd / 2, 1)
    fall = measure.crossings(t, en, vdd / 2, -1)
    rise = rise[rise > RST_OPEN]
    gap_start, gap_end = closed_gaps(starts, widths)
    edges = starts
    opening, closing = [], []
    for time in rise:
        holding = np.nonzero((gap_start < time) & (gap_end > time))[0]
        if holding.size != 1:
            raise MeasureError("output not closed when OUT_EN rose at %.4g s" % time)
        opening.append(gap_end[holding[0]] - time)
    for time in fall:
        before = edges[(edges > time - 2 * T_OUT) & (edges < time)]
        if before.size == 0:
            raise MeasureError("output not running when OUT_EN fell at %.4g s" % time)
        later = gap_start[gap_start > time]
        if later.size == 0:
            raise MeasureError("gate did not close after %.4g s" % time)
        closing.append(later[0] - time)
    if gap_start.size != len(closing):
        raise MeasureError("%d closed spans for %d closing events" % (gap_start.size, len(closing)))
    for begin, end in zip(gap_start, gap_end):
        if np.count_nonzero((rise > begin) & (rise < end)) != 1:
            raise MeasureError("gate reopened at %.4g s without one OUT_EN rise" % end)
    return np.array(opening), np.array(closing)


def gate_edges(t, wave):
    """gp - gn crossings after the tank's preceding falling crossing."""
    tank = measure.crossings(t, wave["v(tp)"] - wave["v(tn)"], 0.0, -1)
    link = measure.crossings(t, wave["v(gp)"] - wave["v(gn)"], 0.0, 0)
    link = link[link > START]
    if link.size == 0:
        raise MeasureError("gp and gn never crossed")
    index = np.searchsorted(tank, link) - 1
    if np.any(index < 0):
        raise MeasureError("gate edge before the first tank crossing")
    return link - tank[index]


def judge(wave, stop, vdd):
    """Figures of the gate run."""
    t = wave["time"]
    if t[-1] < 0.999 * stop:
        raise MeasureError("run stopped at %.4g s" % t[-1])
    out = wave["v(op)"] - wave["v(on)"]
    figures = {}

    share, _ = measure.narrowest_pulse(t, out, T_OUT, 0.0, START, None)
    figures["min_pulse_pct"] = 100 * share
    starts, widths, _, _ = measure.pulses(t, out, 0.0, START, None)
    opening, closing = delays(t, wave, vdd, starts, widths)
    figures["open_delay_ns"] = opening.max() * 1e9
    figures["close_delay_ns"] = closing.max() * 1e9

    edges = gate_edges(t, wave)
    figures["gate_edge_min_ps"] = edges.min() * 1e12
    figures["gate_edge_max_ps"] = edges.max() * 1e12
    powered = np.nonzero(np.abs(out) > POWERED)[0]
    if powered.size == 0 or t[powered[0]] > START:
        raise MeasureError("output buffer not up by %.3g s" % START)
    held = measure.crossings(t, out, 0.0, 0)
    figures["reset_edges"] = float(np.count_nonzero((held > t[powered[0]]) & (held < RST_OPEN)))

    window = (t > START) & (t < stop)
    figures["igate_ma"] = -np.mean(wave["i(vvccg)"][window]) * 1e3
    figures["igate_vdd_ua"] = -np.mean(wave["i(vvdd)"][window]) * 1e6
    figures["ibuf_ma"] = -np.mean(wave["i(vvcc)"][window]) * 1e3
    return figures


def main():
    env = spice.environment()
    wave, stop = transient(env)
    figures = judge(wave, stop, env["vdd"])
    quiet = standby(env)
    figures["standby_gate_ua"] = -quiet["i(vvccg)"] * 1e6
    figures["standby_gate_vdd_ua"] = -quiet["i(vvdd)"] * 1e6
    figures["standby_buf_ua"] = -quiet["i(vvcc)"] * 1e6

    for key, value in figures.items():
        if not np.isfinite(value):
            raise MeasureError("%s is not finite" % key)
    spice.report(figures)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError) as failure:
        sys.stderr.write("outgate: %s\n" % failure)
        sys.exit(1)
