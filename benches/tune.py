# ---------------------------------------------------------------------------
# tune.py  tuning range, bank overlap, DAC gain and divider counts
# ---------------------------------------------------------------------------
"""The tuning curves on the whole transistor top, reference held still.

Each run is the loop deck's own power-up (benches/loop.sp): the analog top
with the bandgap and bias block, every node and source from 0 V (uic),
supplies and pins rising in TRAMP, oscillator and dividers enabled at TPOWER.
The reference legs sit at their idle levels, so the pulse generator holds the
switch gate at its low level and the detector, output gate and buffer run
biased as they are between pulses in lock: the tank carries the real input
stages of every block.  The bank and DAC codes are static from the start, so
the bank's cells and the DAC's filter have settled when the oscillator starts.

Four transient runs, in parallel and one thread each, give the frequency at
the end codes (bank 31 at DAC 0, bank 0 at DAC 63) and at bank 16 at both
DAC codes; a run of the whole top took 6 to 22 minutes.  The other settings
come from the bank's own AC capacitance at every code (the bank_ac deck):
1/f^2 is a straight line in the bank's capacitance, with the coil's slope
shared by both DAC codes, fitted through the four runs; its largest residual
is printed.  The divide-by-16 chain
is counted against the tank over the last COUNT of the runs that give the
lowest and highest frequency.
"""
import concurrent.futures
import math
import os
import re
import sys
import time

import numpy as np

from benches import bank_ac, measure, spice

TRAMP = 1e-9             # supplies, reference legs and static pins rise together
TPOWER = 320e-9          # oscillator and dividers enabled, as in the loop deck
TWAKE = 11e-9            # amplitude within 2 % by 9.4 ns after the enable at every corner
WINDOW = 1.5e-9          # frequency window
COUNT = 5e-9             # divider counted over four d16 periods at the end codes
EDGE = 50e-12
SETTLED = 3.0e6          # Hz: halves of a window, one DAC step
POINTS_MEDIAN = 100      # points a cycle inside a window, median: trap reads 0.03 % low at 100
POINTS_LEAST = 50        # and at the longest step
FIT_MAX = 15e6           # Hz: a quarter of a bank step; a larger residual is a garbled fit
DAC_CODES = (0, 63)
END_RUNS = ((31, 0), (0, 63))   # lowest and highest frequency: the divider's range
RUNS = END_RUNS + ((16, 63), (16, 0))
BITS = 5
CENTRE = 16
WORKERS = int(os.environ.get("TUNE_WORKERS", "2"))
TIMEOUT = 3600
MAX_STEP = 0.2e-9        # power-up; the tank's own steps are far shorter
PROBES = ("v(xtop.tp)", "v(xtop.tn)", "v(d16)", "v(xtop.vtune)")
ASSEMBLIES = ("vco", "tspc_div8", "divider", "decalock")
STOPPED = re.compile(r"Timestep too small; time = ([0-9.eE+-]+).*?trouble with (node \S+|[^\s:]+)")

# The loop deck's solver (benches/loop.sp, whose XSPICE devices set trtol=1):
# about 0.3 ps steps while the tank runs.  The default trtol ran the wake at
# 10 to 25 ps steps, and breakpoints every 1.4 ps then held the window at
# 0.24 ps: no faster, and 3.3 MHz above this setting at the same codes.
SOLVER = "option method=trap reltol=1e-4 trtol=1"

BODY = """
.param tramp  = {tramp}
.param tpower = {tpower}
.param edge   = {edge}

* supplies
vdd    vdd   0     pwl(0 0 {{tramp}} {{vdd}})
vcc    vcc   0     pwl(0 0 {{tramp}} {{vcc}})

* reference held at its idle levels, CML through 50 ohm a leg
vsrcp  srcp  0     pwl(0 0 {{tramp}} {{vcc-0.4-0.125}})
vsrcn  srcn  0     pwl(0 0 {{tramp}} {{vcc-0.4+0.125}})
rsrcp  srcp  refp  50
rsrcn  srcn  refn  50

xtop   refp refn outp outn vdd vcc 0
+      en_vco en_inj en_div en_out inj_on stby out_en gate_rst
+      dac5 dac4 dac3 dac2 dac1 dac0 bank4 bank3 bank2 bank1 bank0
+      bb clk_ctrl clk_wd d16 decalock

* serializer load
xloadd outp  outn  cparasitic c=60f
xloadp outp  0     cparasitic c=5f
xloadn outn  0     cparasitic c=5f

* logic pins: powered, injection enabled, output gate open; oscillator and
* dividers from tpower
vlogic hi    0     pwl(0 0 {{tramp}} {{vdd}})
vvco   hv    0     pwl(0 0 {{tpower}} 0 {{tpower+edge}} {{vdd}})
rvco   hv    en_vco 200
rinj   hi    en_inj 200
rdiv   hv    en_div 200
rout   hi    en_out 200
ron    hi    inj_on 200
rgate  hi    out_en 200
vlow   lo    0     0
rstby  lo    stby  200
rrst   lo    gate_rst 200

* logic inputs
xlclk  clk_ctrl 0  cparasitic c=15f
xlwd   clk_wd 0    cparasitic c=15f
xlbb   bb    0     cparasitic c=12f
"""


