# ---------------------------------------------------------------------------
# bank_ac.py  whole bank at every code, AC and swing stress
# ---------------------------------------------------------------------------
import math
import sys

import numpy as np

from benches import bankcell, spice
from model import bank

FREQ = 12.8e9
OMEGA = 2 * math.pi * FREQ
# Steps are taken on a tank of L_DIFF whose rest is C_TANK a side less the
# bank's own capacitance at MID_CODE at the same corner, fixed over codes
L_DIFF = 0.45e-9
C_TANK = 687e-15
MID_CODE = 16
CODES = range(32)
BITS = 5
SWING = 0.55                # a side: 1.1 V differential peak, the largest tank swing
STRESS_CODES = (0, 31, 10, 21)
STRESS_SPAN = 2e-9
STRESS_STEP = 0.78e-12      # 100 points a cycle

DRIVER = """
* code input: a logic output stand-in
.subckt bench_driver in out vdd vss
xp      out   in    vdd   vdd   sg13_lv_pmos  w=1.0u l=0.13u
xn      out   in    vss   vss   sg13_lv_nmos  w=0.5u l=0.13u
xw      out   vss   cparasitic  c=2f
.ends bench_driver
"""


def bank_instance(name, code, plus, minus, supply="vdd"):
    """A bank with its code driven by logic stand-ins."""
    pins = []
    lines = []
    for bit in reversed(range(BITS)):
        pin = "%s_b%d" % (name, bit)
        level = "low" if (code >> bit) & 1 else "high"
        lines.append("xd%s_%d %s %s vdd 0 bench_driver" % (name, bit, level, pin))
        pins.append(pin)
    lines.append("x%s %s %s %s %s 0 capbank" % (name, plus, minus, " ".join(pins), supply))
    return lines


def supplies():
    return ["vsupply vdd 0 {vdd}", "vhigh high 0 {vdd}", "vlow low 0 0"]


# AC at every code
def ac_deck():
    lines = ["* bank_ac  capbank at every code, AC at 12.8 GHz",
             ".option method=trap", ".option sparse"] + supplies() + [DRIVER]
    vectors = []
    for code in CODES:
        name = "c%d" % code
        lines += ["vp%s p%s 0 dc {vdd} ac 0.5" % (name, name),
                  "vn%s n%s 0 dc {vdd} ac 0.5 180" % (name, name)]
        # the end codes on supplies of their own, for the bank's current
        supply = "vdd"
        if code in (CODES[0], CODES[-1]):
            supply = "vdd_%s" % name
            lines.append("vsupply_%s %s 0 {vdd}" % (name, supply))
        lines += bank_instance(name, code, "p" + name, "n" + name, supply)
        vectors += ["i(vp%s)" % name, "v(p%s)" % name, "v(n%s)" % name]
    lines += [".control", "set num_threads=1", "set filetype=binary", "op",
              "let idd_code0 = -i(vsupply_c%d)" % CODES[0],
              "let idd_code31 = -i(vsupply_c%d)" % CODES[-1], "print idd_code0 idd_code31",
              "ac lin 1 %.6g %.6g" % (FREQ, FREQ),
              "write out.raw " + " ".join(vectors), ".endc"]
    return "\n".join(lines)


def admittances(raw):
    values = []
    for code in CODES:
        name = "c%d" % code
        y = 2 * (-raw["i(vp%s)" % name][0]) / (raw["v(p%s)" % name][0] - raw["v(n%s)" % name][0])
        if not np.isfinite(y) or y.real <= 0 or y.imag <= 0:
            raise ValueError("code %d: admittance %s is not a lossy capacitor" % (code, y))
        values.append(y)
    return np.array(values)


# swing stress: the tank voltage is imposed, since a source impedance would
# lower the very swing that the check is about
def stress_deck():
    lines = ["* bank_stress  capbank under the largest tank swing",
             ".option method=trap", ".option sparse"] + supplies() + [DRIVER]
    vectors = []
    for code in STRESS_CODES:
        name = "s%d" % code
        lines += ["vp%s p%s 0 sin({vdd} %g %.6g 0 0 0)" % (name, name, SWING, FREQ),
                  "vn%s n%s 0 sin({vdd} %g %.6g 0 0 180)" % (name, name, SWING, FREQ)]
        lines += bank_instance(name, code, "p" + name, "n" + name)
        vectors += ["v(p%s)" % name, "v(n%s)" % name]
        for cell in range(BITS):
            vectors.append("v(%s_b%d)" % (name, cell))
            for net in ("intp", "intm", "x", "y"):
                vectors.append("v(x%s.xb%d.%s)" % (name, cell, net))
    lines += [".control", "set num_threads=1", "set filetype=binary",
              "tran %g %g 0 %g" % (STRESS_STEP, STRESS_SPAN, STRESS_STEP),
              "write out.raw time " + " ".join(vectors), ".endc"]
    return "\n".join(lines)


