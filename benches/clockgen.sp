* clock generator at 1 kHz behind the phase latch: gaps, edges and power
.include ../cells/phase_latch.spice
.include ../cells/clock_gen.spice

.param vdd=1.8
.param t0=1.2m             ; first reset, after the power-on hold
.param tstop={t0+2.9m}
.csparam vdd={vdd}
.csparam tstop={tstop}
.csparam t0={t0}

* SUPPLY AND BIAS
vdd vdd 0 pwl(0 0 100u {vdd})
ib bias 0 pwl(0 0 100u {4n*vdd/1.8})
xbias_dio bias bias vdd vdd sg13_hv_pmos w=50u l=10u

* COMPARATOR STAND-INS
* Output stage of the comparator, as in latch.sp. n3 falls at each trip and rises 3 us later.
vn3_reset n3_reset 0 pulse({vdd} 0 {t0} 20n 20n 3u 1m)
xreset_stage vdd 0 bias n3_reset reset comparator_output
vn3_set n3_set 0 pulse({vdd} 0 {t0+0.5m} 20n 20n 3u 1m)
xset_stage vdd 0 bias n3_set set comparator_output

.subckt comparator_output vdd vss bias n3 out
xout_limit out_s bias vdd vdd sg13_hv_pmos w=10u l=1u
xout_p1 out_m vss out_s vdd sg13_hv_pmos w=1u l=1u       ; enable switch, on
xout_p2 out n3 out_m vdd sg13_hv_pmos w=1u l=1u
xout_n1 out n3 vss vss sg13_hv_nmos w=0.5u l=1u
xout_n2 out vss vss vss sg13_hv_nmos w=0.5u l=1u         ; enable switch, off
.ends comparator_output

* LATCH
vlatch_meter vdd vdd_latch 0
xlatch vdd_latch 0 bias set reset phi phib phase_latch
xen_reset 0 phi 0 0 sg13_hv_nmos w=1u l=1u             ; comparator enable gates
xen_set 0 phib 0 0 sg13_hv_nmos w=1u l=1u

* DEVICE UNDER TEST
vclock_meter vdd vdd_clock 0
xclock vdd_clock 0 bias phi phib p1 p1b p2 p2b clk_out clock_gen

* LOADS
xsw_p1 0 p1 0 0 sg13_hv_nmos w=4u l=4u                  ; switch gates, about 70 fF a line
xsw_p1b vdd p1b vdd vdd sg13_hv_pmos w=4u l=4u
xsw_p2 0 p2 0 0 sg13_hv_nmos w=4u l=4u
xsw_p2b vdd p2b vdd vdd sg13_hv_pmos w=4u l=4u
xmcu_n 0 clk_out 0 0 sg13_hv_nmos w=2u l=2u             ; digital input
xmcu_p vdd clk_out vdd vdd sg13_hv_pmos w=2u l=2u

.tran 0.5u {tstop} 0 1u

.control
save v(p1) v(p1b) v(p2) v(p2b) v(clk_out) i(vclock_meter) i(vlatch_meter)
run

* FIGURES ONLY FROM A RUN THAT REACHED THE END
let t_end = time[length(time)-1]
if t_end < 0.999*tstop
  echo "run stopped at $&t_end s"
  quit
end

let half = vdd/2
let low = 0.1*vdd
let high = 0.9*vdd

* GAPS IN THE LAST PERIOD
let t_reset = t0 + 2e-3
let t_set = t0 + 2.5e-3
let t_p1_fall = -1
let t_p2_rise = -1
let t_p2_fall = -1
let t_p1_rise = -1
meas tran t_p1_fall when v(p1)=$&half fall=1 td=$&t_reset
meas tran t_p2_rise when v(p2)=$&half rise=1 td=$&t_reset
meas tran t_p2_fall when v(p2)=$&half fall=1 td=$&t_set
meas tran t_p1_rise when v(p1)=$&half rise=1 td=$&t_set
if t_p1_fall > 0 & t_p2_rise > 0
  let gap_12_us = (t_p2_rise - t_p1_fall)*1e6
  echo "gap_12_us = $&gap_12_us"
end
if t_p2_fall > 0 & t_p1_rise > 0
  let gap_21_us = (t_p1_rise - t_p2_fall)*1e6
  echo "gap_21_us = $&gap_21_us"
end

* SLOWEST 10-90 % EDGE OF THE PHASE LINES
let t_window = t0 + 1.9e-3
let edge_max = 0
let edges_found = 0
foreach line p1 p1b p2 p2b
  let t_up = -1
  let t_down = -1
  meas tran t_up trig v($line) val=$&low rise=1 td=$&t_window targ v($line) val=$&high rise=1 td=$&t_window
  meas tran t_down trig v($line) val=$&high fall=1 td=$&t_window targ v($line) val=$&low fall=1 td=$&t_window
  if t_up > 0 & t_down > 0
    let edges_found = edges_found + 1
    let edge_max = max(edge_max, max(t_up, t_down))
  end
end
if edges_found = 4
  let edge_us = edge_max*1e6
  echo "edge_us = $&edge_us"
end
let t_up = -1
let t_down = -1
meas tran t_up trig v(clk_out) val=$&low rise=1 td=$&t_window targ v(clk_out) val=$&high rise=1 td=$&t_window
meas tran t_down trig v(clk_out) val=$&high fall=1 td=$&t_window targ v(clk_out) val=$&low fall=1 td=$&t_window
if t_up > 0 & t_down > 0
  let clk_edge_us = max(t_up, t_down)*1e6
  echo "clk_edge_us = $&clk_edge_us"
end

* POWER OVER TWO WHOLE PERIODS
let t_from = t0 + 0.9e-3
let t_to = t0 + 2.9e-3
let i_clock = 1
let i_latch = 1
meas tran i_clock avg i(vclock_meter) from=$&t_from to=$&t_to
meas tran i_latch avg i(vlatch_meter) from=$&t_from to=$&t_to
if i_clock < 1
  let power_nw = i_clock*vdd*1e9
  echo "power_nw = $&power_nw"
end
if i_clock < 1 & i_latch < 1
  let pair_na = (i_clock + i_latch)*1e9
  echo "pair_na = $&pair_na"
end
.endc
.end
