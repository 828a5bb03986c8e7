# Comparator input charge on the V_R tap

The hold bench of the threshold first loaded vr with one 20/10 um PMOS gate per comparator and fixed tails. It now loads vr with both real comparators, each enabled in its own phase with its input ramped to just under VDD/3, so that neither trips. The droop over a held half period then grew, for two reasons.

## Leak from a failed operating point

At fast_hot with 70 C and 1.6 V, and in some runs at tt, every stepping method of the operating point failed, and ngspice fell back to its transient operating point. After a failed source stepping, ngspice keeps gmin (1 pS) from every node to ground for the rest of the run (`timer-low-supply-start.md`). The held tap leaked through it. The first figures below were taken with that leak, so they read too high. `hold_vr.sp` now takes the transient operating point directly, as `hold_ra.sp` already did.

| Bench state | tt | fast_hot, 70 C, 1.6 V |
|---|---|---|
| real comparators, fixed inputs, 1 pF copies, with the leak | 0.39 % | (not run) |
| real comparators, ramped inputs, 1 pF copies, with the leak | 0.27 % | (not run) |
| real comparators, ramped inputs, 1 pF copies | 0.088 % | 0.085 % |
| real comparators, ramped inputs, 2 pF copies | 0.048 % | 0.046 % |

Runs: `signoff sim signoff/tick.toml hold_vr --corner C` on the schematic, working state of this change.

## Input charge of the comparator

Without the leak, most of the droop comes from the enabled comparator. As the ramp nears vr, the inn device (60 um2 of gate) turns on and its channel charge builds. That charge is drawn from vr, about 0.6 fC at tt. It scales with the gate area, which the comparator's offset needs. With 1 pF copies the droop was 0.079 to 0.089 % over the corners and points of the bench, close to the 0.1 % of row `vr_hold`.

We made the copies twice as large (three units of 0.68 pF, 21.2 x 21.2 um). The droop is now 0.043 to 0.048 % at every corner and at 70 C with 1.6 V. The top plates take twice the charge each period, an estimated 1.5 nW more at tt.

We also tried a first stage that stays on while the comparator is disabled. It removed the decay of the idle comparator's floating tail but moved the droop by only 0.01 %, so it was left out.

## The planted fault

The fault `short_select_switch` (the select switch of copy B at minimum length) no longer fails `vr_hold`. Without the simulator's leak, a 0.3/0.45 um hv switch leaks too little at 70 C to show on a 2 pF tap (0.028 to 0.048 %). It stays listed as a fault that is not caught. A second fault, `thin_oxide_select_switch`, draws the same switch as a thin-oxide low-voltage device, which gives 7.1 % at fast_hot.
