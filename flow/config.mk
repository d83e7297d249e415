# Sequencer on the stock sky130hd platform of ORFS
export DESIGN_NAME = seq
export DESIGN_NICKNAME = seq
export PLATFORM = sky130hd

SEQ_RTL ?= $(SEQ_ROOT)/rtl/seq.sv
export VERILOG_FILES = $(SEQ_RTL)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SEQ_ROOT)/flow/seq.sdc
export SEQ_SDC = $(SEQ_ROOT)/flow/seq.sdc

# The kit has no Liberty at 1.62 V and 105 C or at 1.98 V, so these are the nearest to the macro's range.
export KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The PDN stripes of the platform repeat every 27 um, so the die holds two of each.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.35

# Hold is repaired after the tree with the clock propagated, in flow/post_cts.tcl.
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQ_ROOT)/flow/post_cts.tcl
