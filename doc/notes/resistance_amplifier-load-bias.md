# Second-stage load on the mirror's bias line

The second stage of the main amplifier is an NMOS common source with a PMOS current-source load. Nine tenths of the load (`xstage2_load`) take their gate from `load_bias`, a node of its own that follows `bias_main` behind a low pole, and one tenth (`xstage2_load_fast`) stays on `bias_main`. A PMOS copy of the mirror diode (about 50 pA) feeds an NMOS mirror, whose sink pulls the same current through two PMOS diodes in series from vdd, so `load_ref` sits two gate drops below vdd. `load_bias` sits between a diode to vdd (`xload_bias_up`) and a source follower from `load_ref` (`xload_bias_down`), both 0.3/20 um and at the current density of the stack, so it settles one gate drop below vdd, where `bias_main` is. Each of the two carries about 25 pA. The whole load carries 1.65, 1.29 and 2.11 nA at tt, slow_cold and fast_hot (schematic, meters in a copy of the loop bench).

The node's conductance is the gm of two 25 pA devices against the load's gate, so `v(load_bias)/v(bias)` rolls off at 720, 750 and 620 Hz, and at the loop's p2 crossover it is 8.7, 5.7 and 13.5 dB down with 96, 79 and 114 degrees of lag (tt, slow_cold, fast_hot, extracted layout, AC in a copy of the loop bench). A large error turns the diode or the follower on exponentially, so the node is never slewed by its small quiescent current. The tenth on `bias_main` keeps the second stage working while `load_bias` lags, at start-up and below about 1.2 V, where the stack has no headroom.

## The fault

`bias_main` is the mirror's diode node, and the mirror carries the pass device's own drain current. With the load's gate on it, a rise of the pass gate raised the pass current, pulled the mirror gate down, turned the load up and pushed the pass gate further up. The loop bench did not see this path, because it fed the amplifier from a 50u/10u stand-in diode and ideal 4 nA sources and broke the loop between sense and fb. Opened at the pass device's gate with the real `current_mirror` and the top level's wiring, the reference had too little margin in p2:

| Corner | p1 | p2 |
|---|---|---|
| tt | 56.4 deg at 1.56 kHz | 38.8 deg at 1.76 kHz |
| slow_cold | 55.7 deg at 1.25 kHz | 38.3 deg at 1.41 kHz |
| fast_hot | 56.9 deg at 1.83 kHz | 38.8 deg at 2.05 kHz |

Runs: `signoff sim signoff/tick.toml loop --corner C` on commit b977995, extracted resistance amplifier.

## Cause

The path through the load does not fade with frequency as the main path does. Between 10 Hz and 300 Hz the bias path alone (fb held at its DC point through 1e12 H) returned about 0.5 of the injected signal with a phase near 180 degrees, which is positive feedback, and still 0.33 at 2 kHz (tt, scratch copy of the bench). Its size follows from the circuit. A change of pass current dI moves the load current by dI times the ratio of the load's gm to the diode's gm, and the second stage turns that current into a gate voltage through 1/gm2. Both gm come from the same bias line at the same current density, so the gain of the path is about n Ut / V_beta times the follower gain of the pass device, near 0.5 whatever the load's current. Sizing the load cannot remove it, only a filter between the load and the diode node can. The mirror gate's pole, about 5,000 um2 of PMOS gate at a few nanoamps, sits near the crossover and adds the lag that turns the path against the margin.

At tt on the extracted amplifier of b977995, with the loop opened at the pass gate:

| Change in a scratch copy | p1 | p2 |
|---|---|---|
| none | 56.4 deg | 38.8 deg |
| bias_main and bias_null held at their DC point (1e12 H, 1 F to ground) | 75.1 deg | 59.3 deg |
| the load's gate alone held at its DC point | 77.9 deg | 63.5 deg |
| the load's gate behind an ideal 100 Mohm and 0.1 pF | 64.1 deg | 42.9 deg |
| the load's gate behind an ideal 300 Mohm and 0.1 pF | 76.8 deg | 54.1 deg |
| the load's gate behind an ideal 1 Gohm and 0.1 pF | 80.9 deg | 63.5 deg |

Holding the load's gate alone gives more margin than holding every bias port, so the path through the tails works against the load's, and the tails stay on `bias_main`.

## Fix and the attempts before it

A resistor of about 1 Gohm cannot be drawn in rppd. A MOS pseudo-resistor at zero Vgs passes femtoamps by estimate from the load's own subthreshold slope, so after a start it would hold the load's gate away from its point for seconds.

The first fix fed the load's gate from a single 12 pA diode: a PMOS copy into an NMOS mirror whose sink pulled the diode's current from `load_bias`. It gave 65.4, 65.9 and 63.9 deg in p2 on its extracted layout, but `load_bias` could only fall at 12 pA into the load's gate. The block benches start from ngspice's transient operating point with ideal bias lines, which leaves `load_bias` near vdd, and it took about 6 ms to come down (`hold_ra`, tt, extracted). In that time the load was off, the loop dead and the nulling hold ran away, so `hold_ra` read 3.3 % of beta droop at slow_cold and `refamp` 10 to 15 periods of null settling at the crossings. In the timer the start-up injector runs the branch at 25 times its current, so `osc` was not affected (0.99902, 0.82935 and 1.2266 kHz against 0.9989, 0.8290 and 1.2260 kHz before), but a bias node that slews at about 60 mV/ms (from 1.74 V at 0.5 ms to 1.39 V at 6 ms in that `hold_ra` run) is a hazard, so the node was made class AB.

