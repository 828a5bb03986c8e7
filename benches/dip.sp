* whole timer: restart after a supply dip that stops the reference current
.include ../cells/wakeup_timer.spice
.param vdd=1.8
.param run=3m
.param low=3m
.param stop=19m

* SUPPLY
* Up in 100 us, running for 3 ms, down to 0.4 V in 10 us, held there for 3 ms and back
* in 100 us. The power-on hold never resets at 0.4 V.
vdd vdd 0 pwl(0 0 100u {vdd} {run} {vdd} {run+10u} 0.4 {run+low} 0.4 {run+low+100u} {vdd})
xtimer vdd 0 clk_out wakeup_timer

* MCU INPUT
vmcu mcu 0 {vdd}
xrx_p rx clk_out mcu mcu sg13_hv_pmos w=0.6u l=0.45u
xrx_n rx clk_out 0 0 sg13_hv_nmos w=0.3u l=0.45u
cw_clk clk_out 0 30f     ; route to the MCU
cw_rx rx 0 5f            ; MCU's input gate

* The settling time after the supply returns is taken from the edges of clk_out by the post script.
.tran 2u {stop}
.control
save v(clk_out) v(xtimer.sense)
run
meas tran sense_low find v(xtimer.sense) at=5.9m
let sense_mv = sense_low*1e3
echo "sense_in_dip_mv = $&sense_mv"
set wr_singlescale
wrdata clk_out.txt v(clk_out)
.endc
.end
