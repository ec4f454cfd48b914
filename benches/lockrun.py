# ---------------------------------------------------------------------------
# lockrun.py  lock runs at both lock points, and their figures
# ---------------------------------------------------------------------------
"""The loop benches' common sequence.

A short run with the reference held still until `ton` gives the oscillator's
free-running crossings, and three reference edges from `ton` give the centre of
the first full injection pulse.  Two full runs
then start in parallel, the reference shifted so that the first pulse finds
the tank's rising (or falling) zero crossing 8 ps away from its centre.  Each
runs 24 reference cycles to settle, freezes `track`, takes a 10 ps reference
phase step at the next edge and runs 12 cycles from it: the logic's next
CLK_CTRL edge then reads a decision taken while the step's error is still
over 1 ps.
"""
import json
import os
import subprocess

import numpy as np

from benches import blockpower, measure, spice
from benches.measure import MeasureError

T_REF = 1.25e-9
HARMONIC = 16
T_OUT = T_REF / HARMONIC
SETTLE = 24          # reference cycles from the first pulse to the freeze
WINDOW = 8           # settled cycles judged, just before the freeze
STEP_AT = SETTLE     # first pulse moved by the phase step (edge k makes pulse k - 1)
AFTER_STEP = 12      # cycles from the phase step on
START_PS = {"rising": 8.0, "falling": -8.0}
STEP_PS = 10.0
# The reference moves 10 ps later at the rising point (its crossing then comes
# 10 ps early) and 10 ps earlier at the falling point (10 ps late), against
# each run's start, so that each run meets errors of both signs to judge.
STEP_SIGN = {"rising": 1.0, "falling": -1.0}
PRERUN_EDGES = 3     # reference edges in the prerun: its threshold is set by full pulses
DIVIDE = 8           # reference cycles a CLK_CTRL cycle
RETIME_SPREAD = 0.15e-9  # BB's moves keep to one delay after their retiming edges within this


class Probes:
    """Names of the raw vectors a deck writes, and its levels."""

    def __init__(self, tank_p, tank_n, gate, ref_p, ref_n, bb, clk_ctrl, d16,
                 out_p, out_n, supplies, logic_level, ref_level=0.0, meters=None):
        self.tank_p, self.tank_n, self.gate = tank_p, tank_n, gate
        self.ref_p, self.ref_n, self.ref_level = ref_p, ref_n, ref_level
        self.bb, self.clk_ctrl, self.d16 = bb, clk_ctrl, d16
        self.out_p, self.out_n = out_p, out_n
        self.supplies = supplies          # [(current vector, volts)], source currents
        self.meters = meters or {}        # {(instance, supply): current vector}, blockpower
        self.logic_level = logic_level


def vector(wave, name):
    if name is None:
        return None
    if name not in wave:
        raise MeasureError("the run wrote no vector %s" % name)
    return wave[name]


def difference(wave, p, n):
    out = vector(wave, p)
    return out - vector(wave, n) if n else out


def free_running(wave, probes, ton):
    """Free-running crossings before the reference starts, and the first pulse's centre.

    After the long idle stretch the first reference edge makes only a small
    bump on the gate, and the pulses' timing settles over the next edges.  The
    prerun runs PRERUN_EDGES edges, so that its threshold (halfway between the
    gate's rest and the steady pulses' peak) is the one a full run uses; the
    first pulse over it is the one a full run counts first, and `first` is its
    centre referred back by whole reference periods to the first edge.  The
    crossings are fitted before ton, while the reference is still idle.
    """
    t = vector(wave, "time")
    gate = vector(wave, probes.gate)
    late = t > ton
    level = 0.5 * (gate[late].min() + gate[late].max())
    centres, widths = measure.pulse_centres(t, gate, level)
    centres = centres[centres > ton]
    if centres.size < 2:
        raise MeasureError("%d injection pulses after the reference started, 2 needed"
                           % centres.size)
    counted = centres[0]
    first = counted - np.floor((counted - ton) / T_REF) * T_REF
    tank = difference(wave, probes.tank_p, probes.tank_n)
    fits = {}
    for name, direction in (("rising", 1), ("falling", -1)):
        edges = measure.crossings(t, tank, 0.0, direction)
        edges = edges[(edges > ton - 2.5e-9) & (edges < ton)]
        if edges.size < 8:
            raise MeasureError("too few free-running crossings before the reference starts")
        index = np.arange(edges.size)
        period, offset = np.polyfit(index, edges, 1)
        k = np.round((first - offset) / period)
        fits[name] = offset + k * period
        fits["period"] = period
    return first, fits


