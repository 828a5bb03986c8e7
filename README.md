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
| resistance_amplifier | `cells/resistance_amplifier.spice`, `layout/resistance_amplifier.py` | two beta copies (1 + 55 units), two-stage Miller amplifier with a nulling input and its second-stage load on a filtered copy of the bias line, nulling amplifier with auto-zero switches and 0.6 pF storage capacitors, dummy switches on p1b and p2b, NMOS pass device, 16 rppd segments; drawn |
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

The figures come from the last CI run, `.ci/run` on a clean clone of commit d1ed88f with an empty HOME. The resistance amplifier is simulated as its extracted layout (capacitance only) in every run, and the other blocks are schematics with estimated wire loads. signoff names the netlist "configured" for benches of the resistance amplifier alone or of the project's own commands, and "schematic" for those that also hold a schematic block (the loop bench holds the schematic `current_mirror`). The power rows count VDD and VDDD, with the level shifter in the timer's run and the routed wrapper in the kit's standard-cell SPICE in a second pass of the same deck. `signoff/resistance_amplifier.toml` ended SIGNOFF PASS (DRC, LVS, pex, forced_voltage -0.96 / -1.07 / -0.93 %, planted layout fault caught).

`signoff/tick.toml` ended SIGNOFF OPEN in that run and CI passed: the only item that failed is the planted fault `short_select_switch`, listed in `signoff/pending`. `sigma` is 0.675 % sigma over mean over the 30 mismatch seeds. Limits in the first block are the specification's, and the second block holds the project's own rows.

| Row | Figure | Limit | tt | slow_cold | fast_hot | Netlist |
|---|---|---|---|---|---|---|
| freq_typ | osc.freq_khz | 0.97 to 1.03 kHz | 0.999 |  |  | schematic |
| freq_corners | osc.freq_khz | 0.75 to 1.35 kHz | 0.999 | 0.8289 | 1.226 | schematic |
| power | osc.power_nw | at most 80 nW | 42.25 |  |  | schematic |
| power_stretch | osc.power_nw | at most 45 nW (stretch) | 42.25 |  |  | schematic |
| tempco | tempco.tc_ppm_per_c | at most 1000 ppm/C | 38.75 | 19.45 | 43.72 | schematic |
| tempco_stretch | tempco.tc_ppm_per_c | at most 400 ppm/C (stretch) | 38.75 | 19.45 | 43.72 | schematic |
| line | line.ls_pct_per_v | at most 2 %/V | 0.964 | 1.023 | 0.8065 | schematic |
| startup | startup.settle_ms | at most 20 ms | 2.098 | 2.122 | 1.908 | schematic |
| loop_phase_margin | loop.phase_margin_deg | at least 45 deg | 63.68 | 59.56 | 64.07 | schematic |
| model_agreement | model.freq_error_pct | at most 2 % | 0.08982 | 0.08245 | 0.1403 | schematic |
| logic_bench | logic.failures | at most 0 | 0 |  |  | configured |
| logic_reset | logic.unknown_outputs | at most 0 | 0 |  |  | configured |
| flow_violations | flow.route_violations | at most 0 | 0 |  |  | configured |
| flow_setup_slack | flow.setup_slack_ns | at least 0 ns | 739999.3 |  |  | configured |
| flow_hold_slack | flow.hold_slack_ns | at least 0 ns | 0.1592 |  |  | configured |

