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
| level_down | `cells/level_down.spice` | VDD to VDDD level shifter for the digital wrapper, two sg13_hv inverters on VDDD, outside `wakeup_timer` |

Junction areas of every MOS device come from the kit's sg13_hv subcircuits, which compute them from W when none is given. The resistance amplifier is drawn (`make gds` writes `build/gds/resistance_amplifier.gds` from the klayout.db script, see `doc/notes/resistance_amplifier-layout.md`), and every run simulates its extracted netlist with capacitance. The other blocks are schematics, whose long nets carry estimated wire capacitors.

## Digital wrapper

`tick_ctrl` (`rtl/tick_ctrl.sv`) sits in the MCU's always-on domain on VDDD (1.2 V, 1.08 to 1.32 V over the corners) and is built from the kit's sg13g2 standard cells. `level_down` brings `clk_out` onto VDDD as `clk_timer`. One flip-flop synchronises the release of `rst_n` and another synchronises `enable`, because the next sampling edge is always a whole timer period away. A four-bit count and a ready flag hold `ready` low for the first sixteen periods. `tick` is `clk_timer` passed through the kit's integrated clock gate (sg13g2_lgcp_1) and masked by the synchronised reset, so a tick is always one whole high phase of the timer clock. The routed block has 22 cells: seven sg13g2_dfrbpq_1, the clock gate, three clock buffers, ten gates and a tie cell.

| Port | Direction | Domain | Reset value | Use |
|---|---|---|---|---|
| clk_timer | input | VDDD | | timer clock from `level_down` |
| rst_n | input | VDDD, asynchronous | | reset, active low; must be low while VDDD comes up |
| enable | input | VDDD, asynchronous | | lets ticks through once ready |
| ready | output | VDDD | 0 | timer settled |
| tick | output | VDDD | 0 | gated copy of `clk_timer` |

| Event | Timing |
|---|---|
| ready rises | on the 17th rising edge of `clk_timer` after `rst_n` is released, sixteen whole periods after the edge that releases the synchroniser (one edge earlier when the release falls on an edge) |
| first tick after enable rises | the high phase that starts at the second rising edge after the change |
| last tick after enable falls | the high phase that starts at the first rising edge after the change |
| rst_n falls | ready and tick fall at once, and a tick in progress is cut |

Until both supplies are up and `rst_n` has been released, `tick` stays low and neither output is ever unknown once VDDD is up. With VDD off, `level_down` holds `clk_timer` low, so the synchroniser waits for the timer's first edge.

Figures of the wrapper, each from one run on the working tree of branch `logic` (based on 960cd2d):

