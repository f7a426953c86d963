FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = enklo_logic
export PLATFORM    = ihp-sg13g2

# DESIGN
# The package comes first, and the behavioural clock gate gives way to the kit's cell
RTL_NAMES = enklo_pkg sync2 reset_sync word_cross frequency_counter bandsearch trim lockdet regs \
            seq enklo_logic
export VERILOG_FILES = $(foreach name,$(RTL_NAMES),$(PROJECT_DIR)/rtl/$(name).sv) \
                       $(FLOW_DIR)/clock_gate.v
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/enklo_logic.sdc
export ENKLO_SDC = $(SDC_FILE)
export ABC_CLOCK_PERIOD_IN_PS = 5000

# ABC's area script leaves the trim datapath's comparators shallower than its speed script
export ABC_AREA = 1

# CORNERS
PDK_ROOT ?= /opt/pdk
LIBERTY_DIR = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(LIBERTY_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(SLOW_LIB_FILES)

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 60

# Buffers up to buf_8 drive eight sinks within the fanout limit at a little over half the
# clock power of the default buf_16
export CTS_BUF_LIST = sg13g2_buf_2 sg13g2_buf_4 sg13g2_buf_8
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.10

# Setup repair leaves out buffering, whose chains of up to 45 buffers on the trim datapath were
# missing from repair_timing's own view of the timing
export SETUP_MOVE_SEQUENCE = unbuffer,sizeup,swap,clone,split

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
