* whole timer: frequency and power after start-up from the operating point, with the VDDD domain
.include ../cells/wakeup_timer.spice
.include ../cells/level_down.spice
.include $ROOT/build/wrapper/tick_ctrl.spice
.param vdd=1.8
.param vddd=1.2
.param settle=5.6m
.param stop=8.1m
.param wrapper_pass=0
.param timer_period=1m
.param timer_high=0.5m

.if (wrapper_pass == 0)
vdd vdd 0 {vdd}
xtimer vdd 0 clk_out wakeup_timer

* VDDD DOMAIN
* The wrapper's own cells are counted in the second pass, so the cells on its clock port sit on
* a supply that is not counted here. vshift counts the shifter with the gate charge of that load.
vshift vddd_shift 0 {vddd}
vload vddd_load 0 {vddd}
xshift vddd_shift 0 clk_out clk_timer level_down
xload vddd_load 0 clk_timer tick_ctrl_clk_timer_load
cw_clk clk_out 0 30f     ; route to the shifter

.else
* WRAPPER PASS
* The routed wrapper alone on VDDD, clocked through a copy of the timer's output buffer and a
* shifter on a supply of their own. Nineteen fast cycles take it past reset and the ready count,
* and one period as the timer ran in the first pass follows.
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vdrive vddd_drive 0 {vddd}
vfast phase_fast 0 pulse({vdd} 0 2u 20n 20n 0.5u 1u 19)
vslow phase phase_fast pulse(0 {-vdd} 30u 20n 20n {timer_high} {timer_period} 1)
xclk_p clk_out phase vdd vdd sg13_hv_pmos w=0.3u l=1u
xclk_n clk_out phase 0 0 sg13_hv_nmos w=0.3u l=2u
cw_clk clk_out 0 30f
xshift vddd_drive 0 clk_out clk_timer level_down

* MCU SIDE
vrst rst_n 0 pwl(0 0 1u 0 1.02u {vddd})
ven enable 0 {vddd}
xwrapper vddd 0 clk_timer rst_n enable ready tick tick_ctrl
cready ready 0 5f        ; MCU input and route
ctick tick 0 5f
.endif

* The settle window covers every corner's start-up to 0.03 %, one period follows it.
.csparam settle={settle}
.csparam stop={stop}
.csparam vddd={vddd}
.control
save v(clk_out) i(vdd) v(vdd) i(vshift)
* The transient operating point takes 50 ns steps. With 100 ns steps every node went to
* NaN at fast process, 2.0 V and 0 C.
optran 0 0 0 50n 10u 0
tran 2u $&stop
let supply = mean(v(vdd))
let half = supply/2
let t_first = 0
let t_last = 0
let t_fall = 0
meas tran t_first when v(clk_out)=$&half rise=1 td=$&settle
meas tran t_last when v(clk_out)=$&half rise=2 td=$&settle
meas tran t_fall when v(clk_out)=$&half fall=1 td=$&t_first
if t_last > t_first and t_fall > t_first and t_fall < t_last
  meas tran supply_a avg i(vdd) from=$&t_first to=$&t_last
  meas tran shift_a avg i(vshift) from=$&t_first to=$&t_last
  let period = t_last-t_first
  let high = t_fall-t_first
  let freq = 1e-3/period
  let vdd_power = -supply_a*supply*1e9
  let shift_power = -shift_a*vddd*1e9
  let settle_ms = settle*1e3
  echo "settle_ms = $&settle_ms"
  echo "freq_khz = $&freq"
  echo "vdd_power_nw = $&vdd_power"
  echo "shifter_power_nw = $&shift_power"

  * WRAPPER PASS
  * The circuit is swapped and its options eased to the wrapper's currents, because the first
  * pass's abstol and chgtol are set for nanoamps on picofarads and cost 400 points an edge on
  * the standard cells. Trapezoidal steps take a quarter fewer points there than gear and read
  * the same current within 0.05 %.
  let wrapper_from = 30e-6
  let wrapper_to = wrapper_from+period
  let wrapper_stop = wrapper_to+10e-6
  let high_probe = wrapper_from+high/2
  let low_probe = wrapper_from+(high+period)/2
  set vdd_power_text = "$&vdd_power"
  set shift_power_text = "$&shift_power"
  set wrapper_from = "$&wrapper_from"
  set wrapper_to = "$&wrapper_to"
  set wrapper_stop = "$&wrapper_stop"
  set high_probe = "$&high_probe"
  set low_probe = "$&low_probe"
  alterparam wrapper_pass=1
  alterparam timer_period=$&period
  alterparam timer_high=$&high
  reset
  option method=trap abstol=1e-12 chgtol=1e-14 reltol=3e-5
  save i(vddd) v(ready) v(tick)
  tran 1u $wrapper_stop 0 20u

  * WRAPPER FIGURES ONLY FROM A RUN THAT REACHED THE END, READY AND TICKING
  let t_end = time[length(time)-1]
  let wrapper_a = 1
  let ready_end = 0
  let tick_high = 0
  let tick_low = 1
  meas tran wrapper_a avg i(vddd) from=$wrapper_from to=$wrapper_to
  meas tran ready_end find v(ready) at=$wrapper_to
  meas tran tick_high find v(tick) at=$high_probe
  meas tran tick_low find v(tick) at=$low_probe
  if t_end < 0.999*$wrapper_stop
    echo "wrapper pass stopped at $&t_end s"
  else
    if wrapper_a < 0 and ready_end > 0.9*vddd and tick_high > 0.9*vddd and tick_low < 0.1*vddd
      let wrapper_power = -wrapper_a*vddd*1e9
      let vddd_power = $shift_power_text+wrapper_power
      let power = $vdd_power_text+vddd_power
      echo "wrapper_power_nw = $&wrapper_power"
      echo "vddd_power_nw = $&vddd_power"
      echo "power_nw = $&power"
    else
      echo "wrapper not in its running state: ready $&ready_end V, tick $&tick_high V high and $&tick_low V low"
    end
  end
end
.endc
.end
