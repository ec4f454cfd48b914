# ---------------------------------------------------------------------------
# inject.py  phase response of the injection path
# ---------------------------------------------------------------------------
"""Single injection pulses at 24 offsets over one output period.

The free-running oscillator (the `vco` assembly at the loop's preset codes,
with the real DAC) carries the real injection switch, driven by the real
pulse generator through refbuf from a CML reference source, and the replica
with its dummy switch, as in the top netlist.

The reference runs at REF_PERIOD with 50 % duty from the start, so that the
AC-coupled inputs of the pulse generators sit in a steady state between
pulses; each rising edge after the first makes one gate pulse, isolated by
about 32 output periods (the first leaves the inputs' rest state and makes a
bump, falling edges make none; any other pulse fails the run).  A prerun gives the free-running period, the tank's rising
crossings before the pulse of edge LAST, and that edge's delay to the gate
pulse's centre.  Every pulse run repeats the prerun's stimulus up to edge
LAST, which it moves so that the pulse's centre lies at its own offset from
a rising crossing, and fires one more pulse PAIR_PERIODS output periods
later, shifted by half a period and 1/24 of one: twelve runs give 24 offsets.

For each pulse, x is the tank's rising crossing minus the pulse's centre, from
a straight line through the crossings in a window before the pulse; g(x) is
the shift of the line through the crossings in a window after it, once the
amplitude has recovered, both extrapolated to the centre.  A crossing at x
moves to x + g(x); the rising lock point is stable where -dg/dx lies in
(0, 2).

The switch's channel conductance along each pulse comes from the simulated
gate and the lower tank node (the NMOS's source) through a DC table of
inj_switch; cond_window_ps is its width above half its peak for the pulse
nearest the rising crossing.  Gate-to-tank and drain-to-source stress are
the largest over the pulse runs from the first measured pulse on.

One transient (the model bench's form, INJECT_FORM=train here): after the
prerun, a run repeats its stimulus up to edge LAST and goes on with a train
of PULSES pulses, one every PAIR_PERIODS periods plus T/PULSES, each read as
a single pulse is.  The offsets fall by T/PULSES less the shifts gained, so
the train sweeps more than a period and never locks the oscillator while
T/PULSES exceeds the curve's largest positive shift.  Two runs against
thirteen: the train is about 78 ns.

`phase_response(env)` and `train_response(env)` return the measured points,
the curve and the figures for the current corner (the phase-domain model
reads them); `main()` prints the figures and writes gtheta.json, the curve
as the logic bench's plant reads it.
"""
import concurrent.futures
import datetime
import json
import os
import sys
import time

import numpy as np

from benches import measure, osc, spice
from benches.measure import MeasureError
from benches.spice import SimulationError

T_REF = 1.25e-9               # loop reference period: the lock range's scale
STEP = 0.39e-12               # 200 points an output period
# Against an 800 MHz reference the gate pulse (typ) is 4 ps later, 0.6 ps
# narrower at mid-level and within 20 mV above 1 V once aligned
REF_PERIOD = 2.5e-9           # bench reference: one pulse every 32 output periods
REF_HIGH = 1.25e-9            # 50 % duty: the AC-coupled inputs centred as at 800 MHz
REF_START = 0.3e-9            # first rising edge
REF_EDGE = 41.7e-12           # 0-100 %: 25 ps from 20 to 80 %
REF_SWING = 0.125             # a leg: 500 mV p-p differential
LAST = 6                      # edge index of the first measured pulse: 15.3 ns of settling
PAIR_PERIODS = 32             # output periods from the first pulse of a run to the second
RUNS = 12
POINTS = 24
BEFORE = (-1.2e-9, -0.1e-9)   # crossing windows about a pulse centre
AFTER = (1.0e-9, 2.2e-9)
TAIL = 2.4e-9                 # run ends this long after its last edge
OFF_GUARD = 80e-12            # off level: this far from a gate pulse's edges
SETTLED = (0.01, 2e-4)        # swing and period change between the prerun's last two gaps
FIT_SPAN = 1.0 / 12           # local fit of beta: +-T/12 about each lock point
PULSES = 24                   # one transient: a train of single pulses over one period
WORKERS = int(os.environ.get("INJECT_WORKERS", "4"))   # ngspice runs at once
TIMEOUT = 1800                # seconds a run

