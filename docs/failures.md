# decalock design failures

Each failure met while building the design, with its cause and its fix. Blocks are listed in the
order of the signal path; the loop's own failures come last.

## Loop

| failure | cause | fix |
|---|---|---|
| The behavioural loop did not lock with a 39 ps conduction pulse of 3.2 mS | Near the zero crossing the oscillator's own negative conductance (about 13 mS) swamps a weak switch, so the phase response was 0.001 rad | Switch conductance of 15 mS and more in the reference loop |
| With a conduction pulse half a period wide, the phase response never crosses zero: every pulse delays the tank by 15 to 50 degrees | A conductance across the tank for half a period always spans a zero crossing and a crest, so it removes energy and holds the voltage near zero while the coil's current flows on | Conduction of about a quarter period (20 ps) gives a zero-crossing of the phase response near the pulse centre with a slope of about 0.5; the reference loop uses it, and the transistor loop is judged on the switch's conduction window, not on the gate pulse's width |
| Bang-bang decisions came out wrong at 1.1 to 1.3 ps of error in the reference loop | The sampling clocks were placed at the gate pulse's flat-top middle, 4 ps before its 50 % midpoint, and the bridges added 1 ps more | Sampling edges placed at the 50 % midpoint, leading by the bridge's 1 ps |
| The first oscillator start-up blew up to megavolts | An `.ic` across the coil's halves forces a DC current through a near short at the operating point | Reference loop: a 50 ps current kick; transistor loop: an `.ic` of tens of millivolts, sized so the coil starts near its running current |
