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

* Q = NOR(RESET, QB)
xq_hdr qh bias vdd vdd sg13_hv_pmos w=4u l=2u          ; about 2 nA
xq_pr qm reset qh vdd sg13_hv_pmos w=0.3u l=0.4u
xq_pqb q qb qm vdd sg13_hv_pmos w=0.3u l=0.4u
xq_nqb q qb vss vss sg13_hv_nmos w=0.6u l=0.45u         ; holds q low before phi moves
xq_nr q reset qr vss sg13_hv_nmos w=0.3u l=0.45u
xq_nrun qr holdb vss vss sg13_hv_nmos w=0.3u l=0.45u
xq_hold q holdb vdd vdd sg13_hv_pmos w=0.3u l=0.4u

* QB = NOR(SET, Q)
xqb_hdr qbh bias vdd vdd sg13_hv_pmos w=4u l=2u
xqb_ps qbm set qbh vdd sg13_hv_pmos w=0.3u l=0.4u
xqb_pq qb q qbm vdd sg13_hv_pmos w=0.3u l=0.4u
xqb_nq qb q vss vss sg13_hv_nmos w=0.6u l=0.45u
xqb_ns qb set qbs vss sg13_hv_nmos w=0.3u l=0.45u
xqb_nrun qbs holdb vss vss sg13_hv_nmos w=0.3u l=0.45u
xqb_hold qb hold vss vss sg13_hv_nmos w=0.3u l=0.45u

* PHASE OUTPUTS
* The output pull-downs are long so that phi and phib move only after q and qb have latched.
xphi_hdr phih bias vdd vdd sg13_hv_pmos w=4u l=2u
xphi_p phi qb phih vdd sg13_hv_pmos w=0.3u l=0.4u
xphi_n phi qb vss vss sg13_hv_nmos w=0.3u l=2u
xphi_hold phi holdb vdd vdd sg13_hv_pmos w=0.3u l=0.4u

xphib_hdr phibh bias vdd vdd sg13_hv_pmos w=4u l=2u
xphib_p phib phi phibh vdd sg13_hv_pmos w=0.3u l=0.4u
xphib_n phib phi vss vss sg13_hv_nmos w=0.3u l=2u

cw_phi phi vss 10f                                      ; wire to clock_gen and comparator
cw_phib phib vss 10f                                    ; wire to clock_gen and comparator

.ends phase_latch
