* VDD to VDDD level shifter: delay, levels and leakage into a standard-cell clock pin
.include ../cells/level_down.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.8
.param vddd=1.2

vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vshift vddd_shift 0 {vddd}     ; the shifter's own supply, for its leakage

* TIMER OUTPUT
* A copy of the clock generator's output buffer with its wire, driven by a clean phase.
vphase g1 0 pulse({vdd} 0 10u 20n 20n 20u 40u)
xclk_p clk_out g1 vdd vdd sg13_hv_pmos w=0.3u l=1u
xclk_n clk_out g1 0 0 sg13_hv_nmos w=0.3u l=2u
cw_clk clk_out 0 50f

* SHIFTER INTO A FLIP-FLOP CLOCK PIN
xshift vddd_shift 0 clk_out out level_down
xload q qn out 0 vddd vddd 0 sg13g2_dfrbp_1

* POWER-UP ORDERS
* One copy sees VDDD first with the timer unpowered, the other sees clk_out high before
* VDDD comes up. Each has its own supply so the main copy is untouched.
vddd_first vddd_a 0 pwl(0 0 10u {vddd})
xfirst vddd_a 0 0 out_a level_down
xload_a qa qna out_a 0 vddd_a vddd_a 0 sg13g2_dfrbp_1
vdd_first vddd_b 0 pwl(0 0 50u 0 60u {vddd})
vin_b in_b 0 {vdd}
xsecond vddd_b 0 in_b out_b level_down
xload_b qb qnb out_b 0 vddd_b vddd_b 0 sg13g2_dfrbp_1

.csparam vdd={vdd}
.csparam vddd={vddd}
.control
save v(clk_out) v(out) v(out_a) v(out_b) i(vshift)
tran 2n 100u 0 200n
let vmid = vdd/2
let dmid = vddd/2
meas tran t_in_rise when v(clk_out)=$&vmid rise=1 td=25u
meas tran t_out_rise when v(out)=$&dmid rise=1 td=25u
meas tran t_in_fall when v(clk_out)=$&vmid fall=1 td=25u
meas tran t_out_fall when v(out)=$&dmid fall=1 td=25u
let delay_rise = (t_out_rise-t_in_rise)*1e9
let delay_fall = (t_out_fall-t_in_fall)*1e9
* The input stage trips near VDDD/2, below VDD/2, so a rising edge can come out early
let delay = max(abs(delay_rise), abs(delay_fall))
echo "delay_rise_ns = $&delay_rise"
echo "delay_fall_ns = $&delay_fall"
echo "delay_ns = $&delay"

* Levels and static current in each state, away from the edges
meas tran out_high find v(out) at=68u
meas tran out_low find v(out) at=48u
meas tran supply_high avg i(vshift) from=65u to=69u
meas tran supply_low avg i(vshift) from=45u to=49u
let high_drop = 100*(vddd-out_high)/vddd
let low_rise = 100*out_low/vddd
let leak_high = -supply_high*vddd*1e12
let leak_low = -supply_low*vddd*1e12
echo "high_drop_pct = $&high_drop"
echo "low_rise_pct = $&low_rise"
echo "leak_high_pw = $&leak_high"
echo "leak_low_pw = $&leak_low"

* Power-up orders: the output must sit at the input's level once both supplies are up
meas tran first_out find v(out_a) at=40u
meas tran second_out find v(out_b) at=90u
let first_low = 100*first_out/vddd
let second_high = 100*(vddd-second_out)/vddd
echo "vddd_first_low_pct = $&first_low"
echo "vdd_first_high_drop_pct = $&second_high"
.endc
.end
