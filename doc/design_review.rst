=============================
decalock design review table
=============================

The plan was reviewed before any circuit was drawn (findings D1 to D14), a second review of the
plan added four cases (D15 to D18), integration added its own (D19 to D21), and the review of the
first transistor loop added R1 to R11, and the review of the loop at the corners R12 to R17. Runs
after those reviews found F1 and F2. Each finding is listed with its failing case, its
severity, the fix, and the test or run that covers it. A finding whose test does not exist yet
says so.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 20 10

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - D1
     - At the falling-crossing lock point a plain centre sample reads the wrong sign and tracking runs away
     - loop fails
     - Second sampler at the pulse start; BB = centre XOR start
     - ``loop`` starts at both lock points, 8 ps off; ``sign_ok`` at each (``sign_ok_rise``, ``sign_ok_fall``); ``loop_ref`` the same on behavioural blocks; ``bbpd`` bench sweeps both lock points
     - see README results
   * - D2
     - A latch clocked by a replica pulse decides at its edge, near the tank's peak
     - no phase information
     - Half-length replica: its falling edge marks the centre (CKC), its rising edge the start (CKS)
     - ``pulsegen`` bench prints ``rep_centre_offset_ps`` and ``rep_start_offset_ps``; the ``skew`` bench (10 mismatch samples) is not built
     - partly covered; ``skew`` pending
   * - D3
     - The switch gate cannot both stay off at the trough and conduct at the crossing
     - injection fails
     - Large-swing output stage in pulsegen
     - ``pulsegen`` bench prints ``pg_low_v``, ``pg_high_v``, ``g_trough_ms``, ``g_on_ms`` at every corner
     - see README results
   * - D4
     - 4 mA gives too little swing; 1.4 V overstresses 1.2 V devices
     - swing and reliability
     - Amplitude-regulated tail (3.5 to 6.8 mA), varactor AC-coupled
     - ``osc`` bench prints ``swing_v`` and the largest Vgs, Vds, Vgd of each tank device at every corner
     - see README results
   * - D5
     - The model's drift term was 16 times too large
     - model wrong
     - Drift 2 pi Df / f_ref per reference cycle
     - ``test_model.py``: a drift Df at the measured lock range settles where g gives, a faster oscillator leads
     - fixed
   * - D6
     - A 1/e settling time is quantised to whole reference cycles
     - agreement row blind
     - ``step_err_pct`` compares trajectories cycle by cycle over 12 cycles
     - ``loop`` records the transistor trajectory after a 10 ps step (trajectory.json); ``model/phase.py`` ``compare_step`` and its tests (largest difference over the step); the loop bench does not call it yet
     - pending
   * - D7
     - Calibration can leave the oscillator outside the lock range and LOCK cannot tell
     - no lock
     - Nearest bank code, counted DAC search, CAL_FAIL beyond 0.05 %
     - ``logic`` bench: calibration at 781.25, 800 and 818.75 MHz and midway between two bank codes (nearest codes, error within 0.05 % and one count, LOCK), and at 900 MHz (CAL_FAIL, no LOCK, codes held)
     - met (``logic.failures`` 0)
   * - D8
     - The watchdog flag was written from two clock domains
     - false REF_LOST
     - Two-bit Gray counter, synchronised
     - ``logic`` bench: 19 wakes with CLK_WD placed over a whole CLK_CTRL period, three of them within 4 ps of CLK_CTRL, 2 ps rms jitter on each edge; the crossing check of the netlist
     - met (no false REF_LOST)
   * - D9
     - A decaying reference gives runts that flip codes; a zero-differential reference chatters
     - codes corrupted
     - refbuf hysteresis, shadow codes, CLK_CTRL domain held in reset
     - ``pulsegen`` bench zero-differential case (``refbuf_toggles``); ``logic`` bench: stuck high, stuck low, zero differential and decaying with CLK_CTRL runts (``freeze_ref_periods``, ``freq_dev_pct``, codes on the shadow)
     - met in the logic; refbuf see its bench
   * - D10
     - One CML latch after a CMOS retime can pass a runt
     - output glitch
     - CMOS retime, two CML flops at the output rate, low-half latch
     - ``outgate`` bench sweeps OUT_EN over a d16 period and an output period, and the d16 phase over an output period, at every corner
     - met (gate_pulse)
   * - D11
     - A 2 ps skew allows a spur above -40 dBc
     - spur
     - Skew row 1 ps, beta at most 0.35
     - ``skew`` bench (not built); ``loop`` prints ``spur_dbc``
     - spur in the loop run; skew pending
   * - D12
     - The whole-transistor run may not fit CI
     - CI time
     - Start from .ic, divider at two frequencies, lock points in parallel, two-run form beyond 30 minutes
     - CI's own time and each loop run's ``run_minutes``, in the README
     - see README
   * - D13
     - BB and CLK_CTRL switched on the same reference edge
     - metastable tracking
     - BB retimed on the reference's falling edge
     - ``loop`` prints ``bb_margin_ns``; ``bbpd`` bench prints its own margin
     - see README results
   * - D14
     - Standby power above 6 mW
     - standby row
     - Standby current step in refbuf and a lean bias core
     - ``standby`` bench not built; ``bias`` bench prints the always-on part
     - pending
   * - D15
     - The reset applied on REF_LOST stops the Gray counter that must see the reference return, and returns the sequencer to cold start
     - no recovery
     - Keep the Gray counter, enables, output gate and registers out of the REF_LOST reset; release into acquire with shadow codes
     - ``logic`` bench: after each of the four reference faults the reference returns; REF_LOST releases, the enables and the output gate hold, LOCK returns in 21 us with the bank kept and no calibration
     - met
   * - D16
     - After standby the output stays gated for 2.5 us while the 150 ns relock row passes
     - serializer has no clock
     - Reopen the gate a fixed short time after wake; LOCK stays status; relock measured from STANDBY release to an ungated output
     - ``logic`` bench: out_en opens 40 ns after injection starts, 85 to 95 ns after STANDBY falls, on the held codes; ``model`` bench: relock 92.5 ns at typ with this latency and the measured wake times (``test_model.py`` holds the sequencer's wake)
     - logic met; model met at typ, slow and fast pending
   * - D17
     - The lock rows subtracted the static phase error they should limit
     - row blind to a 4.9 ps offset
     - ``phase_err_ps`` is the largest absolute error from the pulse centre over the settled window, with no mean taken off
     - ``test_lockrun.py`` (a 2.5 ps static error reads 2.5 ps); ``loop`` and ``loop_ref``
     - fixed
   * - D18
     - A one-count sampling error of the Gray count raises LOL on a locked loop
     - false LOL
     - Compare running totals; LOL on a change of two counts or more
     - ``logic`` bench with jittered, nearly coincident clocks (the D8 sweep); the two counts are taken beyond the band the offset held while LOCK qualified (doc/failures.md)
     - met
   * - D19
     - A conduction pulse half an output period wide always delays the tank (15 to 50 degrees a pulse in an ideal tank), so no lock point has a zero correction and the sawtooth gives a spur near -25 dBc
     - spur, lock range
     - Judge the switch by its conduction window: about a quarter period gives a phase response that crosses zero near the pulse centre
     - ``loop_ref`` (behavioural, 20 ps conduction, locks at both points); ``loop`` phase error and spur
     - open: the transistor switch conducts for about 63 ps of the 78 ps period and the transistor loop does not settle in its run (doc/failures.md)
   * - D20
     - The DAC raised vtune with its code, and the varactor lowers the frequency as vtune rises, so a higher code slowed the oscillator while the tracking logic steps the code up when the oscillator is slow
     - tracking runs away
     - Each DAC leg follows the inverted bit, so a higher code lowers vtune and speeds the oscillator
     - ``dac`` bench requires the frequency to rise from code 0 to 63
     - fixed
   * - D21
     - CLK_CTRL reaches the logic about 491 ps after the reference's rising edge (reference cml2cmos and three TSPC stages), so BB, retimed on the falling edge 625 ps after it, changes only about 0.45 ns from CLK_CTRL's edge at typ
     - metastable tracking at a slow corner
     - Retime BB on a later edge or delay CLK_CTRL so that the margin is at least 0.5 ns at every corner
     - ``bbpd`` bench and ``loop`` print ``bb_margin_ns``
     - open
   * - R1
     - A switch across the tank pulls its phase only through its conductance's component at twice the output frequency; the first loop's switch conducted for 63 ps of the 78 ps period, also at the crests, and its loop did not lock
     - no lock
     - Gate levels from vdd (rest about 1.0 V, peak about 2.2 V at typ), a kicked pull-down, a 20 um switch: conduction about a quarter period around the crossing
     - ``inject`` bench (phase-response curve, ``beta_rise``, ``beta_fall``, ``lock_range_pct``); ``loop``
     - met at typ (beta 0.25 and 0.23, lock range 0.174 %); open at slow (beta 0.10, 0.074 %)
   * - R2
     - The whole-deck loop run takes about 46 minutes a corner; three corners do not fit CI
     - no landing
     - The specification's two-run form: a behavioural settling run and ten transistor cycles started in lock
     - ``loop`` wall time per corner
     - open: the loop runs at typ only, whole deck
   * - R3
     - Every tune run stops with 'Timestep too small'; no tuning figure exists at any corner
     - range rows unjudged
     - Tune with the blocks that play no part idle, or find the stop
     - ``tune`` at every corner
     - figures at typ, slow and fast from the bench's simulations on the whole top (README); the rows wait for one whole bench run
   * - R4
     - BB changes 0.45 ns from CLK_CTRL's edge at typ, under 0.5 ns
     - metastable tracking at slow
     - BB is retimed on refc's falling edge through a three-stage delay line (about 160 ps at typ), so that BB moves as long after refc's fall as CLK_CTRL rises after refc's rise (about 290 ps at typ through tspc_div8), half a reference period from CLK_CTRL's rising edge. The line is made of gate delays into gate loads, as the divider is, so the two follow each other over the corners. Sampling on CLK_CTRL's falling edge was not taken, because both of CLK_CTRL's edges come from refc's rising edges through the same divider and would leave the same margin
     - ``bbpd`` bench, ``bb_margin_ns`` to the bench's own CLK_CTRL (tspc_div8 from refc) at every corner: 0.611, 0.592 and 0.614 ns at typ, slow and fast (schematic, runs of 23 December; at fast from the bench's coarse and fine runs, as its standby run has no operating point, with the netlist before the change too), against 0.452, 0.417 and 0.496 ns at typ, slow and fast before; ``loop`` prints it on the whole deck
     - met on the ``bbpd`` bench; ``loop`` not run with it
   * - R5
     - The bandgap overshot to 1.7 V and settled only after about 100 ns
     - slow power-up, every loop run
     - Follower-driven output and a start-up that lets go once the core conducts
     - ``bias`` bench ``vbg_settle_ns``: 2.3, 12.5 and 8.5 ns at typ, slow and fast
     - met
   * - R6
     - Pulse generator and replica drew 4.19 and 3.84 mA against 2.5 mA each; power 70.7 mW against 80 mW
     - power margin
     - A power table by block from the loop run, each block against its budget
     - ``loop`` ``power_mw`` and the table by block (``benches/blockpower.py``: a copy of the top with a 0 V meter in each block's supplies and bias lines, written into the run folder; ``power_by_block.json``, ``i_*_ma``, ``blocks_over_budget``; ``test_blockpower.py``)
     - table built: 73.54 mW at typ (loop run of 23 December); six blocks over their budgets: pulse generator 4.18 mA and replica 3.84 mA against 2.5 mA each, output gate 2.57 against 1.5 mA, detector 1.35 against 1.2 mA, refbuf 1.11 against 1.0 mA, the reference cml2cmos 0.32 mA on vcc against 0.3 mA; vcc draws 20.0 mA against the plan's 17 mA, within the 80 mW row (open)
   * - R7
     - The replica is timed on a load it does not see in the loop, and the detector's threshold does not follow the replica's levels: in the loop deck at typ BB never changed at either lock point
     - no tracking, sign_ok 0
     - Time the replica with the real detector and the top-level loads on ``rep``, take the threshold from a replica of the gate levels, drive the detector bench from the replica
     - ``bbpd`` bench driven by the replica; ``loop`` ``sign_ok``
     - partly: the start sampler has its own clock from the replica's a stage, high for half a reference period (its slave had only 14 ps above the threshold; ``pulsegen`` prints ``start_clock_ps``), and the detector bench's clocks take the replica's levels and timing; the threshold is still vdd + 0.25 V, not a replica of the gate levels, and slow and fast are not run (open)
   * - R8
     - The tuning path's thermal noise (ladder, filter and gate resistors) nearly fills the -98 dBc/Hz row
     - phase noise
     - Cut the tuning path's resistance about four times and count its sources in the oscillator's budget
     - ``osc_pn`` at the worst code, sources by name
     - open
   * - R8a
     - Oscillator benches load the tank with a lossless stand-in: the DAC bench and the whole deck differ by 120 MHz at bank 16, DAC 63; ``var_span`` has the wrong sign
     - presets, range
     - Load the tank with the real input stages; correct the span's sign with a test of a known span
     - ``tune`` against the whole deck at bank 16; ``test_osc.py`` (a known span in both banks)
     - span's sign fixed; the tune bench is the loop deck's own power-up, so the two agree; ``osc`` and ``dac`` keep stand-in loads (open)
   * - R9
     - The loop bench read BB about 90 ps after it moved at typ and before it moved at slow
     - wrong sign_ok
     - Read BB at the CLK_CTRL edge that the logic uses
     - ``test_lockrun.py`` (late and early BB edges, both signs, a missing CLK_CTRL edge); ``loop``
     - fixed
   * - R10
     - The switch's gate reached 2.27 V against a tank side at 0.73 to 0.84 V: 1.3 to 1.4 V across a 1.2 V oxide
     - device wear
     - Gate levels of about 1.0 V low and 2.2 V top from vdd
     - ``inject`` bench prints the largest gate-to-tank voltage (1.47 V at typ over all offsets; about 1.06 V in lock, ``pulsegen`` bench)
     - open: above 1.2 V over part of the offsets at typ; slow and fast not printed
   * - R11
     - (a) an ideal start kick on a tank node; (b) the spur from an unlocked run; (c) 3 fF on ``bb`` and ``clk_ctrl``; (d) tracking gain from a fixed 2 MHz a code; (e) presets from a typical bank step and 6 DAC codes
     - rule, spur, gain
     - (a) start from the oscillator's enable; (b) spur from a locked run at 200 points a cycle; (c) block benches' loads; (d) gain from the DAC gain at each corner; (e) presets from runs at each corner
     - ``loop`` and ``presets``
     - (a), (c) fixed; (b) the spur is taken from the locked run's settled window, at about 140 points a cycle, not 200; (d), (e) open
   * - R12
     - Calibration counted with the pulses off and stopped within ±0.05 % of zero free-running error, but the lock range is not centred there; at slow the search could end one code from the fast edge or beyond it, and a code that slips could pass
     - no lock at slow
     - The DAC search counts with the pulses on: it finds the lowest code that does not slip slow and the highest that does not slip fast (a count within one of the window is exact), takes their middle, and passes only on exact counts there and three codes either side (0.05 % over slow's 2.8 MHz step, rounded up). The sequencer turns the pulses on for the DAC search. The logic bench's plant takes the injection bench's measured g(θ) of each corner
     - ``logic`` bench (run of 24 December, no corner): a calibration case a corner on the measured curve and the tuning bench's steps at 800 MHz, printing the final code's error against both edges of the lock range; a ±0.03 % range that must raise CAL_FAIL (it does). Typ: codes 17 to 28 lock, DAC 23 chosen at -0.125 % (0.177 % from the slow edge, 0.152 % from the fast one), then LOCK. Slow: codes 22 to 28, DAC 25 at -0.046 % (0.067 % and 0.071 %), then LOCK. Calibration takes 1320 us
     - fixed at typ and slow; open at fast, whose measured curve does not exist yet (the case fails as not run), and at slow, where the confirmation passes for 28 % of the DAC grid's positions against the reference (failure notes)
   * - R13
     - The detector's clock was a single-ended triangle against a fixed threshold: at typ the centre sampler was clocked at the replica's peak alone and the start sampler's slave was open for about 14 ps, so BB held one sign; at slow the replica's peak stayed under the threshold
     - no tracking
     - Partly taken: the start sampler has its own clock from the replica's a stage through a follower, rising as the pulse starts and high for half a reference period. The centre sampler keeps the replica's falling edge against vdd + 0.25 V; the full copy of the output stage squared by a differential comparator is not built
     - ``loop`` ``sign_ok``: 1 at typ at both lock points (2 and 3 decisions judged), 1 at fast's falling point; fast's rising point had no decision at an error over 1 ps (runs of 24 December); the ``bbpd`` bench on the real chain and ``skew`` are not built
     - open (slow not judged, clock not differential)
   * - R14
     - β of 0.2 to 0.35 is not reachable at slow with this gate; the plan asked it at every corner
     - lock at slow
     - The plan asks at least 0.1 at slow and 0.15 at fast. The tracking shift set from the measured β and DAC gain, the freeze at the rounded accumulator and skew in the model's relock are not built
     - ``model`` bench's injection curve (one pulse train): β 0.096 and 0.093 at slow at its presets (bank 10, DAC 28), 0.102 and 0.107 at typ's codes; the fast lock probe of the ``presets`` bench gave 0.35 at fast; relock 203.75 ns at slow against 150 ns (runs of 24 December)
     - open (slow under 0.1 at its presets; relock at slow; fast curve not measured)
   * - R15
     - CI had no time budget, and the loop at three corners did not fit: the model bench ran out of its 40 minutes at typ and slow
     - no change can land
     - Every bench prints ``wall_minutes``. The model bench takes g(θ) from one pulse train (24 pulses about 2.5 ns apart, read on the train's own crossings) in place of 12 runs: 15 minutes and 24 run-minutes a corner. The loop runs at every corner that has presets, the model's curve beside its lock runs, and ``signoff`` is given twelve slots so that the three loop corners start with the first benches. The loop's whole deck still takes about 45 minutes a corner; R2's two-run form is not built
     - CI's wall time and each bench's in the README (run on a clean clone)
     - partly fixed (the loop over 30 minutes a corner)
   * - R16
     - Phase noise (-98.2 against -98 dBc/Hz) and the spur (-40.4 against -40 dBc) had almost no margin
     - a met row fails CI
     - Not taken yet: the tuning path's cut of R8 moves every corner's lock code, and the slow and fast presets were taken on today's netlists
     - ``osc_pn`` at typ -98.20 dBc/Hz; ``loop`` at typ -40.66 dBc (runs of 24 December)
     - open
   * - R17
     - From a start at twice the running swing the swing at fast wandered 0.983 to 1.015 V with a period near 7.5 ns and still moved 2 % between reference edges 35 ns in, so ``inject`` and ``model`` stopped at fast on their settling check
     - runs stop at fast
     - Measured first: the wander is the loop's answer to the injection prerun's pulses, one every 2.5 ns on a free-running tank, each meeting another tank phase (32.66 periods a pulse at bank 16); with the loop's output held, the same prerun keeps its swing within 0.04 %. Damping in ``vco_core`` (1 pF, a degenerated amplifier, a zero with and without a shunt device, a stronger clamp) either slowed typ or slow past 13 ns or raised the prerun's wander at fast; none kept (decalock design failures, vco_core)
     - ``osc`` prints ``amp_settle_ns`` (from the enable), ``amp_double_settle_ns`` and ``amp_double_ratio`` (a large start) and both wanders: 11.8 and 7.2 ns at fast (1.93 swings), 9.8 and 5.3 ns at typ (1.80), 10.5 and 6.1 ns at slow (1.72), wander 0.03 to 0.05 % (runs of 24 December); ``test_osc.py`` on known ringing, lasting wander and broken input
     - open: from the enable the swing settles within 1 % in 11.8 ns at fast; the injection prerun's reading at fast is the injection bench's to change
   * - F1
     - At ss, 1.14 V and -40 C the converter's output barely fell at 3.3 GHz and D16 miscounted
     - miscounts
     - Not taken: three resizings of the converter (larger input inverters and coupling capacitors, no dummy output stage, the second inverters' NMOS at 1.2u to 1.6u) traded the cold miss for misses at 125 C or at slow devices with fast passives, and none was kept (decalock design failures, cml2cmos)
     - ``divider_cold`` at -40 and 25 C, crossings table
     - open (160 and 54 wrong counts, runs of 24 December)
   * - F2
     - With the DAC held the detector turns over 1.81 ps late at the rising crossing and 0.80 ps at the falling one, so tracking holds the rising point late
     - spur
     - Open: the centre sampler's clock must hand over at the centre (R13)
     - ``null`` bench
     - open
