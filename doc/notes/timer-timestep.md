# Time step failures of the whole timer

The transient runs of the whole timer stop with "timestep too small" unless the relative tolerance is 1e-5. The failures come at events of the timer: the start-up detector crossing its threshold, the regeneration of a comparator near its trip, the release of the power-on hold and, in `mismatch.sp`, a falling edge of a bench phase. Each block runs through its own bench at reltol 1e-4, so we take this for a convergence failure of ngspice with the kit's PSP models in the whole circuit, and not for a fault of one block.

## What the message says

ngspice names the first node, in its own numbering, that fails the convergence test. That was always `bias` (or `xtimer.bias`), which is among the first nodes of the netlist. In a copy of `osc.sp` with a dummy 1e25 ohm resistor on every other node at the top of the deck, so that those nodes were numbered first, the same failure named `clk_out` instead. Every node therefore fails the test at the failing step, and the step falls to a few 1e-18 s without recovering. The name `bias` carries no information.

A related failure showed itself once. After the hold and store capacitors of the nulling amplifier went from 1 pF to 0.6 pF (see `resistance_amplifier-nulling.md`), the transient operating point of `tempco` at fast_hot and 0 C stopped with "timestep too small" and printed NaN for every node (signoff run of the working tree, schematic). With 1 pF, with the supply ramped over 5 or 10 us inside the transient operating point, or with its step halved to 50 ns, the same deck converged. Every node turning to NaN at once points at one device model returning NaN on some path through the pseudo-transient, which would also explain why every node fails the test in the failures above. We could not tell which device it is: each device of a failing mismatch run, driven alone at the terminal voltages of the last accepted point, gave finite currents, and so did single devices driven far outside the supply.

We first chose the supply ramp. In the CI run of commit e06f15d the runs at slow_cold were slow: `osc` there took 590 s against 335 s at tt, and `line` 1675 s. A copy of `osc` at slow_cold gave 69,325 time points and 206,283 iterations in 567 s of CPU with the ramp, against 69,236 points and 206,017 iterations in 249 s without it, with the same frequency. The work was the same and each iteration cost 2.3 times as much. We have not found why; numbers near the floating-point underflow left in some state by the ramp would slow the arithmetic in this way, but we did not check it. With the 50 ns step and no ramp the same copy took 251 s. `osc`, `tempco` and `line` therefore run `optran 0 0 0 50n 10u 0`.

## Options tried

We ran the first 1.5 ms of the timer, and the whole of `mismatch.sp` and `osc.sp` at tt, with one option changed at a time. All runs used `method=gear` unless the table says otherwise.

| Options | Result |
|---|---|
| reltol 1e-4, default abstol and chgtol | fails at the first detector crossing or comparator trip, with or without KLU, with itl4 = 100, gmin 1e-10 or 1e-15, rshunt or vntol 1e-4 |
| reltol 1e-4, abstol 1e-14, chgtol 1e-17, KLU | passes the first events, then the step falls to tens of ps on nV noise of the models' internal bulk nodes and the run stalls |
| reltol 1e-4, abstol 1e-14, chgtol 1e-15, with vntol 1e-7 or 1e-8 | `osc` fails at 0.12 ms |
| reltol 1e-4, abstol 1e-14, chgtol 1e-17, comparators, latch, clock generator and fraction drivers on an ideal bias source instead of the bias line | `osc` fails at 0.38 ms, at the release of the power-on hold |
| reltol 1e-4, abstol 1e-14, chgtol 1e-16, maxord 1 (backward Euler) | `osc` runs, but slower than the second-order method at reltol 1e-5 |
| reltol 1e-3, maxord 1 | `osc` fails at 1.9 ms |
| reltol 1e-5, abstol 1e-14, chgtol 1e-17 | `osc` runs at every corner |
| reltol 1e-5, abstol 1e-14, chgtol 1e-16 | `osc` runs, 21 % fewer time points, every edge within 0.01 us of the run above over 10 ms at tt |
| reltol 1e-5, abstol 1e-14, chgtol 1e-15 | `osc` runs with 47 % fewer points, but one edge moves by 0.4 us |
| reltol 1e-5, abstol 1e-13, chgtol 1e-14 | `osc` fails at 0.12 ms |

