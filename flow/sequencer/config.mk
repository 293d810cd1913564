# The sequencer (rtl/sequencer.sv) through the stock OpenROAD flow on sky130hd.
# Read by $(FLOW_HOME)/Makefile through scripts/flow.py, which sets SEQ_ROOT (the project's root),
# WORK_HOME (build/flow) and NUM_CORES (2).
export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = sky130hd

export VERILOG_FILES = $(SEQ_ROOT)/rtl/sequencer.sv
export SDC_FILE      = $(SEQ_ROOT)/flow/sequencer/constraint.sdc
# SystemVerilog (always_ff, logic): Yosys's built-in read_slang.
export SYNTH_HDL_FRONTEND = slang

# Repair and timing at both ends of the kit's Liberty, not at typical alone.
SEQ_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SEQ_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(SEQ_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# 11 flops and 8 other cells: a fixed 70 um square die leaves room for the power straps and six
# pins; the core sits on the site grid (0.46 x 2.72 um).
export DIE_AREA  = 0 0 70 70
export CORE_AREA = 10.12 10.88 59.8 59.84
export PLACE_DENSITY = 0.35

# Hold repaired to 0.1 ns above zero, with both corners loaded; each corner is then timed alone
# on the extracted block (sta_corner.tcl).
export HOLD_SLACK_MARGIN = 0.1
