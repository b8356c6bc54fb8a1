export DESIGN_NAME     = adc_logic
export DESIGN_NICKNAME = adc_logic
export PLATFORM        = ihp-sg13g2

# ADC_ROOT, the project root, comes from flow/flow.tcl
export VERILOG_FILES      = $(ADC_ROOT)/rtl/adc_logic.sv $(ADC_ROOT)/rtl/sequencer.sv $(ADC_ROOT)/rtl/recombine.sv
export SYNTH_HDL_FRONTEND = slang
# Timing is loose at 10 MHz: the area script gives a quarter fewer cells, and routing time follows.
export ABC_AREA           = 1
export SDC_FILE           = $(ADC_ROOT)/flow/constraint.sdc
export ADC_SDC_FILE       = $(SDC_FILE)

# CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN AND PLACEMENT
# A site of padding each side gives the router room at the Metal1 pins: without it, detailed
# routing left over a thousand violations after two passes and ran past ten CPU-minutes.
export CORE_UTILIZATION                   = 30
export PLACE_DENSITY                      = 0.45
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
export MAKE_TRACKS      = $(ADC_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL    = $(ADC_ROOT)/flow/fastroute.tcl

# CLOCK TREE
# The Liberty fanout limit of 8 binds the tree, so leaves hold 8 sinks at most.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(ADC_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.2

# ROUTE AND FINISH
# Decap cells left out of the fill: placed late they break the routing.
export FILL_CELLS            = sg13g2_fill_1 sg13g2_fill_2
export POST_FINAL_REPORT_TCL = $(ADC_ROOT)/flow/report.tcl
