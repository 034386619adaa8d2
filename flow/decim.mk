# ==============================================================================
# decim.mk        decim through the stock ORFS flow on sky130hd
# ==============================================================================

export DESIGN_NAME     = decim
export DESIGN_NICKNAME = decim
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/decim.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/decim.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# The same slow and fast kit Liberty as ctrl's, each with the SDC's 5% derate
KIT_LIB_DIR            = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------------
# Floorplan, placement and repair
# ------------------------------------------------------------------------------

export CORE_UTILIZATION      = 40
export CORE_ASPECT_RATIO     = 1
export CORE_MARGIN           = 4
export PLACE_DENSITY         = 0.60

# Small clock buffers and no latency balancing, as for ctrl: the tree drives
# about 230 sinks behind the rst gate.
export CTS_BUF_LIST          = sky130_fd_sc_hd__clkbuf_1 sky130_fd_sc_hd__clkbuf_2
export CTS_ARGS              = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load \
                               -buf_list "$(CTS_BUF_LIST)" -no_insertion_delay

export HOLD_SLACK_MARGIN     = 0.1
export SETUP_SLACK_MARGIN    = 0.2
export TNS_END_PERCENT       = 100

# No port buffers: the stock clkdlybuf4s15_1 on each of the 35 ports would
# leak on decim's rail and slow the words.
export DONT_BUFFER_PORTS     = 1
