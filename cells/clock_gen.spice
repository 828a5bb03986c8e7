.subckt clock_gen vdd vss bias phi phib p1 p1b p2 p2b clk_out

* FOOTER BIAS
xnb_src nbias bias vdd vdd sg13_hv_pmos w=4u l=10u      ; I/12.5
xnb_dio nbias nbias vss vss sg13_hv_nmos w=1u l=2u         ; footer bias of the gap timers

* PHASE INPUT
* s2 is high while phi is high or phib is low, so the p1 side wins at power-up without bias.
xs1_hdr s1h bias vdd vdd sg13_hv_pmos w=4u l=2u        ; about 2 nA
xs1_p s1 phi s1h vdd sg13_hv_pmos w=0.3u l=0.4u
xs1_n s1 phi vss vss sg13_hv_nmos w=0.3u l=0.45u

xs2_ps s2 s1 vdd vdd sg13_hv_pmos w=0.3u l=0.4u         ; unstarved, pulls s2 up with no bias
xs2_hdr s2h bias vdd vdd sg13_hv_pmos w=4u l=2u
xs2_pb s2 phib s2h vdd sg13_hv_pmos w=0.3u l=0.4u
xs2_nb s2 phib s2m vss sg13_hv_nmos w=0.3u l=0.45u
xs2_ns s2m s1 vss vss sg13_hv_nmos w=0.3u l=0.45u

xs3_hdr s3h bias vdd vdd sg13_hv_pmos w=4u l=0.5u      ; about 20 nA
xs3_p s3 s2 s3h vdd sg13_hv_pmos w=0.3u l=0.4u
xs3_n s3 s2 vss vss sg13_hv_nmos w=0.3u l=0.45u

xa_p a s3 vdd vdd sg13_hv_pmos w=0.3u l=2u              ; long, s3 is already a sharp edge
xa_n a s3 vss vss sg13_hv_nmos w=0.3u l=2u
xab_p ab a vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xab_n ab a vss vss sg13_hv_nmos w=0.3u l=0.45u

* P1 SIDE
xg1_pa g1 a vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xg1_hdr g1h bias vdd vdd sg13_hv_pmos w=4u l=0.5u
xg1_pe g1 e2 g1h vdd sg13_hv_pmos w=0.3u l=0.4u
xg1_ne g1 e2 g1m vss sg13_hv_nmos w=0.3u l=0.45u        ; e2 on top, so a cannot share charge onto g1
xg1_na g1m a vss vss sg13_hv_nmos w=0.3u l=0.45u

xq1_p q1 g1 vdd vdd sg13_hv_pmos w=0.3u l=1u            ; restores the starved edge of g1
xq1_n q1 g1 vss vss sg13_hv_nmos w=0.3u l=1u
xq1n_p q1n q1 vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xq1n_n q1n q1 vss vss sg13_hv_nmos w=0.3u l=0.45u

* gap timer: d1 is held at vdd while p1 is high and discharged on nbias after
xd1_p d1 q1n vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xd1_f d1 nbias d1m vss sg13_hv_nmos w=6u l=2u         ; about 2 nA
xd1_n d1m q1n vss vss sg13_hv_nmos w=0.3u l=0.45u
xd1_fb d1 e1 d1m vss sg13_hv_nmos w=0.3u l=0.45u        ; e1 pulls the ramp down, so the trip snaps
xe1_p e1 d1 vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xe1_n e1 d1 e1m vss sg13_hv_nmos w=0.3u l=0.45u
xe1_f e1m nbias vss vss sg13_hv_nmos w=3u l=2u          ; about 1 nA

* P2 SIDE
xg2_pa g2 ab vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xg2_hdr g2h bias vdd vdd sg13_hv_pmos w=4u l=0.5u
xg2_pe g2 e1 g2h vdd sg13_hv_pmos w=0.3u l=0.4u
xg2_ne g2 e1 g2m vss sg13_hv_nmos w=0.3u l=0.45u
xg2_na g2m ab vss vss sg13_hv_nmos w=0.3u l=0.45u

xq2_p q2 g2 vdd vdd sg13_hv_pmos w=0.3u l=1u
xq2_n q2 g2 vss vss sg13_hv_nmos w=0.3u l=1u
xq2n_p q2n q2 vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xq2n_n q2n q2 vss vss sg13_hv_nmos w=0.3u l=0.45u

xd2_p d2 q2n vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xd2_f d2 nbias d2m vss sg13_hv_nmos w=6u l=2u
xd2_n d2m q2n vss vss sg13_hv_nmos w=0.3u l=0.45u
xd2_fb d2 e2 d2m vss sg13_hv_nmos w=0.3u l=0.45u
xe2_p e2 d2 vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xe2_n e2 d2 e2m vss sg13_hv_nmos w=0.3u l=0.45u
xe2_f e2m nbias vss vss sg13_hv_nmos w=3u l=2u

* LINE DRIVERS
xp1_p p1 q1n vdd vdd sg13_hv_pmos w=0.3u l=2u           ; line driver, edges under 0.3 us at tt
xp1_n p1 q1n vss vss sg13_hv_nmos w=0.3u l=4u           ; line driver
xp1b_p p1b q1 vdd vdd sg13_hv_pmos w=0.3u l=2u
xp1b_n p1b q1 vss vss sg13_hv_nmos w=0.3u l=4u
xp2_p p2 q2n vdd vdd sg13_hv_pmos w=0.3u l=2u
xp2_n p2 q2n vss vss sg13_hv_nmos w=0.3u l=4u
xp2b_p p2b q2 vdd vdd sg13_hv_pmos w=0.3u l=2u
xp2b_n p2b q2 vss vss sg13_hv_nmos w=0.3u l=4u
xclk_p clk_out q1n vdd vdd sg13_hv_pmos w=0.3u l=2u     ; 30 fF route and the MCU's input
xclk_n clk_out q1n vss vss sg13_hv_nmos w=0.3u l=4u

cw_p1 p1 vss 30f                                        ; phase line wire
cw_p1b p1b vss 30f
cw_p2 p2 vss 30f
cw_p2b p2b vss 30f
cw_clk_out clk_out vss 20f                              ; wire to the digital wrapper

.ends clock_gen