PRESETS = os.path.join(spice.ROOT, "benches", "presets.json")

# Tank loads other than the switch: the estimate of benches/osc.py (LOADS) for
# the AC-coupled inputs of bbpd, divider, outbuf and outgate, without its
# switch stand-in: the real inj_switch is on the tank here
TANK_LOADS = """
xlp     tp    0     cparasitic  c=50f
xln     tn    0     cparasitic  c=50f
xld     tp    tn    cparasitic  c=10f
"""

# Injection path as in spice/decalock.sp; bias currents stand in for the bias block
INJECTION = """
vccr    vccr  0     {vcc}
vccm    vccm  0     {vcc}
vcch    vcch  0     {vcc}
vccb    vccb  0     {vcc}
vinj    inj   0     {vdd}
vstby   stby  0     0
ibr     vccb  ibr   50u
ibm     vccb  ibm   50u
ibh     vccb  ibh   50u
rsp     rp    inp   50
rsn     rn    inn   50
xref    inp   inn   op    on    stby  ibr   vccr  0     refbuf
xpg     op    on    inj   pg    ibm   vccm  vdd   0     pulsegen
xsw     tp    tn    pg    0     inj_switch
xrep    op    on    inj   rep   cks   ibh   vcch  vdd   0     pulsegen_half
xdum    vdd   vdd   rep   0     inj_switch
xc2c    op    0     cparasitic  c=10f       $ cml2cmos input estimate
xc2cn   on    0     cparasitic  c=10f
xbb     rep   0     cparasitic  c=5f        $ bang-bang clock input estimates
xbbs    cks   0     cparasitic  c=5f
xwpg    pg    0     cparasitic  c=3f        $ wire loads of the top netlist
xwrep   rep   0     cparasitic  c=4f
xwcks   cks   0     cparasitic  c=4f
xwrp    op    0     cparasitic  c=6f
xwrn    on    0     cparasitic  c=6f
* refbuf's hysteresis latch starts in a defined state at zero input
.nodeset v(xref.cp)={vcc-0.1} v(xref.cn)={vcc-0.5}
"""

SAVED = ("v(tp)", "v(tn)", "v(pg)")


# ---------------------------------------------------------------------------
# stimulus and decks
# ---------------------------------------------------------------------------
def presets(corner):
    """Bank and DAC codes of the loop at this corner, and whether they are typ's.

    Where the loop has no codes for a corner yet, the typical codes serve:
    the curve is then taken at that corner's free-running frequency for
    those codes (printed as f_free_ghz and preset_from_typ).
    """
    with open(PRESETS) as handle:
        table = json.load(handle)
    entry = table.get(corner) or table.get("typ")
    if not entry:
        raise SimulationError("no preset codes for corner %s or typ in %s" % (corner, PRESETS))
    return entry["bank"], entry["dac"], corner not in table


def common_edges():
    """Rising reference edges shared by the prerun and every pulse run, up to LAST."""
    return REF_START + REF_PERIOD * np.arange(LAST + 1)


def reference_lines(rises, tstop, vcm):
    """CML legs through the rising edges `rises`, each high for REF_HIGH.

    The legs start at their common mode (zero differential) until the first
    edge, as the refbuf latch's nodeset expects.
    """
    rises = np.asarray(rises, dtype=float)
    if rises.size == 0 or np.any(np.diff(rises) < REF_HIGH + 2 * REF_EDGE):
        raise SimulationError("reference edges closer than a high phase")
    points = [(0.0, 0.0), (rises[0], 0.0), (rises[0] + REF_EDGE / 2, 1.0)]
    for k, rise in enumerate(rises):
        if k:
            points += [(rise, -1.0), (rise + REF_EDGE, 1.0)]
        points += [(rise + REF_HIGH, 1.0), (rise + REF_HIGH + REF_EDGE, -1.0)]
    points.append((max(tstop, points[-1][0]) + REF_PERIOD, -1.0))
    lines = []
    for name, sign in (("rp", 1.0), ("rn", -1.0)):
        lines.append(spice.time_source("s" + name, name,
                                       [(t, vcm + sign * level * REF_SWING) for t, level in points]))
    return lines