Every whole-timer bench (`osc`, `tempco`, `line`, `startup`, `dip`, `discharge`, `mismatch`) therefore sets `method=gear reltol=1e-5 abstol=1e-14 chgtol=1e-16`. The benches that start from the operating point run a transient operating point before the transient (`optran`), for the reason given in `resistance_amplifier-operating-point.md`, with the step given above. `startup`, `dip` and `discharge` start from a supply at or near 0 V and take the plain operating point.

## Mismatch seeds

In the first CI run 24 of the 30 mismatch seeds stopped, 21 of them at 4.1978 ms, the fourth falling edge of the bench's p1 source. Seeds 3 and 4 stopped there again by hand at reltol 1e-5. We tried, on seed 3:

- gmin 1e-15 and 1e-11, rshunt 1e15, abstol 1e-12, 1e-13 and 1e-15, chgtol 1e-14, itl4 50, KLU, the trapezoidal method: each still stopped, at the same edge or at another phase edge.
- rshunt 1e13 or vntol 1e-7 let the run through, but both change the circuit or the tolerance for every node of every bench.
- cap_cmim without its 55 mohm series resistor, and the MOS devices without mismatch: both still stopped at 4.1978 ms, so neither the stiff resistor nor the drawn seed is the cause.
- Comparator enables on separate 0.5 us edges, with the switch phases still at 100 ns: still stopped.
- A reduced copy at reltol 1e-4, with the mirror fed by an ideal 4 nA source and the resistance amplifier on a diode of its own, stopped too. Without its comparators it ran through, and with only one comparator as well. With both comparators, an ideal V_R source and a plain diode as the mirror it still stopped at a comparator trip. Two comparators alone on one bias diode, in a copy of `comparator.sp`, ran through.
- Bench phase edges of 300 ns: seed 4 stopped at a later falling edge of p1. Edges of 1 us: seeds 3 and 4 ran.

The bench now drives its phases with 1 us edges. The half period is measured from each bench phase's rising edge to the comparator's output, so the edge time does not enter it. All 30 seeds ran at tt (`signoff sim ... mismatch --samples 30`, schematic).

The same bench with the supply ramp in its transient operating point stopped in 2 of the 30 seeds at tt, at comparator trips. `mismatch` keeps `optran 0 0 0 100n 10u 0`, with which all 30 ran. In that run 4 of the first 12 seeds at slow_cold stopped as well. The row holds at tt only, so CI does not run those, but the seeds show that a mismatch run away from tt is not yet safe.

After the V_R copies grew to 2 pF and the resistance amplifier was drawn and given dummy switches, the CI run of commit de1456e stopped in seeds 2 and 6 at tt, at 1.634 and 2.883 ms. Both times lie between edges, where the step had grown to the bench's 5 us maximum. With a 2 us maximum step, as in the whole-timer decks, both seeds ran through (scratch copies of their CI decks, about 80 s of CPU each against about 70 s).

The same CI run showed a measuring fault. Seed 1 printed -5.06 kHz, because its vc2 comparator tripped just after the bench's start time, and the bench paired that trip with the next rise of p2. Seed 2 did the same at 2 us steps, 64 ns after the start time. Each trip is now taken after its own phase has risen, and a half period that is not positive prints no figure. Seed 2 then gave 1.0052 kHz.

## Operating point of a mismatch seed

In the CI run of commit 14c3fdd, seed 29 of `mismatch` stopped before its first time point: every method of the operating point failed, and the transient operating point with 100 ns steps ended with "timestep too small" on the bias line. The same seed had run in the CI run of commit c7c2c33, whose comparator was narrower, so the failure follows the draw. With 50 ns steps, as `osc` already uses, the operating point of seed 29 converges (its run.sp from that CI run, run by hand with only the step changed). The bench now takes 50 ns steps. The other 29 seeds were not run again with it.
