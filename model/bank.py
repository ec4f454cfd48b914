# ---------------------------------------------------------------------------
# bank.py  switched-capacitor cell equivalents and bank steps
# ---------------------------------------------------------------------------
"""Narrow-band equivalents of one switched-capacitor cell.

After "Low Phase Noise Ku-Band VCO With Optimal Switched-Capacitor Bank
Design", section II.  Units are SI.  Every cell quantity is a half-circuit
one (from a tank node to the differential virtual ground), as in the
paper's figures 2 to 5: a cell between p and n has twice the half-circuit
resistance and half its capacitance (see `differential`).

Section II prints the parallel-to-series factors as (Q + 1)^2.  The exact
transformation is 1 + Q^2, used here.  Both tend to Q^2, so the limit
R_OFF = R_B ((C_SW + C_PAR) / C_SW)^2 is the same.
"""
import math
from collections import namedtuple

OffState = namedtuple("OffState", "q_p r_bs c_pars c_offs q_s c_off r_off")


def _positive(**values):
    for name, value in values.items():
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise ValueError("%s is not a number: %r" % (name, value))
        if not math.isfinite(number) or number <= 0:
            raise ValueError("%s must be finite and positive, not %r" % (name, value))


# on state
def on_resistance(omega, c_sw, r_sw):
    """R_ON = 1/(w^2 C_SW^2 R_SW), half circuit; R_SW is half the switch's resistance."""
    _positive(omega=omega, c_sw=c_sw, r_sw=r_sw)
    return 1.0 / (omega ** 2 * c_sw ** 2 * r_sw)


def on_quality(omega, c_sw, r_sw):
    """Q of C_SW in series with R_SW."""
    _positive(omega=omega, c_sw=c_sw, r_sw=r_sw)
    return 1.0 / (omega * c_sw * r_sw)


# off state
def off_state(omega, c_sw, c_par, r_b):
    """The off-state chain of section II, half circuit.

    C_PAR with R_B (its far end an AC ground) becomes a series pair, which
    joins C_SW and turns back into the parallel pair C_OFF, R_OFF.  C_OFFs
    takes the series C_PARs, which eq. 6 writes as C_PAR.
    """
    _positive(omega=omega, c_sw=c_sw, c_par=c_par, r_b=r_b)
    q_p = omega * c_par * r_b
    r_bs = r_b / (1 + q_p ** 2)
    c_pars = c_par * (1 + q_p ** 2) / q_p ** 2
    c_offs = c_sw * c_pars / (c_sw + c_pars)
    q_s = 1.0 / (omega * c_offs * r_bs)
    c_off = c_offs * q_s ** 2 / (1 + q_s ** 2)
    r_off = r_bs * (1 + q_s ** 2)
    return OffState(q_p, r_bs, c_pars, c_offs, q_s, c_off, r_off)


def off_resistance_limit(c_sw, c_par, r_b):
    """R_OFF = R_B((C_SW+C_PAR)/C_SW)^2, half circuit (high Q_P limit)."""
    _positive(c_sw=c_sw, c_par=c_par, r_b=r_b)
    return r_b * ((c_sw + c_par) / c_sw) ** 2


def differential(r_half, c_half):
    """Half-circuit parallel R, C to the pair seen between p and n."""
    _positive(r_half=r_half, c_half=c_half)
    return 2.0 * r_half, 0.5 * c_half


# indirect noise of the bias network
def indirect_noise_dbc(offset, f0, k_par, c_sw, c_par, c_tank_diff, noise_psd, sides=1):
    """Phase noise from a noise voltage on the internal nets, dBc/Hz.

    k_par: dC_PAR/dV (F/V), eq. 12; C_PAR's change reaches the tank as
    C_OFF's through (C_SW/(C_SW+C_PAR))^2, eq. 13; one side moves the
    differential capacitance by a quarter of it, both sides in phase (a
    shared bias node) by half; eq. 14 turns that into frequency, and the
    narrow-band FM of a noise PSD (V^2/Hz, one-sided) gives S_f/(2 f_m^2).
    """
    _positive(offset=offset, f0=f0, k_par=k_par, c_sw=c_sw, c_par=c_par,
              c_tank_diff=c_tank_diff, noise_psd=noise_psd)
    if sides not in (1, 2):
        raise ValueError("sides must be 1 or 2")
    c_off_per_volt = k_par * (c_sw / (c_sw + c_par)) ** 2
    c_diff_per_volt = c_off_per_volt * (0.25 if sides == 1 else 0.5)
    hz_per_volt = f0 * c_diff_per_volt / (2 * c_tank_diff)
    return 10 * math.log10(hz_per_volt ** 2 * noise_psd / (2 * offset ** 2))


# tank
def tank_frequency(l_diff, c_side):
    """Resonance of a differential coil L_diff with C_side on each node."""
    _positive(l_diff=l_diff, c_side=c_side)
    return 1.0 / (2 * math.pi * math.sqrt(0.5 * l_diff * c_side))


def code_steps(c_bank, l_diff, c_rest):
    """Frequencies of the codes in order and each step as a share of the pair's mean.

    c_bank: the bank's capacitance a side at each code; c_rest: the rest of
    the tank a side, fixed.
    """
    if len(c_bank) < 2:
        raise ValueError("need two codes or more")
    _positive(l_diff=l_diff, c_rest=c_rest)
    for code, c in enumerate(c_bank):
        _positive(**{"c_bank[%d]" % code: c})
    freq = [tank_frequency(l_diff, c_rest + c) for c in c_bank]
    steps = [(a - b) / (0.5 * (a + b)) for a, b in zip(freq[:-1], freq[1:])]
    return freq, steps
