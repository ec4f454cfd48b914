# ---------------------------------------------------------------------------
# tune.py  tuning range, bank overlap and divider counts
# ---------------------------------------------------------------------------
"""Every bank code at DAC codes 0 and 63, with the tank's real loads.

The oscillator carries the real DAC, the injection switch (gate held low),
the AC-coupled inputs of bbpd, the divider, outgate and outbuf, each biased
by a bench current that stands in for the bias block.

The deck has no operating point of its own that ngspice's homotopies reach,
so each run is a power-up: the operating point is taken with every source at
0 V, and supplies, static pins and the bench currents of the oscillator and
bbpd rise together in TRAMP; outgate's current follows at TGATE and outbuf's
at TBUF.  The oscillator stays disabled, and the divider without its bias
currents (else its CML stages run free and force fine steps for the whole
power-up), until the DAC's output filter has settled; both then start
together, with a small current kick into one side of the tank.  Once the
amplitude loop has settled, the run steps the bank pins through a group of
codes in Gray order, each code held for SETTLE and then measured over WINDOW.  Six runs
(two DAC codes, three groups of bank codes) cover the 64 settings.

Inside each measurement window an XSPICE step clock puts a breakpoint every
CLOCK_EDGE, so no step there is longer than STEP; elsewhere the steps are left
to the truncation error (about 1.2 ps, up to 2.4 ps, while the tank runs).  A window whose two halves give frequencies more
than SETTLED apart fails the bench, and so does a window with a longer step.
The divider's d16 is counted against the tank at every code that the runs
visit, from the code's bank edge to its window's end.
"""
import concurrent.futures
import os
import re
import sys
import time

import numpy as np

from benches import measure, spice

STEP = 0.78e-12          # 100 points a cycle where a frequency is measured: reads about 0.03 % low (trap)
CLOCK_EDGE = 1.4e-12     # step clock's edge spacing in the windows: 1.54 ps gave steps up to 0.82 ps
CLOCK_SLOW = 1e9         # step clock outside the windows
TRAMP = 1e-9             # supplies, static pins and bench currents rise together
TGATE = 20e-9            # outgate biased, then outbuf: at 125 C a power-up stopped where their tails came on together
TBUF = 40e-9
TPOWER = 300e-9          # oscillator enabled: the DAC's output filter (60 ns) settled to 0.05 %
TWAKE = 13e-9            # amplitude loop settled after the enable: at typ the frequency was within 0.5 MHz of its final value by then
SETTLE = 3.0e-9          # after a bank edge of bit 0, 1 or 2; twice that for bit 3, three times for bit 4
WINDOW = 1.5e-9          # frequency window of each code
EDGE = 50e-12            # pin edges
KICK = 1e-3              # 25 ps of 1 mA into tp: about 40 mV on the tank
SETTLED = 1.0e6          # Hz: largest difference between the halves of a window
DAC_CODES = (0, 63)
BITS = 5
# Bank codes in Gray order, so that one bank cell switches at each edge: a
# code reached by switching three or four cells had not settled to 1 MHz in
# 3 ns (its cells' bias resistors recharge them), one reached by one cell had
GRAY = tuple(code ^ (code >> 1) for code in range(2 ** BITS))
GROUPS = (GRAY[0:11], GRAY[11:22], GRAY[22:32])
WORKERS = int(os.environ.get("TUNE_WORKERS", "2"))   # three corners run at once beside the loop bench
TIMEOUT = 3600           # seconds for one run
PROBES = ("v(tp)", "v(tn)", "v(d16)", "v(vtune)")
STOPPED = re.compile(r"Timestep too small; time = ([0-9.eE+-]+).*?trouble with (node \S+|[^\s:]+)")

