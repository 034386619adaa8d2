# ==============================================================================
# ctrl.mk         ctrl through the stock ORFS flow on sky130hd
# ==============================================================================

export DESIGN_NAME     = ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/ctrl.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# The slowest and fastest kit Liberty at the supply ends, each timed with the
# 5% derate of the SDC. ss 100 C at 1.60 V is slower than the ss_cold corner
# (-40 C, 1.62 V), and ff -40 C at 1.95 V faster than ff_hot.
KIT_LIB_DIR            = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------------
# Floorplan, placement and repair
# ------------------------------------------------------------------------------

export CORE_UTILIZATION      = 30
export CORE_ASPECT_RATIO     = 1
export CORE_MARGIN           = 4
export PLACE_DENSITY         = 0.55

# Small clock buffers: the tree drives about 30 sinks, and every buffer leaks
# into the power-down current.
export CTS_BUF_LIST          = sky130_fd_sc_hd__clkbuf_1 sky130_fd_sc_hd__clkbuf_2
# CTS_ARGS replaces the stock switches, so they are repeated. No latency
# balancing (-no_insertion_delay): it put a chain of ten buffers on the ungated
# clock ahead of the run gate, which would switch in power-down; the repair
# step places hold buffers where they are needed instead (design notes, 18.2).
export CTS_ARGS              = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load \
                               -buf_list "$(CTS_BUF_LIST)" -no_insertion_delay

# No falling-edge flip-flops. The DAC's odd strobes must rise and fall as the
# even ones do, so synthesis maps a negedge register to dfrtp behind a clock
# inverter; dfrtn's edges differ from dfrtp's by about 0.2 ns at ss, -40 C.
export DONT_USE_CELLS       += sky130_fd_sc_hd__dfrtn_1 sky130_fd_sc_hd__dfbbn_1 \
                               sky130_fd_sc_hd__dfbbn_2 sky130_fd_sc_hd__sdfrtn_1

export HOLD_SLACK_MARGIN     = 0.1
export SETUP_SLACK_MARGIN    = 0.2
export TNS_END_PERCENT       = 100


# No port buffers. The stock flow buffers every port with clkdlybuf4s15_1, a
# delay cell whose unequal edges would widen each DAC pulse on up and dn, and
# each of the 17 buffers leaks into the power-down current. ctrl's outputs
# drive only the DAC and the pins next to the macro.
export DONT_BUFFER_PORTS     = 1
