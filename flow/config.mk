# ============================================================================
# config.mk   OpenROAD flow settings of the SAR logic
# ============================================================================

export DESIGN_NAME   = almtic_logic
export PLATFORM      = sky130hd
export VERILOG_FILES = $(ALMTIC_ROOT)/rtl/sar_ctrl.sv $(ALMTIC_ROOT)/rtl/almtic_logic.sv
export SDC_FILE      = $(ALMTIC_ROOT)/flow/almtic_logic.sdc

# ABC's target in ps, the clk period
export ABC_CLOCK_PERIOD_IN_PS = 6250

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Only the 1.60 V slow files cover the 1.7 V supply. The 100 C file is the
# slower of the two for this design: its worst setup slack, on the comparator
# clock gate, is 23 ps below the -40 C file's. The bit storage paths are
# slower at -40 C, where the decision to the MSB DAC port keeps 0.30 ns.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION  = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.65

# ----------------------------------------------------------------------------
# Ports and clock tree
# ----------------------------------------------------------------------------

# The decision inputs and DAC outputs sit in the bit loop, where a port
# buffer would cost 0.3 to 0.45 ns at the slow corner.
export DONT_BUFFER_PORTS = 1

export PRE_FLOORPLAN_TCL      = $(ALMTIC_ROOT)/flow/pre_floorplan.tcl
export PRE_CTS_TCL            = $(ALMTIC_ROOT)/flow/pre_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(ALMTIC_ROOT)/flow/post_cts.tcl

# The tree builder's latency balance between the clock gates and the
# flip-flops follows the clock into the bit storage, whose set-reset loops
# crash it (signal 11), so the gates join the flip-flops in one tree.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay

# ----------------------------------------------------------------------------
# Timing repair and reports
# ----------------------------------------------------------------------------

export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.02

# Sizes are set by the repair after the tree. The repair on global routing
# parasitics spent about 3 CPU-minutes on the MSB paths of the earlier D-latch
# storage, which no size fixed, and gained nothing at the finish.
export SKIP_INCREMENTAL_REPAIR = 1

export POST_FINAL_REPORT_TCL = $(ALMTIC_ROOT)/flow/corner_report.tcl
