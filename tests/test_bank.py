# ---------------------------------------------------------------------------
# test_bank.py  known-answer tests of the switched-capacitor equivalents
# ---------------------------------------------------------------------------
import math

import numpy as np

import pytest

from model import bank

OMEGA = 1e11          # rad/s, round numbers for hand working


# on state
def test_on_resistance_by_hand():
    # 1/(1e22 * 1e-28 * 50) = 20 kohm
    assert bank.on_resistance(OMEGA, 10e-15, 50.0) == pytest.approx(20e3, rel=1e-9)


def test_on_resistance_falls_as_the_square_of_c_sw():
    assert bank.on_resistance(OMEGA, 20e-15, 50.0) == pytest.approx(5e3, rel=1e-9)


def test_on_quality_by_hand():
    assert bank.on_quality(OMEGA, 10e-15, 50.0) == pytest.approx(20.0, rel=1e-9)


# off state
def test_off_chain_by_hand():
    # Q_P = 5; R_Bs = 10k/26; C_PARs = 5.2 fF; C_OFFs = 52/15.2 fF; Q_S = 7.6
    state = bank.off_state(OMEGA, 10e-15, 5e-15, 10e3)
    assert state.q_p == pytest.approx(5.0, rel=1e-9)
    assert state.r_bs == pytest.approx(384.615, rel=1e-5)
    assert state.c_pars == pytest.approx(5.2e-15, rel=1e-9)
    assert state.c_offs == pytest.approx(3.42105e-15, rel=1e-5)
    assert state.q_s == pytest.approx(7.6, rel=1e-6)
    assert state.c_off == pytest.approx(3.36283e-15, rel=1e-5)
    assert state.r_off == pytest.approx(22600.0, rel=1e-6)


def test_off_limit_by_hand():
    assert bank.off_resistance_limit(10e-15, 5e-15, 10e3) == pytest.approx(22500.0, rel=1e-9)


@pytest.mark.parametrize("r_b", [30e3, 100e3, 1e6])
def test_chain_tends_to_the_limit(r_b):
    # relative gap is 1/Q_P^2 to first order
    c_sw, c_par = 10e-15, 5e-15
    chain = bank.off_state(OMEGA, c_sw, c_par, r_b).r_off
    limit = bank.off_resistance_limit(c_sw, c_par, r_b)
    q_p = OMEGA * c_par * r_b
    assert abs(chain / limit - 1) < 1.5 / q_p ** 2
    assert chain > limit


def test_off_capacitance_is_the_series_pair_at_high_q():
    state = bank.off_state(OMEGA, 10e-15, 5e-15, 1e7)
    assert state.c_off == pytest.approx(10e-15 * 5e-15 / 15e-15, rel=1e-4)


def test_differential_pair_of_a_half_circuit():
    r, c = bank.differential(100.0, 10e-15)
    assert r == pytest.approx(200.0)
    assert c == pytest.approx(5e-15)


# indirect noise
def test_indirect_noise_by_hand():
    # 1 fF/V through (1/2)^2, a quarter of it differential: 1e-4 of 10 GHz a volt,
    # 1 MHz/V; 1e-16 V^2/Hz at 1 MHz offset: 1e-4/(2e12) = -163.0 dBc/Hz
    value = bank.indirect_noise_dbc(1e6, 10e9, 1e-15, 10e-15, 10e-15, 312.5e-15, 1e-16)
    assert value == pytest.approx(-163.01, abs=0.01)


def test_indirect_noise_of_a_shared_node_is_6_db_up():
    one = bank.indirect_noise_dbc(1e6, 10e9, 1e-15, 10e-15, 10e-15, 312.5e-15, 1e-16, 1)
    both = bank.indirect_noise_dbc(1e6, 10e9, 1e-15, 10e-15, 10e-15, 312.5e-15, 1e-16, 2)
    assert both - one == pytest.approx(6.02, abs=0.01)


def test_indirect_noise_falls_20_db_a_decade_of_offset():
    near = bank.indirect_noise_dbc(1e5, 10e9, 1e-15, 10e-15, 10e-15, 312.5e-15, 1e-16)
    far = bank.indirect_noise_dbc(1e6, 10e9, 1e-15, 10e-15, 10e-15, 312.5e-15, 1e-16)
    assert near - far == pytest.approx(20.0, abs=1e-9)


