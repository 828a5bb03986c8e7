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

`loop.sp` needs a true DC solution with every loop closed, and ngspice's `ac` computes its own operating point again for each phase. The bench wires the real mirror, so the loop also has its dead state with no current. The first bench, on a stand-in diode with ideal bias sources, needed node guesses that followed the corner table to converge.

The bench now gives each floating node a DC path that the clocked circuit would also settle to: the taps sit on a source at V_beta through 1 Tohm, beta on the same source through 1 Mohm, and the hold and store nodes reach the nulling amplifier's outputs through 1e12 H, which is open above 1 Hz. With these and `itl1=1000`, `gmin=1e-14`, every operating point of the bench is found by ngspice's gmin stepping, without guesses, at tt, slow_cold, fast_hot and the four crossings. `tools/loop_bench.py` fails the run when the pass current is below 1 nA, the dead state, instead of printing margins of a dead amplifier.