def edge_times(rises):
    """Times at which each rising edge's differential crosses zero."""
    rises = np.asarray(rises, dtype=float)
    # the first edge starts from zero differential
    return np.concatenate([rises[:1], rises[1:] + REF_EDGE / 2])


def circuit(env, bank, dac, rises, tstop):
    lines = ["vsupply vdd 0 {vdd}", "vvco vddv 0 {vdd}", "vdac vddd 0 {vdd}",
             "vcc vcc 0 {vcc}", "vhigh vhigh 0 {vdd}", "vlow vlow 0 0",
             osc.LOGIC, "ven en 0 {vdd}", "iib vcc ib 50u",
             "xv tp tn vtune b4 b3 b2 b1 b0 ib en vddv 0 vco",
             "xdac d5 d4 d3 d2 d1 d0 vtune vddd 0 dac_r2r", TANK_LOADS, INJECTION]
    lines += osc.code_lines(bank, dac)
    lines += reference_lines(rises, tstop, env["vcc"] - 0.4)
    return lines


def transient(env, name, bank, dac, rises, tstop):
    run = spice.Run(name, env)
    body = circuit(env, bank, dac, rises, tstop) + [
        # a 40 mV start across the tank: the coil starts near its running current
        ".ic v(tp)={vdd+20m} v(tn)={vdd-20m}",
        ".control", "set num_threads=1",
        # itl4: at a moved reference edge the pulse generator's HBT xsd.xq2 failed Newton
        # ('Timestep too small' at 15.3 ns, run pulse_08, typ): 100 iterations a step
        "option method=trap itl4=100",
        # 1 Gohm to ground on every node: the HBTs' operating point needs it (pulsegen bench)
        "option rshunt=1e9",
        "tran %g %g 0 %g" % (STEP, tstop, STEP),
        "set filetype=binary",
        "write out.raw " + " ".join(SAVED),
        ".endc"]
    run.deck("\n".join(body), assemblies=("vco",), title="inject " + name)
    return run.start()


SWEEP_GATE = (0.0, 3.0, 0.02)
SWEEP_SOURCE = (0.3, 2.2, 0.02)
SWEEP_DIFF = 0.005


def conductance_run(env):
    """DC sweep of inj_switch: both channel ends at v(c) +- SWEEP_DIFF, gate at v(g)."""
    run = spice.Run("switch_dc", env)
    body = ["vc c 0 {vdd}", "vdp p c %g" % SWEEP_DIFF, "vdn c n %g" % SWEEP_DIFF, "vg g 0 0",
            "xsw p n g 0 inj_switch",
            ".control", "set num_threads=1",
            "dc vg %g %g %g vc %g %g %g" % (SWEEP_GATE + SWEEP_SOURCE),
            "set filetype=binary", "write out.raw v(g) v(c) i(vdp)", ".endc"]
    run.deck("\n".join(body), title="inject switch conductance")
    return run.start()


# ---------------------------------------------------------------------------
# measurements
# ---------------------------------------------------------------------------
def _finite(name, values, least=1):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < least:
        raise MeasureError("%s needs %d values or more" % (name, least))
    if not np.all(np.isfinite(values)):
        raise MeasureError("%s holds NaN or infinity" % name)
    return values


def vector(wave, name):
    if name not in wave:
        raise MeasureError("the run wrote no vector %s" % name)
    return wave[name]


def line_at(edges, when, least=8):
    """Straight line through evenly spaced crossings: the one nearest `when`, and the period."""
    edges = _finite("crossings", edges, least)
    index = np.arange(edges.size)
    period, offset = np.polyfit(index, edges, 1)
    residual = edges - (offset + period * index)
    if period <= 0 or np.max(np.abs(residual)) > 0.1 * period:
        raise MeasureError("crossings are not evenly spaced: a lost or extra crossing")
    return offset + np.round((when - offset) / period) * period, period


def fold(value, period):
    """Into [-period/2, period/2)."""
    return (value + period / 2) % period - period / 2