@pytest.mark.parametrize("k_par, sides", [(0.0, 1), (-1e-15, 1), (float("nan"), 1), (1e-15, 3)])
def test_indirect_noise_refuses_garbled_input(k_par, sides):
    with pytest.raises(ValueError):
        bank.indirect_noise_dbc(1e6, 10e9, k_par, 10e-15, 10e-15, 312.5e-15, 1e-16, sides)


# tank
def test_tank_frequency_by_hand():
    # 0.45 nH differential with 687 fF a side: 1/(2 pi sqrt(0.225n * 687f))
    assert bank.tank_frequency(0.45e-9, 687e-15) == pytest.approx(12.8012e9, rel=1e-4)


def test_code_steps_by_hand():
    freq, steps = bank.code_steps([1e-15, 11e-15], 0.45e-9, 686e-15)
    assert freq[0] > freq[1]
    assert steps[0] == pytest.approx(0.0072249, rel=1e-3)


def test_code_steps_are_positive_for_rising_capacitance_and_negative_otherwise():
    _, up = bank.code_steps([10e-15, 20e-15], 0.45e-9, 677e-15)
    _, down = bank.code_steps([20e-15, 10e-15], 0.45e-9, 677e-15)
    assert up[0] > 0 > down[0]
    assert up[0] == pytest.approx(-down[0], rel=1e-9)


# garbled inputs
@pytest.mark.parametrize("args", [
    (OMEGA, 0.0, 50.0),
    (OMEGA, -10e-15, 50.0),
    (OMEGA, float("nan"), 50.0),
    (OMEGA, 10e-15, 0.0),
    (0.0, 10e-15, 50.0),
    (OMEGA, None, 50.0),
    (OMEGA, "ten", 50.0),
    (OMEGA, 10e-15, float("inf")),
])
def test_on_state_refuses_garbled_input(args):
    with pytest.raises(ValueError):
        bank.on_resistance(*args)


@pytest.mark.parametrize("args", [
    (OMEGA, 10e-15, 0.0, 10e3),
    (OMEGA, 10e-15, -5e-15, 10e3),
    (OMEGA, 0.0, 5e-15, 10e3),
    (OMEGA, 10e-15, 5e-15, float("nan")),
    (OMEGA, 10e-15, 5e-15, -10e3),
])
def test_off_state_refuses_garbled_input(args):
    with pytest.raises(ValueError):
        bank.off_state(*args)
    with pytest.raises(ValueError):
        bank.off_resistance_limit(*args[1:])


@pytest.mark.parametrize("c_bank", [[], [10e-15], [10e-15, float("nan")], [10e-15, -1e-15]])
def test_code_steps_refuse_garbled_input(c_bank):
    with pytest.raises(ValueError):
        bank.code_steps(c_bank, 0.45e-9, 600e-15)


# bench readings
from benches import bank_ac, bankcell  # noqa: E402
from benches.spice import SimulationError  # noqa: E402

NETLIST = """* cells
.subckt capbank_cell p n b vdd vss
+ csw_w=2u sw_w=10u   $ unit
xsw  intp b intm vss sg13_lv_nmos w={sw_w} l=0.13u ng=4
* a comment
xcp  intp p cap_cmim w={csw_w} l={csw_w}
.ends capbank_cell
.subckt capbank p n b1 b0 vdd vss
xb0 p n b0 vdd vss capbank_cell csw_w=2u
xb1 p n b1 vdd vss capbank_cell csw_w=3u sw_w=20u
xwp p vss cparasitic c=4f
.ends capbank
"""


def test_subcircuit_reads_header_and_elements():
    header, elements = bankcell.subcircuit(NETLIST, "capbank_cell")
    assert header == {"csw_w": "2u", "sw_w": "10u"}
    assert sorted(elements) == ["xcp", "xsw"]
    nodes, model, rest = bankcell.split_element(elements["xsw"])
    assert nodes == ["intp", "b", "intm", "vss"]
    assert model == "sg13_lv_nmos"
    assert rest[0] == "w={sw_w}"


