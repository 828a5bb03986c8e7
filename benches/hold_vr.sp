* V_R fraction value and droop over a held half period
.include ../cells/threshold.spice
.include ../cells/comparator.spice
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

* COMPARATORS
* Both comparators load vr as in the timer, each enabled in its own phase with a ramp on
* its input that stops just short of the threshold, so neither trips.
ibias bias 0 {4n*vdd/1.8}
xbias_diode bias bias vdd vdd sg13_hv_pmos w=50u l=10u
vramp1 ramp1 0 pulse(0 {0.32*vdd} {gap} {half-2*gap} {edge} {edge} {2*half})
vramp2 ramp2 0 pulse(0 {0.32*vdd} {half+gap} {half-2*gap} {edge} {edge} {2*half})
xcompare1 vdd 0 ramp1 vr bias p1 out1 comparator
xcompare2 vdd 0 ramp2 vr bias p2 out2 comparator

.control
* The operating point comes from ngspice's transient op alone. A failed source stepping
* leaves gmin on every node for the rest of the run, and the held tap leaks through it.
optran 0 0 0 100n 10u 0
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
