# sopra_seq on sky130hd, for the stock OpenROAD-flow-scripts (flow/sopra_seq/run.sh sets
# PROJECT_ROOT and SETTLE_CYCLES)

export DESIGN_NAME = sopra_seq
export DESIGN_NICKNAME = sopra_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sopra_seq.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/sopra_seq/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export VERILOG_TOP_PARAMS = SETTLE_CYCLES $(SETTLE_CYCLES)

# timing corners
CELL_LIBS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# The core is sized for the platform's power grid rather than for the cells: its met4 and met5
# straps repeat every 27 um, and a core of 40 um holds at least one of each.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 10 10 50 50
export PLACE_DENSITY = 0.4

export OR_SEED = 7

# per-corner slack for the sign-off figures
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/sopra_seq/corner_slack.tcl
