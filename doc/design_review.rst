Design review
=============

The plan of the timer was read by three reviewers before the first landing (findings DR-1 to DR-7), and a second reading of the plan found three more cases (R2-1 to R2-3). Each finding is listed with the case that fails, its severity, what the circuit does about it and the run that covers it. Figures of these runs are in the results table of the README. The first cases were covered on the schematic with estimated wire loads. Since the resistance amplifier was drawn, every run named here simulates its extracted netlist and the schematic of the other blocks.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - The vc1 comparator drives ``set`` while phi is already 1, so the first crossing changes nothing and the timer stops after one half period.
     - fatal
     - ``wakeup_timer`` wires the vc1 comparator to ``reset`` and the vc2 comparator to ``set``, so each comparator ends its own phase.
     - ``latch`` bench: rows ``reset_ends_p1`` and ``set_ends_p2`` at every corner. ``osc`` at every corner measures five periods after the settle window (row ``freq_corners``).
   * - DR-2
     - From the operating point the taps and the hold capacitor sit near 0 V, so a short window measures start-up and ``.ac`` linearises a dead amplifier.
     - fatal for the loop row, serious for the others
     - ``osc``, ``tempco`` and ``line`` discard 5.6 ms, which covers every corner's settling to 0.03 % (``doc/notes/timer-run-cost.md``), print ``settle_ms`` and measure the next period. ``mismatch`` measures in the fourth bench period, after the nulling loop has settled. ``loop`` holds the taps and beta on a source at V_beta and gives the hold and store nodes their DC point from the nulling amplifier's outputs through 1e12 H.
     - ``osc``, ``tempco``, ``line`` print ``settle_ms``. ``loop`` prints ``pass_current_na`` beside ``phase_margin_deg`` and fails below 1 nA, the dead state. ``startup`` at every corner shows the window is longer than the start-up. Row ``null_settling`` (5 periods) holds the nulling loop's own settling.
   * - DR-3
     - With no current there is no edge, and without an edge no copy is refreshed, so the timer can stay dead.
     - fatal when reached
     - The mirror's start-up detector watches the resistor voltage at all times and pulls the mirror gate down whenever it is below about 14 mV. The phase latch holds p1 with copy A active until the bias has charged its power-on capacitor. The injector is limited to about 25 times the operating current, so the detector always releases (see ``doc/notes/current_mirror-startup.md``).
     - ``startup`` at every corner; project rows ``startup_slow_ramp`` (10 ms ramp) and ``startup_from_low_supply`` (from 0.8 V) at tt; ``restart_after_dip`` at tt; ``mirror`` row ``startup_release``. ``discharge`` shorts both copies of the beta tap and of the V_R tap to ground for 20 us while the timer runs, and row ``restart_after_tap_discharge`` (20 ms) at tt holds the restart.
   * - DR-4
     - A 2 nA comparator overshoots V_R by 18 to 38 mV on the ramp, which gives 1.7 to 3.5 %/V of line sensitivity.
     - serious
     - First stage clamped near the second stage's trip point, only the active comparator biased, and a built-in trip offset of about 12 mV ahead of the crossing that cancels the lag on a ramp of I/C.
     - ``comparator`` bench on a ramp of I/C at every corner, row ``comparator_overdrive`` (10 mV); ``line`` at every corner.
   * - DR-5
     - Held taps droop by leakage over the half period, 1.5 % for the beta tap with a 4 pA allowance.
     - serious
     - T-switches with the middle node on the resistor node for the beta copies, 0.3/1 um select and reset switches for the V_R copies (``doc/notes/threshold-select-leakage.md``), V_R copies of 1 pF and pseudo-differential 0.6 pF hold and store capacitors.
     - ``hold_vr`` and ``hold_ra`` at every corner and at fast_hot with 70 C and 1.6 V: rows ``vr_hold``, ``beta_hold``, ``null_hold`` and their ``_low_supply_hot`` rows. The planted fault ``short_select_switch`` must fail ``vr_hold``.
   * - DR-6
     - 8 Mohm of minimum-width rppd carries about 1.5 pF, which puts its pole near 33 kHz.
     - minor
     - The Miller capacitor holds the loop's unity-gain frequency near 2 kHz, and the resistor is 16 segments of 0.5 um width.
     - ``loop`` at every corner prints ``ugf_p1_khz`` and ``ugf_p2_khz`` on the extracted layout.
   * - DR-7
     - Whole-timer runs with settle windows make CI far longer than the plan said.
     - serious for CI time
     - Settle windows taken from measured settling, shorter runs, a faster nulling loop and a looser charge tolerance that leaves the edges unchanged (``doc/notes/timer-run-cost.md``); the project's start-up rows run at tt only; 30 mismatch samples of 4.35 ms each on the analog core without the latch.
     - CPU time of each bench from the CI run, in the README.
   * - R2-1
     - After a supply dip the start-up path is already off, so the timer stays dead.
     - fatal when reached
     - Already handled: the start-up path is never switched off by a comparator decision. It follows the resistor voltage.
     - ``dip`` bench and row ``restart_after_dip``: 3 ms running, 3 ms at 0.4 V, back to VDD in 100 us, steady within 20 ms.
   * - R2-2
     - A sigma bench of the reference branch alone misses the charging mirror and V_R.
     - serious
     - Already handled: ``mismatch`` simulates the mirror, the resistance amplifier with auto-zero running, both fractions, both timing capacitors and both comparators with mismatch, and takes each half period from the charging of the real capacitor to the real V_R.
     - Row ``sigma``, 30 seeds at tt.
   * - R2-3
     - One phase margin does not cover the loop in p2 with the nulling path, nor the nulling amplifier's own auto-zero loop.
     - serious
     - Fixed in the bench: it opens the nulling amplifier's store input apart from the store node as well as the pass device's gate. ``loop.phase_margin_deg`` is the worst of p1, p2 and the auto-zero loop.
     - ``loop`` at every corner prints the three margins.