def pulse_response(t, tank, centre, before=BEFORE, after=AFTER):
    """Offset x of the tank's rising crossing from a pulse centre, and its shift g.

    Lines through the rising crossings in the windows `before` and `after`
    (relative to the centre) are extrapolated to the crossing nearest the
    centre; g is the difference, folded into one period about zero.
    Returns (x, g, period) in seconds.
    """
    edges = measure.crossings(t, tank, 0.0, 1)
    span = (t[0], t[-1])
    if centre + before[0] < span[0] or centre + after[1] > span[1]:
        raise MeasureError("the windows about %.4g s lie outside the trace" % centre)
    ahead = edges[(edges > centre + before[0]) & (edges < centre + before[1])]
    behind = edges[(edges > centre + after[0]) & (edges < centre + after[1])]
    crossing, period = line_at(ahead, centre)
    moved, _ = line_at(behind, crossing)
    x = crossing - centre
    return x, fold(moved - crossing, period), period


def curve(x, g, period, points=POINTS):
    """g at x = k*period/points, k = 0..points-1, linear and periodic through the points."""
    x = _finite("offsets", x, 8)
    g = _finite("shifts", g, 8)
    if x.size != g.size:
        raise MeasureError("offsets and shifts differ in number")
    if not period > 0:
        raise MeasureError("period must be positive")
    x = fold(x, period)
    order = np.argsort(x)
    x, g = x[order], g[order]
    gaps = np.diff(np.concatenate([x, [x[0] + period]]))
    if np.max(gaps) > 3.0 * period / points:
        raise MeasureError("the points leave a gap of %.3g of a period" % (np.max(gaps) / period))
    grid = np.arange(points) * period / points
    return np.interp(grid, x, g, period=period)


def local_slope(x, g, period, at, span=FIT_SPAN):
    """-dg/dx and g at `at`, from a straight line through the points within +-span*period."""
    x = _finite("offsets", x, 1)
    g = _finite("shifts", g, 1)
    near = fold(x - at, period)
    inside = np.abs(near) <= span * period * (1 + 1e-9)
    if inside.sum() < 3:
        raise MeasureError("%d points within %.3g of a period of the lock point, 3 needed"
                           % (inside.sum(), span))
    slope, value = np.polyfit(near[inside], g[inside], 1)
    return -slope, value


def curve_figures(x, g, period):
    """Figures of the phase-response curve; x, g and period in seconds."""
    x = _finite("offsets", x, 8)
    g = _finite("shifts", g, 8)
    grid = curve(x, g, period)
    beta_rise, g0_rise = local_slope(x, g, period, 0.0)
    beta_fall, g0_fall = local_slope(x, g, period, period / 2)
    figures = {"g_%02d_ps" % k: value * 1e12 for k, value in enumerate(grid)}
    figures.update(
        beta_rise=beta_rise, beta_fall=beta_fall,
        g0_rise_ps=g0_rise * 1e12, g0_fall_ps=g0_fall * 1e12,
        g_max_ps=float(g.max()) * 1e12, g_min_ps=float(g.min()) * 1e12,
        lock_range_pct=100 * (g.max() - g.min()) / 2 / T_REF)
    return figures


def conductance_table(wave):
    """G(v_gate, v_source) in siemens from the DC sweep, gate index first."""
    gate, source = vector(wave, "v(g)"), vector(wave, "v(c)")
    current = vector(wave, "i(vdp)")
    n_gate = int(round((SWEEP_GATE[1] - SWEEP_GATE[0]) / SWEEP_GATE[2])) + 1
    n_source = int(round((SWEEP_SOURCE[1] - SWEEP_SOURCE[0]) / SWEEP_SOURCE[2])) + 1
    if gate.size != n_gate * n_source:
        raise MeasureError("switch sweep holds %d points, %d expected" % (gate.size, n_gate * n_source))
    gates = gate[:n_gate]
    sources = source[::n_gate]
    if np.any(np.diff(gates) <= 0) or np.any(np.diff(sources) <= 0):
        raise MeasureError("garbled switch sweep")
    table = (-current / (2 * SWEEP_DIFF)).reshape(n_source, n_gate).T
    return gates, sources, table


