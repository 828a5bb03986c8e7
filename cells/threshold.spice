.subckt threshold vdd vss p1 p1b p2 p2b vr

* COPY A (drives vr in p1, reset in p2)
* Top plate on the driven side, so the bottom-plate parasitic never loads the tap.
* The enabled comparator's input device takes charge from vr as its channel forms near
* the trip. Copies of 2 pF keep that droop near half of its 0.1 % budget.
xtop_a tap_a top_a cap_cmim w=21.2u l=21.2u      ; 0.68 pF unit, 2 pF a copy
xbot_a1 tap_a vss cap_cmim w=21.2u l=21.2u
xbot_a2 tap_a vss cap_cmim w=21.2u l=21.2u
xreset_a tap_a p2 vss vss sg13_hv_nmos w=0.3u l=1u     ; long enough for sub-pA leakage at 70 C
xselect_a vr p1 tap_a vss sg13_hv_nmos w=0.3u l=1u     ; long enough for sub-pA leakage at 70 C

* COPY B (drives vr in p2, reset in p1)
xtop_b tap_b top_b cap_cmim w=21.2u l=21.2u
xbot_b1 tap_b vss cap_cmim w=21.2u l=21.2u
xbot_b2 tap_b vss cap_cmim w=21.2u l=21.2u
xreset_b tap_b p1 vss vss sg13_hv_nmos w=0.3u l=1u
xselect_b vr p2 tap_b vss sg13_hv_nmos w=0.3u l=1u

* TOP-PLATE LATCH
* Set by p1 and reset by p2, so a top plate rises only at its own phase's rising edge,
* a whole non-overlap gap after the reset switch of that copy has opened.
xnor_a vdd vss p2 held_b held_a threshold_nor2
xnor_b vdd vss p1 held_a held_b threshold_nor2
xdrive_a vdd vss held_b top_a threshold_inv
xdrive_b vdd vss held_a top_b threshold_inv

* WIRE LOADS
cw_vr vr vss 10f     ; tap to both comparators
.ends threshold

.subckt threshold_nor2 vdd vss a b y
xpa mid a vdd vdd sg13_hv_pmos w=0.6u l=0.45u
xpb y b mid vdd sg13_hv_pmos w=0.6u l=0.45u
xna y a vss vss sg13_hv_nmos w=0.3u l=0.45u
xnb y b vss vss sg13_hv_nmos w=0.3u l=0.45u
.ends threshold_nor2

.subckt threshold_inv vdd vss a y
xp y a vdd vdd sg13_hv_pmos w=0.6u l=0.45u      ; 0.68 pF top plate in well under 1 us
xn y a vss vss sg13_hv_nmos w=0.3u l=0.45u
.ends threshold_inv
