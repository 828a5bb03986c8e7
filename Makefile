CONFIG := signoff/tick.toml
CORNER ?= tt
BENCHES := osc tempco line startup dip discharge loop mismatch mirror hold_vr hold_ra refamp comparator latch clockgen model

CROSSINGS := slow_cold_2v0 fast_hot_1v6 ss_bcs ff_wcs
CROSSING_BENCHES := osc mirror refamp hold_ra hold_vr comparator latch clockgen

.PHONY: run test signoff ci lock gds crossings tempco-mismatch model-sweeps $(BENCHES) $(addprefix crossings-,$(CROSSING_BENCHES))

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
