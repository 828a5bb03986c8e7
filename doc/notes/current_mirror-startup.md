# Start-up injector held the timer in a fast oscillation

The first start-up path of `current_mirror` pulled the mirror gate down through one 0.3/10 um NMOS, which draws about 2 uA (1.3 to 2.9 uA over corners) when the detector reports a dead loop. In the whole timer this current did not stop. The charging current was then microamps, the timing capacitors reached V_R in about 1.5 us, and the timer ran at a few hundred kHz with the resistor node at 20 to 30 mV, below V_beta's 32 mV.

The detector is a PMOS pair, 15 um against 10 um, biased by a copy of the mirror current. In subthreshold it trips at n Ut ln 1.5, about 14 mV. At microamps its tail leaves subthreshold and the trip moves above V_beta, so the detector kept reporting a dead loop while the injector itself supplied the current. The mirror bench showed this once its sweep of the diode current was taken to 4 uA: the injector's gate went to VDD.

The injector is now a 0.3/10 um switch on top of four always-on 0.3/50 um devices in series. It gives 96 nA at tt (57 to 138 nA over corners), about 25 times the operating current. The stack sits below the switch, so its nodes stay at ground while the switch is off. A first version with the stack gated by the kick signal pushed its inner nodes to -0.34 V at every release.

`mirror.sp` now sweeps the diode current up to 300 nA, twice the largest injector current, with the resistor node at the lowest V_beta of the corners (1.6 V / 56), and prints the highest injector gate drive as `kick_at_high_current_pct`. It reads below 1e-5 % at every corner (mirror at tt, slow_cold and fast_hot, schematic). The whole timer with the new injector starts, gives its first phase edge after 140 us and reaches the operating bias line voltage within 0.4 ms (first 1.5 ms of the timer at tt, schematic).
