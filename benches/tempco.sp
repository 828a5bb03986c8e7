* whole timer: temperature coefficient, box method over 0, 27 and 70 C
.include ../cells/wakeup_timer.spice
.param vdd=1.8
.options method=gear reltol=1e-5 abstol=1e-14 chgtol=1e-17

vdd vdd 0 {vdd}
xtimer vdd 0 clk_out wakeup_timer

* MCU INPUT
vmcu mcu 0 {vdd}
xrx_p rx clk_out mcu mcu sg13_hv_pmos w=0.6u l=0.45u
xrx_n rx clk_out 0 0 sg13_hv_nmos w=0.3u l=0.45u
cw_clk clk_out 0 30f     ; route to the MCU

* Each temperature starts from its own operating point, then a settle window is discarded.
.control
save v(clk_out) v(vdd)
let settle = 10e-3
echo "settle_ms = 10"
foreach celsius 0 27 70
  set temp = $celsius
  optran 0 0 0 100n 10u 0
  tran 2u 20m
  let half = mean(v(vdd))/2
  meas tran t_first when v(clk_out)=$&half rise=1 td=$&settle
  meas tran t_last when v(clk_out)=$&half rise=6 td=$&settle
  let freq = 5e-3/(t_last-t_first)
  echo "freq_khz_at_$celsius = $&freq"
  set freq_$celsius = "$&freq"
end
compose span values $freq_0 $freq_27 $freq_70
let tc = 1e6*(vecmax(span)-vecmin(span))/($freq_27*70)
echo "tc_ppm_per_c = $&tc"
.endc
.end
