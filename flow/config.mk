# trim_sar through the stock OpenROAD-flow-scripts flow on ihp-sg13g2 (DESIGN_CONFIG of flow/run.sh).
# Each setting says why it is there; the kit-specific ones follow 'signoff help closing'.

# This file's folder (flow/) and the project's root above it, so that no path depends on where
# make is started.
export SAR_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export SAR_ROOT     := $(abspath $(SAR_FLOW_DIR)/..)

export DESIGN_NAME     = trim_sar
export DESIGN_NICKNAME = trim_sar
export PLATFORM        = ihp-sg13g2

# The RTL is SystemVerilog (always_ff, logic, '0): read it with the slang frontend built into Yosys.
export VERILOG_FILES      = $(SAR_ROOT)/rtl/trim_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SAR_FLOW_DIR)/constraint.sdc
# The same SDC under a name of our own: the flow unsets SDC_FILE before the post-CTS hook reads it.
export SAR_SDC_FILE       = $(SDC_FILE)

# The stock flow repairs one corner: time and repair at the slow and the fast corner together
# (the platform's own Liberty files, named here on purpose; no macros, so no further views).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Repair hold to 0.1 ns beyond zero, so that the routed parasitics and the hold uncertainty
# cannot take the fast corner's hold slack below zero after the last repair.
export HOLD_SLACK_MARGIN = 0.1

# Floorplan: 39 flops and 251 other cells, 4,369 um^2 after synthesis (with the background
# windows' logic; 331 cells and 4,683 um^2 with the flow's port, tree and repair buffers, 54% of
# the core, in `sh flow/run.sh` on this tree). A 96 um x 90.72 um core (8,709 um^2, about half
# full: room for hold buffers and easy routing) inside the platform's 17.5 um margin, which the
# TopMetal1/TopMetal2 power ring needs; corners on the site grid (0.48 um x 3.78 um rows, 24 rows).
export DIE_AREA  = 0 0 131.52 128.52
export CORE_AREA = 17.76 18.90 113.76 109.62
# A moderate target density for global placement (the platform's 0.65 for a sparse core).
export PLACE_DENSITY = 0.60

# The platform's tracks miss the cells' grid: 0.48 um across and 0.42 um up on Metal1-Metal5
# (the platform's TopMetal tracks kept).
export MAKE_TRACKS   = $(SAR_FLOW_DIR)/make_tracks.tcl
# With those tracks, a global-routing layer adjustment of 0.3 (the platform has 0.05).
export FASTROUTE_TCL = $(SAR_FLOW_DIR)/fastroute.tcl

# Liberty's fanout limit of 8 binds the clock tree too: at most 8 sinks a leaf cluster, and
# buffers on the root's way at least every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port budgets follow the tree: no timing repair inside CTS; flow/post_cts.tcl reads the SDC again
# with the tree built (delays from the registers' mean clock arrival), then repairs and legalises.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SAR_FLOW_DIR)/post_cts.tcl

# Fill without the platform's decap cells (sg13g2_decap_4/8), which the stock flow would put in
# after detailed routing, where they are not known to be clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Worst setup and hold slack at each corner, written after the final report (flow/run.sh reads it).
export POST_FINAL_REPORT_TCL = $(SAR_FLOW_DIR)/corner_slack.tcl
