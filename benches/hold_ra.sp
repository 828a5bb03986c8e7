* droop of the held beta taps and nulling hold capacitors
.include ../cells/resistance_amplifier.spice
.param vdd=1.8
.param half=500u
.param gap=2u
.param edge=100n
* The held taps droop by microvolts, so node and current tolerances sit below the defaults.
.options method=gear reltol=1e-4 abstol=1e-15 vntol=1e-9

vdd vdd 0 {vdd}

* MIRROR STAND-IN
.subckt mirror_standin vdd iref gate
xdiode iref gate vdd vdd sg13_hv_pmos w=50u l=10u
.ends mirror_standin

xmirror vdd iref iref mirror_standin
xdut vdd 0 iref bias_main bias_null sense sense p1 p1b p2 p2b resistance_amplifier

* BIAS LINES
xbias_main bias_main bias_main vdd vdd sg13_hv_pmos w=50u l=10u
ibias_main bias_main 0 {4n*vdd/1.8}
xbias_null bias_null bias_null vdd vdd sg13_hv_pmos w=50u l=10u
ibias_null bias_null 0 {4n*vdd/1.8}

* PHASES
* Non-overlapping 1 kHz phases behind 10 kohm, each line loaded as in the timer.
* The run starts in p1, where the power-on hold leaves the timer.
vp1 p1_src 0 pulse({vdd} 0 {half-gap-2*edge} {edge} {edge} {half+gap} {2*half})
vp2 p2_src 0 pulse(0 {vdd} {half-edge} {edge} {edge} {half-gap-2*edge} {2*half})
vp1b p1b_src 0 pulse(0 {vdd} {half-gap-2*edge} {edge} {edge} {half+gap} {2*half})
vp2b p2b_src 0 pulse({vdd} 0 {half-edge} {edge} {edge} {half-gap-2*edge} {2*half})
rp1 p1_src p1 10k
rp2 p2_src p2 10k
rp1b p1b_src p1b 10k
rp2b p2b_src p2b 10k
cp1 p1 0 90f
cp2 p2 0 90f
cp1b p1b 0 90f
cp2b p2b 0 90f

.control
* The operating point comes from ngspice's transient op alone. When gmin or source
* stepping fails first, every floating node leaks about 1 pA for the rest of the run.
optran 0 0 0 100n 10u 0
save v(vdd) v(xdut.tap_a) v(xdut.tap_b) v(xdut.hold) v(xdut.hold_ref) v(xdut.store) v(xdut.store_ref) v(p1) v(p2) v(xdut.xcopy_a.top) v(xdut.xcopy_b.top)
tran 0.5u 8.02m 0 5u

* HELD HALF PERIODS
* Copy A and the hold capacitor hold in the p1 of the eighth period, copy B and the
* store capacitor in its p2. Each window skips the first 20 us after the edge and
* is scaled to 0.5 ms.
let a_start = 7.02e-3
let a_stop = 7.495e-3
let b_start = 7.52e-3
let b_stop = 7.995e-3
let scale = 0.5e-3/(a_stop-a_start)
let hold_diff = v(xdut.hold) - v(xdut.hold_ref)
let store_diff = v(xdut.store) - v(xdut.store_ref)
meas tran tap_a1 find v(xdut.tap_a) at=$&a_start
meas tran tap_a2 find v(xdut.tap_a) at=$&a_stop
meas tran tap_b1 find v(xdut.tap_b) at=$&b_start
meas tran tap_b2 find v(xdut.tap_b) at=$&b_stop
meas tran hold1 find v(xdut.hold) at=$&a_start
meas tran hold2 find v(xdut.hold) at=$&a_stop
meas tran hdiff1 find hold_diff at=$&a_start
meas tran hdiff2 find hold_diff at=$&a_stop
meas tran sdiff1 find store_diff at=$&b_start
meas tran sdiff2 find store_diff at=$&b_stop
let droop_a = 100*scale*(tap_a1-tap_a2)/tap_a1
let droop_b = 100*scale*(tap_b1-tap_b2)/tap_b1
let beta_droop_pct = max(abs(droop_a), abs(droop_b))
let null_droop_uv = 1e6*scale*(hold1-hold2)
let null_droop_pct = 100*scale*abs(hold1-hold2)/hold1
let null_droop_diff_uv = 1e6*scale*(hdiff1-hdiff2)
let store_droop_diff_uv = 1e6*scale*(sdiff1-sdiff2)

* TOP-PLATE DELAY
* From the reset phase falling through 10 % of vdd, when the reset switch is surely
* open, to the top plate rising through 10 % of vdd.
let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]
meas tran delay_a trig v(p2) val=$&low fall=1 td=7.9m targ v(xdut.xcopy_a.top) val=$&low rise=1 td=7.9m
meas tran delay_b trig v(p1) val=$&low fall=1 td=7.4m targ v(xdut.xcopy_b.top) val=$&low rise=1 td=7.4m
meas tran done_a trig v(p2) val=$&low fall=1 td=7.9m targ v(xdut.xcopy_a.top) val=$&high rise=1 td=7.9m
meas tran done_b trig v(p1) val=$&low fall=1 td=7.4m targ v(xdut.xcopy_b.top) val=$&high rise=1 td=7.4m
let top_delay_us = 1e6*min(delay_a, delay_b)
let top_done_us = 1e6*max(done_a, done_b)

echo "beta_droop_pct = $&beta_droop_pct"
echo "beta_droop_a_pct = $&droop_a"
echo "beta_droop_b_pct = $&droop_b"
echo "null_droop_uv = $&null_droop_uv"
echo "null_droop_pct = $&null_droop_pct"
echo "null_droop_diff_uv = $&null_droop_diff_uv"
echo "store_droop_diff_uv = $&store_droop_diff_uv"
echo "top_delay_us = $&top_delay_us"
echo "top_done_us = $&top_done_us"
.endc
.end
