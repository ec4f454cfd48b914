# ---------------------------------------------------------------------------
# loop.py  whole transistor loop at both lock points
# ---------------------------------------------------------------------------
import json
import os
import sys

from benches import lockrun, spice

ASSEMBLIES = ["vco", "tspc_div8", "divider", "decalock"]
PRESETS = os.path.join(spice.ROOT, "benches", "presets.json")
TON = 4e-9


def presets(corner):
    with open(PRESETS) as handle:
        table = json.load(handle)
    if corner not in table:
        raise spice.SimulationError("no preset codes for corner %s in %s" % (corner, PRESETS))
    return table[corner]


def main():
    env = spice.environment()
    codes = presets(env["corner"])
    with open(os.path.join(spice.ROOT, "benches", "loop.sp")) as handle:
        deck = handle.read()
    probes = lockrun.Probes(
        tank_p="v(xtop.tp)", tank_n="v(xtop.tn)", gate="v(xtop.pg)",
        ref_p="v(refp)", ref_n="v(refn)", bb="v(bb)", clk_ctrl="v(clk_ctrl)", d16="v(d16)",
        out_p="v(outp)", out_n="v(outn)",
        supplies=[("i(vdd)", env["vdd"]), ("i(vcc)", env["vcc"])],
        logic_level=env["vdd"] / 2)
    bank = codes["bank"]
    parameters = {"bank%d" % bit: (bank >> bit) & 1 for bit in range(5)}
    parameters["kick"] = codes.get("kick", 0.045)
    logic = lockrun.logic_lines(codes["dac"], "clk_ctrl_d", "bb_d", "freeze_d", "c")

    def includes(values):
        reference = lockrun.reference_lines(values["ton"], values["tshift"], values["tstop"],
                                            env["vcc"] - 0.4, 0.5)
        return {"logic.inc": logic, "ref.inc": reference}

    figures = lockrun.lock(deck, probes, parameters, includes, ASSEMBLIES, timeout=5400,
                           ton=TON)
    figures["preset_bank"] = bank
    figures["preset_dac"] = codes["dac"]
    spice.report(figures)


if __name__ == "__main__":
    try:
        main()
    except Exception as failure:
        sys.stderr.write("loop: %s\n" % failure)
        sys.exit(1)
