* A reference in miniature: the pass device on the top level, the store input inside a child
.subckt resistance_amplifier vdd vss iref bias_main bias_null sense fb p1 p1b p2 p2b
xstage2_load pass_gate bias_main vdd vdd sg13_hv_pmos w=21.875u l=10u
xpass iref pass_gate sense vss sg13_hv_nmos w=2u l=2u
xdummy sense pass_gate sense vss sg13_hv_nmos w=0.3u l=0.45u
xnull vdd vss bias_null fb null_out store store resistance_amplifier_null
cw_gate pass_gate vss 2f
rfloat0 net_a 0 1e15
.ends resistance_amplifier

.subckt resistance_amplifier_null vdd vss bias_null fb null_out store store_gate
xnaux_store null_out store_gate naux_tail vdd sg13_hv_pmos w=5u l=10u
xstore_switch store fb null_out vss sg13_hv_nmos w=0.3u l=0.45u
cw_tail naux_tail vss 1f
.ends resistance_amplifier_null

.subckt current_mirror vdd vss iref ichg sense
xdiode vdd iref iref vdd sg13_hv_pmos w=50u l=10u
.ends current_mirror