In the class-AB branch the stack's devices decide how fast the whole branch starts, because the sink pulls `load_ref` down at the stack's own current. With 0.3/20 um everywhere the stack ran at 25 pA, `load_bias` was still 0.41 V high 1 ms after the start at slow_cold, and `refamp` needed 7 periods to null (extracted). The copy and the stack are now 0.3/10 um, at about 50 pA, and both benches settle as before. Shorter stack devices move `load_bias` through their threshold, because the follower must match the lower diode: with 0.3/5 um the branch ran 2.6 times the current planned and p2 fell to 55.8 deg at slow_cold (schematic).

| Branch (copy and stack, diode and follower) | p2 tt | p2 slow_cold | p2 fast_hot | Netlist |
|---|---|---|---|---|
| single 12 pA diode (first fix) | 65.4 deg | 65.9 deg | 63.9 deg | extracted |
| 0.3/5 um, 0.3/20 um | 60.1 deg | 55.8 deg | 62.7 deg | schematic |
| 0.3/20 um, 0.3/20 um | 67.5 deg | 68.7 deg | 65.0 deg | extracted |
| 0.3/10 um, 0.3/20 um | 66.8 deg | 62.8 deg | 66.5 deg | extracted |
| 0.3/10 um, 0.3/20 um, a tenth of the load on bias_main (kept) | 63.7 deg | 59.6 deg | 64.1 deg | extracted |

With the whole load on `load_bias`, the 10 ms supply ramp of row `startup_slow_ramp` stopped at 5.586 ms with "timestep too small", on the extracted layout and on the schematic alike. At that point VDD is 1.0 V, the injector holds the mirror gate 0.5 V below VDD, and the stack has too little headroom to pull `load_bias` down, so the load was off and the loop dead until `load_ref` fell and the load snapped on. A tenth of the load left on `bias_main` (2.19 of 21.875 um) keeps the stage alive through that stretch, and the ramp then settles in 10.56 ms at tt and 11.39 ms at slow_cold (`signoff sim signoff/tick.toml startup --corner C --at ramp=10m --at stop=22m`, extracted). A twentieth was not enough: the run stopped at the same point. The tenth costs about 3 deg in p2.

The branch stands east of the pass device and of the nulling amplifier's store pair (`resistance_amplifier-layout.md`) and draws about 0.2 nW.

## Result

On the extracted layout of this change (`signoff sim signoff/tick.toml loop --corner C`):

| Corner | p1 | p2 | auto-zero loop |
|---|---|---|---|
| tt | 82.8 deg at 1.56 kHz | 63.7 deg at 1.57 kHz | 90.2 deg at 0.66 kHz |
| slow_cold | 82.1 deg at 1.11 kHz | 59.6 deg at 1.15 kHz | 90.0 deg at 0.53 kHz |
| fast_hot | 80.3 deg at 2.02 kHz | 64.1 deg at 2.03 kHz | 90.4 deg at 0.80 kHz |

At the crossings (`signoff sim crossings/tick.toml loop --corner C`) the worst margin is 61.4 deg at slow_cold_2v0, 65.5 at fast_hot_1v6, 63.1 at ss_bcs and 64.4 at ff_wcs.

The closed loop agrees in its trend. A 0.5 mV step on beta at tt, each phase held as in the bench, overshoots at sense by 14.4 % in p1 and 35.6 % in p2 with the load on `bias_main`, by 5.3 % and 23.6 % with the single-diode fix, by 9.2 % and 28.7 % with the class-AB branch alone, and by 9.3 % and 28.8 % with the kept circuit. With every bias port held at its DC point the overshoot is 0.2 % and 19.3 %, so most of what remains in p2 belongs to the nulling path itself. The rest comes from the residue of the bias path below the crossover, where the class-AB node's single pole passes more than the single-diode fix's two poles did. An ideal 0.5 pF from `load_bias` to vdd would bring the class-AB figures to 5.7 % and 24.2 %. It was not drawn, because the margin row is met by 14.6 deg or more at every corner and crossing. Runs: scratch transients on the deck of the loop bench at tt, extracted layout of each version.

## Cost

Every whole-timer bench starts from ngspice's transient operating point, where the loop is dead and the start-up injector runs. `load_bias` follows the falling mirror gate only once the stack has current, so the injector runs about 40 us longer and the timer makes one more fast cycle before it settles. Each such start costs about 4,000 more time points (first millisecond of `osc` at tt: 11,980 against 7,850 points), and `osc` at tt and fast_hot took 18 and 19 % more wall time than on commit b977995, each pair run side by side on this machine with the class-AB branch before the tenth on `bias_main` was added. A stack four times as strong did not shorten the start.
