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

Before the crossing the pair steers the whole tail into n1, and the clamp diode holds n1 a few tens of millivolts above the trip of the second stage. The gain device is five clamp widths wide, so it lets go of n2 while a fifth of the load current still flows in the clamp. Once n2 rises, a small NMOS pulls n1 down and a starved PMOS snaps n2 up, so the output gate sees one clean edge.

The mirror diode is on the side that is off during the ramp. A keep-alive current holds it near its operating point, because from 0 V it cannot catch up with the last millivolts of the ramp. The two keep-alive sources are unequal (0.42 and 0.08 nA). Their difference moves the static trip about 12 mV ahead of the crossing and cancels the lag of the mirror, of n1 and of the output at the real slope. The lag scales with the slope over the tail current, and the advance scales with the keep-alive difference over the tail current. Both follow I, so the overdrive is nearly the same over VDD. The advance is set by long PMOS sources and adds about 0.3 mV to the offset.

## Budget

| Branch | Current at tt |
|---|---|
| Tail | 2.0 nA |
| Second-stage load | 1.5 nA |
| Keep-alive pair | 0.5 nA |
| Enable and output gates | edges only |

The enable inverter turns the tail on at once. The second stage is released about 12 us later, once the clamp holds n1 high. Released together, n2 could rise before n1 and the output would pulse. The output NOR pulls out low within 1 us of enable falling.

## Results

Bench `benches/comparator.sp`, schematic. The ramp current and the bias current are both 4 nA·vdd/1.8 (1.21 mV/us at tt into 3.3 pF). inn is vdd/3 behind 1 Mohm with 1 pF. The settle window is the 100 us before enable rises, and the operating point converges at every corner.

| Corner | overdrive_mv | delay_us | active_na | idle_na | kick_mv |
|---|---|---|---|---|---|
| tt | 4.33 | 3.72 | 3.94 | 0.0039 | 0.29 |
| slow_cold | 4.62 | 4.90 | 3.49 | 0.0040 | 0.21 |
| fast_hot | 2.20 | 1.53 | 4.40 | 0.0121 | 0.37 |

Power at tt is 7.1 nW while enabled and 7 pW while disabled.

Overdrive over the supply range, from a scratch deck with one comparator per supply (it agrees with the bench to 0.01 mV where they overlap), schematic:

| Corner | 1.6 V | 1.8 V | 2.0 V |
|---|---|---|---|
| tt | 3.90 | 4.32 | 4.65 |
| slow_cold | 4.62 | 5.01 | 5.34 |
| fast_hot | 1.36 | 1.82 | 2.20 |

The overdrive moves by 0.7 to 0.8 mV between 1.6 and 2.0 V at every corner. Over V_R this is 0.73 % at 1.6 V and 0.70 % at 2.0 V, so the comparator adds well under 0.1 %/V of line sensitivity.

The kick on inn is below 0.06 mV at enable and below 0.02 mV through the ramp and the trip. The largest excursion is -0.29 mV at tt when the tail switches off after the trip, and the reset of inp adds -0.19 mV. Both come through the overlap capacitance of the inn-side input devices. The bench's 1 Mohm source restores inn within a few microseconds, whereas the floating tap in the timer keeps the charge until its next refresh.

## Offset

Twenty mismatch samples at tt (the kit's mismatch models, seeds 21, 22 and 41, ten instances per run in a scratch deck) give an offset of 2.2 mV rms about the nominal overdrive. The largest overdrive among them was 8.9 mV. With seed 3 the bench gives 6.60 mV at 1.6 V and 7.34 mV at 2.0 V, so the supply dependence holds with mismatch.

From the kit's mismatch coefficients, the input pair (60 um2 a side) accounts for about 0.8 mV and the mirror (60 um2 a side) for about 1.5 mV. Most of the rest comes from the ratio of the clamp and the gain device, which sets part of the advance (4 um2 and 20 um2).

## Open points

- The offset is 2.2 mV rms against about 1.7 mV. A larger clamp and gain device lower it but add capacitance on n1, and that lag must then be cancelled by a larger keep-alive difference.
- slow_cold has the least margin: 4.6 mV nominal plus three sigma of offset reaches about 11 mV. Mismatch was not run at slow_cold or fast_hot.
- The corners were checked at the bench's ramp slope (4 nA·vdd/1.8 into 3.3 pF). The advance tracks the slope only while the bias and the ramp follow the same current, as they do in the timer.
