# ---------------------------------------------------------------------------
# bbpd.py  bench of the bang-bang phase detector
# ---------------------------------------------------------------------------
import os
import sys

import numpy as np

from benches import measure, spice
from benches.measure import MeasureError

F_REF = 800e6
T_REF = 1 / F_REF
F_OUT = 16 * F_REF
STEP = 0.39e-12                 # 200 steps an output cycle
FIRST = 1.0e-9                  # first pulse centre, after start-up
HOLD = 0.25e-9                  # tank phase held either side of a pulse
PG_LOW, PG_HIGH = 0.8, 2.0
PG_EDGE = 20e-12                # linear 0-100 %: 12 ps 20-80 %
PG_TOP = 0.1e-12                # 20 ps wide at 1.4 V
# start clock: the replica's cks: 1.25 to 1.65 V, its rising mid-level 28 ps
# before the pulse centre as in the settled loop at typ (32 ps on the pulsegen
# bench), high for half a period; its low level rises from 0.8 V in the first
# 0.5 ns (the detector's operating point is not found with the clock at
# 1.25 V: 'Timestep too small' in the bias mirror at typ)
CKS_LOW, CKS_HIGH = 1.25, 1.65
CKS_LEAD = 28e-12
CKS_EDGE = 20e-12
CKS_TOP = 600e-12
REFC_RISE = 80e-12              # refc rises after the pulse centre: cml2cmos is the slower path
SWINGS = (("", 0.55), ("_small", 0.40))
COARSE = np.arange(-10, 11, 2) * 1e-12
FINE = np.arange(-6, 7) * 0.5e-12
BAND = 1e-12                    # decisions nearer than this are not judged
TEMPLATE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "bbpd.sp")
STDCELL = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref",
                       "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")


class Cycle:
    """One reference cycle: tank swing, lock point (+1 rising, -1 falling) and offset."""

    def __init__(self, swing, point, offset, tag):
        self.swing, self.point, self.offset, self.tag = swing, point, offset, tag
        self.measured = None
        self.decision = None


def centre(index):
    return FIRST + index * T_REF


def alternating(offsets):
    """-10, 10, -8, 8, ...: bb toggles nearly every cycle."""
    order = sorted(offsets, key=lambda value: (-abs(value), value))
    low = [value for value in order if value < 0]
    high = [value for value in order if value >= 0]
    mixed = []
    while low or high:
        if low:
            mixed.append(low.pop(0))
        if high:
            mixed.append(high.pop(0))
    return mixed


def pwl(times, values):
    return " ".join("%.6e %.6e" % pair for pair in zip(times, values))


def stimulus(cycles):
    """Tank phase and swing, held around each pulse and ramped between them."""
    times, phases, swings = [0.0], [], []
    previous = None
    for index, cycle in enumerate(cycles):
        phase = 2 * np.pi * F_OUT * (centre(index) + cycle.offset) + (np.pi if cycle.point < 0 else 0)
        phase = np.mod(phase, 2 * np.pi)
        if previous is not None:
            phase = previous + np.mod(phase - previous + np.pi, 2 * np.pi) - np.pi
        previous = phase
        phases += [phase, phase]
        swings += [cycle.swing, cycle.swing]
        times += [centre(index) - HOLD, centre(index) + HOLD]
    stop = centre(len(cycles) - 1) + T_REF + 0.6e-9     # past the last read point
    times.append(stop)
    phases = [phases[0]] + phases + [phases[-1]]
    swings = [swings[0]] + swings + [swings[-1]]
    return pwl(times, phases), pwl(times, swings), stop


