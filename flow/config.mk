export DESIGN_NAME = freq_counter
export DESIGN_NICKNAME = freq_counter
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES ?= $(abspath $(FLOW_DIR)/../rtl/freq_counter.sv)
export SDC_FILE = $(FLOW_DIR)/freq_counter.sdc
export SYNTH_HDL_FRONTEND = slang
export NUM_CORES = 2

# The SDC's first period is clk's 200 ns, and synthesis must aim at the ring clocks instead.
export ABC_CLOCK_PERIOD_IN_PS = 1600

# CORNERS
# Repair at both corners that timing is judged at, not at the typical one alone. The margins cover
# sign-off's own extraction, which takes max RC at the slow corner and min RC at the fast one.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.02

# FLOORPLAN
export CORE_UTILIZATION = 35
# The power ring's via stacks end 1.3 um from the die edge with the platform's margin of 17.5 um, and
# the router then takes many iterations to clear edge pins on Metal3 beside them.
export CORE_MARGIN = 20
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# CLOCK TREE
# The Liberty fanout limit of 8 holds on the tree too, so leaf clusters stay at 8 sinks and the root
# is buffered every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The port delays follow the built tree, so timing is repaired after the SDC is read again in
# post_cts.tcl. SDC_FILE is no longer set at that stage, hence a name of our own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export COUNTER_SDC = $(SDC_FILE)

# ROUTE
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