# Simulator settings, tried in turn while a run stops with 'Timestep too small'.
# The VBIC devices (npn13G2) stop a power-up at the default reltol; at 125 C
# they also stop, at reltol=1e-4, where the output gate's tails come on or a
# latch of bbpd flips by itself, and which deck stops moves with the settings.
# The first is the cheapest: xtrtol keeps trtol at 7, which XSPICE's step clock
# would lower to 1; a tighter chgtol is about 1.3 times slower; the last is the loop
# deck's (trtol 1).  Each is fixed, so a run repeats exactly.
SOLVERS = (
    ("set xtrtol=7", "option method=trap reltol=1e-4"),
    ("set xtrtol=7", "option method=trap reltol=1e-4 chgtol=1e-16"),
    ("option method=trap reltol=1e-4 chgtol=1e-16",),
)

BODY = """
.param tramp = {tramp}
.param tpower = {tpower}
.param tgate = {tgate}
.param tbuf = {tbuf}
.param edge = {edge}

* supplies and static levels, from 0 V at the operating point
vdd     vdd   0     pwl(0 0 {{tramp}} {{vdd}})
vcc     vcc   0     pwl(0 0 {{tramp}} {{vcc}})
vhigh   hi    0     pwl(0 0 {{tramp}} {{vdd}})
vlow    lo    0     0

* oscillator enable from the logic, through 200 ohm, high at tpower
ven     ens   0     pwl(0 0 {{tpower}} 0 {{tpower+edge}} {{vdd}})
ren     ens   en    200

xvco    tp    tn    vtune b4 b3 b2 b1 b0 ibv en vdd 0 vco
xdac    d5    d4    d3    d2    d1    d0    vtune vdd 0 dac_r2r

* tank loads: injection switch held off, bbpd, divider, outgate, outbuf
xsw     tp    tn    pgoff 0     inj_switch
vpg     pgoff 0     pwl(0 0 {{tramp}} 0.8)
xbbpd   tp    tn    ckrep ckrep refc  bb    ibb   vcc   vdd   0     bbpd
vrep    ckrep 0     pwl(0 0 {{tramp}} 0.8)
vrefc   refc  0     0
xlbb    bb    0     cparasitic c=3f
xdiv    tp    tn    d16   hi    ib1   ib2   ibc   vcc   vdd   0     divider
xgate   hi    d16   lo    tp    tn    gp    gn    ibg   vcc   vdd   0     outgate
xbuf    tp    tn    gp    gn    outp  outn  hi    ibo   vcc   0     outbuf
xld     outp  outn  cparasitic c=60f
xlp     outp  0     cparasitic c=5f
xln     outn  0     cparasitic c=5f

* bench bias currents standing in for the bias block: outgate, then outbuf
* once the supplies have settled, the divider with the oscillator
iv      vdd   ibv   pwl(0 0 {{tramp}} 50u)
ib      vcc   ibb   pwl(0 0 {{tramp}} 50u)
i1      vcc   ib1   pwl(0 0 {{tpower}} 0 {{tpower+0.5n}} 50u)
i2      vcc   ib2   pwl(0 0 {{tpower}} 0 {{tpower+0.5n}} 50u)
ic      vcc   ibc   pwl(0 0 {{tpower}} 0 {{tpower+0.5n}} 50u)
ig      vcc   ibg   pwl(0 0 {{tgate}} 0 {{tgate+0.5n}} 50u)
io      vcc   ibo   pwl(0 0 {{tbuf}} 0 {{tbuf+0.5n}} 50u)

* start: a small charge into one side of the tank once the tail is on
ikick   0     tp    pulse(0 {kick} {{tpower+0.2n}} 5p 5p 25p 1)
"""


def schedule(banks):
    """Bank edge and measurement window (start, end) of each code of a run."""
    slots = []
    end = TPOWER + TWAKE + WINDOW
    slots.append((TPOWER, TPOWER + TWAKE, end))
    for before, bank in zip(banks[:-1], banks[1:]):
        # the larger cells of bits 3 and 4 take longer to recharge
        settle = SETTLE * max(1, (before ^ bank).bit_length() - 2)
        edge = end
        end = edge + settle + WINDOW
        slots.append((edge, edge + settle, end))
    return slots