def deck(cycles, bias=50e-6, pulses=True):
    phase, swing, stop = stimulus(cycles)
    with open(TEMPLATE) as handle:
        text = handle.read()
    if pulses:
        pulse = "pulse(%g %g %.6e %.6e %.6e %.6e %.6e)" % (
            PG_LOW, PG_HIGH, centre(0) - 1.5 * PG_EDGE - PG_TOP, PG_EDGE, PG_EDGE, PG_TOP, T_REF)
        start = "pulse(0 %g %.6e %.6e %.6e %.6e %.6e)" % (
            CKS_HIGH - CKS_LOW, centre(0) - CKS_LEAD - CKS_EDGE / 2, CKS_EDGE, CKS_EDGE, CKS_TOP,
            T_REF)
    else:
        pulse = "dc %g" % PG_LOW
        start = "dc 0"
    fields = {"STDCELL": STDCELL, "PHASE": phase, "SWING": swing, "FOUT": "%.6e" % F_OUT,
              "PULSE": pulse, "START": start, "CKSLOW": "%g" % CKS_LOW, "TREF": "%.6e" % T_REF, "STOP": "%.6e" % stop,
              "STEP": "%.6e" % STEP, "BIAS": "0 %.6e %.6e %.6e" % (bias, stop, bias),
              "REFDELAY": "%.6e" % (centre(0) + REFC_RISE - 0.65e-9)}
    for key, value in fields.items():
        text = text.replace("@%s@" % key, value)
    if "@" in text:
        raise spice.SimulationError("unfilled field in %s" % TEMPLATE)
    return text, stop


def simulate(name, cycles, timeout, **options):
    run = spice.Run(name)
    body, stop = deck(cycles, **options)
    run.deck(body, assemblies=["tspc_div8"])
    run.run(timeout)
    return run.raw(), stop


# ---- measurements ----
def edges(wave, vdd):
    t = wave["time"]
    return (measure.crossings(t, wave["v(refc)"], vdd / 2, 1),
            measure.crossings(t, wave["v(refc)"], vdd / 2, -1))


def divider_lag(wave, vdd):
    """Median delay from refc's rising edge to the next rising edge of CLK_CTRL (v(clk))."""
    t = wave["time"]
    if "v(clk)" not in wave:
        raise MeasureError("the run wrote no CLK_CTRL")
    rising = edges(wave, vdd)[0]
    clocks = measure.crossings(t, wave["v(clk)"], vdd / 2, 1)
    clocks = clocks[clocks > rising[0]] if rising.size else clocks[:0]
    if clocks.size == 0:
        raise MeasureError("CLK_CTRL has no rising edge after refc's first")
    lags = clocks - rising[np.searchsorted(rising, clocks) - 1]
    return float(np.median(lags))


def decide(wave, cycles, vdd):
    """Offset at the pins, bb where CLK_CTRL would read it, and the data's lead on refc's fall.

    BB is read once a reference cycle at the next refc rise plus the divider's
    delay, the phase at which CLK_CTRL's rising edges fall.  The data's lead on
    refc's falling edge is a lower bound of the flop's setup slack, since the
    flop closes a delay line after that edge.
    """
    t = wave["time"]
    ckc = measure.crossings(t, wave["v(pg)"], 0.5 * (PG_LOW + PG_HIGH), -1)
    tank = wave["v(tp)"] - wave["v(tn)"]
    data = measure.crossings(t, wave["v(xdut.ob)"], vdd / 2, 0)
    rising, falling = edges(wave, vdd)
    lag = divider_lag(wave, vdd)
    slack = np.inf
    for index, cycle in enumerate(cycles):
        nominal = centre(index)
        near = ckc[np.abs(ckc - nominal) < 10e-12]
        if near.size != 1:
            raise MeasureError("no pulse edge near %.4g s" % nominal)
        window = (t > near[0] - 20e-12) & (t < near[0] + 20e-12)
        zero = measure.crossings(t[window], tank[window], 0.0, cycle.point)
        if zero.size != 1:
            raise MeasureError("no tank crossing near %.4g s" % nominal)
        cycle.measured = zero[0] - near[0]
        retime = falling[falling > near[0] + 0.1e-9]
        if retime.size == 0:
            raise MeasureError("no retiming edge after %.4g s" % nominal)
        read = rising[rising > retime[0]]
        if read.size == 0 or read[0] + lag > t[-1]:
            raise MeasureError("no read point after %.4g s" % retime[0])
        cycle.decision = int(np.interp(read[0] + lag, t, wave["v(bb)"]) > vdd / 2)
        settled = data[(data > near[0]) & (data < retime[0] + 0.3e-9)]
        if settled.size:
            slack = min(slack, retime[0] - settled[-1])
    return slack


