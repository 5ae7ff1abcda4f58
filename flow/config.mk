FINTANK_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
FINTANK_RTL  := $(abspath $(FINTANK_FLOW)/../rtl)

export DESIGN_NAME     ?= fintank_cal
export DESIGN_NICKNAME ?= $(DESIGN_NAME)
export PLATFORM         = sky130hd

# SOURCES
export VERILOG_FILES ?= $(FINTANK_RTL)/fintank_counter_pkg.sv \
                        $(FINTANK_RTL)/fintank_counter.sv \
                        $(FINTANK_RTL)/fintank_prescaler.sv \
                        $(FINTANK_RTL)/fintank_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FINTANK_FLOW)/fintank_cal.sdc

# CORNERS
FINTANK_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(FINTANK_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(FINTANK_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# The flow repairs at ss_100C_1v60 only, and the prescaler's DIV flops are slower at ss_n40C_1v60 (0.52
# against 0.40 ns of setup slack in the flow bench), so the repair keeps a margin for the cold corner.
export SETUP_SLACK_MARGIN = 0.7

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.55

# SYNTHESIS
# The kit's half-adder map builds the DIV counter's incrementer as a ripple chain.
export ADDER_MAP_FILE :=