Review of the first timer
-------------------------

The first whole timer was read as waveforms from runs of its first landing, and the plan of the second and third stages was read once more (cases DR-8 to DR-11). The cases below are those found there. S-9 was the first landing's own list of open items.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S-1
     - A whole-timer run spends over 90 % of its time points within 40 us of the phase edges, and CI took about 500 CPU-minutes, far beyond a two-core machine.
     - serious for CI time
     - The latch is two plain NOR gates and the clock generator makes one starved ramp and one snap per phase, in place of about 24 starved transitions an edge (``doc/notes/latch-and-clock-generator.md``). One options line for every deck, settle windows from measured settling (``doc/notes/timer-run-cost.md``).
     - CPU time of ``osc`` at tt and of the whole CI run, in the README.
   * - S-2
     - Mismatch seeds stopped with "timestep too small" at falling edges of the bench's p1.
     - serious
     - Bench phase edges of 1 us and a 2 us maximum step in ``mismatch.sp``, and each comparator trip taken after its own phase has risen (``doc/notes/timer-timestep.md``).
     - Row ``sigma``: all 30 seeds must give a figure, and a seed that stops fails the row.
   * - S-3
     - About 13 us of loop delay per half period, made by starved gates whose delay grows as 1/VDD, set the line sensitivity (1.84 %/V at slow_cold against 2 %/V).
     - serious
     - The latch and clock generator now pass an edge in about 20 ns instead of 7.5 us. The comparator's delay remains and is kept, because it cancels the drift of rppd (S-4).
     - ``latch`` rows ``reset_ends_p1``, ``set_ends_p2`` and ``line`` at every corner.
   * - S-4
     - The temperature coefficient is a cancellation between rppd and the comparator's delay, which falls with temperature.
     - minor (the row has a margin of 100 times)
     - Kept on purpose and quantified term by term in ``doc/notes/timer-temperature.md``.
     - ``tempco`` at every corner; ``refamp`` and ``comparator`` at 0, 27 and 70 C (outside CI, recorded in the note).
   * - S-5
     - The beta node floats in the non-overlap gap. It dropped by about 2 to 3.5 mV at each release, and the two copies held values 44 to 57 uV apart, so the half periods differed.
     - minor
     - Dummy switches on p1b and p2b beside each switch that leaves charge on beta, fb, null_in and sense (``doc/notes/resistance_amplifier-beta-handover.md``).
     - ``refamp`` on the extracted layout prints the beta step at each edge and ``beta_copy_diff_uv`` at every corner.
   * - S-6
     - Every whole-timer bench discarded 10 ms before measuring.
     - serious for CI time
     - Settle windows from the measured settling to 0.01 % at the slowest corner (5.6 ms), and as few periods as each figure needs.
     - ``osc``, ``tempco`` and ``line`` print ``settle_ms``.
   * - S-7
     - A runner of the project's own wrote the model header.
     - minor
     - Removed. Runs off the corner table go through ``signoff sim`` with ``--at`` and ``--seed``.
     - None needed.
   * - S-8
     - ``comparator.overdrive_mv`` can turn negative by design, and a max row met only by a negative figure fails.
     - minor
     - The bench prints the magnitude as ``overdrive_mv`` and the signed value as ``overdrive_signed_mv``.
     - Row ``comparator_overdrive`` at every corner.
   * - S-9
     - The V_R tap was held in its bench by two gate stand-ins, and the latch was driven with 5 us edges.
     - serious
     - ``hold_vr`` loads vr with both real comparators on ramped inputs. That showed the input device's channel charge drawing 0.08 % from 1 pF copies, so the copies are now 2 pF (``doc/notes/threshold-comparator-charge.md``). ``latch`` and ``clockgen`` drive their inputs through a copy of the comparator's output stage.
     - Rows ``vr_hold`` and ``vr_hold_low_supply_hot``, ``reset_ends_p1``, ``set_ends_p2``; fault ``thin_oxide_select_switch``.
   * - S-10, DR-10
     - A start from 0.8 V settled 1.3 % fast. After every method of the operating point failed, ngspice kept gmin (1 pS) from every node to ground for the whole run, so the bias line and the held taps leaked.
     - serious (a bench error, which also touched ``hold_vr``)
     - ``startup`` and ``hold_vr`` take the transient operating point directly (``doc/notes/timer-low-supply-start.md``). A brown-out to 0.8 V for 2 ms settles at the frequency of ``osc``.
     - Rows ``startup_from_low_supply`` and ``startup_from_low_supply_freq``, and goals on the settled frequency of every start-up case against ``osc`` at the same corner, within 0.2 %.
   * - DR-8
     - In p2 copy B's tap floats on beta while copy A's top plate falls from VDD; each femtofarad between them moves beta by 2.7 % of the current.
     - serious, fatal for ``forced_voltage`` if drawn interleaved
     - Each copy is its own common-centroid array in a ring of grounded dummies, the copies stand about 140 um apart with the amplifiers and two grounded walls between them, and the phases reach the switches from below (``doc/notes/resistance_amplifier-layout.md``).
     - Extracted ``refamp`` prints ``tap_a_step_mv`` and ``tap_b_step_mv`` at every corner; row ``forced_voltage`` in ``signoff/resistance_amplifier.toml``.
   * - DR-9
     - The CPU budget: 150 CPU-minutes for this stage, 200 for the next, or CI overruns its 120 minutes on two cores.
     - serious
     - As S-1 and S-6, with one period measured in ``osc``, a shorter ``dip`` and ``mismatch`` phases of 540 us. The CI run of commit d1ed88f, with the model, the wrapper and the flow, took 255 CPU-minutes, over the 200 of this stage, because every whole-timer start runs one more injector cycle since the load-bias branch of S-12 (``signoff/pending``).
     - CPU time of each bench from the CI run of commit d1ed88f, in the README.
   * - S-11
     - A supply step of 0.2 V in 50 us while the timer runs (2.0 to 1.8 V at 5.4 ms, then 1.8 to 1.6 V at 8.0 ms). At tt and slow_cold the next two periods were up to 10 % short. At fast_hot the resistor voltage ``sense`` fell from 32 mV to 4 mV within 300 us of the second step, so the amplifier had lost regulation of the reference current, and the start-up detector then fired and gave one period of 72 us and one of 653 us before the timer settled. V_R followed VDD/3 within 2 % through both steps, so the threshold is not the cause.
     - minor (the specification sets no supply-step row, and the timer recovers within two periods)
     - None yet. The recovery of the main amplifier after a fast supply step is the place to look. Its internal nodes were not probed. A supply that moves by 10 % within a period is outside the operating conditions of the datasheet, which say so.
     - Scratch copy of ``osc.sp`` with the two steps, ``signoff sim`` at fast_hot on commit 665b737, and earlier scratch runs at tt and slow_cold, outside CI. No row covers it.
   * - DR-11
     - The wrapper and the level shifter on VDDD were in no ngspice run, so the power of ``osc`` counted VDD only, and neither power-up order of VDD and VDDD was simulated.
     - serious
     - ``osc`` drives ``level_down`` from ``clk_out`` into the wrapper's clock buffer and adds a second pass of the routed wrapper in the kit's standard-cell SPICE (``doc/notes/osc-vddd-domain.md``). The wrapper has seven flip-flops and no port buffers (``doc/notes/tick_ctrl-leakage.md``).
     - ``osc`` prints ``vdd_power_nw``, ``vddd_power_nw`` and their sum ``power_nw`` for rows ``power`` and ``power_stretch``; ``level_down`` rows ``level_down_vddd_first`` and ``level_down_vdd_first``; ``logic`` runs three power-up orders for rows ``logic_bench`` and ``logic_reset``.
   * - DR-12
     - Each reset freezes kT/C noise on the held capacitors (44 uV rms on a 2.1 pF beta tap, 0.14 % of the current for a whole half period), which ``.noise`` of a held circuit cannot see, so a jitter estimate from ``.noise`` alone reads low.
     - minor (no row gates jitter)
     - The model adds the sampled kT/C of the beta taps, the nulling hold and store pairs, the V_R taps and the timing node's reset, each at its extracted capacitance, to the continuous noise of the charging current and the comparator (``doc/notes/timer-model.md``). In the CI run of commit c7c2c33 the sampled beta and nulling terms are 964 and 950 ppm of the period at tt, against 1,753 ppm of continuous current noise, and the estimate is 2,262 ppm (2.25 us) rms a period at tt, 2,386 ppm at slow_cold and 2,256 ppm at fast_hot.
     - ``model`` bench at every corner prints each jitter term and ``jitter_period_ppm``, documented as an estimate.
   * - S-12
     - Opened at the pass gate with the real mirror, p2 had 38 deg, since the second-stage load sat on the mirror's diode node.
     - serious
     - Load gate on a filtered bias copy (``doc/notes/resistance_amplifier-load-bias.md``).
     - ``loop`` at every corner.
