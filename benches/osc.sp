* whole timer: frequency and power after start-up from the operating point
.include ../cells/wakeup_timer.spice
.param vdd=1.8
.options method=gear reltol=1e-5 abstol=1e-14 chgtol=1e-17

vdd vdd 0 {vdd}
xtimer vdd 0 clk_out wakeup_timer

* MCU INPUT
* The clock's receiver is on the MCU's own supply, so its current is not the timer's.
vmcu mcu 0 {vdd}
xrx_p rx clk_out mcu mcu sg13_hv_pmos w=0.6u l=0.45u
xrx_n rx clk_out 0 0 sg13_hv_nmos w=0.3u l=0.45u
cw_clk clk_out 0 30f     ; route to the MCU

.control
save v(clk_out) i(vdd) v(vdd)
let settle = 10e-3
echo "settle_ms = 10"
optran 0 0 0 100n 10u 0
tran 2u 20m
let supply = mean(v(vdd))
let half = supply/2
meas tran t_first when v(clk_out)=$&half rise=1 td=$&settle
meas tran t_last when v(clk_out)=$&half rise=6 td=$&settle
meas tran supply_a avg i(vdd) from=$&t_first to=$&t_last
let freq = 5e-3/(t_last-t_first)
let power = -supply_a*supply*1e9
echo "freq_khz = $&freq"
echo "power_nw = $&power"
.endc
.end