def conductance(gates, sources, table, v_gate, v_source):
    """Bilinear look-up of G; a voltage outside the table fails."""
    v_gate = np.asarray(v_gate, dtype=float)
    v_source = np.asarray(v_source, dtype=float)
    if (v_gate.min() < gates[0] or v_gate.max() > gates[-1]
            or v_source.min() < sources[0] or v_source.max() > sources[-1]):
        raise MeasureError("gate or tank voltage outside the switch table")
    i = np.clip(np.searchsorted(gates, v_gate) - 1, 0, gates.size - 2)
    j = np.clip(np.searchsorted(sources, v_source) - 1, 0, sources.size - 2)
    a = (v_gate - gates[i]) / (gates[i + 1] - gates[i])
    b = (v_source - sources[j]) / (sources[j + 1] - sources[j])
    return ((1 - a) * (1 - b) * table[i, j] + a * (1 - b) * table[i + 1, j]
            + (1 - a) * b * table[i, j + 1] + a * b * table[i + 1, j + 1])


def window_width(t, values, centre, half):
    """Width over which values stay above half their peak, about the peak near centre."""
    keep = (t >= centre - half) & (t <= centre + half)
    tw, vw = t[keep], values[keep]
    if tw.size < 10:
        raise MeasureError("too few points about the pulse at %.4g s" % centre)
    peak = int(np.argmax(vw))
    level = 0.5 * vw[peak]
    if vw[0] >= level or vw[-1] >= level:
        raise MeasureError("the conductance stays above half its peak across the window")
    below = np.nonzero(vw[:peak] < level)[0][-1]
    above = peak + np.nonzero(vw[peak:] < level)[0][0]
    start = tw[below] + (level - vw[below]) * (tw[below + 1] - tw[below]) / (vw[below + 1] - vw[below])
    end = tw[above - 1] + (level - vw[above - 1]) * (tw[above] - tw[above - 1]) / (vw[above] - vw[above - 1])
    return end - start, vw[peak]


def gate_pulses(t, gate, edges):
    """Centres and widths of the gate's full pulses, one for each edge after the first.

    A full pulse passes the level halfway between the gate's rest and top.
    The first edge leaves the AC-coupled input's rest state and makes only
    a bump; a falling edge makes none.  Any other pulse, or a missing one,
    fails.
    """
    edges = _finite("reference edges", edges, 2)
    level = 0.5 * (gate.min() + gate.max())
    centres, widths = measure.pulse_centres(t, gate, level)
    expected = edges[1:]
    if centres.size != expected.size:
        raise MeasureError("%d gate pulses above %.3f V for %d reference edges after the first"
                           % (centres.size, level, expected.size))
    lag = centres - expected
    if np.any(lag <= 0) or np.any(lag > REF_HIGH):
        raise MeasureError("gate pulses do not follow the reference's rising edges")
    return centres, widths, level


def off_level(t, gate, level, start):
    """Highest gate voltage from `start` on, one output period or more from a pulse's edges."""
    edges = measure.crossings(t, gate, level, 0)
    keep = t >= start
    if edges.size == 0 or keep.sum() < 10:
        raise MeasureError("no gate pulse edges after %.4g s" % start)
    away = np.min(np.abs(t[keep][:, None] - edges[None, :]), axis=1) >= OFF_GUARD
    if not np.any(away):
        raise MeasureError("the gate never rests")
    return float(np.max(gate[keep][away]))


# ---------------------------------------------------------------------------
# the bench
# ---------------------------------------------------------------------------
def free_line(t, tank, stop):
    """Rising-crossing line, period and swing in the gap that ends at `stop`."""
    edges = measure.crossings(t, tank, 0.0, 1)
    edges = edges[(edges > stop + BEFORE[0]) & (edges < stop)]
    crossing, period = line_at(edges, stop)
    gap = (t > stop + BEFORE[0]) & (t < stop)
    return crossing, period, 0.5 * (np.max(tank[gap]) - np.min(tank[gap]))


def prerun_figures(wave):
    """Free-running period and swing, the rising crossing before edge LAST, edge-to-centre delay."""
    t = vector(wave, "time")
    tank = vector(wave, "v(tp)") - vector(wave, "v(tn)")
    gate = vector(wave, "v(pg)")
    rises = common_edges()
    centres, widths, _ = gate_pulses(t, gate, edge_times(rises))
    crossing, period, swing = free_line(t, tank, rises[-1])
    _, period_early, swing_early = free_line(t, tank, rises[-3])
    if (abs(swing / swing_early - 1) > SETTLED[0]
            or abs(period / period_early - 1) > SETTLED[1]):
        raise MeasureError("the oscillator has not settled by %.3g s: swing %.4f then %.4f V, "
                           "period %.3f then %.3f ps" % (rises[-1], swing_early, swing,
                                                         period_early * 1e12, period * 1e12))
    return {"period": period, "crossing": crossing, "swing": swing,
            "delay": centres[-1] - edge_times(rises)[-1], "width": widths[-1]}