def code_lines(bank, dac):
    """Bank pins through 200 ohm, DAC pins through the logic's 500 ohm drivers."""
    lines = []
    for bit in range(BITS):
        lines.append("vb%d b%ds 0 pwl(0 0 {tramp} {%d*vdd})" % (bit, bit, (bank >> bit) & 1))
        lines.append("rb%d b%ds bank%d 200" % (bit, bit, bit))
    for bit in range(6):
        lines.append("rq%d %s dac%d 500" % (bit, "hi" if (dac >> bit) & 1 else "lo", bit))
    return lines


def span(bank, dac):
    """End of a run: the end runs count the divider over COUNT."""
    tail = COUNT if (bank, dac) in END_RUNS else WINDOW
    return TPOWER + TWAKE + max(WINDOW, tail)


def deck(bank, dac, max_step=MAX_STEP):
    stop = span(bank, dac)
    probes = " ".join(PROBES)
    return "\n".join(
        [BODY.format(tramp=TRAMP, tpower=TPOWER, edge=EDGE)] + code_lines(bank, dac)
        + [".control", "set num_threads=1", SOLVER,
           "save " + probes,
           "tran 0.39p %.6g %.6g %.6g uic" % (stop, TPOWER + TWAKE - 1e-9, max_step),
           "set filetype=binary", "write out.raw " + probes, ".endc"])


def frequency(wave, start, end):
    """Frequency over [start, end] and over its two halves (tank difference)."""
    t = wave["time"]
    diff = wave["v(xtop.tp)"] - wave["v(xtop.tn)"]
    middle = 0.5 * (start + end)
    whole, first, second = (1.0 / measure.period(t, diff, 0.0, a, b)
                            for a, b in ((start, end), (start, middle), (middle, end)))
    return whole, first, second


def settled(bank, dac, first, second):
    """Window halves within SETTLED, or drifting outwards at an end run.

    At the highest code a frequency still rising (at the lowest, still
    falling) makes the reading a bound on the safe side of the range rows:
    at slow the amplitude loop still moved the top code by 8 MHz a ns at 11 ns.
    """
    drift = second - first
    if abs(drift) <= SETTLED:
        return True
    return (bank, dac) == END_RUNS[1] and drift > 0 or (bank, dac) == END_RUNS[0] and drift < 0


def window_steps(wave, start, end):
    """Time steps (s) between the run's points inside [start, end]."""
    t = wave["time"]
    inside = t[(t >= start) & (t <= end)]
    if inside.size < 2:
        raise measure.MeasureError("no time points in %.4g..%.4g s" % (start, end))
    return np.diff(inside)


def longest_step(wave, start, end):
    return float(np.max(window_steps(wave, start, end)))


def median_step(wave, start, end):
    return float(np.median(window_steps(wave, start, end)))


def divider_errors(wave, vdd, start, end):
    """Tank periods lost or gained by the divide-by-16 chain in [start, end].

    A slip changes the sum of the tank periods between d16 edges; a chain
    whose delay still moves after its enable (slow corner: 15, 16 and 17 at
    the top code) keeps the right sum while the delay moves by less than half
    a tank period in all.  A period outside 15 to 17 counts on its own.
    Fewer than three d16 edges (two whole periods) count as missing periods.
    """
    t = wave["time"]
    edges = measure.crossings(t, wave["v(xtop.tp)"] - wave["v(xtop.tn)"], 0.0, 1)
    d16 = measure.crossings(t, wave["v(d16)"], vdd / 2, 1)
    d16 = d16[(d16 >= start) & (d16 <= end)]
    if d16.size < 3:
        return 3 - d16.size
    counts = measure.interval_counts(edges, d16)
    gross = np.abs(counts - 16) > 1
    return int(abs(np.sum(counts[~gross]) - 16 * np.sum(~gross)) + np.sum(gross))