| Row | Figure | Limit | tt | slow_cold | fast_hot | Netlist |
|---|---|---|---|---|---|---|
| startup_slow_ramp | startup.settle_ms | at most 30 ms | 10.56 (ramp=10m stop=22m) |  |  | schematic |
| startup_from_low_supply | startup.settle_ms | at most 20 ms | 2.082 (vstart=0.8) |  |  | schematic |
| restart_after_dip | dip.settle_ms | at most 20 ms | 3.017 |  |  | schematic |
| restart_after_tap_discharge | discharge.settle_ms | at most 20 ms | 1.519 |  |  | schematic |
| freq_slow_cold | osc.freq_khz | 0.75 to 1.35 kHz |  | 0.8289 |  | schematic |
| freq_fast_hot | osc.freq_khz | 0.75 to 1.35 kHz |  |  | 1.226 | schematic |
| startup_freq_tt | startup.settled_freq_khz | 0.75 to 1.35 kHz | 0.999 |  |  | schematic |
| startup_freq_slow_cold | startup.settled_freq_khz | 0.75 to 1.35 kHz |  | 0.8289 |  | schematic |
| startup_freq_fast_hot | startup.settled_freq_khz | 0.75 to 1.35 kHz |  |  | 1.226 | schematic |
| startup_slow_ramp_freq | startup.settled_freq_khz | 0.75 to 1.35 kHz | 0.999 (ramp=10m stop=22m) |  |  | schematic |
| startup_from_low_supply_freq | startup.settled_freq_khz | 0.75 to 1.35 kHz | 0.999 (vstart=0.8) |  |  | schematic |
| restart_after_dip_freq | dip.settled_freq_khz | 0.75 to 1.35 kHz | 0.999 |  |  | schematic |
| restart_after_tap_discharge_freq | discharge.settled_freq_khz | 0.75 to 1.35 kHz | 0.9989 |  |  | schematic |
| vr_hold | hold_vr.vr_droop_pct | at most 0.1 % | 0.04803 | 0.04282 | 0.04596 | schematic |
| vr_hold_low_supply_hot | hold_vr.vr_droop_pct | at most 0.1 % |  |  | 0.04631 (temp=70 vdd=1.6) | schematic |
| beta_hold | hold_ra.beta_droop_pct | at most 0.1 % | 0.01263 | 0.008303 | 0.06173 | configured |
| beta_hold_low_supply_hot | hold_ra.beta_droop_pct | at most 0.1 % |  |  | 0.05979 (temp=70 vdd=1.6) | configured |
| null_hold | hold_ra.null_droop_pct | at most 0.1 % | 0.0005227 | 0.0002513 | 0.0005701 | configured |
| null_hold_low_supply_hot | hold_ra.null_droop_pct | at most 0.1 % |  |  | 0.0004486 (temp=70 vdd=1.6) | configured |
| refamp_offset | refamp.offset_uv | at most 64 uV | 7.038 | 1.163 | 19.55 | configured |
| null_settling | refamp.null_settle_periods | at most 5 | 3 | 4 | 3 | configured |
| comparator_overdrive | comparator.overdrive_mv | at most 10 mV | 4.336 | 4.63 | 2.213 | schematic |
| reset_ends_p1 | latch.reset_to_phi_us | at most 20 us | 0.018 | 0.019 | 0.019 | schematic |
| set_ends_p2 | latch.set_to_phi_us | at most 20 us | 0.022 | 0.024 | 0.022 | schematic |
| gap_p1_p2 | clockgen.gap_12_us | 1 to 5 us | 2.368 | 3.308 | 1.435 | schematic |
| gap_p2_p1 | clockgen.gap_21_us | 1 to 5 us | 2.573 | 3.472 | 1.574 | schematic |
| mirror_ratio | mirror.ratio_spread_pct | at most 0.5 % | 0.14 | 0.1518 | 0.1757 | schematic |
| startup_release | mirror.kick_at_high_current_pct | at most 10 % | 3e-08 | 2.55e-08 | 1.264e-06 | schematic |
| startup_charge | mirror.dead_charge_na | at least 20 nA | 96.38 | 57.42 | 138.1 | schematic |
| level_down_delay | level_down.delay_ns | at most 100 ns | 4.13 | 6.89 | 3.05 | schematic |
| level_down_high | level_down.high_drop_pct | at most 10 % | 0 | 0 | 0.0001515 | schematic |
| level_down_low | level_down.low_rise_pct | at most 10 % | 1.497e-05 | 4.241e-06 | 7.178e-05 | schematic |
| level_down_vddd_first | level_down.vddd_first_low_pct | at most 10 % | 1.497e-05 | 4.241e-06 | 7.178e-05 | schematic |
| level_down_vdd_first | level_down.vdd_first_high_drop_pct | at most 10 % | 0 | 0 | 0.0001515 | schematic |

