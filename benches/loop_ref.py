# ---------------------------------------------------------------------------
# loop_ref.py  behavioural reference loop at both lock points
# ---------------------------------------------------------------------------
import os
import sys

from benches import lockrun, spice

PRESET = 32


def main():
    with open(os.path.join(spice.ROOT, "benches", "loop_ref.sp")) as handle:
        deck = handle.read()
    probes = lockrun.Probes(
        tank_p="v(tp)", tank_n="v(tn)", gate="v(pg)", ref_p="v(ref)", ref_n=None,
        bb="v(bb)", clk_ctrl="v(clk_ctrl)", d16="v(d16)", out_p="v(out)", out_n=None,
        supplies=[], logic_level=0.5, ref_level=0.5)
    logic = lockrun.logic_lines(PRESET, "clk_ctrl_d", "bb_d", "freeze_d", "c")
    figures = lockrun.lock(deck, probes, {}, lambda parameters: {"logic.inc": logic},
                           timeout=600)
    spice.report(figures)


if __name__ == "__main__":
    try:
        main()
    except Exception as failure:
        sys.stderr.write("loop_ref: %s\n" % failure)
        sys.exit(1)
