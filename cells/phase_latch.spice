.subckt phase_latch vdd vss bias set reset phi phib

* POWER-ON HOLD
* x ramps on I/20 after the bias line carries current. The leaker keeps x at vss while there is
* no bias current, and the feedback pull-up is starved so that the released state needs bias too.
xpor_chg x bias vdd vdd sg13_hv_pmos w=2.5u l=10u      ; I/20 charges the hold capacitor
xpor_cap x vss cap_cmim w=8u l=8u                       ; 96 fF, about 0.5 ms at tt
xpor_leak x vss vss vss sg13_hv_nmos w=1u l=0.45u       ; off-state leak, well below I/200 at 70 C
xpor_fbh xf bias vdd vdd sg13_hv_pmos w=4u l=0.5u
xpor_fb x hold xf vdd sg13_hv_pmos w=0.3u l=0.4u        ; snaps x to vdd once hold falls

* plain gates, long channels to limit the one-time crowbar on the slow ramp of x
xhold_p hold x vdd vdd sg13_hv_pmos w=0.3u l=10u
xhold_n hold x vss vss sg13_hv_nmos w=0.3u l=10u
xholdb_p holdb hold vdd vdd sg13_hv_pmos w=0.3u l=2u
xholdb_n holdb hold vss vss sg13_hv_nmos w=0.3u l=2u

* PHI = NOR(RESET, PHIB)
* Plain gates. A comparator's output jumps most of the way within 0.3 us, so the crowbar
* on its rising edge lasts only nanoseconds.
xphi_pr phim reset vdd vdd sg13_hv_pmos w=0.3u l=1u     ; long, so reset wins early on its rising edge
xphi_pq phi phib phim vdd sg13_hv_pmos w=0.3u l=0.4u
xphi_nq phi phib vss vss sg13_hv_nmos w=0.3u l=0.45u
xphi_nr phi reset phir vss sg13_hv_nmos w=0.3u l=0.45u
xphi_nrun phir holdb vss vss sg13_hv_nmos w=0.3u l=0.45u
xphi_hold phi holdb vdd vdd sg13_hv_pmos w=0.3u l=0.4u

* PHIB = NOR(SET, PHI)
xphib_ps phibm set vdd vdd sg13_hv_pmos w=0.3u l=1u
xphib_pq phib phi phibm vdd sg13_hv_pmos w=0.3u l=0.4u
xphib_nq phib phi vss vss sg13_hv_nmos w=0.3u l=0.45u
xphib_ns phib set phibs vss sg13_hv_nmos w=0.3u l=0.45u
xphib_nrun phibs holdb vss vss sg13_hv_nmos w=0.3u l=0.45u
xphib_hold phib hold vss vss sg13_hv_nmos w=0.3u l=0.45u

cw_phi phi vss 10f                                      ; wire to clock_gen and comparator
cw_phib phib vss 10f                                    ; wire to clock_gen and comparator

.ends phase_latch