def shift_for(first, crossing, period, start_ps):
    """Reference delay that puts the first pulse start_ps before its crossing."""
    shift = (crossing - start_ps * 1e-12) - first
    return shift % period


def pulses_after(wave, probes, ton):
    """Centres and widths of the gate pulses after ton, at half the gate's swing."""
    t = vector(wave, "time")
    gate = vector(wave, probes.gate)
    after = t > ton
    level = 0.5 * (gate[after].min() + gate[after].max())
    centres, widths = measure.pulse_centres(t, gate, level)
    return centres[centres > ton], widths[centres > ton]


def phase_errors(wave, probes, ton, lock_point):
    """Tank crossing of the lock point's direction nearest each pulse centre, minus it (ps)."""
    t = vector(wave, "time")
    tank = difference(wave, probes.tank_p, probes.tank_n)
    centres, _ = pulses_after(wave, probes, ton)
    direction = 1 if lock_point == "rising" else -1
    edges = measure.crossings(t, tank, 0.0, direction)
    return measure.nearest_offsets(edges, centres) * 1e12


def analyse(wave, probes, ton, lock_point):
    """Figures of one full run."""
    t = vector(wave, "time")
    tank = difference(wave, probes.tank_p, probes.tank_n)
    centres, widths = pulses_after(wave, probes, ton)
    needed = STEP_AT + AFTER_STEP
    if centres.size < needed:
        raise MeasureError("%d injection pulses, %d needed" % (centres.size, needed))
    errors = phase_errors(wave, probes, ton, lock_point)

    ref = difference(wave, probes.ref_p, probes.ref_n)
    ref_edges = measure.crossings(t, ref, probes.ref_level, 1)
    ref_edges = ref_edges[ref_edges > ton - 0.1e-9]

    first, last = SETTLE - WINDOW, SETTLE
    settled = errors[first:last]
    t0 = ref_edges[first]
    t1 = ref_edges[last]
    figures = {
        "phase_err_ps": float(np.max(np.abs(settled))),
        "phase_mean_ps": float(np.mean(settled)),
        "phase_dev_ps": float(np.max(np.abs(settled - settled.mean()))),
        "start_err_ps": float(errors[0]),
        "width_ps": float(np.mean(widths[first:last]) * 1e12),
    }

    # counts over the settled window
    d16 = vector(wave, probes.d16)
    d16_edges = measure.count_edges(t, d16, probes.logic_level, t0, t1)
    ref_count = int(np.sum((ref_edges >= t0) & (ref_edges < t1)))
    tank_count = measure.count_edges(t, tank, 0.0, t0, t1)
    figures["count_err"] = d16_edges - ref_count
    figures["tank_count_err"] = tank_count - HARMONIC * ref_count

    # bang-bang decisions as the logic takes them, each with the pulse that made it
    ref_falls = measure.crossings(t, ref, probes.ref_level, -1)
    taken, delay = decisions(t, vector(wave, probes.bb), vector(wave, probes.clk_ctrl), ref_falls,
                             centres, ton, probes.logic_level, t[-1])
    wrong = 0
    judged = 0
    for clock, pulse, level_bb in taken:
        if abs(errors[pulse]) > 1.0:
            judged += 1
            if level_bb != (errors[pulse] < 0):
                wrong += 1
    figures["sign_ok"] = 1 if (wrong == 0 and judged > 0) else 0
    figures["sign_judged"] = judged
    figures["sign_taken"] = len(taken)
    if delay is not None:
        figures["bb_delay_ps"] = delay * 1e12

    # BB against CLK_CTRL's rising edge
    bb = vector(wave, probes.bb)
    clk = vector(wave, probes.clk_ctrl)
    clk_edges = measure.crossings(t, clk, probes.logic_level, 1)
    bb_moves = measure.crossings(t, bb, probes.logic_level, 0)
    clk_edges = clk_edges[clk_edges > ton]
    bb_moves = bb_moves[bb_moves > ton]
    if clk_edges.size and bb_moves.size:
        gaps = np.abs(measure.nearest_offsets(clk_edges, bb_moves))
        figures["bb_margin_ns"] = float(gaps.min() * 1e9)

    # spur and power over the settled window
    if probes.out_p:
        out = difference(wave, probes.out_p, probes.out_n)
    else:
        out = tank
    figures["spur_dbc"] = measure.spur_dbc(t, out, t0, T_REF, WINDOW, HARMONIC)
    if probes.supplies:
        power = 0.0
        for name, volts in probes.supplies:
            power += measure.mean_power(t, np.full_like(t, volts), -vector(wave, name), t0, t1)
        figures["power_mw"] = power * 1e3
    if probes.meters:
        waves = {key: vector(wave, name) for key, name in probes.meters.items()}
        figures["block_ma"] = blockpower.block_currents(t, waves, t0, t1)
        rails = {name[2:-1]: -measure.mean_power(t, np.ones_like(t), vector(wave, name), t0, t1) * 1e3
                 for name, _ in probes.supplies}
        blockpower.check_sum(figures["block_ma"], rails)

    figures["errors_ps"] = errors[:needed].tolist()
    return figures


