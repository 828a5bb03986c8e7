# Second-stage load on the mirror's bias line

The second stage of the main amplifier is an NMOS common source with a PMOS current-source load (`xstage2_load`). Its gate sits on `load_bias`, a node of its own that follows `bias_main` behind a low pole. A PMOS copy of the mirror diode (about 50 pA) feeds an NMOS mirror, whose sink pulls the same current through two PMOS diodes in series from vdd, so `load_ref` sits two gate drops below vdd. `load_bias` sits between a diode to vdd (`xload_bias_up`) and a source follower from `load_ref` (`xload_bias_down`), both 0.3/20 um and at the same current density as the stack, so it settles one gate drop below vdd, where `bias_main` is. Each of the two carries about 25 pA, and the load about 65 times that: 1.65, 1.28 and 2.11 nA at tt, slow_cold and fast_hot (schematic, meters in a copy of the loop bench).

The node's conductance is the gm of two 25 pA devices against the load's gate, so `v(load_bias)/v(bias)` rolls off at 670, 690 and 570 Hz, and at the loop's p2 crossover it is 9.5, 6.2 and 14.5 dB down with 98, 81 and 115 degrees of lag (tt, slow_cold, fast_hot, extracted layout, AC in a copy of the loop bench). A large error turns the diode or the follower on exponentially, so the node is never slewed by its small quiescent current.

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
| 0.3/10 um, 0.3/20 um (kept) | 66.8 deg | 62.8 deg | 66.5 deg | extracted |

The seven devices stand east of the pass device and of the nulling amplifier's store pair (`resistance_amplifier-layout.md`) and draw about 0.2 nW.

## Result

On the extracted layout of this change (`signoff sim signoff/tick.toml loop --corner C`):

| Corner | p1 | p2 | auto-zero loop |
|---|---|---|---|
| tt | 85.1 deg at 1.61 kHz | 66.8 deg at 1.59 kHz | 90.2 deg at 0.66 kHz |
| slow_cold | 85.6 deg at 1.12 kHz | 62.8 deg at 1.15 kHz | 90.0 deg at 0.53 kHz |
| fast_hot | 81.8 deg at 2.09 kHz | 66.5 deg at 2.07 kHz | 90.4 deg at 0.80 kHz |

At the crossings (`signoff sim crossings/tick.toml loop --corner C`) the worst margin is 64.3 deg at slow_cold_2v0, 68.6 at fast_hot_1v6, 66.5 at ss_bcs and 67.2 at ff_wcs.

The closed loop agrees in its trend. A 0.5 mV step on beta at tt, each phase held as in the bench, overshoots at sense by 9.2 % in p1 and 28.7 % in p2, against 14.4 % and 35.6 % with the load on `bias_main` and 5.3 % and 23.6 % with the first fix. With every bias port held at its DC point the overshoot is 0.2 % and 19.3 %, so most of what remains in p2 belongs to the nulling path itself. The rest comes from the residue of the bias path below the crossover, where the class-AB node's single pole near 600 Hz passes more than the first fix's two poles did. An ideal 0.5 pF from `load_bias` to vdd would bring it to 5.7 % and 24.2 %. It was not drawn, because the margin row is met by 17.8 deg or more at every corner and crossing. Runs: scratch transients on the deck of the loop bench at tt, extracted layout of each version.
