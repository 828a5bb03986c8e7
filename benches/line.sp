* whole timer: line sensitivity, box method over 1.6, 1.8 and 2.0 V
.include ../cells/wakeup_timer.spice
.param vdd=1.8
.param settle=5.6m
.param stop=8.1m

vdd vdd 0 {vdd}
xtimer vdd 0 clk_out wakeup_timer

* MCU INPUT
vmcu mcu 0 {vdd}
xrx_p rx clk_out mcu mcu sg13_hv_pmos w=0.6u l=0.45u
xrx_n rx clk_out 0 0 sg13_hv_nmos w=0.3u l=0.45u
cw_clk clk_out 0 30f     ; route to the MCU
cw_rx rx 0 5f            ; MCU's input gate

* Each supply starts from its own operating point at the corner's temperature, then the
* settle window is discarded and the next full period is measured.
.csparam settle={settle}
.csparam stop={stop}
.control
save v(clk_out) v(vdd)
let settle_ms = settle*1e3
echo "settle_ms = $&settle_ms"
foreach tenths 16 18 20
  let volts = $tenths/10
  alter vdd dc=$&volts
  alter vmcu dc=$&volts
  * The transient operating point takes 50 ns steps. With 100 ns steps every node went to
  * NaN at fast process, 2.0 V and 0 C.
  optran 0 0 0 50n 10u 0
  tran 2u $&stop
  let half = mean(v(vdd))/2
  let t_first = 0
  let t_last = 0
  meas tran t_first when v(clk_out)=$&half rise=1 td=$&settle
  meas tran t_last when v(clk_out)=$&half rise=2 td=$&settle
  if t_last > t_first
    let freq = 1e-3/(t_last-t_first)
    echo "freq_khz_at_$tenths = $&freq"
    set freq_$tenths = "$&freq"
  end
end
if $?freq_16 & $?freq_18 & $?freq_20
  compose span values $freq_16 $freq_18 $freq_20
  let ls = 100*(vecmax(span)-vecmin(span))/($freq_18*0.4)
  echo "ls_pct_per_v = $&ls"
end
.endc
.end
