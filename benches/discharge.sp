* whole timer: restart after every fraction tap is discharged while the supply stays up
.include ../cells/wakeup_timer.spice
.param vdd=1.8
.param run=6m
.param pulse=20u
.param stop=19m

vdd vdd 0 pwl(0 0 100u {vdd})
xtimer vdd 0 clk_out wakeup_timer

* MCU INPUT
vmcu mcu 0 {vdd}
xrx_p rx clk_out mcu mcu sg13_hv_pmos w=0.6u l=0.45u
xrx_n rx clk_out 0 0 sg13_hv_nmos w=0.3u l=0.45u
cw_clk clk_out 0 30f     ; route to the MCU
cw_rx rx 0 5f            ; MCU's input gate

* DISCHARGE SWITCHES
* Each switch empties its tap within a few us. Off, it leaks about as much as a tap's own
* switch, which droops a tap by less than 0.001 % over a half period at 27 C (hold_vr).
vkill kill_src 0 pwl(0 0 {run} 0 {run+100n} {vdd} {run+pulse} {vdd} {run+pulse+100n} 0)
rkill kill_src kill 10k
xkill_beta_a xtimer.xreference.tap_a kill 0 0 sg13_hv_nmos w=1u l=2u
xkill_beta_b xtimer.xreference.tap_b kill 0 0 sg13_hv_nmos w=1u l=2u
xkill_vr_a xtimer.xthreshold.tap_a kill 0 0 sg13_hv_nmos w=1u l=2u
xkill_vr_b xtimer.xthreshold.tap_b kill 0 0 sg13_hv_nmos w=1u l=2u

* The settling time after the discharge is taken from the edges of clk_out by the post script.
.csparam run={run}
.csparam pulse={pulse}
.tran 2u {stop}
.control
save v(clk_out) v(xtimer.sense) v(xtimer.vr) v(xtimer.xreference.tap_a) v(xtimer.xreference.tap_b)
run
let held = run+pulse-100e-9
let later = run+pulse+100e-6
meas tran beta_a find v(xtimer.xreference.tap_a) at=$&held
meas tran beta_b find v(xtimer.xreference.tap_b) at=$&held
meas tran vr_low find v(xtimer.vr) at=$&held
meas tran sense_low find v(xtimer.sense) at=$&later
let beta_a_mv = 1e3*beta_a
let beta_b_mv = 1e3*beta_b
let vr_mv = 1e3*vr_low
let sense_mv = 1e3*sense_low
echo "tap_a_at_release_mv = $&beta_a_mv"
echo "tap_b_at_release_mv = $&beta_b_mv"
echo "vr_at_release_mv = $&vr_mv"
echo "sense_100us_later_mv = $&sense_mv"
set wr_singlescale
wrdata clk_out.txt v(clk_out)
.endc
.end
