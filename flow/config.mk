export DESIGN_NAME = sequencer
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sequencer.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# both Liberty corners, so that repair sees setup at slow and hold at fast
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.6

# the Liberty fanout limit of 8 holds on the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# the platform tracks miss the cell grid
export MAKE_TRACKS   = $(PROJECT_ROOT)/flow/tracks.tcl

export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# decap cells would break the kit's rules when the fill step adds them after routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/corner_report.tcl
