# ---------------------------------------------------------------------------
# divider.py  divider chains: counts, duty, delays, load and standby
# ---------------------------------------------------------------------------
import concurrent.futures
import os
import re
import sys

import numpy as np

from benches import measure
from benches.spice import ROOT, Run, SimulationError, environment, report

HERE = os.path.join(ROOT, "benches")

TANK_OHMS = 200.0
NOMINAL = (12.8e9, 0.55, TANK_OHMS, "ideal")
SPAN = [11.9e9, 12.5e9, 13.1e9, 13.9e9]
AMPLITUDES = [0.55, 0.4]
REFERENCES = [781.25e6, 800e6, 818.75e6]
WORKERS = int(os.environ.get("DIVIDER_WORKERS", "3"))   # ngspice runs at once

# the tank's low swing through 150 ohm, with the three bias lines from the
# top's own bandgap and bias block: the hardest drive at slow devices and cold
TOP_CASES = [(12.5e9, 0.4, 150.0, "top"), (13.1e9, 0.4, 150.0, "top")]

BIAS = {
    "ideal": "ib1    bcc  ib1  50u\nib2    bcc  ib2  50u\nibc    bcc  ibc  50u",
    "top": "\n".join([
        "xbg    vbg  iref bcc  0    bandgap",
        "xbias  iref en   en   en   en   bvco bref bpg  brep bbb  ib1  ib2  ibc  bc2r bout bgt",
        "+      bcc  wdd  0    bias",
        "xwi1   ib1  0    cparasitic c=8f",
        "xwi2   ib2  0    cparasitic c=8f",
        "xwic   ibc  0    cparasitic c=8f",
        "* vbg starts near its level, so the operating point finds the bandgap conducting",
        ".nodeset v(vbg)=1.07"]),
}

# from a random start the AC couplings settle and every stage counts within
# about 9 ns at slow; the counts are taken after that, over a window that
# holds two CLK_WD edges whatever their phase
SETTLE = 10e-9
OSC_STOP = 32e-9
REF_STOP = 44e-9
SEED = 2026

# nets of 1.2 V devices in the divider, for the standby check
LOW_VOLTAGE_NETS = ["d16"] + ["xdiv." + net for net in ("d4c", "d8", "d8b", "d16b")] + [
    "xdiv.x3." + net for net in ("a", "b", "c", "d", "c2", "d2", "od", "vb", "nr", "n1", "n2",
                                 "enb", "sw", "rd")] + [
    "xdiv.%s.%s" % (stage, net) for stage in ("x4", "x5")
    for net in ("x", "s1", "s2", "n0", "n2", "n3", "k1")]


def template(name):
    with open(os.path.join(HERE, name)) as handle:
        return handle.read()


def fill(text, **values):
    for key, value in values.items():
        text = text.replace("@%s@" % key.upper(), str(value))
    if "@" in text:
        raise SimulationError("unfilled field in deck: %s" % re.findall(r"@\w+@", text))
    return text


def start_state(rng, flops, latches=(), balanced=False):
    """.ic lines: every TSPC and CML latch in a random state (or CML balanced)."""
    lines = []
    for latch in latches:
        for pair in (("mp", "mn"), ("sp", "sn")):
            if balanced:
                high = low = "{vcc-0.2}"
            elif rng.random() < 0.5:
                high, low = "{vcc}", "{vcc-0.4}"
            else:
                high, low = "{vcc-0.4}", "{vcc}"
            lines.append(".ic v(%s.%s)=%s v(%s.%s)=%s" % (latch, pair[0], high, latch, pair[1], low))
    for flop in flops:
        levels = ["{vdd}" if rng.random() < 0.5 else "0" for _ in range(3)]
        lines.append(".ic v(%s.x)=%s v(%s.s1)=%s v(%s.s2)=%s" % (
            flop, levels[0], flop, levels[1], flop, levels[2]))
    return "\n".join(lines)


def soa_flags(log):
    return len(re.findall(r"has exceeded", log))


