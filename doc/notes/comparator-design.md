# Comparator

## Design

The comparator has a PMOS input pair with an NMOS mirror, a diode clamp on the first-stage output n1, a common-source second stage, and a starved output gate that is forced low by the phase. Two instances sit in the timer. Only the enabled one draws current.

| Port | Use |
|---|---|
| vdd | supply, 1.6 to 2.0 V |
| vss | ground |
| inp | ramp (vc1 or vc2), 0 to about 0.7 V |
| inn | V_R tap, gates only |
| bias | PMOS gate-bias line, 4 nA per 50u/10u at tt |
| enable | phi or phib, active high |
| out | reset or set of the latch, high once inp passes inn |

Before the crossing the pair steers the whole tail into n1, and the clamp diode holds n1 a few tens of millivolts above the trip of the second stage. The gain device has five times the clamp's W/L, so it lets go of n2 while a fifth of the load current still flows in the clamp. The gain and regeneration devices are narrow (5u/4u and 0.5u/1u), because their gate-drain capacitance feeds the rise of n2 back into n1 and slows the trip. Once n2 rises, a small NMOS pulls n1 down and a starved PMOS snaps n2 up, so the output gate sees one clean edge.

The mirror diode is on the side that is off during the ramp. A keep-alive current holds it near its operating point, because from 0 V it cannot catch up with the last millivolts of the ramp. The two keep-alive sources are unequal (0.44 and 0.08 nA). Their difference moves the static trip about 11 mV ahead of the crossing, the clamp-to-gain ratio adds about 9 mV, and together they cancel the lag of the mirror, of n1 and of the output at the real slope. The lag scales with the slope over the tail current, and the advance scales with the keep-alive difference over the tail current. Both follow I, so the overdrive is nearly the same over VDD. The advance is set by long PMOS sources and adds about 0.3 mV to the offset.

## Budget

| Branch | Current at tt |
|---|---|
| Tail | 2.0 nA |
| Second-stage load | 1.5 nA |
| Keep-alive pair | 0.5 nA |
| Enable and output gates | edges only |

The enable inverter turns the tail on at once. The second stage is released about 12 us later, once the clamp holds n1 high. Released together, n2 could rise before n1 and the output would pulse. The output NOR pulls out low within 1 us of enable falling.

## Results

Bench `benches/comparator.sp`, schematic, commit 7e81a34 (`signoff sim signoff/tick.toml comparator --corner C`). The ramp current and the bias current are both 4 nA·vdd/1.8 (1.21 mV/us at tt into 3.3 pF). inn is vdd/3 behind 1 Mohm with 1 pF. The settle window is the 100 us before enable rises. With `itl1=1000` the operating point converges at every corner and for seeds 1 to 60 of the mismatch models.

| Corner | overdrive_mv | delay_us | active_na | idle_na | kick_mv |
|---|---|---|---|---|---|
| tt | 0.92 | 0.81 | 3.96 | 0.0039 | 0.29 |
| slow_cold | 1.04 | 1.14 | 3.51 | 0.0040 | 0.21 |
| fast_hot | 0.78 (signed -0.78) | -0.54 | 4.42 | 0.0121 | 0.37 |

A negative delay means that out rose before inp reached inn. At the crossings the overdrive lies between -4.63 mV (ff_wcs) and 4.62 mV (ss_bcs), see `crossings.md`.

Power at tt is 7.1 nW while enabled and 7 pW while disabled.

Signed overdrive over the supply range, from `signoff sim signoff/tick.toml comparator --corner C --at vdd=1.6,1.8,2.0` on the same commit, schematic:

| Corner | 1.6 V | 1.8 V | 2.0 V |
|---|---|---|---|
| tt | 0.51 | 0.92 | 1.22 |
| slow_cold | 1.04 | 1.42 | 1.76 |
| fast_hot | -1.49 | -1.11 | -0.78 |

The overdrive moves by 0.7 mV between 1.6 and 2.0 V at every corner. Over V_R this is 0.10 % at 1.6 V and 0.18 % at 2.0 V at tt, so the comparator lowers the frequency by about 0.2 %/V. With the earlier, larger overdrive the two ratios were nearly equal, and the comparator's share was under 0.1 %/V. The timer rises with VDD, so this share takes some of its line sensitivity out. `signoff sim signoff/tick.toml line --corner tt` on the same commit gives 0.65 %/V, against 0.97 %/V in the CI run of commit 4d393cf.

The kick on inn is below 0.06 mV at enable and below 0.02 mV through the ramp and the trip. The largest excursion is -0.29 mV at tt when the tail switches off after the trip, and the reset of inp adds -0.19 mV. Both come through the overlap capacitance of the inn-side input devices. The bench's 1 Mohm source restores inn within a few microseconds, whereas the floating tap in the timer keeps the charge until its next refresh.

## Offset

Twenty mismatch samples (signoff's seeds 1 to 20, the kit's mismatch models) give a sigma of the signed overdrive of 1.59 mV at tt, 1.55 mV at slow_cold and 1.57 mV at ss_bcs. The largest samples are 3.49, 3.50 and 7.15 mV. The cell before the narrower second stage gave 1.64, 1.62 and 1.63 mV from the same seeds. How these were run is in `comparator-overdrive.md`.

From the kit's mismatch coefficients, the input pair (60 um2 a side) accounts for about 0.8 mV and the mirror (60 um2 a side) for about 1.5 mV, together about 1.7 mV, which is close to the sigma of the samples.

## Open points

- ss_bcs has the least margin. Its nominal 4.6 mV plus three sigma of offset reaches about 9.3 mV, and the largest of the 20 samples there is 7.2 mV. fast_hot and the other crossings were not run with mismatch.
- The corners were checked at the bench's ramp slope (4 nA·vdd/1.8 into 3.3 pF). The advance tracks the slope only while the bias and the ramp follow the same current, as they do in the timer.