def target(k, period):
    """Planned offset of run k's first pulse: -T/2 + k*T/12."""
    return -period / 2 + k * period / RUNS


def schedule(pre, k):
    """Rising edges of pulse run k: the prerun's, with edge LAST moved and one more.

    The first measured pulse's centre lies target(k) before a rising
    crossing; the second lies PAIR_PERIODS periods later, less half a
    period and 1/24 of one, so that its offset is the first's plus
    T/2 + T/24 (and the first pulse's shift).
    """
    period = pre["period"]
    rises = common_edges()
    centre = edge_times(rises)[-1] + pre["delay"]
    shift = (pre["crossing"] - target(k, period) - centre) % period
    first = rises[-1] + shift
    second = first + PAIR_PERIODS * period - period / 2 - period / POINTS
    return np.concatenate([rises[:-1], [first, second]])


def analyse_run(wave, rises, table):
    """Both measured pulses of one run, and the gate's levels and stress over them."""
    t = vector(wave, "time")
    tp, tn = vector(wave, "v(tp)"), vector(wave, "v(tn)")
    tank = tp - tn
    gate = vector(wave, "v(pg)")
    centres, widths, level = gate_pulses(t, gate, edge_times(rises))
    measured = centres[-2:]
    start = measured[0] + BEFORE[0]
    span = t >= start
    # channel conductance with both ends at the lower tank node, the NMOS's source
    g_t = conductance(*table, gate[span], np.minimum(tp, tn)[span])
    found = []
    for centre, width_gate in zip(measured, widths[-2:]):
        x, g, period = pulse_response(t, tank, centre)
        width, peak = window_width(t[span], g_t, centre, period)
        found.append({"x": x, "g": g, "period": period, "centre": centre,
                      "cond_window": width, "g_peak": peak, "gate_width": width_gate})
    levels = {
        "gate_low": off_level(t, gate, level, start),
        "gate_peak": float(np.max(gate[span])),
        "vg_tank": float(max(np.max(np.abs(gate[span] - tp[span])),
                             np.max(np.abs(gate[span] - tn[span])))),
        "vds": float(np.max(np.abs(tank[span]))),
    }
    return found, levels


def phase_response(env=None, workers=WORKERS, codes=None):
    """Measured (x, g) points, the curve and the figures at the current corner.

    Returns a dict: x and g (seconds, arrays), period (s), curve (g at
    x = k*period/24, s), points (one dict a pulse) and figures (as printed).
    codes = (bank, dac) replaces the loop's preset codes.
    """
    env = env or spice.environment()
    if codes is None:
        bank, dac, from_typ = presets(env["corner"])
    else:
        (bank, dac), from_typ = codes, False
    started = time.time()
    rises = common_edges()
    switch = conductance_run(env)
    pre = transient(env, "prerun", bank, dac, rises, rises[-1] + 0.5e-9)
    spice.wait_all([pre, switch], TIMEOUT)
    table = conductance_table(switch.raw())
    prerun = prerun_figures(pre.raw())
    schedules = [schedule(prerun, k) for k in range(RUNS)]

    def one(k):
        run = transient(env, "pulse_%02d" % k, bank, dac, schedules[k], schedules[k][-1] + TAIL)
        run.wait(TIMEOUT)
        return analyse_run(run.raw(), schedules[k], table)

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(one, range(RUNS)))

    points = [p for found, _ in results for p in found]
    x = np.array([p["x"] for p in points])
    g = np.array([p["g"] for p in points])
    period = prerun["period"]
    aims = [fold(found[0]["x"] - target(k, period), period) for k, (found, _) in enumerate(results)]
    figures = curve_figures(x, g, period)
    near = int(np.argmin(np.abs(x)))
    levels = [lv for _, lv in results]
    figures.update(
        gate_low_v=max(lv["gate_low"] for lv in levels),
        gate_peak_v=max(lv["gate_peak"] for lv in levels),
        gate_width_ps=float(np.mean([p["gate_width"] for p in points])) * 1e12,
        cond_window_ps=points[near]["cond_window"] * 1e12,
        g_sw_peak_ms=points[near]["g_peak"] * 1e3,
        vg_tank_max_v=max(lv["vg_tank"] for lv in levels),
        vds_max_v=max(lv["vds"] for lv in levels),
        f_free_ghz=1e-9 / period,
        swing_v=prerun["swing"],
        delay_ps=prerun["delay"] * 1e12,
        aim_err_ps=float(np.max(np.abs(aims))) * 1e12,
        preset_bank=bank, preset_dac=dac, preset_from_typ=int(from_typ),
        wall_minutes=(time.time() - started) / 60)
    return {"x": x, "g": g, "period": period, "points": points, "figures": figures,
            "curve": curve(x, g, period)}


