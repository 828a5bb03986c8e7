# Comparator overdrive and offset: failures met

Each case below was seen in a schematic run of `benches/comparator.sp` at tt, or in a scratch deck built from it.

## Mirror diode left behind by the ramp

The first version had the mirror diode on the inn side with nothing else feeding it. That side is off during the ramp, so the diode node decayed to a few millivolts. Near the crossing it sat 90 mV below its operating point and the mirror sank a tenth of the inn-side current. The overdrive was 31 mV at tt.

We added keep-alive sources (0.25 nA each) into the diode node and into n1. The overdrive fell to 13 mV.

## Clamp too far above the trip

With the gain device eight clamp widths wide, n1 had to fall 80 mV from the clamp before the second stage let go. At nA the node follows the input only while the clamp current is well above about 0.2 nA. Below that it lags, and the overdrive stayed at 13 mV.

Bringing the trip closer to the clamp (three clamp widths) gave -1.3 to 4.5 mV over the three corners at 1.6 and 2.0 V.

## Offset of the clamp and gain device

That version relied on the clamp-to-gain ratio alone to trip ahead of the crossing, by about 16 mV as judged from the offset spread. The clamp (0.5u/1u) and the gain device (1.5u/1u) carry about 30 % of ratio error, so six mismatch samples gave 5 mV of offset.

We made both larger (2u/2u and 10u/2u, five widths apart) and moved most of the advance into the difference of the keep-alive sources, which are long PMOS devices. Twenty samples give 2.2 mV rms. The overdrive is 2.2 to 4.6 mV at the three corners.

## Slow enable inverter

The enable inverter was first starved at 1 nA. enb then took 8 us to rise, out stayed high for 8.5 us after enable fell, and the tail was still on when the bench reset inp. inn moved by -0.57 mV. The limiter now passes tens of nA and out falls within 1 us. The largest kick is -0.29 mV.

## Bench start-up

At the default gmin the operating point failed and ngspice fell back to a transient operating point. The bias line then started at 1.70 V instead of 1.32 V and took about 200 us to settle, and the comparator drew 3 nA while disabled. With `gmin=1e-15` the operating point converges at every corner. The bench also waits 100 us before enable rises.

A scratch deck with six comparators on one bench bias line stopped with "timestep too small" on the bias node near the trips. Each copy got its own bias diode and the run completed.

## Lag on the fastest ramp at ss, a fix that was reverted

The cell in use is the one before this section. The narrower second stage described here met its overdrive at every corner and crossing, but with it the whole timer stopped on a 10 ms supply ramp at tt (CI run of commit c7c2c33, `startup` with `ramp=10m`): "timestep too small" on the bias line at 2.95 ms, with VDD near 0.53 V. The same run through 4 ms with the cell before it went on past that point (`signoff sim signoff/tick.toml startup --corner tt --at ramp=10m --at stop=4m`, both cells, on a copy of commit c7c2c33). We reverted the cell, so the overdrive at ss_bcs is 8.84 mV again and stays listed as a thin margin. Why the narrow devices upset the bias line at half a volt was not found.


At the crossing ss_bcs (ss transistors, bcs passives, 1.6 V, 0 C) the overdrive was 8.84 mV, against 4.3 to 4.6 mV at the table corners. The bcs capacitor gives the steepest ramp, and the ss devices at 0 C give the slowest nodes. We used a scratch deck with the bench's comparator and bias, inn held by a source and inp driven by a voltage ramp, schematic. With a very slow ramp (0.01 mV/us) the static trip sits 19.3 to 19.7 mV ahead of the crossing at all seven corners, for the old and the new cell alike, so the spread over the corners is lag and not advance. With equal keep-alive sources the new cell's static trip is 8.9 mV ahead at tt, which leaves about 11 mV to their difference and about 9 mV to the clamp-to-gain ratio.

In the same deck at 1.2 mV/us and ss_bcs, n2 took 8.0 us from the crossing to 0.8 V before the output switched. The gain device (10 um wide) and the regeneration device couple n2 back into n1 through their gate-drain capacitance, so the rise of n2 holds the gain device on. We halved the width of both and of the clamp, keeping the clamp and gain areas (4 and 20 um2) and the ratio of their W/L. The clamp is now 1u/4u, the gain device 5u/4u and the regeneration device 0.5u/1u. n2 then took 4.4 us. The keep-alive source on the diode side went from 5.25u to 5.5u (0.44 nA), which centres the overdrive of the corners on zero.

The table gives each change alone in the scratch deck at 1.2 mV/us and ss_bcs. The ramp there starts 150 mV below inn, and the old cell reads 9.61 mV against 8.84 mV in the bench.

| Change | Overdrive |
|---|---|
| clamp 1u/4u, gain device 5u/4u | 7.06 mV |
| regeneration device 0.5u/1u | 8.43 mV |
| keep-alive 5.5u/10u | 8.82 mV |
| all three | 5.28 mV |

Signed overdrive from `signoff sim signoff/tick.toml comparator --corner C` and `signoff sim crossings/tick.toml comparator --corner C`, schematic, before (commit 960cd2d) and after (commit 7e81a34):

| Corner | Before | After |
|---|---|---|
| tt | 4.34 mV | 0.92 mV |
| slow_cold | 4.63 mV | 1.04 mV |
| fast_hot | 2.21 mV | -0.78 mV |
| slow_cold_2v0 | 5.35 mV | 1.76 mV |
| fast_hot_1v6 | 1.38 mV | -1.49 mV |
| ss_bcs | 8.84 mV | 4.62 mV |
| ff_wcs | -2.13 mV | -4.63 mV |

ss_bcs and ff_wcs now bound the overdrive at 4.6 mV either side. The narrower devices leave the offset as it was (see below).

## Operating point of mismatch samples

With the new sizes, 2 of 20 mismatch samples at ss_bcs read 11.1 and 14.4 mV. In both the operating point had failed and ngspice had fallen back to a transient one. The bias line then started at 1.56 V instead of 1.02 V and was still 50 mV high 300 us after enable, so the mirror diode had not reached its operating point when the ramp crossed. An operating-point scan of seeds 1 to 60 showed the same failure at slow_cold and ss_bcs for 4 seeds, and single changes of the old cell failed on other seeds, so the failure follows the draw and not one device.

The bench now sets `itl1=1000`. With it the operating point converges for seeds 1 to 60 at all seven corners, for both the old and the new cell, and the nominal figures of the new cell are unchanged to the last printed digit.

## Offset after the change

Each set is 20 samples (signoff's seeds 1 to 20) of the signed overdrive, from a scratch configuration that includes `signoff/tick.toml` or `crossings/tick.toml` and adds one row on `comparator.overdrive_signed_mv` with `samples = 20` and `statistic = "sigma"`, run as `signoff sim CONFIG comparator --corner C -j 2`. Schematic, bench with `itl1=1000`, cells of commits 960cd2d (before) and 7e81a34 (after).

| Corner | Sigma before | Sigma after | Largest before | Largest after |
|---|---|---|---|---|
| tt | 1.64 mV | 1.59 mV | 7.02 mV | 3.49 mV |
| slow_cold | 1.62 mV | 1.55 mV | 7.20 mV | 3.50 mV |
| ss_bcs | 1.63 mV | 1.57 mV | 11.46 mV | 7.15 mV |

The old cell's largest sample at ss_bcs was beyond the 10 mV limit. The earlier 2.2 mV rms came from another deck with other draws. Both cells were measured here in the same way.
