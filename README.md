# decalock

decalock is a 12.8 GHz injection-locked clock multiplier on IHP SG13G2, the transmit clock of a
25.6 Gb/s half-rate serial lane. It multiplies an 800 MHz CML reference by 16. Every reference edge
makes a short pulse that shorts the LC tank through an NMOS switch, so the oscillator's 16th harmonic
locks to the reference. A bang-bang detector samples the tank at the pulse, and a digital tracking
integrator trims the free-running frequency through a 6-bit DAC and the varactor. A 5-bit switched
capacitor bank (the optimal switched-capacitor technique) sets the band. The analog blocks are
hand-written SPICE on the kit's devices, and the logic is synthesisable SystemVerilog.

## 1 Block diagram

```
REFP/N ─► refbuf ─┬─► pulsegen ──────────────── PG ─► inj_switch (across TP/TN)
 (CML)            ├─► pulsegen_half + dummy switch ── REP: falls at the pulse centre, rises at its start
                  │        TP/TN ─(AC)─► bbpd: latch at centre XOR latch at start ─► retime ─► BB
                  └─► cml2cmos ─► tspc_div8 ─► CLK_CTRL 100 MHz ─► track ◄─ BB
 tank TP/TN = coil (pi model) + vco_core + varactor (AC-coupled) + capbank ◄─ bank[4:0]
 track ─► dac[5:0] ─► dac_r2r ─► vtune ─► varactor
 TP/TN ─(AC)─► cml_div2 ─► cml_div2 ─► cml2cmos ─► tspc_div2 ─► tspc_div2 ─► D16 ─► tspc_div8 ─► CLK_WD
 TP/TN ─(AC)─► outbuf ─► OUTP/N        outgate (OUT_EN retimed to D16, then at the output rate) ─► outbuf
 bandgap ─► bias (one enable per block) ─► every tail
```

The blocks, their ports and their sizing notes are listed in `doc/blocks.md`.

## 2 Results

Every figure below comes from the schematic (hand-written SPICE with estimated wire loads; no block
is drawn yet) at the typical corner (typ: tt, 1.2 V and 3.3 V, 25 C), made by
`signoff sim signoff/decalock.toml BENCH --corner typ` (`make bench BENCH=... CORNER=typ`) on
22 December 2026 unless the row says otherwise. A row of the specification that is not met, or
whose bench is not built, is listed with its figure and reason in `signoff/pending`. The model's figures are marked as such; none comes from an
extracted layout (none drawn yet).

**Whole loop** (`loop` bench, `make lock`: whole transistor deck with `track` in Icarus, preset codes
from `make presets CORNER=...`: typ bank 16, DAC 29; slow bank 10, DAC 28; fast bank 22, DAC 29;
runs of 24 December, each a prerun of 5 to 13 minutes and both lock points in parallel, 24 to 38
minutes each on one core, with other benches on the machine)

