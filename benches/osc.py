# ---------------------------------------------------------------------------
# osc.py  oscillator start-up, tuning, swing, stress and standby
# ---------------------------------------------------------------------------
import sys

import numpy as np

from benches import measure, spice

F_OUT = 12.8e9
L_DIFF = 0.45e-9
STEP_FREQUENCY = 0.39e-12   # 200 points a cycle, the loop's step
STEP_START = 1.56e-12       # 50 points a cycle
TUNE_OFFSET = 0.1           # differential .ic of a settled run (V)
START_SPAN = 30e-9
EN_EDGE = 0.2e-9            # en and ib rise together, 50 ps edges
TUNE_SPAN = 6e-9
FAR_SPAN = 15e-9            # the end codes need the amplitude loop to move
WINDOW = 3e-9               # frequency over the last 3 ns of a run
MID_DAC = 32
SETTLED = 0.10              # start-up ends inside 10% of the settled swing
BITS = 5

# Amplitude loop: settling to 1 %, read against the last stretch of a run
AMPLITUDE_TOLERANCE = 0.01
STRETCH = 10e-9             # longer than the period of the loop's ring at fast, about 7 ns
DOUBLE_SPAN = 40e-9
START_RATIO = 2.0           # the large start: twice the running swing
LARGE_START = 1.5           # a first crest below 1.5 swings is no large start

# Amplitude-loop nets preset from the start-up run
PRESET = ("xv.xcore.ag", "xv.xcore.pk", "xv.xcore.pkl")

LOGIC = """
* code input: a logic output stand-in
.subckt logic_out in out vdd vss
xp      out   in    vdd   vdd   sg13_lv_pmos  w=1.0u l=0.13u
xn      out   in    vss   vss   sg13_lv_nmos  w=0.5u l=0.13u
xw      out   vss   cparasitic  c=2f
.ends logic_out
"""

# Tank loads not designed here: the injection switch as a device, the
# AC-coupled inputs of bbpd, divider, outbuf and outgate as an estimate
LOADS = """
xinj    tp    off   tn    0     sg13_lv_nmos  w=6u  l=0.13u ng=3
voff    off   0     0
xlp     tp    0     cparasitic  c=50f
xln     tn    0     cparasitic  c=50f
xld     tp    tn    cparasitic  c=10f
"""


def code_lines(bank, dac):
    """Bank and DAC codes through logic stand-ins (inputs on vhigh or vlow)."""
    lines = []
    for bit in range(BITS):
        level = "vlow" if (bank >> bit) & 1 else "vhigh"
        lines.append("xb%d %s b%d vdd 0 logic_out" % (bit, level, bit))
    for bit in range(6):
        level = "vlow" if (dac >> bit) & 1 else "vhigh"
        lines.append("xd%d %s d%d vdd 0 logic_out" % (bit, level, bit))
    return lines


def circuit(bank, dac, en_source, ib_source):
    lines = ["vsupply vdd 0 {vdd}", "vvco vddv 0 {vdd}", "vdac vddd 0 {vdd}",
             "vcc vcc 0 {vcc}", "vhigh vhigh 0 {vdd}", "vlow vlow 0 0",
             LOGIC, en_source, ib_source,
             "xv tp tn vtune b4 b3 b2 b1 b0 ib en vddv 0 vco",
             "xdac d5 d4 d3 d2 d1 d0 vtune vddd 0 dac_r2r", LOADS]
    return lines + code_lines(bank, dac)


# Stress probes: (figure, device terminal pairs) for D4
def stress_vectors():
    core = "xv.xcore."
    vectors = ["v(tp)", "v(tn)", "v(%ss)" % core, "v(%sgt)" % core, "v(%spk)" % core,
               "v(xv.xvar.gp)", "v(xv.xvar.gn)", "v(vtune)"]
    for cell in range(BITS):
        base = "xv.xbank.xb%d." % cell
        vectors += ["v(%sintp)" % base, "v(%sintm)" % base, "v(b%d)" % cell]
    return vectors