def pwl(points):
    return "pwl(" + " ".join("%.9g %s" % (t, v) for t, v in points) + ")"


def code_lines(banks, dac, slots):
    """Bank pins step through the group at the slots' edges; DAC pins static.

    Each pin is a logic output behind 200 ohm.
    """
    lines = []
    for bit in range(BITS):
        levels = [(bank >> bit) & 1 for bank in banks]
        points = [(0, "0"), (TRAMP, "{%d*vdd}" % levels[0])]
        for k in range(1, len(banks)):
            if levels[k] != levels[k - 1]:
                edge = slots[k][0]
                points += [(edge, "{%d*vdd}" % levels[k - 1]), (edge + EDGE, "{%d*vdd}" % levels[k])]
        lines.append("vb%d bs%d 0 %s" % (bit, bit, pwl(points)))
        lines.append("rb%d bs%d b%d 200" % (bit, bit, bit))
    for bit in range(6):
        lines.append("rd%d %s d%d 200" % (bit, "hi" if (dac >> bit) & 1 else "lo", bit))
    return lines


def clock_lines(slots):
    """Step clock: CLOCK_SLOW outside the windows, an edge every CLOCK_EDGE inside.

    The clock reaches the analog side through a bridge, whose every edge is a
    breakpoint (the d_osc alone moved no time point); ngspice restarts after
    a breakpoint at a tenth of the gap to the next and at most doubles each
    step: with 1.54 ps edges the longest step was 0.82 ps (0.53 of the gap)
    and a window took about 4900 points, four times its natural count.
    """
    points = [(0, "0")]
    for _, start, end in slots:
        points += [(start - 1e-12, "0"), (start, "1"), (end, "1"), (end + 1e-12, "0")]
    return ["vstep stepc 0 %s" % pwl(points),
            "astep stepc stepd step_clock",
            ".model step_clock d_osc cntl_array=[0 1] freq_array=[%.6g %.6g] duty_cycle=0.5"
            % (CLOCK_SLOW, 0.5 / CLOCK_EDGE),
            "+ init_phase=0 rise_delay=1e-15 fall_delay=1e-15",
            "astepa [stepd] [stepa] step_bridge",
            ".model step_bridge dac_bridge out_low=0 out_high=1 t_rise=%.6g t_fall=%.6g"
            % (CLOCK_EDGE, CLOCK_EDGE),
            "rstepa stepa 0 1k"]


def deck(banks, dac, solver=0):
    slots = schedule(banks)
    stop = slots[-1][2] + 0.1e-9
    probes = " ".join(PROBES)
    return "\n".join(
        [BODY.format(tramp=TRAMP, tpower=TPOWER, tgate=TGATE, tbuf=TBUF, edge=EDGE, kick=KICK)]
        + code_lines(banks, dac, slots) + clock_lines(slots)
        + [".control", "set num_threads=1"] + list(SOLVERS[solver])
        + ["save " + probes,
           "tran %g %g 0 1n" % (STEP, stop),
           "set filetype=binary", "write out.raw " + probes, ".endc"])


def frequency(wave, start, end):
    """Frequency over [start, end] and over its two halves (tank difference)."""
    t = wave["time"]
    diff = wave["v(tp)"] - wave["v(tn)"]
    middle = 0.5 * (start + end)
    whole, first, second = (1.0 / measure.period(t, diff, 0.0, a, b)
                            for a, b in ((start, end), (start, middle), (middle, end)))
    return whole, first, second


def longest_step(wave, start, end):
    t = wave["time"]
    inside = t[(t >= start) & (t <= end)]
    if inside.size < 2:
        raise measure.MeasureError("no time points in %.4g..%.4g s" % (start, end))
    return float(np.max(np.diff(inside)))


