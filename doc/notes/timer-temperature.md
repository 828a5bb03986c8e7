# Temperature behaviour of the period

The half period is C V_R / I with I = V_beta / R. The capacitor ratios and V_beta / VDD hardly move with temperature, so rppd's drift enters the period in full. At every corner the reference current falls by about 1.4 % from 0 to 70 C, which lengthens the period by the same amount. The comparator's delay from the crossing to its output falls with temperature, and its share of the half period shortens the period by about 0.9 % over the same span. Two terms of about 1 % therefore cancel to a few tenths of a percent, and the rest comes from smaller terms (overdrive, the V_R droop, the mirror).

## Terms at each corner

Change of the period against 27 C, in percent. The rppd term is I(27 C) / I(T) - 1 from `refamp`, the comparator term is the change of `comparator.delay_us` over the half period, and the timer's own figure is f(27 C) / f(T) - 1 from `tempco`. The remainder is what the two terms do not explain.

| Corner | Half period | T | rppd | comparator | sum | timer | remainder |
|---|---|---|---|---|---|---|---|
| tt | 501 us | 0 C | -0.49 | +0.31 | -0.18 | -0.11 | +0.07 |
| tt | | 70 C | +0.90 | -0.59 | +0.31 | +0.18 | -0.13 |
| slow_cold | 604 us | 0 C | -0.46 | +0.32 | -0.14 | -0.05 | +0.09 |
| slow_cold | | 70 C | +0.92 | -0.58 | +0.34 | +0.20 | -0.14 |
| fast_hot | 407 us | 0 C | -0.51 | +0.32 | -0.19 | -0.13 | +0.06 |
| fast_hot | | 70 C | +0.83 | -0.62 | +0.22 | +0.18 | -0.04 |

Runs: `signoff sim signoff/tick.toml refamp --corner C --at temp=0,27,70` and the same for `comparator`, at commit 8b30c4d's circuit (extracted resistance amplifier). The timer's figures come from `tempco` in the CI run of commit de1456e, with the extracted resistance amplifier. The box tempco is 41.2, 35.7 and 44.9 ppm/C at tt, slow_cold and fast_hot, against 1000 (stretch 400).

The comparator's delay is 5.3, 3.7 and 0.8 us at 0, 27 and 70 C at tt. It falls because its built-in trip advance (the difference of its two keep-alive sources) grows against the lag of its nanoampere nodes as the temperature rises.

## Latch and clock generator

Until the latch and the clock generator were rebuilt, their starved gates added 7.05, 6.71 and 5.91 us per half period at 0, 27 and 70 C (`latch-and-clock-generator.md`). That share also fell with temperature and took out most of the remainder, so the first timer read about 6 ppm/C. The new cells pass an edge in about 20 ns at every temperature, and the tempco rose to the figures above. We kept it there, because a delay that falls with temperature but not with VDD would also bring back line sensitivity, and the row has a margin of more than 20 times.

## Under mismatch

`make tempco-mismatch` runs `tempco` on three mismatch samples at tt (row `tempco_mismatch` of `crossings/tick.toml`, outside CI). Each sample keeps the sign and size of the nominal run: the frequency falls by a few tenths of a percent from 0 to 70 C.

| Sample | 0 C | 27 C | 70 C | tempco |
|---|---|---|---|---|
| nominal | 0.99940 kHz | 0.99828 kHz | 0.99652 kHz | 41.2 ppm/C |
| 1 | 0.99417 kHz | 0.99223 kHz | 0.98925 kHz | 70.9 ppm/C |
| 2 | 1.00083 kHz | 0.99960 kHz | 0.99770 kHz | 44.7 ppm/C |
| 3 | 0.98371 kHz | 0.98282 kHz | 0.98139 kHz | 33.8 ppm/C |

Run: `make tempco-mismatch` on the cells of commit a1c728d (unchanged since), extracted resistance amplifier, mismatch of every device. The largest, 70.9 ppm/C, is still 5.6 times inside the 400 ppm/C stretch goal. Three samples show the spread, not its tail; the 30 seeds of `mismatch` were not run over temperature.

