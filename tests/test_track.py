# ---------------------------------------------------------------------------
# test_track.py  tracking integrator: Icarus bench and ngspice co-simulation
# ---------------------------------------------------------------------------
import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from benches import measure
from benches.spice import read_raw

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl")
DECK = os.path.join(ROOT, "benches", "track_cosim.sp")

ONE = 128                  # accumulator units in one LSB
TOP = 64 * ONE - 1
VDD = 1.2
PRESET = 37                # as set in the deck
SHIFT = 2


class CheckError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Reference integrator and waveform decoding
# ---------------------------------------------------------------------------
def integrate(samples, preset, shift):
    """DAC code after each CLK_CTRL edge; samples are (rst_n, bb, freeze, dither)."""
    if not 0 <= preset <= 63 or not 0 <= shift <= 7:
        raise CheckError("preset or shift out of range")
    loaded, accumulator, residue, code = False, 0, 0, preset
    codes = []
    for rst_n, bb, freeze, dither in samples:
        if not rst_n:
            loaded, residue, code = False, 0, preset
        elif not loaded:
            loaded, accumulator, code = True, preset * ONE + ONE // 2, preset
        elif not freeze:
            step = ONE >> shift
            accumulator = max(accumulator - step, 0) if bb else min(accumulator + step, TOP)
            whole = accumulator // ONE
            if dither:
                total = residue + accumulator % ONE
                residue = total % ONE
                code = 63 if whole == 63 else whole + total // ONE
            else:
                residue, code = 0, whole
        codes.append(code)
    return codes


