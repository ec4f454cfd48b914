"""Power by block: the metered top, the meters' means, the budget table."""
import os
import shutil
import subprocess

import numpy as np
import pytest

from benches import blockpower
from benches.measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def top_text():
    with open(os.path.join(ROOT, "spice", "decalock.sp")) as handle:
        return handle.read()


def test_every_budgeted_block_is_metered_and_the_switches_are_not():
    text, meters = blockpower.metered(top_text())
    assert {m[0] for m in meters} == set(blockpower.BUDGETS)
    assert ("xpulse", "vcc", "vm_xpulse_vcc") in meters
    assert ("xpulse", "vdd", "vm_xpulse_vdd") in meters
    # the dummy switch's channel stays on the rail, unmetered
    assert any(line.split()[:4] == ["xdummy", "vdd", "vdd", "rep"] for line in text.splitlines())
    # the bias instance's continuation line is joined and its rails renamed
    bias = [line for line in text.splitlines() if line.startswith("xbias")]
    assert len(bias) == 1 and "vcc_m_xbias vdd_m_xbias vss bias" in bias[0]
    assert "vm_xbias_vdd vdd vdd_m_xbias 0" in text
    # nothing else of the top on a bare rail
    for line in text.splitlines():
        if line.startswith("x") and not line.startswith(("xdummy", "xswitch", "xw")):
            assert " vdd " not in " %s " % line and " vcc " not in " %s " % line, line


SMALL = """* small top
.subckt decalock a vdd vcc vss
xone  a    vcc   vss   blk  $ a block on vcc
xtwo  a    vdd
+     vss  blk2
.ends decalock
"""


def test_a_block_without_budget_fails(monkeypatch):
    monkeypatch.setattr(blockpower, "BUDGETS", {"xone": ("blk", {"total": 1.0})})
    with pytest.raises(MeasureError, match="xtwo"):
        blockpower.metered(SMALL)


def test_a_missing_budgeted_block_fails(monkeypatch):
    monkeypatch.setattr(blockpower, "BUDGETS", {"xone": ("blk", {"total": 1.0}),
                                                "xtwo": ("blk2", {"total": 1.0}),
                                                "xthree": ("blk3", {"total": 1.0})})
    with pytest.raises(MeasureError, match="xthree"):
        blockpower.metered(SMALL)


def test_a_missing_top_fails():
    with pytest.raises(MeasureError, match="no subcircuit"):
        blockpower.metered(SMALL.replace("decalock", "other"))


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_a_meter_reads_the_blocks_draw_with_its_sign(tmp_path, monkeypatch):
    """1.2 V across 1 kOhm and 3.3 V across 3 kOhm: 1.2 and 1.1 mA drawn, positive."""
    monkeypatch.setattr(blockpower, "BUDGETS", {"xone": ("blk", {"total": 1.0}),
                                                "xtwo": ("blk2", {"total": 2.0})})
    small = SMALL.replace("* small top", "* small top\n.subckt blk a vcc vss\nr1 vcc vss 3k\n.ends\n"
                          ".subckt blk2 a vdd vss\nr1 vdd vss 1k\n.ends")
    text, meters = blockpower.metered(small)
    names = blockpower.vectors(meters, path="xtop")
    deck = text + ("vdd vdd 0 1.2\nvcc vcc 0 3.3\nxtop a vdd vcc 0 decalock\n"
                   ".control\nop\nprint %s\n.endc\n.end\n" % " ".join(names))
    (tmp_path / "deck.sp").write_text(deck)
    out = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                         text=True, timeout=60).stdout
    read = {}
    for line in out.splitlines():
        for name in names:
            if line.strip().startswith(name + " ="):
                read[name] = float(line.split("=")[1])
    assert read["i(v.xtop.vm_xone_vcc)"] == pytest.approx(1.1e-3, rel=1e-3)
    assert read["i(v.xtop.vm_xtwo_vdd)"] == pytest.approx(1.2e-3, rel=1e-3)


def test_mean_current_of_a_known_wave():
    t = np.linspace(0.0, 10e-9, 10001)
    square = np.where((t * 1e9) % 2 < 1, 4e-3, 0.0)          # 4 mA half the time: 2 mA
    flat = np.full_like(t, 1.5e-3)
    got = blockpower.block_currents(t, {("xa", "vcc"): square, ("xb", "vdd"): flat}, 0.0, 10e-9)
    assert got[("xa", "vcc")] == pytest.approx(2.0, rel=0.01)
    assert got[("xb", "vdd")] == pytest.approx(1.5, rel=1e-6)


def test_a_garbled_or_short_meter_fails():
    t = np.linspace(0.0, 10e-9, 101)
    bad = np.full_like(t, 1e-3)
    bad[5] = np.nan
    with pytest.raises(MeasureError, match="garbled"):
        blockpower.block_currents(t, {("xa", "vcc"): bad}, 0.0, 10e-9)
    with pytest.raises(MeasureError):
        blockpower.block_currents(t, {("xa", "vcc"): bad[:50]}, 0.0, 10e-9)
    with pytest.raises(MeasureError):
        blockpower.block_currents(t, {("xa", "vcc"): np.ones_like(t)}, 0.0, 20e-9)


def currents():
    base = {(instance, supply): 0.01 for instance in blockpower.BUDGETS for supply in ("vdd", "vcc")}

    return base