def stress(wave, vdd):
    """Largest |V| across each kind of tank device over the saved cycles."""
    def v(name):
        return wave["v(%s)" % name]

    core = "xv.xcore."
    tp, tn, s = v("tp"), v("tn"), v(core + "s")
    gt = v(core + "gt")
    pk = v(core + "pk")
    found = {
        "vgs_max_pair_v": max(np.max(np.abs(tn - s)), np.max(np.abs(tp - s))),
        "vds_max_pair_v": max(np.max(np.abs(tp - s)), np.max(np.abs(tn - s))),
        "vgd_max_pair_v": np.max(np.abs(tn - tp)),
        "vgs_max_tail_v": np.max(np.abs(gt)),
        "vds_max_tail_v": np.max(np.abs(s)),
        "vgd_max_tail_v": np.max(np.abs(gt - s)),
        "vgs_max_var_v": max(np.max(np.abs(v("xv.xvar.gp"))), np.max(np.abs(v("xv.xvar.gn")))),
        "vgs_max_det_v": max(np.max(np.abs(tp - pk)), np.max(np.abs(tn - pk))),
        "vgd_max_det_v": max(np.max(np.abs(tp - vdd)), np.max(np.abs(tn - vdd))),
    }
    gs, ds, gd = [], [], []
    for cell in range(BITS):
        base = "xv.xbank.xb%d." % cell
        intp, intm, gate = v(base + "intp"), v(base + "intm"), v("b%d" % cell)
        gs.append(max(np.max(np.abs(gate - intp)), np.max(np.abs(gate - intm))))
        ds.append(np.max(np.abs(intp - intm)))
        gd.append(gs[-1])
    found.update(vgs_max_bank_v=max(gs), vds_max_bank_v=max(ds), vgd_max_bank_v=max(gd))
    return found


def crest_envelope(t, v):
    """Peak |v| of each half-cycle, from a parabola through its three highest points."""
    t, v = measure._trace(t, v)
    edges = measure.crossings(t, v, 0.0, 0)
    if edges.size < 3:
        raise measure.MeasureError("fewer than three zero crossings")
    index = np.searchsorted(t, edges)
    middles, peaks = [], []
    for a, b in zip(index[:-1], index[1:]):
        top = a + int(np.argmax(np.abs(v[a:b])))
        if a < top < b - 1:
            times, values = t[top - 1:top + 2], np.abs(v[top - 1:top + 2])
            curve = np.polyfit(times - times[1], values, 2)
            peak = values[1]
            if curve[0] < 0:
                peak = max(peak, curve[2] - curve[1] ** 2 / (4 * curve[0]))
        else:
            peak = np.abs(v[top])
        middles.append(0.5 * (t[a] + t[b]))
        peaks.append(peak)
    return np.array(middles), np.array(peaks)


def amplitude_settling(t, v, start, tolerance=AMPLITUDE_TOLERANCE, stretch=STRETCH):
    """Settling of the swing after `start`, against the mean of the run's last stretch.

    Returns the time from start until the half-cycle crests stay within
    tolerance (a share) of that mean, the crests' peak-to-peak over the
    stretch as a share of it, and the mean.  A swing that leaves the tolerance
    inside the last stretch has not settled: its time is infinite.
    """
    middles, peaks = crest_envelope(t, v)
    end = middles[-1]
    if not np.asarray(t, dtype=float)[0] <= start < end - stretch:
        raise measure.MeasureError("the run holds no %g s stretch after its start" % stretch)
    last = middles >= end - stretch
    if np.count_nonzero(last) < 20:
        raise measure.MeasureError("too few half-cycles in the last stretch")
    settled = float(np.mean(peaks[last]))
    wander = float((np.max(peaks[last]) - np.min(peaks[last])) / settled)
    after = middles >= start
    times, crests = middles[after], peaks[after]
    outside = np.nonzero(np.abs(crests / settled - 1) > tolerance)[0]
    if outside.size == 0:
        return 0.0, wander, settled
    settle = times[outside[-1] + 1] if outside[-1] + 1 < times.size else np.inf
    if settle >= end - stretch:
        return np.inf, wander, settled
    return float(settle - start), wander, settled


