* whole timer: start-up after a supply ramp
.include ../cells/wakeup_timer.spice
.param vdd=1.8
.param vstart=0
.param ramp=100u
.param stop=11m

vdd vdd 0 pwl(0 {vstart} {ramp} {vdd})
xtimer vdd 0 clk_out wakeup_timer

* MCU INPUT
vmcu mcu 0 pwl(0 {vstart} {ramp} {vdd})
xrx_p rx clk_out mcu mcu sg13_hv_pmos w=0.6u l=0.45u
xrx_n rx clk_out 0 0 sg13_hv_nmos w=0.3u l=0.45u
cw_clk clk_out 0 30f     ; route to the MCU
cw_rx rx 0 5f            ; MCU's input gate

* The settling time is taken from the edges of clk_out by the bench's post script.
.tran 2u {stop}
.control
save v(clk_out)
* From 0.8 V every operating point method fails, and a failed source stepping leaves gmin
* (1 pS) from every node to ground for the whole run, so only the transient op is used.
* A failed direct iteration ahead of it leaves NaN behind.
optran 0 0 0 50n 10u 0
run
set wr_singlescale
wrdata clk_out.txt v(clk_out)
.endc
.end
