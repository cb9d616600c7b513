# Llacyra logic on sky130hd, for the stock OpenROAD flow

LLACYRA_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LLACYRA_RTL := $(abspath $(LLACYRA_FLOW)/../rtl)
SKY130HD_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = llacyra_logic
export PLATFORM = sky130hd

# design
export VERILOG_FILES = $(addprefix $(LLACYRA_RTL)/,reset_sync.sv sequencer.sv \
	calibration.sv code_assembly.sv llacyra_logic.sv)
export SYNTH_HDL_FRONTEND = slang
export VERILOG_TOP_PARAMS = WAIT_CLOCKS 32 CAL_PAIRS 16
export SDC_FILE = $(LLACYRA_FLOW)/llacyra_logic.sdc

# Timing is repaired at both ends of the supply and temperature range. The kit
# has no Liberty at 1.71 V or 1.89 V, so the views just outside the
# converter's corners are taken: 1.60 V at 100 C and 1.95 V at -40 C.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 40
export TNS_END_PERCENT = 100
