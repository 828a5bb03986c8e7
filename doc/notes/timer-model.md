# Period model

The model computes each half period of the timer from block runs of one corner and sums the terms that move it away from the design equation. C1 charges in p1 and C2 in p2, and a half runs from the rise of its phase to the rise of the other:

    t_half = C V_R / I - t_gap,before - C_chg V_end / I - Q_switch / I + t_comparator + t_latch + t_gap,after

C is the timing node with its parasitics, V_R the tap where the ramp crosses it and I the charging current less the node's leakage. The charge that the mirror delivers in the gap before a phase waits on the charging node and reaches the capacitor when its steering switch closes, so the gaps cancel over a period. The charging node (C_chg, about 29 fF) also carries the ramp's end voltage V_end from the phase before into the next one. Q_switch is the rest of the charge found on the capacitor at the start of a phase: switch charge and the comparator's enable kick.

The charge time C V_R / I is the design equation (56/3) R C at 27 C, times one factor for each term:

| Term | Factor | Block run |
|---|---|---|
| resistor_drift | rppd chain at the corner's temperature over 27 C | devices |
| capacitor_drift | timing MIM capacitor, the same | devices |
| parasitics | timing node (MIM, switches, wires, the comparator's input) over the MIM alone | core |
| vr_fraction | V_R tap 20 us into the phase over VDD/3 | core |
| vr_droop | V_R tap at the crossing over its early value | core |
| beta_fraction | held beta tap 20 us into the phase over VDD/56 | reference |
| beta_droop | held beta tap over the phase over its early value | reference |
| offset | sense over the held tap: the auto-zeroed amplifier's residual offset and the switch steps on sense | reference |
| sense_charge | pass device current over sense / R: charge that the switches and dummies move on sense | reference, devices |
| mirror | charging output over the mirror's diode current | reference |
| leakage | charging current less the timing node's leakage | leakage |

The comparator's delay from the crossing to its output is split into an advance, the trip on a ramp 100 times slower than the timer's converted to time at the real slope, and the lag that remains. The latch term is the time from the comparator's output to the fall of its phase.

Each share is printed by the bench as `term_NAME_pct`, in percent of twice (56/3) R C at 27 C of the corner's own resistor and capacitor. The factors' shares are their logarithms' part of the product, so every share adds up exactly to the model's period.

## Block runs

All runs go through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so the resistance amplifier is its extracted layout with capacitance and the rest schematic. They run one after another on one thread each.

| Run | Circuit | Gives | CPU at tt |
|---|---|---|---|
| devices | each rppd segment of the extracted chain at V_beta / 16, every MIM size, at the corner's temperature and at 27 C | R, C, the held nodes' capacitance | 0.3 s |
| reference | resistance amplifier and mirror as in the timer, charging output held at VDD/6, clocked for four periods by the real latch and clock generator, which copies of the comparator's output stage flip at 1.05 (56/3) R C | I, the taps, sense, mirror ratio, the operating point for the noise runs | 67 s |
| core | timing capacitors, V_R copies, both comparators, latch and clock generator on the real mirror, whose diode carries the reference run's current from a bench sink; runs free, figures from its second whole period | C, V_R, the step at each phase start, C_chg from the ramp of the charging node in the gap, comparator and latch delays, gaps | 47 s |
| leakage | timing capacitors held in p1 with the charging node at V_R / 2 | leakage | 0.2 s |
| trip | one comparator on a ramp 100 times slower than the timer's, enabled at 0 V as in the timer | advance | 2 s |
| noise_p1, noise_p2 | reference loop held in one phase, held nodes on stiff noiseless paths at the clocked run's voltages | noise of the charging current, gain from the nulling hold and store to sense | 3 s, 2 s |
| noise_comparator | comparator 5 mV under its slow trip | noise at its first stage and the gain to it | 1 s |
| timer | the whole timer as `benches/osc.sp` runs it, first whole period after 5.6 ms | the transistors' frequency | 199 s |

The model checks that the reference run was clocked within 5 % of its own half period. The bench fails when a run stops early, a figure is missing or not finite, a noise run's operating point puts sense more than 5 % away from the clocked run, or a comparator sits past its trip where it should not.

## Results at the corners

`signoff sim signoff/tick.toml model --corner C`, circuit of commit 960cd2d, on the working tree that became commit 42b3c0d. The model is built from the extracted resistance amplifier and the schematic of the other blocks, and so is the whole timer beside it. CPU is user and system time of the whole `signoff sim` from `/usr/bin/time`.

| Corner | Model | Transistors | freq_error_pct | Half periods, model (us) | Half periods, transistors (us) | CPU |
|---|---|---|---|---|---|---|
| tt | 0.99962 kHz | 0.99890 kHz | 0.072 | 500.18, 500.20 | 500.40, 500.69 | 324 s |
| slow_cold | 0.82932 kHz | 0.82898 kHz | 0.042 | 602.91, 602.89 | 603.01, 603.30 | 309 s |
| fast_hot | 1.2275 kHz | 1.2263 kHz | 0.097 | 407.36, 407.31 | 407.63, 407.82 | 366 s |

Row `model_agreement` holds freq_error_pct to 2 % at every corner. The model's period is 0.04 to 0.1 % short at all three, and its two halves are nearly equal, whereas the timer's second half is 0.2 to 0.3 us longer. The clocked reference run gives copy B a slightly higher current than copy A, which the timer does not show, so the copies' difference depends on the edges around them in a way that the block runs do not fully reproduce.

Shares of the period in percent. The ideal frequency is 1.0460, 0.8647 and 1.2910 kHz.

| Term | tt | slow_cold | fast_hot |
|---|---|---|---|
| resistor_drift | 0 | -0.438 | +0.822 |
| capacitor_drift | 0 | -0.010 | +0.016 |
| parasitics | +3.717 | +3.421 | +4.081 |
| vr_fraction | -0.116 | -0.100 | -0.137 |
| vr_droop | +0.061 | +0.050 | +0.068 |
| beta_fraction | +1.118 | +1.116 | +1.154 |
| beta_droop | -0.019 | -0.001 | -0.021 |
| offset | -0.047 | -0.019 | -0.071 |
| sense_charge | -0.019 | -0.022 | -0.083 |
| mirror | -0.259 | -0.198 | -0.366 |
| leakage | +0.0005 | +0.00001 | +0.075 |
| advance | -4.154 | -4.202 | -4.455 |
| lag | +5.273 | +5.506 | +5.108 |
| latch | +0.002 | +0.002 | +0.002 |
| gap | 0 | 0 | 0 |
| charging_node | -0.908 | -0.849 | -0.996 |
| switch_charge | -0.012 | +0.005 | -0.027 |

Block figures behind them:

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| R (rppd chain) | 7.997 Mohm | 8.759 Mohm | 7.256 Mohm |
| C (timing MIM) | 3.202 pF | 3.521 pF | 2.883 pF |
| timing node | 3.321 pF | 3.642 pF | 3.000 pF |
| charging node | 28.5 fF | 29.4 fF | 28.1 fF |
| charging current | 3.989 nA | 3.234 nA | 4.893 nA |
| timing node leakage | 0.019 pA | 0.0003 pA | 3.6 pA |
| comparator, crossing to output | 5.35 us | 7.54 us | 2.53 us |
| comparator trip on the slow ramp | -23.9 mV | -21.6 mV | -28.1 mV |
| latch and clock generator | 10 ns | 14 ns | 8 ns |

Three terms set the frequency beside R and C:

- The timing node carries 119 fF beside its 3.2 pF MIM at tt, which lengthens the period by 3.7 %. A small-signal check at 1 kHz with the node at 0.3 V (scratch deck at tt, same netlist) splits it into 79 fF of the enabled comparator's input, 32 fF of the mirror's output with its wire and 12 fF of the steering and reset switches with theirs, 3.325 pF in all against the core run's 3.321 pF.
- The held beta taps sit about 1.1 % below VDD/56, because the output T-switch draws charge from the tap as it closes, and the current is low by as much.
- The comparator output comes 5.3 us after the crossing at tt. Its built-in advance alone would trip 24 mV early, and the lag of its nanoampere nodes more than undoes it at the real slope.

The charge that the charging node carries from one phase into the next shortens the period by 0.9 %. The other terms stay below 0.4 %.

## Temperature and supply

`make model-sweeps` ran the model from 0 to 70 C in 10 C steps at each corner's own supply, and from 1.6 to 2.0 V in 0.1 V steps at each corner's own temperature, with whole-timer runs at a few points beside it (branch of commit 42b3c0d, the comparator of the CI runs, and a fix of the reference run at fast process and 2.0 V that is not yet in the main line, so those decks differ from the bench that CI runs). The sweep was not complete when this was written: it had no points at fast_hot below 50 C and none at tt at 0 C.

| Corner | Model, %/V | Timer, %/V | Model, 27 to 70 C | Timer, 27 to 70 C |
|---|---|---|---|---|
| tt (27 C, 1.8 V) | 1.05 | 0.98 | -0.18 % | -0.17 % |
| slow_cold (0 C, 1.6 V) | 1.06 | 1.01 | -0.18 % (0 to 70 C) | -0.24 % (0 to 70 C) |
| fast_hot (70 C, 2.0 V) | 0.74 | 0.83 | | |

The timer's line figures are from `line` in the CI run of commit 14c3fdd, and its temperature figures from the sweep's own whole-timer points. The model follows the transistors within 0.1 %/V and within a few hundredths of a percent over temperature. The frequency rises with VDD at every corner, most likely because the comparator's lag is close to a fixed voltage, so the time it adds shrinks as the ramp steepens with VDD (the ramp time C V_R / I itself does not move). The frequency falls with temperature because rppd's drift is only partly cancelled by the comparator's advance (`timer-temperature.md`). The split of each slope into its terms was not tabulated here; the sweep's CSV (`build/model-sweeps/sweeps.csv`) holds every term at every point.

## Jitter estimate

ngspice has no periodic noise analysis, so the jitter is an estimate. It adds, as independent terms:

- the kT/C that each reset freezes on a beta tap (2.1 pF, 44 uV, 0.14 % of V_beta), a V_R tap and the timing node, each for its own half period, at the extracted capacitance of the node;
- the kT/C of the nulling pair: the store pair sampled at the end of p1 acts in p2 and, through the hold, in the next p1, which also carries the hold pair's own sample, each scaled by its gain to sense from the noise runs (0.25 from hold, 0.33 from store at tt);
- the continuous noise of the charging current from `.noise` of the reference loop held in p1 and in p2, the mean of both spectra, averaged over one period (sinc squared) from 1 Hz to 1 MHz;
- the comparator's noise at its first stage from 1 Hz to 100 MHz, referred to its input by the gain at 1 Hz and divided by the ramp's slope, once for each trip.

| Term (ppm of the period, rms) | tt | slow_cold | fast_hot |
|---|---|---|---|
| beta tap | 958 | 980 | 974 |
| nulling hold and store | 945 | 961 | 961 |
| V_R tap | 53 | 54 | 54 |
| timing node reset | 42 | 42 | 42 |
| charging current, continuous | 1749 | 1871 | 1732 |
| comparator | 442 | 489 | 416 |
| period | 2251 (2.25 us) | 2373 (2.86 us) | 2247 (1.83 us) |

The continuous term is the largest. Above a few hertz its spectrum is flat at about 0.25 pA per root hertz up to the loop's crossover near 2 kHz, far above the resistor's 45 fA, so the main amplifier's input noise sets it. The held runs keep the amplifier's low-frequency noise, which the auto-zero removes in operation, but most of the term lies above that. The sampled terms do not average down over longer counts, so a count of n periods spreads by about 2,300 ppm divided by the square root of n.

## Running it

`signoff sim signoff/tick.toml model --corner C` runs everything at one corner in about 5.5 CPU-minutes, two thirds of it the whole timer. `--at timer=0` leaves the timer out and prints the model alone (about 2 CPU-minutes), which `make model-sweeps` uses off the corners. A point off the corner table may need its own starting guesses, as the noise runs found at fast_hot.

## Failures met

- Bench phases in the reference run. With pulse sources in place of the latch and clock generator (simultaneous 100 ns edges on p1 and p1b), the held beta tap came out 0.29 % above the timer's at tt, because the dummies then take their charge at another moment than in the timer. The run now takes its phases from the real latch and clock generator. The tap then sits within 0.1 % of the timer's, and the run costs 67 s of CPU instead of 22 s.
- Bench phases in the core run. With the phases ending 25 us after the comparator's trip, copy A of V_R held 0.55 mV (0.09 %) above the timer's. A tripped comparator pushes charge onto vr for as long as it stays enabled, and that charge is shared into the next copy in the gap. The core now runs free, its comparators driving the real latch.
- Bias line from a bench sink. The mirror's 5,000 um2 of gate takes about 0.6 ms to settle from the transient operating point, and an `.ic` on it does not survive that operating point. The core run therefore measures its second whole period, and the trip run starts from the direct operating point with gmin at 1e-15.
- The comparator is bistable near its trip. Its direct operating point with inp 45 mV under inn was the tripped state at slow_cold. The trip run enables it with inp at 0 V, as the timer does, and the comparator's noise run guesses the state before the trip and checks it.
- Time step at the latch flips. In the first sweep the reference run stopped with "timestep too small" at a flip of the latch at fast_hot from 0 to 40 C and at tt at 0 C, each time naming `bias`, as the whole-timer runs did in `timer-timestep.md`. A 1 us maximum step passed at 20 C and failed again at 0 C. With the stand-ins' n3 edges at 200 ns instead of 20 ns as well, every point of the sweep ran. The 1 us maximum step of the reference run is now in the main line, because with 2 us that run stopped at tt and fast_hot in the CI run of commit 624dcc0 (the resistance amplifier with its load-bias branch). The 200 ns edges are still only on the branch of commit 9484938, so `model-sweeps` on the main line may still stop at those points.
- Operating point of the held reference loop. On its own bias line and with the header's reltol of 1e-5 it did not converge, and with the start-up detector on sense it settled with its injector on. The noise runs bias the amplifiers from bench diodes at the reference current, tie the detector to a bench V_beta and use reltol 1e-4. With 1 Tohm paths on the held nodes, junction leakage at fast_hot moved them far enough to put sense at 0.2 V and to give a gain of -20 from the store, so the held nodes now sit on noiseless 1 Mohm paths.
- Stop time of the trip run. The deck wrote its stop time with six digits and printed the one that its end is checked against with nine, so at fast_hot the check read a finished run as cut short (3.14701 against 3.1470145 ms). Both now have nine digits, and a test compares the two.
