# ---------------------------------------------------------------------------
# null.py  detector null and spur at held codes
# ---------------------------------------------------------------------------
import sys

import numpy as np

from benches import lockrun, loop, measure, spice
from benches.measure import MeasureError

# held DAC codes at the presets' bank, each settling within CODE_GAP_PS of
# its lock point's null, where tracking would hold the loop
CODES = {"typ": {"rising": 28, "falling": 29}}
CODE_GAP_PS = 1.0

# The first pulses throw the crossing about 9 ps earlier, so the error
# settles from the early side.
START_PS = {"rising": 8.0, "falling": 6.0}
SETTLE = 16          # pulses from the first to the step
WINDOW = 8           # pulses before the step: error and spur
AFTER = 6            # pulses from the step on
STEPS_PS = ((SETTLE, -4.0),)   # reference 4 ps earlier, crossing late
SKIP = 2             # first pulses, taken while the pulse levels still move


def pulse_decisions(t, bb, ref, centres, level):
    """BB after the retiming edge of each pulse: 1 for fast, 0 for slow.

    The flop retimes a pulse's decision on the reference's first falling edge
    after it, and BB is read half a reference period later.  Pulses whose
    read point lies past the trace have no decision.
    """
    falls = measure.crossings(t, ref, 0.0, -1)
    taken = []
    for centre in centres:
        after = falls[falls > centre]
        if after.size == 0 or after[0] + lockrun.T_REF / 2 > t[-1]:
            break
        if after[0] - centre > lockrun.T_REF:
            raise MeasureError("no reference fall within a period after the pulse at %.4g s"
                               % centre)
        taken.append(int(np.interp(after[0] + lockrun.T_REF / 2, t, bb) > level))
    return np.array(taken, dtype=int)


def turnover(errors, decisions):
    """Error where the decisions turn from fast (below) to slow (above).

    Returns the threshold that the fewest decisions contradict (the mean of
    the best ones when several tie), the errors either side of it and the
    number contradicting it.
    """
    errors = np.asarray(errors, dtype=float)
    decisions = np.asarray(decisions)
    if errors.shape != decisions.shape or errors.ndim != 1:
        raise MeasureError("errors and decisions differ in length")
    if not np.all(np.isfinite(errors)) or not np.all(np.isin(decisions, (0, 1))):
        raise MeasureError("an error is not finite or a decision is not 0 or 1")
    if not (decisions == 1).any() or not (decisions == 0).any():
        raise MeasureError("the decisions never turn over over %.3g..%.3g ps"
                           % (errors.min(), errors.max()) if errors.size else
                           "no decisions")
    levels = np.unique(errors)
    cuts = np.concatenate([[levels[0] - 1.0], 0.5 * (levels[1:] + levels[:-1]),
                           [levels[-1] + 1.0]])
    wrong = np.array([np.sum((decisions == 1) & (errors > cut))
                      + np.sum((decisions == 0) & (errors < cut)) for cut in cuts])
    best = cuts[wrong == wrong.min()]
    threshold = float(np.mean(best))
    below = errors[errors < threshold]
    above = errors[errors > threshold]
    return (threshold, float(below.max()) if below.size else float("nan"),
            float(above.min()) if above.size else float("nan"), int(wrong.min()))


def analyse(wave, probes, ton, point):
    """Null, settled error and spur of one run."""
    t = lockrun.vector(wave, "time")
    centres, _ = lockrun.pulses_after(wave, probes, ton)
    if centres.size < SETTLE + AFTER:
        raise MeasureError("%d injection pulses, %d needed" % (centres.size, SETTLE + AFTER))
    errors = lockrun.phase_errors(wave, probes, ton, point)
    ref = lockrun.difference(wave, probes.ref_p, probes.ref_n)
    bb = lockrun.vector(wave, probes.bb)
    taken = pulse_decisions(t, bb, ref, centres, probes.logic_level)
    chosen = np.arange(SKIP, taken.size)
    null, below, above, wrong = turnover(errors[chosen], taken[chosen])

    ref_edges = measure.crossings(t, ref, probes.ref_level, 1)
    ref_edges = ref_edges[ref_edges > ton - 0.1e-9]
    first, last = SETTLE - WINDOW, SETTLE
    t0, t1 = ref_edges[first], ref_edges[last]
    settled = errors[first:last]
    d16 = lockrun.vector(wave, probes.d16)
    count = measure.count_edges(t, d16, probes.logic_level, t0, t1) - (last - first)
    if count != 0:
        raise MeasureError("%s run not locked: %d divided edges over %d reference edges"
                           % (point, count + last - first, last - first))
    out = lockrun.difference(wave, probes.out_p, probes.out_n)
    return {
        "null_ps": null,
        "null_below_ps": below,
        "null_above_ps": above,
        "null_wrong": wrong,
        "settled_ps": float(np.mean(settled)),
        "settled_dev_ps": float(np.max(np.abs(settled - settled.mean()))),
        "spur_dbc": measure.spur_dbc(t, out, t0, lockrun.T_REF, WINDOW, lockrun.HARMONIC),
        "decisions": taken.tolist(),
        "errors_ps": errors[:taken.size].tolist(),
    }


