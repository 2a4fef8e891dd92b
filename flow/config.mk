# OpenROAD flow settings of the configuration register (sky130hd)
export DESIGN_NAME = gasdpet_config
export PLATFORM    = sky130hd

export VERILOG_FILES = $(GASDPET_ROOT)/rtl/gasdpet_config.sv
export SDC_FILE      = $(GASDPET_ROOT)/flow/gasdpet_config.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners
# No library is characterised at the channel's 1.62 V and 1.98 V ends, so we
# take the nearest ones outside the range: 1.60 V and 1.95 V, both at -40 C.
# At 1.60 V the cold ss library is slower than the hot one (temperature
# inversion), so -40 C is the slow end.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# repair
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100