def levels(t, v, times, vdd):
    """Logic levels at the given times; a level between 10% and 90% of vdd is refused."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise CheckError("trace missing or misshapen")
    if not (np.all(np.isfinite(v)) and np.all(np.diff(t) > 0)):
        raise CheckError("trace holds NaN or time that does not increase")
    times = np.asarray(times, dtype=float)
    if times.size == 0 or times.min() < t[0] or times.max() > t[-1]:
        raise CheckError("sample time outside the trace")
    value = np.interp(times, t, v)
    undefined = (value > 0.1 * vdd) & (value < 0.9 * vdd)
    if np.any(undefined):
        raise CheckError("undefined level at %s" % times[undefined][:3])
    return value >= 0.5 * vdd


def codes(wave, times, vdd, bits=("d5", "d4", "d3", "d2", "d1", "d0")):
    """DAC codes from the bit nodes, MSB first."""
    code = np.zeros(np.size(times), dtype=int)
    for name in bits:
        if "v(%s)" % name not in wave:
            raise CheckError("no vector v(%s)" % name)
        code = 2 * code + levels(wave["time"], wave["v(%s)" % name], times, vdd)
    return code


def edges(wave, vdd):
    """Rising CLK_CTRL crossings of vdd/2."""
    if "v(clk_ctrl)" not in wave:
        raise CheckError("no vector v(clk_ctrl)")
    found = measure.crossings(wave["time"], wave["v(clk_ctrl)"], vdd / 2, 1)
    if found.size < 2:
        raise CheckError("no clock in the run")
    return found


# ---------------------------------------------------------------------------
# Known answers of the helpers
# ---------------------------------------------------------------------------
def test_integrate_known_answers():
    fast = [(1, 1, 0, 0)] * 12
    assert integrate([(1, 0, 0, 0)] + fast, 37, 2)[-1] == 34
    assert integrate([(1, 0, 0, 0)] + fast, 37, 3)[-1] == 36
    assert integrate([(1, 1, 0, 0)] + [(1, 0, 0, 0)] * 100, 60, 0)[-1] == 63
    assert integrate([(1, 0, 0, 0)] + [(1, 1, 0, 0)] * 100, 2, 0)[-1] == 0
    frozen = integrate([(1, 0, 0, 0)] + [(1, 1, 1, 0)] * 9, 20, 0)
    assert frozen == [20] * 10
    dithered = integrate([(1, 0, 0, 1)] + [(1, n % 2, 0, 1) for n in range(1024)], 10, 7)
    assert abs(np.mean(dithered[1:]) - (10.5 + 0.5 / ONE)) < 2.0 / 1024


def test_integrate_refuses_a_bad_preset():
    with pytest.raises(CheckError):
        integrate([(1, 0, 0, 0)], 64, 2)


def synthetic(code, vdd=VDD):
    t = np.linspace(0, 10e-9, 101)
    wave = {"time": t}
    for bit in range(6):
        high = (code >> bit) & 1
        wave["v(d%d)" % bit] = np.full(t.size, vdd if high else 0.0)
    return wave


def test_codes_reads_msb_first():
    # 37 read LSB first would be 41
    assert codes(synthetic(37), [5e-9], VDD)[0] == 37
    assert codes(synthetic(41), [5e-9], VDD)[0] == 41


def test_codes_refuse_a_missing_bit():
    wave = synthetic(37)
    del wave["v(d3)"]
    with pytest.raises(CheckError):
        codes(wave, [5e-9], VDD)


def test_levels_refuse_a_half_level():
    wave = synthetic(37)
    wave["v(d2)"][50] = 0.6
    with pytest.raises(CheckError):
        codes(wave, [5e-9], VDD)


def test_levels_refuse_nan_and_outside_times():
    wave = synthetic(37)
    with pytest.raises(CheckError):
        codes(wave, [20e-9], VDD)
    wave["v(d0)"][3] = np.nan
    with pytest.raises(CheckError):
        codes(wave, [5e-9], VDD)


# ---------------------------------------------------------------------------
# Icarus bench
# ---------------------------------------------------------------------------
def run_bench(folder, track_source):
    image = os.path.join(str(folder), "track_tb.vvp")
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", image,
                            os.path.join(RTL, "track_tb.sv"), track_source],
                           capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, timeout=300)
    found = re.search(r"^failures = (\d+)$", run.stdout, re.M)
    return run.returncode, (int(found.group(1)) if found else None), run.stdout


def test_bench_passes(tmp_path):
    code, failures, log = run_bench(tmp_path, os.path.join(RTL, "track.sv"))
    assert code == 0 and failures == 0, log[-2000:]
    assert re.search(r"^unknown_outputs = 0$", log, re.M)


def test_make_rule_passes():
    done = subprocess.run(["make", "-s", "-f", "rtl/rtl.mk", "track-test"], cwd=ROOT,
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]


# Each planted bug is applied to a copy whose first line says so.
PLANTED = {
    "swapped sign": ("if (bb)\n", "if (!bb)\n"),
    "step a factor of 2 off": ("3'(FRACTION) - shift", "3'(FRACTION) - shift - 3'd1"),
    "no bottom saturation": ("(accumulator < step) ? '0 : accumulator - step",
                             "accumulator - step"),
    "no dither carry": ("assign carry        = dither & sum[FRACTION];",
                        "assign carry        = 1'b0;"),
    "fraction loads at zero": ("{preset, 1'b1, {(FRACTION-1){1'b0}}}",
                               "{preset, 1'b0, {(FRACTION-1){1'b0}}}"),
    "freeze ignored": ("end else if (!freeze) begin", "end else begin"),
    "preset only from the clock": ("assign dac         = loaded ? code : preset;",
                                   "assign dac         = code;"),
}


@pytest.mark.parametrize("name", sorted(PLANTED))
def test_bench_catches(tmp_path, name):
    old, new = PLANTED[name]
    with open(os.path.join(RTL, "track.sv")) as handle:
        source = handle.read()
    assert source.count(old) == 1, "planted bug no longer applies: %s" % name
    copy = tmp_path / "track.sv"
    copy.write_text("// deliberate test bug: %s\n" % name + source.replace(old, new))
    code, failures, log = run_bench(tmp_path, str(copy))
    assert code != 0 and failures, "%s passed the bench" % name


def test_synthesis_check_passes_and_catches_a_latch(tmp_path):
    check = ("read_slang {0}; hierarchy -check -top track; proc; opt; check -assert; "
             "select -assert-none t:$dlatch t:$adlatch t:$aldff t:$dffsr t:$sr")
    good = subprocess.run(["yosys", "-q", "-p", check.format(os.path.join(RTL, "track.sv"))],
                          capture_output=True, text=True, timeout=120)
    assert good.returncode == 0, good.stdout + good.stderr
    with open(os.path.join(RTL, "track.sv")) as handle:
        source = handle.read()
    old = "    assign integer_part = next_accumulator[WIDTH-1:FRACTION];\n"
    new = ("    always_latch if (clock) integer_part = next_accumulator[WIDTH-1:FRACTION];\n")
    assert source.count(old) == 1
    copy = tmp_path / "track.sv"
    copy.write_text("// deliberate test bug: a latch\n" + source.replace(old, new))
    bad = subprocess.run(["yosys", "-q", "-p", check.format(str(copy))],
                         capture_output=True, text=True, timeout=120)
    assert bad.returncode != 0


# ---------------------------------------------------------------------------
# ngspice co-simulation
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def cosim(tmp_path_factory):
    folder = tmp_path_factory.mktemp("track_cosim")
    image = folder / "track_cosim.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image),
                            os.path.join(RTL, "track_cosim.sv"), os.path.join(RTL, "track.sv")],
                           capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stderr
    shutil.copy(DECK, folder / "track_cosim.sp")
    run = subprocess.run(["ngspice", "-b", "track_cosim.sp"], cwd=str(folder),
                         capture_output=True, text=True, timeout=300)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log[-2000:]
    assert not re.search(r"^Error|failed|can not be reused|mismatched", log, re.I | re.M), log[-2000:]
    figures = dict(re.findall(r"^(vtune_\w+)\s*=\s*([-+0-9.eE]+)", log, re.M))
    wave = read_raw(str(folder / "track_cosim.raw"))
    return wave, {key: float(value) for key, value in figures.items()}


def test_cosim_starts_settled_at_the_preset(cosim):
    wave, figures = cosim
    assert codes(wave, [0.0], VDD)[0] == PRESET
    assert figures["vtune_start"] == pytest.approx(PRESET / 64 * VDD, abs=1e-6)
    assert figures["vtune_reset_max"] - figures["vtune_reset_min"] < 1e-3


def sampled(wave):
    clock = edges(wave, VDD)
    clock = clock[clock + 5e-9 < wave["time"][-1]]
    inputs = [levels(wave["time"], wave["v(%s)" % name], clock, VDD)
              for name in ("rst_n", "bb", "freeze", "dither")]
    return clock, list(zip(*inputs)), codes(wave, clock + 5e-9, VDD)


def test_cosim_follows_the_reference(cosim):
    wave, _ = cosim
    clock, samples, seen = sampled(wave)
    assert clock.size == 53
    assert list(seen) == integrate(samples, PRESET, SHIFT)


def test_cosim_known_answers(cosim):
    wave, _ = cosim
    clock, samples, seen = sampled(wave)
    at = {int(round((edge - 5e-9) / 10e-9)): code for edge, code in zip(clock, seen)}
    # edge n at 5 + 10 n ns; preset loads at edge 2
    assert at[2] == PRESET
    # 12 fast edges at 2^-2 move 37.5 to 34.5
    assert at[14] == 34
    # 8 slow edges move it to 36.5
    assert at[22] == 36
    assert {at[n] for n in range(23, 37)} == {36}
    # dither on from edge 37: accumulator between 36.25 and 36.5
    dithered = [at[n] for n in range(37, 53)]
    assert set(dithered) <= {36, 37}
    assert abs(sum(dithered) - 16 * 36.375) <= 1.0


def test_cosim_check_catches_a_deck_without_the_inversion(tmp_path):
    with open(DECK) as handle:
        deck = handle.read()
    old = "[~code5 code4 code3 ~code2 code1 ~code0 rail_d]"
    assert deck.count(old) == 1
    deck = deck.replace(old, "[code5 code4 code3 code2 code1 code0 rail_d]")
    (tmp_path / "track_cosim.sp").write_text(
        "* deliberate test bug: preset ones not inverted\n" + deck)
    build = subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "track_cosim.vvp"),
                            os.path.join(RTL, "track_cosim.sv"), os.path.join(RTL, "track.sv")],
                           capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["ngspice", "-b", "track_cosim.sp"], cwd=str(tmp_path),
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, (run.stdout + run.stderr)[-2000:]
    wave = read_raw(str(tmp_path / "track_cosim.raw"))
    # the operating point sees the d_cosim outputs at zero
    assert codes(wave, [0.0], VDD)[0] == 0
    clock, samples, seen = sampled(wave)
    assert list(seen) != integrate(samples, PRESET, SHIFT)
