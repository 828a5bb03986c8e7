# Beta at the phase edges

Copy A drives beta in p1 and copy B in p2, each through its output T-switch, so beta floats in the non-overlap gaps. The switches that leave charge on beta, sense, fb and the nulling input now have dummies beside them on the complementary phase (p1b or p2b), which take back that channel charge at every edge. The dummies are NMOS with source and drain joined, the same 0.45 um length as the switches.

| Dummy | Node | Gate | W (um) | Stands for |
|---|---|---|---|---|
| `xdummy_beta` in each copy | beta | drive_bar (p1b in copy A, p2b in copy B) | 0.15 | the copy's `xout_beta` |
| `xdummy_beta` in the nulling core | beta | p2b | 0.15 | `xsense_beta` |
| `xdummy_fb` in the nulling core | fb | p1b | 0.15 | `xsense_fb`, fb side |
| `xdummy_in` in the nulling core | null_in | p1b | 0.15 | `xsense_fb`, null_in side |
| `xdummy_sense1`, `xdummy_sense2` | sense | p1b, p2b | 0.3 | the two T-switch devices on sense that each phase moves |

The copy's dummy sits at the end of the upper switch row, on the beta strip. The nulling core's dummies sit on the end strips of its input switch chain and between the second and third chains, and the two on sense share the pass device's source strip through a Metal1 bar. p1b and p2b run in two new tracks at the bottom of the bus, so the resistor bank moved down by 3 um and the block is now 992 x 163 um.

## What was seen

Before the change (`refamp`, tt), beta fell when the driving copy's output switch opened and stayed low through the gap, sense followed it, and sense jumped up at the next edge when the T-switch devices on sense closed. The copies also held different values.

| Figure, tt | Schematic of 2b4c4db | Extracted layout of 2b4c4db |
|---|---|---|
| beta step as copy A lets go (p1 falls), mV | -2.35 | -2.15 |
| beta step as copy B connects (p2 rises), mV | +2.51 | +2.18 |
| beta step as copy B lets go (p2 falls), mV | -3.66 | -2.95 |
| beta step as copy A connects (p1 rises), mV | +3.50 | +2.89 |
| copy A held, against VDD/56 | +0.85 % | -1.08 % |
| copy B held, against VDD/56 | +1.37 % | -0.93 % |
| copy B minus copy A, uV | +166 | +48 |
| iref_ripple_pct | 31.3 | 51.0 |

Each step is read from 0.5 us before the 50 % point of the phase edge to 1 us after it. The larger drop at the p2 edge comes from the nulling amplifier's input switch, which leaves beta together with copy B. Sense moved by 3 to 6 mV at the edges, more than beta, because two or three switches on sense and fb open or close at every edge and the wiring couples about 0.9 fF of each phase onto sense and fb. The ripple is set by these spikes.

## What was tried

All runs below are at tt, on decks built from `refamp.sp` (same sources and loads) and run by hand with ngspice on the corner header that `signoff sim` writes. The hand-over run and the extracted ones use the bench's own measures.

