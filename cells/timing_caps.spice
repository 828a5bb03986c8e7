.subckt timing_caps vdd vss ichg p1 p1b p2 p2b vc1 vc2

* TIMING CAPACITORS
xc1 vc1 vss cap_cmim w=46.15u l=46.15u   ; 3.2 pF, centres the whole timer at 1.00 kHz at tt
xc2 vc2 vss cap_cmim w=46.15u l=46.15u

* STEERING
* Break before make: in the gap the charging current waits on the ichg node and reaches
* the next capacitor when its gate closes, so no charge is lost.
xsteer1_n ichg p1 vc1 vss sg13_hv_nmos w=0.3u l=0.45u
xsteer1_p ichg p1b vc1 vdd sg13_hv_pmos w=0.3u l=0.4u
xsteer2_n ichg p2 vc2 vss sg13_hv_nmos w=0.3u l=0.45u
xsteer2_p ichg p2b vc2 vdd sg13_hv_pmos w=0.3u l=0.4u

* RESET
* Each capacitor is held at ground whenever its own phase is low.
xreset1 vc1 p1b vss vss sg13_hv_nmos w=0.3u l=0.45u   ; 3.3 pF to ground in well under the gap
xreset2 vc2 p2b vss vss sg13_hv_nmos w=0.3u l=0.45u

* WIRE LOADS
cw_vc1 vc1 vss 10f     ; to the vc1 comparator
cw_vc2 vc2 vss 10f
.ends timing_caps