| row | limit | typ | slow | fast | state |
|---|---|---|---|---|---|
| `lock_typ`, `lock_corners`: settled phase error, peak over 8 cycles | at most 3 ps | 0.62 ps (rising point, DAC 29; falling point 0.56 ps at the same code) | 38.96 ps (falling run slipped; rising 7.08 ps) | 0.90 ps | met at typ and fast, not at slow |
| `lock_count`: divided-output edges minus reference edges, settled window | 0 | 0 | 0 | 0 | met |
| `lock_sign`: bang-bang decisions of the right sign | 1 | 1 at both lock points, DAC 29 (2 and 3 decisions judged) | 0 | 0 (rising: none judged) | met on the decisions judged; at the rising crossing the null bench reads fast up to +1.45 ps late |
| `ref_spur`: reference spur at the output | at most -40 dBc | -40.66 dBc (rising point, DAC 29, the worse of the two; the preset, not tracking, sets its error) | -42.4 dBc | -42.2 dBc | met at the preset code only; fails where tracking settles at the rising crossing (detector null below) |
| `power`: both supplies, logic excluded | at most 80 mW | 73.9 mW | 62.2 mW | 88.0 mW | met (typ is the row's corner) |
| `model_agreement`: model against transistors after the 10 ps step | at most 20 % | 57 % (rising; falling 7.7 %) | 224 % | not printed | not met |
| `bb_margin_ns`: BB's moves from CLK_CTRL's rising edge | | 3.16 ns | 3.09 ns | 3.10 ns | over the 0.5 ns of design review D13 |

At typ `model_agreement` was computed afterwards with the bench's own comparison from that run's
trajectories and the `model` bench's curve of the same day; the slow figure comes from the bench
itself, which now runs the model's injection curve beside its lock runs; the fast run predates that.
At slow the rising error was still moving toward about -6 ps at the freeze, and the falling start was
thrown past half an output period by the first pulses: the measured injection curve at slow crosses
zero near -5 ps with a slope near 0.09 (design review R14). At fast the rising point's errors were
under 1 ps at every decision the logic took, so none could be judged. The typ figures before
these changes (22 December, DAC 29) were 0.73 ps and -40.4 dBc.

**Detector null** (`null` bench, `make bench BENCH=null`: the loop's whole deck at bank 16 with the
DAC held, run of 24 December at typ, schematic; two preruns and both lock points in parallel,
49 minutes in all: preruns of 11 minutes and lock runs of 38 minutes, one core each, with other
benches on the machine)

BB was read after every pulse of a run at a held code, against the pulse's crossing error. Each lock
point is held at the code that settles nearest the error where its decisions turn over, near where
tracking holds the loop; the table gives that error and the spur over 8 settled pulses at the code.

| figure | rising crossing, DAC 28 | falling crossing, DAC 29 |
|---|---|---|
| decisions turn from fast to slow at | +1.81 ps (latest fast +1.45, earliest slow +2.17) | +0.80 ps (latest fast +0.48, earliest slow +1.12) |
| settled error, mean of 8 pulses | +1.04 ps | +0.05 ps |
| spur over the same pulses (the specification's `ref_spur`, at most -40 dBc) | -38.1 dBc | -41.7 dBc |

The spur at the rising crossing fails: -38.1 dBc against -40 dBc at +1.04 ps; at the turnover (+1.81 ps),
where tracking holds the point, the spur is worse. It is listed in `signoff/pending` as
`detector_null`. The bench takes about 100 core-minutes and runs outside CI, which has no room for it. The detector's null lies late at both crossings and later at the rising one, so
tracking holds the rising point late. The cause is the
centre sampler's clock (decalock design failures, bbpd; design review R13 and F2). The `ref_spur`
figure of the `loop` bench above comes from its preset, DAC 29, which holds both points within 0.62 ps,
not from where tracking would settle.

Power by block, from the `loop` run of 23 December, 04:39 (`make lock` at typ, the same presets; it
gave the same lock figures as the run above: 0.73 ps, -40.4 dBc, 73.5 mW). Each block's supplies are
metered in a copy of the top, and each bias line's current is counted with the block whose tail it
sets; each meter's figure is its mean over a lock point's settled window, the larger of the two lock
points; budgets from the architecture's block table at typ; `power_by_block.json` in the run folder:

| block | vdd (mA) | vcc (mA) | power (mW) | budget (mA) | state |
|---|---|---|---|---|---|
| bandgap | | 0.035 | 0.12 | 0.15 | within |
| bias (own mirrors and enables) | 0.010 | 0.018 | 0.07 | 0.3 | within |
| vco (core, bank, its bias line) | 5.325 | | 6.39 | 6.0 | within |
| dac_r2r | 0.042 | | 0.05 | 0.15 | within |
| refbuf | | 1.107 | 3.65 | 1.0 | over |
| pulsegen | 0.024 | 4.154 | 13.74 | 2.5 | over |
| pulsegen_half and its dummy switch | 0.027 | 3.809 | 12.60 | 2.5 | over |
| bbpd | 0.027 | 1.323 | 4.40 | 1.2 | over |
| cml2cmos, reference path | 0.107 | 0.322 | 1.19 | 0.3 a supply | over on vcc |
| tspc_div8, reference divider | 0.061 | | 0.07 | 1.5 (three stages at 3.2 GHz) | within |
| divider (two cml_div2, cml2cmos, two tspc_div2) | 0.537 | 2.909 | 10.24 | 1.3 vdd, 3.0 vcc | within |
| tspc_div8, watchdog divider | 0.061 | | 0.07 | 1.5 | within |
| outgate | 0.012 | 2.554 | 8.44 | 1.5 | over |
| outbuf | | 3.790 | 12.51 | 4.0 | within |
| total | 6.23 | 20.02 | 73.54 | 9 vdd, 17 vcc, 67 mW planned | vcc over the plan |

The meters' sums match each rail's own current within 1 % (the bench checks it). Six blocks draw
more than the plan gives them; the power row (80 mW) is met, the plan's 67 mW is not (design review R6).

The first errors (tank crossing minus pulse centre) are +5.7 ps at the rising point and -8.1 ps at
the falling one; the first pulses then throw both about 5 ps earlier, and both settle within 0.8 ps in
about 12 cycles; after the freeze the 10 ps reference step decays in about 7 cycles. At DAC 30, the
code that cancels the drift, the rising point settled at -0.22 ps (spur -44.3 dBc) but the falling one
slipped to the next crossing: the injection corrects an early crossing about four times less than a
late one, so the preset aims 1 ps late (`benches/presets.py`, `doc/failures.md`). The detector's
start sampler now has its own clock from the replica's a stage, and at typ every decision the logic
took at an error over 1 ps had the right sign at both lock points; within a lock run tracking moves
the DAC by a fraction of a code, so the run's preset still sets the settled error.

Phase error of the loop at each injection pulse (tank crossing minus pulse centre), both lock points,
from the `loop` run at typ above (schematic):

![lock transient](doc/figures/lock_typ.png)

**Injection** (`inject` bench, run of 22 December at bank 16, DAC 6: 12.596 GHz free-running; single
pulses at 24 offsets over one output period on the free-running transistor oscillator)

| figure | typ |
|---|---|
| `beta_rise`, `beta_fall` (slope of g at each lock point, per pulse) | 0.25, 0.23 |
| `g0_rise_ps`, `g0_fall_ps` (shift of a pulse on the crossing) | -0.56, -0.48 ps |
| `lock_range_pct` | 0.174 % |
| gate low and peak | 1.03 V, 2.28 V |
| conduction window at the crossing | 34.7 ps |
| largest gate-to-tank voltage, largest Vds, over all offsets | 1.47 V, 1.02 V |

The bench has not run at slow and fast yet. The pulse generator's gate waveforms at slow, applied to
the oscillator outside the project's benches, gave a slope of 0.10 and a range of +-0.074 %, under the
+-0.1 % the injection path is designed for (design review R1, open at slow; `doc/failures.md`).

**Phase noise and the phase-domain model** (estimates: ngspice has no periodic noise analysis)

| row | limit | figure | source |
|---|---|---|---|
| `phase_noise`: free-running, 1 MHz, worst bank code (0) | at most -98 dBc/Hz | -98.2 dBc/Hz (banks 15, 16, 31: -100.6, -100.7, -102.4) | `osc_pn` bench in CI at typ, 22 December, at DAC 29: impulse sensitivity from charge kicks in one transient, device noise from `.noise` at the cycle's bias points (schematic) |
| `jitter`: 10 kHz to 100 MHz | at most 1.5 ps | 0.102 ps at typ, 0.154 ps at slow; fast not measured | `model` bench, 24 December: the model with g, DAC gain, bank step and noise measured on the schematic's blocks at each corner's presets |
| `relock` from STANDBY | at most 150 ns | 92.5 ns at typ, 203.75 ns at slow (not met); fast not measured | `model` bench, 24 December |

The row is met by 0.2 dB. The tuning path gives most of the phase noise at bank 0 (DAC filter -101.9,
varactor gate resistors -104.8, ladder -107.9 dBc/Hz; tail -106.0 dBc/Hz; design review R8, whose cut of
the tuning path's resistance waits for new presets). The figure below comes from an earlier `osc_pn`
run at DAC 6 (-99.1 dBc/Hz at bank 0). The `model` bench now takes the injection curve from one
train of 24 pulses about 2.5 ns apart, read on the train's own crossings, in place of 12 runs: 15
minutes and about 24 run-minutes a corner (runs of 24 December, outside CI). The train agrees with
the 12 runs within 0.105 ps rms at typ and 0.021 ps at slow (beta 0.217 and 0.224 against 0.203 and
0.211 at typ). At fast the injection prerun stops on its settling check, so jitter and relock have no
fast figure (design review R17), and both rows stay in `signoff/pending`.

![phase noise by source](doc/figures/pn_typ.png)

**Blocks** (own benches; no row of the specification uses these figures)

| bench | figure | typ |
|---|---|---|
| `dac` (oscillator with its DAC, bank 16) | frequency at DAC 0 and 63 | 12.666 and 12.853 GHz |
| | step | 2.96 MHz a code (0.023 %), monotonic, DNL 0.32 LSB |
| `presets` (whole deck, bank 16, free-running) | frequency at DAC 16, 40, 63 | 12.752, 12.837, 12.909 GHz (3.34 MHz a code) |
| `osc` (21 December) | differential swing, start-up | 1.00 V, 6.4 ns |
| | tail current | 5.15 mA |
| | largest Vgs, Vds of the pair; Vgs of the bank switches | 1.10 V, 1.10 V; 1.21 V |
| `bias` | bandgap settling within 1 % after a 1 ns supply ramp, typ / slow / fast | 2.3 / 12.5 / 8.5 ns |
| `logic` (cocotb and Icarus around the plant model, no corner) | failures, unknown outputs | 0, 0 |
| | freeze after a lost reference; frequency deviation; calibration (24 December) | 46.47 reference periods; 0.035 %; 1320 us |
| | calibration on each corner's measured injection curve (DAC search with the pulses on, middle of the locking codes) | typ: DAC 23 at -0.125 %, LOCK; slow and fast: listed misses (`signoff/pending`) |

**Tuning** (`tune` bench on the whole top with its bias block and the reference held still: bank 31
at DAC 0, bank 0 at DAC 63 and bank 16 at both by transient, every other code from the bank's AC on
one fitted line; schematic, the bench's run in CI on a clean clone, 22 December, 27 to 40 minutes a
corner)

| row | limit | typ | slow | fast |
|---|---|---|---|---|
| `range_low`: lowest frequency (bank 31, DAC 0) | at most 12.5 GHz | 11.844 GHz | 11.397 GHz | 12.236 GHz |
| `range_high`: highest frequency (bank 0, DAC 63) | at least 13.1 GHz | 14.119 GHz | 13.716 GHz | 14.408 GHz |
| `bank_overlap`: smallest overlap of adjacent codes | at least 5 MHz | 116.4 MHz | 87.9 MHz | 142.8 MHz |
| `divider_range`: divide-by-16 errors at the end codes | 0 | 0 | 1 (not met) | 0 |
| DAC step at bank 16; bank step | | 3.30 MHz; 0.514 % | 2.80 MHz; 0.552 % | 3.71 MHz; 0.470 % |

At slow the divide-by-16 chain gained one tank period at the top code (13.716 GHz, counts of 16, 16
and 17 in the last 5 ns); `signoff/pending` holds the row. The curves below were drawn from earlier
runs of the same bench at typ with the tuning path's resistance cut four times, which the netlists do
not carry yet (about 18 MHz higher at bank 16, DAC 63).

![tuning curves](doc/figures/tune_typ.png)

Frequency against DAC code at bank 16, `dac` run at typ (schematic, oscillator and DAC alone):

![DAC tuning](doc/figures/dac_typ.png)

**Divider** (`divider` bench, 24 December, schematic: the tank source at 11.9 to 13.9 GHz with 0.55
and 0.4 V a side through 200 ohm and ideal bias lines, and at 12.5 and 13.1 GHz with 0.4 V a side
through 150 ohm and the top's own bandgap and bias block; D16 and CLK_WD counted after 10 ns; the
reference path at 781.25, 800 and 818.75 MHz). The table gives the runs of the row `divider_cold`.

| figure | slow, -40 C | slow, 25 C |
|---|---|---|
| `div_errors` (row `divider_cold`: 0) | 160 (not met) | 54 (not met) |
| `duty_c2c_pct`, worst | 93.5 | 62.9 |
| `idiv_vdd_ma`, `idiv_vcc_ma` at 12.8 GHz | 0.363, 2.473 | 0.457, 2.442 |
| `ref_div_errors`, `duty_ref_pct` | 0, 51.3 | 0, 50.7 |
| `ctrl_delay_ps` | 670.1 | 681.5 |

The divide-by-16 fails at slow devices and low supply below 125 C. The CML-to-CMOS converter's
output stays high for most of its period at 13.1 GHz, so the first TSPC stage sees no full low phase.
The row is listed in `signoff/pending`. Three resizings of the converter were tried and none was kept
(decalock design failures, cml2cmos). The bench has not been run at typ, fast and slow's own 125 C
with its cases of the top's bias lines on this converter. At the crossings of the corners (`make crossings`, 24 and 25 December, `doc/crossings.md`) it
counts 160 wrong at slow devices and -40 C, 1 at slow devices with fast passives, and none at the
two fast crossings.

**CI's wall time.** `.ci/run` on a clean clone of 2b142cd (25 December) took 113 minutes and ended
`SIGNOFF OPEN` (exit 0). It ran the `null` bench (58 minutes) and the `divider` bench at slow, -40 and
25 C (17.5 and 15.8 minutes), and two `make crossings` runs shared the machine for its first 66 minutes.
The `loop` bench took 95.3, 74.9 and 91.7 minutes at typ, slow and fast, against its 110-minute limit,
so the `null` bench now runs outside CI. The run before it, on a clean clone of main at commit a94357b (24 December, nothing else on
the machine) took 87 minutes and ended `SIGNOFF OPEN` (exit 0), with the loop at all three corners.
Each bench prints its own `wall_minutes`; these are its figures in that run, where every bench and
corner shared the eight cores (two to three ngspice runs a core for the first half hour):

| bench | typ | slow | fast |
|---|---|---|---|
| `loop` (prerun, lock runs and the model's curve beside them) | 70.6 | 55.2 | 70.2 |
| `model` | 40.2 | 41.5 | stopped in its injection prerun |
| `tune` | 43.7 | 35.8 | 49.8 |
| `osc_pn` | 28.8 | | |
| `outgate` | 25.9 | 25.7 | 26.3 |
| `logic` (no corner) and its planted fault | 11.2 and 3.7 | | |
| `bankcell` | under 0.1 | under 0.1 | under 0.1 |

The specification's aim of 30 minutes is not reached: the loop's whole deck at three corners is the
longest chain, and its slow and fast corners started only once earlier benches freed their slots
(about 10 and 15 minutes in). The figures of that run match the runs above at every corner.

## 3 Set-up

Two commands, from the project's root:

| command | what it runs |
|---|---|
| `make lock` | the typical-corner transistor lock (`loop` bench, both lock points) and prints its figures |
| `make check` | the tests (Icarus bench of `track`, pytest of every measurement), then `signoff run` on every configuration in `signoff/`, with twelve of its slots (`SIGNOFF_SLOTS`) because each bench command runs two or three ngspice runs |

`.ci/run` installs what the project uses and runs `make check`. The project needs these tools on
PATH: ngspice 45 (with OSDI and XSPICE d_cosim), Icarus Verilog 13, Python 3 with NumPy, SciPy and
pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a
last line `SIGNOFF PASS` from `signoff run` is signed off. Other targets: `make bench BENCH=tune
CORNER=slow` runs one bench at one corner, `make presets CORNER=typ` regenerates the loop's preset
codes (`benches/presets.json`), `make plots` draws the figures above from the last runs, and
`make crossings` runs each block's shortest bench at the corners' crossings (slow and cold, fast
and hot at low supply, passives against transistors: `corners/crossings.toml`), outside CI, into
`doc/crossings.md`.

## 4 Verification

| part | where |
|---|---|
| sign-off configuration | `signoff/decalock.toml`, with the locked limits `signoff/decalock.limits.toml` |
| benches | `benches/` (plain ngspice decks and their scripts), one per block, plus `loop`, `loop_ref` and `tune` |
| measurement tests | `tests/` (known-answer tests of the bench measurements: `measure`, `lockrun`, `tune`, `bbpd`, `outgate`, the bank's equivalents and `track`'s co-simulation) |
| logic | `rtl/track.sv` with its self-checking bench `rtl/track_tb.sv`; `rtl/track_cosim.sv` runs it inside ngspice |
| review table | `doc/design_review.rst` (findings D1 to D21 and R1 to R11, and the test of each) |
| design failures | `doc/failures.md` |
| open items | `signoff/pending` |

The `loop` bench powers the whole transistor deck up from 0 V, enables the oscillator once the bias
has settled, and starts the reference so that the first pulse meets the tank's zero crossing 8 ps
early (rising lock point) or late (falling lock point). Both points run in parallel. Each runs 24
reference cycles, freezes `track`, takes a 10 ps reference phase step and runs 12 cycles more. The
phase error is the largest absolute offset between each injection pulse's centre and the tank's
nearest crossing over the last 8 cycles before the freeze, with no mean taken off.
`loop_ref` runs the same sequence on behavioural blocks, as the reference for later comparisons.
The `null` bench runs the same deck with `track`'s code held, one code a lock point. The
first pulse meets the crossing 6 to 8 ps late, the first pulses throw it early, and it settles
from the early side; after 16 pulses the reference moves so that the crossing comes 4 ps late.
BB is read half a reference period after each pulse's retiming edge.

Run times on 8 cores: the `loop` bench takes about 42 minutes at typ (an 8-minute
prerun, then both lock points in parallel, 34 minutes each), over the 30 minutes a corner
beyond which the specification lets two runs serve (a behavioural settling run, then ten
transistor cycles started in lock); that form is not built yet, and the loop has preset codes at typ alone.
`signoff run` runs every bench and corner at once, and `.ci/run` took 62 minutes on a clean
clone on 23 December and 57 on 22 December (in that run the loop's prerun took 19 minutes beside the tuning and model benches, against
8 alone); it ended SIGNOFF OPEN, with `lock_typ`, `ref_spur`, `power`, `phase_noise` and the three
tuning rows met and every failing row in `signoff/pending`.
