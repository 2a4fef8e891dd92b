# gasdpet benches and checks
CORNER ?= tt
CONFIG = signoff/gasdpet.toml
BENCHES = function powerup noise walk threshold scale rate linearity stab_preamp stab_shaper blr oppoint
CROSSINGS = ss_res_low,ff_res_high,ss_hot,ff_low_hot
PYTHON_EXE ?= python3
CONFIGS = $(wildcard signoff/*.toml)

.PHONY: $(BENCHES) test layout signoff check crossings

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

test:
	python3 tests/run_tests.py

layout:
	$(PYTHON_EXE) layout/disc.py

# every configuration in signoff/, whole; the first failure stops the run
signoff: layout
	for config in $(filter-out %.limits.toml,$(CONFIGS)); do signoff run $$config || exit 1; done

check: test signoff

# once, outside CI: every bench but the mismatch runs, at the crossings
crossings:
	signoff sim crossings/gasdpet_crossings.toml function powerup noise walk scale rate linearity stab_preamp stab_shaper blr oppoint --corner $(CROSSINGS) --samples 0 -j 8 | tee build/crossings.txt
