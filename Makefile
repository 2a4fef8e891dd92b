# gasdpet benches and checks
CORNER ?= tt
CONFIG = signoff/gasdpet.toml
BENCHES = function noise walk threshold rate linearity stab_preamp stab_shaper blr

.PHONY: $(BENCHES) test signoff check

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

test:
	python3 tests/run_tests.py

signoff:
	signoff run $(CONFIG)

check: test signoff