# ---------------------------------------------------------------------------
# one transient: a train of pulses against the same deck without them
# ---------------------------------------------------------------------------
def train_schedule(pre, pulses=PULSES):
    """Rising edges of the pulse train: the prerun's up to edge LAST, then one edge a pulse.

    The first pulse's centre lies T/(2 pulses) before the crossing that
    follows it by T/2; each further pulse comes PAIR_PERIODS periods and
    T/pulses later, so that its offset x falls by T/pulses less the shifts
    gained meanwhile.  Falling offsets keep the train from locking the
    oscillator while T/pulses exceeds the curve's largest positive shift.
    """
    if pulses < 8:
        raise SimulationError("a train needs 8 pulses or more")
    period = pre["period"]
    rises = common_edges()
    centre = edge_times(rises)[-1] + pre["delay"]
    shift = (pre["crossing"] - (period / 2 - period / (2 * pulses)) - centre) % period
    step = PAIR_PERIODS * period + period / pulses
    return np.concatenate([rises[:-1], rises[-1] + shift + step * np.arange(pulses)])


def add_train(jobs, env, bank, dac, pulses=PULSES):
    """The train's runs as jobs of an osc_pn.Jobs: a prerun, then the pulse train.

    The result lands under 'inject': the dict of phase_response, without
    the switch's conductance and stress figures.
    """
    rises = common_edges()

    def start_prerun(results):
        return transient(env, "prerun", bank, dac, rises, rises[-1] + 0.5e-9)

    def finish_prerun(run, results):
        pre = prerun_figures(run.raw())
        edges = train_schedule(pre, pulses)
        return {"pre": pre, "edges": edges, "stop": edges[-1] + TAIL}

    def start_train(results):
        plan = results["inject_prerun"]
        return transient(env, "train", bank, dac, plan["edges"], plan["stop"])

    def finish_train(run, results):
        plan = results["inject_prerun"]
        found = train_result(run.raw(), plan["edges"], plan["pre"], pulses)
        found["figures"]["train_minutes"] = run.seconds / 60
        return found

    jobs.add("inject_prerun", start_prerun, finish_prerun)
    jobs.add("inject", start_train, finish_train, after=["inject_prerun"])
    return "inject"


def train_response(env=None, codes=None):
    """The curve from one pulse train, after a prerun."""
    from benches.osc_pn import Jobs        # osc_pn imports this module
    env = env or spice.environment()
    if codes is None:
        bank, dac, from_typ = presets(env["corner"])
    else:
        (bank, dac), from_typ = codes, False
    started = time.time()
    jobs = Jobs(workers=1, timeout=2 * TIMEOUT)
    name = add_train(jobs, env, bank, dac)
    result = jobs.run()[name]
    result["figures"].update(preset_bank=bank, preset_dac=dac, preset_from_typ=int(from_typ),
                             wall_minutes=(time.time() - started) / 60)
    return result


