# Counter bank for the clock tree study
#
# run.tcl sets WEFT_ROOT, CTS_BUFFERS and CTS_ROOT_BUFFER before it calls the flow.

export DESIGN_NAME = cts_bank
export DESIGN_NICKNAME = cts_bank
export PLATFORM = sky130hs

export VERILOG_FILES = $(WEFT_ROOT)/bench/cts/bank.v
export SDC_FILE = $(WEFT_ROOT)/bench/cts/bank.sdc

# weft's views beside the platform's
export ADDITIONAL_LEFS = $(WEFT_ROOT)/lib/weft.lef
export ADDITIONAL_LIBS = $(WEFT_ROOT)/lib/weft__tt_025C_1v80.lib
export ADDITIONAL_GDS = $(wildcard $(WEFT_ROOT)/build/cells/*/*.gds)
export ADDITIONAL_SITES = weft9t

# Every weft cell is kept from synthesis, placement and the resizer. The clock tree
# takes its buffers from CTS_ARGS, which names them directly.
export DONT_USE_CELLS = INVX1 INVX2 INVX4 INVX8 BUFX2 BUFX8 CLKBUFX4 CLKBUFX16 TIEHI TIELO TAP FILLX1

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export POST_FLOORPLAN_TCL = $(WEFT_ROOT)/bench/cts/rows.tcl

# The platform's own arguments, with the buffers fixed and no dummy loads
export CTS_BUF_LIST = $(CTS_BUFFERS)
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -buf_list {$(CTS_BUFFERS)} -root_buf $(CTS_ROOT_BUFFER) -dont_use_dummy_load