def stress(raw, vdd):
    """Largest oxide voltage and largest junction forward voltage, last half."""
    time = raw["time"].real
    keep = time >= STRESS_SPAN / 2
    oxide, forward, swing = 0.0, -np.inf, np.inf
    for code in STRESS_CODES:
        name = "s%d" % code
        tank = raw["v(p%s)" % name].real[keep] - raw["v(n%s)" % name].real[keep]
        swing = min(swing, tank.max())
        for cell in range(BITS):
            gate = raw["v(%s_b%d)" % (name, cell)].real[keep]
            nets = {net: raw["v(x%s.xb%d.%s)" % (name, cell, net)].real[keep]
                    for net in ("intp", "intm", "x", "y")}
            # M_SW (drain, source, bulk at 0), pull-down (x), pull-up (y, source and well at vdd)
            for other in (nets["intp"], nets["intm"], nets["x"], 0.0 * gate, nets["y"],
                          0.0 * gate + vdd):
                oxide = max(oxide, float(np.max(np.abs(gate - other))))
            for net in ("intp", "intm", "x"):
                forward = max(forward, float(np.max(-nets[net])))
            forward = max(forward, float(np.max(nets["y"] - vdd)))
    if swing < 2 * SWING * 0.98:
        raise ValueError("tank swing %.3f V is short of %.3f V" % (swing, 2 * SWING))
    return oxide, forward


def schematic_bank(netlist):
    with open(netlist) as handle:
        _, elements = bankcell.subcircuit(handle.read(), bankcell.BANK)
    return any(bankcell.split_element(words)[1].lower() == bankcell.CELL
               for words in elements.values())


def main():
    env = spice.environment()

    run = spice.Run("bank_ac", env)
    run.deck(ac_deck(), title="bank_ac")
    run.run(timeout=900)
    supply = run.figures()
    if "idd_code0" not in supply or "idd_code31" not in supply:
        raise ValueError("no supply current at the operating point")
    y = admittances(run.raw())
    c_bank = y.imag / OMEGA
    q = y.imag / y.real
    c_rest = C_TANK - c_bank[MID_CODE]
    freq, steps = bank.code_steps(list(c_bank), L_DIFF, c_rest)
    steps = np.array(steps) * 100

    sys.stderr.write("code  C_bank fF     Q  f GHz  step %\n")
    for code in CODES:
        sys.stderr.write("%4d  %8.2f  %5.1f  %6.3f  %s\n" % (
            code, c_bank[code] * 1e15, q[code], freq[code] / 1e9,
            "%.3f" % steps[code] if code < len(steps) else ""))
    sys.stderr.write("rest of tank %.1f fF a side; vdd current %.2f uA at code 0, %.3f uA at 31\n" % (
        c_rest * 1e15, supply["idd_code0"] * 1e6, supply["idd_code31"] * 1e6))

    figures = {
        "q_min": float(q.min()),
        "step_min_pct": float(steps.min()),
        "step_max_pct": float(steps.max()),
        "cbank_ff_code0": float(c_bank[0] * 1e15),
        "cbank_ff_code31": float(c_bank[-1] * 1e15),
    }

    # the stress check reads the cells' internal nets, which an extracted bank renames
    if schematic_bank(env["netlist"]):
        stress_run = spice.Run("bank_stress", env)
        stress_run.deck(stress_deck(), title="bank_stress")
        stress_run.run(timeout=1800)
        figures["vox_max_v"], figures["vjunction_fwd_v"] = stress(stress_run.raw(), env["vdd"])
    else:
        sys.stderr.write("bank_ac: extracted bank, swing stress not run\n")
    spice.report(figures)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, KeyError, ValueError) as failure:
        sys.stderr.write("bank_ac: %s\n" % failure)
        sys.exit(1)
