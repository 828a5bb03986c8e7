# hemlock-tick

hemlock-tick is an always-on 1 kHz RC wake-up timer for microcontrollers on the IHP SG13G2 process. It is a relaxation oscillator whose charging current comes from an auto-zeroed resistance amplifier, so its frequency is set by one rppd resistor, two MIM capacitors and two capacitor ratios of the same supply, with no trim. Every device is an sg13_hv transistor, rppd resistor or cap_cmim capacitor of the kit on one supply, VDD (1.6 to 2.0 V). The clock leaves the macro on VDD as `clk_out`.

A switched-capacitor fraction gives V_beta = VDD/56, and the amplifier forces it across 8 Mohm, so the reference current is VDD/(56 R). The same current charges one timing capacitor while the other is held at ground, and a comparator ends the phase when the ramp reaches V_R = VDD/3. The supply cancels:

    t_half = C V_R / I = (56/3) R C,    f = 1 / (2 t_half)

## Block diagram

```
 VDD
  |
  +-- current_mirror ------ ichg ---> timing_caps --vc1--> comparator 1 --reset--> phase_latch --phi/phib--> clock_gen --> clk_out
  |     ^ iref (bias line)              C1, C2     --vc2--> comparator 2 --set---->                              |
  |     |                                                ^ vr                                                  | p1, p1b, p2, p2b
  +-- resistance_amplifier                               |                                                     | to every switch
  |     beta copies VDD/56 -> main amp + nulling amp -> NMOS pass -> rppd 8 Mohm -> VSS                        |
  +-- threshold (two copies, VDD/3) ---------------------+ <---------------------------------------------------+
```

| Block | File | Contents |
|---|---|---|
| current_mirror | `cells/current_mirror.spice` | self-cascode PMOS mirror, 1:1 charging output, the bias line of every block, start-up detector and injector |
| resistance_amplifier | `cells/resistance_amplifier.spice`, `layout/resistance_amplifier.py` | two beta copies (1 + 55 units), two-stage Miller amplifier with a nulling input, nulling amplifier with auto-zero switches and 0.6 pF storage capacitors, dummy switches on p1b and p2b, NMOS pass device, 16 rppd segments; drawn |
| threshold | `cells/threshold.spice` | two V_R copies (1 + 2 units of 0.68 pF) with their top-plate latch |
| timing_caps | `cells/timing_caps.spice` | C1 and C2, steering and reset switches |
| comparator | `cells/comparator.spice` | two stages, PMOS input, clamped first stage, enable sequence; two instances |
| phase_latch | `cells/phase_latch.spice` | SR latch of two NOR gates with power-on hold |
| clock_gen | `cells/clock_gen.spice` | non-overlapping p1 and p2 with complements (one starved ramp and snap a phase), output buffer |
| wakeup_timer | `cells/wakeup_timer.spice` | the top level, wiring only |

Junction areas of every MOS device come from the kit's sg13_hv subcircuits, which compute them from W when none is given. The resistance amplifier is drawn (`make gds` writes `build/gds/resistance_amplifier.gds` from the klayout.db script, see `doc/notes/resistance_amplifier-layout.md`), and every run simulates its extracted netlist with capacitance. The other blocks are schematics, whose long nets carry estimated wire capacitors.

## Results

All figures come from the signoff run inside `.ci/run` on a clean clone of commit a79511f, with an empty HOME, on the schematic with estimated wire loads (no layout is drawn yet). It ended SIGNOFF OPEN: every failing row is in `signoff/pending`, and the planted fault was caught. Limits in the first block are the specification's; the second block holds the project's own rows.

