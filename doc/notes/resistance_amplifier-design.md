# Resistance amplifier

The block forces V_beta = VDD/56 across an 8 Mohm rppd resistor through an NMOS pass device, so the current into `iref` is VDD/(56 R). A two-stage Miller amplifier holds the top of the resistor at the active beta tap, and an auto-zeroed nulling amplifier removes its offset in the auto-zero stabilized scheme of Enz and Temes, "Circuit Techniques for Reducing the Effects of Op-Amp Imperfections: Autozeroing, Correlated Double Sampling, and Chopper Stabilization", section on auto-zeroed amplifiers. The main amplifier stays in the loop in both phases.

## Ports

| Port | Use |
|---|---|
| vdd | supply, 1.6 to 2.0 V |
| vss | ground, bulk of every NMOS and of the resistor |
| iref | drain of the pass device, the diode input of the reference mirror |
| bias_main | PMOS gate-bias line for the main amplifier |
| bias_null | PMOS gate-bias line for the nulling amplifier and the top-plate drivers |
| sense | top of the resistor, source of the pass device |
| fb | inverting input of both amplifiers, joined to `sense` at the top level |
| p1, p2 | non-overlapping phases that drive every switch |
| p1b, p2b | complementary phases, gates of the dummy switches |

## Structure

- Beta fraction: two copies of 1 + 55 MIM units (5 um x 5 um, 2.1 pF a copy). Copy A drives the amplifier input `beta` in p1 and is reset in p2, copy B the other way round.
- Copy switches: a reset T-switch (tap to ground) and an output T-switch (tap to `beta`), all NMOS W/L = 0.3/0.45 um. The middle node of each T sits on `sense` while the T is open, so the device next to the held node sees only the amplifier offset.
- Dummy switches: NMOS with source and drain joined, on the complementary phases, beside the output switches (on `beta`), the nulling input switches (on `beta`, `fb` and the nulling input) and the T-switch devices on `sense`. They take back the channel charge that the switches leave on nodes that float in the non-overlap gap (see resistance_amplifier-beta-handover.md).
- Top-plate driver: three starved inverters from `bias_null`. The first (2.5 nA into a 3.4 fF MIM and the gates) delays the rise by about 1 us after the reset switch opens, the last (about 150 nA) charges the top plate in about 0.5 us.
- Main amplifier: PMOS input pair (10/10 um) on a 1.0 nA tail, NMOS mirror load, nulling input pair on a 0.25 nA tail that shares the load, NMOS second stage at about 1.65 nA, 0.5 pF Miller capacitor. It drives the gate of the pass device (W/L = 2/2 um). Nine tenths of the second stage's PMOS load take their gate from `load_bias`, a class-AB copy of `bias_main` behind a pole near 700 Hz, and one tenth from `bias_main` itself (resistance_amplifier-load-bias.md).
- Resistor: 16 rppd segments of 0.5 um x 984 um (0.5 Mohm each at typical), 1.46 pF of distributed capacitance in total.
- Nulling amplifier: single stage, PMOS input pair on 0.75 nA and its own nulling pair on 0.25 nA. In p1 its inputs are shorted to `fb` and its output is stored on its nulling input. In p2 it senses `beta` against `fb` and drives the hold capacitor of the main amplifier's nulling input.
- Hold and store capacitors: 0.6 pF each (1 pF in the first cut, see resistance_amplifier-nulling.md), pseudo-differential. A twin switch samples the nulling amplifier's diode node onto a twin 1 pF capacitor in the same phase, so switch charge and leakage reach both gates of each nulling pair alike.

The design currents at typical are 3.0 nA for the main amplifier and 1.0 nA for the nulling amplifier.

## Results

Schematic simulations at each corner. The tables are of the first cut with 1 pF hold and store capacitors. With 0.6 pF the nulling loop settles in 3, 4 and 3 periods and the offset is 27, 24 and 41 uV at tt, slow_cold and fast_hot (see resistance_amplifier-nulling.md); of the other figures, iref_error_pct moved most, by up to 0.04 percentage points. The transient benches start from the operating point found by ngspice's transient op (see resistance_amplifier-operating-point.md). A run of `refamp.sp` takes about 16 s of CPU, the others less.

`refamp.sp` (settle window 10 ms, then five periods):

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| iref_na | 4.055 | 3.280 | 4.991 |
| iref_error_pct (56 v(sense)/vdd - 1) | +0.90 | +0.55 | +1.33 |
| offset_uv | 22.0 | 23.3 | 27.9 |
| iref_ripple_pct | 32.4 | 25.9 | 36.5 |
| null_settle_periods | 6 | 7 | 5 |
| supply_na (block vdd pin) | 4.63 | 3.89 | 5.47 |

The loop bench of these first runs broke the loop between sense and fb and fed the amplifiers from a stand-in diode, so it missed the path through the mirror's bias line. The bench now opens the loop at the pass device's gate with the real mirror, and its figures are in resistance_amplifier-load-bias.md.

`hold_ra.sp` (eighth period, scaled to 0.5 ms, negative droop means a rise):

| Figure | tt | slow_cold | fast_hot | fast_hot, 1.6 V | tt, 70 C, 1.6 V |
|---|---|---|---|---|---|
| beta_droop_pct | -0.015 | -0.010 | -0.066 | -0.067 | -0.012 |
| null_droop_uv | 0.1 | 0.5 | below 0.1 | 0.5 | 0.4 |
| null_droop_diff_uv | -0.49 | 0.14 | -0.28 | 0.33 | -0.35 |
| store_droop_diff_uv | -0.13 | -0.10 | -0.22 | -0.15 | -0.13 |
| top_delay_us | 1.03 | 1.24 | 0.89 | 0.91 | 1.07 |
| top_done_us | 1.66 | 1.99 | 1.47 | 1.49 | 2.03 |

At typical the block draws 4.63 nA from its vdd pin (8.3 nW), of which about 0.6 nA is the fraction refresh and the switch drivers. The reference branch through the mirror adds 4.06 nA (7.3 nW).

## Open points

- The taps sit above VDD/56 by about 0.6 % (copy A) and 1.1 % (copy B) at typical, so the current is 0.55 to 1.33 % high across the corners. The output T-switch draws about 2 fC of channel charge from the tap when it closes, which outweighs the charge dumped by the opening reset switch (-0.31 mV) and the tap parasitics (-0.25 %). Copy B also carries the nulling amplifier's input switch, which adds about 0.5 %. The dummy switches of resistance_amplifier-beta-handover.md bring the two copies within 14 uV of each other on the extracted layout. The taps got no dummies, so both copies still sit above VDD/56 by this switch charge.
- The ripple figure is set by spikes of a few microseconds at the phase edges, where switch charge lands on `sense`. Between edges the current is flat within 0.7 % at typical.
- At slow_cold and at 70 C with 1.6 V the top plate finishes rising 2.0 us after the reset phase falls. With a non-overlap gap shorter than that, the tap is still rising for up to about 1 us of the active phase.
- The hold bench and the transient benches take the operating point from ngspice's transient op. No mismatch seed has been run.
