# gasdpet benches and checks
CORNER ?= tt
CONFIG = signoff/gasdpet.toml
BENCHES = function powerup noise walk threshold scale rate linearity stab_preamp stab_shaper blr oppoint supply_step supply_dip psrr model
CROSSINGS = ss_res_low,ff_res_high,ss_hot,ff_low_hot
SKEWED = fs_typ,fs_cold,fs_hot,sf_cold,sf_hot
PYTHON_EXE ?= python3
CONFIGS = $(wildcard signoff/*.toml)

.PHONY: $(BENCHES) test layout signoff check crossings skewed

$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# the configuration register's benches, which have no corner
.PHONY: logic flow
logic flow:
	signoff sim $(CONFIG) $@

test:
	python3 tests/run_tests.py

# one script a drawn block; layout/draw.py holds the primitives they share
# The channel benches simulate each block's extraction with the fingers of
# every device merged, which runs several times faster than finger by finger.
LAYOUTS = $(filter-out layout/draw.py,$(wildcard layout/*.py))
MERGED = gasdpet_preamp gasdpet_shaper gasdpet_bias gasdpet_monitor
.PHONY: extracted
layout:
	for script in $(LAYOUTS); do $(PYTHON_EXE) $$script || exit 1; done

extracted: layout
	for cell in $(MERGED); do signoff extract signoff/$$cell.toml $$cell >/dev/null || exit 1; \
	  python3 scripts/merge_fingers.py build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; done

# every configuration in signoff/, whole. The drawn cells' own configurations
# and the channel on its schematics run on two cores beside the channel's,
# whose log is printed when it ends.
CELL_CONFIGS = $(filter-out signoff/gasdpet.toml %.limits.toml,$(CONFIGS))
signoff: extracted
	@status=0; \
	signoff run signoff/gasdpet.toml > build/signoff_gasdpet.log 2>&1 & channel=$$!; \
	for config in $(CELL_CONFIGS); do signoff run -j 2 $$config || status=1; done; \
	wait $$channel || status=1; \
	cat build/signoff_gasdpet.log; \
	exit $$status

check: test signoff

# once, outside CI: every bench but the mismatch runs, at the crossings
crossings:
	signoff sim crossings/gasdpet_crossings.toml function powerup noise walk scale rate linearity stab_preamp stab_shaper blr oppoint supply_step supply_dip psrr --corner $(CROSSINGS) --samples 0 -j 8 | tee build/crossings.txt

# once, outside CI: the whole channel at the kit's skewed corners
skewed:
	signoff sim crossings/gasdpet_crossings.toml function powerup supply_dip --corner $(SKEWED) --samples 0 -j 8 | tee build/skewed.txt

# once, outside CI: long records on the channel model with the committed tt parameters, in Icarus and Verilator
.PHONY: trains histograms
trains histograms:
	python3 scripts/model_records.py $@

# once, outside CI: the datasheet's data benches, the walk and model benches, then doc/datasheet/*.png
# Each bench runs on its own, because the plots read its run folder by name.
DATASHEET = datasheet/gasdpet_datasheet.toml
DATASHEET_CORNERS = tt,ss_cold,ff_hot
.PHONY: datasheet
datasheet:
	signoff sim $(DATASHEET) pulse_shape --corner tt --samples 0
	for bench in enc_sweep threshold_sweep pulse_threshold settling stab_sweep walk; do signoff sim $(DATASHEET) $$bench --corner $(DATASHEET_CORNERS) --samples 0 -j 2 || exit 1; done
	python3 scripts/datasheet_plots.py pulse_shape enc threshold settling phase_margin
	signoff sim $(CONFIG) model --corner $(DATASHEET_CORNERS) --samples 0 -j 2
	python3 scripts/model_threshold.py tt ss_cold ff_hot
	python3 scripts/datasheet_plots.py hit_time pulse_threshold
