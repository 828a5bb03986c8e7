* phase latch: comparator pulses, power-on hold and idle current
.include ../cells/phase_latch.spice
.include ../cells/clock_gen.spice

.param vdd=1.8
.param tramp=100u          ; supply ramp from vstart
.param vstart=0
.param bias_scale=1        ; 0.1 for the mirror start-up current alone
.param tbias=0             ; bias current starts to rise here
.param t0={tbias+tramp+1.2m}
.param tstop={t0+0.8m}
.csparam vdd={vdd}
.csparam tstop={tstop}
.csparam tramp={tramp}
.csparam tbias={tbias}
.csparam t0={t0}

* SUPPLY AND BIAS
vdd vdd 0 pwl(0 {vstart} {tramp} {vdd})
ib bias 0 pwl(0 0 {tbias+1u} 0 {tbias+tramp} {bias_scale*4n*vdd/1.8})
xbias_dio bias bias vdd vdd sg13_hv_pmos w=50u l=10u

* COMPARATOR STAND-INS
* Each input is driven by a copy of the comparator's output stage, so it rises on the
* comparator's limited current into the latch's own input load. n3 falls at each trip and
* rises again 3 us later.
.param tr={tbias+tramp+0.2m}
vn3_reset n3_reset 0 pwl(0 {vstart} {tramp} {vdd}
+ {tr} {vdd} {tr+20n} 0 {tr+3u} 0 {tr+3.02u} {vdd}
+ {t0} {vdd} {t0+20n} 0 {t0+3u} 0 {t0+3.02u} {vdd}
+ {t0+0.2m} {vdd} {t0+0.2m+20n} 0 {t0+0.2m+3u} 0 {t0+0.2m+3.02u} {vdd})
xreset_stage vdd 0 bias n3_reset reset comparator_output
vn3_set n3_set 0 pwl(0 {vstart} {tramp} {vdd}
+ {t0+0.4m} {vdd} {t0+0.4m+20n} 0 {t0+0.4m+3u} 0 {t0+0.4m+3.02u} {vdd}
+ {t0+0.6m} {vdd} {t0+0.6m+20n} 0 {t0+0.6m+3u} 0 {t0+0.6m+3.02u} {vdd})
xset_stage vdd 0 bias n3_set set comparator_output

.subckt comparator_output vdd vss bias n3 out
xout_limit out_s bias vdd vdd sg13_hv_pmos w=10u l=1u
xout_p1 out_m vss out_s vdd sg13_hv_pmos w=1u l=1u       ; enable switch, on
xout_p2 out n3 out_m vdd sg13_hv_pmos w=1u l=1u
xout_n1 out n3 vss vss sg13_hv_nmos w=0.5u l=1u
xout_n2 out vss vss vss sg13_hv_nmos w=0.5u l=1u         ; enable switch, off
.ends comparator_output

* DEVICE UNDER TEST
vlatch_meter vdd vdd_latch 0
xlatch vdd_latch 0 bias set reset phi phib phase_latch

* LOADS
xclock vdd 0 bias phi phib p1 p1b p2 p2b clk_out clock_gen
xen_reset 0 phi 0 0 sg13_hv_nmos w=1u l=1u             ; comparator enable gates
xen_set 0 phib 0 0 sg13_hv_nmos w=1u l=1u
xsw_p1 0 p1 0 0 sg13_hv_nmos w=4u l=4u                  ; switch gates, about 70 fF a line
xsw_p1b vdd p1b vdd vdd sg13_hv_pmos w=4u l=4u
xsw_p2 0 p2 0 0 sg13_hv_nmos w=4u l=4u
xsw_p2b vdd p2b vdd vdd sg13_hv_pmos w=4u l=4u
xmcu_n 0 clk_out 0 0 sg13_hv_nmos w=2u l=2u
xmcu_p vdd clk_out vdd vdd sg13_hv_pmos w=2u l=2u

.tran 0.5u {tstop} 0 1u

.control
save v(phi) v(phib) v(xlatch.holdb) i(vlatch_meter)
run

* FIGURES ONLY FROM A RUN THAT REACHED THE END
let t_end = time[length(time)-1]
if t_end < 0.999*tstop
  echo "run stopped at $&t_end s"
  quit
end

* RELEASE OF THE HOLD
let half = vdd/2
let t_release = -1
meas tran t_release when v(xlatch.holdb)=$&half rise=1
if t_release > 0
  let hold_ms = t_release*1e3
  echo "hold_ms = $&hold_ms"
end

* RESET DURING THE HOLD IS IGNORED
let t_at = tbias + tramp + 0.3e-3
let phi_in_hold_v = -1
meas tran phi_in_hold_v find v(phi) at=$&t_at

* IDLE CURRENT AFTER THE RELEASE
let t_from = t0 - 0.3e-3
let t_to = t0 - 0.05e-3
let i_idle = 1
meas tran i_idle avg i(vlatch_meter) from=$&t_from to=$&t_to
if i_idle < 1
  let supply_na = i_idle*1e9
  echo "supply_na = $&supply_na"
end

* EACH COMPARATOR ENDS ITS OWN PHASE
let t_at = t0 - 0.1e-3
let phi_before_reset_v = -1
meas tran phi_before_reset_v find v(phi) at=$&t_at
let t_at = t0 + 0.1e-3
let phi_after_reset_v = -1
meas tran phi_after_reset_v find v(phi) at=$&t_at
let phib_after_reset_v = -1
meas tran phib_after_reset_v find v(phib) at=$&t_at
let t_at = t0 + 0.3e-3
let phi_after_second_reset_v = -1
meas tran phi_after_second_reset_v find v(phi) at=$&t_at
let t_at = t0 + 0.5e-3
let phi_after_set_v = -1
meas tran phi_after_set_v find v(phi) at=$&t_at
let phib_after_set_v = -1
meas tran phib_after_set_v find v(phib) at=$&t_at
let t_at = t0 + 0.7e-3
let phi_after_second_set_v = -1
meas tran phi_after_second_set_v find v(phi) at=$&t_at

* FLIP TIMES FROM THE START OF EACH PULSE
let t_edge = -1
meas tran t_edge when v(phi)=$&half fall=1 td=$&t0
if t_edge > 0
  let reset_to_phi_us = (t_edge - t0)*1e6
  echo "reset_to_phi_us = $&reset_to_phi_us"
end
let t_set = t0 + 0.4e-3
let t_edge2 = -1
meas tran t_edge2 when v(phi)=$&half rise=1 td=$&t_set
if t_edge2 > 0
  let set_to_phi_us = (t_edge2 - t_set)*1e6
  echo "set_to_phi_us = $&set_to_phi_us"
end
.endc
.end