def bank_line(measured, c_bank):
    """Every code's frequency from 1/f^2 = a(dac) + k * C_bank(bank).

    The coil is the same at every code, so k is shared and each DAC code has
    its own offset: measured (Hz at (bank, dac)) needs two bank codes at each
    DAC code and one point more than the line's parameters.  Returns
    ({(bank, dac): Hz} for every code, largest residual at the codes that ran).
    """
    c_bank = np.asarray(c_bank, dtype=float)
    if c_bank.shape != (2 ** BITS,) or not np.all(np.isfinite(c_bank)) or np.any(c_bank <= 0):
        raise measure.MeasureError("the bank's capacitance needs %d positive codes" % 2 ** BITS)
    dacs = sorted({dac for _, dac in measured})
    keys = sorted(measured)
    if any(sum(1 for _, d in keys if d == dac) < 2 for dac in dacs) or len(keys) <= len(dacs) + 1:
        raise measure.MeasureError("a bank line needs two codes a DAC code and one more point")
    f = np.array([measured[key] for key in keys])
    if not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise measure.MeasureError("a frequency is not positive")
    rows = np.array([[c_bank[bank]] + [1.0 if dac == d else 0.0 for d in dacs]
                     for bank, dac in keys])
    solution = np.linalg.lstsq(rows, f ** -2.0, rcond=None)[0]
    slope, offsets = solution[0], dict(zip(dacs, solution[1:]))
    if slope <= 0:
        raise measure.MeasureError("more bank capacitance does not lower the frequency")
    table = {(bank, dac): float((offsets[dac] + slope * c_bank[bank]) ** -0.5)
             for bank in range(2 ** BITS) for dac in dacs}
    worst = max(abs(table[key] - measured[key]) for key in keys)
    return table, float(worst)


def overlap(table):
    """Smallest overlap of adjacent codes' DAC spans (code up: more capacitance)."""
    gaps = [table[bank + 1, 63] - table[bank, 0] for bank in range(2 ** BITS - 1)]
    return min(gaps)


def dac_step(table, bank=CENTRE):
    """Mean frequency change a DAC code at one bank code (Hz); must be positive."""
    step = (table[bank, 63] - table[bank, 0]) / 63
    if not step > 0:
        raise measure.MeasureError("the frequency does not rise from DAC 0 to 63 at bank %d"
                                   % bank)
    return step


def bank_step(table):
    """Mean relative frequency step of one bank code, 0 to 31, over both DAC codes."""
    steps = []
    for dac in DAC_CODES:
        ratio = table[0, dac] / table[2 ** BITS - 1, dac]
        if not ratio > 1:
            raise measure.MeasureError("bank code 31 is not below code 0 at DAC %d" % dac)
        steps.append(math.expm1(math.log(ratio) / (2 ** BITS - 1)))
    return float(np.mean(steps))


def stopped(name, failure):
    """The run's stopping point when ngspice gave up on its step, else None."""
    stop = STOPPED.search(str(failure))
    if not stop:
        return None
    return "%s: 'Timestep too small' %.4g ns into the run at %s" % (
        name, float(stop.group(1)) * 1e9, stop.group(2))


def transient(env, bank, dac):
    """The run's waveforms, and its retries.

    Where ngspice gives up on a step, the run is repeated once at half the
    maximum step. The kit's HBTs have lost Newton at single time points of
    the tank's start (doc/failures.md); the finer run passes them on other
    steps and is no less accurate.
    """
    name = "b%d_d%d" % (bank, dac)
    failures = []
    for retries, max_step in enumerate((MAX_STEP, MAX_STEP / 2)):
        label = name if retries == 0 else "%s_retry" % name
        run = spice.Run(label, env)
        run.deck(deck(bank, dac, max_step), ASSEMBLIES, title="tune %s" % label)
        try:
            run.run(TIMEOUT)
        except spice.SimulationError as failure:
            reason = stopped(label, failure)
            if reason is None:
                raise
            failures.append(reason)
            sys.stderr.write("tune: %s\n" % reason)
            continue
        return run, retries
    raise spice.SimulationError("; ".join(failures))