def threshold(cycles):
    """Midpoint between the latest fast decision and the earliest slow one."""
    fast = [cycle.measured for cycle in cycles if cycle.decision == 1]
    slow = [cycle.measured for cycle in cycles if cycle.decision == 0]
    if not fast or not slow:
        raise MeasureError("the decisions never flip over %.3g..%.3g ps" % (
            1e12 * min(c.measured for c in cycles), 1e12 * max(c.measured for c in cycles)))
    return 0.5 * (max(fast) + min(slow))


def errors(cycles, reference):
    """Decisions of the wrong sign at least BAND away from reference."""
    wrong = 0
    for cycle in cycles:
        if abs(cycle.measured - reference) >= BAND:
            wrong += int(cycle.decision != int(cycle.measured < reference))
    return wrong


def timing(wave, vdd, clock="v(refc)"):
    """Worst refc-fall-to-bb delay and the least distance of bb to clock's rising edges."""
    t = wave["time"]
    rising, falling = edges(wave, vdd)
    sampling = measure.crossings(t, wave[clock], vdd / 2, 1)
    changes = measure.crossings(t, wave["v(bb)"], vdd / 2, 0)
    changes = changes[changes > centre(0)]
    if changes.size < 4:
        raise MeasureError("bb changed only %d times" % changes.size)
    delay, margin = 0.0, np.inf
    for moment in changes:
        before = falling[falling < moment]
        after = sampling[sampling > moment]
        previous = sampling[sampling < moment]
        if before.size == 0:
            raise MeasureError("bb changed at %.4g s before any refc edge" % moment)
        delay = max(delay, moment - before[-1])
        if after.size:
            margin = min(margin, after[0] - moment)
        if previous.size:
            margin = min(margin, moment - previous[-1])
    if not np.isfinite(margin):
        raise MeasureError("no rising edge of %s near bb's changes" % clock)
    return delay, margin


def admittance(wave, index, side):
    """Input admittance a side at F_OUT over the reference cycle of pulse index."""
    t = wave["time"]
    t0 = centre(index) - T_REF / 2
    grid = t0 + np.arange(4096) * (T_REF / 4096)
    if grid[0] < t[0] or grid[-1] > t[-1]:
        raise MeasureError("admittance window outside the trace")
    node = np.interp(grid, t, wave["v(%s)" % side])
    source = np.interp(grid, t, wave["v(ts%s)" % side[1]])
    current = (source - node) / 200.0
    rotor = np.exp(-2j * np.pi * F_OUT * grid)
    voltage = np.sum((node - node.mean()) * rotor)
    if abs(voltage) < 1e-3 * grid.size:
        raise MeasureError("no tank swing on %s" % side)
    return np.sum((current - current.mean()) * rotor) / voltage


def supply(wave, name, t0, t1):
    t = wave["time"]
    return measure.mean_power(t, np.ones_like(t), -wave[name], t0, t1)


# ---- schedules ----
def coarse_cycles():
    cycles = []
    for suffix, swing in SWINGS:
        cycles += [Cycle(swing, 1, 10e-12, "settle" + suffix) for _ in range(2)]
        for point in (1, -1):
            cycles += [Cycle(swing, point, offset, suffix) for offset in alternating(COARSE)]
    return cycles


def fine_cycles(centres):
    cycles = [Cycle(SWINGS[0][1], 1, 10e-12, "settle") for _ in range(2)]
    for suffix, swing in SWINGS:
        for point in (1, -1):
            middle = centres[(suffix, point)]
            for order in (FINE, FINE[::-1]):
                cycles += [Cycle(swing, point, middle + offset, suffix) for offset in order]
    return cycles


