export DESIGN_NAME = eisrot_ctrl
export DESIGN_NICKNAME = eisrot_ctrl
export PLATFORM = ihp-sg13g2

# Paths count from the project's root, where the flow is started.
export WORK_HOME = build/flow

# SOURCES
# eisrot_cosim.sv is the simulation wrapper and stays out.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = rtl/eisrot_ctrl.sv rtl/eisrot_count.sv rtl/eisrot_fb_count.sv \
	rtl/eisrot_lock_detect.sv rtl/eisrot_regs.sv rtl/eisrot_sequencer.sv
export SDC_FILE = flow/constraint.sdc
# The platform reads the period from a literal -period, which the SDC does not give.
export ABC_CLOCK_PERIOD_IN_PS = 8000

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
# The platform's power ring needs a core of 100 um or more. At its default margin of 17.5 um
# the ring's outer vias land on the pins at the die's edge.
export CORE_UTILIZATION = 45
export CORE_MARGIN = 20
# Spread over the core, with a site between cells for pin access. On one thread the detailed
# router cleared its Metal2 shorts in 4.2 minutes, against 7.1 without the padding.
export PLACE_DENSITY = 0.5
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export MAKE_TRACKS = flow/make_tracks.tcl

# TIMING REPAIR
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = flow/fastroute.tcl
export OR_SEED = 42

# Decap cells break rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Two cores at most while the machine is shared; FLOW_CORES lifts the cap.
FLOW_CORES ?= 2
export NUM_CORES := $(shell cores=$$(nproc); echo $$(( cores < $(FLOW_CORES) ? cores : $(FLOW_CORES) )))