| Run | Figure |
|---|---|
| `signoff sim signoff/tick.toml logic` (RTL with the kit's cell models, three power-up orders) | failures 0, unknown_outputs 0 |
| `signoff sim signoff/tick.toml flow` (routed, 5 % derate) | route_violations 0, setup slack 739999.3 ns at the slow corner, hold slack 0.159 ns at the fast corner (the clock gate's enable) |
| `signoff sim signoff/tick.toml osc --corner tt` (schematic timer with the extracted resistance amplifier, routed wrapper cells in the kit's SPICE without wire parasitics) | wrapper 6.38 nW, level shifter 0.06 nW, vddd_power_nw 6.44, vdd_power_nw 35.71, power_nw 42.15 |

## Results

All figures come from the signoff runs inside `.ci/run` on a clean clone of commit 4d393cf, with an empty HOME. The resistance amplifier is simulated as its extracted layout (capacitance only) in every run; the other blocks are schematics with estimated wire loads. signoff names the netlist "configured" for benches of the resistance amplifier alone and "schematic" for those that also hold a schematic block. `signoff/resistance_amplifier.toml` ended SIGNOFF PASS (DRC, LVS, pex, forced_voltage, planted layout fault caught). Its forced_voltage figures come from a later `signoff run signoff/resistance_amplifier.toml` on the commit that gave that configuration the options line of `tick.toml`; the CI run had read -0.95, -1.07 and -0.89 %. `signoff/tick.toml` ended SIGNOFF OPEN: the failing items are the six model, logic and flow rows and the planted fault `short_select_switch`, all in `signoff/pending`. Limits in the first block are the specification's; the second block holds the project's own rows.

| Row | Figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| freq_typ | osc.freq_khz | 0.97 to 1.03 kHz | 0.9983 | (not judged) | (not judged) |
| freq_corners | osc.freq_khz | 0.75 to 1.35 kHz | 0.9983 | 0.8286 | 1.2250 |
| power | osc.power_nw | 80 nW (stretch 45) at tt | 35.6 | | |
| tempco | tempco.tc_ppm_per_c | 1000 ppm/C (stretch 400) | 41.2 | 35.7 | 44.9 |
| line | line.ls_pct_per_v | 2 %/V | 0.97 | 0.99 | 0.84 |
| sigma | mismatch.freq_khz | sigma/mean 1 % | 0.71 % (30 seeds, 0.9887 to 1.0180 kHz) | | |
| startup | startup.settle_ms | 20 ms | 2.54 | 3.22 | 1.95 |
| loop_phase_margin | loop.phase_margin_deg | 45 deg | 60.1 | 61.0 | 60.9 |
| forced_voltage | refamp.iref_error_pct | ±3 % (`resistance_amplifier.toml`) | -0.96 | -1.07 | -0.93 |
| startup_slow_ramp | startup.settle_ms | 30 ms | 10.55 | | |
| startup_from_low_supply | startup.settle_ms | 20 ms | 2.52 | | |
| restart_after_dip | dip.settle_ms | 20 ms | 2.32 | | |
| restart_after_tap_discharge | discharge.settle_ms | 20 ms | 1.12 | | |
| vr_hold | hold_vr.vr_droop_pct | 0.1 % | 0.048 | 0.043 | 0.046 (0.046 at 70 C, 1.6 V) |
| beta_hold | hold_ra.beta_droop_pct | 0.1 % | 0.013 | 0.009 | 0.062 (0.059 at 70 C, 1.6 V) |
| null_hold | hold_ra.null_droop_pct | 0.1 % | 0.0007 | 0.0004 | 0.0008 (0.0008 at 70 C, 1.6 V) |
| refamp_offset | refamp.offset_uv | 64 uV | 6.7 | 0.9 | 19.1 |
| null_settling | refamp.null_settle_periods | 5 | 3 | 4 | 3 |
| comparator_overdrive | comparator.overdrive_mv | 10 mV | 4.34 | 4.63 | 2.21 |
| reset_ends_p1 | latch.reset_to_phi_us | 20 us | 0.018 | 0.019 | 0.019 |
| set_ends_p2 | latch.set_to_phi_us | 20 us | 0.022 | 0.024 | 0.022 |
| gap_p1_p2 | clockgen.gap_12_us | 1 to 5 us | 2.37 | 3.31 | 1.44 |
| gap_p2_p1 | clockgen.gap_21_us | 1 to 5 us | 2.57 | 3.47 | 1.57 |
| mirror_ratio | mirror.ratio_spread_pct | 0.5 % | 0.14 | 0.15 | 0.18 |
| startup_release | mirror.kick_at_high_current_pct | 10 % | 3e-8 | 3e-8 | 1e-6 |

Every start-up case settles to the frequency of `osc` at the same corner. The goals on that distance (0.2 %) read 0.0002 % at tt for the 100 us ramp, the 10 ms ramp, the start from 0.8 V and the dip, 0.0008 % for the tap discharge, 0.021 % at slow_cold and 0.0008 % at fast_hot. The 30 mismatch seeds all ran. The loop margin is the worst of three: the main loop in p1 (77.0 deg at tt), in p2 with the nulling path (60.1 deg) and the nulling amplifier's own auto-zero loop (84.6 deg). At fast_hot every stepping method of the loop bench's operating point failed before the transient fallback, so that run carries the simulator's 1 pS from every node to ground (`doc/notes/timer-low-supply-start.md`), the size of the bench's own 1 Tohm holds; it was not run again without it.

The command bench `model` (row `model_agreement`) came after that run. It simulates the blocks of each corner, sums the terms of the period from them and runs the whole timer beside the model, and its figures and run times are in `doc/notes/timer-model.md`.

Outside CI: the crossing corners are in `doc/notes/crossings.md` (one miss, the start-up release at ss with 2.0 V and 0 C), the terms of the temperature behaviour and three mismatch samples over temperature (33.8 to 70.9 ppm/C) in `doc/notes/timer-temperature.md`, and the layout in `doc/notes/resistance_amplifier-layout.md` and `doc/resistance_amplifier_layout.png`.

### Run time

The whole of `.ci/run` took 9,095 s (152 min) of CPU, user and system, and 22 min of wall time on 8 cores with nothing else running, so it needs about 76 min on a 2-core machine. That is 2 CPU-minutes over the budget of 150. `osc` at tt took 208 s of user CPU alone (`/usr/bin/time signoff sim signoff/tick.toml osc --corner tt`, same circuit). Wall time of each run in the CI run, eight CPU-bound runs at once, one thread a run:

| Bench | Each run | Runs | Sum |
|---|---|---|---|
| osc | 197 to 267 s (tt 224 s) | 3 | 689 s |
| tempco (3 temperatures a run) | 492 to 709 s | 3 | 1,768 s |
| line (3 supplies a run) | 523 to 616 s | 3 | 1,719 s |
| startup | 214 to 377 s | 5 (three corners, 10 ms ramp, start from 0.8 V) | 1,349 s |
| dip, discharge | 464 s, 437 s | 1 each | 901 s |
| mismatch | 67 to 82 s | 30 | 2,099 s |
| block benches | 1 to 42 s | 26 | 357 s |
| resistance_amplifier.toml (DRC, LVS, pex, refamp, fault) | | | about 2 min |

An earlier CI run of the same circuit (commit 5dbd312) took 181 CPU-minutes while four more simulations of our own ran beside it for its first 13 minutes. The CPU time of a run grows when the machine is oversubscribed, so the figure above is the one to plan by.

How the whole-timer runs were made cheaper is in `doc/notes/timer-run-cost.md` and `doc/notes/latch-and-clock-generator.md`.

## Use

The project needs ngspice, KLayout, Python 3, make, Icarus Verilog, Yosys, OpenROAD-flow-scripts under `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT` and the `signoff` tool. Only SIGNOFF PASS is signed off; `signoff run signoff/tick.toml` ends SIGNOFF OPEN while items stand in `signoff/pending`.

    make gds             # draws the resistance amplifier (build/gds), needed by every run
    make wrapper-spice   # routes tick_ctrl and writes its SPICE netlist (build/wrapper), needed by osc
    make run             # the whole timer at typical: frequency and power (about 5 minutes)
    make test            # the tests of the project's own measurement code and of the model

`make BENCH CORNER=slow_cold` runs one bench at one corner through `signoff sim`, and `make ci` runs `.ci/run`, which runs the tests, draws the layout, routes the wrapper and then runs `signoff run` on each configuration in `signoff/` (`tick.toml` for the whole timer, `resistance_amplifier.toml` for the drawn block alone). `make model-sweeps` runs the model from 0 to 70 C and from 1.6 to 2.0 V at each corner, with whole-timer runs at a few of the points, and writes `build/model-sweeps/`. `make -j8 crossings` runs the crossing corners of `crossings/tick.toml`, which CI does not run; their results are in `doc/notes/crossings.md`. The design notes, including every design failure met so far, are in `doc/notes/`, and the review of the plan is in `doc/design_review.rst`.
