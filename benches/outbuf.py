# ---------------------------------------------------------------------------
# outbuf.py  bench of the output buffer: swing, current, tank load
# ---------------------------------------------------------------------------
import os
import sys

import numpy as np

from benches import measure, spice
from benches.measure import MeasureError

BANDS = (("lo", 12.5e9), ("hi", 13.1e9))
AMP = 0.40                      # tank swing a side, the low end
STEP = 0.39e-12
RAMP = 0.5e-9
STOP = 13.0e-9                  # the tail starts about 6 ns after the bias
CYCLES = 13                     # measured over the last whole cycles
# bias current by the resistor corner: the bias block's outputs are vbg over an rppd resistor
BIAS = {"typ": 50e-6, "wcs": 50e-6 * 260 / 286, "bcs": 50e-6 * 260 / 234}
HERE = os.path.dirname(os.path.abspath(__file__))
STDCELL = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref",
                       "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")


def fill(fields):
    with open(os.path.join(HERE, "outbuf.sp")) as handle:
        text = handle.read()
    for key, value in fields.items():
        text = text.replace("@%s@" % key, value)
    if "@" in text:
        raise spice.SimulationError("unfilled field in outbuf.sp")
    return text


def fundamental(t, x, frequency, t0, t1):
    """Complex amplitude of x at frequency over [t0, t1]."""
    grid = np.linspace(t0, t1, 4096, endpoint=False)
    samples = np.interp(grid, t, x)
    return 2 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid))


def admittance(t, wave, volts, amps, frequency, t0, t1):
    """Parallel capacitance (F) and resistance (ohm) seen into a pin."""
    y = fundamental(t, wave[amps], frequency, t0, t1) / fundamental(t, wave[volts], frequency, t0, t1)
    if y.real <= 0 or y.imag <= 0:
        raise MeasureError("%s: no capacitive, lossy load (Y = %s)" % (amps, y))
    return y.imag / (2 * np.pi * frequency), 1 / y.real


def band(env, tag, frequency):
    period = 1 / frequency
    run = spice.Run("band_" + tag, env)
    run.deck(fill({"STDCELL": STDCELL, "AMP": "%g" % AMP, "FOUT": "%.6e" % frequency,
                   "HALF": "%.6e" % (8 * period - 30e-12), "TD16": "%.6e" % (16 * period),
                   "RAMP": "%g" % RAMP, "STOP": "%g" % STOP, "STEP": "%g" % STEP,
                   "IBIAS": "%.4g" % BIAS[spice.resistor_corner(env["header"])]}))
    run.run(900)
    wave = run.raw()
    t = wave["time"]
    if t[-1] < 0.999 * STOP:
        raise MeasureError("run stopped at %.4g s" % t[-1])
    t1 = t[-1]
    t0 = t1 - CYCLES * period
    out = wave["v(op)"] - wave["v(on)"]
    window = t >= t0
    if measure.count_edges(t, out, 0.0, t0, t1) < CYCLES - 1:
        raise MeasureError("%s: output not running" % tag)
    share, _ = measure.narrowest_pulse(t, out, period, 0.0, t0, t1)
    figures = {"swing_%s_mvpp" % tag: np.ptp(out[window]) * 1e3,
               "duty_%s_pct" % tag: 100 * share}
    loads = [admittance(t, wave, "v(btp)", "i(vmbp)", frequency, t0, t1),
             admittance(t, wave, "v(btn)", "i(vmbn)", frequency, t0, t1)]
    gate = [admittance(t, wave, "v(btp)", "i(vmgp)", frequency, t0, t1),
            admittance(t, wave, "v(btn)", "i(vmgn)", frequency, t0, t1)]
    figures["cin_%s_ff" % tag] = max(load[0] for load in loads) * 1e15
    figures["rin_%s_kohm" % tag] = min(load[1] for load in loads) * 1e-3
    figures["cin_gate_%s_ff" % tag] = max(load[0] for load in gate) * 1e15
    figures["rin_gate_%s_kohm" % tag] = min(load[1] for load in gate) * 1e-3
    figures["iout_%s_ma" % tag] = -np.mean(wave["i(vvcc)"][window]) * 1e3
    return figures


def main():
    env = spice.environment()
    figures = {}
    for tag, frequency in BANDS:
        figures.update(band(env, tag, frequency))
    figures["swing_mvpp"] = min(figures["swing_lo_mvpp"], figures["swing_hi_mvpp"])
    figures["iout_ma"] = max(figures["iout_lo_ma"], figures["iout_hi_ma"])
    for key, value in figures.items():
        if not np.isfinite(value):
            raise MeasureError("%s is not finite" % key)
    spice.report(figures)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, MeasureError) as failure:
        sys.stderr.write("outbuf: %s\n" % failure)
        sys.exit(1)
