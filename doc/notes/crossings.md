# Crossing corners

The corner table holds supply, temperature and the passives' corners together with the process. The crossings below break those pairs. Their configuration is `crossings/tick.toml`, which adds four corners to `signoff/tick.toml` and sits outside `signoff/`, so CI does not run it. `make -j8 crossings` runs each block's shortest bench and the whole timer (`osc`) at every crossing and leaves the logs in `build/crossings/`.

| Corner | Process | VDD | Temperature | rppd, MIM |
|---|---|---|---|---|
| slow_cold_2v0 | ss | 2.0 V | 0 C | wcs |
| fast_hot_1v6 | ff | 1.6 V | 70 C | bcs |
| ss_bcs | ss | 1.6 V | 0 C | bcs |
| ff_wcs | ff | 2.0 V | 70 C | wcs |

## Results

Run once with `make -j6 -k crossings` on the cells of commit a1c728d, with the extracted resistance amplifier and the schematic of the other blocks. The resistance amplifier then gained the load-bias branch of `resistance_amplifier-load-bias.md`, and the rows of `loop`, `refamp` and `hold_ra` come from a rerun of those benches at every crossing on that layout (`make crossings-loop crossings-refamp crossings-hold_ra`). The other rows were not rerun. The refamp figures come from a second run of that bench at each crossing, because its printed summary is cut short. Hold rows give the figure at the corner's own supply and temperature, and in brackets at 70 C with 1.6 V.

| Figure (row, limit) | slow_cold_2v0 | fast_hot_1v6 | ss_bcs | ff_wcs |
|---|---|---|---|---|
| osc.freq_khz (freq_corners, 0.75 to 1.35) | 0.8319 | 1.2213 | 1.2172 | 0.8327 |
| osc.power_nw (not judged off tt) | 39.5 | 32.1 | 30.8 | 40.9 |
| mirror.ratio_spread_pct (mirror_ratio, 0.5) | 0.141 | 0.157 | 0.152 | 0.176 |
| mirror.kick_at_high_current_pct (startup_release, 10), see below | 2e-8 (was 100, missed) | 1e-6 | 3e-8 | 1e-6 |
| mirror.dead_charge_na (startup_charge, at least 20), see below | 124 | 72 | 57 | 138 |
| loop.phase_margin_deg (loop_phase_margin, at least 45) | 61.4 | 65.5 | 63.1 | 64.4 |
| refamp.iref_error_pct (forced_voltage, ±3) | -0.85 | -1.15 | -1.22 | -0.83 |
| refamp.offset_uv (refamp_offset, 64) | 4.0 | 13.2 | 3.1 | 13.2 |
| refamp.null_settle_periods (null_settling, 5) | 3 | 4 | 4 | 3 |
| refamp.beta_copy_diff_uv | -5.8 | 4.0 | -2.6 | 7.4 |
| refamp.tap_a_step_mv, tap_b_step_mv | -0.0010, -0.0017 | -0.0016, -0.0023 | -0.0005, -0.0006 | -0.0027, -0.0039 |
| hold_ra.beta_droop_pct (beta_hold, 0.1) | 0.009 (0.010) | 0.060 (0.060) | 0.047 (0.059) | 0.011 (0.012) |
| hold_ra.null_droop_pct (null_hold, 0.1) | 0.0002 (0.0004) | 0.0004 (0.0004) | 0.0002 (0.0005) | 0.0005 (0.0004) |
| hold_vr.vr_droop_pct (vr_hold, 0.1) | 0.040 (0.045) | 0.046 (0.046) | 0.051 (0.054) | 0.038 (0.039) |
| comparator.overdrive_mv (comparator_overdrive, 10) | 5.35 | 1.38 | **8.84** | 2.13 (signed -2.13) |
| latch.reset_to_phi_us, set_to_phi_us (20) | 0.018, 0.021 | 0.019, 0.023 | 0.019, 0.024 | 0.019, 0.022 |
| clockgen.gap_12_us, gap_21_us (1 to 5) | 2.49, 2.75 | 1.86, 1.96 | 3.23, 3.49 | 1.48, 1.58 |
| level_down.delay_ns (level_down_delay, 100), see below | 3.93 | 4.42 | 6.89 | 3.05 |
| level_down leakage high, low (pW, not judged) | 11.5, 0.005 | 62.7, 11.7 | 2.5, 0.004 | 263, 15.2 |

`signoff sim` judges every row of the configuration at the corner it runs, so the make target also reports tt-only rows such as freq_typ as missed at the crossings. Those are not counted here.

## Failures and thin margins

- The start-up release missed at slow_cold_2v0 in the first run. At 2 nA, the first point of the mirror bench's sweep, the detector read the loop as dead and the injector was fully on. The injector's own current had taken the detector pair out of weak inversion. The pair is now twice as wide (`current_mirror-startup.md`), and the mirror rows above come from a rerun of the mirror bench at every crossing after that change. `osc` was not rerun at the crossings.
- The comparator's overdrive at ss_bcs is 8.84 mV, 12 % inside its 10 mV limit. The fast ramp of bcs passives on slow transistors is its worst case.
- The frequency at the wcs crossings (0.832 and 0.833 kHz) sits 11 % above the 0.75 kHz floor of freq_corners, and at the bcs crossings (1.22 kHz) 10 % below its 1.35 kHz ceiling. That spread is the kit's rppd and MIM corners, and the typical frequency (0.998 kHz) sits near the middle of the window, so there is nothing to move without a trim.
- The level shifter was added later and run alone with `make crossings-level_down` on commit 2052a81. Its levels stay within 0.0002 % of the rails in both power-up orders at every crossing. Its delays were read with a 2 ns maximum step, before the bench was given a 200 ns maximum step, which left the tt figures unchanged.
- Every other figure keeps at least 40 % of its limit.
