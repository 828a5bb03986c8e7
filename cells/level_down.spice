.subckt level_down vddd vss in out

* INPUT STAGE
* Both devices are thick-oxide, so the gate takes the full VDD swing while the stage runs
* on VDDD. With in at VDD above VDDD the PMOS is held off by the difference, so no static
* current flows at any supply pair.
xin_p mid in vddd vddd sg13_hv_pmos w=1u l=0.4u
xin_n mid in vss vss sg13_hv_nmos w=0.5u l=0.45u      ; trips near VDDD/2 at 1.08 V, ss, 0 C

* OUTPUT STAGE
xout_p out mid vddd vddd sg13_hv_pmos w=1u l=0.4u     ; drives one standard-cell clock pin
xout_n out mid vss vss sg13_hv_nmos w=0.5u l=0.45u

* WIRE LOADS
cw_mid mid vss 2f
cw_out out vss 10f      ; route to the wrapper in the always-on domain
.ends level_down
