# decalock design failures

Each failure met while building the design, with its cause and its fix. Blocks are listed in the
order of the signal path; the loop's own failures come last.

## Blocks

| block | failure | cause | fix |
|---|---|---|---|
| coil | signoff's netlist reader dropped the kit's Rparasitic series resistors, so the tank lost its loss | The resistor form with a temperature coefficient is not one that the reader passes on | Plain resistors with the metal's tc1 (3.53e-3 per K) in the pi model |
| dac_r2r | A higher code slowed the oscillator while the tracking logic raises the code when the oscillator is slow | The ladder raised vtune with the code, and the varactor lowers the frequency as vtune rises | Each leg follows the inverted bit (design review D20); the `dac` bench requires the frequency to rise from code 0 to 63 |
| dac_r2r, varactor | The tuning path's thermal noise nearly filled the phase-noise row: an estimate at typ, bank 0, gave -101.7 dBc/Hz from the ladder and filter and -105.6 dBc/Hz from the varactor's gate resistors, of -99.3 dBc/Hz in all (design review R8) | 50 kOhm of ladder and filter and two 40 kOhm gate resistors, on 438 MHz/V at bank 0 | Open. Simulated: ladder unit 10 kOhm (ladder 5 kOhm), filter 7.5 kOhm with 4.1 pF (the pole stays near 3 MHz), gate resistors 10 kOhm, a quarter of each resistance, so each source 6 dB lower, about -103.4 dBc/Hz in all (estimate by scaling). The shorter gate resistors carry less body capacitance on the varactor's gates: +18 MHz at bank 16, DAC 63 (`tune`, typ: 12.910 to 12.928 GHz), which moves the loop's lock code, so the netlists keep the old values until presets and the loop are run again with it |
| osc bench | `var_span_mhz` and `var_span_steps` came out negative (-2.9 steps) | The span was taken as DAC 0 minus DAC 63, as before the ladder's inversion (design review D20) | DAC 63 minus DAC 0, and a falling span fails the bench; `test_osc.py` holds a known span in both banks |
| vco_core | The amplitude loop took tens of nanoseconds to settle from its operating point, longer than a lock run can afford | The peak detector's hold capacitor charges through a small current | Benches enable the oscillator early in a power-up (loop) or start its loop nodes near their running levels (osc) |
| vco_core | At fast the swing in the injection bench's prerun moved 2.7 % peak to peak from one reference gap to the next (0.977 to 1.004 V at bank 16, DAC 29; 0.979 to 1.007 V at bank 22, DAC 29; gaps 7 to 13 of a prerun lengthened to 32.8 ns), and the period with it (76.53 to 76.62 ps; design review R17) | The prerun fires a gate pulse every 2.5 ns on a tank running free at 13.06 GHz (12.71 GHz at bank 22), 32.66 (31.79) periods a pulse, so each pulse meets another tank phase (at bank 16 the pattern repeats every third pulse, 7.5 ns). Each pulse takes 15 to 40 % of the swing, by its phase: the hold node falls 30 to 50 mV, the error amplifier's output moves up to 20 mV, and the loop is still moving the swing at the next pulse. With the amplifier's output held at its settled 0.815 V and the clamp off, the same prerun at bank 16 held the swing within 0.04 % (prerun decks of the injection bench on copies of the netlist, fast, 24 December) | Open. The loop does not hunt by itself: in the `osc` bench at fast it settles within 1 % 11.8 ns after the enable and 7.2 ns after a start at 1.93 times the swing, which it follows with one undershoot of 12 % and one overshoot of 2 %. In lock every pulse meets the same phase. The prerun's reading belongs to the injection bench: pulses off over the last gaps, or swing and period taken over whole three-pulse patterns |
| vco_core | Less loop gain against the prerun's wander at fast (`osc` bench's decks and the injection prerun on candidate netlists, 24 December): 1 pF on ag cut the wander from 2.7 to 1.6 % and slowed the start from the enable to 13.0 ns at fast; 1.2 kOhm in each source of the amplifier's pair gave 1.6 % but 15.2 ns at typ and 16.1 ns at slow, and moved the swing by +0.45 % (fast) and -0.65 % (slow); twice the amplifier on 2 pF gave 12.6 ns at fast; a 0.2 pF hold left 2.3 % | The wander is the loop's answer to the pulses, at about the loop's own bandwidth (its ring at fast has a period near 7 ns). To read 1 % in swing, and 2e-4 in period (about 0.3 % of swing through AM-PM), the loop would need several times less bandwidth, which a 10 ns settling does not leave | Not kept |
| vco_core | A zero in series with the 0.5 pF damped the step at fast but not the prerun: 1 kOhm settled within 1 % in 6.8 ns from the enable and 4.2 ns from a start at about 2.5 times the swing at fast (11.8 and 7.2 ns before), 10.9 ns at typ, but 13.1 ns at slow, and the prerun's wander at fast rose to 3.1 %; 2 kOhm shunted by an NMOS with its gate at vdd (off at fast, where ag sits at 0.815 V, on at slow, where it sits at 0.25 V) gave 9.6, 9.0 and 11.4 ns from the enable at fast, typ and slow, no change at typ's preset (bank 16, DAC 29: -22 kHz, swing +0.001 %), and 3.9 % wander at fast's preset against 2.8 % today; 5 kOhm and 0.5 kOhm were slower | The zero's proportional path passes each pulse's dip to the tail at once, and during the wake's slew the amplifier's full current across the resistor leaves the capacitor behind, so the swing creeps in at slow | Not kept: it would worsen the injection bench's settling check at fast, the case it was meant to mend |
| vco_core | A clamp with twice its tail, 200 uA, settled from the enable in 8.2 ns at fast | Its larger steady share moved the amplifier's output and the swing (-0.8 % at fast), and a large start fell to 0.765 V, 20 % under the swing, before it recovered | Not kept |
| cml_div2 | From a random latch state the divider chain needed up to 9 ns at the slow corner before it counted right | Both latches of a CML stage can start in the same state and need many input cycles to leave it | The `divider` bench starts every CML latch balanced and counts only after 10 ns; the tuning bench counts after its own settling |
| cml2cmos | At slow devices, 1.14 V and -40 C the divide-by-16 miscounted: 160 wrong counts in the `divider` bench (24 December). At 13.1 GHz, 0.4 V a side through 150 ohm with the top's bias lines, the converter's output was high for 93 % of its period and fell only to 0.53 V | The input inverters (2u/1u behind a 2u enable switch) were sized at the slow corner's 125 C. Cold slow NMOS at 1.14 V, driven 0.27 V either side of the threshold, moved c and d only 0.25 to 1.07 V at 3.3 GHz, each later stage lost more swing, and the first TSPC stage saw no full low phase | Open, row `divider_cold` pending with the converter as it was. Not kept, the best of the attempts: input inverters 3u/1.5u with 3u enable switches, 63 fF coupling capacitors, no dummy output stage on c2 (0.295 mA on vdd at typ and 3.2 GHz, 0.327 mA before), second inverters' NMOS 1.4u, which gave 4 wrong counts at -40 C (duty up to 60.2 %) and 3 at 25 C (D16 starting late), but 55 at slow and 125 C (13.9 GHz and the top's bias lines) and 91 at the crossing of slow devices with fast passives (duty down to 34.2 %). Also not kept: 4u/2u inverters with a doubled replica (0.37 mA on vdd at typ); stronger NMOS in the second inverters and the output (duty 60 % at 13.1 GHz, -40 C); the output stage driven from c (output 0 to 0.62 V); enable switches in the second inverters (duty 41.5 % at 125 C); second inverters' NMOS at 1.2u (0 at -40 C, 56 at 25 C, 13.9 GHz lost with a duty of 48 %) and at 1.6u (13.9 GHz miscounted at -40 C, duty 63 %) |
| inj_switch | A gate pulse 40 ps wide left the tank delayed on every pulse | The switch conducts for most of the pulse, about half an output period (design review D19) | The loop is judged on the switch's conduction window; the pulse width stays an open item of the injection path |
| pulsegen | Single pulses of the landed injection path on the free-running transistor oscillator advanced the tank's rising crossing by 0.39 to 1.10 ps wherever they fell (`inject` bench, typ; 0.06 to 0.28 ps at slow, 0.25 to 1.94 ps at fast, on the typical codes): the phase response never crosses zero, and its slope at either crossing is 0.04 (0.013 at slow, 0.088 at fast) against the 0.2 to 0.35 planned | The gate pulse is 56 ps wide at mid-level (0.69 to 2.29 V at typ) and above 1.1 V for about 72 ps of the 79 ps period, so the switch conducts for 43 ps around a crossing, most of it at the crests; each pulse takes about 11 % of the swing, and a shift common to every offset, about -0.7 ps at typ, builds up while the swing recovers over 0.6 ns | Open (design review R1): the injection path's redesign, judged on the `inject` bench's curve |
| pulsegen | The gate rested at 0.46 to 0.64 V and stayed above 1.2 V for 63 ps of the 78 ps period; the loop did not lock | The follower pulled the gate up but only a diode and a resistor pulled it down, and both levels hung from vcc less vbe drops | Gate levels from vdd (a low clamp from vdd - 0.1 V, a top clamp through a replica of the switch from vdd), a pull-down kicked at the pulse end, a 20 um switch |
| pulsegen | The first kicked pull-down fired 40 ps late: the gate fell at 0.008 V/ps | The kick capacitor from the output pair's other collector also drove the pull-down's base to -0.4 V at the pulse start, and the base had to climb back before the kick at the end could act | A follower catches the pull-down's base at its idle level (xqkc) |
| pulsegen | A kick taken through a follower of the delay line's last stage left the gate near 1.5 V after each pulse | The 0.3 V CML swing lifted the pull-down's base by only 0.15 V, and the 10 uA idle current alone then discharged the gate | The kick comes from the output pair's other collector, which swings 1.4 V |
| pulsegen | After a wake the gate stayed near 1.5 V between pulses for about 4 ns (largest gate voltage away from a pulse 1.54 V, wake 10.8 ns at typ) | The pull-down's idle bias charged its two 0.1 pF decoupling capacitors at 10 uA, and until it settled nothing held the gate down after a pulse | 25 uA into 50 fF each: wake 7.1 ns, the gate rests at its low level |
| pulsegen | The pull-down at Nx=2 left the whole bench without an operating point (gmin and source stepping failed) | Not found | Nx=1: the pull-down needs about 2 mA for 20 ps, inside one emitter's rating |
| pulsegen | At slow the gate peaks at 2.05 V and is 62 ps wide at its 1.17 V turn-on level: beta 0.10 and a range of +-0.074 % against 0.30 and +-0.175 % at typ (phase-response curves of the gate waveform on the oscillator) | The output pair's inputs are the followers' passive falls into the pair's diffusion charge, slower at 125 C, and b's load is a resistor, so the pulse ends before b reaches its clamp. Tried without effect on the peak: half the load with 1.3 times the tail, a stronger bootstrap (up to 100 fF), a follower of Nx=2 and 4, an hv pmos pull-up driven from the pair's other side, feed-forward capacitors into b, a stronger kick, the pair driven from the followers' rising edges, twice the follower current | Open: a faster b stage (current-source load or a second, lighter stage) within the power row |
| pulsegen | A delay line a fifth shorter (the delay stages' loads from 1.7 k to about 1.36 k) gave beta 0.079 and 0.078 and a range of +-0.041 % at slow (`inject` deck, ten offsets near both crossings, runs 0, 5, 6, 7 and 11), against 0.10 and +-0.074 % before; the gate's width at mid-level stayed 52.4 ps and its peak fell from 2.05 to 1.99 V (pulsegen bench's operating deck with the detector's clock inputs as 5 fF loads) | At slow the switch's conduction window at the crossing is already typ's (20 to 22 ps at half its peak, against 20 to 21 ps at typ); its peak conductance is about half (15 to 19 mS against 31 to 33 mS), and the gate stays above the crest's turn-on level (1.17 V) for about 60 ps, so the switch also conducts at the crests. The output pair's window shrank (47.7 to 42.5 ps at slow) but b's edges did not: b reaches mid-swing 16.7 ps after the window opens and 18.5 ps after it closes at slow, 13.0 and 12.2 ps at typ, 9.7 and 9.1 ps at fast, so the triangular gate's base is set by b's slew (1.4 V swing, 1.4 mA) and the output pair's input difference, which moves at 7 to 10 mV/ps, the rate at which the followers' 0.25 mA sinks discharge the pair's bases | Not kept. The slow corner needs a gate whose edges are a few picoseconds long at 125 C (see the rows below) |
| pulsegen | The output pair's tail 1.4 times larger (1.96 mA) gave beta 0.113 and 0.100 and +-0.062 % at slow (the same ten offsets); 0.56 mA more | b falls faster but starts lower and no longer reaches its clamp: the gate peaked at 1.93 to 1.95 V and the switch at 12 to 15 mS | Not kept |
| pulsegen | One delay stage with a 32 um switch: the gate peaked at 1.60 V at slow (1.75 V at typ, 1.92 V at fast); at slow the first four offsets gave shifts of -0.34 to -0.14 ps and the run was stopped | A pulse as long as one stage's delay turns back before b has risen half its swing | Not kept |
| inj_switch | A 32 um switch with the top clamp's replica 2 um wide (the gate's top lowered about 0.1 V at typ and fast) gave a slope of about 0.125 at slow's rising crossing (shifts +0.76, -0.24 and -1.05 ps at -6.7, +0.4 and +7.8 ps), with 26 to 34 mS at the crossing and 2.04 V on the gate; at typ and fast the pulsegen bench's operating deck (detector clock inputs as 5 fF loads, the switch's conductance read at the tank stand-in's lower node) gave 31 % and 28 % more peak conductance than the 20 um switch, which would put fast beyond beta 0.35 | Twice the conductance at the crossing adds a quarter to beta at slow, since the same wider gate also conducts longer at the crests | Not kept. Conductance alone does not reach 0.2 at slow; the remaining lever is the gate's width at the crest's turn-on level. Not tried for lack of time: b's swing halved with the gate's rest nearer its turn-on level, or the output pair's inputs from the stage collectors without followers |
| pulsegen_half | The replica's falling edge crosses the detector's threshold at the main pulse's centre only 0.06 V below its own peak at typ; at slow its 1.35 V peak stays under the 1.42 V threshold, at fast it falls 5.7 ps late | A half-length copy of a triangular pulse has risen about half the gate's swing when it must turn back, and its fall follows the same slow pair as the main one; the detector's clock tails saturate below a threshold of about 1.35 V. Tried: thresholds from vdd + 0.1 to vdd + 0.4 V, the replica's low level raised to vdd, a stronger kick or one from the d stage, a stronger follower on d, rppd delay loads, its own b node as output | Open: a limiting buffer between the replica's output stage and the detector's clocks, or a flat-topped gate pulse whose centre lies after its rise |
| bbpd | BB changed 0.45 ns from CLK_CTRL's rising edge at typ, under the 0.5 ns the review asks | CLK_CTRL comes through the reference's cml2cmos and three TSPC stages, about 491 ps after the reference edge, which brings it near the falling-edge retime | BB retimed a three-stage delay line after refc's fall (design review R4), so that it moves as long after that edge as CLK_CTRL rises after refc's rise: `bb_margin_ns` 0.611, 0.592 and 0.614 ns at typ, slow and fast (`bbpd` bench, 23 December; 0.417 ns at slow before) |
| bbpd bench | The first runs with the delayed retime stopped with 'no read point' at typ and slow, after 14 minutes each | BB is now read where CLK_CTRL reads it, half a reference period plus the divider's delay after its retiming edge, about 1.6 ns after the pulse at typ, past the run's end 1.45 ns after the last pulse | The run ends a reference period plus 0.6 ns after the last pulse |
| bbpd bench | At fast the standby run stops at its operating point ('Timestep too small' at the initial time point in the bias mirror's HBT xqref), so the bench prints no figures (23 December) | Not found. The netlist from before design review R4 stops the same way, with no bias current into ib at -40 C | Open. The coarse and fine runs complete, and their figures were read with the bench's own measures |
| bbpd | With tracking off and the DAC held, the detector's decisions turn from fast to slow +1.81 ps late at the rising crossing (DAC 28) and +0.80 ps at the falling one (DAC 29), so tracking holds the rising point late, where the spur is -38.1 dBc (`null` bench, typ, 24 December) | The replica's triangle passes the centre sampler's threshold (vdd + 0.25 V) by 0.09 V at its peak and falls through it at about 15 mV/ps, so the latch tracks on part of its tail and hands over to its hold pair over some 15 ps after the threshold. It starts every pulse from its last decision and goes on tracking after the centre. A deck of refbuf, both pulse generators and the detector around an ideal 12.8 GHz tank (25 ohm a side, 0.5 V peak a side), with the crossing error swept up and then down 1 ps a pulse, gave turnovers of +5.25 and +1.25 ps at the rising crossing and +4.21 and +1.24 ps at the falling one | Open (design review R13): a clock that switches the centre sampler's tail fully before the pulse centre and hands over within a few picoseconds at it. The three rows below were tried on the ideal-tank deck |
| bbpd | Clock threshold 50 mV lower, vdd + 0.2 V (ideal-tank deck) | The band between the two turnovers halved at the rising crossing (4.0 to 2.0 ps), but both moved about 2 ps later (+6.19 and +4.22 ps), since the replica reaches the lower threshold later on its slow fall | Not kept |
| bbpd | Centre sampler's tail at 1.0, 1.5 and 2.0 mA with the loads cut to keep the 0.15 V swing (ideal-tank deck) | Turnovers at the rising crossing +4.22 and +1.26 ps, +4.24 and +2.23 ps, +5.23 and +2.23 ps: a faster latch does not shorten the clock's hand-over | Not kept |
| pulsegen_half | The delay stage's loads shortened from 0.30 um to 0.20 and 0.12 um, to bring the replica's fall earlier, with the 1 mA centre sampler and thresholds of 1.42 and 1.37 V (ideal-tank deck) | The replica's peak fell to 1.44 and 1.35 V, at or under the threshold, so the centre sampler was clocked at the tip of the pulse or not at all | Not kept |
| outgate bench | At the crossing of fast devices with 125 C and a 1.14 V supply (`make crossings`, 23 December) the standby run stopped with 'Timestep too small' 0.21 ns in, in the output buffer's HBT xbuf.xqb; the same at ss devices with bcs passives and at ff with wcs passives; the gate run passed | The supplies rose over 0.5 ns while the buffer's bias is gated to 2 nA, and the VBIC model's Newton iteration fails in that collapse | The standby run's supplies rise over 5 ns (STANDBY_RAMP); the run then completes at fast_hot_low |
| bandgap | The bandgap output overshoots to 1.7 V about 20 ns into a power-up and settles only after about 100 ns | The start-up pulls the error node far down, and the 0.3 pF compensation slews back at about 17 mV/ns; smaller compensation and a weaker start-up pull-down only changed the ringing | An emitter follower drives vbg, so the error node is the loop's only slow node and needs 5 fF; the start-up lifts the error node through a source follower and lets go once a copy of the core's current passes about 2 uA. vbg settles within 1 % 2.3, 12.5 and 8.5 ns after a 1 ns supply ramp at typ, slow and fast (bias bench, `vbg_settle_ns`), at 0.035 mA |
| bandgap | The first follower-driven bandgaps still took 24 to 58 ns to settle | The mirror's 2 um by 2 um high-voltage gates and 30 fF on the error node made a slow mirror pole, and a start-up that let go at 0.8 V on vbg left the rest to that slow loop | Mirror of 2 um by 1 um devices and 5 fF on the error node |
| bandgap | A start-up that sensed the core's current through a PMOS copy into a weak pull-down and drove a PMOS into the error node never let go, or never acted | With 3 uA of pull-down the copy could not lift the gate; with a capacitor against the ramp's coupling the gate rose too slowly; without it the 1 ns supply ramp coupled the gate above vcc and the core started by the ramp alone | The copy feeds an NMOS mirror that pulls down the gate of a source-follower start-up, which the ramp's coupling leaves on; the bias bench's 1 us ramp confirms the start without help from the ramp |
| bandgap | At 125 C Q2 ran at 0.2 V collector-emitter and the settling grew a 5 ns tail | The smaller mirror devices raised their gate-source voltage, and the 2 um by 1 um cascodes left the collectors 1.8 V below vcc | Cascodes of 4 um by 0.5 um: 0.55 V collector-emitter at slow |

## Logic

| module | failure | cause | fix |
|---|---|---|---|
| lock_detect | LOL rose 50 ns after LOCK on a wake with CLK_WD 3 ps after CLK_CTRL (`logic` bench, standby sweep) | The reference offset was the one sample taken at the common start. While injection pulled the oscillator onto its lock point the near-coincident CLK_WD edge moved across CLK_CTRL's sampling instant, so the offset settled one count away, and one more count of sampling error made two | LOCK records the band that the offset held on every cycle while it qualified, and LOL needs two counts beyond that band; a true slip still grows without bound |
| cal | At slow the DAC search's confirmation fails for most of the DAC grid's positions against the reference (71 % on this curve): on a curve of two harmonics through the peaks of the review's own injection run at slow (g from -1.47 to +0.29 ps, 24 points, lock range -0.116 % to +0.022 %), 2.80 MHz a code and the reference half a code above 800 MHz, codes 23 to 28 lock and calibration raises CAL_FAIL after 1053 us; at 800 MHz codes 22 to 28 lock and it passes (calibration case at slow, run outside the bench, 24 December). The measured slow curve (`model` bench at slow, 24 December) gives -0.113 % to +0.024 %, 6.28 codes: the confirmation fits 28 % of the positions, and the logic bench's case at 800 MHz passes (codes 22 to 28) | The range is 6.3 codes wide at slow, and the confirmation at three codes either side needs seven: 0.05 % over slow's 2.8 MHz step is 2.3 codes, rounded up to 3 (8.4 MHz, 0.066 %). The middle of six locking codes still holds at least 2.3 codes, 0.05 %, on either side | Open: a lock range of at least seven codes at slow (about 0.15 %, design review R14), or a confirmation at fractional codes through a sigma-delta on the DAC's LSB. The logic bench prints each corner's share of grid positions that allow the confirmation (`confirmable_pct`) |
| cal | With the injection curve measured at slow's presets (bank 10, DAC 28; `model` bench at slow, 24 December: lock range 0.064 %, beta 0.096 and 0.093) the logic bench's calibration case at slow ended in CAL_FAIL after 3726 us (logic bench, 24 December); on the earlier curve at typ's codes it had passed | The narrower range leaves about six locking codes, and the confirmation needs seven (row above) | Open: the case is a listed miss of the logic bench (`listed_misses`), in `signoff/pending` |

## Loop

| failure | cause | fix |
|---|---|---|
| The behavioural loop did not lock with a 39 ps conduction pulse of 3.2 mS | Near the zero crossing the oscillator's own negative conductance (about 13 mS) swamps a weak switch, so the phase response was 0.001 rad | Switch conductance of 15 mS and more in the reference loop |
| With a conduction pulse half a period wide, the phase response never crosses zero: every pulse delays the tank by 15 to 50 degrees | A conductance across the tank for half a period always spans a zero crossing and a crest, so it removes energy and holds the voltage near zero while the coil's current flows on | Conduction of about a quarter period (20 ps) gives a zero-crossing of the phase response near the pulse centre with a slope of about 0.5; the reference loop uses it, and the transistor loop is judged on the switch's conduction window, not on the gate pulse's width |
| Bang-bang decisions came out wrong at 1.1 to 1.3 ps of error in the reference loop | The sampling clocks were placed at the gate pulse's flat-top middle, 4 ps before its 50 % midpoint, and the bridges added 1 ps more | Sampling edges placed at the 50 % midpoint, leading by the bridge's 1 ps |
| The first oscillator start-up blew up to megavolts | An `.ic` across the coil's halves forces a DC current through a near short at the operating point | Reference loop: a 50 ps current kick; transistor loop: an `.ic` of tens of millivolts, sized so the coil starts near its running current |
| The whole transistor deck had no operating point: Newton, gmin stepping, source stepping and the transient fall-back all stopped, and so did nodesets of every node from the blocks' own operating points | TSPC stages with a static clock, AC-coupled inputs and the bandgap's start-up leave nodes that only leakage defines, and the homotopies act on all of them at once | The loop deck powers up: the operating point is taken with every source at 0 V, and supplies, reference and pins rise together in 1 ns |
| The power-up stopped with 'Timestep too small' at an HBT 34 ns in, as the output gate's flops switched | The VBIC model's Newton iteration fails at the default relative tolerance during the fast bias transient | `reltol=1e-4` in the loop deck |
| The oscillator started by itself about 30 ns into a power-up and forced 1 ps steps for the rest of it | Rounding breaks the tank's symmetry and the enabled core amplifies it | The oscillator stays disabled until the bias has settled and is started by a 30 fC kick |
| The 30 fC start kick was an ideal current source on a tank node, which the IP's nets may not carry (design review R11a) | A start from the supply ramp with the oscillator enabled from power-up took 30 ns of 1 ps steps, and an `.ic` acts only at the operating point | The oscillator is enabled once the bias has settled, when its loop gain is full, and starts from its own enable on the tank's residual imbalance (under a microvolt): half its swing 2.6, 3.9 and 1.7 ns and its amplitude within 2 % 8.7, 9.3 and 9.4 ns after the enable at typ, slow and fast. Nothing differs between the prerun and the full runs before the reference starts, so every run starts alike |
| The power-up ran at 2.5 ps steps from about 40 ns on, before the oscillator was enabled: 23,000 of the prerun's 55,000 points, 14.6 minutes at typ with waveforms from 0 s | The CML dividers, biased from the start, ran free on the idle tank, as in the tuning bench | The dividers are enabled with the oscillator: steps of up to 1 ns before the enable, about 1,600 points for 200 ns of power-up; the prerun at typ, enabled at 320 ns, takes 7.2 to 7.9 minutes |
| At an enable of 100 ns the bias block's 50 uA outputs were still 5 to 10 % low and drifting through the lock runs (bias bench, old bandgap) | The bias block's vcc mirror gate line, about 0.6 pF, is charged from a 10 uA reference and settles with a time constant near 40 ns; the old bandgap's iref overshoot of 200 % had hastened it | The oscillator and dividers are enabled at 320 ns: the outputs are within 0.5 % by 227, 283 and 191 ns at typ, slow and fast (bias bench, `ib_settle_ns`). Open for the bias block: a faster gate line would let the enable come earlier |
| Both full runs started 35 to 43 ps from the intended 8 ps before their crossing (run of 22 December, 01:08) | After the long idle stretch the first reference edge makes only a 0.55 V bump on the gate; the prerun stopped 0.6 ns after it and, with a threshold set by that bump alone, took it for the first pulse. The full runs count from the second edge's pulse, 92 ps after its edge, and the third edge's pulse comes 6 ps later still | The prerun runs three reference edges, so its threshold is set by full pulses, and refers the first full pulse back to the first edge; `test_lockrun.py` holds a bump and a later third pulse, neither of which may set the start |
| At typ the transistor loop did not settle in 24 reference cycles. Started 6.9 ps before its rising crossing, one run settled 8.2 ps after it and did not move back after the 10 ps step; started 9.1 ps after its falling crossing, the other drifted 0.6 ps a cycle towards the other crossing (run of 22 December, 02:28; lock_typ 32.8 ps) | The switch conducts for most of an output period: the gate stays above 1.2 V for about 63 ps of the 78 ps period, and away from the tank's crossing the switch's gate drive rises by half the tank swing. A conductance pulse's phase response is zero at the crossing with a slope of its integral over the tank capacitance; a window this wide averages that over most of a cycle and leaves a fraction of it. A behavioural tank driven by the pulsegen bench's gate waveform and the switch bench's conductance (a Python estimate, not part of the project) gave a slope of 0.07 a cycle and at most 0.8 ps of correction a pulse, where `beta_est` is 0.27 | A narrower conduction window (design review R1): gate levels from vdd, a kicked pull-down and a 20 um switch (pulsegen rows above). The `inject` bench reads beta 0.25 and 0.23 at the two crossings at typ, and the loop at typ settles both lock points within 0.73 ps (run of 22 December, 20:00, preset DAC 29) |
| At slow the power-up stopped with 'Timestep too small' 158 ns in, at the bandgap's follower, and 163 ns in at the pulse generator's HBT with more capacitance on the bandgap's error node; the all-zero operating point warned of a singular matrix at the detector's `vcm`, which the bench takes as fatal | With nothing switching, the power-up ran at 1 ns steps, and Newton failed at 125 C as the slowly rising bias lines brought the pulse generator and the detector through their thresholds; the old bandgap's faster, overshooting rise, and before that the dividers' 2.5 ps steps, had hidden it | Steps of at most 0.2 ns and a start from every node at 0 V (`uic`) in place of the all-zero operating point; the prerun at slow completes in 5.5 minutes |
| The bench read BB at the pulse centre plus 0.75 reference periods, about 90 ps after BB moved at typ and before it moved at slow (design review R9) | A fixed read point in place of the edge that the logic samples on | BB is read at CLK_CTRL's rising edges, each level paired with the pulse whose retimed decision last reached BB; `test_lockrun.py` holds late and early BB edges, both signs, and a missing CLK_CTRL edge, which fails |
| The loop deck loaded `bb` and `clk_ctrl` with 3 fF (design review R11c) | The logic's input and clock root loads were not carried over from the block benches | 12 fF on `bb` as in the detector bench, 15 fF on `clk_ctrl` and `clk_wd` as in the divider bench |
| CI's loop run at typ gave no carrier at the 16th harmonic of the reference, so the `ref_spur` and `power` rows, met before, had no figure (CI run of 22 December) | `benches/presets.json` still held the DAC code of the first injection path (DAC 6); the reworked path runs about 25 DAC codes lower in frequency, and the loop did not lock | Presets regenerated with the injection path and committed with it |
| Presets from the injection bench's g(0) put the DAC at 27 (run of 22 December, 17:28); by hand, DAC 28 settled both points at +1.6 ps but left a reference spur of -37.1 dBc | The injection bench's g(0), -0.98 ps at DAC 30, comes from single pulses on a free-running tank and does not carry over to the loop deck, where every cycle has a pulse; the spur followed the 0.56 ps a cycle that each pulse had to correct | A lock probe on the loop deck itself: a run started on the rising crossing, whose errors give the drift c and beta directly |
| The first lock probe chose DAC 31 (beta 0.079, drift +0.39 ps a cycle) where DAC 30 already held the crossing | The first pulses threw the phase from -1.3 to -8.2 ps, where g flattens, and the straight-line fit took those points in | The fit takes only the settling tail within 5 ps of the last error: beta 0.29, drift -0.02 ps a cycle (`test_presets.py` holds such a start) |
| At DAC 30, the code that cancels the probe's drift, the rising point settled at -0.22 ps (spur -44.3 dBc) but the falling point, started 8 ps early, went on to -14.6 ps and slipped to the next crossing (phase error 35.7 ps, one tank count lost; run of 22 December, 20:00) | The first pulses after the reference starts throw the phase about 5 ps early, and g corrects an early crossing (a fast oscillator) about four times less than a late one (peaks of +0.9 and -3.5 ps a pulse at typ), so a loop centred on the pulse keeps little range on the early side | The preset aims the settled error 1 ps late (`LOCK_LATE_PS`), which gives DAC 29: both points held within 0.73 ps, spur -40.4 dBc. Open: the first pulses' early throw, and the spur's margin |
| At slow the preset search moved from bank 16 to a higher bank code, away from the target (run of 22 December) | A DAC code above 63 means the oscillator is slow and needs less bank capacitance, a lower bank code; the search moved the bank by the sign of the DAC code's offset from mid-scale, the wrong way | `next_bank` lowers the bank code for a slow oscillator and raises it for a fast one, with a test at the slow corner's frequencies |
| At slow the lock probe at bank 10, DAC 31 (free-running +2.5 MHz) drifted 3.7 ps a cycle with beta 0.053, wrapped past half an output period after 13 cycles and was nearly taken for a settled lock (run of 22 December) | The injection path's weak response at slow (design review R1, open at slow); phase errors are read within half a period of the nearest pulse, so a drift wraps | The probe's errors are unwrapped before the fit, and a drifting probe fails the fit (`test_presets.py`); slow has no presets until the injection path is mended at slow |
| The bang-bang detector did not track in the loop at typ: BB stayed high through the falling run and its few changes in the rising run came with the wrong sign (sign_ok 0 at both points, runs of 22 December) | A loop run at typ with the detector's inner nodes saved (23 December) showed the centre sampler right at every pulse and the start sampler's output held at one sign through both runs: both samplers were clocked by the replica, and the start sampler's slave is transparent only while the replica is above the threshold, about 14 ps of a triangular pulse (0.91 to 1.60 V against vdd + 0.25 V), too short to flip it; the detector bench's ideal 1.2 V pulse with 20 ps edges had hidden it | The start sampler takes its own clock, cks: the replica's a stage through a follower, rising as the pulse starts and high for half a reference period (architecture: CKS rises at the start). Tried first: the same with 1.5 k in series (19 ps lead on the pulsegen bench), whose slow edge and settling levels put the sample 12 to 22 ps before the centre in the loop, after the falling run's first crossings (3 wrong decisions); 0.7 k the same. Without it the sample lies 19 to 28 ps ahead in the loop, and every decision that the logic took at an error over 1 ps had its sign at both points at typ (runs of 23 December; BB stayed high through the falling run, whose errors were all early, so nothing could be paired there); each run now also takes its 10 ps step against its start, so that both see errors of both signs |
| In CI the model bench's injection run pulse_08 at typ stopped with 'Timestep too small' 15.3 ns in, in the pulse generator's HBT xsd.xq2 (run of 22 December); with the detector clocked from the replica and the gate pulse (a circuit not yet in the top), both whole-deck lock runs at typ stopped the same way in the pulse generator's rail regulator HBT at 344.58 and 353.30 ns, each at the end of a reference edge's ramp; 100 Newton iterations a step (itl4), 1 Gohm shunts on every node, trapezoidal damping (xmu 0.45) and Gear integration did not help those runs (23 December) | ngspice sets a breakpoint at every corner of an independent PWL source and restarts its integration there from a tiny first step; at some edges the HBTs then fail Newton down to a 2.5e-22 s step | The injection bench's references are behavioural sources of time (`spice.time_source`: a B source with ngspice's pwl function), which set no breakpoints, and its runs take 100 Newton iterations a step; the whole-deck decks with behavioural references ran through both stopping points. The loop bench keeps its PWL references until its presets are taken again on the new source (not run yet) |
| At slow no lock probe of 14 pulses settled (presets bench at slow, bank 10, 24 December): at DAC 31 and 29 the crossing ran early by 1.2 to 1.9 ps a cycle; at DAC 25 and 27 the first pulses threw it 11 to 14 ps early and it came back at under 1 ps a cycle | The measured curve at slow corrects an early crossing by at most 0.32 ps a pulse and crosses zero near -5 ps with a slope near 0.09, and the first pulses throw the phase about 10 ps early, so 14 pulses are too few to settle | Probes that do not lock are followed by probes 2, 4 and 6 codes against their drift, at once; where none settles, the code is taken where the probes' drift turns from late to early (DAC 28, between 27 and 29). The probes are kept in `tests/cases/probes_slow.json` |
| The loop at slow (bank 10, DAC 28; loop run of 24 December) held the rising point with its error still moving toward about -6 ps (7.08 ps peak over the window), and the falling point, started 8 ps early, was thrown past half an output period (38.96 ps); count_err 0 over the window | As above: beta about 0.09 at slow, a curve whose zero lies 5 ps early, and the first pulses' early throw, which moves the falling start further from its crossing | Open (design review R14): a steeper gate at slow, or the two-run form's longer settling |
| At fast `sign_ok` is 0 (loop run of 24 December): the falling point's 2 judged decisions had their sign, the rising point had none at an error over 1 ps | With beta 0.35 the step's error decays under 1 ps within the eight reference cycles before CLK_CTRL's next edge | Open: the step placed just before a CLK_CTRL edge, or the decisions judged at a smaller error |
| `step_err_pct` from the loop run at typ and the model bench's curve (both 24 December): 57 % at the rising point, 7.7 % at the falling one, against 20 % | After the step the transistor loop's rising point decays by 0.77 to 0.64 a cycle, the model's by 0.86 to 0.77: the curve from the oscillator with its injection path alone is weaker there than the whole deck | Open: the curve taken on the whole deck, or the tank's loads of the injection bench made the top's |

## Tuning bench

| failure | cause | fix |
|---|---|---|
| The tuning deck had no operating point, like the loop deck | The same floating TSPC and AC-coupled nodes | A power-up from 0 V, as in the loop deck |
| Fine time steps for the whole power-up, before the oscillator was enabled | The CML dividers, biased from the start, ran free at about 7.6 GHz on the ringing of the idle tank | The divider's bias currents start together with the oscillator |
| The step clock's breakpoints did not keep the steps short inside the measurement windows | An XSPICE device in the deck lowers the truncation tolerance `trtol` to 1, and a `d_osc` clock adds no time points of its own | `set xtrtol=7` keeps `trtol`; the step clock drives a `dac_bridge`, whose edges are breakpoints |
| At 125 C the power-up stopped with 'Timestep too small' where the tails of the output gate and the output buffer came on | The VBIC devices' Newton iteration fails in the fast bias transient, even at `reltol=1e-4` | Output gate and output buffer biased at 20 ns and 40 ns, one after the other; solver settings tried in a fixed order; open at the slow corner |
| A bank code reached by switching three or four cells had not settled to 1 MHz in 3 ns | The switched cells' bias resistors recharge their nodes slowly | The bank pins step in Gray order (one cell per edge), with longer settling after edges of bits 3 and 4 |
| Every run at typ stopped with 'Timestep too small' in all three solver settings (run of 22 December): with `xtrtol=7` between 301 and 314 ns, within 14 ns of the oscillator's enable and at the first bank edges, in the bang-bang detector's latch, XOR and tail transistors, the output gate's latch or the replica clock's source; with the loop deck's settings at 5 to 21 ns of the power-up, in the detector's tail mirror | Not isolated. The deck biased its blocks from ideal bench currents that stepped in 0.5 ns, held the detector's clocks at a 0.8 V stand-in and its refc at 0 V, and ran at `xtrtol=7`; the loop deck, with the same blocks biased by the bias block, runs | The bench runs the loop deck's own power-up of the whole top (bandgap and bias block, every node from 0 V with `uic`, steps of at most 0.2 ns, `reltol=1e-4` and `trtol=1`), with the reference held at its idle levels and the codes static from the start. No run stopped at typ, slow or fast (runs of 22 December) |
| A run at typ took 20 to 25 minutes before it stopped, and the whole bench needs about 270 CPU-minutes a corner | Every run powers the whole tank and its loads up for 300 ns, and 64 settings need about 320 ns of a running tank at about 1 ps steps | Four transient runs a corner (bank 31 at DAC 0, bank 0 at DAC 63, bank 16 at both), 7 to 11 minutes each on a loaded machine; the other settings from the bank's AC capacitance at every code, on a line 1/f^2 = a(DAC) + k C_bank fitted through the four runs (residual 2.7 MHz at typ) |
| Six runs a corner (bank codes 0, 16 and 31 at both DAC codes) took about 50 minutes at typ on one core, and the first stopped the bench at bank 31, DAC 0 on a 1.41 ps step in its window (limit 1.2 ps) | A run of the whole top costs about 2,000 points a nanosecond of running tank; at 11.85 GHz the truncation error allows longer steps (median 0.64 ps, 134 points a cycle) | Four runs a corner; the window's steps are judged in points a cycle: at least 100 at the median and 50 at the longest step |
| Runs at the default `trtol`, with breakpoints every 1.4 ps in the window, were no faster than `trtol=1` and read 3.3 MHz higher (bank 16, DAC 63, typ: 12.9312 against 12.9279 GHz) | The wake ran at 10 to 25 ps steps, and the breakpoints then forced 0.24 ps steps through the window | The loop deck's `trtol=1` throughout |
| The bench's command stopped after its four runs at typ on a missing key (bank 0, DAC 0) | The bank step was taken from the runs, which hold bank 0 only at DAC 63, not from every code's line | The bank step comes from the line; the figures are assembled in `summary()`, which `test_tune.py` runs on an ideal tank |
| The `dac` bench read 12.853 GHz where the whole deck read 12.973 GHz at bank 16, DAC 63 (design review R8a) | The `osc` and `dac` benches load the tank with a lossless stand-in (50 fF a side, 10 fF across, a 6 um switch at 0 V), and the whole-deck figure is older than the injection path's rework (20 um switch, gate levels from vdd). The whole top with today's blocks reads 12.9099 GHz there before the tuning path's change and 12.9279 GHz after it | The `tune` bench runs the whole top, as the loop deck does, so the two agree by construction; the `osc` and `dac` benches keep their stand-in (open: their absolute frequencies are not to be used for presets) |
| At slow and fast the bench stopped on its settling check: the window's halves 5.8 MHz apart at bank 0, DAC 63, slow (13.7362 and 13.7420 GHz), and 1.5 MHz at bank 31, DAC 0, fast | 11 ns after the enable the amplitude loop still moves the swing at slow (1.01 to 0.93 V from 10 to 15 ns at bank 0), and the frequency with it, about 7 MHz a ns | Halves within one DAC step (3 MHz), or drifting outwards at an end code, where the reading is then a bound on the safe side of the range row; a longer wake costs about 2,000 points a nanosecond |
| The divider showed 2 errors at bank 0, DAC 63, slow: d16 periods of 15, 16 and 17 tank cycles | The chain's delay still moves after its enable at 125 C, and each period was judged alone | Slips are counted from the sum of the periods, with a period outside 15 to 17 counted on its own; `test_tune.py` holds a moving delay and a lost period |
| With the detector's start clock from the replica added to the top, the bench stopped at slow with 'Timestep too small' at bank 0, DAC 63, 322 ns into the run (2 ns after the oscillator's enable), in the output buffer's base-bias HBT xtop.xbuffer.xqb; bank 31 at DAC 0 and bank 16 at both codes ran through (11.397, 12.462 and 12.286 GHz), and typ and fast ran through (CI run of 23 December on a clean clone, which therefore failed: the tuning rows are met on main) | Not isolated. The top changed only in the replica (one follower and its sink) and the detector's clock wiring, away from the tank's loads; the same buffer device stopped earlier forms of this bench at its first tank swings | Open. The same run alone, with the detector's retime delay line also in the top, ran through (13.716 GHz, 477 s; run of 23 December, bench cut to that code), as did the top before the start clock (13.716 GHz, 501 s): the stop follows small changes of the deck far from the buffer, not its corner. A run that stops on its step is now repeated once at half the maximum step (0.1 ns in the power-up), and the bench prints its `retries`; the whole bench at slow, with the delay line and the start clock in the top, ran through with no retry (`tune` at slow, 24 December: 11.397 and 13.716 GHz, overlap 87.8 MHz, 21 minutes). The output buffer's start is not changed |

