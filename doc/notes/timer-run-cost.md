# Run cost of the whole timer

The first CI run took about 500 CPU-minutes, far beyond what a two-core machine finishes within CI's 120 minutes. Most of it was whole-timer transients of 20 to 40 ms each.

## Where the time goes

We counted the accepted time points of a scratch copy of `osc.sp` at tt (8.1 ms, chgtol 1e-16, schematic): 72,685 points in 284 s of CPU, about 35 s a millisecond. Between phase edges the step sits at its 2 us maximum. Each phase edge takes about 2,850 points, in three bursts:

| Burst | Points |
|---|---|
| comparator trip, latch and the disabling comparator | about 740 |
| fall of p1 (clock generator, line drivers, reset of the timing capacitor, the copy that starts its reset) | about 900 |
| rise of p2 (the other side, the V_R top-plate latch, the copy that starts driving) | about 780 |

The count follows the number of separate switching events, not their speed. With line drivers ten times slower (20 and 40 um channels) the same run took 77,116 points. The analog core alone, as `mismatch.sp` drives it with bench phases, costs about 15 s a millisecond, so the latch and the clock generator, with the events they trigger, account for more than half of the whole timer's cost. The latch and the clock generator were since redesigned, which brought an edge to about 2,000 points and `osc` at tt to about 185 s of CPU (`latch-and-clock-generator.md`).

## Settle windows

From start-up at the operating point, 12 ms runs of the whole timer gave these settling times, each the first period from which every later one stays within the given distance of the run's last (schematic blocks with the extracted resistance amplifier, cells of commit 9e6ca6c, scratch copies of `osc.sp` run with `signoff sim --at`):

| Corner | VDD, T | 0.01 % | 0.03 % | 0.1 % | Settled frequency |
|---|---|---|---|---|---|
| tt | 1.8 V, 27 C | 4.45 ms | 4.45 ms | 3.45 ms | 0.99828 kHz |
| slow_cold | 1.6 V, 0 C | 6.75 ms | 5.54 ms | 4.34 ms | 0.82858 kHz |
| slow_cold | 1.6 V, 70 C | 8.06 ms | 6.85 ms | 5.64 ms | 0.82701 kHz |
| slow_cold | 2.0 V, 0 C | 4.17 ms | 4.17 ms | 2.96 ms | 0.83185 kHz |
| fast_hot | 2.0 V, 70 C | 3.49 ms | 2.68 ms | 2.68 ms | 1.22537 kHz |
| fast_hot | 2.0 V, 0 C | 2.71 ms | 2.71 ms | 1.89 ms | 1.22924 kHz |

The error falls to about 0.22 of itself each period. The benches that start from the operating point discard 5.6 ms at every corner, which covers every corner's own supply and temperature to 0.03 %, and measure one period after it (`osc`, and each run of `tempco` and `line`). At slow_cold with 70 C the period after 5.6 ms is still 0.06 % (618 ppm) away from its settled value, which can put about 9 ppm/C into `tempco` at slow_cold. That is small against the 1000 ppm/C row and the 400 ppm/C stretch, so we kept the window. `startup` runs 11 ms, enough for six steady periods after it settles at slow_cold.

`mismatch` drives the analog core with bench phases of 540 us, close to the timer's half period at tt (501 us), and measures in its fourth bench period. With 600 us phases the charging capacitor stayed above V_R for 96 us after the trip, against 36 us now, and the same three seeds read 0.24 % higher.

## Changes

| Bench | Simulated before | Simulated now |
|---|---|---|
| osc | 20 ms | 8.1 ms, one period measured |
| tempco, line | 3 x 20 ms | 3 x 8.1 ms |
| startup | 30 ms | 11 ms (22 ms for the 10 ms ramp) |
| dip | 33 ms | 19 ms, dip after 3 ms of running |
| discharge | (new) | 19 ms |
| mismatch | 10.8 ms a seed | 4.35 ms a seed |

Together with chgtol 1e-16 in place of 1e-17 (see `timer-timestep.md`) and the faster nulling loop (see `resistance_amplifier-nulling.md`), these brought the CI run to 182 CPU-minutes (CI run of commit a79511f, see the README).

## Where it stands

The new latch and clock generator cut `osc` at tt from about 306 to 208 s of user CPU. In the same stage the resistance amplifier became an extracted netlist, the V_R copies doubled, the mismatch bench took a 2 us maximum step so that every seed runs, and every start-up case gained a settled-frequency goal. The CI run of commit 4d393cf took 152 CPU-minutes on an otherwise idle machine, against the 150 budgeted. The three-corner runs of `tempco` and `line`, each three whole-timer transients, and the 30 mismatch seeds take about two thirds of it. Within an edge, most of the points now come from the comparators' enable sequence, the V_R top-plate latch, the drivers of the fraction copies and the reset of the timing capacitor, which are the next blocks to look at.
