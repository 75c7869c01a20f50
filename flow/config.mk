# SAR register on sky130hd, for the stock OpenROAD flow
PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sar_logic
export DESIGN_NICKNAME = sar_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sar_logic.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
# The flow's OPENROAD_CLKGATE becomes the kit's dlclkp only with this define.
export VERILOG_DEFINES = -D OPENROAD_CLKGATE

# small die
# The die's width must keep the met4 stripes clear of the met3 pins on the right
# edge. At 35% the die was 71.2 um wide, the last VSS stripe's via stacks sat 0.2 um
# from the pins' metal, and the router spent ten minutes on three spacing violations
# there. At 30% the die is 76.8 um wide and that stripe is 6 um from the pins.
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.55

# repair at both ends of the supply and temperature range
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.15
export SETUP_SLACK_MARGIN = 0.1

# plain instance names, which Icarus needs to take the delays
export SYNTH_HIER_SEPARATOR = _
# Outputs leave straight from their flops, to keep within 2.5 ns of the clock.
export BUFFER_PORTS_ARGS = -inputs
export PRE_CTS_TCL = $(PROJECT_ROOT)/flow/cts.tcl
# The area script gives smaller decodes, which toggle less. Every path but the
# outputs and comp_q has most of a clock period to spare.
export ABC_AREA = 1
