# ---------------------------------------------------------------------------
# logic_cases.py  cases of the logic bench (cocotb, Icarus)
# ---------------------------------------------------------------------------
"""Closes decalock_logic's loops around model/plant.py. Each case appends one JSON
record (checks, figures, data) to the file named by $LOGIC_RESULTS."""
import json
import os

import cocotb
from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

from benches import logic_measure as measure
from model.plant import N, CurveError, MeasuredCurve, Parameters, Plant, free_frequency, lock_edges

FIELDS = [("bank", 0, 5), ("dac", 5, 6), ("inj_on", 11, 1), ("out_en", 12, 1),
          ("LOCK", 13, 1), ("LOL", 14, 1), ("REF_LOST", 15, 1), ("CAL_FAIL", 16, 1),
          ("en_vco", 17, 1), ("en_inj", 18, 1), ("en_div", 19, 1), ("en_out", 20, 1),
          ("stby", 21, 1), ("gate_rst", 22, 1)]

F_NOMINAL = 800e6
CONFIRM = 3                    # rtl/cal.sv: codes either side of the chosen one
CAL_LIMIT = 1.6e-3             # s, cold start to LOCK or CAL_FAIL
RELOCK_LIMIT = 60e-6           # s, LOCK again after a wake or a reference return
WAKE_GATE_LIMIT = 100e-9       # s, STANDBY release to out_en
US = 1e-6
NS = 1e-9