def decisions(t, bb, clk, ref_falls, centres, ton, level, end):
    """BB levels that the logic takes, each paired with the pulse that produced it.

    track samples BB on CLK_CTRL's rising edge, one edge in DIVIDE reference
    cycles.  The decks bridge clk_ctrl and bb into the logic through one
    adc_bridge model, same threshold and same delay for both, so the logic
    takes BB's level at CLK_CTRL's own crossing of the logic threshold.  The
    detector decides on each pulse and its flop retimes the decision on the
    reference's next falling edge; BB moves a fixed delay after that edge,
    measured here from BB's own moves.  The decision taken at an edge is the
    one of the latest pulse whose retimed decision reached BB before it.
    Frozen edges count: the logic samples BB on them as on any other.

    Returns [(edge time, pulse index, BB high)] and the retiming delay (None
    when BB never moved, so that no decision can be paired).
    """
    clocks = measure.crossings(t, clk, level, 1)
    clocks = clocks[clocks > ton]
    if clocks.size == 0:
        raise MeasureError("CLK_CTRL has no rising edge after the reference started")
    gaps = np.diff(np.concatenate([[ton], clocks, [end]]))
    if np.any(gaps[1:-1] > (DIVIDE + 0.25) * T_REF) or np.any(gaps[1:-1] < (DIVIDE - 0.25) * T_REF) \
            or gaps[0] > (DIVIDE + 1) * T_REF or gaps[-1] > (DIVIDE + 1) * T_REF:
        raise MeasureError("CLK_CTRL misses an edge: gaps of %s reference periods"
                           % np.array2string(gaps / T_REF, precision=2))
    falls = np.asarray(ref_falls)
    falls = falls[falls > ton]
    moves = measure.crossings(t, bb, level, 0)
    moves = moves[moves > falls[0]] if falls.size else moves[:0]
    if moves.size == 0:
        return [], None
    delays = moves - falls[np.searchsorted(falls, moves) - 1]
    delay = float(np.median(delays))
    if np.any(np.abs(delays - delay) > RETIME_SPREAD):
        raise MeasureError("BB moves off the reference's falling edges: %s ps after them"
                           % np.array2string(delays * 1e12, precision=0))
    taken = []
    for clock in clocks:
        ready = falls[falls + delay < clock]
        if ready.size == 0:
            continue
        before = np.nonzero(centres < ready[-1])[0]
        if before.size == 0 or ready[-1] - centres[before[-1]] > T_REF:
            continue
        taken.append((float(clock), int(before[-1]), bool(np.interp(clock, t, bb) > level)))
    return taken, delay