# Start-up from standby, then the settled state
def startup(env):
    run = spice.Run("startup", env)
    en = "ven en 0 pwl(0 0 %g 0 %g {vdd})" % (EN_EDGE, EN_EDGE + 50e-12)
    ib = "iib vcc ib pwl(0 0 %g 0 %g 50u)" % (EN_EDGE, EN_EDGE + 50e-12)
    body = circuit(16, MID_DAC, en, ib) + [
        # a 0.1 mV kick stands in for the tank's thermal noise (about 76 uV rms)
        ".ic v(tp)={vdd+50u} v(tn)={vdd-50u}",
        ".option method=trap",
        ".control", "set num_threads=1",
        "tran %g %g 0 %g" % (STEP_START, START_SPAN, STEP_START),
        "set filetype=binary",
        "write out.raw v(tp) v(tn) i(vvco) " + " ".join("v(%s)" % net for net in PRESET),
        ".endc"]
    run.deck("\n".join(body), assemblies=("vco",), title="osc startup")
    run.run(600)
    wave = run.raw()
    t, diff = wave["time"], wave["v(tp)"] - wave["v(tn)"]
    middles, peaks = measure.envelope(t, diff)
    if middles.size < 100:
        raise measure.MeasureError("the oscillator did not start")
    settled = np.mean(peaks[middles > START_SPAN - 3e-9])
    start = measure.settling_time(middles, peaks, settled, SETTLED)
    if start > START_SPAN - 5e-9:
        raise measure.MeasureError("the swing has not settled in %g s" % START_SPAN)
    presets = {net: float(wave["v(%s)" % net][-1]) for net in PRESET}
    settle, wander, _ = amplitude_settling(t, diff, EN_EDGE + 25e-12)
    return {"startup_ns": (start - EN_EDGE - 25e-12) * 1e9,
            "startup_peak_v": float(np.max(peaks)),
            "amp_settle_ns": settle * 1e9,
            "amp_wander_pct": 100 * wander}, presets


# Tank started at about twice the running swing, loop nets at their presets
def double_start(env, presets, start_scale):
    """A start of START_RATIO swings; start_scale is the first crest in swings per .ic volt."""
    run = spice.Run("double_start", env)
    offset = START_RATIO / start_scale
    ics = " ".join("v(%s)=%.6f" % (net, value) for net, value in presets.items())
    body = circuit(16, MID_DAC, "ven en 0 {vdd}", "iib vcc ib 50u") + [
        # the .ic holds a DC current in the coil that rings the tank up from its first cycle
        ".ic v(tp)={vdd+%.6f} v(tn)={vdd-%.6f} %s" % (offset / 2, offset / 2, ics),
        ".option method=trap",
        ".control", "set num_threads=1",
        "tran %g %g 0 %g" % (STEP_START, DOUBLE_SPAN, STEP_START),
        "set filetype=binary",
        "write out.raw v(tp) v(tn)",
        ".endc"]
    run.deck("\n".join(body), assemblies=("vco",), title="osc double start")
    run.run(600)
    wave = run.raw()
    t, diff = wave["time"], wave["v(tp)"] - wave["v(tn)"]
    settle, wander, settled = amplitude_settling(t, diff, 0.0)
    ratio = crest_envelope(t, diff)[1][0] / settled
    if ratio < LARGE_START:
        raise measure.MeasureError("the large start reached only %.2f times the swing" % ratio)
    return {"amp_double_ratio": ratio,
            "amp_double_settle_ns": settle * 1e9,
            "amp_double_wander_pct": 100 * wander}


# A settled run at one code pair from presets
def tuned(env, bank, dac, presets, probes, span=TUNE_SPAN):
    run = spice.Run("tune_b%d_d%d" % (bank, dac), env)
    ics = " ".join("v(%s)=%.6f" % (net, value) for net, value in presets.items())
    body = circuit(bank, dac, "ven en 0 {vdd}", "iib vcc ib 50u") + [
        ".ic v(tp)={vdd+%g} v(tn)={vdd-%g} %s" % (TUNE_OFFSET / 2, TUNE_OFFSET / 2, ics),
        ".option method=trap",
        ".control", "set num_threads=1",
        "tran %g %g 0 %g" % (STEP_FREQUENCY, span, STEP_FREQUENCY),
        "set filetype=binary",
        "write out.raw i(vvco) i(l.xv.xcoil.lp) i(l.xv.xcoil.ln) " + " ".join(probes),
        ".endc"]
    run.deck("\n".join(body), assemblies=("vco",), title="osc b%d d%d" % (bank, dac))
    run.run(900)
    wave = run.raw()
    t = wave["time"]
    diff = wave["v(tp)"] - wave["v(tn)"]
    t1 = t[-1]
    window = t >= t1 - WINDOW
    frequency = 1.0 / measure.period(t, diff, 0.0, t1 - WINDOW, t1)
    swing = 0.5 * (np.max(diff[window]) - np.min(diff[window]))
    return {
        "frequency": frequency,
        "swing": swing,
        "start_scale": crest_envelope(t, diff)[1][0] / swing / TUNE_OFFSET,
        "ivco": -np.mean(wave["i(vvco)"][window]),
        "itail": -np.mean(wave["i(l.xv.xcoil.lp)"][window] + wave["i(l.xv.xcoil.ln)"][window]),
        "wave": {key: value[window] for key, value in wave.items()},
    }


