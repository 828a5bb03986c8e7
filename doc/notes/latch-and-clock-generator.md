# Phase latch and clock generator

## Design

The phase latch is a pair of cross-coupled NOR gates with no starved devices. The comparator of vc1 drives `reset` and ends p1, the comparator of vc2 drives `set` and ends p2. The latch outputs go straight to the clock generator and to the comparators' enable inputs.

| Port | Use |
|---|---|
| set, reset | comparator outputs, active high |
| phi | high from set to reset, enables the vc1 comparator |
| phib | complement of phi, enables the vc2 comparator |
| bias | PMOS gate-bias line, used only by the power-on hold |

A comparator's output jumps to about 1.3 V within 0.3 us of its trip, because the node between its current limit and its output switch has been charged to vdd. The input NMOS of the latch therefore takes over within nanoseconds, and the PMOS on each input is 1 um long so that it gives way early. The power-on hold is the one of the first cut: x ramps on I/20 into 96 fF after the bias line carries current, and until then holdb forces phi high, hold forces phib low and the set and reset pull-downs are cut.

The clock generator has one gate, one detector and one keeper per phase. For p1:

- g1 = NAND(phi, p2b). Its pull-up is plain, so p1 falls as soon as phi does. Its pull-down runs through a tail of about 2 nA on nbias, so once phi and p2b are both high g1 ramps down slowly.
- h1 is an inverter on g1 with a plain PMOS and a 0.6 nA tail. It trips when g1 is a few hundred millivolts below vdd, and h1 turns on the keeper, which pulls g1 to ground through the stack. The line drivers on g1 see only this fast part of the edge.
- p1 and clk_out are driven from g1, p1b from h1. At the end of p1, phib pulls h1 down directly, so p1b rises while p1 falls.

p2 is the mirror image, with phib, p1b and h2. The gap is the ramp of g over the trip of h, so it follows the bias current, the gate capacitance on g and the threshold of the PMOS in h. Because the gate of every tail device sees the full swing of its ramp node, nbias carries a 150 fF capacitor. g1 carries the clock driver as well as the p1 driver, so the g2 tail is half as wide as the g1 tail.

Without bias current the keeper holds g1 low and phib holds g2 high, so p1 is high and p2 low during the power-on hold. With the bias ramped 0.5 ms late in `latch.sp` (`--at tbias=0.5m`), p1 stays high and p2 low from the start of the supply ramp.

## Results

Benches `latch.sp` and `clockgen.sp`, schematic, commit 0f43d6e.

| Corner | reset_to_phi_us | set_to_phi_us | gap_12_us | gap_21_us | edge_us | power_nw (clock generator) |
|---|---|---|---|---|---|---|
| tt | 0.018 | 0.022 | 2.37 | 2.57 | 0.021 | 1.95 |
| slow_cold | 0.019 | 0.024 | 3.31 | 3.47 | 0.026 | 1.47 |
| fast_hot | 0.019 | 0.022 | 1.44 | 1.58 | 0.019 | 2.61 |

The latch and the clock generator together draw 1.15 nA at tt over a period. `signoff sim` reports row `reset_ends_p1` as not measured, because 0.018 us against a 20 us limit looks to it like a figure in the wrong unit, and rows `restart_after_dip` (0.53 ms) and `startup` at fast_hot (0.34 ms, both against 20 ms) in the same way. They need `as_printed` on the benches `latch`, `dip` and `startup` in `signoff/tick.toml`. In the whole timer (scratch copy of `osc.sp` at tt) the comparator takes 5.35 us from the crossing to its output, the latch 3 ns more, and the old phase falls 11 ns after the comparator's output reaches half the supply. The first cut took 7.5 us for this last step. The charged capacitor overshoots vr by 6.3 mV instead of 15 mV. The gaps in the whole timer spread wider than in `clockgen.sp`, because the bench's bias does not follow the resistor corners. From p1 to p2 and from p2 to p1 they are 2.56 and 2.76 us at tt, 3.91 and 4.08 us at slow_cold, and 1.41 and 1.55 us at fast_hot (scratch copies of `osc.sp` on 0f43d6e). The longest is 18 % inside the 5 us limit.

Whole timer, `signoff sim` on commit 0f43d6e, schematic:

