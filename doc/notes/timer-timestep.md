# Time step failures of the whole timer

The transient runs of the whole timer stopped with "timestep too small, trouble with node bias". The failures came at the events of the timer: the start-up detector crossing its threshold and, once the start-up injector had been weakened (see `current_mirror-startup.md`), the regeneration of a comparator near its trip. The same comparator trip runs through in the comparator's own bench, and the bias line itself moves by microvolts at the failing step, so we take this for a convergence failure of ngspice with the kit's PSP models and not for a fault of the circuit.

We ran the first 1.5 ms of the timer, and the whole of `mismatch.sp` and `osc.sp` at tt, with one option changed at a time. All runs used `method=gear`.

| Options | Result |
|---|---|
| reltol 1e-4, default abstol and chgtol | fails at the first detector crossing or comparator trip, with or without KLU, with itl4 = 100, gmin 1e-10 or 1e-15, rshunt or vntol 1e-4 |
| reltol 1e-4, abstol 1e-14, chgtol 1e-17, KLU | passes the first events, then the step falls to tens of ps on nV noise of the models' internal bulk nodes and the run stalls |
| reltol 1e-4, abstol 1e-14, chgtol 1e-17 | mismatch fails at 0.9 ms, osc at 3 to 4 ms |
| same, with a 0.2 us maximum step | mismatch passes, osc fails at 7.2 ms |
| same, with abstol 1e-15 | mismatch passes in 92 s, osc fails at 4.1 ms |
| reltol 1e-5, abstol 1e-14, chgtol 1e-17 | mismatch passes in 168 s, osc passes in 12 min of CPU time |

Every whole-timer bench (`osc`, `tempco`, `line`, `startup`, `dip`, `mismatch`) therefore sets `method=gear reltol=1e-5 abstol=1e-14 chgtol=1e-17`. The benches that start from the operating point run `optran 0 0 0 100n 10u 0` before the transient, for the reason given in `resistance_amplifier-operating-point.md`. `startup` and `dip` start from a supply at or near 0 V and take the plain operating point.

The runs are slow, and any bench at another corner may still meet a failing step. Each such failure voids its run, and signoff fails the row. The block benches keep their own options, which ran at every corner.

In the signoff runs, which add the resistor and capacitor mismatch libraries, two of the first five mismatch seeds still stopped at 4.198 ms, on a falling edge of the bench's p1 source. With abstol 1e-15, with 0.3 us phase edges or with a 1 us maximum step, one of the two seeds ran and the other stopped elsewhere (seeds 1 and 3 by hand from signoff's own decks, schematic). The `sigma` row stays pending until the whole-timer runs converge reliably.

The latch and clock generator benches had run by hand with `method=gear` and KLU at the default tolerances. Under signoff, whose own options add reltol 1e-4, they stopped with "timestep too small" at 1.2 to 1.3 ms (latch at tt, clock generator at tt and slow_cold, CI run of commit 2edb840). With the whole-timer options and no KLU, both ran at all three corners through `signoff sim`.