def wrong_counts(reference, events, ratio, t0, t1):
    """Intervals that are not ratio reference periods, plus intervals missing."""
    t1 = min(t1, reference[-1])
    events = events[(events >= t0) & (events < t1)]
    span = (t1 - t0) / (ratio * np.median(np.diff(reference)))
    expected = int(np.floor(span)) - 1
    if events.size < 2:
        return max(expected, 1)
    counts = measure.interval_counts(reference, events)
    return int(np.sum(counts != ratio)) + max(0, expected - counts.size)


def oscillator_run(env, index, case, rng, balanced=False):
    """The deck of one oscillator-path run, written but not started."""
    frequency, amplitude, ohms, bias = case
    step = 1 / frequency / 50
    state = start_state(
        rng,
        flops=["xdiv.x4", "xdiv.x5", "xwd.x1", "xwd.x2", "xwd.x3"],
        latches=["xdiv.x1", "xdiv.x2"], balanced=balanced)
    state += "\n.ic v(xdiv.x3.c2)=%s v(xdiv.x3.d2)=%s" % (
        ("0", "{vdd}") if rng.random() < 0.5 else ("{vdd}", "0"))
    run = Run("osc%d" % index, env)
    body = fill(template("divider_osc.sp"), fin="%.6g" % frequency, amp=amplitude,
                ohms="%g" % ohms, bias=BIAS[bias], ic=state, step="%.4g" % step,
                stop="%.4g" % OSC_STOP)
    run.deck(body, assemblies=["tspc_div8", "divider"])
    return run


def oscillator_figures(run, frequency, vdd):
    wave = run.raw()
    t = wave["time"]
    tank = wave["v(tp)"] - wave["v(tn)"]
    edges = measure.crossings(t, tank, 0.0, 1)
    d16 = measure.crossings(t, wave["v(d16)"], vdd / 2, 1)
    clk_wd = measure.crossings(t, wave["v(clk_wd)"], vdd / 2, 1)
    errors = wrong_counts(edges, d16, 16, SETTLE, t[-1])
    errors += wrong_counts(d16, clk_wd, 8, SETTLE, t[-1]) if d16.size > 2 else 1
    duty = measure.duty_cycle(t, wave["v(xdiv.d4c)"], vdd / 2, SETTLE)
    stop = t[-1] - 1e-12
    currents = (measure.mean_power(t, np.ones_like(t), -wave["i(vvcc)"], SETTLE, stop),
                measure.mean_power(t, np.ones_like(t), -wave["i(vvdd)"], SETTLE, stop))

    # load on the tank: fundamental of the current into tp against its voltage
    cycles = int((t[-1] - SETTLE) * frequency) - 1
    current = (wave["v(sp)"] - wave["v(tp)"]) / TANK_OHMS
    admittance = (measure.phasor(t, current, frequency, SETTLE, cycles)
                  / measure.phasor(t, wave["v(tp)"], frequency, SETTLE, cycles))
    return errors, duty, currents, admittance


def reference_run(env, index, frequency, rng):
    state = start_state(rng, flops=["xdiv.x1", "xdiv.x2", "xdiv.x3"])
    state += "\n.ic v(xc2c.c2)=%s v(xc2c.d2)=%s" % (
        ("0", "{vdd}") if rng.random() < 0.5 else ("{vdd}", "0"))
    run = Run("ref%d" % index, env)
    body = fill(template("divider_ref.sp"), fref="%.6g" % frequency, ic=state,
                step="2p", stop="%.4g" % REF_STOP)
    run.deck(body, assemblies=["tspc_div8"])
    return run


def run_all(runs, timeout=900):
    """Runs the written decks, at most WORKERS at once; the first failure stops the bench."""
    if WORKERS < 1:
        raise SimulationError("DIVIDER_WORKERS must be 1 or more")
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        list(pool.map(lambda run: run.run(timeout=timeout), runs))
    return runs


def preceding(events, reference):
    """Each event minus the last reference edge before it."""
    index = np.searchsorted(reference, events) - 1
    if np.any(index < 0):
        raise measure.MeasureError("an event before the first reference edge")
    return events - reference[index]