def combine(results):
    """Worst figure over both lock points, and each point's own."""
    rising, falling = results["rising"], results["falling"]
    figures = {
        "phase_err_ps": max(rising["phase_err_ps"], falling["phase_err_ps"]),
        "count_err": max(abs(rising["count_err"]), abs(falling["count_err"])),
        "sign_ok": min(rising["sign_ok"], falling["sign_ok"]),
        "spur_dbc": max(rising["spur_dbc"], falling["spur_dbc"]),
    }
    if "power_mw" in rising:
        figures["power_mw"] = max(rising["power_mw"], falling["power_mw"])
    if "block_ma" in rising and "block_ma" in falling:
        figures["block_ma"] = {key: max(current, falling["block_ma"][key])
                               for key, current in rising["block_ma"].items()}
    if "bb_margin_ns" in rising and "bb_margin_ns" in falling:
        figures["bb_margin_ns"] = min(rising["bb_margin_ns"], falling["bb_margin_ns"])
    names = (("phase_err_ps", "phase_err_%s_ps"), ("phase_mean_ps", "phase_mean_%s_ps"),
             ("start_err_ps", "start_err_%s_ps"), ("width_ps", "width_%s_ps"),
             ("count_err", "count_err_%s"), ("tank_count_err", "tank_count_err_%s"),
             ("sign_ok", "sign_ok_%s"), ("sign_judged", "sign_judged_%s"),
             ("spur_dbc", "spur_%s_dbc"))
    for point, short in (("rising", "rise"), ("falling", "fall")):
        for key, name in names:
            figures[name % short] = results[point][key]
    return figures


def prepare(name, deck, parameters, includes, assemblies):
    """A run folder with its deck, the logic image and the deck's include files."""
    run = spice.Run(name)
    build_logic(run.folder)
    for file, text in includes(parameters).items():
        with open(run.path(file), "w") as handle:
            handle.write(text)
    run.deck(parameter_lines(parameters) + deck, assemblies)
    return run


def prerun(deck, probes, parameters, includes, assemblies=(), timeout=3600, ton=5e-9,
           name="prerun"):
    """Starts the run with the reference held still until ton (call .wait, then free_run)."""
    run = prepare(name, deck, dict(parameters, tshift=0.0,
                                   tstop=ton + (PRERUN_EDGES - 1) * T_REF + 0.6e-9, ton=ton),
                  includes, assemblies)
    return run.start()


def free_run(run, probes, ton):
    """First pulse and free-running crossings of a finished prerun."""
    return free_running(run.raw(), probes, ton)


def lock(deck, probes, parameters, includes, assemblies=(), timeout=3600, ton=5e-9):
    """Pre-run, then both lock points in parallel; returns figures and trajectories.

    includes(parameters) gives the files the deck includes, by name.
    """
    pre = prerun(deck, probes, parameters, includes, assemblies, timeout, ton).wait(timeout)
    first, fits = free_run(pre, probes, ton)
    period = fits["period"]

    runs = {}
    tstop = ton + (STEP_AT + 1 + AFTER_STEP + 0.6) * T_REF
    for point in ("rising", "falling"):
        shift = shift_for(first, fits[point], period, START_PS[point])
        run = prepare(point, deck, dict(parameters, tshift=shift, tstop=tstop, ton=ton,
                                        tstep=STEP_SIGN[point] * STEP_PS * 1e-12),
                      includes, assemblies)
        runs[point] = run.start()
    spice.wait_all(runs.values(), timeout)

    results = {point: analyse(run.raw(), probes, ton, point) for point, run in runs.items()}
    figures = combine(results)
    figures["free_err_mhz"] = (1.0 / period - HARMONIC / T_REF) / 1e6
    figures["prerun_minutes"] = pre.seconds / 60.0
    figures["run_minutes"] = max(run.seconds for run in runs.values()) / 60.0
    with open(os.path.join(spice.environment()["dir"], "trajectory.json"), "w") as handle:
        json.dump({point: result["errors_ps"] for point, result in results.items()}, handle)
    return figures


