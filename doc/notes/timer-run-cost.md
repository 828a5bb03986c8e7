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

From start-up at the operating point, 12 ms runs of `osc` gave these settling times (schematic, nulling capacitors of 0.6 pF):

| Corner | Period settled within 0.01 % from |
|---|---|
| tt | 4.4 ms |
| slow_cold | 5.6 ms |
| fast_hot | 2.7 ms |

The benches that start from the operating point discard 5.6 ms at every corner, which covers the slowest, and measure what follows: two periods in `osc`, one in each run of `tempco` and `line`. `startup` runs 11 ms, enough for six steady periods after it settles at slow_cold.

## Changes

| Bench | Simulated before | Simulated now |
|---|---|---|
| osc | 20 ms | 9.4 ms |
| tempco, line | 3 x 20 ms | 3 x 8.1 ms |
| startup | 30 ms | 11 ms (22 ms for the 10 ms ramp) |
| dip | 33 ms | 22 ms |
| discharge | (new) | 19 ms |
| mismatch | 10.8 ms a seed | 4.8 ms a seed |

Together with chgtol 1e-16 in place of 1e-17 (see `timer-timestep.md`) and the faster nulling loop (see `resistance_amplifier-nulling.md`), these brought the CI run to 182 CPU-minutes (CI run of commit a79511f, see the README).

## Where it stands

The new latch and clock generator cut `osc` at tt from about 306 to 208 s of user CPU. In the same stage the resistance amplifier became an extracted netlist, the V_R copies doubled, the mismatch bench took a 2 us maximum step so that every seed runs, and every start-up case gained a settled-frequency goal. The CI run of commit 4d393cf took 152 CPU-minutes on an otherwise idle machine, against the 150 budgeted. The three-corner runs of `tempco` and `line`, each three whole-timer transients, and the 30 mismatch seeds take about two thirds of it. Within an edge, most of the points now come from the comparators' enable sequence, the V_R top-plate latch, the drivers of the fraction copies and the reset of the timing capacitor, which are the next blocks to look at.
