* frequency of one mismatch sample: auto-zeroed reference current, V_R, capacitor pair and comparators
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt_mismatch
.include ../cells/current_mirror.spice
.include ../cells/resistance_amplifier.spice
.include ../cells/threshold.spice
.include ../cells/timing_caps.spice
.include ../cells/comparator.spice
.param vdd=1.8
.param half=540u
.param gap=2u
.param edge=1u

vdd vdd 0 {vdd}

* ANALOG CORE
* The timer without its latch and clock generator: bench phases stand in for them, a
* little slower than the timer, so that each comparator trips inside its own phase.
xmirror vdd 0 bias ichg sense current_mirror
xreference vdd 0 bias bias bias sense sense p1 p1b p2 p2b resistance_amplifier
xthreshold vdd 0 p1 p1b p2 p2b vr threshold
xcaps vdd 0 ichg p1 p1b p2 p2b vc1 vc2 timing_caps
xcompare1 vdd 0 vc1 vr bias p1 reset comparator
xcompare2 vdd 0 vc2 vr bias p2 set comparator

* LATCH INPUTS
xreset_p reset_in reset vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xreset_n reset_in reset 0 0 sg13_hv_nmos w=0.3u l=0.45u
xset_p set_in set vdd vdd sg13_hv_pmos w=0.3u l=0.4u
xset_n set_in set 0 0 sg13_hv_nmos w=0.3u l=0.45u

* PHASES
* Edges of 1 us. With 100 ns edges ngspice stopped at a falling edge of p1 in 2 of the first
* 4 seeds, see doc/notes/timer-timestep.md.
vp1 p1_src 0 pulse({vdd} 0 {half-gap-2*edge} {edge} {edge} {half+gap} {2*half})
vp2 p2_src 0 pulse(0 {vdd} {half-edge} {edge} {edge} {half-gap-2*edge} {2*half})
vp1b p1b_src 0 pulse(0 {vdd} {half-gap-2*edge} {edge} {edge} {half+gap} {2*half})
vp2b p2b_src 0 pulse({vdd} 0 {half-edge} {edge} {edge} {half-gap-2*edge} {2*half})
rp1 p1_src p1 10k
rp2 p2_src p2 10k
rp1b p1b_src p1b 10k
rp2b p2b_src p2b 10k
cw_p1 p1 0 60f     ; rest of each phase line in the timer
cw_p2 p2 0 60f
cw_p1b p1b 0 60f
cw_p2b p2b 0 60f

* The nulling loop settles within three bench periods. The half periods are taken in the
* fourth: from each phase's rising edge to the rising edge of the comparator it enables.
.control
* The transient operating point takes 50 ns steps, as in osc. With 100 ns steps seed 29
* failed it on the bias line.
optran 0 0 0 50n 10u 0
save v(p1) v(p2) v(reset) v(set) v(vdd)
* The step is held to 2 us as in the whole-timer decks. With 5 us, two of the thirty
* seeds stopped with "timestep too small" between edges.
tran 1u 4.35m 0 2u
let level = mean(v(vdd))/2
let start = 3.15e-3
let half_1 = 0
let half_2 = 0

* Each trip is taken after its own phase has risen. A comparator that trips near the
* start time would otherwise be paired with the phase after it.
meas tran p2_rise when v(p2)=$&level rise=1 td=$&start
meas tran set_rise when v(set)=$&level rise=1 td=$&p2_rise
meas tran p1_rise when v(p1)=$&level rise=1 td=$&start
meas tran reset_rise when v(reset)=$&level rise=1 td=$&p1_rise
let half_1 = reset_rise-p1_rise
let half_2 = set_rise-p2_rise
let settle_ms = start*1e3
echo "settle_ms = $&settle_ms"
if half_1 > 0 & half_2 > 0
  let freq = 1e-3/(half_1+half_2)
  echo "half_1_us = $&half_1"
  echo "half_2_us = $&half_2"
  echo "freq_khz = $&freq"
end
.endc
.end
