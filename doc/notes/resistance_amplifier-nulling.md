# Nulling hold: switch charge and settling

## What failed

The first nulling scheme held the main amplifier's correction on a single 2 pF capacitor against the nulling amplifier's diode node, with a nulling pair at half the main tail. In `refamp.sp` at typical (schematic) it showed two faults.

- When the hold switch opened at the end of p2, its channel charge dropped the hold node by 0.54 mV. Through the nulling pair that became an offset of about 0.27 mV during p1, and the nulling loop had only partly recovered it by the end of p2.
- The store capacitor of the nulling amplifier's own auto-zero (2 pF on a 0.125 nA-per-side pair) settled with a time constant of about 0.6 ms of p1 time, so the offset was still moving after 14 periods. The mean offset over periods 10 to 15 was 484 uV.

## Fix

- Both nulling inputs were made pseudo-differential. A twin switch on the same phase samples the nulling amplifier's diode node onto a twin capacitor, and the second gate of each nulling pair sits on that twin instead of on the diode node. The switch charge and the leakage then reach both gates of the pair alike. In the same run the single-ended hold still steps by about 0.5 mV at the edge while the difference moves by about 40 uV, or 10 uV at the main amplifier's input.
- The hold and store capacitors were reduced to 1 pF each, which halves both loop time constants.
- The main amplifier's nulling tail was reduced from half to a quarter of the main tail (0.25 nA), so a hold error reaches the input divided by four. The correction range is still about 17 mV.

After the fix `refamp.sp` gives a mean offset of 22 to 28 uV at the three corners, and the hold difference settles within 20 uV of its final value after 5 to 7 periods from start-up.

## Settling from start-up

With 1 pF hold and store capacitors the nulling loop settled in 6, 7 and 5 periods at tt, slow_cold and fast_hot (`refamp`, schematic), against the five periods of row `null_settling`. The whole timer reached its final frequency to 0.01 % only after about 6 ms, which set the settle window of every whole-timer bench.

The hold difference shrinks by a fixed ratio each period, about 0.27 with 1 pF, because the hold capacitor integrates the nulling amplifier's output current over p2. We reduced all four capacitors (hold, hold twin, store, store twin) to 0.6 pF. Scratch runs of `refamp.sp` at tt gave these, each with the settling read off the hold difference at the end of every p2:

| Change | Settled after | Mean offset |
|---|---|---|
| 1 pF (before) | 6 periods | 22 uV |
| 1 pF, nulling tail doubled to 1.5 nA | 4 periods | not taken |
| 0.6 pF | 3 periods | 27 uV |
| 0.5 pF | 2 periods | 30 uV |
| 0.33 pF | 2 periods, overshoot of 0.7 mV in the first | not taken |

At fast_hot 0.5 pF left a mean offset of 52 uV against the 64 uV of row `refamp_offset`, and its hold difference scattered by about 40 uV from period to period, so the settling count of the bench never came out. We kept 0.6 pF. The bench now gives 3, 4 and 3 periods, offsets of 27, 24 and 41 uV, and `loop` gives 60.6, 61.3 and 59.9 deg for the main loop in p2 with the nulling path, against 66.9, 67.6 and 66.1 deg before (refamp and loop at tt, slow_cold and fast_hot, schematic). The hold droop stays below 0.0004 % (`hold_ra`).
