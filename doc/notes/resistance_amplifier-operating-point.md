# Operating point of the resistance amplifier benches

## Leak left by a failed operating point

At slow_cold and fast_hot the direct operating point of `refamp.sp` failed, ngspice went through gmin stepping and source stepping, both failed, and its transient op then succeeded. Every floating node then lost about 1.3 pA for the whole transient, whatever its voltage or capacitance. The held beta tap fell by 1 % in a half period and the hold and store capacitors by 0.6 mV. At typical, where the direct operating point converged, nothing drooped.

We checked that it is the simulator and not the circuit.

- The same droop appeared at typical process at 0 C and at slow process at 27 C, each time with a failed operating point.
- A tighter abstol and vntol, a 1 us maximum step and the trapezoidal method left it unchanged.
- A copy with its switches alone, a held PMOS gate and a bare MIM capacitor held their charge at the same corners.
- With `optran 0 0 0 100n 10u 0` in the control block, which skips the direct iteration, gmin stepping and source stepping, the droop at slow_cold fell to a few microvolts.

The transient benches (`refamp.sp`, `hold_ra.sp`) therefore set `optran 0 0 0 100n 10u 0` before the transient. Any bench with floating held nodes that starts from a failed operating point is affected in the same way.

## Operating point for the loop analysis

`loop.sp` needs a true DC solution with both loops closed, and ngspice's `ac` computes its own operating point again instead of reusing the one from `op`. With a fixed starting guess the operating point converged at one corner and fell back to the transient op at another, and the analysis then ran on a dead amplifier (pass current near zero, loop gain below 0 dB).

- The node guesses (`.nodeset`) for the pass gate, the first-stage nodes and the nulling nodes follow the supply of the corner table, because the supply rises from slow to fast process there.
- `itl1=1000` and `gmin=1e-14` were added.
- The p1 analysis runs on exactly the circuit of the first `op`, so its own operating point starts from a converged one. The store sources are set from that point only afterwards, for the p2 analysis.

With these, all operating points of `loop.sp` converged directly at tt, slow_cold and fast_hot. A run at another supply than the corner's own may need other guesses.
