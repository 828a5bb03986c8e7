* loop gain of the reference amplifier, broken between sense and fb
.include ../cells/resistance_amplifier.spice
.param vdd=1.8
* The operating point of the open loop needs more iterations and a smaller gmin.
.options method=gear reltol=1e-4 itl1=1000 gmin=1e-14

vdd vdd 0 {vdd}

* MIRROR STAND-IN
.subckt mirror_standin vdd iref gate
xdiode iref gate vdd vdd sg13_hv_pmos w=50u l=10u
.ends mirror_standin

xmirror vdd iref_meter iref_meter mirror_standin
vmeter iref_meter iref 0
xdut vdd 0 iref bias_main bias_null sense fb p1 p1b p2 p2b resistance_amplifier

* BIAS LINES
xbias_main bias_main bias_main vdd vdd sg13_hv_pmos w=50u l=10u
ibias_main bias_main 0 {4n*vdd/1.8}
xbias_null bias_null bias_null vdd vdd sg13_hv_pmos w=50u l=10u
ibias_null bias_null 0 {4n*vdd/1.8}

* LOOP BREAK
* Closed at DC through the inductor, opened above 1 Hz, driven at fb through the capacitor.
lbreak sense fb 1e12
cinject fb inject 1
vinject inject 0 dc 0 ac 1

* NULLING AMPLIFIER ALONE, AUTO-ZERO LOOP OPENED
* The second instance sits in p1, inputs at the settled beta, store loop broken at the gate.
xbias_open bias_open bias_open vdd vdd sg13_hv_pmos w=50u l=10u
ibias_open bias_open 0 {4n*vdd/1.8}
vbeta_open beta_open 0 {vdd/56}
vp1_open p1_open 0 {vdd}
xnull_open vdd 0 bias_open beta_open beta_open p1_open 0 0 p1_open null_open null_ref_open
+ store_open gate_open store_ref_open resistance_amplifier_null
lbreak_null store_open gate_open 1e12
cinject_null gate_open inject_null 1
vinject_null inject_null 0 dc 0 ac 0

* PHASES
* Held static in one phase at a time. The control block switches them.
vp1 p1_src 0 {vdd}
vp2 p2_src 0 0
vp1b p1b_src 0 0
vp2b p2b_src 0 {vdd}
rp1 p1_src p1 10k
rp2 p2_src p2 10k
rp1b p1b_src p1b 10k
rp2b p2b_src p2b 10k
cp1 p1 0 90f
cp2 p2 0 90f
cp1b p1b 0 90f
cp2b p2b 0 90f

* DC PATHS FOR HELD NODES
* 1 Tohm from a bench source at the settled voltage, so the operating point is the
* one the clocked circuit holds. The hold pair shares one source, which leaves the
* main amplifier at its own offset in p1. The store sources are set from the p1 point.
vtap tap_src 0 {vdd/56}
rtap_a xdut.tap_a tap_src 1e12
rtap_b xdut.tap_b tap_src 1e12
vhold hold_src 0 {null_guess}
rhold xdut.hold hold_src 1e12
rhold_ref xdut.hold_ref hold_src 1e12
vstore store_src 0 {null_guess}
rstore xdut.store store_src 1e12
vstore_ref store_ref_src 0 {null_guess}
rstore_ref xdut.store_ref store_ref_src 1e12

* STARTING GUESS
* The operating point of this high-gain loop converges only from near the answer. The
* guesses follow the corner table, where the supply rises from slow to fast process.
.param gate_guess={0.495-0.41*(vdd-1.8)}
.param stage_guess={0.40-0.45*(vdd-1.8)}
.param null_guess={0.423-0.47*(vdd-1.8)}
.nodeset v(sense)={vdd/56} v(fb)={vdd/56} v(xdut.beta)={vdd/56} v(xdut.pass_gate)={gate_guess}
.nodeset v(xdut.stage1_out)={stage_guess} v(xdut.stage1_ref)={stage_guess}
.nodeset v(xdut.null_out)={null_guess} v(xdut.null_ref)={null_guess}
.nodeset v(xdut.hold)={null_guess} v(xdut.hold_ref)={null_guess}
.nodeset v(xdut.store)={null_guess} v(xdut.store_ref)={null_guess}
.nodeset v(null_open)={null_guess} v(null_ref_open)={null_guess} v(store_open)={null_guess}
.nodeset v(gate_open)={null_guess} v(store_ref_open)={null_guess}

.control
* Values that must outlive a plot are kept as variables. The p1 analysis runs on the
* circuit of the first operating point, so it starts from a point known to converge.

* P1, NULLING AMPLIFIER AUTO-ZEROED
op
let supply = v(vdd)
set supply = "$&supply"
let pass = i(vmeter)
set pass = "$&pass"
let store = v(xdut.store)
let store_ref = v(xdut.store_ref)
set store = "$&store"
set store_ref = "$&store_ref"
ac dec 20 1 1meg
let gain = -v(sense)/v(fb)
let gain_db = db(gain)
let phase = 180/pi*cph(gain)
meas ac ugf_p1 when gain_db=0 fall=1
meas ac phase_p1 find phase at=ugf_p1
set ugf_p1 = "$&ugf_p1"
set phase_p1 = "$&phase_p1"

* P2, NULLING LOOP CLOSED
alter vstore dc = $store
alter vstore_ref dc = $store_ref
alter vp1 dc = 0
alter vp1b dc = $supply
alter vp2 dc = $supply
alter vp2b dc = 0
ac dec 20 1 1meg
let gain = -v(sense)/v(fb)
let gain_db = db(gain)
let phase = 180/pi*cph(gain)
meas ac ugf_p2 when gain_db=0 fall=1
meas ac phase_p2 find phase at=ugf_p2

set ugf_p2 = "$&ugf_p2"
set phase_p2 = "$&phase_p2"

* NULLING AMPLIFIER'S OWN AUTO-ZERO LOOP
alter vinject acmag = 0
alter vinject_null acmag = 1
ac dec 20 1 1meg
let gain = -v(store_open)/v(gate_open)
let gain_db = db(gain)
let phase = 180/pi*cph(gain)
meas ac ugf_null when gain_db=0 fall=1
meas ac phase_null find phase at=ugf_null

let margin_p1 = 180 + $phase_p1
let margin_p2 = 180 + $phase_p2
let margin_null = 180 + phase_null
let phase_margin_deg = min(margin_p1, min(margin_p2, margin_null))
let ugf_khz = max($ugf_p1, $ugf_p2)/1e3
let ugf_null_khz = ugf_null/1e3
let pass_current_na = $pass*1e9
echo "phase_margin_deg = $&phase_margin_deg"
echo "ugf_khz = $&ugf_khz"
echo "pass_current_na = $&pass_current_na"
echo "phase_margin_p1_deg = $&margin_p1"
echo "phase_margin_p2_deg = $&margin_p2"
echo "phase_margin_null_deg = $&margin_null"
echo "ugf_null_khz = $&ugf_null_khz"
.endc
.end