def simulate(env, bank, dac):
    """One run: frequency and divider errors (None outside the end runs)."""
    name = "b%d_d%d" % (bank, dac)
    run, retries = transient(env, bank, dac)
    wave = run.raw()
    start = TPOWER + TWAKE
    end = start + WINDOW
    stop = span(bank, dac)
    if wave["time"][-1] < stop - 1e-12:
        raise spice.SimulationError("%s: the run ends at %.4g s" % (name, wave["time"][-1]))
    whole, first, second = frequency(wave, start, end)
    steps = window_steps(wave, start, end)
    step, median = float(np.max(steps)), float(np.median(steps))
    if step * whole > 1.0 / POINTS_LEAST or median * whole > 1.0 / POINTS_MEDIAN:
        raise spice.SimulationError("%s: steps of %.3g ps (median %.3g ps) in the window"
                                    % (name, step * 1e12, median * 1e12))
    if not settled(bank, dac, first, second):
        raise spice.SimulationError("%s: not settled, window halves %.4f and %.4f GHz"
                                    % (name, first / 1e9, second / 1e9))
    wrong = None
    if (bank, dac) in END_RUNS:
        wrong = divider_errors(wave, env["vdd"], stop - COUNT, stop)
    sys.stderr.write("tune: %s %.6f GHz, steps %.2f ps longest, %.2f ps median, %.0f s\n"
                     % (name, whole / 1e9, step * 1e12, median * 1e12, run.seconds))
    return bank, dac, whole, wrong, run.seconds, retries


def bank_capacitance(env):
    """The bank's capacitance a side at every code, AC at 12.8 GHz (bank_ac deck)."""
    run = spice.Run("bank_ac", env)
    run.deck(bank_ac.ac_deck(), title="tune bank_ac")
    run.run(900)
    return bank_ac.admittances(run.raw()).imag / bank_ac.OMEGA


def main():
    began = time.time()
    env = spice.environment()
    c_bank = bank_capacitance(env)
    jobs = RUNS
    measured, errors, seconds, retries = {}, {}, [], 0
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        futures = [pool.submit(simulate, env, bank, dac) for bank, dac in jobs]
        try:
            for future in futures:
                bank, dac, value, wrong, spent, again = future.result()
                measured[bank, dac] = value
                seconds.append(spent)
                retries += again
                if wrong is not None:
                    errors[bank, dac] = wrong
        except BaseException:
            pool.shutdown(wait=False, cancel_futures=True)
            raise
    figures, table = summary(measured, errors, c_bank)
    with open(os.path.join(env["dir"], "tuning.csv"), "w") as handle:
        handle.write("bank,dac,frequency_hz,source\n")
        for (bank, dac), value in sorted(table.items()):
            if (bank, dac) in measured:
                handle.write("%d,%d,%.6e,transient\n" % (bank, dac, measured[bank, dac]))
            else:
                handle.write("%d,%d,%.6e,bank line\n" % (bank, dac, value))
    figures["run_minutes_max"] = max(seconds) / 60
    figures["retries"] = retries
    figures["tune_minutes"] = (time.time() - began) / 60
    spice.report(figures)


def summary(measured, errors, c_bank):
    """The bench's figures and every code's frequency, from the runs and the bank's AC."""
    if sorted(errors) != sorted(END_RUNS):
        raise spice.SimulationError("the divider was not counted at %s" % (END_RUNS,))
    table, residual = bank_line(measured, c_bank)
    if residual > FIT_MAX:
        raise measure.MeasureError("the bank line misses a code that ran by %.2f MHz"
                                   % (residual / 1e6))
    lowest = min(measured, key=measured.get)
    highest = max(measured, key=measured.get)
    if lowest not in END_RUNS or highest not in END_RUNS:
        raise measure.MeasureError("the end frequencies lie at %s and %s, not at the codes "
                                   "whose divider is counted" % (lowest, highest))
    figures = {
        "fmin_ghz": measured[lowest] / 1e9,
        "fmax_ghz": measured[highest] / 1e9,
        "overlap_mhz": overlap(table) / 1e6,
        "div_errors": sum(errors.values()),
        "dac_step_mhz": dac_step(measured) / 1e6,
        "bank_step_pct": 100 * bank_step(table),
        "f_b16_d0_ghz": measured[CENTRE, 0] / 1e9,
        "f_b16_d63_ghz": measured[CENTRE, 63] / 1e9,
        "fit_err_mhz": residual / 1e6,
    }
    return figures, table


if __name__ == "__main__":
    try:
        main()
    except Exception as failure:
        sys.stderr.write("tune: %s\n" % failure)
        sys.exit(1)
