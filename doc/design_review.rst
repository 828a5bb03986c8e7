Design review
=============

The plan of the timer was read by three reviewers before the first landing (findings DR-1 to DR-7), and a second reading of the plan found three more cases (R2-1 to R2-3). Each finding is listed with the case that fails, its severity, what the circuit does about it and the run that covers it. Figures of these runs are in the results table of the README. Every run named here is on the schematic with estimated wire loads; nothing is drawn yet.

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
     - ``osc``, ``tempco`` and ``line`` discard 5.6 ms, the slowest corner's settling to 0.01 % (``doc/notes/timer-run-cost.md``), print ``settle_ms`` and measure the next two periods (``osc``) or the next one. ``mismatch`` measures in the fourth bench period, after the nulling loop has settled. ``loop`` holds every floating node with 1 Tohm from a source at its settled voltage.
     - ``osc``, ``tempco``, ``line`` print ``settle_ms``. ``loop`` prints ``pass_current_na`` beside ``phase_margin_deg``. ``startup`` at every corner shows the window is longer than the start-up. Row ``null_settling`` (5 periods) holds the nulling loop's own settling.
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
     - ``loop`` at every corner prints ``ugf_khz``. The repeat on the extracted layout waits for the layout.
   * - DR-7
     - Whole-timer runs with settle windows make CI far longer than the plan said.
     - serious for CI time
     - Settle windows taken from measured settling, shorter runs, a faster nulling loop and a looser charge tolerance that leaves the edges unchanged (``doc/notes/timer-run-cost.md``); the project's start-up rows run at tt only; 30 mismatch samples of 4.8 ms each on the analog core without the latch.
     - CPU time of each bench from the CI run, in the README.
   * - R2-1
     - After a supply dip the start-up path is already off, so the timer stays dead.
     - fatal when reached
     - Already handled: the start-up path is never switched off by a comparator decision. It follows the resistor voltage.
     - ``dip`` bench and row ``restart_after_dip``: 8 ms running, 3 ms at 0.4 V, back to VDD in 100 us, steady within 20 ms.
   * - R2-2
     - A sigma bench of the reference branch alone misses the charging mirror and V_R.
     - serious
     - Already handled: ``mismatch`` simulates the mirror, the resistance amplifier with auto-zero running, both fractions, both timing capacitors and both comparators with mismatch, and takes each half period from the charging of the real capacitor to the real V_R.
     - Row ``sigma``, 30 seeds at tt.
   * - R2-3
     - One phase margin does not cover the loop in p2 with the nulling path, nor the nulling amplifier's own auto-zero loop.
     - serious
     - Fixed in the bench: the nulling amplifier is its own subcircuit with the store node and the gate it drives on separate ports, so the bench opens that loop too. ``loop.phase_margin_deg`` is the worst of p1, p2 and the auto-zero loop.
     - ``loop`` at every corner prints the three margins.
