# ---------------------------------------------------------------------------
# blockpower.py  supply current of each block in a run of the whole top
# ---------------------------------------------------------------------------
"""Power by block against the plan's budgets (design review R6).

The top (spice/decalock.sp) ties every block to the shared vdd and vcc.  For
a table by block the loop bench includes a copy of it, written into its run
folder, in which each block instance's vdd and vcc pins reach the shared
rails through a 0 V source of their own: a meter of the bench, not part of
the IP, and electrically the same circuit.  The IP's netlist is not changed.

Budgets are those of the architecture's section "Blocks, ports and budgets"
at typ, in mA: a block's total over both supplies, or a supply's own where
the table gives one a supply (cml2cmos) or where an assembly sums several
cells (the divider: two cml_div2 at 1.5 and 1.2 mA and a cml2cmos on vcc, the
cml2cmos and two tspc_div2 on vdd).  tspc_div8's budget is three tspc_div2 at
their 0.5 mA, a figure the table gives at 3.2 GHz: the reference and watchdog
dividers run at 800 MHz and below.  The switches (inj_switch) have no supply
pin: the dummy's channel sits on vdd at both ends and carries no current.

The bias block sources every tail's reference current from vcc through its
PMOS mirrors (spice/bias.sp), so its own vcc meter carries the currents it
delivers.  Each bias line (ib_*) gets a meter too; the table moves its
current from the bias block to the block that takes it, whose tail it sets,
and leaves the bias block its own mirrors and enables.
"""
import re

import numpy as np

from benches import measure
from benches.measure import MeasureError

SUPPLIES = ("vdd", "vcc")
BIAS = "xbias"
# the rail each bias line's current comes from (spice/bias.sp): high-voltage
# PMOS mirrors on vcc, the oscillator's line from a low-voltage mirror on vdd
LINE_RAIL = {"ib_vco": "vdd"}
BIAS_RAIL = "vcc"
NEGATIVE = -1e-3              # mA: the bias block's rail below this after the move is an error

# instance: (block, {supply or "total": budget in mA})
BUDGETS = {
    "xbandgap": ("bandgap", {"total": 0.15}),
    "xbias": ("bias", {"total": 0.3}),
    "xvco": ("vco", {"total": 6.0}),
    "xdac": ("dac_r2r", {"total": 0.15}),
    "xrefbuf": ("refbuf", {"total": 1.0}),
    "xpulse": ("pulsegen", {"total": 2.5}),
    "xreplica": ("pulsegen_half", {"total": 2.5}),
    "xbbpd": ("bbpd", {"total": 1.2}),
    "xrefc2c": ("cml2cmos", {"vcc": 0.3, "vdd": 0.3}),
    "xrefdiv": ("tspc_div8", {"vdd": 1.5}),
    "xdivider": ("divider", {"vcc": 3.0, "vdd": 1.3}),
    "xwddiv": ("tspc_div8", {"vdd": 1.5}),
    "xgate": ("outgate", {"total": 1.5}),
    "xbuffer": ("outbuf", {"total": 4.0}),
}
UNMETERED = ("inj_switch", "cparasitic")
SUM_TOLERANCE = 0.01          # the meters' sum against the rails' own currents


def _strip(line):
    """A card without its inline comment ($ or ;)."""
    return re.split(r"[$;]", line, maxsplit=1)[0]


def _cards(text):
    """Netlist cards with their continuation lines joined: [(first line index, last, tokens)]."""
    lines = text.splitlines()
    cards = []
    for index, line in enumerate(lines):
        if line.startswith("+") and cards:
            first, _, tokens = cards[-1]
            cards[-1] = (first, index, tokens + _strip(line[1:]).split())
        else:
            cards.append((index, index, _strip(line).split()))
    return lines, cards


def _top(text, top):
    """Lines of the netlist, the top's .subckt and .ends line indices, and its instance cards.

    Instances are [(first line, last line, instance, pins, cell, params)];
    fails if the top's subcircuit is missing.
    """
    lines, cards = _cards(text)
    begin = end = None
    for first, _, tokens in cards:
        if tokens[:2] == [".subckt", top]:
            begin = first
        elif begin is not None and tokens[:1] == [".ends"]:
            end = first
            break
    if begin is None or end is None:
        raise MeasureError("no subcircuit %s in the netlist" % top)
    instances = []
    for first, last, tokens in cards:
        if not begin < first < end or not tokens or not tokens[0].lower().startswith("x"):
            continue
        nodes = [t for t in tokens[1:] if "=" not in t]
        params = [t for t in tokens[1:] if "=" in t]
        instances.append((first, last, tokens[0], nodes[:-1], nodes[-1], params))
    return lines, begin, end, instances