def divider_errors(wave, vdd, start, end):
    """d16 periods in [start, end] that are not exactly 16 tank periods.

    Fewer than three d16 edges (two whole periods) count as missing periods.
    """
    t = wave["time"]
    edges = measure.crossings(t, wave["v(tp)"] - wave["v(tn)"], 0.0, 1)
    d16 = measure.crossings(t, wave["v(d16)"], vdd / 2, 1)
    d16 = d16[(d16 >= start) & (d16 <= end)]
    if d16.size < 3:
        return 3 - d16.size
    counts = measure.interval_counts(edges, d16)
    return int(np.sum(counts != 16))


def overlap(table):
    """Smallest overlap of adjacent codes' DAC spans (code up: more capacitance)."""
    gaps = [table[bank + 1, 63] - table[bank, 0] for bank in range(2 ** BITS - 1)]
    return min(gaps)


def simulate(env, banks, dac):
    """One run: frequency, halves and divider errors of each code in banks."""
    stops = []
    for solver in range(len(SOLVERS)):
        name = "d%d_g%d_s%d" % (dac, GROUPS.index(tuple(banks)), solver)
        run = spice.Run(name, env)
        run.deck(deck(banks, dac, solver), ("vco", "tspc_div8", "divider"),
                 title="tune %s" % name)
        try:
            run.run(TIMEOUT)
            break
        except spice.SimulationError as failure:
            if "Timestep too small" not in str(failure):
                raise
            stop = STOPPED.search(str(failure))
            stops.append("%.4g ns at %s" % (float(stop.group(1)) * 1e9, stop.group(2)) if stop
                         else "time and device not printed")
            sys.stderr.write("tune: %s stopped ('Timestep too small'), next settings\n" % name)
    else:
        raise spice.SimulationError("DAC %d, banks %d..: 'Timestep too small' in every solver "
                                    "setting: %s" % (dac, banks[0], "; ".join(stops)))
    wave = run.raw()
    found = []
    for bank, (edge, start, end) in zip(banks, schedule(banks)):
        if wave["time"][-1] < end:
            raise spice.SimulationError("%s: the run ends before the window of bank %d" % (name, bank))
        step = longest_step(wave, start, end)
        if step > STEP:
            raise spice.SimulationError("%s: a %.3g ps step in the window of bank %d"
                                        % (name, step * 1e12, bank))
        whole, first, second = frequency(wave, start, end)
        if abs(first - second) > SETTLED:
            raise spice.SimulationError(
                "%s: bank %d not settled, window halves %.4f and %.4f GHz"
                % (name, bank, first / 1e9, second / 1e9))
        found.append((bank, dac, whole, divider_errors(wave, env["vdd"], edge, end)))
    return found


def main():
    began = time.time()
    env = spice.environment()
    jobs = [(banks, dac) for dac in DAC_CODES for banks in GROUPS]
    table, errors = {}, {}
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        futures = [pool.submit(simulate, env, banks, dac) for banks, dac in jobs]
        try:
            for future in futures:
                for bank, dac, value, wrong in future.result():
                    table[bank, dac] = value
                    errors[bank, dac] = wrong
        except BaseException:
            pool.shutdown(wait=False, cancel_futures=True)
            raise
    missing = [(bank, dac) for bank in range(2 ** BITS) for dac in DAC_CODES
               if (bank, dac) not in table]
    if missing:
        raise spice.SimulationError("no frequency for %s" % missing)

    lowest = min(table, key=table.get)
    highest = max(table, key=table.get)
    with open(os.path.join(env["dir"], "tuning.csv"), "w") as handle:
        handle.write("bank,dac,frequency_hz\n")
        for (bank, dac), value in sorted(table.items()):
            handle.write("%d,%d,%.6e\n" % (bank, dac, value))
    spice.report({
        "fmin_ghz": table[lowest] / 1e9,
        "fmax_ghz": table[highest] / 1e9,
        "overlap_mhz": overlap(table) / 1e6,
        "div_errors": sum(errors.values()),
        "fmin_bank": lowest[0], "fmax_bank": highest[0],
        "tune_minutes": (time.time() - began) / 60,
    })


if __name__ == "__main__":
    try:
        main()
    except Exception as failure:
        sys.stderr.write("tune: %s\n" % failure)
        sys.exit(1)
