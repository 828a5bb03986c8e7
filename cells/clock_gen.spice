.subckt clock_gen vdd vss bias phi phib p1 p1b p2 p2b clk_out

* FOOTER BIAS
* The ramp nodes swing the whole supply across the tails' gate overlap. The capacitor keeps
* those kicks off nbias, which would otherwise shorten the gap that follows each edge.
xnb_src nbias bias vdd vdd sg13_hv_pmos w=4u l=10u      ; I/12.5
xnb_dio nbias nbias vss vss sg13_hv_nmos w=0.5u l=4u
xnb_cap nbias vss cap_cmim w=10u l=10u                  ; 150 fF

* P1 SIDE
* g1 = NAND(phi, p2b) with a starved pull-down, so p1 falls with phi at once and rises a gap
* after p2b. h1 trips a few hundred millivolts below vdd and snaps g1 down through the
* keeper, so the line drivers see one fast edge. phib pulls h1 down at the end of p1, so
* p1b rises together with the fall of p1. With no bias current the keeper holds g1 low,
* so p1 is high during the power-on hold.
xg1_pphi g1 phi vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xg1_pline g1 p2b vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xg1_tail g1 nbias g1a vss sg13_hv_nmos w=1.8u l=2u      ; about 2 nA, above the switches so g1 shares no charge
xg1_keep g1 h1 g1a vss sg13_hv_nmos w=0.3u l=0.45u
xg1_nline g1a p2b g1b vss sg13_hv_nmos w=0.3u l=0.45u
xg1_nphi g1b phi vss vss sg13_hv_nmos w=0.3u l=0.45u
xh1_p h1 g1 vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xh1_tail h1 nbias h1m vss sg13_hv_nmos w=0.5u l=2u      ; about 0.6 nA
xh1_n h1m g1 vss vss sg13_hv_nmos w=0.3u l=0.45u
xh1_off h1 phib vss vss sg13_hv_nmos w=0.3u l=0.45u

* P2 SIDE
xg2_pphi g2 phib vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xg2_pline g2 p1b vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xg2_tail g2 nbias g2a vss sg13_hv_nmos w=0.9u l=2u      ; g2 carries one driver less than g1
xg2_keep g2 h2 g2a vss sg13_hv_nmos w=0.3u l=0.45u
xg2_nline g2a p1b g2b vss sg13_hv_nmos w=0.3u l=0.45u
xg2_nphi g2b phib vss vss sg13_hv_nmos w=0.3u l=0.45u
xh2_p h2 g2 vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xh2_tail h2 nbias h2m vss sg13_hv_nmos w=0.5u l=2u
xh2_n h2m g2 vss vss sg13_hv_nmos w=0.3u l=0.45u
xh2_off h2 phi vss vss sg13_hv_nmos w=0.3u l=0.45u

* LINE DRIVERS
xp1_p p1 g1 vdd vdd sg13_hv_pmos w=0.3u l=1u            ; edges under 30 ns
xp1_n p1 g1 vss vss sg13_hv_nmos w=0.3u l=2u
xclk_p clk_out g1 vdd vdd sg13_hv_pmos w=0.3u l=1u      ; 30 fF route and the MCU's input
xclk_n clk_out g1 vss vss sg13_hv_nmos w=0.3u l=2u
xp1b_p p1b h1 vdd vdd sg13_hv_pmos w=0.3u l=1u
xp1b_n p1b h1 vss vss sg13_hv_nmos w=0.3u l=2u
xp2_p p2 g2 vdd vdd sg13_hv_pmos w=0.3u l=1u
xp2_n p2 g2 vss vss sg13_hv_nmos w=0.3u l=2u
xp2b_p p2b h2 vdd vdd sg13_hv_pmos w=0.3u l=1u
xp2b_n p2b h2 vss vss sg13_hv_nmos w=0.3u l=2u

cw_p1 p1 vss 30f                                        ; phase line wire
cw_p1b p1b vss 30f
cw_p2 p2 vss 30f
cw_p2b p2b vss 30f
cw_clk_out clk_out vss 20f                              ; wire to the digital wrapper

.ends clock_gen
