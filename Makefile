CONFIG := signoff/tick.toml
CORNER ?= tt
BENCHES := osc tempco line startup dip discharge loop mismatch mirror hold_vr hold_ra refamp comparator latch clockgen model

CROSSINGS := slow_cold_2v0 fast_hot_1v6 ss_bcs ff_wcs
CROSSING_BENCHES := osc loop mirror refamp hold_ra hold_vr comparator latch clockgen level_down

.PHONY: run test signoff ci lock gds crossings tempco-mismatch logic flow wrapper-spice model-sweeps plots $(BENCHES) $(addprefix crossings-,$(CROSSING_BENCHES))

# Whole timer at typical: frequency and power
run:
	signoff sim $(CONFIG) osc --corner tt

# One bench at one corner (make comparator CORNER=slow_cold)
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

test:
	python3 -m unittest discover -s tests -v

signoff:
	signoff run $(CONFIG)

lock:
	rsync -rl --exclude pending ../shared/lock/ .

ci:
	bash .ci/run

# Crossing corners, outside CI (make -j8 crossings): one bench at every crossing a target,
# because two runs of one bench would share a run folder
crossings: $(addprefix crossings-,$(CROSSING_BENCHES))

$(addprefix crossings-,$(CROSSING_BENCHES)): crossings-%:
	mkdir -p build/crossings
	status=0; for corner in $(CROSSINGS); do \
	    signoff sim crossings/tick.toml $* --corner $$corner > build/crossings/$*-$$corner.log 2>&1 \
	        || { echo "$* at $$corner failed, see build/crossings/$*-$$corner.log"; status=1; }; \
	done; exit $$status

# Temperature coefficient of three mismatch samples at tt, outside CI
tempco-mismatch:
	mkdir -p build/crossings
	signoff sim crossings/tick.toml tempco --corner tt -j 4 > build/crossings/tempco-mismatch.log 2>&1

# Model over 0 to 70 C and 1.6 to 2.0 V at each corner, with whole-timer runs at a few points,
# outside CI (about 2.5 CPU-hours; build/model-sweeps)
model-sweeps:
	python3 model/sweeps.py -j 2

# Layout of the resistance amplifier, drawn afresh by its klayout.db script (build/gds)
gds:
	KLAYOUT_PATH=$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/resistance_amplifier.py

# DIGITAL WRAPPER
KIT_CELLS := $${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell
WRAPPER := build/wrapper
ROUTED := $(WRAPPER)/flow/results/ihp-sg13g2/tick_ctrl/base/6_final.v

# RTL testbench and the flow, as signoff runs them
logic flow:
	signoff sim $(CONFIG) $@

# Routed netlist of tick_ctrl in the kit's standard-cell SPICE, for the leakage run in osc
wrapper-spice:
	flow/run.sh $(WRAPPER)/flow
	yosys -q -p "read_liberty -lib $(KIT_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib; \
	    read_verilog $(ROUTED); hierarchy -check -top tick_ctrl; write_json $(WRAPPER)/tick_ctrl.json"
	python3 tools/netlist_spice.py $(WRAPPER)/tick_ctrl.json $(KIT_CELLS)/spice/sg13g2_stdcell.spice \
	    --ports clk_timer,rst_n,enable,ready,tick --load clk_timer --comment "tick_ctrl as routed by flow/run.sh" -o $(WRAPPER)/tick_ctrl.spice

# Datasheet plots from the last signoff run of tick.toml and the model's sweeps
plots:
	python3 tools/datasheet_plots.py build/signoff/tick --sweeps build/model-sweeps/sweeps.csv --out doc
