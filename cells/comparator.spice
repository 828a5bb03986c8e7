.subckt comparator vdd vss inp inn bias enable out

* ENABLE SEQUENCE
* enb falls as soon as enable rises and turns the first stage on. The second stage is
* released about 12 us later through ready and readyb, once the clamp holds n1 high.
* Releasing both together lets n2 rise before n1 does, and the output would pulse.
xen_limit en_s bias vdd vdd sg13_hv_pmos w=10u l=1u             ; tens of nA, enb rises within 1 us
xen_p enb enable en_s vdd sg13_hv_pmos w=0.5u l=1u
xen_n enb enable vss vss sg13_hv_nmos w=0.5u l=1u
xready_limit ready_s bias vdd vdd sg13_hv_pmos w=6.25u l=10u     ; 0.5 nA into the delay capacitor
xready_p ready enb ready_s vdd sg13_hv_pmos w=0.5u l=1u
xready_n ready enb vss vss sg13_hv_nmos w=0.5u l=1u
xready_cap ready vss cap_cmim w=2.6u l=2.6u                      ; 10 fF, release delay
xreadyb_limit readyb_s bias vdd vdd sg13_hv_pmos w=12.5u l=10u   ; 1 nA
xreadyb_p readyb ready readyb_s vdd sg13_hv_pmos w=0.5u l=1u
xreadyb_n readyb ready vss vss sg13_hv_nmos w=0.5u l=1u

* FIRST STAGE
xtail_switch tail_s enb vdd vdd sg13_hv_pmos w=1u l=1u
xtail tail bias tail_s vdd sg13_hv_pmos w=25u l=10u              ; 2 nA

* Pair and mirror devices are two 3u/10u in series: 60 um2 each for offset, with the
* drain capacitance of a 3 um device on n1.
xin_p1 in_p inp tail vdd sg13_hv_pmos w=3u l=10u
xin_p2 n1 inp in_p vdd sg13_hv_pmos w=3u l=10u
xin_n1 in_n inn tail vdd sg13_hv_pmos w=3u l=10u
xin_n2 vd inn in_n vdd sg13_hv_pmos w=3u l=10u
xmirror_d1 mirror_d vd vss vss sg13_hv_nmos w=3u l=10u
xmirror_d2 vd vd mirror_d vss sg13_hv_nmos w=3u l=10u
xmirror_o1 mirror_o vd vss vss sg13_hv_nmos w=3u l=10u
xmirror_o2 n1 vd mirror_o vss sg13_hv_nmos w=3u l=10u

* The mirror diode sits on the side that is off during the ramp, so a keep-alive current
* holds it near its operating point and lets it follow the last millivolts. The two
* keep-alive sources are unequal on purpose. Their 0.34 nA difference moves the static
* trip about 12 mV ahead of the crossing, which cancels the lag of the mirror, of n1 and
* of the output on a ramp of I/C. Both track I, so the cancellation holds over VDD.
xkeep_d vd bias tail_s vdd sg13_hv_pmos w=5.25u l=10u            ; 0.42 nA
xkeep_o n1 bias tail_s vdd sg13_hv_pmos w=1u l=10u               ; 0.08 nA
xclamp n1 n1 vss vss sg13_hv_nmos w=2u l=2u                      ; holds n1 near the gain device's trip

* SECOND STAGE
xload_switch load_s readyb vdd vdd sg13_hv_pmos w=1u l=1u
xload n2 bias load_s vdd sg13_hv_pmos w=18.75u l=10u             ; 1.5 nA
xgain n2 n1 vss vss sg13_hv_nmos w=10u l=2u                      ; five clamp widths, trips with 0.3 nA left in the clamp
xregen n1 n2 vss vss sg13_hv_nmos w=1u l=1u                      ; pulls n1 down once n2 rises
xhold n2 readyb vss vss sg13_hv_nmos w=0.5u l=1u

* OUTPUT
xinv_limit inv_s bias vdd vdd sg13_hv_pmos w=25u l=10u           ; 2 nA, n2 is a slow edge
xinv_p n3 n2 inv_s vdd sg13_hv_pmos w=0.5u l=1u
xinv_n n3 n2 vss vss sg13_hv_nmos w=0.5u l=1u
xfeedback_limit feedback_s bias vdd vdd sg13_hv_pmos w=25u l=10u ; 2 nA
xfeedback n2 n3 feedback_s vdd sg13_hv_pmos w=0.5u l=1u          ; snaps n2 up once n3 falls
xout_limit out_s bias vdd vdd sg13_hv_pmos w=10u l=1u            ; tens of nA into the latch input
xout_p1 out_m enb out_s vdd sg13_hv_pmos w=1u l=1u
xout_p2 out n3 out_m vdd sg13_hv_pmos w=1u l=1u
xout_n1 out n3 vss vss sg13_hv_nmos w=0.5u l=1u
xout_n2 out enb vss vss sg13_hv_nmos w=0.5u l=1u
.ends comparator