def main():
    env = spice.environment()
    vdd = env["vdd"]
    figures = {}

    # coarse sweep, both swings and lock points
    coarse = coarse_cycles()
    wave, stop = simulate("coarse", coarse, 1500)
    slack = decide(wave, coarse, vdd)
    delay, proxy = timing(wave, vdd)
    margin = timing(wave, vdd, "v(clk)")[1]
    first = len([c for c in coarse if c.swing == SWINGS[0][1]]) - 1
    window = (centre(1) - T_REF / 2, centre(first) + T_REF / 2)
    figures["ibbpd_vcc_ma"] = 1e3 * supply(wave, "i(vvcc)", *window)
    figures["ibbpd_vdd_ma"] = 1e3 * supply(wave, "i(vvdd)", *window)
    lv_gate = max(wave["v(xdut.dp)"].max(), wave["v(xdut.dn)"].max())
    centres = {}
    for suffix, swing in SWINGS:
        index = [i for i, c in enumerate(coarse) if c.tag == "settle" + suffix][-1]
        sides = [admittance(wave, index, side) for side in ("tp", "tn")]
        figures["cin%s_ff" % suffix] = 1e15 * np.mean([y.imag for y in sides]) / (2 * np.pi * F_OUT)
        figures["rin%s_kohm" % suffix] = 1e-3 / np.mean([y.real for y in sides])
        bias = np.mean([c.measured - c.offset for c in coarse if c.tag == suffix])
        for point in (1, -1):
            group = [c for c in coarse if c.tag == suffix and c.point == point]
            centres[(suffix, point)] = threshold(group) - bias

    # fine sweep around each threshold, rising then falling offsets
    fine = fine_cycles(centres)
    wave, stop = simulate("fine", fine, 1800)
    slack = min(slack, decide(wave, fine, vdd))
    fine_delay, fine_proxy = timing(wave, vdd)
    delay, proxy = max(delay, fine_delay), min(proxy, fine_proxy)
    margin = min(margin, timing(wave, vdd, "v(clk)")[1])
    lv_gate = max(lv_gate, wave["v(xdut.dp)"].max(), wave["v(xdut.dn)"].max())
    for suffix, swing in SWINGS:
        found = {}
        for point in (1, -1):
            group = [c for c in fine if c.tag == suffix and c.point == point]
            half = len(group) // 2
            up, down = threshold(group[:half]), threshold(group[half:])
            found[point] = 0.5 * (up + down)
            if point == 1:
                figures["bb_hysteresis%s_ps" % suffix] = 1e12 * abs(up - down)
        judged = [c for c in coarse + fine if c.tag == suffix]
        figures["bb_errors%s" % suffix] = errors(judged, 0.0)
        figures["bb_errors_own%s" % suffix] = errors(judged, found[1])
        figures["bb_threshold%s_ps" % suffix] = 1e12 * found[1]
        figures["bb_threshold_fall%s_ps" % suffix] = 1e12 * found[-1]
    figures["bb_delay_ps"] = 1e12 * delay
    figures["bb_margin_ns"] = 1e9 * margin
    figures["bb_margin_refc_ns"] = 1e9 * proxy
    figures["bb_setup_ps"] = 1e12 * slack
    figures["lv_gate_max_v"] = float(lv_gate)

    # standby: no bias current, pulse generator off, reference running
    idle = [Cycle(0.0, 1, 0.0, "standby") for _ in range(3)]
    wave, stop = simulate("standby", idle, 300, bias=0.0, pulses=False)
    figures["ibbpd_standby_vcc_ua"] = 1e6 * supply(wave, "i(vvcc)", centre(1), centre(2))
    figures["ibbpd_standby_vdd_ua"] = 1e6 * supply(wave, "i(vvdd)", centre(1), centre(2))
    level = wave["v(bb)"][wave["time"] > centre(1)]
    figures["bb_standby_low_v"] = float(level.min())
    figures["bb_standby_high_v"] = float(level.max())
    figures["lv_gate_standby_v"] = float(max(wave["v(xdut.dp)"].max(), wave["v(xdut.dn)"].max()))

    spice.report(figures)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError) as failure:
        sys.stderr.write("bbpd: %s\n" % failure)
        sys.exit(1)
