# ---------------------------------------------------------------------------
# model_bench.py  blocks measured at one corner, then the phase-domain model
# ---------------------------------------------------------------------------
"""The `model` bench: measure the blocks through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST at the current corner, then run model/phase.py.

measure(env) takes, at the loop's preset codes (benches/presets.json; the
typical codes where the corner has none):
  - the injection phase-response curve g(x) from one pulse train
    (benches.inject.add_train);
  - the free-running phase noise a/f^3 + b/f^2: benches.osc_pn at the preset
    code with KICKS kicks (the curve is smooth), which also gives the DAC
    gain (8 codes) and the oscillator's start-up time from its enable;
  - the bank step (one code up or down, the same settling as the noise runs);
  - the DAC filter's pole (AC from the DAC's supply to vtune);
  - the pulse generator's wake (benches.pulsegen, bias and enable returning).
At most MODEL_WORKERS ngspice runs go at once (3 by default; 1 runs
everything in turn), the train's runs first whenever a worker is free.  The
curve is written to gtheta.json and points.txt in the run's folder.

figures(params) runs the model: integrated jitter and its parts, relock from
standby and its parts, the step response, the frequency after a lost
reference.  `python3 -m benches.model_bench RUN/model_params.json` prints the
model's figures again from a run's recorded blocks, with no simulation.
Every figure of this bench is a model estimate from the schematic's blocks;
the jitter is one because ngspice's devices are silent in transient.
"""
import dataclasses
import json
import os
import sys
import threading
import time

import numpy as np

from benches import inject, measure as waves, osc_pn, pulsegen, spice
from benches.measure import MeasureError
from benches.spice import SimulationError
from model import isf, phase

F_REF = 800e6
KICKS = 20
WORKERS = int(os.environ.get("MODEL_WORKERS", "3"))
STEP_CYCLES = 10
STEP_PS = 10.0


def dac_pole_job(jobs, env, bank, dac):
    """Pole of the DAC's filter with the varactor gates on it: a small signal on the DAC's
    supply reaches vtune as a code does."""
    def start(results):
        run = spice.Run("dac_pole", env)
        body = osc_pn.circuit(bank, dac) + [
            ".control", "set num_threads=1", "alter vdac ac=1", "ac dec 40 1e5 1e9",
            "set filetype=binary", "write out.raw v(vtune)", ".endc"]
        run.deck("\n".join(body), assemblies=("vco",), title="model dac pole")
        return run.start()

    def finish(run, results):
        wave = run.raw()
        return waves.corner_frequency(np.real(wave["frequency"]), np.abs(wave["v(vtune)"]))

    jobs.add("dac_pole", start, finish)


def bank_step_job(jobs, env, bank, dac):
    """Fraction of f one bank code moves, from a run one code away."""
    other = bank + 1 if bank < 31 else bank - 1
    tag = "b%d_d%d" % (bank, dac)

    def start(results):
        return osc_pn.transient(env, "bank_b%d_d%d" % (other, dac), other, dac,
                                results["startup"]["presets"], osc_pn.SETTLE,
                                saved=("v(tp)", "v(tn)")).start()

    def finish(run, results):
        period, _ = osc_pn.line(osc_pn.rising(run.raw()), osc_pn.SETTLE - osc_pn.WINDOW,
                                osc_pn.SETTLE)
        ratio = results["ref_" + tag]["period"] / period
        step = (1 - ratio) / (other - bank)
        if not step > 0:
            raise MeasureError("bank code %d does not lie below code %d" % (max(bank, other),
                                                                            min(bank, other)))
        return step

    jobs.add("bank_step", start, finish, after=["startup", "ref_" + tag])


def pulse_generator_wake(env):
    """Enable (bias 0.25 ns before it) to the first full gate pulse, s; and the run's figures."""
    figures = {}
    ops = pulsegen.operation(env, figures)
    pulsegen.gating(env, figures, ops)
    return (figures["pg_wake_ns"] * 1e-9 + (pulsegen.T_ON - pulsegen.T_IB_ON)), figures


class Blocking:
    """A measurement that runs its ngspice runs one at a time, in a thread, polled as a job's run."""

    def __init__(self, work):
        self.process = self
        self.started = time.time()
        self.seconds = None
        self.value = None
        self.failure = None
        self.thread = threading.Thread(target=self._run, args=(work,))
        self.thread.start()

    def _run(self, work):
        try:
            self.value = work()
        except Exception as failure:          # re-raised by wait()
            self.failure = failure

    def poll(self):
        return None if self.thread.is_alive() else 0

    def wait(self, timeout):
        self.thread.join(timeout)
        if self.thread.is_alive():
            raise SimulationError("a blocking measurement outlasted its time-out")
        self.seconds = time.time() - self.started
        if self.failure is not None:
            raise self.failure
        return self