# Standby: en low, no bias current; the bank holds its code on a supply of its own
def standby(env):
    run = spice.Run("standby", env)
    lines = circuit(16, MID_DAC, "ven en 0 0", "iib vcc ib 0")
    lines = [line for line in lines if not line.startswith("xv ")] + [
        "vbank vddb 0 {vdd}",
        "xcoil tp tn vddv coil",
        "xcore tp tn ib en vddv 0 vco_core",
        "xvar tp tn vtune 0 varactor",
        "xbank tp tn b4 b3 b2 b1 b0 vddb 0 capbank"]
    body = lines + [".control", "set num_threads=1", "op",
                    "set filetype=binary", "write out.raw all", ".endc"]
    run.deck("\n".join(body), assemblies=(), title="osc standby")
    run.run(300)
    wave = run.raw()
    current = -wave["i(vvco)"][0]
    inside = [key for key in wave if key.startswith(("v(xcore.", "xcore.", "v(xvar.", "xvar."))]
    if len(inside) < 10:
        raise measure.MeasureError("no inner nets in the standby point")
    highest = max(wave[key][0] for key in inside)
    return {"stby_ivdd_ua": current * 1e6,
            "stby_vmax_over_vdd_mv": (highest - env["vdd"]) * 1e3}


def varactor_span(frequencies):
    """Bank step at code 16 and the smaller DAC span of codes 15 and 16 (Hz).

    frequencies: {(bank, dac): Hz} at banks 15 and 16, DAC 0, MID_DAC and 63.
    A higher bank code lowers the frequency and a higher DAC code raises it.
    """
    step = frequencies[15, MID_DAC] - frequencies[16, MID_DAC]
    if step <= 0:
        raise measure.MeasureError("bank code 16 is not below code 15")
    spans = [frequencies[bank, 63] - frequencies[bank, 0] for bank in (15, 16)]
    if min(spans) <= 0:
        raise measure.MeasureError("the frequency does not rise from DAC 0 to 63")
    return step, min(spans)


def main():
    env = spice.environment()
    figures, presets = startup(env)

    probes = stress_vectors()
    results = {}
    for bank in (0, 15, 16, 31):
        span = FAR_SPAN if bank in (0, 31) else TUNE_SPAN
        results[bank, MID_DAC] = tuned(env, bank, MID_DAC, presets, probes, span)
    for bank in (15, 16):
        for dac in (0, 63):
            results[bank, dac] = tuned(env, bank, dac, presets, probes)

    figures.update(double_start(env, presets, results[16, MID_DAC]["start_scale"]))

    for bank in (0, 15, 16, 31):
        figures["f_code%d_ghz" % bank] = results[bank, MID_DAC]["frequency"] * 1e-9
    frequencies = {key: result["frequency"] for key, result in results.items()}
    step, span = varactor_span(frequencies)
    centre = results[16, MID_DAC]
    figures.update(
        step_pct=100 * step / centre["frequency"],
        var_span_steps=span / step,
        var_span_mhz=span * 1e-6,
        swing_v=centre["swing"],
        swing_min_v=min(result["swing"] for result in results.values()),
        swing_max_v=max(result["swing"] for result in results.values()),
        ivco_ma=centre["ivco"] * 1e3,
        itail_ma=centre["itail"] * 1e3,
        tank_cse_ff=2e15 / ((2 * np.pi * centre["frequency"]) ** 2 * L_DIFF))

    worst = {}
    for result in results.values():
        for key, value in stress(result["wave"], env["vdd"]).items():
            worst[key] = max(worst.get(key, 0.0), value)
    figures.update(worst)
    figures.update(standby(env))
    spice.report(figures)
    if not np.isfinite(figures["amp_settle_ns"] + figures["amp_double_settle_ns"]):
        raise measure.MeasureError("the swing has not settled within %g %% of its last %g ns"
                                   % (100 * AMPLITUDE_TOLERANCE, STRETCH * 1e9))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as failure:
        sys.stderr.write("osc: %s\n" % failure)
        sys.exit(1)
