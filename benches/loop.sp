* loop gain of the reference, opened at the pass device's gate
* tools/loop_bench.py puts the corner's header and the cells here, with the resistance amplifier
* flattened and two ports added: pass_in, the pass device's gate apart from pass_gate, and
* store_in, the nulling amplifier's store input apart from store.
* The operating point of this high-gain loop needs more iterations and a smaller gmin.
.options method=gear reltol=1e-4 itl1=1000 gmin=1e-14

vdd vdd 0 {vdd}

* REFERENCE AS WIRED IN WAKEUP_TIMER
* The mirror's diode node is iref, bias_main and bias_null at once. vpass meters the pass current.
xmirror vdd 0 bias ichg sense current_mirror
vcharge ichg 0 {vdd/3}
vpass bias iref 0
xdut vdd 0 iref bias bias sense sense p1 p1b p2 p2b pass_in store_in resistance_amplifier

* LOOP BREAKS
vloop pass_in xdut.pass_gate dc 0 ac 1
vstore store_in xdut.store dc 0 ac 0

* HELD NODES
* beta sits on its tap through the on resistance of the output T-switch. hold and store take
* their DC point from the nulling amplifier's outputs and float above 1 Hz.
vbeta beta_src 0 {vdd/56}
rbeta xdut.beta beta_src 1meg
rtap_a xdut.tap_a beta_src 1e12
rtap_b xdut.tap_b beta_src 1e12
lhold xdut.hold xdut.null_out 1e12
lhold_ref xdut.hold_ref xdut.null_ref 1e12
lstore xdut.store xdut.null_out 1e12
lstore_ref xdut.store_ref xdut.null_ref 1e12

* PHASES
* Held static in one phase at a time through the clock generator's output resistance.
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

.control
set num_threads=1
set numdgt=10

* P1, NULLING AMPLIFIER AUTO-ZEROED
op
let pass_current_na = i(vpass)*1e9
print pass_current_na
let supply = v(vdd)
set supply = "$&supply"
ac dec 40 1 1meg
let loop_gain = -v(xdut.pass_gate)/v(pass_in)
wrdata loop_p1.txt loop_gain

* NULLING AMPLIFIER'S OWN AUTO-ZERO LOOP, STILL IN P1
alter vloop acmag = 0
alter vstore acmag = 1
ac dec 40 1 1meg
let loop_gain = -v(xdut.store)/v(store_in)
wrdata loop_null.txt loop_gain

* P2, NULLING LOOP CLOSED
alter vloop acmag = 1
alter vstore acmag = 0
alter vp1 dc = 0
alter vp1b dc = $supply
alter vp2 dc = $supply
alter vp2b dc = 0
ac dec 40 1 1meg
let loop_gain = -v(xdut.pass_gate)/v(pass_in)
wrdata loop_p2.txt loop_gain
.endc
.end