Every start-up case settles to the frequency of `osc` at the same corner, and each goal on that distance (0.2 %) was met (0.0035 % at most). The loop bench opens the reference at the pass device's gate with the real mirror (`doc/notes/resistance_amplifier-load-bias.md`); its row is the worst of p1, p2 and the nulling amplifier's auto-zero loop, all of which are p2 here. The model's jitter estimate is 2,267, 2,391 and 2,262 ppm of the period rms (2.27, 2.88 and 1.84 us) at tt, slow_cold and fast_hot (`doc/design_review.rst`, DR-12). The VDDD domain draws 6.4 nW at tt, most of it the wrapper's leakage, 0.59 nW at slow_cold and 234 nW at fast_hot, which the datasheet states. The planted faults `thin_oxide_select_switch`, `keep_alive_swapped`, `ready_one_short` and the layout fault `floating_top_unit` are caught, and `short_select_switch` is listed in `signoff/pending` as not caught.

Outside CI: the crossing corners are in `doc/notes/crossings.md`, the terms of the temperature behaviour in `doc/notes/timer-temperature.md`, and the model in `doc/notes/timer-model.md`. The datasheet is `doc/datasheet.md`.

### Run time

The whole of `.ci/run` of commit d1ed88f took 15,311 s (255 min) of CPU, user and system, and 38 min of wall time on 8 cores with nothing else running, so it needs about 128 min on a 2-core machine, over CI's 120 minutes there and over the 200 CPU-minutes planned (`signoff/pending`). The CI run of commit 14c3fdd, before the resistance amplifier's load-bias branch, took 10,818 s. Each whole-timer run now starts with one more fast cycle of the start-up injector, about 4,000 time points, because the second-stage load follows the falling mirror gate later (`doc/notes/resistance_amplifier-load-bias.md`). Wall time of each run in the CI run of commit d1ed88f, eight CPU-bound runs at once, one thread a run:

| Bench | Each run | Runs | Sum |
|---|---|---|---|
| osc | 333 to 511 s (tt 356 s) | 3 | 1,200 s |
| tempco (3 temperatures a run) | 717 to 1,251 s | 3 | 2,842 s |
| line (3 supplies a run) | 778 to 1,069 s | 3 | 2,750 s |
| startup | 300 to 522 s | 5 (three corners, 10 ms ramp, start from 0.8 V) | 2,004 s |
| dip, discharge | 552 s, 586 s | 1 each | 1,138 s |
| mismatch | 93 to 112 s | 30 | 3,031 s |
| model | 372 to 522 s | 3 | 1,331 s |
| flow, logic | 49 s, 1 s | 1 each | 50 s |
| block benches, loop | 1 to 59 s | 32 | 493 s |

How the whole-timer runs were made cheaper before is in `doc/notes/timer-run-cost.md` and `doc/notes/latch-and-clock-generator.md`.

## Use

The project needs ngspice, KLayout, Python 3, make, Icarus Verilog, Yosys, OpenROAD-flow-scripts under `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT` and the `signoff` tool. Only SIGNOFF PASS is signed off; `signoff run signoff/tick.toml` ends SIGNOFF OPEN while items stand in `signoff/pending`.

    make gds             # draws the resistance amplifier (build/gds), needed by every run
    make wrapper-spice   # routes tick_ctrl and writes its SPICE netlist (build/wrapper), needed by osc
    make run             # the whole timer at typical: frequency and power (about 5 minutes)
    make test            # the tests of the project's own measurement code and of the model

`make BENCH CORNER=slow_cold` runs one bench at one corner through `signoff sim`, and `make ci` runs `.ci/run`, which runs the tests, draws the layout, routes the wrapper and then runs `signoff run` on each configuration in `signoff/` (`tick.toml` for the whole timer, `resistance_amplifier.toml` for the drawn block alone). `make model-sweeps` runs the model from 0 to 70 C and from 1.6 to 2.0 V at each corner, with whole-timer runs at a few of the points, and writes `build/model-sweeps/`. `make -j8 crossings` runs the crossing corners of `crossings/tick.toml`, which CI does not run; their results are in `doc/notes/crossings.md`. The design notes, including every design failure met so far, are in `doc/notes/`, and the review of the plan is in `doc/design_review.rst`.
