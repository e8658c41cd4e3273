# Sequencer on sky130hd

SEQUENCER_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
PDK_ROOT ?= /opt/pdk
SEQUENCER_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(SEQUENCER_FLOW)/../rtl/sequencer.sv
export SDC_FILE = $(SEQUENCER_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair at the 1.4 V slow and the 1.95 V fast corner. At 1.4 V the cells are
# slower at -40 C than at 100 C, so the cold view is the slow corner. The cold
# fast view also leaves less hold slack than the hot one.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SEQUENCER_LIB)/sky130_fd_sc_hd__ss_n40C_1v40.lib
export FAST_LIB_FILES = $(SEQUENCER_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# The block is a few hundred square microns, and the platform's met5 straps need
# a core wider than their 27.2 um pitch, so the floorplan is fixed rather than
# derived from a utilisation.
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.6