def reference_lines(ton, tshift, tstop, vcm, swing, rise=41.7e-12, ramp=None,
                    step=STEP_PS * 1e-12, steps=None):
    """PWL legs of a CML reference with a phase step (s) from pulse STEP_AT on.

    Edge 0 only stirs the pulse generators' AC-coupled inputs (the first
    counted pulse comes from edge 1), so the step starts at edge STEP_AT + 1.
    `steps`, [(pulse, seconds)], replaces that step with steps that add up,
    each from its own pulse on.

    Linear edges 0-100 % in `rise` are 25 ps from 20 to 80 %; each leg swings
    +-swing/4 around vcm (swing is the differential peak-to-peak).  With
    `ramp`, both legs rise from 0 V to their idle levels in that time, with
    the supplies of a power-up.
    """
    if steps is None:
        steps = [(STEP_AT, step)]
    points = [(0.0, -1.0)]
    k = 0
    while True:
        start = ton + tshift + k * T_REF + sum(shift for pulse, shift in steps if k > pulse)
        if start > tstop:
            break
        points += [(start, -1.0), (start + rise, 1.0),
                   (start + T_REF / 2, 1.0), (start + T_REF / 2 + rise, -1.0)]
        k += 1
    points.append((tstop + T_REF, -1.0))
    if ramp is not None:
        if not 0.0 < ramp < ton + tshift:
            raise ValueError("the ramp must end before the reference starts")
        points[0] = (ramp, -1.0)
    legs = []
    for name, sign in (("srcp", 1.0), ("srcn", -1.0)):
        values = ["%.6e %.6f" % (t, vcm + sign * level * swing / 4) for t, level in points]
        if ramp is not None:
            values.insert(0, "%.6e %.6f" % (0.0, 0.0))
        legs.append("v%s %s 0 pwl(%s)" % (name, name, " ".join(values)))
    return "\n".join(legs) + "\n"


def parameter_lines(parameters):
    return "".join(".param %s = %s\n" % (key, _format(value))
                   for key, value in parameters.items())


def _format(value):
    return "%.6e" % value if isinstance(value, float) else str(value)


# ---------------------------------------------------------------------------
# tracking logic in d_cosim
# ---------------------------------------------------------------------------
SHIFT = 6            # 1/64 LSB a CLK_CTRL cycle: tracking bandwidth near 1 MHz


def build_logic(folder):
    """Compiles the d_cosim image of track into the run folder."""
    image = os.path.join(folder, "track_cosim.vvp")
    sources = [os.path.join(spice.ROOT, "rtl", name) for name in ("track_cosim.sv", "track.sv")]
    result = subprocess.run(["iverilog", "-g2012", "-o", image] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise spice.SimulationError("iverilog: " + result.stderr.strip())
    return image


def logic_lines(preset, clock, bb, freeze, code, shift=SHIFT):
    """d_cosim instance of track between digital nets of the deck.

    d_cosim's outputs are zero at the operating point, so the wrapper sends
    code XOR preset and the preset's ones are inverted here: the DAC then sits
    at the preset from t = 0.
    """
    if not 0 <= preset <= 63:
        raise ValueError("preset %r outside 0..63" % preset)
    shift_bits = ["one" if shift >> bit & 1 else "zero" for bit in (2, 1, 0)]
    preset_bits = ["one" if preset >> bit & 1 else "zero" for bit in range(5, -1, -1)]
    outputs = [("~" if preset >> bit & 1 else "") + "%s%d" % (code, bit)
               for bit in range(5, -1, -1)]
    return "\n".join([
        ".model track_logic d_cosim simulation=\"ivlng\" delay=150p sim_args=[\"track_cosim.vvp\"]",
        ".model logic_high d_pullup",
        ".model logic_low d_pulldown",
        "alogic_one one logic_high",
        "alogic_zero zero logic_low",
        "atrack [%s one %s %s zero %s %s]" % (clock, bb, freeze, " ".join(shift_bits),
                                               " ".join(preset_bits)),
        "+ [%s rail_d] track_logic" % " ".join(outputs),
        ""])
