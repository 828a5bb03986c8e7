* whole timer: frequency and power after start-up from the operating point
.include ../cells/wakeup_timer.spice
.param vdd=1.8
.param settle=5.6m
.param stop=8.1m

vdd vdd 0 {vdd}
xtimer vdd 0 clk_out wakeup_timer

* MCU INPUT
* The clock's receiver is on the MCU's own supply, so its current is not the timer's.
vmcu mcu 0 {vdd}
xrx_p rx clk_out mcu mcu sg13_hv_pmos w=0.6u l=0.45u
xrx_n rx clk_out 0 0 sg13_hv_nmos w=0.3u l=0.45u
cw_clk clk_out 0 30f     ; route to the MCU
cw_rx rx 0 5f            ; MCU's input gate

* The settle window covers every corner's start-up to 0.03 %, one period follows it.
.csparam settle={settle}
.csparam stop={stop}
.control
save v(clk_out) i(vdd) v(vdd)
* The transient operating point takes 50 ns steps. With 100 ns steps every node went to
* NaN at fast process, 2.0 V and 0 C.
optran 0 0 0 50n 10u 0
tran 2u $&stop
let supply = mean(v(vdd))
let half = supply/2
let t_first = 0
let t_last = 0
meas tran t_first when v(clk_out)=$&half rise=1 td=$&settle
meas tran t_last when v(clk_out)=$&half rise=2 td=$&settle
if t_last > t_first
  meas tran supply_a avg i(vdd) from=$&t_first to=$&t_last
  let freq = 1e-3/(t_last-t_first)
  let power = -supply_a*supply*1e9
  let settle_ms = settle*1e3
  echo "settle_ms = $&settle_ms"
  echo "freq_khz = $&freq"
  echo "power_nw = $&power"
end
.endc
.end