| Run | Figure | First cut |
|---|---|---|
| osc, tt | 1.0142 kHz, 34.0 nW | 1.0006 kHz, 35.7 nW |
| osc, slow_cold | 0.8403 kHz, 23.8 nW | 0.8260 kHz, 24.2 nW |
| osc, fast_hot | 1.2480 kHz, 48.6 nW | 1.2366 kHz, 54.6 nW |
| line, tt | 0.95 %/V | 1.69 %/V |
| line, slow_cold | 1.02 %/V | 1.84 %/V |
| line, fast_hot | 0.71 %/V | 1.33 %/V |
| tempco, tt | 29.6 ppm/C | 5.7 ppm/C |
| tempco, slow_cold | 12.5 ppm/C | 11.6 ppm/C |
| tempco, fast_hot | 32.1 ppm/C | 5.7 ppm/C |
| startup, tt | 1.52 ms | 1.53 ms |
| startup, slow_cold | 3.19 ms | 3.23 ms |
| startup, fast_hot | 0.34 ms | 1.15 ms |
| dip, tt | 0.53 ms | 2.27 ms |
| discharge, tt | 1.87 ms | 2.49 ms |

The line sensitivity fell because the delay that went away was made by gates starved from the bias line, whose current follows VDD. The temperature coefficient rose for the same reason. Comparing `tempco` at tt before and after, the first cut's latch and clock generator added 7.05 us to each half period at 0 C, 6.71 us at 27 C and 5.91 us at 70 C. That fall with temperature helped the comparator's own to cancel the drift of the rppd resistor, and without it the frequency falls by 0.21 % from 0 to 70 C. The figure is still far inside the 400 ppm/C goal.

## Run cost

Counting the time points of a scratch copy of `osc.sp` at tt, one edge of the first cut took about 2,850 points in three bursts spread over 10 us: about 24 separate transitions in the latch and the clock generator, each starved and each making its own event. The new cells make two: the flip of the latch with the fall of the old phase, and the snap of g with the rise of the new phase a gap later. An edge now takes about 2,000 points. What remains is mostly the response of the other blocks: the enable sequence of both comparators, the top-plate latch of `threshold`, the delay chains of the resistance amplifier's copies and the reset of the timing capacitor.

Scratch copy of `osc.sp` (9.4 ms, the committed options) at tt, schematic, CPU from `/usr/bin/time`, user and system, on a machine shared with other runs:

| Variant | Points | CPU s | freq_khz | power_nw |
|---|---|---|---|---|
| first cut | 59,572 | 306 | 1.0006 | 35.71 |
| NOR latch, one ramp per phase, tail below the switches | 43,730 | 185 | 1.0107 | 34.10 |
| tail above the switches, capacitor on nbias | 48,229 | 215 | 1.0088 | 34.11 |
| p1b and p2b from h, clk_out from g1 | 46,433 | 190 | 1.0160 | 34.19 |
| line drivers 0.3/1 and 0.3/2 um | 45,287 | 192 | 1.0143 | 34.06 |
| no load devices on g2 (0f43d6e) | 45,311 | 182 | 1.0142 | 34.00 |

`signoff sim signoff/tick.toml osc --corner tt` on 0f43d6e took 184.7 s of CPU, against 337.8 s for the first cut on the same machine at another time. At slow_cold it took 150.7 s and at fast_hot 203.3 s.

The gaps of the second row were far too short (see below), so its count does not compare with the others. Several changes made no difference to the count of an edge, within 2 %: a keeper of 2 um length, an h inverter of 2 um length, latch devices of 2 um length, and a ratioed latch with NMOS set and reset devices. Faster line drivers did help. With 0.4 and 0.45 um channels an edge took 1,830 points, but edges of 3 to 5 ns on the switch gates are faster than anything needs, so we kept drivers with edges of 7 to 26 ns.

## Failures met

- Charge sharing on the ramp. With the tail at the bottom of the stack, the stack nodes charged from g when the switches closed and g dropped 0.23 V at once. The gaps were 0.29 and 0.76 us at tt. The tail now sits directly on g, so the stack below it stays at ground.
- Kicks on nbias. Each edge of a ramp node coupled through the overlap capacitance of a 6 um tail and raised nbias by up to 85 mV, which multiplied the tail current of the following ramp by about ten. Narrower tails, a smaller diode and the 150 fF capacitor brought the kick to a few millivolts.
- Unequal gaps. With clk_out on g1, the gap from p2 to p1 was 5.8 us against 3.5 us from p1 to p2, because of the extra gate load on g1. A matching pair of load devices on g2 first evened them out, and is now replaced by the narrower g2 tail.
- Time step too small at slow_cold, 1.8 V, 0 C, at 0.12 ms of `line`. The run stopped during the release of the power-on hold, shortly after the mirror's start-up kick, with every node failing the test as described in `timer-timestep.md`. The same circuit with its lines in another order passed, so the failure is numerical. It went away when the two load devices on g2, whose drain, source and bulk sat on one node, were taken out, and the first 0.3 ms of `line` and `tempco` then ran at every corner, supply and temperature that CI uses. We cannot tell whether those devices were the cause.
