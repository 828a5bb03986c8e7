.subckt wakeup_timer vdd vss clk_out

* REFERENCE CURRENT
* The mirror's diode node is the bias line of every block.
xmirror vdd vss bias ichg sense current_mirror
xreference vdd vss bias bias bias sense sense p1 p1b p2 p2b resistance_amplifier

* RELAXATION CORE
xthreshold vdd vss p1 p1b p2 p2b vr threshold
xcaps vdd vss ichg p1 p1b p2 p2b vc1 vc2 timing_caps
xcompare1 vdd vss vc1 vr bias phi reset comparator
xcompare2 vdd vss vc2 vr bias phib set comparator
xlatch vdd vss bias set reset phi phib phase_latch
xclock vdd vss bias phi phib p1 p1b p2 p2b clk_out clock_gen

* WIRE LOADS
cw_p1 p1 vss 30f         ; phase lines span the macro
cw_p1b p1b vss 30f
cw_p2 p2 vss 30f
cw_p2b p2b vss 30f
cw_phi phi vss 10f
cw_phib phib vss 10f
cw_bias bias vss 20f
.ends wakeup_timer

.include current_mirror.spice
.include resistance_amplifier.spice
.include threshold.spice
.include timing_caps.spice
.include comparator.spice
.include phase_latch.spice
.include clock_gen.spice
