export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sequencer.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 10000

# place and route the netlist that the transistor benches simulate (flow/run.sh
# adds its tie cells), not one of the flow's own
export SYNTH_NETLIST_FILES = $(FLOW_NETLIST)

# repair and report at both Liberty corners of the kit
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# the rings and the TopMetal stripes of the stock grid need the 17.5 um margin
export DIE_AREA = 0 0 130 130
export CORE_AREA = 17.5 17.5 112.5 112.5
export PLACE_DENSITY = 0.5

# cell grid tracks, which also cut routing time
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# the Liberty fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# port budgets follow the built tree, so timing is repaired after the SDC is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
export SEQUENCER_SDC = $(SDC_FILE)

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# pd gates the clock ahead of the reference pin of the port budgets, and the
# flow's own report_checks -from then never ends
export SKIP_REPORT_METRICS = 1
