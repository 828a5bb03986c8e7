# Time step failures of the whole timer

The first transient runs of the whole timer stopped with "timestep too small, trouble with node bias", once at the initial time point and once after about 100 us of start-up. Every block bench had run at the same options, so the failure came from the blocks joined together.

- The bias line is the gate of the mirror, which carries a few nA in operation and about 2 uA while the start-up path injects. The step control with the default abstol of 1 pA and chgtol of 10 fC could not resolve this node during the fast start-up edges.
- `abstol=1e-14` and `chgtol=1e-17` let the mismatch bench (every block but the latch and the clock generator) run through, but the whole timer still failed at the transient operating point or during start-up.
- With the KLU sparse solver (`klu` in `.options`) the same deck ran through. The latch and clock generator benches had used it from the start.

Every whole-timer bench (`osc`, `tempco`, `line`, `startup`, `dip`, `mismatch`) therefore sets `method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-17 klu` and runs `optran 0 0 0 100n 10u 0` before the transient, for the reason given in `resistance_amplifier-operating-point.md`. KLU is never used in a bench with `.noise`, where it is known to break the analysis.