- Hand-over with ideal phases (schematic of 2b4c4db, the copies' drive and reset lines driven by bench sources so that the next copy connects 0.3 us before the last one lets go, and the reset closes 0.3 us later still). The steps fell to -0.00, +0.16, -0.31 and +0.14 mV and the ripple to 22.3 %, but copy B still held 166 uV above copy A, and the nulling loop needed 5 periods to settle against 3. Built in the block it needs a latch per copy and a delayed reset, because the reset T-switch must not close while the output switch is still on.
- Half-size dummies on beta only (one per copy, one for the nulling input switch). This removed most of the beta steps, but the ripple stayed at 33 % (schematic), because sense still jumped.
- Dummies on the taps as well, on drive_bar. They take away the switch charge that holds both copies above VDD/56, and lowered iref_error_pct by 0.6 points with 0.15 um and by about 1.3 points with 0.3 um (schematic). The extracted layout already sits 1 % low at tt and 1.15 % low at slow_cold, so this would leave little of the 3 % of row forced_voltage and slow the timer further. The taps have no dummies.
- The first drawn cut had every dummy of the table but the one on null_in. The steps were as small as now, but copy B held 82 uV below copy A at tt (extracted, working state before a2b1592), further from A than before the change. null_in floats in the gap after p1 at the value that sense had while p1 fell, and joins beta with copy B. Its dummy brought the difference to -2 uV.
- Larger dummies on sense, without the null_in dummy, narrowed the copies' difference only in step with the p1b dummy (-56, -32 and -7 uV with 0.6, 0.9 and 1.2 um on p1b, extracted). At 1.2 um the ripple rose to 36 %, and the balance rests on how the bench's p1b edge lines up with p1.
- A copy dummy of 0.175 um moved the residual step from the p1 edges to the p2 edges at tt and left the largest step near 0.45 mV at tt and fast_hot, so the half-size dummy stayed.

## Results

`refamp` on the extracted layout of 70ace5c (`signoff sim signoff/tick.toml refamp --corner C`), with the figures of the layout of 2b4c4db in parentheses:

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| beta step as copy A lets go, mV | -0.35 (-2.15) | -0.32 (-1.86) | -0.77 (-2.59) |
| beta step as copy B connects, mV | +0.35 (+2.18) | +0.30 (+1.88) | +0.76 (+2.62) |
| beta step as copy B lets go, mV | +0.11 (-2.95) | +0.09 (-2.58) | -0.39 (-3.49) |
| beta step as copy A connects, mV | -0.11 (+2.89) | -0.10 (+2.51) | +0.36 (+3.40) |
| copy B minus copy A, uV | -2 (+48) | -4 (+44) | +13 (+57) |
| iref_ripple_pct | 24.7 (51.0) | 24.9 (45.9) | 25.4 (53.2) |
| iref_error_pct (row forced_voltage, +-3 %) | -0.96 (-1.01) | -1.07 (-1.15) | -0.93 (-0.84) |
| offset_uv (row refamp_offset, 64 uV) | 6.7 (9.6) | 0.9 (6.3) | 19.1 (19.5) |
| null_settle_periods (row null_settling, 5) | 3 (3) | 4 (4) | 3 (3) |
| tap_b_step_mv | -0.002 (-0.004) | -0.017 (-0.016) | -0.005 (-0.011) |
| tap_a_step_mv | -0.001 (-0.003) | -0.005 (-0.005) | -0.003 (-0.008) |

Sense now moves by at most 3.1 mV at an edge, against 6.4 mV before (tt, extracted). On the schematic of 70ace5c at tt the steps are -0.19, +0.27, +0.39 and -0.47 mV, the ripple is 17.5 % and copy B holds 78 uV above copy A. Without wiring, sense dips less at the p1 edge, so the null_in dummy overcorrects there.

The other checks on the extracted layout of 70ace5c:

- `loop` (the bench of that time, broken between sense and fb with a stand-in mirror): phase_margin_deg 60.1, 60.9 and 59.1 deg at tt, slow_cold and fast_hot.
- `hold_ra`: beta_droop_pct 0.013, 0.009 and 0.062, and 0.009, 0.010 and 0.059 at 70 C and 1.6 V. null_droop_pct stays below 0.001 everywhere.
- `signoff run signoff/resistance_amplifier.toml -j 2` ends SIGNOFF PASS, with the planted fault caught by LVS.
- `osc` at tt, the whole timer with the extracted block: 0.9846 kHz and 40.9 nW in 317 s of CPU, against about 0.983 kHz and 41 nW before.

## Open points

- The bench drives p1 and p1b with simultaneous 100 ns edges. In the timer p1b switches one inverter earlier than p1 and the line edges take about 0.3 us, so the dummies take their charge slightly before the switches let it go. The residual steps and the copy difference at other edge timings have not been measured.
- beta still dips by about 1 mV for a few tens of nanoseconds at each edge, because a switch and its dummy do not change state at the same instant. The amplifier is far too slow to follow these dips.
- `resistance_amplifier_null` takes p1b and p2b for its dummies.
