# Comparator input charge on the V_R tap

The hold bench of the threshold first loaded vr with one 20/10 um PMOS gate per comparator and fixed tails. With both real comparators in their place (each enabled in its own phase, its input ramped to just under VDD/3 so that it never trips), vr fell through every half period:

| Bench state | tt | tt, 70 C, 1.6 V |
|---|---|---|
| gate stand-ins, 1.02 pF copies | 0.0003 % | (not run) |
| real comparators, inputs fixed at VDD/4, 1.02 pF copies | 0.39 % | 0.41 % |
| real comparators, ramped inputs, 1.02 pF copies | 0.27 % | 0.27 % |
| the same with a first stage that stays on when disabled | 0.26 % | 0.26 % |
| real comparators, ramped inputs, 3.1 pF copies | 0.10 % | 0.10 % |
| real comparators, ramped inputs, 4.6 pF copies | 0.069 % | 0.068 % |

Runs: `signoff sim signoff/tick.toml hold_vr --corner tt` on the schematic, working state of this change.

## Cause

With fixed inputs the disabled comparator's tail floats once its switch opens and decays through leakage from about 1.18 to 0.96 V over the half period (scratch copy of the bench at slow_cold, 70 C, 1.6 V). The inn device's gate follows it through its gate capacitance, and vr with it.

With ramped inputs, as in the timer, most of the droop comes from the enabled comparator. As the ramp nears vr, the inn device (60 um2 of gate) turns on and its channel charge builds. That charge, about 1.8 fC at tt, is drawn from vr. Keeping the first stage on while disabled removed the tail decay but changed the droop by only 0.01 %, so it was left out. The charge scales with the gate area, which the comparator's offset needs.

## Fix

The V_R copies were made 4.5 times larger, three units of 1.54 pF each (32 x 32 um). The droop falls in proportion to 0.069 % at tt, 0.020 % at slow_cold, 0.021 % at fast_hot and 0.079 % at fast_hot with 1.6 V (row `vr_hold`, limit 0.1 %). The top plates now take more charge each period, which costs about 5 nW at tt (40.9 nW against 35.7 nW in `osc` at tt, schematic, working state of this change).

The planted fault (a select switch at minimum length) leaks the same current as before into a tap 4.5 times larger, so it now shows only at 70 C and 1.6 V, where it gives 0.118 %. The fault is aimed at that row.