def metered(text, top="decalock"):
    """The top's netlist with a 0 V meter in each block instance's vdd and vcc pins.

    Returns (netlist, meters) with meters [(instance, supply, source name)].
    Fails if the top's subcircuit is missing, or if a metered instance has no
    budget or a budgeted one is missing.
    """
    lines, begin, end, instances = _top(text, top)
    replaced = {}
    meters = []
    for first, last, name, pins, cell, params in instances:
        instance = name.lower()
        if cell in UNMETERED or not any(p in SUPPLIES for p in pins):
            continue
        if instance not in BUDGETS:
            raise MeasureError("instance %s (%s) draws from a supply and has no budget"
                               % (instance, cell))
        renamed = []
        for pin in pins:
            if instance == BIAS and pin.startswith("ib_"):
                meters.append((instance, pin, "vm_%s" % pin))
                renamed.append("%s_m" % pin)
            elif pin in SUPPLIES:
                if (instance, pin, "vm_%s_%s" % (instance, pin)) not in meters:
                    meters.append((instance, pin, "vm_%s_%s" % (instance, pin)))
                renamed.append("%s_m_%s" % (pin, instance))
            else:
                renamed.append(pin)
        replaced[first] = (last, " ".join([name] + renamed + [cell] + params))
    missing = set(BUDGETS) - {m[0] for m in meters}
    if missing:
        raise MeasureError("budgeted instances not found in %s: %s" % (top, ", ".join(sorted(missing))))
    out = []
    index = 0
    while index < end:
        if index in replaced:
            last, card = replaced[index]
            out.append(card)
            index = last + 1
        else:
            out.append(lines[index])
            index += 1
    out.append("* supply meters of the bench: 0 V, one a block and rail, and one a bias line")
    for instance, pin, source in meters:
        if pin in SUPPLIES:
            out.append("%s %s %s_m_%s 0" % (source, pin, pin, instance))
        else:
            out.append("%s %s_m %s 0" % (source, pin, pin))
    out.extend(lines[end:])
    return "\n".join(out) + "\n", meters


def receivers(text, top="decalock"):
    """{bias line: the instance that takes it} from the top's netlist; fails unless one each."""
    taken = {}
    for _, _, name, pins, cell, _ in _top(text, top)[3]:
        if name.lower() == BIAS or cell in UNMETERED:
            continue
        for pin in pins:
            if pin.startswith("ib_"):
                taken.setdefault(pin, []).append(name.lower())
    out = {}
    for line, instances in taken.items():
        if len(instances) != 1:
            raise MeasureError("bias line %s goes to %s, not one block" % (line, ", ".join(instances)))
        out[line] = instances[0]
    return out


def vectors(meters, path="xtop"):
    """Raw-file names of the meters' currents for a top instantiated as `path`."""
    return ["i(v.%s.%s)" % (path, source) for _, _, source in meters]


def table(currents_ma, volts, lines=None):
    """Rows by block: currents (mA) a supply, power (mW), budget and its state.

    currents_ma: {(instance, supply or bias line): mA}; volts: {supply: V};
    lines: {bias line: the instance that takes it}.  Each bias line's
    current moves from the bias block's rail (LINE_RAIL, else vcc) to its
    block's; a bias rail left below NEGATIVE fails.
    """
    currents_ma = dict(currents_ma)
    for line, instance in (lines or {}).items():
        if (BIAS, line) not in currents_ma:
            raise MeasureError("no current for bias line %s" % line)
        drawn = currents_ma.pop((BIAS, line))
        rail = LINE_RAIL.get(line, BIAS_RAIL)
        currents_ma[(BIAS, rail)] = currents_ma.get((BIAS, rail), 0.0) - drawn
        currents_ma[(instance, rail)] = currents_ma.get((instance, rail), 0.0) + drawn
    stray = [key for key in currents_ma if key[1] not in SUPPLIES]
    if stray:
        raise MeasureError("bias lines with no block: %s" % ", ".join(k[1] for k in stray))
    # a block may hand current back to a rail (the replica's gate clamps return some into
    # vdd in lock); only the bias block's rails are checked, for lines moved off the wrong one
    negative = ["%s %s %.4f mA" % (key + (value,)) for key, value in currents_ma.items()
                if key[0] == BIAS and value < NEGATIVE]
    if negative:
        raise MeasureError("negative supply current after moving the bias lines: %s"
                           % ", ".join(negative))
    rows = []
    for instance, (block, budget) in BUDGETS.items():
        supplies = {s: currents_ma[(instance, s)] for s in SUPPLIES if (instance, s) in currents_ma}
        if not supplies:
            raise MeasureError("no current for %s" % instance)
        total = sum(supplies.values())
        power = sum(volts[s] * i for s, i in supplies.items())
        over = []
        for key, limit in budget.items():
            drawn = total if key == "total" else supplies.get(key, 0.0)
            if drawn > limit:
                over.append("%s %.3f mA > %.3f" % (key, drawn, limit))
        rows.append({"instance": instance, "block": block,
                     "ma": {s: round(i, 4) for s, i in supplies.items()},
                     "total_ma": round(total, 4), "mw": round(power, 3),
                     "budget_ma": budget, "over": over})
    return rows


def block_currents(t, wave_currents, t0, t1):
    """Mean current (mA) of each meter over [t0, t1]: {(instance, supply): mA}.

    wave_currents: {(instance, supply): current vector}, sampled at t; the
    mean is the loop bench's own power average (measure.mean_power).
    """
    out = {}
    for key, current in wave_currents.items():
        current = np.asarray(current, dtype=float)
        if current.shape != np.shape(t) or not np.all(np.isfinite(current)):
            raise MeasureError("meter %s_%s: garbled vector" % key)
        out[key] = float(measure.mean_power(t, np.ones_like(current), current, t0, t1) * 1e3)
    return out


def check_sum(currents_ma, rails_ma):
    """The meters' sum on each rail against the rail's own current: fails beyond SUM_TOLERANCE."""
    for supply, rail in rails_ma.items():
        metered_sum = sum(i for (_, s), i in currents_ma.items() if s == supply)
        if abs(metered_sum - rail) > SUM_TOLERANCE * max(abs(rail), 1e-6):
            raise MeasureError("meters on %s sum to %.4f mA against the rail's %.4f mA"
                               % (supply, metered_sum, rail))


def figures(rows):
    """Flat figures for the report: each block's current and the count over budget."""
    out = {"blocks_over_budget": sum(1 for row in rows if row["over"])}
    for row in rows:
        out["i_%s_ma" % row["instance"][1:]] = row["total_ma"]
    return out