def measure(env):
    """Blocks at the current corner: (phase.Parameters, measured figures)."""
    if WORKERS < 1:
        raise SimulationError("MODEL_WORKERS must be 1 or more")
    bank, dac, from_typ = inject.presets(env["corner"])
    started = time.time()
    jobs = osc_pn.Jobs(workers=WORKERS)
    # the train's chain is the longest: its runs come first whenever a worker is free
    inject.add_train(jobs, env, bank, dac)
    jobs.add("pg_wake", lambda results: Blocking(lambda: pulse_generator_wake(env)),
             lambda run, results: run.value)
    osc_pn.add_startup(jobs, env)
    code = osc_pn.add_code(jobs, env, bank, dac, KICKS)
    bank_step_job(jobs, env, bank, dac)
    dac_pole_job(jobs, env, bank, dac)
    results = jobs.run()
    curve = results["inject"]
    noise = results[code]
    pg_wake, pg_figures = results["pg_wake"]
    curve["figures"].update(preset_bank=bank, preset_dac=dac, preset_from_typ=int(from_typ))
    with open(os.path.join(env["dir"], "gtheta.json"), "w") as handle:
        json.dump(inject.curve_record(curve, env, "model"), handle, indent=1)
    inject.write_points(curve, os.path.join(env["dir"], "points.txt"))
    a, b = osc_pn.totals(noise["groups"])
    params = phase.Parameters(
        f_ref=F_REF, period=float(curve["period"]),
        g_x=tuple(map(float, curve["x"])), g_shift=tuple(map(float, curve["g"])),
        dac_gain=float(noise["dac_gain"]), dac_pole=float(results["dac_pole"]),
        bank_step=float(results["bank_step"]), pn_a=float(a), pn_b=float(b),
        osc_start=float(results["startup"]["startup_ns"]) * 1e-9,
        pg_wake=float(pg_wake), preset=int(dac))
    figures = {
        "beta_rise": curve["figures"]["beta_rise"], "beta_fall": curve["figures"]["beta_fall"],
        "lock_range_pct": curve["figures"]["lock_range_pct"],
        "f_free_ghz": curve["figures"]["f_free_ghz"],
        "pn_preset_1mhz_dbc": float(isf.level(a, b, osc_pn.OFFSET)),
        "pn_preset_corner_khz": isf.corner(a, b) * 1e-3,
        "dac_gain_mhz": params.dac_gain * 1e-6, "dac_pole_mhz": params.dac_pole * 1e-6,
        "bank_step_pct": params.bank_step * 100,
        "osc_start_ns": params.osc_start * 1e9, "pg_wake_ns": params.pg_wake * 1e9,
        "pg_high_v": pg_figures["pg_high_v"],
        "preset_bank": bank, "preset_dac": dac, "preset_from_typ": int(from_typ),
        "train_minutes": curve["figures"]["train_minutes"],
        "measure_minutes": (time.time() - started) / 60}
    for name, seconds in sorted(jobs.seconds.items()):
        figures["minutes_" + name] = seconds / 60
    return params, figures


def figures(params):
    """The model's figures (jitter_ps, relock_ns and their parts, step response, lost reference)."""
    found = {}
    found.update(phase.jitter(params))
    found.update(phase.relock(params))
    found.update(phase.lost_reference(params))
    # step response from the pulse centre, where tracking holds the loop, tracking frozen
    for point, short in (("rising", "rise"), ("falling", "fall")):
        trajectory = phase.step_trajectory(params, 0.0, STEP_PS, STEP_CYCLES, point)
        for k, value in enumerate(trajectory):
            found["step_%s_%02d_ps" % (short, k)] = value
        found["model_hold_%s_mhz" % short] = phase.hold_drift(params, point) * 1e-6
        found["model_beta_%s" % short] = phase.beta_centre(params, point)
    # the lock range either way of zero free-running error
    high, low = phase.lock_range(params)
    found["model_lock_fast_pct"] = 100 * high / params.f_out
    found["model_lock_slow_pct"] = -100 * low / params.f_out
    return found


def record(params, path):
    with open(path, "w") as handle:
        json.dump(dataclasses.asdict(params), handle, indent=1)


def from_record(path):
    """The model's figures from a run's model_params.json, without simulating."""
    with open(path) as handle:
        params = phase.Parameters.from_dict(json.load(handle))
    return figures(params)


def main(argv=()):
    if argv:
        try:
            found = from_record(argv[0])
        except (OSError, ValueError, TypeError) as failure:
            sys.stderr.write("model: %s\n" % failure)
            return 1
        spice.report(found)
        return 0
    started = time.time()
    try:
        env = spice.environment()
        params, measured = measure(env)
        record(params, os.path.join(env["dir"], "model_params.json"))
        found = figures(params)
    except (SimulationError, MeasureError, isf.NoiseError, phase.ModelError) as failure:
        sys.stderr.write("model: %s\n" % failure)
        return 1
    measured.update(found)
    measured["wall_minutes"] = (time.time() - started) / 60
    spice.report(measured)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
