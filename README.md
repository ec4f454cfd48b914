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

The blocks, their ports and their sizing notes are listed in `docs/blocks.md`.

## 2 Results

The figures below come from the runs named in the table, on the schematic (hand-written SPICE with
estimated wire loads; no block is drawn yet). A row of the specification that is not met, or whose
bench is not built, is listed with its figure and reason in `signoff/pending`.

RESULTS_TABLE

The lock transient of the `loop` run at typ (whole transistor deck, rising-crossing lock point, the
tank's phase at each injection pulse) and the tuning curves of the `tune` run at typ:

![lock transient](docs/figures/lock_typ.png)

![tuning curves](docs/figures/tuning_typ.png)

## 3 Set-up

Two commands, from the project's root:

| command | what it runs |
|---|---|
| `make lock` | the typical-corner transistor lock (`loop` bench, both lock points) and prints its figures |
| `make check` | the tests (Icarus bench of `track`, pytest of every measurement), then `signoff run` on every configuration in `signoff/` |

`.ci/run` installs what the project uses and runs `make check`. The project needs these tools on
PATH: ngspice 45 (with OSDI and XSPICE d_cosim), Icarus Verilog 13, Python 3 with NumPy, SciPy and
pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a
last line `SIGNOFF PASS` from `signoff run` is signed off. Other targets: `make bench BENCH=tune
CORNER=slow` runs one bench at one corner, `make presets CORNER=typ` regenerates the loop's preset
codes (`benches/presets.json`), and `make plots` draws the figures above from the last runs.

## 4 Verification

| part | where |
|---|---|
| sign-off configuration | `signoff/decalock.toml`, with the locked limits `signoff/decalock.limits.toml` |
| benches | `benches/` (plain ngspice decks and their scripts), one per block, plus `loop`, `loop_ref` and `tune` |
| measurement tests | `tests/` (known-answer waveforms for every figure a bench script computes) |
| logic | `rtl/track.sv` with its self-checking bench `rtl/track_tb.sv`; `rtl/track_cosim.sv` runs it inside ngspice |
| review table | `docs/review.md` (findings D1 to D21 and the test of each) |
| design failures | `docs/failures.md` |
| open items | `signoff/pending` |

The `loop` bench powers the whole transistor deck up from 0 V, enables the oscillator once the bias
has settled, and starts the reference so that the first pulse meets the tank's zero crossing 8 ps
early (rising lock point) or late (falling lock point). Both points run in parallel. Each runs 24
reference cycles, freezes `track`, takes a 10 ps reference phase step and runs 12 cycles more. The
phase error is the largest absolute offset between each injection pulse's centre and the tank's
nearest crossing over the last 8 cycles before the freeze, with no mean taken off.
`loop_ref` runs the same sequence on behavioural blocks, as the reference for later comparisons.
