* V_R fraction value and droop over a held half period
.include ../cells/threshold.spice
.param vdd=1.8
.param half=500u
.param gap=2u
.param edge=100n

vdd vdd 0 {vdd}
xthreshold vdd 0 p1 p1b p2 p2b vr threshold

* PHASES
* Non-overlapping 1 kHz phases behind 10 kohm, as the clock generator drives them.
vp1 p1_src 0 pulse(0 {vdd} {gap} {edge} {edge} {half-gap-edge} {2*half})
vp2 p2_src 0 pulse(0 {vdd} {half+gap} {edge} {edge} {half-gap-edge} {2*half})
vp1b p1b_src 0 pulse({vdd} 0 {gap} {edge} {edge} {half-gap-edge} {2*half})
vp2b p2b_src 0 pulse({vdd} 0 {half+gap} {edge} {edge} {half-gap-edge} {2*half})
rp1 p1_src p1 10k
rp2 p2_src p2 10k
rp1b p1b_src p1b 10k
rp2b p2b_src p2b 10k

* COMPARATOR INPUTS
* One PMOS input gate of each comparator, the load that holds vr between the copies.
xgate1 0 vr src1 vdd sg13_hv_pmos w=20u l=10u
xgate2 0 vr src2 vdd sg13_hv_pmos w=20u l=10u
itail1 vdd src1 1n
itail2 vdd src2 1n

.control
tran 0.5u 4.5m
let target = v(vdd)/3
meas tran vr_early find v(vr) at=3.01m
meas tran vr_late find v(vr) at=3.495m
meas tran vr_mean avg v(vr) from=3.01m to=3.495m
let droop = 100*abs(vr_early-vr_late)/vr_early
let error = 100*(vr_mean-target[0])/target[0]
echo "vr_droop_pct = $&droop"
echo "vr_error_pct = $&error"
meas tran vr_next find v(vr) at=3.99m
let swing = 100*(vr_next-vr_late)/vr_early
echo "vr_step_pct = $&swing"
.endc
.end
