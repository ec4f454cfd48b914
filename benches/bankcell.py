# ---------------------------------------------------------------------------
# bankcell.py  bank cell against its Python equivalents
# ---------------------------------------------------------------------------
import math
import os
import sys

import numpy as np

from benches import spice
from model import bank

FREQ = 12.8e9
OMEGA = 2 * math.pi * FREQ
CELL = "capbank_cell"
BANK = "capbank"
STEP_V = 0.025
C_TANK_DIFF = 687e-15 / 2   # tank at 12.8 GHz, 687 fF a side
OFFSET = 1e6
BOLTZMANN = 1.380649e-23
TEMPLATE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "bankcell.sp")

# the cell's own elements, measured alone: instance, and bench net for each cell net
ELEMENTS = {
    "sw": ("xsw",  {"intp": "d", "b": "g", "intm": "s", "vss": "0"}),
    "rb": ("xrbp", {"intp": "a", "x": "f", "vss": "0"}),
    "cs": ("xcp",  {"intp": "a", "p": "0"}),
    "wi": ("xwip", {"intp": "a", "vss": "0"}),
}


# netlist reading
def logical_lines(text):
    """Comment-free lines with continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        for mark in (" $", "\t$", ";"):
            if mark in line:
                line = line[:line.index(mark)].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line:
            lines.append(line)
    return lines


def parameters(words):
    found = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            found[key.lower()] = value
    return found


def subcircuit(text, name):
    """Header parameters and element lines (by instance name) of one subcircuit."""
    inside, header, elements = False, None, {}
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside, header = True, parameters(words[2:])
        elif keyword.startswith(".ends") and inside:
            return header, elements
        elif inside:
            elements[keyword] = words
    raise spice.SimulationError("no subcircuit %s in the netlist" % name)


def split_element(words):
    """Nodes, model and parameters of an instance line."""
    plain = [i for i, word in enumerate(words) if "=" not in word]
    model = plain[-1]
    return words[1:model], words[model], words[model + 1:]


def weights(netlist_text):
    """Each bank instance of the cell: its name and parameter overrides.

    An extracted bank holds no cell instances, so the schematic's sizes
    are read from spice/ then.
    """
    schematic = os.path.join(spice.ROOT, "spice", BANK + ".sp")
    for where in ("netlist", schematic):
        if where == "netlist":
            text = netlist_text
        else:
            with open(schematic) as handle:
                text = handle.read()
        try:
            _, elements = subcircuit(text, BANK)
        except spice.SimulationError:
            continue
        found = []
        for name, words in sorted(elements.items()):
            nodes, model, rest = split_element(words)
            if model.lower() == CELL:
                found.append((name, parameters(rest)))
        if found:
            if where != "netlist":
                sys.stderr.write("bankcell: cell sizes read from %s\n" % where)
            return found
    raise spice.SimulationError("no %s instance in %s" % (CELL, BANK))


# deck
def element_subcircuit(tag, role, header, elements):
    instance, _ = ELEMENTS[role]
    if instance not in elements:
        raise spice.SimulationError("%s has no element %s" % (CELL, instance))
    words = elements[instance]
    nodes, _, _ = split_element(words)
    ports = list(dict.fromkeys(node.lower() for node in nodes))
    values = " ".join("%s=%s" % item for item in header.items())
    return ports, "\n".join([
        ".subckt alone_%s_%s %s %s" % (role, tag, " ".join(ports), values),
        " ".join(words),
        ".ends alone_%s_%s" % (role, tag)])


def alone(tag, role, ports, suffix):
    nets = [("0" if ELEMENTS[role][1][port] == "0"
             else "%s%s_%s" % (ELEMENTS[role][1][port], suffix, tag)) for port in ports]
    return "x%s%s_%s %s alone_%s_%s" % (role, suffix, tag, " ".join(nets), role, tag)


def build(cases, header, elements, vdd):
    subcircuits, circuits, bias, vectors = [], [], [], []
    for tag, overrides in cases:
        values = dict(header)
        values.update(overrides)
        ports = {}
        for role in ELEMENTS:
            ports[role], text = element_subcircuit(tag, role, values, elements)
            subcircuits.append(text)
        settings = " ".join("%s=%s" % item for item in overrides.items())
        lines = ["* %s" % tag,
                 ".param von_%s=0 voff_%s=%g vx_%s=%g vlo_%s=%g vhi_%s=%g" % (
                     tag, tag, vdd / 2, tag, vdd / 2, tag, vdd / 2 - STEP_V, tag, vdd / 2 + STEP_V)]

        # cell, on and off (the driver inverts)
        for state, code in (("on", "low"), ("off", "high")):
            lines += [
                "xc%s_%s p%s_%s n%s_%s b%s_%s vdd 0 %s %s" % (
                    state, tag, state, tag, state, tag, state, tag, CELL, settings),
                "vp%s_%s p%s_%s 0 dc {vdd} ac 0.5" % (state, tag, state, tag),
                "vn%s_%s n%s_%s 0 dc {vdd} ac 0.5 180" % (state, tag, state, tag),
                "xdrv%s_%s %s b%s_%s vdd 0 bench_driver" % (state, tag, code, state, tag)]
            vectors += ["i(vp%s_%s)" % (state, tag), "v(p%s_%s)" % (state, tag),
                        "v(n%s_%s)" % (state, tag)]
            bias.append("let v%s_%s_op = (v(xc%s_%s.intp) + v(xc%s_%s.intm)) / 2" % (
                state, tag, state, tag, state, tag))
            bias.append("alterparam v%s_%s = $&v%s_%s_op" % (state, tag, state, tag))
        bias.append("let vx_%s_op = v(xcoff_%s.x)" % (tag, tag))
        bias.append("alterparam vx_%s = $&vx_%s_op" % (tag, tag))

        # switch alone at each state's bias, gate from the same driver; lo and hi
        # sit 25 mV either side of the off bias for dC_PAR/dV
        for state, sign in (("lo", "-"), ("hi", "+")):
            bias.append("let v%s_%s_op = voff_%s_op %s %g" % (state, tag, tag, sign, STEP_V))
            bias.append("alterparam v%s_%s = $&v%s_%s_op" % (state, tag, state, tag))
        for state, code in (("on", "low"), ("off", "high"), ("lo", "high"), ("hi", "high")):
            lines += [
                alone(tag, "sw", ports["sw"], state),
                "vd%s_%s d%s_%s 0 dc {v%s_%s} ac 0.5" % (state, tag, state, tag, state, tag),
                "vs%s_%s s%s_%s 0 dc {v%s_%s} ac 0.5 180" % (state, tag, state, tag, state, tag),
                "xgdrv%s_%s %s g%s_%s vdd 0 bench_driver" % (state, tag, code, state, tag)]
            vectors += ["i(vd%s_%s)" % (state, tag), "v(d%s_%s)" % (state, tag),
                        "v(s%s_%s)" % (state, tag)]

        # R_B alone at the off bias, far end held; C_SW and the wire load alone
        lines += [alone(tag, "rb", ports["rb"], ""),
                  "vrb_%s a_%s 0 dc {voff_%s} ac 1" % (tag, tag, tag),
                  "vfar_%s f_%s 0 dc {vx_%s}" % (tag, tag, tag)]
        for role in ("cs", "wi"):
            lines += [alone(tag, role, ports[role], role),
                      "v%s_%s a%s_%s 0 dc 0 ac 1" % (role, tag, role, tag)]
            vectors.append("i(v%s_%s)" % (role, tag))
        vectors.append("i(vrb_%s)" % tag)
        circuits.append("\n".join(lines))

    with open(TEMPLATE) as handle:
        deck = handle.read()
    for mark, text in (("@ELEMENTS@", "\n\n".join(subcircuits)),
                       ("@CIRCUITS@", "\n\n".join(circuits)),
                       ("@BIAS@", "\n".join(bias)),
                       ("@FREQ@", "%.6g" % FREQ),
                       ("@VECTORS@", " ".join(vectors))):
        deck = deck.replace(mark, text)
    return deck


# measurement
def half_admittance(raw, source, plus, minus):
    """Half-circuit admittance of a port driven differentially."""
    value = 2 * (-raw[source][0]) / (raw[plus][0] - raw[minus][0])
    if not np.isfinite(value) or value.real <= 0 or value.imag <= 0:
        raise ValueError("%s: admittance %s is not a lossy capacitor" % (source, value))
    return value


def one_port(raw, source):
    value = -raw[source][0]
    if not np.isfinite(value) or value.real < 0 or value.imag <= 0:
        raise ValueError("%s: admittance %s is not a lossy capacitor" % (source, value))
    return value


def evaluate(raw, tag, temp):
    cell = {}
    for state in ("on", "off"):
        y = half_admittance(raw, "i(vp%s_%s)" % (state, tag), "v(p%s_%s)" % (state, tag),
                            "v(n%s_%s)" % (state, tag))
        cell[state] = (1 / y.real, y.imag / OMEGA, y.imag / y.real)

    # elements alone. R_SW is half the switch's differential resistance (the
    # paper's 2 R_SW), gate at vdd, channel at the on-state bias. C_PAR is all
    # that loads the internal net besides C_SW and R_B: the off switch's
    # half-circuit capacitance (to ground, plus twice drain to source), the
    # rppd's own capacitance at that end, and the wire load.
    y_on = half_admittance(raw, "i(vdon_%s)" % tag, "v(don_%s)" % tag, "v(son_%s)" % tag)
    y_off = half_admittance(raw, "i(vdoff_%s)" % tag, "v(doff_%s)" % tag, "v(soff_%s)" % tag)
    r_sw = (1 / y_on).real
    y_rb = one_port(raw, "i(vrb_%s)" % tag)
    r_b = 1 / y_rb.real
    c_sw = one_port(raw, "i(vcs_%s)" % tag).imag / OMEGA
    c_wire = one_port(raw, "i(vwi_%s)" % tag).imag / OMEGA
    c_par = y_off.imag / OMEGA + y_rb.imag / OMEGA + c_wire

    c_lo = half_admittance(raw, "i(vdlo_%s)" % tag, "v(dlo_%s)" % tag, "v(slo_%s)" % tag)
    c_hi = half_admittance(raw, "i(vdhi_%s)" % tag, "v(dhi_%s)" % tag, "v(shi_%s)" % tag)
    k_par = abs(c_lo.imag - c_hi.imag) / OMEGA / (2 * STEP_V)

    r_on = bank.on_resistance(OMEGA, c_sw, r_sw)
    r_off = bank.off_state(OMEGA, c_sw, c_par, r_b).r_off
    r_off_limit = bank.off_resistance_limit(c_sw, c_par, r_b)
    return {
        "ron_err_pct": abs(r_on / cell["on"][0] - 1) * 100,
        # the worse of the whole chain and its limit form
        "roff_err_pct": max(abs(r_off / cell["off"][0] - 1),
                            abs(r_off_limit / cell["off"][0] - 1)) * 100,
        "ron_ohm": cell["on"][0], "roff_ohm": cell["off"][0],
        "con_ff": cell["on"][1] * 1e15, "coff_ff": cell["off"][1] * 1e15,
        "q_on": cell["on"][2], "q_off": cell["off"][2],
        "r_sw": r_sw, "r_b": r_b, "c_sw_ff": c_sw * 1e15, "c_par_ff": c_par * 1e15,
        "r_on_model": r_on, "r_off_model": r_off,
        "k_par_unit": k_par / (y_off.imag / OMEGA),
        # both R_B of the cell, uncorrelated
        "pn_rb_dbc": bank.indirect_noise_dbc(
            OFFSET, FREQ, k_par, c_sw, c_par, C_TANK_DIFF,
            4 * BOLTZMANN * (temp + 273.15) * r_b) + 10 * math.log10(2),
    }


def main():
    env = spice.environment()
    with open(env["netlist"]) as handle:
        text = handle.read()
    header, elements = subcircuit(text, CELL)
    cases = [("unit", {})] + [(name, values) for name, values in weights(text)]

    run = spice.Run("bankcell", env)
    run.deck(build(cases, header, elements, env["vdd"]), title="bankcell")
    run.run(timeout=600)
    raw = run.raw()

    results = {tag: evaluate(raw, tag, env["temp"]) for tag, _ in cases}
    sys.stderr.write("%-5s %7s %6s %7s %7s %7s %7s %7s %7s %6s %6s %6s %6s %7s\n" % (
        "cell", "R_SW", "R_B", "C_SW", "C_PAR", "C_on", "C_off", "R_on", "R_off",
        "Q_on", "Q_off", "on%", "off%", "L_RB"))
    for tag, values in results.items():
        sys.stderr.write(
            "%-5s %7.2f %6.0f %7.2f %7.2f %7.2f %7.2f %7.0f %7.0f %6.1f %6.1f %6.2f %6.2f %7.1f\n" % (
                tag, values["r_sw"], values["r_b"], values["c_sw_ff"], values["c_par_ff"],
                values["con_ff"], values["coff_ff"], values["ron_ohm"], values["roff_ohm"],
                values["q_on"], values["q_off"], values["ron_err_pct"], values["roff_err_pct"],
                values["pn_rb_dbc"]))
    sys.stderr.write("half circuit; fF, ohm; L_RB: both R_B through C_PAR at 1 MHz, dBc/Hz; "
                     "dC_PAR/dV over C_PAR %.3f /V (unit)\n" % results["unit"]["k_par_unit"])

    # errors: worst of the five cell sizes; the rest: the unit cell, half circuit
    unit = results["unit"]
    figures = {
        "roff_err_pct": max(values["roff_err_pct"] for values in results.values()),
        "ron_err_pct": max(values["ron_err_pct"] for values in results.values()),
    }
    for name in ("ron_ohm", "roff_ohm", "con_ff", "coff_ff", "q_on", "q_off"):
        figures[name] = unit[name]
    spice.report(figures)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, KeyError, ValueError, ZeroDivisionError) as failure:
        sys.stderr.write("bankcell: %s\n" % failure)
        sys.exit(1)