CASES = os.environ.get("LOGIC_CASES", os.path.join(
    os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tests", "cases"))


def decode(word):
    return {name: (word >> low) & ((1 << width) - 1) for name, low, width in FIELDS}


class Bench:
    """The plant's pin changes applied in time order, the logic's outputs read back."""

    def __init__(self, dut, case, f_ref, params=None):
        self.dut = dut
        self.case = case
        self.f_ref = f_ref
        self.plant = Plant(f_ref, params)
        self.pins = {"CLK_CTRL": dut.CLK_CTRL, "CLK_WD": dut.CLK_WD, "BB": dut.BB}
        self.word = None
        self.state = {}
        self.log = {name: [] for name, _, _ in FIELDS}
        self.d16 = None
        self.checks = []
        self.figures = {}
        self.data = {}
        self.falling = 0

    # ---- records ----
    def check(self, name, ok, detail=""):
        self.checks.append({"name": name, "ok": bool(ok), "detail": str(detail)})
        if not ok:
            self.dut._log.error("FAIL %s: %s %s", self.case, name, detail)

    def save(self):
        path = os.environ.get("LOGIC_RESULTS")
        if not path:
            raise RuntimeError("LOGIC_RESULTS is not set")
        record = {"case": self.case, "checks": self.checks, "figures": self.figures,
                  "data": self.data}
        with open(path, "a") as handle:
            handle.write(json.dumps(record) + "\n")

    def now(self):
        return get_sim_time("ps") * 1e-12

    def changes(self, name, t0=0.0, t1=float("inf")):
        return [(t, value) for t, value in self.log[name] if t0 <= t <= t1]

    def first(self, name, value, t0=0.0, t1=float("inf")):
        for t, level in self.log[name]:
            if t0 <= t <= t1 and level == value:
                return t
        return None

    def stayed(self, name, value, t0, t1):
        """The pin held `value` over [t0, t1]."""
        return (measure.level_at(self.log[name], t0, name) == value
                and not any(level != value for _, level in self.changes(name, t0, t1)))

    # ---- pins ----
    def sample(self):
        word = int(self.dut.status.value)
        if word == self.word:
            return
        t = int(self.dut.status_time.value) * 1e-12
        fields = decode(word)
        for name, value in fields.items():
            if self.state.get(name) != value:
                self.log[name].append((t, value))
        self.word = word
        self.state = fields
        self.plant.controls(t, bank=fields["bank"], dac=fields["dac"],
                            en_vco=fields["en_vco"], en_div=fields["en_div"],
                            inject=fields["inj_on"] and fields["en_inj"])
        half = int(round(self.plant.d16_half_period() * 1e12))
        if half != self.d16:
            self.d16 = half
            self.dut.d16_half_ps.value = half

    async def run(self, duration, until=None, falling=None):
        """Applies the plant for `duration` s, or until until(state) holds after a change,
        or until `falling` more CLK_CTRL falling edges; returns the time it stopped."""
        t_end = self.now() + duration
        target = None if falling is None else self.falling + falling
        while True:
            event = self.plant.next_event(until=t_end)
            if event is None:
                delay = int(round(t_end * 1e12)) - get_sim_time("ps")
                if delay > 0:
                    await Timer(delay, "ps")
                self.sample()
                return self.now()
            t, pin, value = event
            delay = int(round(t * 1e12)) - get_sim_time("ps")
            if delay > 0:
                await Timer(delay, "ps")
            self.sample()
            if until is not None and until(self.state):
                return self.now()
            self.pins[pin].value = value
            if pin == "CLK_CTRL" and value == 0:
                self.falling += 1
                if target is not None and self.falling >= target:
                    return self.now()

    async def cold_start(self):
        dut = self.dut
        dut.STANDBY.value = 0
        dut.OUT_EN.value = 1
        dut.REG_ADDR.value = 0
        dut.REG_WDATA.value = 0
        dut.REG_WE.value = 0
        dut.d16_half_ps.value = 0
        dut.CLK_CTRL.value = 0
        dut.CLK_WD.value = 0
        dut.BB.value = 0
        dut.RST_N.value = 1
        await Timer(1, "ns")
        dut.RST_N.value = 0
        await self.run(100 * NS)
        dut.RST_N.value = 1
        return self.now()

    # ---- registers, synchronous to CLK_CTRL: driven after a falling edge ----
    async def write(self, address, data):
        await self.run(1 * US, falling=1)
        self.dut.REG_ADDR.value = address
        self.dut.REG_WDATA.value = data
        self.dut.REG_WE.value = 1
        await self.run(1 * US, falling=1)
        self.dut.REG_WE.value = 0

    async def read(self, address):
        await self.run(1 * US, falling=1)
        self.dut.REG_ADDR.value = address
        await self.run(1 * US, falling=2)
        return int(self.dut.REG_RDATA.value)

    # ---- shared steps ----
    async def calibrate(self):
        """Cold start to LOCK or CAL_FAIL; returns (release time, end time)."""
        release = await self.cold_start()
        end = await self.run(CAL_LIMIT, until=lambda s: s["LOCK"] or s["CAL_FAIL"])
        return release, end

    def quiet(self, t0, t1, what):
        """No false REF_LOST or LOL over a stretch with a good reference."""
        self.check("%s: no REF_LOST" % what, self.stayed("REF_LOST", 0, t0, t1))
        self.check("%s: no LOL" % what, self.stayed("LOL", 0, t0, t1))

    async def hold_locked(self, duration, what):
        """Runs locked for `duration`; the output must sit at N*f_ref."""
        self.plant.phase_log = []
        self.plant.record = True
        t0 = self.now()
        t1 = await self.run(duration)
        self.plant.record = False
        self.check("%s: LOCK held" % what, self.stayed("LOCK", 1, t0, t1))
        self.quiet(t0, t1, what)
        # mean over the hold from its end samples: 1 ppm is a tenth of a cycle in 10 us
        samples = [sample for sample in self.plant.phase_log if t0 <= sample[0] <= t1]
        try:
            error = measure.frequency_deviation_pct(samples[:1] + samples[-1:], t0, t1,
                                                    N * self.f_ref)
            self.check("%s: output at 16 f_ref" % what, error < 1e-4, "%.2e %%" % error)
        except measure.MeasureError as failure:
            self.check("%s: output at 16 f_ref" % what, False, failure)
        self.check("%s: free-running error inside the lock range" % what,
                   self.plant.inside_lock_range(),
                   "%.4f %%" % (100 * self.plant.frequency_error()))
        return t1


def nearest_codes(params, target):
    """Nearest bank at DAC 32, then nearest DAC at that bank, by the plant's equation."""
    bank = min(range(32), key=lambda b: abs(free_frequency(params, b, 32) - target))
    dac = min(range(64), key=lambda d: abs(free_frequency(params, bank, d) - target))
    return bank, dac


def corner_parameters(corner, cases=CASES):
    """The plant at a corner: the injection bench's measured g and the tuning bench's
    DAC and bank steps. Raises CurveError if either is missing or garbled."""
    curve = MeasuredCurve.load(os.path.join(cases, "gtheta_%s.json" % corner))
    try:
        with open(os.path.join(cases, "tuning_corners.json")) as handle:
            steps = json.load(handle)[corner]
        dac_gain = float(steps["dac_step_mhz"]) * 1e6
        bank_step = float(steps["bank_step_pct"]) / 100
    except (OSError, ValueError, KeyError, TypeError) as failure:
        raise CurveError("tuning steps of %s: %s" % (corner, failure))
    return Parameters(dac_gain=dac_gain, bank_step=bank_step, curve=curve)


def lock_range_checks(bench, bank, dac):
    """The calibrated code against the lock range of the plant's g at that bank."""
    params = bench.plant.p
    target = N * bench.f_ref
    slow, fast = lock_edges(params)
    errors = [free_frequency(params, bank, code) / target - 1.0 for code in range(64)]
    error = errors[dac]
    margin_slow, margin_fast = measure.edge_margins(error, slow, fast)
    bench.data.update({"error_pct": round(100 * error, 4),
                       "lock_range_pct": [round(100 * slow, 4), round(100 * fast, 4)],
                       "edge_margins_pct": [round(100 * margin_slow, 4),
                                            round(100 * margin_fast, 4)]})
    bench.check("calibrated code inside the lock range", margin_slow >= 0 and margin_fast >= 0,
                "dac %d: %+.4f %% against %+.4f and %+.4f %%"
                % (dac, 100 * error, 100 * slow, 100 * fast))
    below, above = dac - CONFIRM, dac + CONFIRM
    bench.check("codes %d either side inside the lock range" % CONFIRM,
                below >= 0 and above <= 63 and errors[below] >= slow and errors[above] <= fast,
                "dac %d and %d" % (below, above))
    confirmable = measure.confirmable_fraction(slow, fast, params.dac_gain / target, CONFIRM)
    bench.data["confirmable_pct"] = round(100 * confirmable, 1)
    span = measure.locking_codes(errors, slow, fast)
    if span is None:
        bench.check("middle of the locking codes", False, "no code locks at bank %d" % bank)
        return
    middle = (span[0] + span[1] + 1) // 2
    bench.data["locking_codes"] = list(span)
    bench.check("middle of the locking codes", abs(dac - middle) <= 1,
                "dac %d, codes %d to %d" % (dac, span[0], span[1]))


async def calibration_case(dut, case, f_ref, hold=30 * US, params=None):
    bench = Bench(dut, case, f_ref, params)
    params = bench.plant.p
    target = N * f_ref
    bench.data["curve"] = bench.plant.curve.source
    release, end = await bench.calibrate()
    bench.check("calibration passes", bench.state["CAL_FAIL"] == 0 and bench.state["LOCK"] == 1,
                "LOCK %d CAL_FAIL %d at %.1f us" % (bench.state["LOCK"],
                                                   bench.state["CAL_FAIL"], end / US))
    injected = bench.first("inj_on", 1, release)
    started = bench.first("en_out", 1, release)
    if started is None or injected is None:
        bench.check("injection and acquisition start after calibration", False)
        bench.save()
        return bench

    # codes that calibration left, before tracking moves them
    bank = measure.level_at(bench.log["bank"], started)
    dac = measure.level_at(bench.log["dac"], started)
    bench.check("bank searched without the pulses, DAC with them",
                injected < started and bench.stayed("bank", bank, injected, started)
                and bench.stayed("inj_on", 1, injected, end),
                "pulses on %.1f us before acquisition" % ((started - injected) / US))
    best_bank, _ = nearest_codes(params, target)
    slack = abs(free_frequency(params, bank, 32) - target) \
        - abs(free_frequency(params, best_bank, 32) - target)
    bench.check("nearest bank code", slack <= 2.0 * target / 1024,
                "bank %d, nearest %d" % (bank, best_bank))
    lock_range_checks(bench, bank, dac)

    # output gate a fixed time after acquisition starts
    opened = bench.first("out_en", 1, started)
    bench.check("output gate opens 30 to 50 ns after acquisition starts",
                opened is not None and 30 * NS <= opened - started <= 50 * NS,
                "%s ns" % (None if opened is None else round((opened - started) / NS, 2)))

    bench.quiet(release, end, "calibration")
    bench.check("no rail", bench.state["dac"] not in (0, 63), "dac %d" % bench.state["dac"])
    bench.data.update({"bank": bank, "dac": dac, "lock_us": (end - release) / US})
    bench.figures["cal_us"] = (end - release) / US
    if bench.state["LOCK"]:
        await bench.hold_locked(hold, "locked after calibration")
    return bench


async def corner_case(dut, corner):
    """Calibration and lock at 800 MHz with a corner's measured g and tuning steps."""
    case = "calibration_" + corner
    try:
        params = corner_parameters(corner)
    except CurveError as failure:
        bench = Bench(dut, case, F_NOMINAL)
        bench.check("not run: no measured g(theta) at %s" % corner, False, failure)
        bench.data["not_run"] = str(failure)
        bench.save()
        return
    (await calibration_case(dut, case, F_NOMINAL, params=params)).save()


async def failing_case(dut, case, f_ref, hold=100 * US, params=None):
    """Calibration that cannot succeed: it fails in the DAC search, whose windows run
    injected, and leaves injection off."""
    bench = Bench(dut, case, f_ref, params)
    release, end = await bench.calibrate()
    bench.check("CAL_FAIL raised", bench.state["CAL_FAIL"] == 1, "at %.1f us" % (end / US))
    bank, dac = bench.state["bank"], bench.state["dac"]
    t1 = await bench.run(hold)
    bench.check("no LOCK", bench.first("LOCK", 1, release) is None)
    bench.check("injection on in the DAC search", bench.first("inj_on", 1, release, end) is not None)
    bench.check("injection off from CAL_FAIL on", bench.stayed("inj_on", 0, end, t1))
    bench.check("output gate never open", bench.first("out_en", 1, release) is None)
    bench.check("no runaway: codes held after CAL_FAIL",
                bench.stayed("bank", bank, end, t1) and bench.stayed("dac", dac, end, t1),
                "bank %d dac %d" % (bank, dac))
    bench.check("CAL_FAIL held", bench.stayed("CAL_FAIL", 1, end, t1))
    bench.quiet(release, t1, "failed calibration")
    bench.data.update({"bank": bank, "dac": dac})
    return bench


async def registers_case(bench):
    """Readback, defaults and a DAC override one code off, inside the lock range."""
    status = await bench.read(0x0)
    bench.check("register STATUS shows LOCK", status & 1 == 1, "0x%02x" % status)
    control = await bench.read(0x5)
    bench.check("register CONTROL resets to shift 6, dither on", control == 0x0E,
                "0x%02x" % control)
    bank = await bench.read(0x2)
    bench.check("register BANK reads the pins", bank == bench.state["bank"],
                "%d %d" % (bank, bench.state["bank"]))
    dac = await bench.read(0x3)
    bench.check("register DAC reads the pins", abs(dac - bench.state["dac"]) <= 1,
                "%d %d" % (dac, bench.state["dac"]))
    events = await bench.read(0x1)
    bench.check("register EVENTS clear", events == 0, "0x%02x" % events)

    forced = bench.state["dac"] + 1
    await bench.write(0x7, 0x80 | forced)
    await bench.run(100 * NS)
    bench.check("DAC override drives the pins", bench.state["dac"] == forced,
                "%d %d" % (bench.state["dac"], forced))
    readback = await bench.read(0x7)
    bench.check("register DAC_FORCE reads back", readback == 0x80 | forced, "0x%02x" % readback)
    await bench.write(0x7, forced)
    await bench.write(0x6, 0x15)
    readback = await bench.read(0x6)
    bench.check("register BANK_FORCE reads back, override off", readback == 0x15,
                "0x%02x" % readback)
    await bench.run(100 * NS)
    bench.check("bank untouched while its override is off", bench.state["bank"] == bank)


async def loss_case(bench, what, fault, outage=4 * US):
    """Reference fault while locked, then the reference returns at a new phase."""
    plant = bench.plant
    bank, dac = bench.state["bank"], bench.state["dac"]
    plant.phase_log = []
    plant.record = True
    t_fail = bench.now()
    fault(plant, t_fail)
    t_return = await bench.run(outage)
    plant.record = False
    last_edge = plant.last_edge
    plant.restore_reference(t_return)

    try:
        periods = measure.freeze_periods(last_edge, bench.log["REF_LOST"], bench.log["inj_on"],
                                         t_return, plant.period)
        bench.check("%s: frozen and gated within 64 reference periods" % what, periods <= 64,
                    "%.1f periods" % periods)
        bench.figures.setdefault("freeze_ref_periods", []).append(periods)
    except measure.MeasureError as failure:
        bench.check("%s: frozen and gated" % what, False, failure)
    try:
        deviation = measure.frequency_deviation_pct(plant.phase_log, t_fail, t_return, 12.8e9)
        bench.check("%s: output within 1 %% of 12.8 GHz" % what, deviation <= 1.0,
                    "%.4f %%" % deviation)
        bench.figures.setdefault("freq_dev_pct", []).append(deviation)
    except measure.MeasureError as failure:
        bench.check("%s: output frequency measured" % what, False, failure)

    bench.check("%s: bank held on the shadow code" % what, bench.state["bank"] == bank,
                "%d %d" % (bench.state["bank"], bank))
    bench.check("%s: DAC held on the shadow code" % what, abs(bench.state["dac"] - dac) <= 2,
                "%d %d" % (bench.state["dac"], dac))

    relocked = await bench.run(RELOCK_LIMIT, until=lambda s: s["LOCK"])
    released = bench.first("REF_LOST", 0, t_return)
    bench.check("%s: REF_LOST released within 500 ns of the return" % what,
                released is not None and released - t_return <= 500 * NS,
                "%s ns" % (None if released is None else round((released - t_return) / NS, 1)))
    bench.check("%s: LOCK again without a calibration" % what, bench.state["LOCK"] == 1,
                "%.1f us" % ((relocked - t_return) / US))
    for name in ("en_vco", "en_div", "en_inj", "en_out", "out_en"):
        bench.check("%s: %s held through loss and recovery" % (what, name),
                    bench.stayed(name, 1, t_fail, relocked))
    bench.check("%s: bank kept after recovery" % what, bench.state["bank"] == bank)
    bench.check("%s: no CAL_FAIL" % what, bench.stayed("CAL_FAIL", 0, t_fail, relocked))
    bench.data.setdefault("relock_us", []).append((relocked - t_return) / US)
    await bench.hold_locked(10 * US, "%s, after recovery" % what)


def stop_high(plant, t):
    plant.stop_reference(t, high=True, after="rise")


def stop_low(plant, t):
    plant.stop_reference(t, high=False, after="fall")


def chatter(plant, t):
    plant.chatter_reference(t)


def decay(plant, t):
    plant.decay_reference(t, periods=64)


async def wake_case(bench, target, what):
    """Standby entry and wake; CLK_WD then placed `target` s after CLK_CTRL."""
    dut, plant = bench.dut, bench.plant
    held_bank, held_dac = bench.state["bank"], bench.state["dac"]
    t_entry = bench.now()
    dut.STANDBY.value = 1
    t_sleep = await bench.run(1.5 * US)
    closed = bench.first("out_en", 0, t_entry)
    gated = bench.first("inj_on", 0, t_entry)
    off = bench.first("en_vco", 0, t_entry)
    order = None not in (closed, gated, off) and closed + 5 * NS <= gated <= off
    bench.check("%s: gate closes, 4 D16 periods, injection off, power down" % what, order,
                "%s %s %s" % (closed, gated, off))
    frozen_dac = measure.level_at(bench.log["dac"], gated) if gated else None
    bench.check("%s: asleep with codes held" % what,
                bench.state["stby"] == 1 and bench.state["en_vco"] == 0
                and bench.state["LOCK"] == 0 and bench.state["bank"] == held_bank
                and frozen_dac is not None and bench.stayed("dac", frozen_dac, gated, t_sleep))

    plant.wd_target = target
    dut.STANDBY.value = 0
    t_wake = bench.now()
    opened = await bench.run(1 * US, until=lambda s: s["out_en"])
    injected = bench.first("inj_on", 1, t_wake)
    bench.check("%s: output gate open within 100 ns of wake" % what,
                bench.state["out_en"] == 1 and opened - t_wake <= WAKE_GATE_LIMIT,
                "%.1f ns" % ((opened - t_wake) / NS))
    bench.check("%s: gate opens 30 to 50 ns after injection starts" % what,
                injected is not None and 30 * NS <= opened - injected <= 50 * NS)
    bench.check("%s: wakes on the held codes" % what,
                bench.state["bank"] == held_bank and injected is not None
                and measure.level_at(bench.log["dac"], injected) == frozen_dac)
    bench.data.setdefault("wake_gate_ns", []).append((opened - t_wake) / NS)

    locked = await bench.run(RELOCK_LIMIT, until=lambda s: s["LOCK"])
    bench.check("%s: LOCK after wake" % what, bench.state["LOCK"] == 1,
                "%.1f us" % ((locked - t_wake) / US))
    end = await bench.hold_locked(10 * US, what)
    achieved = plant.clock_offset()
    bench.quiet(t_entry, end, "%s, whole cycle" % what)
    bench.data.setdefault("offsets_ps", []).append(achieved * 1e12)


# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------
@cocotb.test()
async def calibration_low(dut):
    """Reference 781.25 MHz: output 12.5 GHz."""
    (await calibration_case(dut, "calibration_781", 781.25e6)).save()


@cocotb.test()
async def calibration_high(dut):
    """Reference 818.75 MHz: output 13.1 GHz."""
    (await calibration_case(dut, "calibration_818", 818.75e6)).save()


@cocotb.test()
async def calibration_bank_edge(dut):
    """Target midway between two bank codes at DAC 32."""
    params = Parameters()
    middle = 0.5 * (free_frequency(params, 16, 32) + free_frequency(params, 17, 32))
    (await calibration_case(dut, "calibration_bank_edge", middle / N)).save()


@cocotb.test()
async def calibration_fails(dut):
    """Reference 900 MHz: 14.4 GHz is above the top of the bank and DAC."""
    (await failing_case(dut, "calibration_fails", 900e6)).save()


@cocotb.test()
async def calibration_narrow(dut):
    """800 MHz with a lock range of +-0.03 %: too few codes lock to confirm +-0.05 %."""
    params = Parameters(lock_range=0.0003)
    (await failing_case(dut, "calibration_narrow", F_NOMINAL, params=params)).save()


@cocotb.test()
async def calibration_typ(dut):
    await corner_case(dut, "typ")


@cocotb.test()
async def calibration_slow(dut):
    await corner_case(dut, "slow")


@cocotb.test()
async def calibration_fast(dut):
    await corner_case(dut, "fast")


@cocotb.test()
async def reference_loss(dut):
    """800 MHz: calibration, registers, then each reference fault and its recovery."""
    bench = await calibration_case(dut, "reference_loss", F_NOMINAL, hold=20 * US)
    if bench.state.get("LOCK") != 1:
        bench.check("locked before the reference faults", False)
        bench.save()
        return
    await registers_case(bench)
    await bench.hold_locked(10 * US, "after the register accesses")
    for what, fault in (("stuck high", stop_high), ("stuck low", stop_low),
                        ("zero differential", chatter), ("decaying with runts", decay)):
        await loss_case(bench, what, fault)
    bench.save()


@cocotb.test()
async def standby_sweep(dut):
    """800 MHz: standby and wake, CLK_WD swept over a whole CLK_CTRL period."""
    bench = await calibration_case(dut, "standby_sweep", F_NOMINAL, hold=10 * US)
    if bench.state.get("LOCK") != 1:
        bench.check("locked before standby", False)
        bench.save()
        return
    period = 8.0 / F_NOMINAL
    targets = [k * period / 16 for k in range(16)] + [3e-12, period - 3e-12, 1e-12]
    for index, target in enumerate(targets):
        await wake_case(bench, target, "wake %d at %.3f ns" % (index, target / NS))
    try:
        gap, nearest = measure.circular_gaps([ps * 1e-12 for ps in bench.data["offsets_ps"]],
                                             period)
        bench.check("sweep covers the period (largest gap under 1 ns)", gap < 1 * NS,
                    "%.3f ns" % (gap / NS))
        bench.check("sweep reaches coincidence (within 10 ps)", nearest < 10e-12,
                    "%.1f ps" % (nearest * 1e12))
    except measure.MeasureError as failure:
        bench.check("sweep offsets measured", False, failure)
    bench.save()