## Phase-noise bench and model

| failure | cause | fix |
|---|---|---|
| In the CI run of 23 December the `osc_pn` bench at typ had not finished after its 30 minutes (11 minutes in earlier CI runs), so the met `phase_noise` row had no figure | Two more ngspice runs, outside CI, shared the machine's 8 cores with CI's loop, tuning and model runs | CI runs with nothing else on the machine; the bench's limit stays |
| Line fits of the crossings before and after each ISF kick read -129 fs for a kick at the rising crossing and +57 fs for one at the crest, where a kicked run against an unkicked one read -185 fs and -2 fs (`osc_pn`, typ, bank 16) | 6 ns after its presets the oscillator was still settling: its period moved 14 fs between the two windows | Every kicked run has a reference run of the same deck without kicks; the shifts are the differences of their crossings |
| Read 0.7 ns after each kick, a crest kick showed +45 fs of lasting shift, a quarter of the largest, where the settled shift is -2 fs | A kick that changes the amplitude moves the phase for about 5 ns while the amplitude loop restores the swing (+60 fs at 1 ns, back by 5 ns) | One lone kick at the crest gives the slow part's shape; the dense kicks, 10 cycles apart, are fitted with a lasting shift and a share of that shape each (fit residual 1 to 3 fs) |
| At 0.78 ps and 1.56 ps steps a crest kick left -25 fs and -101 fs, at 0.39 ps -2 fs | Integration error of the kicked and unkicked runs, which take different steps after the first kick | 0.39 ps (200 points a cycle) in every ISF run |
| `.noise` wrote only the total spectrum, then the deck's writes went to the wrong plots | ngspice keeps each device's noise only when the analysis names a points-per-summary count, and a sweep of one frequency makes no integrated-noise plot | Every noise analysis ends in `1`; the deck counts one plot for a one-point sweep, two otherwise |
| dac_r2r and varactor: the tuning path gives 79 % of the free-running phase noise at 1 MHz at bank 0, typ: DAC filter (xfa, xfb) -102.6 dBc/Hz, varactor gate resistors -105.6 dBc/Hz, DAC ladder -108.6 dBc/Hz, of -99.1 dBc/Hz in all (row -98; `osc_pn` of 22 December, 21:55, design review R8) | The filter's 80 kOhm in series (17 nV/rtHz each at the varactor gates) and the 40 kOhm gate resistors (12 nV/rtHz each at their mean) on a tuning gain of 438 MHz/V at bank 0 (325 MHz/V at bank 16) | Open, for the DAC and varactor: a quarter of the filter's resistance with four times its 0.49 pF (the same 3 MHz pole) and 10 kOhm gate resistors would give about -102 dBc/Hz at bank 0; a narrower varactor span lowers the tuning gain as well. The bench prints the filter, the ladder and the gate resistors apart |
| Seen from zero free-running error the measured lock range is +0.07 % (oscillator fast) and -0.28 % (slow), where the injection bench prints 0.174 % (the mean of both) (`model`, typ) | The phase-response curve's correction peaks at +0.87 ps a pulse on one side and -3.49 ps on the other; tracking holds the loop at the zero crossing between them, 1.6 ps before the pulse centre | Open for the injection path; the model uses the measured curve as it is, and its 10 ps step takes 12 cycles to fall to 2.1 ps |
| The model's relock and jitter started from the lock point at zero free-running error, 1.6 ps before the pulse centre, and relock was counted from each pulse's corrected phase | Tracking steps the DAC until the detector's decision changes sign at the pulse centre, so the held codes keep the free-running error that holds the crossing there (-3.6 MHz at the rising point, -3.9 MHz at the falling one, typ); the loop bench reads the crossing as each pulse meets it | Relock and jitter start from that error at both lock points, relock counts from the pulse centre with the static offset in, and each pulse's phase is read before its correction: relock settles 26 ns after the first pulse at typ, where the old count gave one cycle less |
| The `model` bench at typ with one ngspice run at a time stopped at its 40-minute limit, in the pulse generator's runs; run again outside that limit it took 53.7 minutes, 43.7 of them the 12 injection runs (machine shared with other benches) | The injection curve is 13 transistor runs of about 3.5 minutes each under that load, and the rest adds about 10 minutes | The bench's default is three runs at once (MODEL_WORKERS): two injection runs beside the rest, about 25 minutes a corner, estimated and not timed yet |
| In CI at typ, with the presets at DAC 29, the `model` bench stopped: its injection run pulse_08 ended with 'Timestep too small' at 15.3 ns in the pulse generator's HBT xpg.xsd.xq2 (22 December); the same bench had run through at the earlier preset code | Not found yet: the run's shift puts a pulse where the pulse generator's Newton iteration fails | Open: the jitter and relock rows carry the figures of the run outside CI |
| At fast the `model` bench stopped in the injection curve's prerun: the oscillator had not settled by 15.3 ns (swing 0.997 V then 0.966 V, period 77.10 then 77.02 ps, against 1 % and 0.02 %) | The swing still falls 3 % between the prerun's last two reference edges at -40 C; `benches/inject.py` allows the oscillator 15.3 ns from its start | Open, for the injection bench: a longer settling before edge LAST or a start nearer the running swing at fast; jitter and relock at fast wait for it |
| The injection curve from one train of 24 pulses 2.5 ns apart, read against an unpulsed run of the same deck with a lasting shift and an exponential slow part fitted to each pulse, gave β 0.69 and 1.34 and a lock range of 1.07 % at typ (`inject` with `INJECT_FORM=train`, 24 December), where the 12 single-pulse runs give 0.20, 0.21 and 0.18 % | Under the train the amplitude loop holds the swing at 1.027 V, without it at 1.000 V, so the two runs' crossings drift apart by 490 to 1020 ppm between pulses; the fit took that drift for slow parts of 20 ns, which it cannot tell from the lasting shifts | Each pulse is read with lines before and after it, as the single pulses' runs are |
| Lines through the difference against the unpulsed run read the train's first three pulses up to 0.35 ps away from the same offsets read 18 pulses later (+0.60 against +0.26 ps at 33.9 ps) | The unpulsed run's swing relaxes for about 10 ns after its reference stops (1.022 V, then 1.004 V at 17 ns and 1.000 V from 30 ns) | The train is read on its own crossings, as single pulses are, and the unpulsed run is left out, which also saves its 12 core-minutes; the same offsets then agree within 0.03 ps |
