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
