# hemlock-tick: 1 kHz RC wake-up timer for IHP SG13G2

hemlock-tick is an always-on 1 kHz clock for the sleep domain of a microcontroller. It is a relaxation oscillator whose charging current is set by an auto-zeroed resistance amplifier forcing a fraction of the supply across one rppd resistor, so the period is (56/3) R C and the supply cancels. It needs no crystal and no trim, and the analog macro uses only sg13_hv devices, rppd and cap_cmim of the kit on VDD. A level shifter and a small wrapper in the kit's standard cells on the MCU's always-on supply VDDD deliver a `ready` flag and a glitch-free `tick` clock.

## Pins

| Pin | Block | Direction | Supply | Function |
|---|---|---|---|---|
| vdd | wakeup_timer | supply | | 1.6 to 2.0 V |
| vss | all | ground | | |
| clk_out | wakeup_timer | output | VDD | timer clock, about 50 % duty |
| vddd | level_down, tick_ctrl | supply | | 1.08 to 1.32 V |
| clk_timer | level_down out, tick_ctrl in | internal | VDDD | timer clock on VDDD |
| rst_n | tick_ctrl | input | VDDD | reset, active low, asynchronous |
| enable | tick_ctrl | input | VDDD | lets ticks through once ready |
| ready | tick_ctrl | output | VDDD | low for the first sixteen periods after reset |
| tick | tick_ctrl | output | VDDD | whole high phases of clk_timer while enabled and ready |

The wrapper's timing is given in the README (section "Digital wrapper").

## Operating conditions

| Parameter | Min | Typ | Max |
|---|---|---|---|
| VDD | 1.6 V | 1.8 V | 2.0 V |
| VDDD | 1.08 V | 1.2 V | 1.32 V |
| Temperature | 0 C | 27 C | 70 C |
| Load on clk_out | | one level_down input and 30 fF of wire | |

Either supply may come up first. VDD should not step by more than about 0.1 V within one period while the timer runs, because a step of 0.2 V in 50 us was seen to shorten the next periods by up to 10 % and, at fast process and 70 C, to give one period of 72 us (design review, case S-11).

## Electrical characteristics

Schematic blocks with the extracted resistance amplifier, from the CI run of commit d1ed88f (`signoff run signoff/tick.toml`, values in `build/signoff/tick/spec/values.csv` of that run), unless another run is named. Each corner holds process, supply and temperature together: tt is 1.8 V and 27 C, slow_cold is ss with worst-case passives at 1.6 V and 0 C, fast_hot is ff with best-case passives at 2.0 V and 70 C.

| Parameter | Condition | tt | slow_cold | fast_hot | Limit |
|---|---|---|---|---|---|
| Frequency | | 0.9990 kHz | 0.8289 kHz | 1.2265 kHz | 0.97 to 1.03 kHz at tt, 0.75 to 1.35 kHz at each corner |
| Power, VDD and VDDD | | 42.3 nW | | | at most 80 nW (45 nW stretch) at tt |
| Power of the VDDD domain alone | | 6.4 nW | 0.59 nW | 234 nW | none |
| Temperature coefficient | box over 0, 27, 70 C | 38.8 ppm/C | 19.5 ppm/C | 43.7 ppm/C | at most 1000 ppm/C (400 stretch) |
| Line sensitivity | 1.6 to 2.0 V | 0.96 %/V | 1.02 %/V | 0.81 %/V | at most 2 %/V |
| Frequency sigma over mean | 30 mismatch seeds | 0.675 % | | | at most 1 % |
| Start-up to steady oscillation | 100 us ramp | 2.10 ms | 2.12 ms | 1.91 ms | at most 20 ms |
| Start-up | 10 ms ramp | 10.56 ms | | | at most 30 ms |
| Start-up | from 0.8 V | 2.08 ms | | | at most 20 ms |
| Restart | 3 ms dip to 0.4 V | 3.02 ms | | | at most 20 ms |
| Period jitter, estimate | model, rms a period | 2.27 us | 2.88 us | 1.84 us | none |
| Model against transistors | frequency | 0.09 % | 0.08 % | 0.14 % | at most 2 % |
| Level shifter delay | into a flip-flop clock pin | 4.1 ns | 6.9 ns | 3.1 ns | at most 100 ns |
| Reference loop phase margin | worst of p1, p2 and the auto-zero loop | 63.7 deg | 59.6 deg | 64.1 deg | at least 45 deg |
| Wrapper timing | routed, slow and fast Liberty, 5 % derate | setup slack 740 us, hold slack 0.16 ns | | | at least 0 |

Every start-up case settles within 0.0035 % of the steady frequency of its corner.

## Typical curves

Made by `make plots` (`tools/datasheet_plots.py`) from the CI run of commit 14c3fdd, before the resistance amplifier's load-bias branch, and the model's sweeps (`make model-sweeps`, `doc/notes/timer-model.md`). Dots are transistor runs, lines the model. The model's sweep file was still being written when the plots were made. It had no points at fast_hot below 50 C and none at tt at 0 C, so the temperature plot has no model curve at fast_hot and the tt curve starts at 10 C. The load-bias branch moved the frequency at each corner by at most 0.05 % (CI run of commit d1ed88f), and the curves were not redrawn, because the sweep file behind them no longer exists. The layout plot is of the current layout.

![Frequency against temperature](frequency_temperature.png)

![Frequency against supply](frequency_supply.png)

![Start-up after a 100 us supply ramp](startup.png)

![Layout of the resistance amplifier](resistance_amplifier_layout.png)

## Not characterised

- Supply steps and ripple beyond the scratch runs of design-review case S-11, and supply rejection at any frequency.
- Period jitter is an estimate from .noise and the sampled kT/C noise of the held capacitors, because ngspice has no periodic noise analysis and its devices are silent in transient.
- Only the resistance amplifier is drawn. Every other block is a schematic with estimated wire loads, and the wrapper's cells are simulated without their routed wire parasitics.
- Temperatures outside 0 to 70 C, ageing, ESD and latch-up.
- Leakage of the VDDD domain at fast process and 70 C: 234 nW, dominated by the wrapper's flip-flops. The power rows of the specification hold at tt only.
- Mismatch of the frequency over temperature: three samples at tt only (`doc/notes/timer-temperature.md`).
