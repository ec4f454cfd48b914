# ---------------------------------------------------------------------------
# tune.py  tuning range, bank overlap and divider counts
# ---------------------------------------------------------------------------
"""Every bank code at DAC codes 0 and 63, from .ic, with the tank's real loads.

The oscillator carries the injection switch (gate held low), the AC-coupled
inputs of bbpd, the divider, outgate and outbuf, each biased by a bench
current that stands in for the bias block.  The divider is counted at the
two extreme frequencies.
"""
import concurrent.futures
import os
import sys

import numpy as np

from benches import measure, spice

STEP = 0.78e-12          # 100 points a cycle: reads about 0.03 % low (trap)
SPAN = 3.0e-9
WINDOW = 1.5e-9
COUNT_SPAN = 7.0e-9
COUNT_FROM = 2.0e-9
WORKERS = 6
BITS = 5
PRESET = ("xvco.xcore.ag", "xvco.xcore.pk", "xvco.xcore.pkl")
PRESET_SPAN = 20e-9

BODY = """
vdd     vdd   0     {vdd}
vcc     vcc   0     {vcc}
vhigh   hi    0     {vdd}
vlow    lo    0     0
xvco    tp    tn    vtune b4 b3 b2 b1 b0 ibv hi vdd 0 vco
xdac    d5    d4    d3    d2    d1    d0    vtune vdd 0 dac_r2r
xsw     tp    tn    pgoff 0     inj_switch
vpg     pgoff 0     0.8
xbbpd   tp    tn    ckrep ckrep refc  bb    ibb   vcc   vdd   0     bbpd
vrep    ckrep 0     0.8
vrefc   refc  0     0
xlbb    bb    0     cparasitic c=3f
xdiv    tp    tn    d16   hi    ib1   ib2   ibc   vcc   vdd   0     divider
xgate   hi    d16   lo    tp    tn    gp    gn    ibg   vcc   vdd   0     outgate
xbuf    tp    tn    gp    gn    outp  outn  hi    ibo   vcc   0     outbuf
xld     outp  outn  cparasitic c=60f
xlp     outp  0     cparasitic c=5f
xln     outn  0     cparasitic c=5f
iv      vdd   ibv   50u
ib      vcc   ibb   50u
i1      vcc   ib1   50u
i2      vcc   ib2   50u
ic      vcc   ibc   50u
ig      vcc   ibg   50u
io      vcc   ibo   50u
"""


def code_lines(bank, dac):
    """Static code pins from the logic, through 200 ohm."""
    lines = []
    for bit in range(BITS):
        lines.append("rb%d %s b%d 200" % (bit, "hi" if (bank >> bit) & 1 else "lo", bit))
    for bit in range(6):
        lines.append("rd%d %s d%d 200" % (bit, "hi" if (dac >> bit) & 1 else "lo", bit))
    return "\n".join(lines)


def deck(bank, dac, span, presets, probes):
    ics = " ".join("v(%s)=%.6f" % (net, value) for net, value in presets.items())
    return "\n".join([
        BODY, code_lines(bank, dac),
        ".ic v(tp)={vdd+50m} v(tn)={vdd-50m} " + ics,
        ".control", "set num_threads=1", "option method=trap gmin=1e-10",
        "tran %g %g 0 %g" % (STEP, span, STEP),
        "set filetype=binary", "write out.raw " + " ".join(probes), ".endc"])


def simulate(env, name, bank, dac, span, presets, probes):
    run = spice.Run(name, env)
    run.deck(deck(bank, dac, span, presets, probes), ("vco", "tspc_div8", "divider"),
             title="tune %s" % name)
    run.run(1800)
    return run.raw()


def frequency(wave, window=WINDOW):
    t = wave["time"]
    diff = wave["v(tp)"] - wave["v(tn)"]
    return 1.0 / measure.period(t, diff, 0.0, t[-1] - window, t[-1])


def divider_errors(wave, vdd):
    """d16 periods that are not exactly 16 tank periods."""
    t = wave["time"]
    edges = measure.crossings(t, wave["v(tp)"] - wave["v(tn)"], 0.0, 1)
    d16 = measure.crossings(t, wave["v(d16)"], vdd / 2, 1)
    d16 = d16[d16 > COUNT_FROM]
    if d16.size < 3:
        return max(1, 3 - d16.size)
    counts = np.diff(np.searchsorted(edges, d16))
    return int(np.sum(counts != 16))


def overlap(table):
    """Smallest overlap of adjacent codes' DAC spans (code up: more capacitance)."""
    gaps = [table[bank + 1, 63] - table[bank, 0] for bank in range(2 ** BITS - 1)]
    return min(gaps)


def main():
    env = spice.environment()
    probes = ["v(tp)", "v(tn)"] + ["v(%s)" % net for net in PRESET]
    # amplitude loop settled once at mid code
    start = simulate(env, "preset", 16, 32, PRESET_SPAN, {}, probes)
    presets = {net: float(start["v(%s)" % net][-1]) for net in PRESET}

    jobs = [(bank, dac) for bank in range(2 ** BITS) for dac in (0, 63)]
    table = {}
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        futures = {pool.submit(simulate, env, "b%d_d%d" % job, job[0], job[1], SPAN, presets,
                               probes): job for job in jobs}
        for future in concurrent.futures.as_completed(futures):
            table[futures[future]] = frequency(future.result())

    lowest = min(table, key=table.get)
    highest = max(table, key=table.get)
    errors = 0
    for name, (bank, dac) in (("count_low", lowest), ("count_high", highest)):
        wave = simulate(env, name, bank, dac, COUNT_SPAN, presets, probes + ["v(d16)"])
        errors += divider_errors(wave, env["vdd"])

    with open(os.path.join(env["dir"], "tuning.csv"), "w") as handle:
        handle.write("bank,dac,frequency_hz\n")
        for (bank, dac), value in sorted(table.items()):
            handle.write("%d,%d,%.6e\n" % (bank, dac, value))
    spice.report({
        "fmin_ghz": table[lowest] / 1e9,
        "fmax_ghz": table[highest] / 1e9,
        "overlap_mhz": overlap(table) / 1e6,
        "div_errors": errors,
        "fmin_bank": lowest[0], "fmax_bank": highest[0],
    })


if __name__ == "__main__":
    try:
        main()
    except Exception as failure:
        sys.stderr.write("tune: %s\n" % failure)
        sys.exit(1)
