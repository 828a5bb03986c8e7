# Leakage of the V_R select switches

The first cut of `threshold` drew the reset and select switches at 0.3/0.45 um. `hold_vr.sp` showed a droop of 0.116 % of the held V_R tap over a half period at fast_hot, against the 0.1 % budget, and 0.0007 % at tt.

The cause is the off select switch of the idle copy. In p1 copy A holds vr through its own select switch, while the select switch of copy B connects vr to tap_b, which is grounded by its reset switch. At 70 C and fast process a minimum-length hv NMOS with 0.6 V across it leaks a few tenths of a pA in subthreshold, which drains the 1 pF tap.

Both select switches and both reset switches were lengthened to 1 um. The droop fell to 0.014 % at fast_hot (hold_vr at fast_hot, schematic). The planted fault `tests/faults/short_select_switch.patch` puts the first cut back for copy B and must fail the `vr_hold` row.
