# Start from 0.8 V: leak left by a failed operating point

`startup.sp` ramps the supply from `vstart` to VDD in 100 us and takes the settling time from the edges of `clk_out`. From 0 V the timer settles at the frequency of `osc` (1.0006 kHz at tt). From 0.8 V, the case of row `startup_from_low_supply`, it settled at 1.0134 kHz and stayed there, 1.3 % fast. The row still passed, because `settle_ms` compares each period only with the run's own last five.

The error was made by the simulator and not by the timer. The bench now takes the transient operating point directly, and the start from 0.8 V settles at 1.00058 kHz.

## What was seen

Every run in this note is on the schematic with estimated wire loads, at tt unless a table names another corner. The scratch runs are copies of the deck that `signoff sim` left for the first row, with 0 V sources in series with the injector and the pass device and with every node saved.

| Run | State | Operating point | Settled at | settle_ms | CPU |
|---|---|---|---|---|---|
| `signoff sim ... startup --at vstart=0.8` | 10d00aa | source stepping failed, transient op | 1.0134 kHz | 1.49 | 1168 s for this row and the next |
| same, `ramp=10m` (settings of row `startup_slow_ramp`) | 10d00aa | same | 1.0134 kHz | 10.74 | |
| scratch, from 0.8 V | 10d00aa | same | 1.01343 kHz | 1.49 | 413 s |
| scratch, from 0 V | 10d00aa | direct | 1.00058 kHz | 1.53 | 376 s |

We compared the last five periods of the two scratch runs.

| Quantity | From 0.8 V | From 0 V |
|---|---|---|
| pass device current, mean | 4.011 nA | 4.042 nA |
| slope of vc1 over the pass device current | 3.061e11 V/(s A) | 3.011e11 V/(s A) |
| beta, 20 us into p1 | 32.134 mV | 32.179 mV |
| beta, change over p1 | -0.372 mV | +0.012 mV |
| V_R, change over a phase | -1.42 mV | +0.66 mV |
| V_R where vc1 crosses it | 596.9 mV | 599.5 mV |
| half period p1 | 490.8 us | 496.8 us |
| injector current, mean | 2 fA | 2 fA |

The injector was off in both runs, and the start-up detector, the power-on hold, the comparator enables and the nulling hold and store capacitors ended in the same states. Apart from the ramps and the taps, every node that differed by more than a few millivolts belongs to a circuit that is idle at that moment and drives nothing: the middle nodes of the V_R latch's NOR stacks, `s2m`, `g1m`, `g2m`, `d1m` and `d2m` of the clock generator, and the tail, input-pair and `out_m` nodes of the comparator that is switched off. They sat lower in the run from 0.8 V. Every held tap drooped in proportion to its voltage, and the charging current was 1.66 % higher for the same resistor current. Both point to a conductance from every node to ground.

## Cause

At 0.8 V the direct operating point, dynamic gmin stepping, true gmin stepping and source stepping all fail, and ngspice falls back to its transient operating point. A failed source stepping in ngspice-45 leaves its diagonal conductance, the value of option `gmin` (1 pS by default), on every node that is not tied to a voltage source, for the rest of the run. A deck of two capacitors with a floating middle node shows it. The node decays through 0.99 pS after a failed source stepping, and through a tenth of that with `gmin=1e-13`. It holds its charge after a failed gmin stepping alone, or when the transient operating point is taken directly.

In the timer the 1 pS has three effects.

- The bias line drives 51 gates, and the internal gate node of each sits at 1.32 V. The diode therefore carries about 67 pA (1.7 %) beyond the resistor current, and the charging output copies it.
- The beta tap and the internal nodes of its 56 unit capacitors droop by 0.37 mV over a phase, which lowers the resistor current by 0.8 %.
- The V_R tap droops by about 2 mV more than in the run from 0 V, so the comparators trip 2.5 mV lower.

Together they shorten the period by 1.3 %.

The state that the transient operating point leaves at 0.8 V is not the cause. In it the injector is on, vr sits at 0.73 V and the power-on hold is still set. From the same start without the leak the timer settles at the right frequency (table below). A part can also reach 0.8 V after a brown-out, so we ran that case too. The supply rose to 0.8 V in 100 us and stayed there for 2 ms, where the loop has no current and the injector pulls 2.5 nA. It then rose to 1.8 V in 100 us, and the timer settled 2.39 ms after the end of that ramp at 1.00058 kHz. The timer keeps no memory of a start at 0.8 V. The bench produced a leak that no part has, so the fix belongs in the bench.

The droop of floating nodes after a failed operating point in `resistance_amplifier-operating-point.md` came after the same failed source stepping and is very likely this leak. Every bench whose log shows "source stepping failed" runs with it.

## Fix

`startup.sp` runs `optran 0 0 0 50n 10u 0` before the transient, as `osc` does, so no stepping is tried. Skipping only the stepping (`optran 1 0 0`) does not work. The failed direct iteration leaves NaN on the nodes, and the transient operating point then stops with "timestep too small", whatever its step (20 to 200 ns). From 0 V the transient operating point is the zero state that the direct iteration found before.

| Run | State | Settled at | settle_ms | CPU |
|---|---|---|---|---|
| `signoff sim ... startup --at vstart=0.8` | 3c1f5cd | 1.00058 kHz | 1.51 | 1067 s for this row and the next |
| same, `ramp=10m` | 3c1f5cd | 1.00058 kHz | 10.82 | |
| `signoff sim ... startup`, from 0 V | 3c1f5cd | 1.00058 kHz | 1.53, as before | 1253 s for this row, the next and a repeat of the first |
| same, `ramp=10m` | 3c1f5cd | 1.00058 kHz | 10.83, as before | |
| scratch, 2 ms at 0.8 V before the ramp, plain operating point at 0 V | 10d00aa | 1.00058 kHz | 2.39 after the ramp | 354 s |
| `signoff sim ... startup --corner slow_cold`, from 0 V | 3c1f5cd | 0.82592 kHz | 3.23, as before | 599 s for this row and the next |
| same, from 0.8 V | 3c1f5cd | 0.82592 kHz | 3.21 | |
| `signoff sim ... startup --corner fast_hot`, from 0 V | 3c1f5cd | 1.2366 kHz | 1.15, as before | 820 s for this row and the next |
| same, from 0.8 V | 3c1f5cd | 1.2366 kHz | 1.13 | |