def test_table_flags_a_block_over_its_total_and_not_under():
    rows = blockpower.table(currents() | {("xpulse", "vcc"): 2.6,
                                                              ("xreplica", "vcc"): 2.4},
                            {"vdd": 1.2, "vcc": 3.3})
    by = {row["instance"]: row for row in rows}
    assert by["xpulse"]["over"] and not by["xreplica"]["over"]
    assert by["xpulse"]["mw"] == pytest.approx(2.6 * 3.3 + 0.01 * 1.2, rel=1e-3)
    assert blockpower.figures(rows)["blocks_over_budget"] == 1
    assert blockpower.figures(rows)["i_pulse_ma"] == pytest.approx(2.61, rel=1e-3)
    # the other order: the replica over, the pulse generator under
    rows = blockpower.table(currents() | {("xpulse", "vcc"): 2.4, ("xreplica", "vcc"): 2.6},
                            {"vdd": 1.2, "vcc": 3.3})
    by = {row["instance"]: row for row in rows}
    assert by["xreplica"]["over"] and not by["xpulse"]["over"]


def test_table_judges_a_supply_budget_on_its_own_supply():
    rows = blockpower.table(currents() | {("xrefc2c", "vcc"): 0.35, ("xrefc2c", "vdd"): 0.2},
                            {"vdd": 1.2, "vcc": 3.3})
    row = [r for r in rows if r["instance"] == "xrefc2c"][0]
    assert row["over"] == ["vcc 0.350 mA > 0.300"]
    rows = blockpower.table(currents() | {("xrefc2c", "vcc"): 0.2, ("xrefc2c", "vdd"): 0.35},
                            {"vdd": 1.2, "vcc": 3.3})
    row = [r for r in rows if r["instance"] == "xrefc2c"][0]
    assert row["over"] == ["vdd 0.350 mA > 0.300"]


def test_table_fails_on_a_block_with_no_current():
    partial = {key: value for key, value in currents().items() if key[0] != "xbbpd"}
    with pytest.raises(MeasureError, match="xbbpd"):
        blockpower.table(partial, {"vdd": 1.2, "vcc": 3.3})


def test_meters_must_sum_to_the_rails():
    measured = {("xa", "vdd"): 3.0, ("xb", "vdd"): 2.0, ("xa", "vcc"): 10.0}
    blockpower.check_sum(measured, {"vdd": 5.0, "vcc": 10.0})
    with pytest.raises(MeasureError, match="vdd"):
        blockpower.check_sum(measured, {"vdd": 5.3, "vcc": 10.0})
    with pytest.raises(MeasureError, match="vcc"):
        blockpower.check_sum(measured, {"vdd": 5.0, "vcc": 9.0})


def test_each_bias_line_goes_to_one_block_of_the_top():
    lines = blockpower.receivers(top_text())
    assert lines["ib_pg"] == "xpulse" and lines["ib_rep"] == "xreplica"
    assert lines["ib_div1"] == lines["ib_div2"] == lines["ib_c2co"] == "xdivider"
    assert len(lines) == 11
    _, meters = blockpower.metered(top_text())
    assert {m[1] for m in meters if m[0] == "xbias" and m[1].startswith("ib_")} == set(lines)


def test_a_bias_line_to_two_blocks_fails():
    text = SMALL.replace("xone  a    vcc", "xone  ib_x vcc").replace("xtwo  a    vdd", "xtwo  ib_x vdd")
    with pytest.raises(MeasureError, match="ib_x"):
        blockpower.receivers(text)


def test_a_bias_lines_current_moves_from_the_bias_block_to_its_taker():
    measured = currents() | {("xbias", "vcc"): 0.6, ("xbias", "ib_pg"): 0.05, ("xpulse", "vcc"): 2.0}
    rows = blockpower.table(measured, {"vdd": 1.2, "vcc": 3.3}, {"ib_pg": "xpulse"})
    by = {row["instance"]: row for row in rows}
    assert by["xbias"]["ma"]["vcc"] == pytest.approx(0.55, abs=1e-4)
    assert by["xpulse"]["ma"]["vcc"] == pytest.approx(2.05, abs=1e-4)
    # a line with no meter current, or a metered line with no taker, fails
    with pytest.raises(MeasureError, match="ib_rep"):
        blockpower.table(measured, {"vdd": 1.2, "vcc": 3.3}, {"ib_pg": "xpulse", "ib_rep": "xreplica"})
    with pytest.raises(MeasureError, match="ib_pg"):
        blockpower.table(measured, {"vdd": 1.2, "vcc": 3.3}, {})


def test_the_oscillators_bias_line_comes_from_vdd_and_a_wrong_rail_fails():
    measured = currents() | {("xbias", "vcc"): 0.6, ("xbias", "vdd"): 0.06,
                             ("xbias", "ib_vco"): 0.05, ("xbias", "ib_pg"): 0.05}
    rows = blockpower.table(measured, {"vdd": 1.2, "vcc": 3.3}, {"ib_vco": "xvco", "ib_pg": "xpulse"})
    by = {row["instance"]: row for row in rows}
    assert by["xbias"]["ma"]["vdd"] == pytest.approx(0.01, abs=1e-4)
    assert by["xbias"]["ma"]["vcc"] == pytest.approx(0.55, abs=1e-4)
    assert by["xvco"]["ma"]["vdd"] == pytest.approx(0.06, abs=1e-4)
    # more taken from a rail than the bias block drew from it
    measured[("xbias", "vdd")] = 0.02
    with pytest.raises(MeasureError, match="negative"):
        blockpower.table(measured, {"vdd": 1.2, "vcc": 3.3}, {"ib_vco": "xvco", "ib_pg": "xpulse"})


def test_a_block_that_returns_current_to_a_rail_is_no_error():
    measured = currents() | {("xreplica", "vdd"): -0.05}
    rows = blockpower.table(measured, {"vdd": 1.2, "vcc": 3.3})
    row = [r for r in rows if r["instance"] == "xreplica"][0]
    assert row["ma"]["vdd"] == pytest.approx(-0.05)
