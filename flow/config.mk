FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
SC_HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__

export DESIGN_NAME = controller
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/controller.sv
export SDC_FILE           = $(FLOW_DIR)/controller.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -noabc

# The flow repairs setup at the slow cold corner and hold at the fast cold one; run.py times all four.
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(SC_HD_LIB)ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(SC_HD_LIB)ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.5

# The tree is built of clkbuf_2 alone, takes the clock gate as a plain sink and gets no dummy loads. With
# the stock arguments it was made of clkbuf_16, with three more on the free branch to match the gate's
# latency, and the part that runs at 32 MHz in slow mode drew 60 uW there.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay -dont_use_dummy_load \
                  -buf_list sky130_fd_sc_hd__clkbuf_2

# Timing is repaired once the tree is built, against propagated clocks (post_cts.tcl).
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export CONTROLLER_SDC         = $(SDC_FILE)