def test_weights_come_from_the_bank_in_order():
    found = bankcell.weights(NETLIST)
    assert [name for name, _ in found] == ["xb0", "xb1"]
    assert found[1][1] == {"csw_w": "3u", "sw_w": "20u"}


def test_missing_subcircuit_fails():
    with pytest.raises(SimulationError):
        bankcell.subcircuit(NETLIST, "capbank_switch")


def lossy_pair(conductance, capacitance, swap=False):
    # a floating G || C between p and n, driven at +-0.5 V
    y = conductance + 1j * bankcell.OMEGA * capacitance
    plus, minus = (0.5, -0.5) if not swap else (-0.5, 0.5)
    return {"i(vp)": np.array([-(plus - minus) * y]),
            "v(p)": np.array([plus + 0j]), "v(n)": np.array([minus + 0j])}


def test_half_admittance_of_a_floating_pair_doubles_it():
    raw = lossy_pair(1e-4, 5e-15)
    y = bankcell.half_admittance(raw, "i(vp)", "v(p)", "v(n)")
    assert y.real == pytest.approx(2e-4)
    assert y.imag / bankcell.OMEGA == pytest.approx(10e-15)


def test_half_admittance_refuses_a_sign_error():
    raw = lossy_pair(1e-4, 5e-15)
    raw["i(vp)"] = -raw["i(vp)"]
    with pytest.raises(ValueError):
        bankcell.half_admittance(raw, "i(vp)", "v(p)", "v(n)")


def test_half_admittance_is_the_same_driven_either_way():
    y = bankcell.half_admittance(lossy_pair(1e-4, 5e-15, swap=True), "i(vp)", "v(p)", "v(n)")
    assert y.imag / bankcell.OMEGA == pytest.approx(10e-15)


def stress_raw(vdd=1.2, worst_code=None, gate_over=0.0, dip=0.0, swing=bank_ac.SWING):
    time = np.linspace(0, bank_ac.STRESS_SPAN, 2001)
    wave = np.sin(2 * np.pi * bank_ac.FREQ * time)
    raw = {"time": time + 0j}
    for code in bank_ac.STRESS_CODES:
        name = "s%d" % code
        raw["v(p%s)" % name] = vdd + swing * wave + 0j
        raw["v(n%s)" % name] = vdd - swing * wave + 0j
        for cell in range(bank_ac.BITS):
            on = (code >> cell) & 1
            raw["v(%s_b%d)" % (name, cell)] = np.full(time.shape, vdd if on else 0.0) + 0j
            middle = 0.0 if on else vdd / 2
            ripple = 0.0 if on else 0.3
            raw["v(x%s.xb%d.intp)" % (name, cell)] = middle + ripple * wave + 0j
            raw["v(x%s.xb%d.intm)" % (name, cell)] = middle - ripple * wave + 0j
            raw["v(x%s.xb%d.x)" % (name, cell)] = np.full(time.shape, middle) + 0j
            raw["v(x%s.xb%d.y)" % (name, cell)] = np.full(time.shape, vdd if not on else 0.0) + 0j
        if code == worst_code:
            raw["v(xs%d.xb0.intp)" % code] = raw["v(xs%d.xb0.intp)" % code] - dip
            raw["v(s%d_b0)" % code] = raw["v(s%d_b0)" % code] + gate_over
    return raw


def test_stress_of_a_clean_bank():
    oxide, forward = bank_ac.stress(stress_raw(), 1.2)
    assert oxide == pytest.approx(1.2, abs=1e-6)
    assert forward == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("code", [31, 21])
def test_stress_finds_the_worst_cell_wherever_it_is(code):
    # b0 on in both codes: the gate at 1.25 V over a drain dipping to -0.1 V
    oxide, forward = bank_ac.stress(stress_raw(worst_code=code, dip=0.1, gate_over=0.05), 1.2)
    assert oxide == pytest.approx(1.35, abs=2e-3)
    assert forward == pytest.approx(0.1, abs=2e-3)


def test_stress_refuses_a_short_swing():
    with pytest.raises(ValueError):
        bank_ac.stress(stress_raw(swing=0.4), 1.2)


def test_stress_refuses_a_missing_net():
    raw = stress_raw()
    del raw["v(xs10.xb3.intm)"]
    with pytest.raises(KeyError):
        bank_ac.stress(raw, 1.2)
