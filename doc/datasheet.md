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

FIGURES

## Typical curves

CURVES

## Not characterised

- Supply steps and ripple beyond the scratch runs of design-review case S-11, and supply rejection at any frequency.
- Period jitter is an estimate from .noise and the sampled kT/C noise of the held capacitors, because ngspice has no periodic noise analysis and its devices are silent in transient.
- Only the resistance amplifier is drawn. Every other block is a schematic with estimated wire loads, and the wrapper's cells are simulated without their routed wire parasitics.
- Temperatures outside 0 to 70 C, ageing, ESD and latch-up.
- Mismatch of the frequency over temperature: three samples at tt only (`doc/notes/timer-temperature.md`).
