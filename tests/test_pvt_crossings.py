# ---------------------------------------------------------------------------
# test_pvt_crossings.py  reading the crossings runs and the resistor corner
# ---------------------------------------------------------------------------
import pytest

from benches import pvt_crossings as pc
from benches import spice

MET = ("bankcell slow_cold: roff_err_pct=1.9248, ron_err_pct=2.4694\n"
       "row bank_roff, met on the schematic: 1.92479 % (at most 10) at slow_cold\n"
       "row bank_ron, met on the schematic: 2.46939 % (at most 10) at slow_cold\n"
       "Not a sign-off.\n")
MISSED = "row bank_ron, missed on the schematic: 12.5 % (at most 10) at slow_cold\n"


def test_rows_and_figures_of_a_run():
    rows, figures = pc.parse("bankcell", "slow_cold", MET)
    assert [name for name, _, _ in rows] == ["bank_roff", "bank_ron"]
    assert figures == {"roff_err_pct": "1.9248", "ron_err_pct": "2.4694"}
    result = {"error": None, "rows": rows, "figures": figures}
    assert pc.verdict(result) == "met"


@pytest.mark.parametrize("order", [(MET, MISSED), (MISSED, MET)])
def test_one_missed_row_makes_the_run_missed_in_either_order(order):
    rows, _ = pc.parse("bankcell", "slow_cold", "".join(order))
    assert pc.verdict({"error": None, "rows": rows, "figures": {}}) == "missed"


def test_another_corners_figures_are_not_taken():
    text = "bankcell fast_hot_low: roff_err_pct=3.0\n" + MISSED
    _, figures = pc.parse("bankcell", "slow_cold", text)
    assert figures == {}


@pytest.mark.parametrize("text", ["", "Traceback (most recent call last):\n  boom\n",
                                  "bankcell slow_cold: roff_err_pct\n"])
def test_empty_or_garbled_output_fails(text):
    with pytest.raises(pc.CrossingError):
        pc.parse("bankcell", "slow_cold", text)


def test_a_failed_run_is_listed_as_no_result():
    result = {"bench": "bankcell", "corner": "slow_cold", "error": "bankcell slow_cold: no row",
              "rows": [], "figures": {}, "date": "2026-01-01"}
    assert pc.verdict(result) == "no result"
    text = pc.table([result])
    assert "no row" in text and "Not run: bankcell at fast_hot_low" in text


def _header(tmp_path, lines):
    path = tmp_path / "header.spice"
    path.write_text("* c\n" + "".join(".lib /x/cornerMOSlv.lib mos_ss\n" if l is None else l
                                        for l in lines))
    return str(path)


@pytest.mark.parametrize("corner", ["typ", "wcs", "bcs"])
def test_resistor_corner_from_the_header(tmp_path, corner):
    header = _header(tmp_path, [None, ".lib /opt/k/models/cornerRES.lib res_%s\n" % corner])
    assert spice.resistor_corner(header) == corner


def test_resistor_corner_missing_or_twice_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.resistor_corner(_header(tmp_path, [None]))
    twice = ".lib /k/cornerRES.lib res_wcs\n.lib /k/cornerRES.lib res_bcs\n"
    with pytest.raises(spice.SimulationError):
        spice.resistor_corner(_header(tmp_path, [twice]))
    with pytest.raises(spice.SimulationError):
        spice.resistor_corner(str(tmp_path / "none.spice"))


def test_row_states():
    assert pc.judged_ok("met on the schematic")
    assert pc.judged_ok("measured on the schematic")
    assert not pc.judged_ok("missed on the schematic")
    assert not pc.judged_ok("not measured")


def test_a_bench_without_rows_is_not_called_met():
    _, figures = pc.parse("bias", "slow_cold", "bias slow_cold: vbg_v=1.05\n")
    result = {"bench": "bias", "corner": "slow_cold", "error": None, "rows": [], "figures": figures}
    assert pc.verdict(result) == "figures only"


def test_each_crossing_runs_at_its_own_temperature():
    temperatures = {corner: pc.temperature(corner) for corner in pc.CORNERS}
    assert temperatures == {"slow_cold": -40, "fast_hot_low": 125,
                            "slow_fast_passives": 125, "fast_slow_passives": -40}


def test_unknown_crossing_fails():
    with pytest.raises(pc.CrossingError):
        pc.temperature("slow_warm")
