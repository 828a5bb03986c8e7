# Start-up injector held the timer in a fast oscillation

The first start-up path of `current_mirror` pulled the mirror gate down through one 0.3/10 um NMOS, which draws about 2 uA (1.3 to 2.9 uA over corners) when the detector reports a dead loop. In the whole timer this current did not stop. The charging current was then microamps, the timing capacitors reached V_R in about 1.5 us, and the timer ran at a few hundred kHz with the resistor node at 20 to 30 mV, below V_beta's 32 mV.

The detector is a PMOS pair, 15 um against 10 um, biased by a copy of the mirror current. In subthreshold it trips at n Ut ln 1.5, about 14 mV. At microamps its tail leaves subthreshold and the trip moves above V_beta, so the detector kept reporting a dead loop while the injector itself supplied the current. The mirror bench showed this once its sweep of the diode current was taken to 4 uA: the injector's gate went to VDD.

The injector is now a 0.3/10 um switch on top of four always-on 0.3/50 um devices in series. It gives 96 nA at tt (57 to 138 nA over corners), about 25 times the operating current. The stack sits below the switch, so its nodes stay at ground while the switch is off. A first version with the stack gated by the kick signal pushed its inner nodes to -0.34 V at every release.

`mirror.sp` now sweeps the diode current up to 300 nA, twice the largest injector current, with the resistor node at the lowest V_beta of the corners (1.6 V / 56), and prints the highest injector gate drive as `kick_at_high_current_pct`. It reads below 1e-5 % at every corner (mirror at tt, slow_cold and fast_hot, schematic). The whole timer with the new injector starts, gives its first phase edge after 140 us and reaches the operating bias line voltage within 0.4 ms (first 1.5 ms of the timer at tt, schematic).

## Detector held by the injector's own current

At the crossing slow_cold_2v0 (ss, 2.0 V, 0 C) the mirror bench found the injector fully on at the first point of its release sweep (2 nA with the resistor node held at 28.6 mV). The sweep's first point is a fresh operating point, and it landed in a second state of the start-up path. The injector's current (124 nA there) flows in the diode, so the detector's tail carries about 15 nA. The 15/10 um pair then leaves weak inversion, its trip rises above 28.6 mV, and it keeps reporting a dead loop. A sweep that started at 1 nA showed the same state up to 1 nA and left it at 2 nA.

The detector pair is now twice as wide at the same length (30/20 um, L = 10 um), so it stays in weak inversion at the injector's current. Two other cures failed in scratch decks at slow_cold_2v0:
- The same area at L = 5 um: the released state held, and the dead loop was no longer detected, because channel-length modulation of the pair with the diode load outweighs the 1.5 width ratio at zero resistor voltage.
- A tail of I/32: the dead loop was no longer detected at slow_cold.

The injector stays off over the whole release sweep at the three corners and the four crossings (below 2e-6 %, mirror bench, schematic).

## Dead-loop current from a power-up ramp

With the wider pair, the bench's operating point of the dead copy failed at slow_cold (every stepping method), and ngspice fell back to a transient operating point that printed 0.03 nA of start-up current. A transient from there gives 57 nA. The dead copy now has its own supply, ramped from 0 V in 10 us as at power-up, and `dead_charge_na` is the mean charging current from 250 to 300 us. It reads 96 / 57 / 138 nA at tt, slow_cold and fast_hot and 57 to 138 nA at the crossings (mirror bench, schematic). A new row, `startup_charge`, holds it at 20 nA or more, five times the operating current.

The pair's gate sits on the resistor node. The loop bench wires the real mirror, pair included, as the top level does, and its operating point converges at every corner and crossing (resistance_amplifier-load-bias.md).
