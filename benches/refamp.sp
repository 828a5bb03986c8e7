* reference current with auto-zero running
.include ../cells/resistance_amplifier.spice
.param vdd=1.8
.param half=500u
.param gap=2u
.param edge=100n

vdd vdd 0 {vdd}

* MIRROR STAND-IN
.subckt mirror_standin vdd iref gate
xdiode iref gate vdd vdd sg13_hv_pmos w=50u l=10u
.ends mirror_standin

xmirror vdd iref_meter iref_meter mirror_standin
vmeter iref_meter iref 0
vsupply vdd vdd_block 0
xdut vdd_block 0 iref bias_main bias_null sense sense p1 p1b p2 p2b resistance_amplifier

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
save i(vmeter) i(vsupply) v(sense) v(xdut.beta) v(xdut.hold) v(xdut.hold_ref) v(vdd) v(p1) v(p2)
save v(xdut.xcopy_a.top) v(xdut.xcopy_b.top) v(xdut.tap_a) v(xdut.tap_b)
tran 0.5u 15m 0 5u

* SETTLE WINDOW AND MEASURED PERIODS
let start = 10e-3
let stop = 15e-3
let iref = i(vmeter)
let offset = v(sense) - v(xdut.beta)
meas tran iref_mean avg iref from=$&start to=$&stop
meas tran iref_max max iref from=$&start to=$&stop
meas tran iref_min min iref from=$&start to=$&stop
meas tran offset_mean avg offset from=$&start to=$&stop
meas tran sense_mean avg v(sense) from=$&start to=$&stop
meas tran supply_mean avg i(vsupply) from=$&start to=$&stop