def train_result(wave, edges, prerun, pulses=PULSES):
    """Points, curve and figures of the train's last `pulses` pulses, each read as pulse_response."""
    t = vector(wave, "time")
    tank = vector(wave, "v(tp)") - vector(wave, "v(tn)")
    centres, widths, _ = gate_pulses(t, vector(wave, "v(pg)"), edge_times(edges))
    if centres.size < pulses:
        raise MeasureError("%d gate pulses for a train of %d" % (centres.size, pulses))
    centres, widths = centres[-pulses:], widths[-pulses:]
    if np.min(np.diff(centres)) < AFTER[1] - BEFORE[1]:
        raise MeasureError("train pulses closer than their windows")
    points = []
    for centre in centres:
        x, g, period = pulse_response(t, tank, centre)
        points.append({"x": x, "g": g, "period": period, "centre": float(centre)})
    x = np.array([p["x"] for p in points])
    g = np.array([p["g"] for p in points])
    period = prerun["period"]
    periods = np.array([p["period"] for p in points])
    figures = curve_figures(x, g, period)
    figures.update(
        gate_width_ps=float(np.mean(widths)) * 1e12,
        f_free_ghz=1e-9 / period, swing_v=prerun["swing"], delay_ps=prerun["delay"] * 1e12,
        period_drift_ppm=1e6 * (float(np.mean(periods)) / period - 1),
        pulses=pulses)
    return {"x": x, "g": g, "period": period, "points": points, "figures": figures,
            "curve": curve(x, g, period)}


def write_points(result, path):
    keys = [key for key in ("period", "cond_window", "g_peak") if key in result["points"][0]]
    units = {"period": (1e12, "period_ps"), "cond_window": (1e12, "cond_window_ps"),
             "g_peak": (1e3, "g_peak_ms")}
    with open(path, "w") as handle:
        handle.write("# x_ps g_ps %s  (x: rising crossing minus pulse centre)\n"
                     % " ".join(units[key][1] for key in keys))
        for p in sorted(result["points"], key=lambda p: p["x"]):
            handle.write("%8.3f %8.4f" % (p["x"] * 1e12, p["g"] * 1e12)
                         + "".join(" %8.4f" % (p[key] * units[key][0]) for key in keys) + "\n")


def curve_record(result, env, bench):
    """The measured curve as the logic bench's plant reads it (tests/cases/gtheta_CORNER.json)."""
    figures = result["figures"]
    order = np.argsort(result["x"])
    return {
        "bench": bench, "corner": env["corner"],
        "run": "%s bench at %s, %s" % (bench, env["corner"], datetime.date.today().strftime("%d %B %Y")),
        "date": datetime.datetime.now().strftime("%Y-%m-%d %H:%M"),
        "source": "schematic blocks, transistor transient",
        "axes": "x: the tank's rising crossing minus the pulse centre; g: that crossing's "
                "shift, from lines through the crossings %.1f to %.1f ns before and %.1f to "
                "%.1f ns after the pulse (a crossing at x moves to x + g)"
                % (-BEFORE[0] * 1e9, -BEFORE[1] * 1e9, AFTER[0] * 1e9, AFTER[1] * 1e9),
        "period_ps": result["period"] * 1e12,
        "f_free_ghz": figures["f_free_ghz"],
        "preset_bank": int(figures["preset_bank"]), "preset_dac": int(figures["preset_dac"]),
        "preset_from_typ": bool(figures["preset_from_typ"]),
        "x_ps": [round(float(v) * 1e12, 4) for v in np.asarray(result["x"])[order]],
        "g_ps": [round(float(v) * 1e12, 4) for v in np.asarray(result["g"])[order]],
        "beta_rise": figures["beta_rise"], "beta_fall": figures["beta_fall"],
        "g_max_ps": figures["g_max_ps"], "g_min_ps": figures["g_min_ps"],
        "lock_range_pct": figures["lock_range_pct"]}


def main():
    form = os.environ.get("INJECT_FORM", "offsets")
    try:
        env = spice.environment()
        if form == "offsets":
            result = phase_response(env)
        elif form == "train":
            result = train_response(env)
        else:
            raise SimulationError("INJECT_FORM is 'offsets' or 'train', not %r" % form)
        write_points(result, os.path.join(env["dir"], "points.txt"))
        with open(os.path.join(env["dir"], "gtheta.json"), "w") as handle:
            json.dump(curve_record(result, env, "inject " + form), handle, indent=1)
    except (SimulationError, MeasureError) as failure:
        sys.stderr.write("inject: %s\n" % failure)
        return 1
    spice.report(result["figures"])
    return 0

if __name__ == "__main__":
    sys.exit(main())