| Row | Figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| freq_typ | osc.freq_khz | 0.97 to 1.03 kHz | 1.0006 | (not judged) | (not judged) |
| freq_corners | osc.freq_khz | 0.75 to 1.35 kHz | 1.0006 | 0.8260 | 1.2366 |
| power | osc.power_nw | 80 nW (stretch 45) at tt | 35.7 | 24.2 | 54.6 |
| tempco | tempco.tc_ppm_per_c | 1000 ppm/C (stretch 400) | 5.7 | 11.6 | 5.7 |
| line | line.ls_pct_per_v | 2 %/V | 1.69 | 1.84 | 1.33 |
| sigma | mismatch.freq_khz | sigma/mean 1 % | 0.53 % (30 seeds) | | |
| startup | startup.settle_ms | 20 ms | 1.53 | 3.23 | 1.15 |
| loop_phase_margin | loop.phase_margin_deg | 45 deg | 60.6 | 61.3 | 59.9 |
| startup_slow_ramp | startup.settle_ms | 30 ms | 10.83 | | |
| startup_from_low_supply | startup.settle_ms | 20 ms | 1.49 | | |
| restart_after_dip | dip.settle_ms | 20 ms | 2.27 | | |
| restart_after_tap_discharge | discharge.settle_ms | 20 ms | 2.49 | | |
| vr_hold | hold_vr.vr_droop_pct | 0.1 % | 0.0003 | 0.0002 | 0.0144 (0.0173 at 70 C, 1.6 V) |
| beta_hold | hold_ra.beta_droop_pct | 0.1 % | 0.016 | 0.010 | 0.066 (0.068 at 70 C, 1.6 V) |
| null_hold | hold_ra.null_droop_pct | 0.1 % | 0.0002 | 0.00004 | 0.0003 (0.0001 at 70 C, 1.6 V) |
| refamp_offset | refamp.offset_uv | 64 uV | 27.2 | 24.5 | 41.3 |
| null_settling | refamp.null_settle_periods | 5 | 3 | 4 | 3 |
| comparator_overdrive | comparator.overdrive_mv | 10 mV | 4.33 | 4.62 | 2.20 |
| reset_ends_p1 | latch.reset_to_phi_us | 20 us | 2.66 | 3.21 | 2.15 |
| set_ends_p2 | latch.set_to_phi_us | 20 us | 9.20 | 9.01 | 9.64 |
| gap_p1_p2 | clockgen.gap_12_us | 1 to 5 us | 3.35 | 4.67 | 1.57 |
| gap_p2_p1 | clockgen.gap_21_us | 1 to 5 us | 3.38 | 4.69 | 1.60 |
| mirror_ratio | mirror.ratio_spread_pct | 0.5 % | 0.14 | 0.15 | 0.18 |
| startup_release | mirror.kick_at_high_current_pct | 10 % | 3e-8 | 3e-8 | 1e-6 |

The loop margin is the worst of three: the main loop in p1 (78.5 deg at tt), the main loop in p2 with the nulling path active (60.6 deg) and the nulling amplifier's own auto-zero loop (84.6 deg). The pass device carries 3.97 nA at tt during the analysis, and the loop crosses over at 1.97 kHz. The 30 mismatch seeds gave 1.014 to 1.037 kHz; the mismatch bench has no latch or clock generator delay, so its mean (1.025 kHz) lies above the timer's. The start-up rows settle to the frequency of `osc` within 0.04 %, except the start from 0.8 V, which settles at 1.0134 kHz, 1.3 % fast; the cause is not found yet. In `discharge` the taps read 0.0, 1.1 and -3.6 mV (beta copy A, beta copy B, V_R) when the switches let go, and the resistor node has fallen to 15 mV 100 us later.

### Run time

The whole of `.ci/run` took 26 min of wall time on 8 cores and 10,922 s (182 min) of CPU, user and system, so it needs about 91 min on a 2-core machine. CPU-bound wall time of each run in that CI run, eight runs at once and one thread a run:

| Bench | Each run | Runs |
|---|---|---|
| osc | 257 to 365 s | 3 |
| tempco (3 temperatures a run) | 640 to 970 s | 3 |
| line (3 supplies a run) | 697 to 872 s | 3 |
| startup | 321 to 567 s | 5 (three corners, 10 ms ramp, start from 0.8 V) |
| dip, discharge | 595 s, 589 s | 1 each |
| mismatch | 56 to 63 s | 30 |
| block benches together | 180 s | 26 |

How the whole-timer runs were made shorter is in `doc/notes/timer-run-cost.md`.

## Use

The project needs ngspice, KLayout, Python 3, make, the IHP SG13G2 kit under `$PDK_ROOT` and the `signoff` tool. Only SIGNOFF PASS is signed off; `signoff run signoff/tick.toml` ends SIGNOFF OPEN while items stand in `signoff/pending`.

    make gds     # draws the resistance amplifier (build/gds), needed by every run
    make run     # the whole timer at typical: frequency and power (about 4 minutes)
    make test    # the tests of the project's own measurement code

`make BENCH CORNER=slow_cold` runs one bench at one corner through `signoff sim`, and `make ci` runs `.ci/run`, which runs the tests, draws the layout and then runs `signoff run` on each configuration in `signoff/` (`tick.toml` for the whole timer, `resistance_amplifier.toml` for the drawn block alone). `make -j8 crossings` runs the crossing corners of `crossings/tick.toml`, which CI does not run; their results are in `doc/notes/crossings.md`. The design notes, including every design failure met so far, are in `doc/notes/`, and the review of the plan is in `doc/design_review.rst`.
