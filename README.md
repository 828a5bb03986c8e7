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
| resistance_amplifier | `cells/resistance_amplifier.spice` | two beta copies (1 + 55 units), two-stage Miller amplifier with a nulling input, nulling amplifier with auto-zero switches and 1 pF storage capacitors, NMOS pass device, 16 rppd segments |
| threshold | `cells/threshold.spice` | two V_R copies (1 + 2 units of 0.34 pF) with their top-plate latch |
| timing_caps | `cells/timing_caps.spice` | C1 and C2, steering and reset switches |
| comparator | `cells/comparator.spice` | two stages, PMOS input, clamped first stage, enable sequence; two instances |
| phase_latch | `cells/phase_latch.spice` | SR latch with power-on hold |
| clock_gen | `cells/clock_gen.spice` | non-overlapping p1 and p2 with complements, output buffer |
| wakeup_timer | `cells/wakeup_timer.spice` | the top level, wiring only |

Junction areas of every MOS device come from the kit's sg13_hv subcircuits, which compute them from W when none is given. Long nets carry estimated wire capacitors in each schematic. Nothing is drawn yet.

## Results

RESULTS_TABLE

## Use

The project needs ngspice, Python 3, make, the IHP SG13G2 kit under `$PDK_ROOT` and the `signoff` tool. Only SIGNOFF PASS is signed off; `signoff run signoff/tick.toml` ends SIGNOFF OPEN while items stand in `signoff/pending`.

    make run     # the whole timer at typical: frequency and power (about 12 minutes)
    make test    # the tests of the project's own measurement code

`make BENCH CORNER=slow_cold` runs one bench at one corner through `signoff sim`, and `make ci` runs `.ci/run`, which runs the tests and then `signoff run` on each configuration in `signoff/`. `tools/run_deck.py` runs a deck by hand in its own folder. The design notes, including every design failure met so far, are in `doc/notes/`, and the review of the plan is in `doc/design_review.rst`.