def reference_figures(run, vdd):
    wave = run.raw()
    t = wave["time"]
    link = wave["v(refp)"] - wave["v(refn)"]
    rise = measure.crossings(t, link, 0.0, 1)
    fall = measure.crossings(t, link, 0.0, -1)
    refc = wave["v(refc)"]
    clk_ctrl = measure.crossings(t, wave["v(clk_ctrl)"], vdd / 2, 1)
    errors = wrong_counts(rise, clk_ctrl, 8, SETTLE, t[-1])
    duty = measure.duty_cycle(t, refc, vdd / 2, SETTLE)
    settled = lambda events: events[events > SETTLE]
    delays = {
        "refc_rise_delay_ps": preceding(settled(measure.crossings(t, refc, vdd / 2, 1)), rise),
        "refc_fall_delay_ps": preceding(settled(measure.crossings(t, refc, vdd / 2, -1)), fall),
        "ctrl_delay_ps": preceding(settled(clk_ctrl), rise),
    }
    return errors, duty, {key: 1e12 * float(np.mean(value)) for key, value in delays.items()}


def standby(env):
    run = Run("off", env)
    run.deck(template("divider_off.sp"), assemblies=["divider"])
    run.run(timeout=300)
    values = run.raw("off.raw")
    names = ["v(%s)" % net for net in LOW_VOLTAGE_NETS]
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError("standby run lacks %s" % ", ".join(missing))
    return (-float(values["i(vvcc)"][0]), -float(values["i(vvdd)"][0]),
            max(float(values[name][0]) for name in names))


def main():
    env = environment()
    vdd = env["vdd"]
    rng = np.random.default_rng(SEED)
    figures = {}
    flags = 0

    # every deck first, so that the seeded start states do not hang on the order of runs;
    # the nominal case comes first, its CML latches started balanced
    cases = [NOMINAL] + [(f, a, TANK_OHMS, "ideal") for a in AMPLITUDES for f in SPAN] + TOP_CASES
    oscillator_runs = [oscillator_run(env, index, case, rng, balanced=(index == 0))
                       for index, case in enumerate(cases)]
    reference_runs = [reference_run(env, index, frequency, rng)
                      for index, frequency in enumerate(REFERENCES)]
    run_all(oscillator_runs + reference_runs)

    # oscillator path
    errors, duties = 0, []
    for run, case in zip(oscillator_runs, cases):
        frequency = case[0]
        flags += soa_flags(run.log)
        wrong, duty, currents, admittance = oscillator_figures(run, frequency, vdd)
        errors += wrong
        duties.append(100 * duty)
        if case == NOMINAL:
            nominal = (currents, admittance)
    currents, admittance = nominal
    figures["div_errors"] = errors
    figures["duty_c2c_pct"] = max(duties, key=lambda value: abs(value - 50))
    figures["idiv_vcc_ma"] = 1e3 * currents[0]
    figures["idiv_vdd_ma"] = 1e3 * currents[1]
    figures["cin_tank_ff"] = 1e15 * admittance.imag / (2 * np.pi * NOMINAL[0])
    figures["rin_tank_kohm"] = 1e-3 / admittance.real

    # reference path
    errors, duties = 0, []
    for run, frequency in zip(reference_runs, REFERENCES):
        flags += soa_flags(run.log)
        wrong, duty, delays = reference_figures(run, vdd)
        errors += wrong
        duties.append(100 * duty)
        if frequency == 800e6:
            figures.update(delays)
    figures["ref_div_errors"] = errors
    figures["duty_ref_pct"] = max(duties, key=lambda value: abs(value - 50))

    # standby
    off_vcc, off_vdd, off_node = standby(env)
    figures["idiv_off_vcc_ua"] = 1e6 * off_vcc
    figures["idiv_off_vdd_ua"] = 1e6 * off_vdd
    figures["off_lv_node_max_v"] = off_node
    figures["soa_flags"] = flags
    report(figures)


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, measure.MeasureError) as failure:
        sys.stderr.write("divider bench failed: %s\n" % failure)
        sys.exit(1)
