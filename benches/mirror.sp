* reference mirror ratio over the ramp and start-up current with the loop dead
.include ../cells/current_mirror.spice
.param vdd=1.8
.param iref={4n*vdd/1.8}
.param vbeta={vdd/56}

* RATIO OVER THE TIMING RAMP
* The resistor node sits at V_beta, as in operation, so the start-up path is idle.
vdd vdd 0 {vdd}
xmirror vdd 0 gate out sense current_mirror
isink gate 0 {iref}
vsense sense 0 {vbeta}
vout out 0 0.3

* DEAD LOOP
* Nothing draws from the diode and the resistor node is at 0 V, as with the beta taps
* discharged. The start-up path alone sets the charging current.
* It has its own supply, ramped from 0 V as at power-up. The operating point of a dead
* copy on the full supply is bistable and ngspice's solver failed on it at slow_cold.
vdd2 vdd2 0 pwl(0 0 10u {vdd})
xdead vdd2 0 gate2 out2 0 current_mirror
vout2 out2 0 0.3

* RELEASE AT HIGH CURRENT
* The resistor node at the lowest V_beta of the corners while the diode carries up to
* twice the injector's current. The start-up path must stay off all the way.
xhigh vdd 0 gate3 out3 sense3 current_mirror
vsense3 sense3 0 {1.6/56}
isink3 gate3 0 {iref}
vout3 out3 0 0.3

.control
op
let gate_v = v(vdd)-v(gate)
echo "gate_vgs_v = $&gate_v"
let kick = v(xmirror.kick)
echo "kick_alive_v = $&kick"
dc vout 0 0.8 0.05
let ratio = i(vout)/(4n*v(vdd)/1.8)
meas dc ratio_lo find ratio at=0.05
meas dc ratio_hi find ratio at=0.7
let spread = 100*abs(ratio_hi-ratio_lo)/ratio_lo
echo "ratio_spread_pct = $&spread"
tran 1u 300u
meas tran dead_a avg i(vout2) from=250u to=300u
let dead = dead_a*1e9
echo "dead_charge_na = $&dead"
dc isink3 2n 300n 2n
let kick_high = 100*vecmax(v(xhigh.kick))/v(vdd)[0]
echo "kick_at_high_current_pct = $&kick_high"
.endc
.end