* NULLING LOOP
* Hold voltage against its twin at the end of every p2, settled once every later
* sample is within 20 uV (5 uV at the main amplifier's input) of the mean of the
* last five.
let hold_diff = v(xdut.hold) - v(xdut.hold_ref)
let samples = vector(15)
let k = 0
while k < 15
  let sample = k*1e-3 + 0.99e-3
  meas tran null_sample find hold_diff at=$&sample
  let samples[$&k] = null_sample
  let k = k + 1
end
let reference = mean(samples[10,14])
let settled = 0
let k = 0
while k < 15
  if abs(samples[$&k] - reference) > 20e-6
    let settled = k + 1
  end
  let k = k + 1
end

* TAP STEPS AT THE OTHER COPY'S EDGES
* Copy A's top plate falls just after p2 rises, while copy B's tap holds beta, and copy B's
* falls just after p1 rises. Each step is read across the 95 % to 5 % fall of that top plate.
* Where the holding copy's own top plate is still rising (slow_cold), its share is taken off
* with the tap-to-top ratio read over the 0.2 us before, when nothing else moves.
let low = 0.05*v(vdd)[0]
let high = 0.95*v(vdd)[0]
meas tran a_fall_start when v(xdut.xcopy_a.top)=$&high fall=1 td=12.4m
meas tran a_fall_end when v(xdut.xcopy_a.top)=$&low fall=1 td=12.4m
meas tran b_fall_start when v(xdut.xcopy_b.top)=$&high fall=1 td=12.9m
meas tran b_fall_end when v(xdut.xcopy_b.top)=$&low fall=1 td=12.9m
let before = a_fall_start - 0.1u
let after = a_fall_end + 0.1u
let earlier = before - 0.2u
meas tran tap_b_before find v(xdut.tap_b) at=$&before
meas tran tap_b_after find v(xdut.tap_b) at=$&after
meas tran tap_b_earlier find v(xdut.tap_b) at=$&earlier
meas tran top_b_before find v(xdut.xcopy_b.top) at=$&before
meas tran top_b_after find v(xdut.xcopy_b.top) at=$&after
meas tran top_b_earlier find v(xdut.xcopy_b.top) at=$&earlier
let before = b_fall_start - 0.1u
let after = b_fall_end + 0.1u
let earlier = before - 0.2u
meas tran tap_a_before find v(xdut.tap_a) at=$&before
meas tran tap_a_after find v(xdut.tap_a) at=$&after
meas tran tap_a_earlier find v(xdut.tap_a) at=$&earlier
meas tran top_a_before find v(xdut.xcopy_a.top) at=$&before
meas tran top_a_after find v(xdut.xcopy_a.top) at=$&after
meas tran top_a_earlier find v(xdut.xcopy_a.top) at=$&earlier
let own_b = 0
if abs(top_b_before - top_b_earlier) > 2e-3
  let own_b = (tap_b_before - tap_b_earlier)/(top_b_before - top_b_earlier)*(top_b_after - top_b_before)
end
let own_a = 0
if abs(top_a_before - top_a_earlier) > 2e-3
  let own_a = (tap_a_before - tap_a_earlier)/(top_a_before - top_a_earlier)*(top_a_after - top_a_before)
end

* BETA AT THE PHASE EDGES
* Each step is read from 0.5 us before the edge to 1 us after it, which lies inside the
* non-overlap gap when a copy lets go and after the charge sharing when the next one
* connects. The held values are averaged over each copy's own half period.
let mid = 0.5*v(vdd)[0]
meas tran a_off when v(p1)=$&mid fall=1 td=12.1m
meas tran b_on when v(p2)=$&mid rise=1 td=12.1m
meas tran b_off when v(p2)=$&mid fall=1 td=12.1m
meas tran a_on when v(p1)=$&mid rise=1 td=12.1m
let steps = vector(4)
let edges = vector(4)
let edges[0] = a_off
let edges[1] = b_on
let edges[2] = b_off
let edges[3] = a_on
let k = 0
while k < 4
  let before = edges[$&k] - 0.5u
  let after = edges[$&k] + 1u
  meas tran beta_before find v(xdut.beta) at=$&before
  meas tran beta_after find v(xdut.beta) at=$&after
  let steps[$&k] = beta_after - beta_before
  let k = k + 1
end
let a_from = 12.02e-3
let a_to = a_off - 2u
let b_from = b_on + 20u
let b_to = b_off - 2u
meas tran held_a avg v(xdut.beta) from=$&a_from to=$&a_to
meas tran held_b avg v(xdut.beta) from=$&b_from to=$&b_to

let settle_ms = start*1e3
let iref_na = iref_mean*1e9
let iref_ripple_pct = 100*(iref_max-iref_min)/iref_mean
let offset_uv = offset_mean*1e6
let iref_error_pct = 100*(56*sense_mean/v(vdd)[0]-1)
let null_settle_periods = settled
let supply_na = supply_mean*1e9
echo "settle_ms = $&settle_ms"
echo "iref_na = $&iref_na"
echo "iref_ripple_pct = $&iref_ripple_pct"
echo "offset_uv = $&offset_uv"
echo "iref_error_pct = $&iref_error_pct"
echo "null_settle_periods = $&null_settle_periods"
echo "supply_na = $&supply_na"
let tap_b_step_mv = 1e3*(tap_b_after - tap_b_before - own_b)
let tap_a_step_mv = 1e3*(tap_a_after - tap_a_before - own_a)
echo "tap_b_step_mv = $&tap_b_step_mv"
echo "tap_a_step_mv = $&tap_a_step_mv"
let beta_step_a_off_mv = 1e3*steps[0]
let beta_step_b_on_mv = 1e3*steps[1]
let beta_step_b_off_mv = 1e3*steps[2]
let beta_step_a_on_mv = 1e3*steps[3]
let beta_a_pct = 100*(56*held_a/v(vdd)[0]-1)
let beta_b_pct = 100*(56*held_b/v(vdd)[0]-1)
let beta_copy_diff_uv = 1e6*(held_b - held_a)
echo "beta_step_a_off_mv = $&beta_step_a_off_mv"
echo "beta_step_b_on_mv = $&beta_step_b_on_mv"
echo "beta_step_b_off_mv = $&beta_step_b_off_mv"
echo "beta_step_a_on_mv = $&beta_step_a_on_mv"
echo "beta_a_pct = $&beta_a_pct"
echo "beta_b_pct = $&beta_b_pct"
echo "beta_copy_diff_uv = $&beta_copy_diff_uv"
.endc
.end
