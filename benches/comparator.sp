* comparator overdrive on a ramp
.param vdd=1.8
.param iref={4n*vdd/1.8}
.param t_on=100u t_ramp=110u t_off=750u t_reset=760u t_stop=950u

.include ../cells/comparator.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vmeter vdd vdd_cmp 0
ibias bias 0 {iref}
xbias_diode bias bias vdd vdd sg13_hv_pmos w=50u l=10u
cw_bias bias 0 30f

* RAMP ON INP
* The ramp current and the bias both follow iref, as I does in the timer.
iramp vdd inp {iref}
xramp_cap inp 0 cap_cmim w=46.9u l=46.9u
xramp_reset inp ramp_reset 0 0 sg13_hv_nmos w=2u l=0.45u
vramp_reset ramp_gate 0 pwl(0 {vdd} {t_ramp} {vdd} {t_ramp+200n} 0 {t_reset} 0 {t_reset+200n} {vdd})
rramp_reset ramp_gate ramp_reset 100k

* THRESHOLD TAP ON INN
vref ref 0 {vdd/3}
rref ref inn 1meg
xref_cap inn 0 cap_cmim w=25.8u l=25.8u

* PHASE
vphase phase 0 pwl(0 0 {t_on} 0 {t_on+200n} {vdd} {t_off} {vdd} {t_off+200n} 0)
rphase phase enable 100k

xdut vdd_cmp 0 inp inn bias enable out comparator

* LATCH INPUT STAND-IN
* Powered on its own so that its crowbar stays out of the comparator's current.
vload vdd_load 0 {vdd}
xload out vdd_load load_out comparator_bench_load

.subckt comparator_bench_load in vdd out
xp out in vdd vdd sg13_hv_pmos w=1u l=1u
xn out in 0 0 sg13_hv_nmos w=1u l=1u
.ends comparator_bench_load

* At the default gmin the operating point fails and falls back to a transient one.
* Some mismatch samples at ss, 0 C and 1.6 V also need more than the default 100 Newton
* iterations. Without them the run starts from a transient operating point with the bias
* line 0.5 V high, and the comparator is starved for the first 300 us.
.options gmin=1e-15 itl1=1000

.csparam vdd={vdd}
.csparam t_on={t_on}
.csparam t_stop={t_stop}

.control
save v(inp) v(inn) v(out) i(vmeter)
tran 50n $&t_stop
let vh = vdd/2
let vr = vdd/3

* TRIP
let t_cross = 0
let t_trip = 0
meas tran t_cross when v(inp)=v(inn) rise=1
meas tran t_trip when v(out)=$&vh rise=1
if t_cross > 0 & t_trip > t_cross - 100u
  meas tran vinp_trip find v(inp) at=$&t_trip
  meas tran vinn_trip find v(inn) at=$&t_trip
  let overdrive_signed_mv = 1000*(vinp_trip - vinn_trip)
  let overdrive_mv = abs(overdrive_signed_mv)
  let delay_us = 1e6*(t_trip - t_cross)
  print overdrive_mv overdrive_signed_mv delay_us

  let active_from = t_on + 30u
  let active_to = t_trip - 10u
  meas tran i_active avg i(vmeter) from=$&active_from to=$&active_to
  let active_na = 1e9*i_active
  print active_na
end

* IDLE, 100 TO 200 US AFTER ENABLE FALLS
let idle_from = t_stop - 100u
meas tran i_idle avg i(vmeter) from=$&idle_from to=$&t_stop
let idle_na = 1e9*i_idle
print idle_na

* KICK ON INN
meas tran inn_max max v(inn)
meas tran inn_min min v(inn)
let kick_up = inn_max - vr
let kick_down = vr - inn_min
let kick_mv = 1000*kick_up
if kick_down > kick_up
  let kick_mv = 1000*kick_down
end
print kick_mv
.endc
.end
