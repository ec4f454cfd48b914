# ---------------------------------------------------------------------------
# dac.py  tuning DAC with the oscillator: vtune and frequency per code
# ---------------------------------------------------------------------------
import re
import sys

import numpy as np

from benches import measure, osc, spice

CODES = range(64)
BANK = 16
STEP = 1.56e-12             # 50 points a cycle, the same for every code
SPAN = 3e-9
WINDOW = 2e-9


def bit_sources(dac):
    """DAC inputs on sources of their own, so .control can alter them."""
    lines = []
    for bit in range(6):
        lines.append("vd%d din%d 0 %s" % (bit, bit, "0" if (dac >> bit) & 1 else "{vdd}"))
        lines.append("xd%d din%d d%d vdd 0 logic_out" % (bit, bit, bit))
    return lines


def circuit(dac, en_source, ib_source):
    lines = osc.circuit(BANK, dac, en_source, ib_source)
    return [line for line in lines if not re.match(r"xd\d ", line)] + bit_sources(dac)


def inputs(dac, vdd):
    """alter lines for a code; a stand-in inverts, so a 1 is a low input."""
    return ["alter vd%d dc=%.6g" % (bit, 0.0 if (dac >> bit) & 1 else vdd) for bit in range(6)]


# vtune and DAC current at every code, and the filter's pole
def static(env):
    run = spice.Run("static", env)
    body = circuit(0, "ven en 0 {vdd}", "iib vcc ib 50u") + [
        ".control", "set num_threads=1", "set filetype=binary"]
    for dac in CODES:
        body += inputs(dac, env["vdd"]) + ["op", "write op%d.raw v(vtune) i(vdac)" % dac]
    # code 0, all legs high: a small signal on the DAC's supply reaches vtune like a code
    body += inputs(0, env["vdd"]) + ["alter vdac ac=1", "ac dec 40 1e5 1e9", "write ac.raw v(vtune)", ".endc"]
    run.deck("\n".join(body), assemblies=("vco",), title="dac static")
    run.run(600)
    vtune = np.array([run.raw("op%d.raw" % dac)["v(vtune)"][0] for dac in CODES])
    current = np.array([-run.raw("op%d.raw" % dac)["i(vdac)"][0] for dac in CODES])
    ac = run.raw("ac.raw")
    pole = measure.corner_frequency(np.real(ac["frequency"]), np.abs(ac["v(vtune)"]))
    return vtune, current, pole


# Frequency at every code, each from .ic with the amplitude loop preset
def frequency(env, dac, presets):
    run = spice.Run("code%d" % dac, env)
    ics = " ".join("v(%s)=%.6f" % (net, value) for net, value in presets.items())
    body = circuit(dac, "ven en 0 {vdd}", "iib vcc ib 50u") + [
        ".ic v(tp)={vdd+50m} v(tn)={vdd-50m} " + ics,
        ".option method=trap",
        ".control", "set num_threads=1",
        "tran %g %g 0 %g" % (STEP, SPAN, STEP),
        "set filetype=binary", "write out.raw v(tp) v(tn)", ".endc"]
    run.deck("\n".join(body), assemblies=("vco",), title="dac code %d" % dac)
    run.run(300)
    wave = run.raw()
    t = wave["time"]
    return 1.0 / measure.period(t, wave["v(tp)"] - wave["v(tn)"], 0.0, t[-1] - WINDOW, t[-1])


def monotonic(values, sign):
    steps = sign * np.diff(values)
    return bool(np.all(steps > 0))


def main():
    env = spice.environment()
    vtune, current, pole = static(env)
    _, presets = osc.startup(env)
    frequencies = np.array([frequency(env, dac, presets) for dac in CODES])

    # a higher code lowers vtune and raises the frequency
    lsb = (frequencies[-1] - frequencies[0]) / (len(CODES) - 1)
    if lsb <= 0:
        raise measure.MeasureError("frequency does not rise from code 0 to 63")
    steps = np.diff(frequencies)
    volts = (vtune[-1] - vtune[0]) / (len(CODES) - 1)
    spice.report({
        "dac_lsb_mhz": lsb * 1e-6,
        "dac_monotonic": 1.0 if monotonic(vtune, -1) and monotonic(frequencies, 1) else 0.0,
        "dac_current_ma": np.max(current) * 1e3,
        "dac_dnl_lsb": np.max(np.abs(steps / lsb - 1)),
        "dac_vtune_dnl_lsb": np.max(np.abs(np.diff(vtune) / volts - 1)),
        "dac_vtune_min_v": vtune[-1],
        "dac_vtune_max_v": vtune[0],
        "dac_pole_mhz": pole * 1e-6,
        "dac_f_code0_ghz": frequencies[0] * 1e-9,
        "dac_f_code63_ghz": frequencies[-1] * 1e-9,
    })
    with open(spice.os.path.join(env["dir"], "codes.csv"), "w") as handle:
        handle.write("code,vtune_v,frequency_hz\n")
        for dac in CODES:
            handle.write("%d,%.6f,%.1f\n" % (dac, vtune[dac], frequencies[dac]))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasureError) as failure:
        sys.stderr.write("dac: %s\n" % failure)
        sys.exit(1)