def includes_for(dac, env):
    logic = lockrun.logic_lines(dac, "clk_ctrl_d", "bb_d", "freeze_d", "c")

    def includes(values):
        reference = lockrun.reference_lines(values["ton"], values["tshift"], values["tstop"],
                                            env["vcc"] - 0.4, 0.5, ramp=loop.RAMP,
                                            steps=[(pulse, ps * 1e-12) for pulse, ps in STEPS_PS])
        return {"logic.inc": logic, "ref.inc": reference}
    return includes


def main():
    env = spice.environment()
    if env["corner"] not in CODES:
        raise spice.SimulationError("no held codes for corner %s" % env["corner"])
    bank = loop.presets(env["corner"])["bank"]
    codes = CODES[env["corner"]]
    deck = loop.deck()
    probes = loop.probes(env)
    assemblies = loop.ASSEMBLIES
    ton = loop.TON

    # one prerun a code, then both lock points at once
    preruns = {}
    for dac in sorted(set(codes.values())):
        parameters, _ = loop.setting(env, bank, dac)
        preruns[dac] = lockrun.prerun(deck, probes, parameters, includes_for(dac, env),
                                      assemblies, ton=ton, name="prerun_dac%d" % dac)
    spice.wait_all(preruns.values(), 3600)

    runs = {}
    tstop = ton + (SETTLE + 1 + AFTER + 0.6) * lockrun.T_REF
    for point, dac in codes.items():
        first, fits = lockrun.free_run(preruns[dac], probes, ton)
        shift = lockrun.shift_for(first, fits[point], fits["period"], START_PS[point])
        parameters, _ = loop.setting(env, bank, dac)
        runs[point] = lockrun.prepare(point, deck, dict(parameters, tshift=shift, tstop=tstop,
                                                        ton=ton),
                                      includes_for(dac, env), assemblies).start()
    spice.wait_all(runs.values(), 5400)

    figures = {}
    found = {point: analyse(run.raw(), probes, ton, point) for point, run in runs.items()}
    for point, short in (("rising", "rise"), ("falling", "fall")):
        result = found[point]
        for key in ("null", "null_below", "null_above", "settled", "settled_dev"):
            figures["%s_%s_ps" % (key, short)] = result[key + "_ps"]
        figures["null_wrong_%s" % short] = result["null_wrong"]
        figures["spur_%s_dbc" % short] = result["spur_dbc"]
        figures["dac_%s" % short] = codes[point]
        print("%s decisions (error ps: 1 fast, 0 slow): %s" % (point, " ".join(
            "%.2f:%d" % pair for pair in zip(result["errors_ps"], result["decisions"]))))
    for point in codes:
        gap = found[point]["settled_ps"] - found[point]["null_ps"]
        if abs(gap) > CODE_GAP_PS:
            raise MeasureError("DAC %d settles %.2f ps from the %s null (%.2f ps): not the code "
                               "where the decisions turn over" % (codes[point], gap, point,
                                                                  found[point]["null_ps"]))
    figures["spur_dbc"] = max(found["rising"]["spur_dbc"], found["falling"]["spur_dbc"])
    figures["prerun_minutes"] = max(run.seconds for run in preruns.values()) / 60.0
    figures["run_minutes"] = max(run.seconds for run in runs.values()) / 60.0
    spice.report(figures)


if __name__ == "__main__":
    try:
        main()
    except Exception as failure:
        sys.stderr.write("null: %s\n" % failure)
        sys.exit(1)
