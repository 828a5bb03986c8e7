CONFIG := signoff/tick.toml
CORNER ?= tt
BENCHES := osc tempco line startup dip discharge loop mismatch mirror hold_vr hold_ra refamp comparator latch clockgen

.PHONY: run test signoff ci lock gds $(BENCHES)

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

# Layout of the resistance amplifier, drawn afresh by its klayout.db script (build/gds)
gds:
	KLAYOUT_PATH=$${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/resistance_amplifier.py
