FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
LOGIC_DIR := $(abspath $(FLOW_DIR)/../logic)

export PLATFORM    = asap7
export DESIGN_NAME = bagsel_logic

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(LOGIC_DIR)/,prbs6_gen.sv prbs6_sync_check.sv burst_check.sv \
                         zq_search.sv lock_detect.sv run_tracker.sv bagsel_ctrl.sv gearbox.sv bagsel_logic.sv)
export SDC_FILE = $(FLOW_DIR)/bagsel_logic.sdc

# the slice's circuits are lvt, so the logic takes the kit's lvt cells too
export ASAP7_USE_VT = LVT

# synthesis at the slow corner, repair at both
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# nearly all the logic is on word_clk; the half-period paths into the gearbox's byte register are short
export ABC_CLOCK_PERIOD_IN_PS = 2000

# the checker's sixteen conditional increments came out as one ripple of the kit's half adders,
# 2.25 ns deep at the slow corner. left to abc as gates, the chain is restructured for delay.
export ADDER_MAP_FILE =

export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.45

# ps on asap7; the flow's estimate then leaves room for the routed, extracted timing
export HOLD_SLACK_MARGIN = 20
export SETUP_SLACK_MARGIN = 0

# the port delays follow the tree, so the constraints are read again once it is built
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export BAGSEL_SDC = $(SDC_FILE)

# detailed routing gives the same result on two threads and on four, and takes most of the flow's time
export NUM_CORES = 4
