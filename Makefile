# gasdpet benches and checks
CORNER ?= tt
CONFIG = signoff/gasdpet.toml
BENCHES = function powerup noise walk threshold scale rate linearity stab_preamp stab_shaper blr oppoint
CROSSINGS = ss_res_low,ff_res_high,ss_hot,ff_low_hot
PYTHON_EXE ?= python3
DRAWN = thresh
CONFIGS = $(wildcard signoff/*.toml)

.PHONY: $(BENCHES) test layout signoff check crossings

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

test:
	python3 tests/run_tests.py

layout:
	for script in $(DRAWN); do $(PYTHON_EXE) layout/$$script.py || exit 1; done

# every configuration in signoff/, whole; the first failure stops the run
signoff: layout
	for config in $(filter-out %.limits.toml,$(CONFIGS)); do signoff run $$config || exit 1; done

check: test signoff

# once, outside CI: every bench but the mismatch run at the crossings
crossings:
	signoff sim crossings/gasdpet_crossings.toml function powerup noise walk scale rate linearity stab_preamp stab_shaper blr oppoint --corner $(CROSSINGS) -j 8 | tee build/crossings.txt
